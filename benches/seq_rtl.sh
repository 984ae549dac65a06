#!/usr/bin/env bash
# ============================================================================
# seq_rtl.sh : sequencer testbench and reset test in Icarus
# ============================================================================
# Prints failures and reset_unknowns. Exits non-zero when the testbench does
# not compile, does not run or ends without both figures.
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq_rtl}
mkdir -p "$out"

iverilog -g2012 -Wall -s begal_seq_tb -o "$out/seq_rtl.vvp" \
  rtl/begal_seq.sv model/begal_rnm.sv rtl/tb/begal_seq_tb.sv
vvp -n "$out/seq_rtl.vvp" > "$out/seq_rtl.log"
cat "$out/seq_rtl.log"

# a run cut short prints no figures
for figure in failures reset_unknowns; do
  grep -Eq "^$figure = [0-9]+$" "$out/seq_rtl.log" \
    || { echo "seq_rtl: no '$figure' line" >&2; exit 1; }
done
