// =============================================================================
// ring.va      Ring oscillator as a phase integrator
// =============================================================================
`include "disciplines.vams"
`include "constants.vams"

module olomark_ring(vctrl, knot_low, knot_mid, knot_high, en, out, avdd, avss);
    input vctrl, knot_low, knot_mid, knot_high, en;
    output out;
    inout avdd, avss;
    electrical vctrl, knot_low, knot_mid, knot_high, en, out, avdd, avss;
    electrical phase;

    // knot voltages of the band's tuning curve
    parameter real v_low   = 0.8;
    parameter real v_mid   = 0.9;
    parameter real v_high  = 1.0;

    // knot inputs carry f / f_unit
    parameter real f_unit  = 1e9 from (0:inf);
    parameter real f_floor = 10e6 from (0:inf);

    // phase at time zero, in cycles (a rising edge at each whole cycle)
    parameter real phase0  = 0.75;

    // time point placed this long after each output edge
    parameter real landing = 0.2e-12 from (0:inf);

    real v, f_low, f_mid, f_high, slope_low, slope_high, f, run, cycles, fraction;
    real to_rise, to_fall, supply;

    analog begin
        // The first Newton iterate has every node at zero.
        supply = max(V(avdd, avss), 0.1);
        run = 0.5 * (1 + tanh(20 * (V(en, avss) / supply - 0.5)));

        // tuning curve: quadratic through three knots, straight beyond them
        v = V(vctrl, avss);
        f_low  = f_unit * V(knot_low, avss);
        f_mid  = f_unit * V(knot_mid, avss);
        f_high = f_unit * V(knot_high, avss);
        slope_low  = (f_mid - f_low) / (v_mid - v_low) + (f_high - f_low) / (v_high - v_low)
                     - (f_high - f_mid) / (v_high - v_mid);
        slope_high = (f_high - f_mid) / (v_high - v_mid) + (f_high - f_low) / (v_high - v_low)
                     - (f_mid - f_low) / (v_mid - v_low);
        if (v < v_low)
            f = f_low + slope_low * (v - v_low);
        else if (v > v_high)
            f = f_high + slope_high * (v - v_high);
        else
            f = f_low * (v - v_mid) * (v - v_high) / ((v_low - v_mid) * (v_low - v_high))
                + f_mid * (v - v_low) * (v - v_high) / ((v_mid - v_low) * (v_mid - v_high))
                + f_high * (v - v_low) * (v - v_mid) / ((v_high - v_low) * (v_high - v_mid));

        // A soft floor keeps the phase running forward far below the knots.
        f = f_floor + 0.5 * ((f - f_floor) + sqrt((f - f_floor) * (f - f_floor) + f_floor * f_floor));

        // phase in cycles, rising edge at each whole cycle
        V(phase) <+ idt(run * f, phase0);
        cycles = V(phase);
        // A sine, because a wire capacitor on a sharper edge sets tiny steps.
        V(out, avss) <+ supply * run * 0.5 * (1 + sin(2 * `M_PI * cycles));

        // The step is bounded so that a time point lands just past each
        // edge, because the divider's bridge sees an edge only at a point.
        if (run * f > f_floor) begin
            fraction = cycles - floor(cycles);
            to_rise = (1 - fraction) / (run * f);
            to_fall = (fraction < 0.5 ? 0.5 - fraction : 1.5 - fraction) / (run * f);
            $bound_step(min(to_rise, to_fall) + landing);
        end
    end
endmodule
