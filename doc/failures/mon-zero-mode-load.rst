.. ===========================================================================
.. mon-zero-mode-load.rst      Zero reading moved by mode-dependent loads
.. ===========================================================================

Monitor zero reading moved by loads that change with the mode
=============================================================

The zero reading removes only what its own path shares with the measured
path. Both start the charge from the reference buffer and end it through the
same delay line, and they differ in the input that drives the delay line
(the zero mux leg from ref, or the leg from fb). The first dummy mux balanced
the two inputs in normal operation only. In the zero reading the reference
input drove the conducting zero leg and the always-on dummy leg together, so
its edges slowed. Scratch runs of the assembled monitor with the zero input
toggled every two cycles (tt_027C_1v80, nominal and mismatch seeds 1 to 5,
schematic) measured the following in the zero reading against normal cycles:

- the discharge window (the reference buffer's high time) 18 to 20 ps shorter,
  which lowers the discharge packet by about 0.19 % and raises the zero
  density by as much, about 9 ps of reading at mid-scale,
- the reference buffer's rising edge 12 to 13.7 ps later, and the mux output
  6 to 10.5 ps and the delay line 3 to 5.6 ps later than their inputs, which
  nearly cancelled nominally but left -3.1 to +2.4 ps under mismatch.

The first cut's packet model fitted one discharge packet to the zero and the
normal cycles together, so its readings never showed the discharge offset,
and its mismatch readings rested on packets that no transistor stream
confirmed.

The dummy legs now follow the mode, so each input drives one conducting leg
into an equal node in both modes. Three further differences were found and
removed. The legs' gates were driven by zero itself and by a weaker inverter,
and the leg with the weaker gate drive bootstrapped further on and switched
about 5 ps earlier, so zero is now buffered once more and each leg sees the
same drive. The dummy node carried no second inverter while the mux output
drives the delay line, and the feedback input's dummy inverter carried no
load while the reference buffer drives the half flop, the window flop and
the strobe gate, so both dummies now carry copies of those gates. The legs
were doubled in width to cut their delay and its mismatch.

After the change the two discharge windows agree within 0.3 ps, where the
discharge packets of the zero reading had been about 1270 ppm smaller, and
the charge-side residue is -0.2 ps nominally and -2.6 to +1.0 ps under the
five mismatch seeds (same scratch runs). The timemon bench's fit still gives
the zero reading's discharge +241 ppm at tt_027C_1v80, which is within the
scatter of its few discharging zero cycles. What remains is the mismatch between the
two legs and between the drivers of the two inputs, which no zero reading on
the reference can remove. The packet model now fits the zero packets as a
normal packet at an equivalent interval and gives the zero reading's discharge
its own term, so the timemon bench prints both (zero_offset_ps,
zero_discharge_ppm).
