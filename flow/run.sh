#!/usr/bin/env bash
# Sequencer through the stock ORFS flow: flow/run.sh [BUILD_DIR]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"

# Each run starts afresh, because make follows the RTL and the SDC but not
# config.mk or the Tcl hooks, and would keep results built without them.
rm -rf "$build"/{logs,objects,reports,results}
mkdir -p "$build"

# Make runs in the build folder, because some steps leave files in their
# working directory and the ORFS folder must stay clean.
cd "$build"
make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$build" \
  NUM_CORES=2 \
  finish
