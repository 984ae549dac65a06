#!/usr/bin/env bash
# ============================================================================
# seq_flow.sh : routed sequencer's slack and routing violations
# ============================================================================
# Runs flow/run_flow.sh (make finds its steps done when the flow already ran
# in this build), times the routed block at the slow and fast corners with
# flow/sta.tcl and counts the detailed router's violations.
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq_flow}
work=build/flow
results=$work/results/ihp-sg13g2/begal_seq/base
reports=$work/reports/ihp-sg13g2/begal_seq/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
mkdir -p "$out"

if ! bash flow/run_flow.sh "$work" > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log"
  echo "seq_flow: the flow failed, log in $out/flow.log" >&2
  exit 1
fi

ODB=$results/6_final.odb \
SPEF=$results/6_final.spef \
SLOW_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
SDC=flow/begal_seq.sdc \
  openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$out/sta.log" 2>&1 \
  || { tail -20 "$out/sta.log"; echo "seq_flow: timing failed" >&2; exit 1; }
grep -E '^(setup|hold)_slack_[a-z]+_ns = ' "$out/sta.log"

python3 measure/seq_flow.py "$out/sta.log" "$reports/5_route_drc.rpt"
