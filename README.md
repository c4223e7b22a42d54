# Olomark clock generator

Olomark is an integer-N charge-pump PLL clock generator IP on SKY130. It synthesises 600 to 1200 MHz in 50 MHz steps from a 50 MHz reference (N = 12 to 24) into the 250 fF sampling-clock load of a SAR or pipelined data converter, from a 1.8 V supply (±5 %) over -40 to 125 °C. A first-order delta-sigma time monitor reads the loop's static phase error on chip, and the pump's offset trim removes it.

## 1. Block diagram

The reference drives a tri-state detector and a current-steering pump into a second-order passive filter, which tunes a three-stage ring with a 6-bit band bank. A chain of 2/3 cells divides the ring back to the reference. The time monitor compares reference and feedback edges.

```
 ref ──┬───────────► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ──ring──┬──► buffer ──► clk_out (250 fF)
       │              ▲  │          ▲ icp, trim           ▲ band      │
       │              │  └ fine_ok, coarse_ok             │           │
       │              └──────── fb ◄── divider (2/3 chain, N) ◄───────┘
       │                        │
       └──► tmon (edge, pump, comp) ──► bit, strobe ──► olomark_tmon (reading in 1/4 ps)
```

| Cell | Function |
|---|---|
| bias | beta multiplier, pump reference as a voltage across res_high_po, mirrors, mid-rail buffer |
| pfd | tri-state detector with delayed reset, fine and coarse lock windows |
| cp | current-steering pump with dummy branch, 4-bit current code, signed 7-bit offset trim |
| lpf | series res_high_po and MIM capacitor with a shunt MIM capacitor, hold switch to vmid |
| vco | three-stage inverter ring, V-to-I with two range bits, 4-bit capacitor bank |
| div23_tspc, div23 | 2/3 cells (first in TSPC), chained with range extension in `cells/divider.spice` |
| buffer | tapered inverter chain into 250 fF |
| tmon_edge, tmon_pump, tmon_comp | time monitor timing, integrating pump and comparator, assembled in `cells/tmon.spice` |

The top level is `cells/olomark.spice`. The logic in `rtl/` holds the monitor's digital filter, `olomark_tmon`.

## 2. Results

The figures below come from one whole run of `bash .ci/run` on a clean clone (described in `doc/cpu_time.rst`), each from the bench and corner named beside it. The loop figures at tt and ss are from that run's 3 us closed loop. The bench now stops at 2 us, and a separate run of the loop bench at ff at that length had not finished when this table was written. Every figure is from the schematic with estimated wire loads. Nothing is drawn or extracted yet, and no figure comes from the behavioural model, which is not built yet.

| Row (limit) | Bench | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | State |
|---|---|---|---|---|---|
| Lowest frequency, MHz (at most 600) | tuning | 386.5 | 385.1 | 373.3 | met |
| Highest frequency, MHz (at least 1200) | tuning | 2171 | 1813 | 2719 | met |
| Band overlap, % (at least 20) | tuning | 43.7 | 66.9 | 46.0 | met |
| Band order errors (0) | tuning | 0 | 0 | 0 | met |
| Divider count errors, N = 12 to 24 (0) | divider | 0 | 0 | 0 | met |
| Fine lock window, ps (70 to 90) | pfd | 145 and 165 | 195 and 225 | 125 and 715 | not met |
| Coarse lock window, ps (at least 350) | pfd | 585 and 605 | no value | 435 and 465 | not met at ss |
| Pump up and down mismatch, % (at most 5) | pump | 3.36 | 2.88 | 3.43 | met |
| Monitor reading error, ps (at most 8) | timemon | 2.25 | 3.25 | 2.75 | met |
| Monitor error, 5 mismatch samples, ps (at most 8) | timemon | 7.75, 8.25, 4.25, two without value | | | not met |
| Monitor stream against packet model, bits of 256 (0) | timemon | 16 | 10 | 6 | not met |
| Healthy readings flagged (0) | timemon | 2 | 1 | 0 | not met |
| Transistor loop lock error, ps (at most 100) | loop | 12.5 | 13.3 | run at 2 us not finished in this session | met at tt and ss |
| Power at 1200 MHz, mW (at most 14) | loop | 3.15 | | | met |

The model rows (jitter, bandwidth, phase margin, lock time), the detector rows (reference spur, static phase error after trim), the model's agreement with the transistors, and the logic bench and flow rows have no figure yet, because those parts are not built. `signoff/pending` lists each of them.


## 3. Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Verilator, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

The main job, the closed transistor loop at the typical corner, which prints the lock error and the power:

    make build loop

The tests, as CI runs them (unit tests, `signoff/pending`, then `signoff run signoff/olomark.toml`):

    make test

`bash .ci/run` installs the Python packages first and then runs `make test`.

The tuning curves of the three corners (tuning bench, schematic) are plotted in `doc/tuning.png` by `benches/plot_tuning.py`, and the lock transient at tt (loop bench, 3 us run, schematic) in `doc/lock.png` by `benches/plot_lock.py`.

## 4. Documents

| Document | Content |
|---|---|
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/bringup.rst` | the loop closed on stand-ins and swapped to transistors one block at a time |
| `doc/monitor_reading.rst` | the monitor's reading logic, window, scaling and flags |
| `doc/cpu_time.rst` | measured run times of each bench and of the CI run |
| `doc/failures/` | one note for each design failure met, with its cause and fix |

The long runs are make targets outside CI: `make bringup` (the bring-up steps), `make -j2 monitor-reading` (one whole 4096-cycle monitor reading on transistors at tt, about three CPU hours a stream) and `make plots`.

## 5. Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built, each with its reason. CI prints it on every run.
