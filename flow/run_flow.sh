#!/usr/bin/env bash
# ============================================================================
# run_flow.sh : begal_seq through the stock ORFS flow
# ============================================================================
# Synthesis to the routed, filled and extracted block (6_final.odb and .spef)
# in build/flow, from the project's root. The flow's `make lvs` fails as
# installed, so it is not run; the routed netlist is timed by flow/sta.tcl.
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
work=${1:-build/flow}
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$PWD/flow/config.mk" \
  WORK_HOME="$PWD/$work" \
  NUM_CORES=2 \
  finish
