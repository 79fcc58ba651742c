`timescale 1ns / 1ps

package fits;

    real vdd;
    real temp;

    // pump, per range: open-loop output, output resistance for all the range's units at its fitted
    // frequency, and supply charge per edge as a slope on the output charge plus a parasitic charge
    real voc_active, rout_active, frequency_active, units_active, supply_slope_active, supply_charge_active;
    real voc_standby, rout_standby, frequency_standby, units_standby, supply_slope_standby, supply_charge_standby;
    real parked_leak;

    // charge held inside the pump for each volt of VOUT, the share of its deficit left after one
    // period of every edge pumping, and the capacitance of the pump's own output node
    real internal_capacitance, internal_ratio, output_capacitance;

    // clock driver
    real strobe_delay, strobe_width, plate_delay, strobe_charge, clock_leakage;

    // comparator
    real offset, decision_delay, comparator_charge, input_floor;

    // divider, reference and load
    real ratio, fast_ratio, divider_time_constant, divider_resistance;
    real reference_time_constant, load_capacitance, discharge_resistance;

    // reads a file of "name = value" lines; every parameter must be given
    function automatic void load(string path);
        int file;
        string line;
        string name;
        real value;
        logic known;
        int seen[string];
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fits: can't open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s = %f", name, value) != 2) $fatal(1, "fits: %s: unread line '%s'", path, line);
            known = 1'b1;
            case (name)
                "vdd": vdd = value;
                "temp": temp = value;
                "voc_active": voc_active = value;
                "rout_active": rout_active = value;
                "frequency_active": frequency_active = value;
                "units_active": units_active = value;
                "supply_slope_active": supply_slope_active = value;
                "supply_charge_active": supply_charge_active = value;
                "voc_standby": voc_standby = value;
                "rout_standby": rout_standby = value;
                "frequency_standby": frequency_standby = value;
                "units_standby": units_standby = value;
                "supply_slope_standby": supply_slope_standby = value;
                "supply_charge_standby": supply_charge_standby = value;
                "parked_leak": parked_leak = value;
                "internal_capacitance": internal_capacitance = value;
                "internal_ratio": internal_ratio = value;
                "output_capacitance": output_capacitance = value;
                "strobe_delay": strobe_delay = value;
                "strobe_width": strobe_width = value;
                "plate_delay": plate_delay = value;
                "strobe_charge": strobe_charge = value;
                "clock_leakage": clock_leakage = value;
                "offset": offset = value;
                "decision_delay": decision_delay = value;
                "comparator_charge": comparator_charge = value;
                "input_floor": input_floor = value;
                "ratio": ratio = value;
                "fast_ratio": fast_ratio = value;
                "divider_time_constant": divider_time_constant = value;
                "divider_resistance": divider_resistance = value;
                "reference_time_constant": reference_time_constant = value;
                "load_capacitance": load_capacitance = value;
                "discharge_resistance": discharge_resistance = value;
                default: known = 1'b0;
            endcase
            if (known) seen[name] = 1;
        end
        $fclose(file);
        if (seen.size() != 34) $fatal(1, "fits: %s gives %0d of the 34 parameters", path, seen.size());
    endfunction

endpackage
