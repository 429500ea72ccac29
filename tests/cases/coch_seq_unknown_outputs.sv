// Sequencer stand-in with one output at X and one at Z, for the reset test's known answer.
module coch_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic pre_en,
    output logic ready
);
    assign bias_en = 1'b0;
    assign pre_en  = 1'bz;
    assign ready   = 1'bx;
endmodule
