// Small-signal response of the channel model: one instance per tone, read by correlation.
`timescale 1ns / 1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS .step_s(200e-9)
`endif

module coch_response #(
    parameter integer tones = 16,
    parameter string frequency_file = "frequencies.txt",
    parameter real amplitude = 0.5e-3,     // peak differential input, V
    parameter real iref = 10e-9,
    parameter real vdda = 1.2,
    parameter real precharge_s = 120e-6,
    parameter real wait_s = 4e-3,          // from the end of precharge to the start of the reading
    parameter real record_s = 3e-3,        // at least this long, in whole periods
    parameter real sample_s = 1e-6
);

  logic bias_en = 1'b0;
  logic pre_en = 1'b0;
  real frequency[0:tones];                // entry 0 is the DC instance
  real start_s;
  event finished;

  initial begin : read_frequencies
    integer file, k, status;
    frequency[0] = 0.0;
    file = $fopen(frequency_file, "r");
    if (file == 0) begin
      $display("error: cannot open %s", frequency_file);
      $finish(1);
    end
    for (k = 1; k <= tones; k = k + 1) begin
      status = $fscanf(file, "%f", frequency[k]);
      if (status != 1 || frequency[k] <= 0.0) begin
        $display("error: %s holds fewer than %0d positive frequencies", frequency_file, tones);
        $finish(1);
      end
    end
    $fclose(file);
  end

  genvar index;
  generate
    for (index = 0; index <= tones; index = index + 1) begin : tone
      real inp = 0.4, inn = 0.4;
      real iout_p, iout_n, ienv, i_vdda;
      logic [1:0] state;
      real sum_cos = 0.0, sum_sin = 0.0, sum_dc = 0.0, stop_s = 0.0;
      integer samples = 0;

      coch_channel #(`MODEL_PARAMETERS) dut (
          .vdda(vdda), .iref(iref), .inp(inp), .inn(inn), .bias_en(bias_en), .pre_en(pre_en),
          .iout_p(iout_p), .iout_n(iout_n), .ienv(ienv), .i_vdda(i_vdda), .state(state));

      always #(sample_s * 1.0e9) begin : drive
        real t, drive_v, output_a;
        t = $realtime * 1.0e-9;
        drive_v = (frequency[index] > 0.0) ? amplitude * $sin(2.0 * 3.14159265358979 * frequency[index] * t) : amplitude;
        inp = 0.4 + drive_v / 2.0;
        inn = 0.4 - drive_v / 2.0;
        if (stop_s == 0.0 && start_s > 0.0)
          stop_s = (frequency[index] > 0.0) ? start_s + $ceil(record_s * frequency[index]) / frequency[index] : start_s + record_s;
        if (start_s > 0.0 && t >= start_s && t < stop_s) begin
          output_a = iout_p - iout_n;
          sum_cos = sum_cos + output_a * $cos(2.0 * 3.14159265358979 * frequency[index] * t);
          sum_sin = sum_sin + output_a * $sin(2.0 * 3.14159265358979 * frequency[index] * t);
          sum_dc = sum_dc + output_a;
          samples = samples + 1;
        end
      end

      // frequency (0 for the DC instance), then output amplitude over input amplitude
      always @(finished) begin : report
        real gain;
        if (frequency[index] > 0.0)
          gain = 2.0 * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) / samples / amplitude;
        else
          gain = sum_dc / samples / amplitude;
        $display("response %.9e %.9e", frequency[index], gain);
      end
    end
  endgenerate

  initial begin : run
    real last_stop;
    integer k;
    start_s = 0.0;
    #(10e3);
    bias_en = 1'b1;
    pre_en = 1'b1;
    #(precharge_s * 1.0e9);
    pre_en = 1'b0;
    start_s = ($realtime * 1.0e-9) + wait_s;
    last_stop = start_s + record_s + 1.0 / frequency[1] + 1.0 / frequency[tones];
    for (k = 1; k <= tones; k = k + 1)
      if (start_s + record_s + 1.0 / frequency[k] > last_stop) last_stop = start_s + record_s + 1.0 / frequency[k];
    #((last_stop - $realtime * 1.0e-9) * 1.0e9 + 2.0 * sample_s * 1.0e9);
    -> finished;
    #1 $finish;
  end

endmodule
