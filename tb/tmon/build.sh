#!/usr/bin/env bash
# =============================================================================
# build.sh      Build the olomark_tmon Verilator harness
# =============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${1:-$root/build/tmon}"

mkdir -p "$out"
TMPDIR=/tmp verilator --cc --exe --build -j 2 -Wall \
    --top-module olomark_tmon -Mdir "$out" -o olomark_tmon_harness \
    "$root/rtl/olomark_tmon.sv" "$root/tb/tmon/harness.cpp"

echo "$out/olomark_tmon_harness"
