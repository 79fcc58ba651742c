`timescale 1ns / 1ps

module clock_driver_model (
    input  logic CLK,
    input  logic EN,
    input  logic PHASE,
    input  logic SEGB,
    output logic CKP,
    output int   EDGES_A,
    output int   EDGES_B,
    output logic PARKED_B,
    output real  SUPPLY_CHARGE
);

    initial begin
        CKP = 1'b0;
        EDGES_A = 0;
        EDGES_B = 0;
        PARKED_B = 1'b0;
        SUPPLY_CHARGE = 0.0;
    end

    // strobe at every clock edge
    always @(CLK) begin
        SUPPLY_CHARGE = SUPPLY_CHARGE + fits::strobe_charge;
        if (EN) begin
            #(fits::strobe_delay * 1e9);
            CKP = EN;
            #(fits::strobe_width * 1e9);
            CKP = 1'b0;
        end
    end

    // plate edges, counted so that the pump never takes one twice; segment B follows a toggle
    // only if SEGB was high at the toggle, and otherwise stays parked
    always @(PHASE) begin
        logic follow_b;
        follow_b = SEGB;
        #(fits::plate_delay * 1e9);
        if (EN) begin
            EDGES_A = EDGES_A + 1;
            if (follow_b) EDGES_B = EDGES_B + 1;
        end
        PARKED_B = ~follow_b;
    end

endmodule
