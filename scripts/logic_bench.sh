#!/usr/bin/env bash
# Icarus runs of the sequencer's logic testbench and reset test
set -euo pipefail

usage() {
  echo "usage: $0 bench|reset" >&2
  exit 2
}

[ $# -eq 1 ] || usage
case "$1" in
  bench) top=sequencer_tb figure=failures ;;
  reset) top=sequencer_reset_tb figure=unknowns ;;
  *) usage ;;
esac

out=${SIGNOFF_DIR:-build/logic}
source=benches/logic/$top.sv
log=$out/$top.log
mkdir -p "$out"
rm -f "$out/$top.vvp" "$log"

# compile
if [ ! -f "$source" ]; then
  echo "$source not found" >&2
  exit 1
fi
# The bench goes first so that its timescale also covers the RTL, which has none.
if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" "$source" rtl/sequencer.sv; then
  echo "$top did not compile" >&2
  exit 1
fi

# simulate
# Each bench stops itself with \$fatal after a fixed number of clock periods.
if ! vvp -n "$out/$top.vvp" > "$log" 2>&1; then
  cat "$log"
  echo "$top failed in simulation" >&2
  exit 1
fi
cat "$log"

# exactly one figure line
lines=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
if [ "$lines" -ne 1 ]; then
  echo "$top printed $lines '$figure = N' lines, expected exactly one" >&2
  exit 1
fi
