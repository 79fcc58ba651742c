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
        ABOVE = 1'b0;
        SUPPLY_CHARGE = 0.0;
    end

    // below when TAP plus the offset is under VREF, after the decision delay; a strobe that ends
    // first, or whose inputs both sit under the lowest input that decides, leaves no decision
    always @(posedge CKP) begin
        logic below;
        logic decides;
        SUPPLY_CHARGE = SUPPLY_CHARGE + fits::comparator_charge;
        below = TAP + fits::offset < VREF;
        decides = TAP > fits::input_floor || VREF > fits::input_floor;
        #(fits::decision_delay * 1e9);
        if (CKP && decides) begin
            BELOW = below;
            ABOVE = ~below;
        end
    end

    always @(negedge CKP) begin
        BELOW = 1'b0;
        ABOVE = 1'b0;
    end

endmodule
