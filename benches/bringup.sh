#!/usr/bin/env bash
# =============================================================================
# bringup.sh      Loop bring-up steps at the typical corner
# =============================================================================
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
for step in step0_behavioural step1_bias step2_divider step3_pump step4_ring; do
    signoff sim benches/bringup.toml "$step" --corner tt_027C_1v80
done
