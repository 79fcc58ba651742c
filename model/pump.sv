`timescale 1ns / 1ps

module pump_segment #(
    parameter real UNITS = 1.0
) (
    input  int   EDGES,
    input  logic PARKED,
    input  logic RANGE,
    input  real  VDD,
    input  real  VOUT,
    output real  CHARGE,
    output real  SUPPLY_CHARGE
);

    localparam real STAGES = 3.0;

    real sag;
    real parked_since;
    real held;
    int taken;

    initial begin
        taken = 0;
        held = 0.0;
        CHARGE = 0.0;
        SUPPLY_CHARGE = 0.0;
        sag = 0.0;
        parked_since = 0.0;
    end

    // open-loop output, (n + 1) VDD less the fitted loss
    function automatic real open_loop(real fitted);
        return fitted + (STAGES + 1.0) * (VDD - fits::vdd);
    endfunction

    // a parked segment keeps its charge, but the leakage of each stage's nodes sags its open-loop
    // output until its first edge
    always @(posedge PARKED) parked_since = $realtime;
    always @(negedge PARKED) begin
        real now;
        now = $realtime;
        sag = sag + STAGES * fits::parked_leak * (now - parked_since) * 1e-9;
    end

    // the pump's nodes hold a charge that follows VOUT, and each edge repays this share of its
    // deficit; every edge pumping takes two edges a period
    function automatic real repaid();
        return 1.0 - $sqrt(fits::internal_ratio);
    endfunction

    // each taken edge moves the charge of the open-loop voltage behind the output resistance for
    // one edge at the fitted frequency, q = (Voc - VOUT) / (2 f Rout), the segment's share of it,
    // and draws a supply charge of a slope on q plus its parasitic charge
    always @(EDGES) while (taken < EDGES) begin
        real q;
        real share;
        real repay;
        taken = taken + 1;
        if (RANGE) begin
            share = UNITS / fits::units_active;
            q = share * (open_loop(fits::voc_active) - sag - VOUT) / (2.0 * fits::frequency_active * fits::rout_active);
            SUPPLY_CHARGE = SUPPLY_CHARGE + fits::supply_slope_active * q + share * fits::supply_charge_active;
        end else begin
            share = UNITS / fits::units_standby;
            q = share * (open_loop(fits::voc_standby) - sag - VOUT) / (2.0 * fits::frequency_standby * fits::rout_standby);
            SUPPLY_CHARGE = SUPPLY_CHARGE + fits::supply_slope_standby * q + share * fits::supply_charge_standby;
        end
        repay = repaid() * (UNITS / fits::units_active * fits::internal_capacitance * VOUT - held);
        held = held + repay;
        CHARGE = CHARGE + q - repay;
        sag = 0.0;
    end

endmodule

// segment A has one unit a stage and segment B three
module pump_model (
    input  int   EDGES_A,
    input  int   EDGES_B,
    input  logic PARKED_B,
    input  logic RANGE,
    input  real  VDD,
    input  real  VOUT,
    output real  CHARGE,
    output real  SUPPLY_CHARGE
);

    real charge_a, charge_b, supply_a, supply_b;

    pump_segment #(.UNITS(1.0)) segment_a (
        .EDGES(EDGES_A), .PARKED(1'b0), .RANGE(RANGE), .VDD(VDD), .VOUT(VOUT),
        .CHARGE(charge_a), .SUPPLY_CHARGE(supply_a)
    );

    pump_segment #(.UNITS(3.0)) segment_b (
        .EDGES(EDGES_B), .PARKED(PARKED_B), .RANGE(RANGE), .VDD(VDD), .VOUT(VOUT),
        .CHARGE(charge_b), .SUPPLY_CHARGE(supply_b)
    );

    assign CHARGE = charge_a + charge_b;
    assign SUPPLY_CHARGE = supply_a + supply_b;

endmodule
