`timescale 1ns / 1ps

module comparator_model (
    input  logic CKP,
    input  real  TAP,
    input  real  VREF,
    output logic BELOW,
    output logic ABOVE,
    output real  SUPPLY_CHARGE
);

    initial begin
        BELOW = 1'b0;
        ABOVE = 1'b1;
        SUPPLY_CHARGE = 0.0;
    end

    // the latch clears to above as the strobe starts, and is set to below when TAP plus the offset
    // is under VREF, after the decision delay; a strobe that ends first, or whose inputs both sit
    // under the lowest input that decides, stays above, and the latch holds until the next strobe
    always @(posedge CKP) begin
        logic below;
        logic decides;
        SUPPLY_CHARGE = SUPPLY_CHARGE + fits::comparator_charge;
        BELOW = 1'b0;
        ABOVE = 1'b1;
        below = TAP + fits::offset < VREF;
        decides = TAP > fits::input_floor || VREF > fits::input_floor;
        #(fits::decision_delay * 1e9);
        if (CKP && decides && below) begin
            BELOW = 1'b1;
            ABOVE = 1'b0;
        end
    end

endmodule
