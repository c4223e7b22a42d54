// =============================================================================
// pump.va      Charge pump with current code and offset trim
// =============================================================================
`include "disciplines.vams"

// logic level of a rail-to-rail input, 0 to 1
`define level(x) (0.5 * (1 + tanh(30 * ((x) - 0.5))))

// share of a switch edge passed, linear in time along a bridge's ramp
`define ramp(x) min(max((x), 0), 1)

module olomark_pump(up, dn, en, icp0, icp1, icp2, icp3, trim0, trim1, trim2, trim3,
                    trim4, trim5, trim6, vctrl, avdd, avss);
    input up, dn, en, icp0, icp1, icp2, icp3, trim0, trim1, trim2, trim3, trim4, trim5, trim6;
    inout vctrl, avdd, avss;
    electrical up, dn, en, icp0, icp1, icp2, icp3, trim0, trim1, trim2, trim3, trim4, trim5,
               trim6, vctrl, avdd, avss;
    electrical excess;

    // current of each code bit at v_center
    parameter real up0 = 10e-6;
    parameter real up1 = 20e-6;
    parameter real up2 = 40e-6;
    parameter real up3 = 80e-6;
    parameter real dn0 = 10e-6;
    parameter real dn1 = 20e-6;
    parameter real dn2 = 40e-6;
    parameter real dn3 = 80e-6;

    // shape over vctrl, relative to v_center
    parameter real v_center = 0.9;
    parameter real up_slope = 0;
    parameter real up_curve = 0;
    parameter real dn_slope = 0;
    parameter real dn_curve = 0;

    // offset trim, per trim step and per step of the current code
    parameter real trim_unit = 0;

    // share of the mean current delivered into the filter against the
    // excess time e of one pulse: s_far + (s_near - s_far) / cosh(e / knee)^2
    parameter real share_near = 1 from (0:inf);
    parameter real share_far  = 1 from (0:inf);
    parameter real knee       = 100e-12 from (0:inf);

    // Excess time clears with this between pulses. A 1 ns clear cost 22 %
    // more time points in a model run, 50 ps costs 11 %.
    parameter real clear      = 50e-12 from (0:inf);

    real supply, on_up, on_dn, run, i_up, i_dn, dv, code, trim, idle, elapsed, share;


    analog begin
        // The first Newton iterate has every node at zero.
        supply = max(V(avdd, avss), 0.1);
        run    = `level(V(en, avss) / supply);
        // The pump edges are linear in the input ramps, so that the charge
        // of a pulse does not hang on where the time points fall in an edge.
        on_up  = `ramp(V(up, avss) / supply);
        on_dn  = `ramp(V(dn, avss) / supply);

        dv   = V(vctrl, avss) - v_center;
        i_up = (up0 * `level(V(icp0, avss) / supply) + up1 * `level(V(icp1, avss) / supply)
                + up2 * `level(V(icp2, avss) / supply) + up3 * `level(V(icp3, avss) / supply))
               * (1 + up_slope * dv + up_curve * dv * dv);
        i_dn = (dn0 * `level(V(icp0, avss) / supply) + dn1 * `level(V(icp1, avss) / supply)
                + dn2 * `level(V(icp2, avss) / supply) + dn3 * `level(V(icp3, avss) / supply))
               * (1 + dn_slope * dv + dn_curve * dv * dv);

        // Excess time of the pulse, one volt a nanosecond. It grows while one
        // switch alone is on, holds while both are, and clears between pulses.
        idle = (1 - on_up) * (1 - on_dn);
        I(excess) <+ 1e-9 * ddt(V(excess)) - (on_up - on_dn) + idle * 1e-9 * V(excess) / clear;
        elapsed = 1e-9 * V(excess);
        // bounded so that cosh stays finite on a pulse of many knees
        share   = share_far + (share_near - share_far) / pow(cosh(min(abs(elapsed) / knee, 40)), 2);

        // two's complement trim, its unit following the current code
        code = `level(V(icp0, avss) / supply) + 2 * `level(V(icp1, avss) / supply)
               + 4 * `level(V(icp2, avss) / supply) + 8 * `level(V(icp3, avss) / supply);
        trim = `level(V(trim0, avss) / supply) + 2 * `level(V(trim1, avss) / supply)
               + 4 * `level(V(trim2, avss) / supply) + 8 * `level(V(trim3, avss) / supply)
               + 16 * `level(V(trim4, avss) / supply) + 32 * `level(V(trim5, avss) / supply)
               - 64 * `level(V(trim6, avss) / supply);

        // The share acts on the excess alone, so the overlap keeps the DC mismatch.
        I(vctrl, avss) <+ -run * (on_up * i_up - on_dn * i_dn
                                  - (1 - share) * (on_up - on_dn) * 0.5 * (i_up + i_dn)
                                  + trim_unit * code * trim);
    end
endmodule
