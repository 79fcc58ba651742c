`timescale 1ns / 1ps

module tollgatepump_model #(
    parameter real STEP = 0.1
) (
    input  real  VDD,
    input  real  VREF,
    input  logic CLK,
    input  logic EN,
    input  logic RANGE,
    input  real  ILOAD,
    input  real  CLOAD,
    output real  VOUT,
    output logic READY,
    output real  SUPPLY_CHARGE
);

    logic ckp, below, above, phase, segb, eni, enb;
    logic parked_b;
    int edges_a, edges_b;
    real tap, divider_current;
    real pump_charge, pump_supply, clock_supply, comparator_supply;

    ctrl controller (
        .EN(EN), .RANGE(RANGE), .CKP(ckp), .BELOW(below), .ABOVE(above),
        .PHASE(phase), .SEGB(segb), .READY(READY), .ENI(eni), .ENB(enb)
    );

    clock_driver_model clock_driver (
        .CLK(CLK), .EN(eni), .PHASE(phase), .SEGB(segb), .CKP(ckp),
        .EDGES_A(edges_a), .EDGES_B(edges_b), .PARKED_B(parked_b), .SUPPLY_CHARGE(clock_supply)
    );

    comparator_model comparator (
        .CKP(ckp), .TAP(tap), .VREF(VREF), .BELOW(below), .ABOVE(above), .SUPPLY_CHARGE(comparator_supply)
    );

    divider_model #(.STEP(STEP)) divider (.VOUT(VOUT), .TAP(tap), .CURRENT(divider_current));

    pump_model pump (
        .EDGES_A(edges_a), .EDGES_B(edges_b), .PARKED_B(parked_b), .RANGE(RANGE), .VDD(VDD), .VOUT(VOUT),
        .CHARGE(pump_charge), .SUPPLY_CHARGE(pump_supply)
    );

    // VOUT, integrated at a fixed step on the load and the pump's output node, from the pump's
    // charge, the load, the divider and, while EN is low, the discharge NMOS
    real counted;
    real leakage;
    initial begin
        VOUT = 0.0;
        counted = 0.0;
        leakage = 0.0;
        forever begin
            real current;
            #(STEP);
            current = ILOAD + divider_current + (enb ? VOUT / fits::discharge_resistance : 0.0);
            VOUT = VOUT + (pump_charge - counted - current * STEP * 1e-9) / (CLOAD + fits::output_capacitance);
            counted = pump_charge;
            leakage = leakage + fits::clock_leakage * STEP * 1e-9;
        end
    end

    assign SUPPLY_CHARGE = pump_supply + clock_supply + comparator_supply + leakage;

endmodule
