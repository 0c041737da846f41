#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, its power and its figures: bash flow/run.sh [WORK]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")

bash "$root/flow/route.sh" "$work"

# power at the typical corner, which the flow's own corners don't cover, with the activity of a gate-level
# simulation of one product frame
cd "$root"
python3 -m knitratio.gatelevel "$work"
python3 -m knitratio.flow "$work"
