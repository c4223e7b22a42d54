#!/usr/bin/env bash
# =============================================================================
# build.sh      Compiled models of the loop model: Verilog-A and logic
# =============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# Verilog-A
for model in ring feedback pump filter; do
    if ! openvaf "$root/model/$model.va" -o "$out/$model.osdi" > "$out/$model.log" 2>&1; then
        cat "$out/$model.log"
        exit 1
    fi
done

# Logic and behavioural monitor for d_cosim
# vlnggen names its library after the first .v source among its arguments,
# and with SystemVerilog sources alone it writes .so, renamed here. The
# monitor reads the simulation time, which d_cosim sets only with --timing.
work="$out/cosim"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
ngspice vlnggen -- --timing --timescale 1ns/1fs "$root/model/olomark_cosim.sv" \
    "$root/model/tmon_model.sv" "$root"/rtl/olomark_*.sv \
    --top-module olomark_cosim > vlnggen.log 2>&1 || true
if [ ! -f .so ]; then
    tail -30 vlnggen.log
    echo "build.sh: vlnggen did not build the logic" >&2
    exit 1
fi
mv .so "$out/olomark_cosim.so"
