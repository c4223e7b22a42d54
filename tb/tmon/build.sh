#!/usr/bin/env bash
# =============================================================================
# build.sh      Build the olomark_tmon Verilator harnesses
# =============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${1:-$root/build/tmon}"

mkdir -p "$out"
TMPDIR=/tmp verilator --cc --exe --build -j 2 -Wall \
    --top-module olomark_tmon -Mdir "$out" -o olomark_tmon_harness \
    "$root/rtl/olomark_tmon.sv" "$root/tb/tmon/harness.cpp"

# Interface trace against the monitor cells' cycle timing
TMPDIR=/tmp verilator --cc --exe --build -j 2 -Wall \
    --top-module olomark_tmon -Mdir "$out/trace" -o olomark_tmon_trace \
    "$root/rtl/olomark_tmon.sv" "$root/tb/tmon/trace.cpp"

echo "$out/olomark_tmon_harness"
