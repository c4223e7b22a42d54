# Olomark clock generator

Olomark is an integer-N charge-pump PLL clock generator IP on SKY130. It synthesises 600 to 1200 MHz in 50 MHz steps from a 50 MHz reference (N = 12 to 24) into the 250 fF sampling-clock load of a SAR or pipelined data converter, from a 1.8 V supply (±5 %) over -40 to 125 °C. A first-order delta-sigma time monitor reads the loop's static phase error on chip, and the logic trims the pump's offset until the reading is zero.

## 1. Block diagram

The reference drives a tri-state detector and a current-steering pump into a second-order passive filter, which tunes a three-stage ring with a 6-bit band bank. A chain of 2/3 cells divides the ring back to the reference. The time monitor compares reference and feedback edges, and the logic in `rtl/` starts the loop, chooses its band and pump current, detects lock and runs the trim.

```
 ref ──┬───────────► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ──ring──┬──► buffer ──► clk_out (250 fF)
       │              ▲  │          ▲ icp, trim           ▲ band      │
       │              │  └ fine_ok, coarse_ok             │           │
       │              └──────── fb ◄── divider (2/3 chain, N) ◄───────┘
       │                        │
       └──► tmon (edge, pump, comp) ──► bit, strobe ──► olomark_logic (seq, band, lock, trim, regs, tmon)
```

The cells are listed below.

| Cell | Function |
|---|---|
| bias | beta multiplier, pump reference as a voltage across res_high_po, mirrors, mid-rail buffer |
| pfd | tri-state detector with delayed reset and en input, fine and coarse lock windows servoed to the reference high time |
| cp | current-steering pump with dummy branch, 4-bit current code, signed 7-bit offset trim of equal units |
| lpf | series res_high_po and MIM capacitor with a shunt MIM capacitor, hold taps for the gain count |
| vco | three-stage starved inverter ring with a quiet bias chain, two range bits and a 4-bit capacitor bank |
| div23_tspc, div23 | 2/3 cells (first in TSPC), chained with range extension in `cells/divider.spice` |
| buffer | tapered inverter chain into 250 fF |
| tmon_edge, tmon_pump, tmon_comp | monitor timing (delay referred to the reference high time), 4 pF integrating pump and comparator, assembled in `cells/tmon.spice` |

The top level is `cells/olomark.spice`. The logic's top is `olomark_logic` in `rtl/`, and the behavioural loop model is in `model/`.

## 2. Results

The figures below come from one whole run of `bash .ci/run` on a clean clone of commit a607201, with the shared lock beside it and an empty HOME, on 2026-12-22 (the CI run of the CPU time document; the runs of commit b649da9 before it and of commit 72bea09 after it gave the same figure in every row), from the bench and corner named beside it. That run's verdict was SIGNOFF OPEN: every failing item is listed in `signoff/pending`. Every figure is from the schematic with estimated wire loads. Nothing is drawn or extracted yet. The model rows come from the behavioural loop model fitted to the schematic at each corner, with the pump's measured charge curve, and jitter is an estimate from device noise and the ring's impulse sensitivity. The loop figures name their run: settling (fitted ring and divider, every other block on transistors) or transistor (every block on transistors, ten stepped cycles). The block benches drive each block as the loop does: the feedback is the divider's pulse at N = 24, one clk2 period.

| Row (limit) | Bench, run | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | State |
|---|---|---|---|---|---|
| Lowest frequency, MHz (at most 600) | tuning | 384.1 | 361.2 | 426.8 | met |
| Highest frequency, MHz (at least 1200) | tuning | 2270 | 1819 | 2992 | met |
| Band overlap, % (at least 20) | tuning | 34.3 | 49.8 | 40.2 | met |
| Band order errors (0) | tuning | 0 | 0 | 0 | met |
| Divider count errors, N = 12 to 24 (0) | divider | 0 | 0 | 0 | met |
| Fine lock window, ps (70 to 90) | pfd | 83.75 and 86.25 | 83.75 and 86.25 | 81.25 and 88.75 | met |
| Coarse lock window, ps (at least 350) | pfd | 430 | 430 | 430 and 410 | met |
| Pump up and down mismatch at code 9, % (at most 5) | pump | 0.69 | 0.70 | 1.44 | met |
| The same at codes 3 and 15, % (at most 5) | pump | 0.73, 0.80 | 0.40, 1.66 | 1.35, 1.63 | met |
| Change of match across the window, % (at most 6.7) | pump | 1.35 | 1.91 | 1.10 | met |
| Zero-error cycle after a 10 ns pulse, % of its charge (at most 5) | pump | 3.04 | 3.25 | 2.63 | met |
| Trim monotonic errors (0), worst bit weight error and code-0 current, units | pump | 0, 0.002, 0.051 | 0, 0.005, 0.039 | 0, 0.002, 0.136 | met |
| Hold span, mV, and settling, ns | pump | 196.9, 610 | 186.6, 741 | 207.0, 505 | met |
| Jitter, ps (at most 12), estimate | model | 9.06 | 8.55 | 10.49 | met |
| Least bandwidth, MHz (at least 1.2) | model | 1.670 | 1.705 | 1.722 | met |
| Greatest bandwidth, MHz (at most 4) | model | 3.391 | 3.348 | 3.439 | met |
| Phase margin, deg (at least 45) | model | 59.29 | 59.41 | 57.46 | met |
| Lock time from reset, us (at most 30) | model | 18.19 | 18.51 | 18.35 | met |
| Reference spur, dBc (at most -35) | detector | -66.4 | -65.9 | -63.3 | met |
| Static phase error before trim, magnitude, ps (printed) | detector | 4.32 | 9.94 | 4.72 | printed |
| Static phase error after trim, ps (at most 25) | detector | 1.15 | 2.79 | 0.03 | met |
| After trim, 5 mismatch samples, ps (at most 25) | detector | 1.48, 4.47, 5.19, 0.21, 2.29 | | | met |
| Static error across the window, codes 3, 9 and 15, ps (at most 25) | detector | 57.4 | 65.0 | 68.8 | not met |
| Monitor reading error, ps (at most 8) | timemon | 1.75 | 3.75 | 4.25 | met |
| Monitor error, 5 mismatch samples, ps (at most 8) | timemon | 3.50, 7.25, 8.00, 5.25, 5.00 | | | met |
| Reading change from N = 24's pulse to N = 15's, ps (at most 1.7) | timemon | 0.44 | 0.71 | 0.18 | met |
| Healthy readings flagged (0) | timemon | 0 | 0 | 0 | met |
| Monitor density over +-400 ps (0.3 to 0.7) | timemon | 0.422 to 0.502 | 0.437 to 0.517 | 0.411 to 0.492 | met |
| Stream running-count gap, 256 cycles (at most 2) | timemon_stream | 1 | 1 | 1 | met |
| Stream bits against the packet iteration (0) | timemon_stream | 8 | 140 | 12 | not met |
| Monitor interface errors (0) | timemon_stream | 0 | 0 | 0 | met |
| Lock error, ps (at most 100) | loop, settling | 15.24 | 32.4 | 5.27 | met |
| Model against transistors, % of the step (at most 20) | loop, settling | 4.45 | 5.23 | 2.74 | met |
| Count errors and sign errors (0) | loop, transistor | 0, 0 | 0, 0 | 0, 0 | met |
| Correction against the model, % (at most 20) | loop, transistor | 10.41 | 18.09 | 11.38 | met |
| Power at 1200 MHz, monitor running, mW (at most 14) | loop, transistor | 5.05 | | | met |
| Logic bench failures (0, three listed misses apart) and reset unknowns (0) | logic | 0 and 0 | | | met |

The whole transistor loop, a longer run outside CI, holds lock at every corner from the 1 ns start with no slipped cycle: lock error 48.7, 53.5 and 45.0 ps, power 4.93, 4.54 and 5.47 mW (`make loop-whole` at commit e942521, schematic, Closed loop, section 5).

The flow rows (violations and slack at slow and fast) have no figure, because the flow is not built. `signoff/pending` lists every row that is not met, with its reason.

## 3. Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Verilator, Icarus Verilog, Yosys with read_slang, OpenVAF, make, g++, Python 3 with numpy and pytest, and the sign-off command `signoff`. The plots need matplotlib as well (`python3 -m pip install matplotlib`). `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

The main job is the loop bench at the typical corner. It fits the blocks, runs the settling run and the ten stepped cycles on transistors, and prints lock_error_ps, step_error_pct, count_errors, sign_errors, correction_error_pct and power_mw, each after the name of its run. It took 6.8 CPU minutes (406.6 s, its own count) at tt in the CI run of commit a607201.

    make build loop

The tests, as CI runs them (the build, the unit tests, `signoff/pending`, then `signoff run signoff/olomark.toml`):

    make test

`bash .ci/run` installs the Python packages, checks that every tool is on the path, and then runs `make test`.

The long runs are make targets outside CI. They are listed below.

| Target | Run | Time |
|---|---|---|
| `make loop-whole CORNER=...` | every block on transistors from the 1 ns start until settled | 70 to 90 CPU minutes a corner (Closed loop, section 5) |
| `make model-trim CORNER=...` | the logic's trim from lock, closed around the loop model | about seven CPU minutes |
| `make -j2 monitor-reading` | one whole 4096-cycle monitor reading and its zero reading on transistors at tt | about three CPU hours a stream |
| `make detector-grid` | the detector bench's window grid at the three corners and on five mismatch samples at tt, two runs at a time | 38.6 CPU minutes for the eight runs (detector document, section 12) |
| `make plots` | `doc/tuning.png`, `doc/lock.png` and `doc/noise.png` from the runs of `signoff sim` (tuning at the three corners, loop at tt, model at ff_n40C_1v89) | seconds |

## 4. Documents

The documents are listed below.

| Document | Content |
|---|---|
| `doc/design_review.rst` | faults found in the plan and in the first cut, and the runs that cover them |
| `doc/loop.rst` | the closed-loop runs, their start and their figures |
| `doc/model.rst` | the behavioural loop model, its fit and its figures |
| `doc/noise.rst` | the jitter budget and the phase noise by source |
| `doc/logic.rst` | the control logic, its registers and its bench |
| `doc/monitor_reading.rst` | the monitor's reading logic, its flags and the timemon benches |
| `doc/detector.rst` | the detector bench, the static phase error and the reference spur |
| `doc/crossings.rst` | the block benches at the crossings of the ranges |
| `doc/cpu_time.rst` | measured run times of each bench and of the CI run |
| `doc/failures/` | one note for each design failure met, with its cause and fix |

## 5. Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built, each with its reason. CI prints it on every run. The ring layout, the OpenROAD flow of the logic, the characterisation sweep and the datasheet are not built yet.
