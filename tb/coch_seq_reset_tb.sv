`timescale 1ns / 1ps
// Reset test of the wake-up sequencer: unknown inputs through reset, then no unknown output.
module coch_seq_reset_tb;

    localparam realtime PERIOD = 1e9 / 32768.0;  // ns
    localparam realtime LOOK = 1.0;              // ns after a clock edge at which outputs are read
    localparam int RUN_PERIODS = 20;

    logic clk, rst_n, en;
    logic bias_en, pre_en, ready;

    coch_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .pre_en  (pre_en),
        .ready   (ready)
    );

    // UNKNOWN OUTPUTS AFTER RELEASE
    // Counted 1 ns after every rising and every falling clock edge from the release of rst_n to
    // the end of the run: one for each of bias_en, pre_en and ready that is X or Z then.
    logic released = 1'b0;
    int unsigned unknown_outputs = 0;
    int unsigned samples = 0;

    always @(clk) if (released) begin
        #(LOOK);
        samples++;
        unknown_outputs += $isunknown(bias_en) + $isunknown(pre_en) + $isunknown(ready);
    end

    // STIMULUS
    // Before rst_n is asserted clk moves only between X and Z, which is no edge, so no flip-flop
    // can leave X by a clock before the reset. While rst_n is low, clk and en step through every
    // unknown and known level, so each flip-flop sees edges from and to X and Z.
    logic levels [8] = '{1'bx, 1'bz, 1'b0, 1'bx, 1'b1, 1'bz, 1'b1, 1'b0};

    initial begin
        clk = 1'bx;
        en = 1'bx;
        rst_n = 1'bx;
        #(PERIOD / 2);
        rst_n = 1'bz;
        en = 1'bz;
        clk = 1'bz;
        #(PERIOD / 2);
        rst_n = 1'bx;
        clk = 1'bx;
        #(PERIOD / 2);

        rst_n = 1'b0;
        for (int step = 0; step < 16; step++) begin
            clk = levels[step % 8];
            en = levels[(step + 3) % 8];
            #(PERIOD / 4);
        end

        // known inputs and a running clock before the release
        en = 1'b0;
        clk = 1'b0;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        #(PERIOD / 4);
        rst_n = 1'b1;
        released = 1'b1;

        // a full wake and shut-down after the release
        fork
            repeat (2 * RUN_PERIODS) #(PERIOD / 2) clk = ~clk;
            begin
                #(3 * PERIOD);
                en = 1'b1;
                #(11 * PERIOD);
                en = 1'b0;
            end
        join
        #(2 * LOOK);

        if (samples != 2 * RUN_PERIODS)
            $fatal(1, "sampled %0d clock edges after the release, expected %0d", samples,
                2 * RUN_PERIODS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
