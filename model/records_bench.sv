`timescale 1ns / 1ps

module records_bench;

    localparam real STEP = 0.1;
    localparam real ACTIVE_HALF = 12.5;
    localparam real STANDBY_HALF = 125.0;

    string fits_path, out_path, scenario;
    real interval, standby, sleep, wake;
    int cycles, steps, seed;
    real vdd, vref, iload, level, cload, vout, supply_charge, half;
    logic clk, en, range_pin, ready, done;

    tollgatepump_model #(.STEP(STEP)) dut (
        .VDD(vdd), .VREF(vref), .CLK(clk), .EN(en), .RANGE(range_pin), .ILOAD(iload), .CLOAD(cload),
        .VOUT(vout), .READY(ready), .SUPPLY_CHARGE(supply_charge)
    );

    assign iload = level * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));

    initial begin
        if (!$value$plusargs("fits=%s", fits_path)) $fatal(1, "records_bench: no +fits=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "records_bench: no +out=FILE");
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "records_bench: no +scenario=");
        // a row of the lowest, highest and mean VOUT, and more, every interval
        if (!$value$plusargs("interval=%f", interval)) interval = 25.0;
        if (!$value$plusargs("standby=%f", standby)) standby = 2e6;
        if (!$value$plusargs("sleep=%f", sleep)) sleep = 100e3;
        if (!$value$plusargs("wake=%f", wake)) wake = 20e3;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 10;
        if (!$value$plusargs("steps=%d", steps)) steps = 200;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        fits::load(fits_path);
        vdd = fits::vdd;
        vref = 0.6;
        cload = fits::load_capacitance;
        clk = 1'b0;
        en = 1'b0;
        done = 1'b0;
    end

    // clock; a switch of range, clock and load takes effect together at a rising edge, and the
    // next edge follows at the new half period
    logic switching, next_range;
    real next_level;
    initial begin
        switching = 1'b0;
        #1;
        forever begin
            #(half);
            clk = ~clk;
            if (clk && switching) begin
                range_pin = next_range;
                half = next_range ? ACTIVE_HALF : STANDBY_HALF;
                level = next_level;
                switching = 1'b0;
            end
        end
    end

    task automatic switch_to(input logic active, input real load);
        next_range = active;
        next_level = load;
        switching = 1'b1;
        wait (!switching);
    endtask

    task automatic hold(input real time_ns);
        #(time_ns);
    endtask

    initial begin
        real held;
        #0;
        if (scenario == "standby_wake" || scenario == "sleep_wake") begin
            range_pin = 1'b0;
            half = STANDBY_HALF;
            level = 2e-6;
        end else if (scenario == "load_steps") begin
            range_pin = 1'b1;
            half = ACTIVE_HALF;
            level = 100e-6;
        end else begin
            $fatal(1, "records_bench: unknown scenario '%s'", scenario);
        end
        #100;
        en = 1'b1;
        // standby in which segment B parks, then a wake to the active range at one clock edge
        if (scenario == "standby_wake") begin
            hold(standby);
            switch_to(1'b1, 100e-6);
            hold(20e3);
        end else if (scenario == "sleep_wake") begin
            hold(sleep);
            repeat (cycles) begin
                switch_to(1'b1, 100e-6);
                hold(wake);
                switch_to(1'b0, 2e-6);
                hold(sleep);
            end
        // load steps between 2 and 100 uA, each held 0.5 to 5 us, from a fixed seed
        end else begin
            hold(10e3);
            repeat (steps) begin
                @(posedge clk);
                level = (2.0 + 98.0 * ($unsigned($random(seed)) % 10000) / 9999.0) * 1e-6;
                held = 500.0 + 4500.0 * ($unsigned($random(seed)) % 10000) / 9999.0;
                hold(held);
            end
        end
        done = 1'b1;
    end

    // summary rows
    initial begin
        int file;
        real now, start, lowest, highest, sum;
        int count;
        file = $fopen(out_path, "w");
        if (file == 0) $fatal(1, "records_bench: can't write %s", out_path);
        $fdisplay(file, "time lowest highest mean load range ready supply_charge");
        now = 0.0;
        start = 0.0;
        lowest = 1e9;
        highest = -1e9;
        sum = 0.0;
        count = 0;
        while (!done) begin
            #(STEP);
            now = now + STEP;
            lowest = vout < lowest ? vout : lowest;
            highest = vout > highest ? vout : highest;
            sum = sum + vout;
            count = count + 1;
            if (now - start >= interval - STEP / 2) begin
                $fdisplay(file, "%.6e %.7e %.7e %.7e %.5e %0d %0d %.7e", now * 1e-9, lowest, highest,
                    sum / count, level, range_pin, ready, supply_charge);
                start = now;
                lowest = 1e9;
                highest = -1e9;
                sum = 0.0;
                count = 0;
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
