// =============================================================================
// feedback.va      Ring and divider as one feedback clock
// =============================================================================
`include "disciplines.vams"
`include "constants.vams"

// logic level of a rail-to-rail input, 0 to 1
`define level(x) ((x) > 0.5 ? 1 : 0)

// smooth step over one edge time, 0.5 at u = 0
`define edge_shape(u) (((u) <= -0.5) ? 0 : (((u) >= 0.5) ? 1 : \
                       (0.5 + 1.5 * (u) - 2 * (u) * (u) * (u))))

module olomark_feedback(vctrl, knot_low, knot_mid, knot_high, en, n0, n1, n2, n3, n4, out,
                        avdd, avss);
    input vctrl, knot_low, knot_mid, knot_high, en, n0, n1, n2, n3, n4;
    output out;
    inout avdd, avss;
    electrical vctrl, knot_low, knot_mid, knot_high, en, n0, n1, n2, n3, n4, out, avdd, avss;
    electrical phase;

    // knot voltages of the band's tuning curve
    parameter real v_low   = 0.8;
    parameter real v_mid   = 0.9;
    parameter real v_high  = 1.0;

    // knot inputs carry f / f_unit
    parameter real f_unit  = 1e9 from (0:inf);
    parameter real f_floor = 10e6 from (0:inf);

    // divider: ring edge to feedback edge, output edge time, ring cycles high
    parameter real delay   = 500e-12 from [0:inf);
    parameter real edge_time = 50e-12 from (0:inf);
    parameter real high    = 4 from [1:inf);

    // feedback phase at time zero, in feedback cycles (a rising edge at each whole cycle)
    parameter real phase0  = 0.5;

    // time point placed this long after the start of each output edge
    parameter real landing = 0.2e-12 from (0:inf);

    real v, f_low, f_mid, f_high, slope_low, slope_high, f, run, supply, ratio;
    real cycles, fraction, since, until, width, shape, next;

    analog begin
        // The first Newton iterate has every node at zero.
        supply = max(V(avdd, avss), 0.1);
        run = 0.5 * (1 + tanh(20 * (V(en, avss) / supply - 0.5)));

        // divide ratio from the code inputs
        ratio = `level(V(n0, avss) / supply) + 2 * `level(V(n1, avss) / supply)
                + 4 * `level(V(n2, avss) / supply) + 8 * `level(V(n3, avss) / supply)
                + 16 * `level(V(n4, avss) / supply);
        ratio = max(ratio, 2);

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
        f = run * f + (1 - run) * f_floor;

        // ring phase in ring cycles
        V(phase) <+ idt(f, 0);

        // The divider's delay is taken as phase at the present frequency,
        // which is exact while f moves little within one delay.
        cycles = (V(phase) - f * delay) / ratio + phase0;
        fraction = cycles - floor(cycles);
        since = fraction * ratio / f;
        until = (1 - fraction) * ratio / f;
        width = high / f;

        // output level: rise centred on each whole cycle, fall high ring cycles later
        if (until < edge_time)
            shape = `edge_shape(-until / edge_time);
        else if (since < 0.5 * width)
            shape = `edge_shape(since / edge_time);
        else
            shape = 1 - `edge_shape((since - width) / edge_time);
        V(out, avss) <+ supply * shape;

        // Only the output edges bound the step. The next edge's start is
        // landed on, and the edge itself is taken in eight steps or more.
        if (until < 0.5 * edge_time || since < 0.5 * edge_time || abs(since - width) < 0.5 * edge_time)
            next = edge_time / 8;
        else if (since < width)
            next = width - 0.5 * edge_time - since;
        else
            next = until - 0.5 * edge_time;
        $bound_step(next + landing);
    end
endmodule
