.. ===========================================================================
.. pump-crossing-match.rst      Pump match lost at fast, hot and low supply
.. ===========================================================================

Pump match lost at fast, hot and low supply
===========================================

At ff_125C_1v71 (res and cap low) the up and down currents differ by 5.23 %
of Icp at the nominal code 9, 5.61 % at code 3 and 4.84 % at code 15, against
the 5 % of pump_match and pump_match_code3 (pump bench, private crossing
configuration, schematic, cp of commit 41e2ae4). The worst point is the low
end of the control window (vctrl 0.45 V), where the up current is the larger.
The other crossings give 2.44 to 4.53 % and the three sign-off corners 2.31
to 4.17 % at the three codes.

1. Cause
--------

Each mirror of the pump copies its reference at another drain voltage, and
the 3 um devices of the kit have a steep output characteristic, so each copy
is off by its drain step times an output conductance that changes with
corner. Probe decks under the run folder's corner header held vctrl at
mid-window and read the device currents at code 9. The table below gives each
copy against its drawn ratio and the net difference of up and down.

================  ==========  =============  ==========  =============
Corner            Feed vs     Source array   Sink array  Up - down at
                  nfet diode  vs pfet diode  vs nfet     mid-window
                                             diode
================  ==========  =============  ==========  =============
ff_125C_1v71      +3.28 %     +1.60 %        +0.85 %     +2.70 %
ss_n40C_1v71      +1.49 %     -0.76 %        +1.65 %     -2.33 %
tt_027C_1v80      +2.91 %     +0.61 %        +1.90 %     +0.19 %
ff_n40C_1v89      +3.35 %     +0.34 %        +3.23 %     -0.95 %
================  ==========  =============  ==========  =============

The net is the feed plus the source array less the sink array, less the
1.4 % by which the source array is drawn narrow. The nfet feed that sets the
pfet diode's current has its drain at the pfet diode's gate (1.27 V at
ff_125C_1v71, 0.88 V at ss_n40C_1v71), while the nfet diode sits at 0.58 to
0.68 V. The source array runs at 0.71 V source-drain against the lvt diode's
0.44 V at ff_125C_1v71, and at 0.48 V against 0.83 V at ss_n40C_1v71. Both
steps follow the lvt diode's source-gate voltage, so fast and hot pushes the
up current high and slow and cold pulls it low. The narrow source array
centres tt_027C_1v80 only.

Across the window the sink array's drain falls from 0.79 V at mid-window to
0.43 V at the low end, and the down current drops by 2.1 % at ff_125C_1v71,
while the up current rises by 0.4 %. The +2.7 % at mid-window therefore
becomes 5.2 % at vctrl 0.45 V. At code 3 the difference at mid-window is
2.94 %, and the same shape gives 5.61 %.

Note that the bench holds one branch on in DC, and the dummy buffer (20 uA
tail) cannot carry the other branch's whole current. At ff_125C_1v71 dummy
falls to 2 to 25 mV in the up sweep and rises to 1.67 V in the down sweep. In
the down sweep psrc then sits at 1.68 V and the off up switch leaks 0.20 uA
into vctrl at 0.45 V, which the bench reads as 0.2 % of mismatch. That share
is part of the 5.23 % but not its cause, and the pump never sits in this
state in the loop, where the steering keeps psrc near vctrl.

2. Trials
---------

Each trial below was run on a private copy of the cell with the match probe,
which reproduces the bench's three figures, at the six crossings and the
three sign-off corners. The table gives the worst of the 27 figures.

=================================================  ========  ==========
Trial                                              Worst     Result
=================================================  ========  ==========
Input lifted, feed drain held at the nfet diode's  6.58 %    not kept
Self-cascodes, upper 1 um long, 4x the W/L         4.06 %    not kept
Self-cascodes, upper 1 um long, 8x the W/L         3.30 %    not kept
Self-cascodes, upper 2 um long, 4x the W/L         2.97 %    proposed
=================================================  ========  ==========

In the first trial an lvt nfet diode lifts the input, and a matched lvt
cascode holds the feed's drain at the nfet diode's. It cancels the feed's
step (ff_125C_1v71 2.87 %), but the other two steps remain and ff_n40C_1v89
reaches 6.58 %. The input node rises to 1.09 to 1.35 V, and Icp falls by 8
to 11 % as the bias cell's output mirror loses drain voltage. Upper devices
3 um long were not simulated, because the widest one (1136 um) is outside the
range of the kit's model.

3. Fix
------

Every device of the main mirrors becomes the lower half of a self-cascode.
The upper device is of the same type, 2 um long, with 4x the lower device's
W/L and its gate on the mirror's gate: the nfet diode, the feed, the pfet
diode and each bit of both arrays. The lower devices keep their sizes, so the
drawn ratios and the 1.4 % narrowing stay as they are.

The composite diode needs a higher gate voltage for its 10 uA, which raised
the trim unit by about 34 % at every corner through the plain copies of
ibias. The trim reference and fixed sink units are therefore lengthened from
9 to 12 um, and the buffer tail from 3 to 4 um. The cell's changed lines are
listed below, in the order of the pump cell's sections (bias, current
arrays, dummy-branch buffer, offset trim and wire loads).

::

  xb_diode  bmid    ibias   bsrc    avss  sky130_fd_pr__nfet_01v8  w=24    l=3    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 10 uA unit
  xb_diodec ibias   ibias   bmid    avss  sky130_fd_pr__nfet_01v8  w=64    l=2    ad=18.56  as=18.56  pd=128.58 ps=128.58 $ self-cascode, 4x the W/L
  xb_feed   fmid    ibias   fsrc    avss  sky130_fd_pr__nfet_01v8  w=24    l=3    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 10 uA into pfet diode
  xb_feedc  pdiode  ibias   fmid    avss  sky130_fd_pr__nfet_01v8  w=64    l=2    ad=18.56  as=18.56  pd=128.58 ps=128.58 $ self-cascode, 4x the W/L
  xb_pdiode pmid    pdiode  psw     avdd  sky130_fd_pr__pfet_01v8_lvt w=36    l=3    ad=10.44  as=10.44  pd=72.58  ps=72.58  $ lvt for 0.45 V headroom
  xb_pdiodc pdiode  pdiode  pmid    avdd  sky130_fd_pr__pfet_01v8_lvt w=96    l=2    ad=27.84  as=27.84  pd=192.58 ps=192.58 $ self-cascode, 4x the W/L

  xsink0    nmid0   ibias   nsw0    avss  sky130_fd_pr__nfet_01v8  w=24    l=3    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ 10 uA, long L for match
  xsinkc0   nsink   ibias   nmid0   avss  sky130_fd_pr__nfet_01v8  w=64    l=2    ad=18.56  as=18.56  pd=128.58 ps=128.58 $ self-cascode, 4x the W/L
  xsink1    nmid1   ibias   nsw1    avss  sky130_fd_pr__nfet_01v8  w=48    l=3    ad=13.92  as=13.92  pd=96.58  ps=96.58  $ 20 uA, long L for match
  xsinkc1   nsink   ibias   nmid1   avss  sky130_fd_pr__nfet_01v8  w=128   l=2    ad=37.12  as=37.12  pd=256.58 ps=256.58 $ self-cascode, 4x the W/L
  xsink2    nmid2   ibias   nsw2    avss  sky130_fd_pr__nfet_01v8  w=96    l=3    ad=27.84  as=27.84  pd=192.58 ps=192.58 $ 40 uA, long L for match
  xsinkc2   nsink   ibias   nmid2   avss  sky130_fd_pr__nfet_01v8  w=256   l=2    ad=74.24  as=74.24  pd=512.58 ps=512.58 $ self-cascode, 4x the W/L
  xsink3    nmid3   ibias   nsw3    avss  sky130_fd_pr__nfet_01v8  w=192   l=3    ad=55.68  as=55.68  pd=384.58 ps=384.58 $ 80 uA, long L for match
  xsinkc3   nsink   ibias   nmid3   avss  sky130_fd_pr__nfet_01v8  w=512   l=2    ad=148.48 as=148.48 pd=1024.6 ps=1024.6 $ self-cascode, 4x the W/L
  xsrc0     pmid0   pdiode  psw0    avdd  sky130_fd_pr__pfet_01v8_lvt w=35.5  l=3    ad=10.295 as=10.295 pd=71.58  ps=71.58  $ 10 uA, long L for match
  xsrcc0    psrc    pdiode  pmid0   avdd  sky130_fd_pr__pfet_01v8_lvt w=94.67 l=2    ad=27.454 as=27.454 pd=189.92 ps=189.92 $ self-cascode, 4x the W/L
  xsrc1     pmid1   pdiode  psw1    avdd  sky130_fd_pr__pfet_01v8_lvt w=71    l=3    ad=20.59  as=20.59  pd=142.58 ps=142.58 $ 20 uA, long L for match
  xsrcc1    psrc    pdiode  pmid1   avdd  sky130_fd_pr__pfet_01v8_lvt w=189.33 l=2    ad=54.906 as=54.906 pd=379.24 ps=379.24 $ self-cascode, 4x the W/L
  xsrc2     pmid2   pdiode  psw2    avdd  sky130_fd_pr__pfet_01v8_lvt w=142   l=3    ad=41.18  as=41.18  pd=284.58 ps=284.58 $ 40 uA, long L for match
  xsrcc2    psrc    pdiode  pmid2   avdd  sky130_fd_pr__pfet_01v8_lvt w=378.67 l=2    ad=109.81 as=109.81 pd=757.92 ps=757.92 $ self-cascode, 4x the W/L
  xsrc3     pmid3   pdiode  psw3    avdd  sky130_fd_pr__pfet_01v8_lvt w=284   l=3    ad=82.36  as=82.36  pd=568.58 ps=568.58 $ 80 uA, long L for match
  xsrcc3    psrc    pdiode  pmid3   avdd  sky130_fd_pr__pfet_01v8_lvt w=757.33 l=2    ad=219.63 as=219.63 pd=1515.2 ps=1515.2 $ self-cascode, 4x the W/L

  xota_tail otail   ibias   tsrc    avss  sky130_fd_pr__nfet_01v8  w=48    l=4    ad=13.92  as=13.92  pd=96.58  ps=96.58  $ 20 uA tail

  cw_bmid     bmid     avss 1f
  cw_fmid     fmid     avss 1f
  cw_pmid     pmid     avss 1f

The trim units xtref0 to xtref3 and xtsink0 to xtsink3 change only in
length, from l=9 to l=12.

4. Results with the fix
-----------------------

The pump bench was run unchanged through a private configuration whose
schematic path points at a copy of the cells with this cp (schematic,
``signoff sim -j 1 --samples 0``), at the six crossings and the three
sign-off corners. The table gives its figures beside those of the present
cell, which come from the same configuration without the copy.

==================  ===================  ===================  ========  =========  ===========
Corner              Match, codes 9/3/15  Present cell         Icp       Trim unit  Hold settle
==================  ===================  ===================  ========  =========  ===========
ss_n40C_1v71        2.71, 2.36, 2.79 %   3.43, 2.99, 3.63 %   79.3 uA   13.38 nA   1005.9 ns
ff_125C_1v71        1.91, 2.21, 1.60 %   5.23, 5.61, 4.84 %   95.9 uA   18.19 nA   443.7 ns
tt, RC high         1.73, 1.59, 1.78 %   3.33, 3.82, 3.18 %   82.1 uA   14.75 nA   790.2 ns
tt, RC low          1.92, 1.70, 2.12 %   2.58, 3.07, 2.44 %   107.9 uA  19.36 nA   454.0 ns
fs_027C_1v80        1.57, 1.31, 1.64 %   3.74, 4.53, 3.64 %   94.1 uA   15.75 nA   580.2 ns
sf_027C_1v80        2.05, 2.12, 2.20 %   2.62, 2.73, 2.88 %   91.6 uA   17.56 nA   640.6 ns
tt_027C_1v80        1.80, 1.63, 1.90 %   2.98, 3.48, 2.84 %   92.8 uA   16.66 nA   610.5 ns
ss_125C_1v71        1.95, 1.64, 2.08 %   2.46, 3.12, 2.31 %   76.0 uA   12.11 nA   746.7 ns
ff_n40C_1v89        2.96, 1.89, 2.96 %   3.28, 4.17, 3.38 %   114.7 uA  22.44 nA   502.2 ns
==================  ===================  ===================  ========  =========  ===========

Every trim row still holds with the fix (no monotonicity error, weight error
under 0.005 units, code 0 at 0.02 to 0.20 units), and the hold span moves by
under 0.1 mV. The fix also moves the following figures against the present
cell:

* Icp falls by 0.7 to 1.9 % (tt_027C_1v80 92.8 against 94.3 uA).
* The trim unit is 4 to 7 % larger (tt_027C_1v80 16.66 against 15.68 nA).
* spe_ps moves from -0.28 to +2.19 ps at tt_027C_1v80 and from -6.92 to
  -1.69 ps at ff_125C_1v71, because the mid-window difference moves.
* The hold settling moves by -1.1 to +8.4 ns, and ss_n40C_1v71 stays over
  1000 ns (1005.9 ns).
* The gate area of the main mirrors grows from about 2900 to 8100 um2, and
  psrc and nsink carry about 2.6 times their present junction area.
* The pump bench takes about 1.8 times the CPU time. Two back-to-back pairs
  at ff_n40C_1v89 took 29.7 and 27.7 s with the present cell and 50.6 and
  54.5 s with the fix. ``rusage all`` on the same two decks gives 42944
  against 80798 iterations, with the transient's 274 time points and 1069
  to 1070 iterations unchanged, so the extra work is in the DC sweeps and
  the operating points of the trim sweep.

The larger capacitance on psrc and nsink bears on the steering transient,
which the pump bench does not exercise. A transient probe drove up and dn
through kit inverters, both on for 300 ps every 20 ns as in lock, into vctrl
held at mid-rail, and then a lone 1 ns up pulse. The net charge of a locked
cycle is 3.67 fC with the present cell and 2.53 fC with the fix at
tt_027C_1v80, and -2.23 and -2.60 fC at ff_125C_1v71, so the error before
trim moves by about 12 and 4 ps. The lone up pulse delivers 62.78 and
62.74 fC at tt_027C_1v80. The detector, loop and model benches were not run
with the fix. The fault patch for the source leg no longer
applies to this cell, because xsrc1 now drains into pmid1, and it must be
drawn again against the new lines. With xsrc1 at the unit's width (w=35.5)
the match probe gives 34.0 to 34.3 % at code 3 at the three sign-off
corners, and 39.6 to 39.8 % with xsrcc1 halved as well, so pump_match_code3
still catches the slip.

5. Outcome
----------

The fix went into the cell with commit b4f124f, together with code switches
on the drain side of each bit and one shared cascode per array between the
bits and the steering nodes (failure note on the pump charge at zero error
and after a long pulse). A shared pfet cascode of 96 um left the source
array too little headroom at the top of the window at code 15, where the
match reached 5.06 % at ss_125C_1v71 (match probe on a private copy,
schematic). At 192 um it is 1.66 % there. The pump bench of commit ed874fc
(schematic) gives the match below, with the change of match across the
window (row pump_match_change, at most 6.7 %).

==================  ===================  =================
Corner              Match, codes 9/3/15  Change, worst code
==================  ===================  =================
tt_027C_1v80        0.69, 0.73, 0.80 %   1.35 %
ss_125C_1v71        0.70, 0.40, 1.66 %   1.91 %
ff_n40C_1v89        1.44, 1.35, 1.63 %   1.10 %
ss_n40C_1v71        0.90, 0.55, 1.15 %   0.97 %
ff_125C_1v71        1.32, 2.16, 1.31 %   2.62 %
tt, RC high         0.98, 0.93, 1.23 %   1.18 %
tt, RC low          0.46, 0.48, 1.45 %   1.77 %
fs_027C_1v80        1.25, 1.40, 1.52 %   1.50 %
sf_027C_1v80        0.56, 0.32, 1.27 %   1.32 %
==================  ===================  =================

The crossings were run through the private crossing configuration. The
match is read at five levels over the window, and the source-leg fault was
drawn again against the new rows of the array. It gives 39.6 % at code 3 at
tt_027C_1v80 (pump bench on a patched copy, schematic), so pump_match_code3
still catches the slip.
