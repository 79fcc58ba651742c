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

    logic above_seen;
    logic range_held;
    logic phase_last;
    logic [2:0] below_run;
    logic last_below;

    assign ENI = EN;
    assign ENB = ~EN;

    // phase toggles at each below decision
    always_ff @(posedge BELOW or negedge EN)
        if (!EN) PHASE <= 1'b0;
        else PHASE <= ~PHASE;

    // first above decision since enable
    always_ff @(posedge ABOVE or negedge EN)
        if (!EN) above_seen <= 1'b0;
        else above_seen <= 1'b1;

    // range sampled at the strobe
    always_ff @(posedge CKP or negedge EN)
        if (!EN) range_held <= 1'b0;
        else range_held <= RANGE;

    // segment B runs until the first above, then follows the sampled range
    assign SEGB = ~above_seen | range_held;

    // The decision of a strobe is read at the next strobe from whether PHASE has toggled, so a
    // strobe that ends undecided counts as above. Both flops reset to 0, so the first strobe after
    // EN reads as above.
    always_ff @(posedge CKP or negedge EN)
        if (!EN) phase_last <= 1'b0;
        else phase_last <= PHASE;

    assign last_below = PHASE ^ phase_last;

    // The first above after a below since EN rose always directly follows a run of belows, so
    // READY rises at an above while the run is not empty, and falls at the eighth below in a row.
    always_ff @(posedge CKP or negedge EN)
        if (!EN) begin
            READY <= 1'b0;
            below_run <= 3'd0;
        end else if (last_below) begin
            if (below_run == 3'd7) READY <= 1'b0;
            else below_run <= below_run + 3'd1;
        end else begin
            if (below_run != 3'd0) READY <= 1'b1;
            below_run <= 3'd0;
        end

endmodule
