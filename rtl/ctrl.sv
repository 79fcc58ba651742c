`timescale 1ns / 1ps

module ctrl (
    input  logic EN,
    input  logic RANGE,
    input  logic CKP,
    input  logic BELOW,
    input  logic ABOVE,
    output logic PHASE,
    output logic SEGB,
    output logic READY,
    output logic ENI,
    output logic ENB
);

    // The comparator's latch holds BELOW and ABOVE complementary from one strobe start to the next,
    // so BELOW alone carries the decision and ABOVE is left unread.
    logic above_held;
    logic above_seen;
    logic range_held;
    logic [2:0] below_run;
    logic [1:0] strobe_ends;

    assign ENI = EN;
    assign ENB = ~EN;

    // A restart can leave a boosted gate stranded above its stage input, and phase 2 takes about
    // 14 ns at 125 C to pull it back. PHASE holds through the first two strobes after EN rises, so
    // phase 2 lasts at least two half periods before the first toggle.
    always_ff @(negedge CKP or negedge EN)
        if (!EN) strobe_ends <= 2'd0;
        else if (!strobe_ends[1]) strobe_ends <= strobe_ends + 2'd1;

    // phase toggles at each decision below after the hold-off
    always_ff @(negedge CKP or negedge EN)
        if (!EN) PHASE <= 1'b0;
        else if (BELOW && strobe_ends[1]) PHASE <= ~PHASE;

    // decision of the strobe
    always_ff @(negedge CKP or negedge EN)
        if (!EN) above_held <= 1'b0;
        else above_held <= ~BELOW;

    // SEGB moves only as a strobe starts, about a strobe width ahead of any phase edge, while the
    // clock driver holds its copy of SEGB. A flop that sampled the decision at the strobe's end could
    // move SEGB together with a PHASE toggle from the same sample, into the dead time in which the
    // clock driver takes SEGB.
    always_ff @(posedge CKP or negedge EN)
        if (!EN) begin
            above_seen <= 1'b0;
            range_held <= 1'b0;
        end else begin
            above_seen <= above_seen | above_held;
            range_held <= RANGE;
        end

    // segment B runs until the first above, then follows the sampled range
    assign SEGB = ~above_seen | range_held;

    // The first above after a below since EN rose always directly follows a run of belows, so
    // READY rises at an above while the run is not empty, and falls at the eighth below in a row.
    always_ff @(negedge CKP or negedge EN)
        if (!EN) begin
            READY <= 1'b0;
            below_run <= 3'd0;
        end else if (BELOW) begin
            if (below_run == 3'd7) READY <= 1'b0;
            else below_run <= below_run + 3'd1;
        end else begin
            if (below_run != 3'd0) READY <= 1'b1;
            below_run <= 3'd0;
        end

endmodule
