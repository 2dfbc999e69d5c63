#!/bin/sh
# ----------------------------------------------------------------------------
# reset.sh : sequencer reset test in Icarus
# ----------------------------------------------------------------------------
set -eu

out=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$out"
log=$out/reset_tb.log

# Compile and run
iverilog -g2012 -o "$out/reset_tb.vvp" -s reset_tb \
  benches/seq/reset_tb.sv rtl/fanif_seq.sv
if ! vvp -n "$out/reset_tb.vvp" > "$log" 2>&1; then
  cat "$log"
  echo "reset.sh: vvp failed" >&2
  exit 1
fi
cat "$log"

# Figure
# The testbench prints the count only once every check has run, so a run
# that stopped early has no such line.
count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
if [ -z "$count" ] || grep -qi 'error\|fatal' "$log"; then
  echo "reset.sh: the testbench did not finish its checks" >&2
  exit 1
fi
