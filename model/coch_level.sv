// Channel model against input level: one instance per amplitude, all at one tone frequency.
`timescale 1ns / 1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS .step_s(500e-9)
`endif

module coch_level #(
    parameter integer levels = 12,
    parameter string level_file = "levels.txt",
    parameter real frequency = 2e3,
    parameter real iref = 10e-9,
    parameter real vdda = 1.2,
    parameter real precharge_s = 120e-6,
    parameter real wait_s = 6e-3,
    parameter real record_s = 3e-3,
    parameter real sample_s = 1e-6
);

  logic bias_en = 1'b0;
  logic pre_en = 1'b0;
  real amplitude[0:levels - 1];
  real start_s = 0.0, stop_s = 0.0;
  event finished;

  initial begin : read_levels
    integer file, k, status;
    file = $fopen(level_file, "r");
    if (file == 0) begin
      $display("error: cannot open %s", level_file);
      $finish(1);
    end
    for (k = 0; k < levels; k = k + 1) begin
      status = $fscanf(file, "%f", amplitude[k]);
      if (status != 1 || amplitude[k] <= 0.0) begin
        $display("error: %s holds fewer than %0d positive amplitudes", level_file, levels);
        $finish(1);
      end
    end
    $fclose(file);
  end

  genvar index;
  generate
    for (index = 0; index < levels; index = index + 1) begin : level
      real inp = 0.4, inn = 0.4;
      real iout_p, iout_n, ienv, i_vdda;
      logic [1:0] state;
      real sum_cos = 0.0, sum_sin = 0.0, sum_envelope = 0.0, sum_supply = 0.0;
      integer samples = 0;

      coch_channel #(`MODEL_PARAMETERS) dut (
          .vdda(vdda), .iref(iref), .inp(inp), .inn(inn), .bias_en(bias_en), .pre_en(pre_en),
          .iout_p(iout_p), .iout_n(iout_n), .ienv(ienv), .i_vdda(i_vdda), .state(state));

      always #(sample_s * 1.0e9) begin : drive
        real t, phase;
        t = $realtime * 1.0e-9;
        phase = 2.0 * 3.14159265358979 * frequency * t;
        inp = 0.4 + amplitude[index] * $sin(phase) / 2.0;
        inn = 0.4 - amplitude[index] * $sin(phase) / 2.0;
        if (start_s > 0.0 && t >= start_s && t < stop_s) begin
          sum_cos = sum_cos + (iout_p - iout_n) * $cos(phase);
          sum_sin = sum_sin + (iout_p - iout_n) * $sin(phase);
          sum_envelope = sum_envelope + ienv;
          sum_supply = sum_supply + i_vdda;
          samples = samples + 1;
        end
      end

      // input amplitude, output amplitude at the tone, mean envelope and mean supply current
      always @(finished)
        $display("level %.9e %.9e %.9e %.9e", amplitude[index],
                 2.0 * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) / samples, sum_envelope / samples, sum_supply / samples);
    end
  endgenerate

  initial begin : run
    #10e3;
    bias_en = 1'b1;
    pre_en = 1'b1;
    #(precharge_s * 1.0e9);
    pre_en = 1'b0;
    start_s = ($realtime * 1.0e-9) + wait_s;
    stop_s = start_s + $ceil(record_s * frequency) / frequency;
    #((stop_s - $realtime * 1.0e-9) * 1.0e9 + 2.0 * sample_s * 1.0e9);
    -> finished;
    #1 $finish;
  end

endmodule
