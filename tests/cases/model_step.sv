// Differential input step into the channel model, after precharge.
`timescale 1ns / 1ps

`ifndef STEP_V
`define STEP_V 5e-3
`endif

module model_step;

  real inp = 0.4, inn = 0.4;
  logic bias_en = 1'b0, pre_en = 1'b0;
  real iout_p, iout_n, ienv, i_vdda;
  logic [1:0] state;

  coch_channel dut (
      .vdda(1.2), .iref(10e-9), .inp(inp), .inn(inn), .bias_en(bias_en), .pre_en(pre_en),
      .iout_p(iout_p), .iout_n(iout_n), .ienv(ienv), .i_vdda(i_vdda), .state(state));

  initial begin
    #10e3 bias_en = 1'b1;
    pre_en = 1'b1;
    #120e3 pre_en = 1'b0;
    #2e6 $display("before %.6e", iout_p - iout_n);
    inp = 0.4 + `STEP_V / 2.0;
    inn = 0.4 - `STEP_V / 2.0;
    #8e6 $display("after %.6e", iout_p - iout_n);
    $finish;
  end

endmodule
