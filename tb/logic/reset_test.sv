`timescale 1ns / 1ps

module reset_test;

    logic EN, RANGE, CKP, BELOW, ABOVE;
    wire PHASE, SEGB, READY, ENI, ENB;

    ctrl dut (
        .EN(EN), .RANGE(RANGE), .CKP(CKP), .BELOW(BELOW), .ABOVE(ABOVE),
        .PHASE(PHASE), .SEGB(SEGB), .READY(READY), .ENI(ENI), .ENB(ENB)
    );

    logic [4:0] unknown = 5'b0;

    task automatic sample();
        logic [4:0] outputs;
        outputs = {PHASE, SEGB, READY, ENI, ENB};
        for (int i = 0; i < 5; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    // the other inputs stay unknown at first, then switch while EN is held low
    initial begin
        #1 EN = 1'b0;
        #4 sample();
        RANGE = 1'b0;
        CKP = 1'b0;
        BELOW = 1'b0;
        ABOVE = 1'b0;
        // the latched decision, cleared to above at each strobe and set to below in the first
        repeat (4) begin
            #5 CKP = 1'b1;
            ABOVE = 1'b1;
            #1 BELOW = 1'b1;
            ABOVE = 1'b0;
            #1 sample();
            #1 CKP = 1'b0;
            RANGE = ~RANGE;
            #1 sample();
            #1 CKP = 1'b1;
            BELOW = 1'b0;
            ABOVE = 1'b1;
            #1 sample();
            #1 CKP = 1'b0;
            #2 sample();
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
