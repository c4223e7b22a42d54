#!/usr/bin/env bash
# =============================================================================
# build.sh      Build the olomark_logic Verilator harness
# =============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${1:-$root/build/logic}"

mkdir -p "$out"
TMPDIR=/tmp verilator --cc --exe --build -j 1 -Wall -O3 \
    --top-module olomark_logic -Mdir "$out" -o olomark_logic_harness \
    -CFLAGS "-O2 -std=c++17" \
    "$root/rtl/olomark_logic.sv" "$root/rtl/olomark_seq.sv" "$root/rtl/olomark_band.sv" \
    "$root/rtl/olomark_lock.sv" "$root/rtl/olomark_trim.sv" "$root/rtl/olomark_regs.sv" \
    "$root/rtl/olomark_tmon.sv" "$root/tb/logic/harness.cpp" > "$out/build.log"

echo "$out/olomark_logic_harness"
