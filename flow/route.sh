#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, from RTL to the routed netlist and the final reports:
# bash flow/route.sh WORK
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if (($# != 1)); then
    echo "usage: route.sh WORK" >&2
    exit 1
fi
work=$(realpath -m "$1")

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "route.sh: FLOW_HOME does not point at the OpenROAD flow" >&2
    exit 1
fi
flow_home=$(realpath "$FLOW_HOME")
if [[ "$work/" == "$flow_home/"* ]]; then
    echo "route.sh: $work is inside the flow's own tree" >&2
    exit 1
fi

# fresh run
# Only the flow's own folders are cleared, because the work folder also holds the caller's files.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

# flow
# Two threads at most, because the machine is shared.
settings=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
cd "$work"
TIMEFORMAT="The flow took %R s, with %U s of user and %S s of system CPU time."
status=0
time make -f "$flow_home/Makefile" "${settings[@]}" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || status=$?
if ((status)); then
    echo "route.sh: the flow failed with status $status, see $work/flow.log:" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
fi

# stage times, from the flow's own summary
make -s -f "$flow_home/Makefile" "${settings[@]}" elapsed >&2 || true
