`timescale 1ns / 1ps
// Self-checking testbench of the wake-up sequencer driving the channel's real-number model.
module coch_seq_tb;

    localparam realtime PERIOD = 1e9 / 32768.0;  // ns
    localparam realtime LOOK = 1.0;              // ns after an event at which outputs are read
    localparam int PRECHARGE_PERIODS = 4;
    localparam int OFF_WITHIN = 3;               // periods from the fall of en to OFF

    localparam logic [1:0] OFF = 2'd0, PRECHARGE = 2'd1, SETTLE = 2'd2, READY = 2'd3;

    // DEVICE AND MODEL
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic bias_en, pre_en, ready;
    real iout_p, iout_n, ienv, i_vdda;
    logic [1:0] model_state;

    coch_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .pre_en  (pre_en),
        .ready   (ready)
    );

    coch_channel channel (
        .vdda    (1.2),
        .iref    (10e-9),
        .inp     (0.4),
        .inn     (0.4),
        .bias_en (bias_en),
        .pre_en  (pre_en),
        .iout_p  (iout_p),
        .iout_n  (iout_n),
        .ienv    (ienv),
        .i_vdda  (i_vdda),
        .state   (model_state)
    );

    // CLOCK
    // The clock stops at whatever level it has when running is cleared.
    logic running = 1'b0;
    int unsigned edges = 0;                      // rising clock edges so far
    realtime last_edge = -1.0;

    always begin
        wait (running);
        #(PERIOD / 2);
        if (running) clk = ~clk;
    end

    always @(posedge clk) begin
        edges++;
        last_edge = $realtime;
    end

    // FAILURES
    string case_name = "start";
    int unsigned failures = 0;
    int unsigned checks = 0;
    logic checking = 1'b0;                       // set once the first reset has cleared every flop

    function automatic string level(input logic value);
        case (value)
            1'b0: return "low";
            1'b1: return "high";
            default: return "unknown";
        endcase
    endfunction

    function automatic string outputs(input logic bias, input logic pre, input logic rdy);
        return $sformatf("bias_en %s, pre_en %s, ready %s", level(bias), level(pre), level(rdy));
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, what);
    endtask

    // LAW OF THE SEQUENCER
    // en passes two synchroniser flip-flops and the state acts on it at the next edge, so bias_en
    // rises on the third rising edge after en. PRECHARGE (bias_en and pre_en high) lasts 4
    // periods and SETTLE (pre_en low) 1, then READY raises ready. ready follows the synchronised
    // en, so it falls one period before the state returns to OFF. rst_n clears everything at
    // once and is released through two flip-flops, so en is first sampled on the third edge
    // after the release.
    logic [1:0] law_state = OFF;
    int law_periods = 0;                         // periods spent in PRECHARGE
    logic law_en1 = 1'b0, law_en2 = 1'b0;        // en through the synchroniser
    logic [1:0] law_release = 2'b00;
    logic law_bias = 1'b0, law_pre = 1'b0, law_ready = 1'b0;

    task automatic law_outputs;
        law_bias  = law_state != OFF;
        law_pre   = law_state == PRECHARGE;
        law_ready = law_state == READY && law_en2;
    endtask

    always @(negedge rst_n) begin
        law_state   = OFF;
        law_periods = 0;
        law_en1     = 1'b0;
        law_en2     = 1'b0;
        law_release = 2'b00;
        law_outputs();
    end

    always @(posedge clk) if (rst_n) begin
        case (law_state)
            OFF:
                if (law_en2) begin
                    law_state   = PRECHARGE;
                    law_periods = 0;
                end
            PRECHARGE: begin
                law_periods++;
                if (!law_en2) law_state = OFF;
                else if (law_periods == PRECHARGE_PERIODS) law_state = SETTLE;
            end
            SETTLE:
                law_state = law_en2 ? READY : OFF;
            READY:
                if (!law_en2) law_state = OFF;
        endcase

        if (law_release[1]) {law_en2, law_en1} = {law_en1, en};
        law_release = {law_release[0], 1'b1};
        law_outputs();
    end

    // OUTPUTS AGAINST THE LAW
    task automatic compare(input string where);
        checks++;
        if ({bias_en, pre_en, ready} !== {law_bias, law_pre, law_ready})
            fail($sformatf("%s: expected %s, got %s", where,
                outputs(law_bias, law_pre, law_ready), outputs(bias_en, pre_en, ready)));
    endtask

    always @(posedge clk) begin
        #(LOOK);
        if (checking) compare("after a rising clock edge");
    end

    always @(negedge rst_n) begin
        #(LOOK);
        if (checking) compare("rst_n asserted");
    end

    // Outputs come from flip-flops, so they move only on a rising clock edge or on rst_n.
    always @(bias_en or pre_en or ready) begin
        if (checking && rst_n !== 1'b0 && $realtime != last_edge)
            fail($sformatf("outputs changed to %s between clock edges",
                outputs(bias_en, pre_en, ready)));
    end

    // OUTPUTS AGAINST THE MODEL
    task automatic check_model;
        checks++;
        if (ready === 1'b1 && model_state !== READY)
            fail($sformatf("ready high while the model is in state %0d, expected READY (3)",
                model_state));
        if (pre_en === 1'b1 && model_state !== PRECHARGE)
            fail($sformatf("pre_en high while the model is in state %0d, expected PRECHARGE (1)",
                model_state));
        if (bias_en === 1'b0 && model_state !== OFF)
            fail($sformatf("bias_en low while the model is in state %0d, expected OFF (0)",
                model_state));
        if (pre_en === 1'b1 && bias_en !== 1'b1)
            fail($sformatf("pre_en high without the bias: %s", outputs(bias_en, pre_en, ready)));
        if (ready === 1'b1 && (bias_en !== 1'b1 || pre_en !== 1'b0))
            fail($sformatf("ready high outside READY: %s", outputs(bias_en, pre_en, ready)));
    endtask

    always @(bias_en or pre_en or ready or model_state) begin
        #(LOOK);
        if (checking) check_model();
    end

    // STATE TIMING
    int unsigned pre_rise_edge = 0, pre_fall_edge = 0, en_fall_edge = 0;
    logic settling = 1'b0;                       // pre_en fell with the bias on, ready not yet up
    logic ready_seen = 1'b0;                     // ready rose since the bias came on
    realtime ready_fall = 0.0;

    always @(posedge pre_en) pre_rise_edge = edges;

    always @(negedge pre_en) begin
        #(LOOK);
        settling = 1'b0;
        if (checking && bias_en === 1'b1 && rst_n === 1'b1) begin
            pre_fall_edge = edges;
            settling = 1'b1;
            checks++;
            if (edges - pre_rise_edge != PRECHARGE_PERIODS)
                fail($sformatf("pre_en fell after %0d periods of precharge, expected %0d",
                    edges - pre_rise_edge, PRECHARGE_PERIODS));
        end
    end

    always @(posedge ready) begin
        #(LOOK);
        if (checking) begin
            checks++;
            if (!settling)
                fail("ready rose without a completed precharge");
            else if (edges - pre_fall_edge != 1)
                fail($sformatf("ready rose %0d periods after pre_en fell, expected 1",
                    edges - pre_fall_edge));
            settling = 1'b0;
            ready_seen = 1'b1;
        end
    end

    always @(negedge ready) ready_fall = $realtime;

    always @(posedge bias_en) begin
        ready_seen = 1'b0;
        settling = 1'b0;
    end

    always @(negedge bias_en) begin : ready_first
        realtime bias_fall;
        bias_fall = $realtime;
        #(LOOK);
        if (checking && rst_n === 1'b1 && ready_seen) begin
            checks++;
            if (ready === 1'b1 || ready_fall >= bias_fall)
                fail("ready did not fall before bias_en on en low");
        end
        ready_seen = 1'b0;
        settling = 1'b0;
    end

    always @(negedge en) en_fall_edge = edges;

    always @(posedge clk) begin
        #(LOOK);
        if (checking && rst_n === 1'b1 && en === 1'b0 && edges - en_fall_edge == OFF_WITHIN) begin
            checks++;
            if (bias_en !== 1'b0 || pre_en !== 1'b0 || ready !== 1'b0)
                fail($sformatf("%0d periods after en fell: expected OFF, got %s", OFF_WITHIN,
                    outputs(bias_en, pre_en, ready)));
        end
    end

    // STIMULUS
    typedef enum int {CLOCK_HIGH, CLOCK_LOW} phase_t;

    // a quarter period after a rising edge (clock high) or three quarters (clock low)
    task automatic at_phase(input phase_t phase);
        @(posedge clk);
        #(phase == CLOCK_HIGH ? PERIOD / 4 : 3 * PERIOD / 4);
    endtask

    task automatic periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    function automatic string phase_name(input phase_t phase);
        return phase == CLOCK_HIGH ? "clock_high" : "clock_low";
    endfunction

    function automatic string state_period(input int state, input int period);
        if (state == PRECHARGE) return $sformatf("precharge_%0d", period);
        return state_name(state);
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
    endtask

    // en low long enough for the sequencer and both synchroniser stages to be clear
    task automatic rest;
        en = 1'b0;
        periods(OFF_WITHIN + 3);
        if ({bias_en, pre_en, ready} !== 3'b000)
            fail($sformatf("not back in OFF: %s", outputs(bias_en, pre_en, ready)));
    endtask

    task automatic expect_outputs(input logic bias, input logic pre, input logic rdy,
                                  input string where);
        checks++;
        if ({bias_en, pre_en, ready} !== {bias, pre, rdy})
            fail($sformatf("%s: expected %s, got %s", where, outputs(bias, pre, rdy),
                outputs(bias_en, pre_en, ready)));
    endtask

    // en raised from OFF, then held until ready
    task automatic wake(input phase_t phase);
        at_phase(phase);
        en = 1'b1;
        periods(3 + PRECHARGE_PERIODS + 1);
        #(LOOK);
        expect_outputs(1'b1, 1'b0, 1'b1, "8 periods after en rose");
    endtask

    // en raised, then the sequencer is followed to the given state and period of it
    task automatic reach(input logic [1:0] state, input int period, input phase_t phase);
        at_phase(phase);
        en = 1'b1;
        case (state)
            PRECHARGE: periods(1 + period);
            SETTLE:    periods(2 + PRECHARGE_PERIODS);
            READY:     periods(3 + PRECHARGE_PERIODS + 1);
            default:   ;
        endcase
    endtask

    task automatic stop_clock(input logic stop_level);
        @(posedge clk);
        if (!stop_level) @(negedge clk);
        #(PERIOD / 4);
        running = 1'b0;
    endtask

    task automatic start_clock;
        running = 1'b1;
    endtask

    function automatic string state_name(input int state);
        case (state)
            PRECHARGE: return "precharge";
            SETTLE:    return "settle";
            READY:     return "ready";
            default:   return "off";
        endcase
    endfunction

    initial begin
        #(LOOK);
        rst_n = 1'b0;
        running = 1'b1;
        periods(3);
        #(PERIOD / 4);
        rst_n = 1'b1;
        periods(4);
        checking = 1'b1;

        // WAKE AND SHUT-DOWN
        for (int p = CLOCK_HIGH; p <= CLOCK_LOW; p++) begin
            phase_t phase;
            phase = phase_t'(p);

            begin_case({"wake_", phase_name(phase)});
            wake(phase);
            periods(3);
            begin_case({"drop_ready_", phase_name(phase)});
            at_phase(phase);
            en = 1'b0;
            rest();
        end

        // EN IN OFF
        begin_case("off_pulse_between_edges");
        at_phase(CLOCK_HIGH);
        en = 1'b1;
        #(PERIOD / 2);
        en = 1'b0;
        periods(4);
        expect_outputs(1'b0, 1'b0, 1'b0, "after a pulse of en that no edge sampled");
        rest();

        for (int p = CLOCK_HIGH; p <= CLOCK_LOW; p++) begin
            phase_t phase;
            phase = phase_t'(p);
            for (int held = 1; held <= 3; held++) begin
                begin_case($sformatf("off_pulse_%0d_periods_%s", held, phase_name(phase)));
                at_phase(phase);
                en = 1'b1;
                repeat (held) at_phase(phase);
                en = 1'b0;
                rest();
            end
        end

        // EN DROPPED, AND DROPPED THEN RAISED, IN EACH STATE
        for (int p = CLOCK_HIGH; p <= CLOCK_LOW; p++) begin
            phase_t phase;
            phase = phase_t'(p);
            for (int s = PRECHARGE; s <= READY; s++) begin
                for (int period = 1; period <= (s == PRECHARGE ? PRECHARGE_PERIODS : 1); period++) begin
                    for (int low = 0; low <= 2; low++) begin
                        if (low == 0)
                            begin_case($sformatf("drop_%s_%s", state_period(s, period),
                                phase_name(phase)));
                        else
                            begin_case($sformatf("drop_%s_%s_raise_after_%0d",
                                state_period(s, period), phase_name(phase), low));
                        reach(s, period, phase);
                        at_phase(phase);
                        en = 1'b0;
                        if (low > 0) begin
                            repeat (low) at_phase(phase);
                            en = 1'b1;
                            periods(3 + PRECHARGE_PERIODS + 2);
                            #(LOOK);
                            expect_outputs(1'b1, 1'b0, 1'b1, "en held high again");
                        end
                        rest();
                    end
                end
            end
        end

        // LOW PULSE OF EN THAT NO EDGE SAMPLES
        begin_case("ready_low_pulse_between_edges");
        reach(READY, 0, CLOCK_HIGH);
        at_phase(CLOCK_HIGH);
        en = 1'b0;
        #(PERIOD / 2);
        en = 1'b1;
        periods(4);
        #(LOOK);
        expect_outputs(1'b1, 1'b0, 1'b1, "after a low pulse of en that no edge sampled");
        rest();

        // RESET WITH THE CLOCK RUNNING
        for (int p = CLOCK_HIGH; p <= CLOCK_LOW; p++) begin
            phase_t phase;
            phase = phase_t'(p);
            for (int s = PRECHARGE; s <= READY; s++) begin
                for (int en_after = 0; en_after <= 1; en_after++) begin
                    begin_case($sformatf("reset_%s_%s_en_%s", state_name(s), phase_name(phase),
                        level(en_after)));
                    reach(s, 2, phase);
                    at_phase(phase);
                    rst_n = 1'b0;
                    periods(3);
                    #(LOOK);
                    expect_outputs(1'b0, 1'b0, 1'b0, "rst_n held low with the clock running");
                    en = en_after;
                    at_phase(phase);
                    rst_n = 1'b1;
                    periods(2 + 3 + PRECHARGE_PERIODS + 2);
                    #(LOOK);
                    expect_outputs(en_after, 1'b0, en_after, "after the release of rst_n");
                    rest();
                end
            end
        end

        // RESET WITH THE CLOCK STOPPED
        for (int stop_level = 0; stop_level <= 1; stop_level++) begin
            for (int s = PRECHARGE; s <= READY; s++) begin
                begin_case($sformatf("reset_%s_clock_stopped_%s", state_name(s),
                    level(stop_level)));
                reach(s, 2, CLOCK_HIGH);
                stop_clock(stop_level);
                #(2 * PERIOD);
                rst_n = 1'b0;
                #(2 * PERIOD);
                expect_outputs(1'b0, 1'b0, 1'b0, "rst_n held low with the clock stopped");
                rst_n = 1'b1;
                #(2 * PERIOD);
                expect_outputs(1'b0, 1'b0, 1'b0, "rst_n released with the clock stopped");
                start_clock();
                periods(2 + 3 + PRECHARGE_PERIODS + 2);
                #(LOOK);
                expect_outputs(1'b1, 1'b0, 1'b1, "clock restarted with en high");
                rest();
            end
        end

        // EN HELD THROUGH A CLOCK STOP
        for (int stop_level = 0; stop_level <= 1; stop_level++) begin
            for (int s = PRECHARGE; s <= READY; s++) begin
                for (int period = 1; period <= (s == PRECHARGE ? PRECHARGE_PERIODS : 1); period++) begin
                    begin_case($sformatf("clock_stop_%s_%s", state_period(s, period),
                        level(stop_level)));
                    reach(s, period, CLOCK_HIGH);
                    stop_clock(stop_level);
                    #(10 * PERIOD);
                    start_clock();
                    periods(3 + PRECHARGE_PERIODS + 2);
                    #(LOOK);
                    expect_outputs(1'b1, 1'b0, 1'b1, "clock restarted with en held high");
                    rest();
                end
            end
        end

        // EN DROPPED WHILE THE CLOCK IS STOPPED
        begin_case("drop_ready_clock_stopped");
        reach(READY, 0, CLOCK_HIGH);
        stop_clock(1'b0);
        en = 1'b0;
        #(4 * PERIOD);
        expect_outputs(1'b1, 1'b0, 1'b1, "en dropped with the clock stopped");
        start_clock();
        rest();

        // A bench that checked nothing has not shown anything.
        if (checks < 1000) begin
            case_name = "bench";
            fail($sformatf("only %0d checks ran", checks));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
