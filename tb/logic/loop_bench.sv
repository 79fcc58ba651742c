`timescale 1ns / 1ps

module loop_bench;

    localparam real STEP = 0.1;
    localparam real HALF = 12.5;
    localparam real GRACE = 500.0;
    localparam real STARTUP = 4000.0;

    string fits_path;
    real vdd, vref, iload, cload, vout, supply_charge;
    logic clk, en, range_pin, ready, running;
    int failures;
    real good_since, last_edge, now;
    logic flagged;
    string case_name;

    tollgatepump_model #(.STEP(STEP)) dut (
        .VDD(vdd), .VREF(vref), .CLK(clk), .EN(en), .RANGE(range_pin), .ILOAD(iload), .CLOAD(cload),
        .VOUT(vout), .READY(ready), .SUPPLY_CHARGE(supply_charge)
    );

    assign iload = 100e-6 * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %s at %0.1f ns: %s", case_name, now, message);
    endtask

    // clock
    initial begin
        clk = 1'b0;
        running = 1'b1;
        forever begin
            #(HALF);
            if (running) clk = ~clk;
        end
    end
    always @(clk) last_edge = now;

    // READY is valid while EN is high, VREF is settled and CLK runs, so once all three have held for
    // the grace time READY high with VOUT under 2.85 V fails, as does VOUT over 3.3 V at any time
    initial begin
        now = 0.0;
        good_since = 0.0;
        last_edge = 0.0;
        flagged = 1'b0;
        forever begin
            #(STEP);
            now = now + STEP;
            if (!(en && vref > 0.594 && vref < 0.606 && now - last_edge < 2 * HALF + 1.0)) good_since = now;
            if (ready && vout < 2.85 && now - good_since >= GRACE) begin
                if (!flagged) fail($sformatf("READY is high with VOUT at %.3f V", vout));
                flagged = 1'b1;
            end else begin
                flagged = 1'b0;
            end
            if (vout > 3.3) fail($sformatf("VOUT is %.3f V", vout));
        end
    end

    task automatic expect_regulated();
        if (!ready) fail("READY is low at the end of the case");
        if (vout < 2.85 || vout > 3.15) fail($sformatf("VOUT is %.3f V at the end of the case", vout));
    endtask

    task automatic discharge();
        en = 1'b0;
        #(4000.0);
        if (vout > 0.1) fail($sformatf("VOUT is still %.3f V after EN fell", vout));
    endtask

    initial begin
        // the controller starts from a random state when the bench is built with --x-initial unique
        // and run with +verilator+rand+reset+2 +verilator+seed+N
        if (!$value$plusargs("fits=%s", fits_path)) fits_path = "model/fits/typical.fit";
        fits::load(fits_path);
        failures = 0;
        vdd = fits::vdd;
        cload = fits::load_capacitance;
        range_pin = 1'b1;

        case_name = "power-up with EN high";
        vref = 0.6;
        en = 1'b1;
        #(STARTUP + 100.0);
        expect_regulated();

        case_name = "VREF late";
        discharge();
        vref = 0.0;
        en = 1'b1;
        for (int k = 1; k <= 300; k++) begin
            #10.0;
            vref = 0.6 * k / 300.0;
        end
        #(STARTUP);
        expect_regulated();

        case_name = "VREF absent";
        discharge();
        vref = 0.0;
        en = 1'b1;
        fork
            begin
                #(5000.0);
            end
            begin
                forever begin
                    @(posedge ready or posedge clk);
                    if (ready) fail("READY rose without VREF");
                    if (vout > 0.5) fail($sformatf("the pump ran without VREF, VOUT %.3f V", vout));
                    if (ready || vout > 0.5) break;
                end
            end
        join_any
        disable fork;
        vref = 0.6;
        #(STARTUP);
        expect_regulated();

        case_name = "CLK stopping";
        running = 1'b0;
        #(5000.0);
        running = 1'b1;
        #(STARTUP);
        expect_regulated();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
