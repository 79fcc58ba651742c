`timescale 1ns / 1ps

module ctrl_bench;

    // the comparator's latched outputs as the controller sees them: cleared to above as each strobe
    // starts, set to below when a decision below arrives, and held through CKP low
    typedef enum logic [2:0] {
        BELOW_DECISION, ABOVE_DECISION, UNDECIDED, LATE_BELOW, TURNS_ABOVE, TURNS_BELOW
    } decision_t;

    localparam real STROBE = 2.5;
    localparam real CLEAR = 0.1;

    logic EN = 1'b1;
    logic RANGE = 1'b0;
    logic CKP = 1'b0;
    logic BELOW = 1'b0;
    logic ABOVE = 1'b1;
    logic PHASE, SEGB, READY, ENI, ENB;

    ctrl dut (.*);

    int failures = 0;
    int checks = 0;
    string case_name = "power-up";

    // reference state, from the rules
    logic phase_model;
    logic above_model;
    logic range_model;
    logic ready_model;
    logic held_model;
    bit phase_known = 0;
    bit above_known = 0;
    bit range_known = 0;
    bit ready_known = 0;
    bit held_known = 0;
    bit below_seen = 0;
    int belows_in_row = 0;

    // strobe ends since the enable rose; after a power-up with the enable high the controller's
    // count is unknown and this is only its least value
    int strobe_ends = 0;
    bit strobe_ends_exact = 0;
    bit phase_retake = 0;

    bit [31:0] state = 32'h2545f491;

    function automatic int unsigned random_below(int unsigned limit);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state % limit;
    endfunction

    function automatic void fail(string what);
        failures++;
        if (failures <= 20)
            $display("mismatch at %0.3f ns in %s: %s (PHASE %b SEGB %b READY %b ENI %b ENB %b)",
                     $realtime, case_name, what, PHASE, SEGB, READY, ENI, ENB);
    endfunction

    function automatic void check();
        checks++;
        if ($isunknown({PHASE, SEGB, READY, ENI, ENB})) fail("unknown output");
        if (ENI !== EN) fail("ENI is not EN");
        if (ENB !== ~EN) fail("ENB is not the inverse of EN");
        if (phase_known && PHASE !== phase_model) fail("PHASE");
        if (above_known && (!above_model || range_known) && SEGB !== (~above_model | range_model)) fail("SEGB");
        if (ready_known && READY !== ready_model) fail("READY");
    endfunction

    function automatic void expect_ready(logic value, string what);
        checks++;
        if (READY !== value) fail(what);
    endfunction

    function automatic void expect_segb(logic value, string what);
        checks++;
        if (SEGB !== value) fail(what);
    endfunction

    function automatic void expect_phase(logic value, string what);
        checks++;
        if (PHASE !== value) fail(what);
    endfunction

    // outputs move only at their own edge of CKP or as the enable falls, so SEGB never moves in
    // the dead time that follows a phase edge
    realtime strobe_start = -1.0;
    realtime strobe_end = -1.0;
    realtime enable_fall = -1.0;
    always @(posedge CKP) strobe_start = $realtime;
    always @(negedge CKP) strobe_end = $realtime;
    always @(negedge EN) enable_fall = $realtime;

    function automatic bit near(realtime moment);
        return moment >= 0.0 && $realtime - moment < 0.01;
    endfunction

    always @(SEGB)
        if ($realtime > 0.5 && !near(strobe_start) && !near(enable_fall)) begin
            checks++;
            fail("SEGB moved away from the start of a strobe");
        end
    always @(PHASE)
        if ($realtime > 0.5 && !near(strobe_end) && !near(enable_fall)) begin
            checks++;
            fail("PHASE moved away from the end of a strobe");
        end
    always @(READY)
        if ($realtime > 0.5 && !near(strobe_end) && !near(enable_fall)) begin
            checks++;
            fail("READY moved away from the end of a strobe");
        end

    // the decision as sampled at the end of the strobe
    function automatic bit reads_below(decision_t decision);
        return decision == BELOW_DECISION || decision == TURNS_BELOW;
    endfunction

    function automatic void sample_decision(bit below);
        if (below) begin
            if (strobe_ends >= 2) begin
                if (phase_known) phase_model = ~phase_model;
            end else if (!strobe_ends_exact) begin
                phase_known = 0;
                phase_retake = 1;
            end
            held_model = 0;
            below_seen = 1;
            belows_in_row++;
            if (belows_in_row >= 8) begin
                ready_model = 0;
                ready_known = 1;
            end
        end else begin
            held_model = 1;
            belows_in_row = 0;
            if (below_seen) begin
                ready_model = 1;
                ready_known = 1;
            end
        end
        held_known = 1;
        if (strobe_ends < 2) strobe_ends++;
    endfunction

    // a below in the hold-off after a power-up may or may not toggle, so the model takes the phase
    // as it finds it after that strobe
    function automatic void retake_phase();
        if (phase_retake) begin
            phase_model = PHASE;
            phase_known = !$isunknown(PHASE);
            phase_retake = 0;
        end
    endfunction

    // the start of a strobe takes the range and the decision of the strobe before
    function automatic void start_strobe();
        if (held_known && held_model) begin
            above_model = 1;
            above_known = 1;
        end else if (!held_known && !(above_known && above_model)) begin
            above_known = 0;
        end
        range_model = RANGE;
        range_known = 1;
    endfunction

    function automatic void disable_model();
        phase_model = 0;
        above_model = 0;
        range_model = 0;
        ready_model = 0;
        held_model = 0;
        phase_known = 1;
        above_known = 1;
        range_known = 1;
        ready_known = 1;
        held_known = 1;
        below_seen = 0;
        belows_in_row = 0;
        strobe_ends = 0;
        strobe_ends_exact = 1;
        phase_retake = 0;
    endfunction

    task automatic set_enable(logic value);
        EN = value;
        if (!value) disable_model();
        #0.01 check();
    endtask

    task automatic set_range(logic value);
        RANGE = value;
        #0.01 check();
    endtask

    task automatic set_decision(logic below);
        BELOW = below;
        ABOVE = ~below;
    endtask

    // time within the period, and the enable or range edge still to come in it
    real now;
    real enable_edge;
    real range_edge;

    task automatic advance(real target);
        forever begin
            if (enable_edge >= 0.0 && enable_edge <= target && (range_edge < 0.0 || enable_edge <= range_edge)) begin
                if (enable_edge > now) #(enable_edge - now);
                set_enable(~EN);
                now = (enable_edge > now ? enable_edge : now) + 0.01;
                enable_edge = -1.0;
            end else if (range_edge >= 0.0 && range_edge <= target) begin
                if (range_edge > now) #(range_edge - now);
                set_range(~RANGE);
                now = (range_edge > now ? range_edge : now) + 0.01;
                range_edge = -1.0;
            end else begin
                break;
            end
        end
        if (target > now) begin
            #(target - now);
            now = target;
        end
    endtask

    task automatic decide(logic below, real at);
        advance(at);
        set_decision(below);
        #0.05 check();
        now = now + 0.05;
    endtask

    // one strobe period: the strobe, the latched decision after a delay (for a decision that turns,
    // again before the strobe ends; for a late one, after it), and an optional enable or range edge
    /* verilator lint_off ZERODLY */
    task automatic period(decision_t decision, real delay = 1.0, real length = 12.5,
                          real enable_at = -1.0, real range_at = -1.0);
        real turn;
        now = 0.0;
        enable_edge = enable_at;
        range_edge = range_at;
        CKP = 1;
        if (EN) start_strobe();
        #(CLEAR) set_decision(0);
        #0.05 check();
        now = CLEAR + 0.05;

        if (decision inside {BELOW_DECISION, TURNS_ABOVE, TURNS_BELOW}) decide(1, delay);
        if (decision inside {TURNS_ABOVE, TURNS_BELOW}) begin
            turn = (delay + STROBE) / 2.0;
            decide(0, turn);
            if (decision == TURNS_BELOW) decide(1, (turn + STROBE) / 2.0);
        end

        advance(STROBE);
        CKP = 0;
        if (EN) sample_decision(reads_below(decision));
        #0.05 retake_phase();
        check();
        now = now + 0.05;
        if (decision == LATE_BELOW) decide(1, delay);

        advance(length - 0.05);
        check();
        #0.05;
    endtask
    /* verilator lint_on ZERODLY */

    task automatic periods(decision_t decision, int count, real length = 12.5);
        repeat (count) period(decision, 1.0, length);
    endtask

    task automatic restart();
        #1 set_enable(0);
        #5 set_enable(1);
        #6.5;
    endtask

    // decisions below from the rise of the enable
    task automatic hold_off();
        period(BELOW_DECISION);
        expect_phase(0, "the first strobe after the enable rises leaves the phase");
        period(BELOW_DECISION);
        expect_phase(0, "the second strobe after the enable rises leaves the phase");
        period(BELOW_DECISION);
        expect_phase(1, "the third strobe after the enable rises toggles the phase");
    endtask

    initial begin
        // power-up with EN high from a random state, whose phase the model takes as it finds it
        #1 phase_model = PHASE;
        phase_known = !$isunknown(PHASE);
        $display("power-up state: PHASE %b SEGB %b READY %b", PHASE, SEGB, READY);
        check();
        periods(BELOW_DECISION, 8);
        expect_ready(0, "ready left high by power-up after eight belows");
        period(ABOVE_DECISION);
        expect_ready(1, "ready after power-up, a below, then an above");

        case_name = "reset";
        #1 set_enable(0);
        repeat (3) period(BELOW_DECISION);
        period(ABOVE_DECISION, 0.3, 12.5, -1.0, 6.0);
        expect_ready(0, "ready while disabled");
        expect_segb(1, "segment b while disabled");
        set_enable(1);

        case_name = "phase";
        hold_off();
        periods(UNDECIDED, 2);
        periods(ABOVE_DECISION, 2);
        period(BELOW_DECISION, 0.3);
        period(BELOW_DECISION, 2.0);

        case_name = "hold-off";
        restart();
        hold_off();

        case_name = "late decision";
        restart();
        set_range(0);
        periods(BELOW_DECISION, 2);
        period(BELOW_DECISION);
        expect_phase(1, "a decision below toggles the phase at the end of the strobe");
        period(LATE_BELOW, 2.6);
        expect_phase(1, "a decision below 0.1 ns after the strobe ends reads as above");
        period(LATE_BELOW, 3.2);
        expect_phase(1, "a decision below 0.7 ns after the strobe ends reads as above");
        expect_ready(1, "a late decision counts as above for ready");
        period(BELOW_DECISION, 0.3);
        expect_segb(0, "a late decision counts as above for segment b");
        expect_phase(0, "the strobe after a late decision starts from above");

        case_name = "turning decision";
        restart();
        periods(ABOVE_DECISION, 2);
        period(TURNS_ABOVE, 0.5);
        expect_phase(0, "a below that turns above before the strobe ends reads as above");
        expect_ready(0, "a below that turns above is not a below for ready");
        period(TURNS_BELOW, 0.5);
        expect_phase(1, "a decision that turns below again before the strobe ends reads as below");
        period(TURNS_ABOVE, 1.9);
        expect_phase(1, "a late turn to above before the strobe ends reads as above");
        expect_ready(1, "ready at the above that a turn gives after a below");
        period(TURNS_BELOW, 1.9);
        expect_phase(0, "a late turn back to below before the strobe ends reads as below");

        case_name = "segment b";
        restart();
        set_range(1);
        periods(BELOW_DECISION, 2);
        expect_segb(1, "segment b runs before the first above");
        period(UNDECIDED, 1.0, 12.5, -1.0, 5.0);
        expect_segb(1, "a range change waits for the strobe");
        period(ABOVE_DECISION, 2.0, 12.5, -1.0, 5.0);
        expect_segb(0, "an undecided strobe counts as above and segment b parks at the next strobe");
        period(BELOW_DECISION);
        expect_segb(1, "segment b follows the range at the strobe");
        period(BELOW_DECISION, 1.0, 12.5, -1.0, 4.0);
        expect_segb(1, "a range change waits for the strobe");
        period(ABOVE_DECISION);
        expect_segb(0, "segment b follows the range at the strobe");
        restart();
        expect_segb(1, "segment b runs from every rise of the enable");
        period(BELOW_DECISION);
        period(ABOVE_DECISION);
        expect_segb(1, "segment b runs until the strobe after the first above");
        period(BELOW_DECISION);
        expect_segb(0, "segment b parks at the strobe after the first above, ahead of its phase edge");

        case_name = "ready";
        restart();
        periods(ABOVE_DECISION, 3);
        expect_ready(0, "ready needs a below first");
        period(BELOW_DECISION);
        expect_ready(0, "ready waits for an above after the below");
        period(ABOVE_DECISION);
        expect_ready(1, "ready at an above after a below");
        periods(BELOW_DECISION, 7);
        expect_ready(1, "seven belows in a row keep ready");
        period(ABOVE_DECISION);
        expect_ready(1, "seven belows in a row keep ready");
        periods(BELOW_DECISION, 7);
        period(UNDECIDED);
        expect_ready(1, "seven belows after an above keep ready");
        periods(BELOW_DECISION, 7);
        expect_ready(1, "seven belows in a row keep ready");
        period(BELOW_DECISION);
        expect_ready(0, "ready falls at the eighth below in a row");
        period(ABOVE_DECISION);
        expect_ready(1, "ready rises again at the next above");
        restart();
        expect_ready(0, "ready falls with the enable");
        period(BELOW_DECISION);
        period(UNDECIDED);
        expect_ready(1, "an undecided strobe counts as above");

        case_name = "standby";
        restart();
        periods(BELOW_DECISION, 3, 125.0);
        periods(ABOVE_DECISION, 2, 125.0);
        expect_ready(1, "ready in standby");

        case_name = "random";
        for (int i = 0; i < 4000; i++) begin
            automatic int unsigned pick = random_below(100);
            automatic decision_t decision = pick < 46 ? BELOW_DECISION : pick < 80 ? ABOVE_DECISION :
                pick < 88 ? UNDECIDED : pick < 92 ? LATE_BELOW : pick < 96 ? TURNS_ABOVE : TURNS_BELOW;
            automatic real delay = decision == LATE_BELOW ? 2.6 + random_below(701) / 1000.0
                                                          : 0.3 + random_below(1701) / 1000.0;
            automatic real length = random_below(20) == 0 ? 125.0 : 12.5;
            automatic real enable_at = -1.0;
            automatic real range_at = -1.0;
            if (random_below(100) < 2) begin
                enable_at = 0.2 + random_below(12100) / 1000.0;
                if (enable_at > 2.4 && enable_at < 2.8) enable_at = 3.0;
            end
            if (random_below(100) < 8) range_at = 3.0 + random_below(9000) / 1000.0;
            if (enable_at >= 0.0 && range_at >= 0.0 && range_at <= enable_at + 0.01) range_at = enable_at + 0.1;
            period(decision, delay, length, enable_at, range_at);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
