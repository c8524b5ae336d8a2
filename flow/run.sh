#!/bin/sh
# usage: flow/run.sh [WORK], WORK defaulting to build/flow
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -f "$work/sources.sha256"

# the flow runs from its work folder, so that nothing lands in $FLOW_HOME
cd "$work"
export PYTHONDONTWRITEBYTECODE=1
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

# the digest of the sources that the build read, which the benches compare with the sources they see
cd "$root"
sha256sum rtl/rutherm_ctrl.sv flow/config.mk flow/constraint.sdc > "$work/sources.sha256"
