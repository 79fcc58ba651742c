`timescale 1ns / 1ps

module ctrl_bench;

    typedef enum logic [1:0] {BELOW_DECISION, ABOVE_DECISION, UNDECIDED} decision_t;

    logic EN = 1'b1;
    logic RANGE = 1'b0;
    logic CKP = 1'b0;
    logic BELOW = 1'b0;
    logic ABOVE = 1'b0;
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
    bit phase_known = 0;
    bit above_known = 0;
    bit range_known = 0;
    bit ready_known = 0;
    bit below_seen = 0;
    int belows_in_row = 0;
    bit pending = 0;
    decision_t pending_decision;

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

    // a strobe's decision is read at the next strobe
    function automatic void read_decision(decision_t decision);
        if (decision == BELOW_DECISION) begin
            below_seen = 1;
            belows_in_row++;
            if (belows_in_row >= 8) begin
                ready_model = 0;
                ready_known = 1;
            end
        end else begin
            belows_in_row = 0;
            if (below_seen) begin
                ready_model = 1;
                ready_known = 1;
            end
        end
    endfunction

    function automatic void disable_model();
        phase_model = 0;
        above_model = 0;
        range_model = 0;
        ready_model = 0;
        phase_known = 1;
        above_known = 1;
        range_known = 1;
        ready_known = 1;
        below_seen = 0;
        belows_in_row = 0;
        pending = 0;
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

    // one strobe period: the strobe, the decision after a delay, and an optional enable or range edge
    /* verilator lint_off ZERODLY */
    task automatic period(decision_t decision, real delay = 1.0, real length = 12.5,
                          real enable_at = -1.0, real range_at = -1.0);
        real now;
        CKP = 1;
        if (EN) begin
            if (pending) read_decision(pending_decision);
            pending = 1;
            pending_decision = decision;
            range_model = RANGE;
            range_known = 1;
        end else begin
            pending = 0;
        end
        #0.05 check();
        now = 0.06;
        if (enable_at > 0.0 && enable_at < delay) begin
            #(enable_at - now) set_enable(~EN);
            now = enable_at + 0.01;
        end

        #(delay - now);
        if (decision == BELOW_DECISION) begin
            BELOW = 1;
            if (EN) phase_model = ~phase_model;
        end else if (decision == ABOVE_DECISION) begin
            ABOVE = 1;
            if (EN) begin
                above_model = 1;
                above_known = 1;
            end
        end
        #0.05 check();
        now = delay + 0.06;
        if (enable_at >= delay && enable_at < 2.5) begin
            #(enable_at - now) set_enable(~EN);
            now = enable_at + 0.01;
        end

        #(2.5 - now) CKP = 0;
        #0.2 BELOW = 0;
        ABOVE = 0;
        now = 2.7;
        if (enable_at >= 2.7) begin
            #(enable_at - now) set_enable(~EN);
            now = enable_at + 0.01;
        end
        if (range_at > 0.0) begin
            #(range_at - now) set_range(~RANGE);
            now = range_at + 0.01;
        end
        #(length - 0.05 - now) check();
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

    initial begin
        // power-up with EN high from a random state, whose phase the model takes as it finds it
        #1 phase_model = PHASE;
        phase_known = !$isunknown(PHASE);
        $display("power-up state: PHASE %b SEGB %b READY %b", PHASE, SEGB, READY);
        check();
        periods(BELOW_DECISION, 8);
        period(BELOW_DECISION);
        expect_ready(0, "ready left high by power-up after eight belows");
        period(ABOVE_DECISION);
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
        periods(BELOW_DECISION, 3);
        periods(UNDECIDED, 2);
        periods(ABOVE_DECISION, 2);
        period(BELOW_DECISION, 0.3);
        period(BELOW_DECISION, 2.0);

        case_name = "segment b";
        restart();
        set_range(1);
        periods(BELOW_DECISION, 2);
        expect_segb(1, "segment b runs before the first above");
        period(UNDECIDED, 1.0, 12.5, -1.0, 5.0);
        expect_segb(1, "an undecided strobe leaves segment b running");
        period(ABOVE_DECISION, 2.0, 12.5, -1.0, 5.0);
        expect_segb(0, "a range change waits for the strobe");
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
        expect_segb(0, "segment b parks at the first above");

        case_name = "ready";
        restart();
        periods(ABOVE_DECISION, 3);
        expect_ready(0, "ready needs a below first");
        period(BELOW_DECISION);
        period(ABOVE_DECISION);
        expect_ready(0, "ready reads the decision at the next strobe");
        period(BELOW_DECISION);
        expect_ready(1, "ready at an above after a below");
        periods(BELOW_DECISION, 6);
        expect_ready(1, "seven belows in a row keep ready");
        period(ABOVE_DECISION);
        expect_ready(1, "seven belows in a row keep ready");
        periods(BELOW_DECISION, 7);
        period(UNDECIDED);
        expect_ready(1, "seven belows after an above keep ready");
        periods(BELOW_DECISION, 8);
        expect_ready(1, "the eighth below is read at the next strobe");
        period(ABOVE_DECISION);
        expect_ready(0, "ready falls after eight belows in a row");
        period(ABOVE_DECISION);
        expect_ready(1, "ready rises again at the next above");
        restart();
        expect_ready(0, "ready falls with the enable");
        period(BELOW_DECISION);
        period(UNDECIDED);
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
            automatic decision_t decision = pick < 50 ? BELOW_DECISION : pick < 88 ? ABOVE_DECISION : UNDECIDED;
            automatic real delay = 0.3 + random_below(1701) / 1000.0;
            automatic real length = random_below(20) == 0 ? 125.0 : 12.5;
            automatic real enable_at = -1.0;
            automatic real range_at = -1.0;
            if (random_below(100) < 2) begin
                enable_at = 0.1 + random_below(12200) / 1000.0;
                if (enable_at > delay - 0.05 && enable_at < delay + 0.1) enable_at = delay + 0.2;
                if (enable_at > 2.4 && enable_at < 2.8) enable_at = 3.0;
                if (enable_at > 12.3) enable_at = 12.3;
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
