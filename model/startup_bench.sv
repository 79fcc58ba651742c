`timescale 1ns / 1ps

module startup_bench;

    localparam real STEP = 0.1;
    localparam real PERIOD = 25.0;
    localparam real ENABLE = 100.0;
    localparam real LEVEL = 100e-6;

    string fits_path, out_path;
    real stop;
    real vdd, vref, iload, cload, vout, supply_charge;
    logic clk, en, range_pin, ready;

    tollgatepump_model #(.STEP(STEP)) dut (
        .VDD(vdd), .VREF(vref), .CLK(clk), .EN(en), .RANGE(range_pin), .ILOAD(iload), .CLOAD(cload),
        .VOUT(vout), .READY(ready), .SUPPLY_CHARGE(supply_charge)
    );

    // the load sink stops at 0 V, as the deck's does
    assign iload = LEVEL * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));

    // stimulus of tb/startup.sp
    initial begin
        if (!$value$plusargs("fits=%s", fits_path)) $fatal(1, "startup_bench: no +fits=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "startup_bench: no +out=FILE");
        if (!$value$plusargs("stop=%f", stop)) stop = 2500.0;
        fits::load(fits_path);
        vdd = fits::vdd;
        cload = fits::load_capacitance;
        vref = 0.0;
        clk = 1'b0;
        en = 1'b0;
        range_pin = 1'b1;
    end

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #(ENABLE);
        en = 1'b1;
    end

    // VREF charges its capacitance through the deck's 10 kOhm from 0 V, and the table is written as
    // ngspice's wrdata writes it
    initial begin
        int file;
        real now;
        real last_charge;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "startup_bench: can't write %s", out_path);
        $fdisplay(file, "time v(vout) idd iout v(vdd) v(en)");
        last_charge = 0.0;
        now = 0.0;
        while (now < stop) begin
            #(STEP);
            now = now + STEP;
            vref = 0.6 * (1.0 - $exp(-now * 1e-9 / fits::reference_time_constant));
            $fdisplay(file, "%.6e %.9e %.9e %.9e %.6e %.6e", now * 1e-9, vout,
                (supply_charge - last_charge) / (STEP * 1e-9), iload, vdd, en ? vdd : 0.0);
            last_charge = supply_charge;
        end
        $fclose(file);
        $finish;
    end

endmodule
