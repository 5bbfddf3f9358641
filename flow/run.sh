#!/bin/sh
# usage: flow/run.sh [target...], from any folder; results land in build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME is not set}"
command -v openroad >/dev/null || { echo "openroad not found" >&2; exit 1; }
command -v yosys >/dev/null || { echo "yosys not found" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc can hang with a long TMPDIR
export TMPDIR=/tmp

# OpenMP threads spin while they wait. On a machine loaded by other jobs this
# made global placement of these 60 cells take two minutes instead of a second.
export OMP_WAIT_POLICY=PASSIVE

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="$(nproc)" \
    ${*:-finish drc} > flow.log 2>&1 || {
    tail -n 40 flow.log >&2
    echo "flow failed, see build/flow/flow.log" >&2
    exit 1
}
