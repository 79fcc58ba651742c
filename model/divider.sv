`timescale 1ns / 1ps

module divider_model #(
    parameter real STEP = 0.1
) (
    input  real VOUT,
    output real TAP,
    output real CURRENT
);

    real excess;
    real last;

    // a fast step of VOUT reaches TAP at the fast ratio, and the difference from the dc ratio
    // relaxes with the divider's time constant
    initial begin
        excess = 0.0;
        last = 0.0;
        TAP = 0.0;
        CURRENT = 0.0;
        forever begin
            #(STEP);
            excess = (excess + (fits::fast_ratio - fits::ratio) * (VOUT - last))
                * $exp(-STEP * 1e-9 / fits::divider_time_constant);
            last = VOUT;
            TAP = fits::ratio * VOUT + excess;
            CURRENT = VOUT / fits::divider_resistance;
        end
    end

endmodule
