#!/bin/sh
# usage: flow/run.sh [WORK], WORK defaulting to $SIGNOFF_DIR, then build/flow
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# the flow runs from its work folder, so that nothing lands in $FLOW_HOME
cd "$work"
export PYTHONDONTWRITEBYTECODE=1
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
