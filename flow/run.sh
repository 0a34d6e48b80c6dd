#!/usr/bin/env bash
# usage: flow/run.sh [WORK_HOME]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$here/../build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the flow directory of OpenROAD-flow-scripts}"

# a run starts from the sources, so no stage is taken from an earlier one
for folder in logs objects reports results; do
    rm -rf "$work/$folder/ihp-sg13g2/pll_ctrl"
done
mkdir -p "$work"

# make test runs this under its own -j, whose jobserver flags would otherwise reach the flow's make through
# the environment, and the flow's stages can't run side by side
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
