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

RESULTS_TABLE

## 3. Set-up and use

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Verilator, Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason.

The main job, the closed transistor loop at the typical corner, which prints the lock error and the power:

    make build loop

The tests, as CI runs them (unit tests, `signoff/pending`, then `signoff run signoff/olomark.toml`):

    make test

`bash .ci/run` installs the Python packages first and then runs `make test`.

## 4. Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built, each with its reason. CI prints it on every run.
