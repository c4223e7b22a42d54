#!/usr/bin/env bash
# =============================================================================
# build.sh      Build the olomark_trim Verilator harness
# =============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${1:-$root/build/trim}"

mkdir -p "$out"
TMPDIR=/tmp verilator --cc --exe --build -j 1 -Wall \
    --top-module olomark_trim -Mdir "$out" -o olomark_trim_harness \
    "$root/rtl/olomark_trim.sv" "$root/tb/trim/harness.cpp" > "$out/build.log"

echo "$out/olomark_trim_harness"
