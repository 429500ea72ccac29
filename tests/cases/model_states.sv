// Power states of the channel model: state codes, supply currents and the envelope in each.
`timescale 1ns / 1ps

module model_states;

  real inp = 0.4, inn = 0.4;
  logic bias_en = 1'b0, pre_en = 1'b0;
  real iout_p, iout_n, ienv, i_vdda;
  logic [1:0] state;

  coch_channel #(
      .i_off(3e-9), .i_precharge(400e-9), .i_settle(150e-9), .i_ready(170e-9), .settle_s(20e-6)
  ) dut (
      .vdda(1.2), .iref(10e-9), .inp(inp), .inn(inn), .bias_en(bias_en), .pre_en(pre_en),
      .iout_p(iout_p), .iout_n(iout_n), .ienv(ienv), .i_vdda(i_vdda), .state(state));

  task show(input string label);
    $display("%s state=%0d i_vdda=%.6e ienv=%.6e iout_p=%.6e iout_n=%.6e", label, state, i_vdda, ienv, iout_p, iout_n);
  endtask

  initial begin
    #50e3 show("off");
    bias_en = 1'b1;
    pre_en = 1'b1;
    #1;
    show("precharge_edge");
    #100e3 show("precharge");
    pre_en = 1'b0;
    #1;
    show("settle_edge");
    #10e3 show("settle");
    #15e3 show("ready");
    pre_en = 1'b1;
    #1 show("again_edge");
    #5e3 pre_en = 1'b0;
    #15e3 show("settle_again");
    #10e3 show("ready_again");
    #500e3 show("ready_late");
    bias_en = 1'b0;
    #1 show("off_edge");
    #5e3 show("off_again");
    $finish;
  end

endmodule
