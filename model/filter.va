// =============================================================================
// filter.va      Second-order loop filter with hold to three taps
// =============================================================================
`include "disciplines.vams"

// logic level of a rail-to-rail input, 0 to 1
`define level(x) (0.5 * (1 + tanh(30 * ((x) - 0.5))))

module olomark_filter(vctrl, zero, vmid, hold, hold_up, hold_down, avdd, avss);
    input hold, hold_up, hold_down;
    inout vctrl, zero, vmid, avdd, avss;
    electrical vctrl, zero, vmid, hold, hold_up, hold_down, avdd, avss;

    parameter real r  = 14e3 from (0:inf);
    parameter real c1 = 24e-12 from (0:inf);
    parameter real c2 = 1e-12 from (0:inf);

    // hold taps against vmid, and the source resistance at vmid and at a tap
    parameter real tap_up   = 0.1;
    parameter real tap_down = 0.1;
    parameter real r_hold   = 6e3 from (0:inf);
    parameter real r_tap    = 20e3 from (0:inf);

    // leak that sets the operating point of an open filter
    parameter real r_leak   = 1e12 from (0:inf);

    real supply, held, up, down, target, conductance;


    analog begin
        // The first Newton iterate has every node at zero.
        supply = max(V(avdd, avss), 0.1);
        held   = `level(V(hold, avss) / supply);
        up     = `level(V(hold_up, avss) / supply);
        down   = `level(V(hold_down, avss) / supply);
        target = V(vmid, avss) + up * tap_up - down * tap_down;
        conductance = held * ((1 - up - down) / r_hold + (up + down) / r_tap);

        I(vctrl, zero)  <+ V(vctrl, zero) / r;
        I(zero, avss)   <+ c1 * ddt(V(zero, avss));
        I(vctrl, avss)  <+ c2 * ddt(V(vctrl, avss));

        // C1 is held directly as well as through r, as in the cell
        I(zero, avss)   <+ conductance * (V(zero, avss) - target);
        I(vctrl, avss)  <+ conductance * (V(vctrl, avss) - target);
        I(vctrl, vmid)  <+ V(vctrl, vmid) / r_leak;
    end
endmodule
