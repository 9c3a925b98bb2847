#!/bin/bash
# Supervisor logic simulation in Icarus
# Usage: tests/ctrl/sim.sh bench|reset

set -euo pipefail

case "${1:-}" in
  bench) top=ctrl_tb;       figure=failures;        tally=mismatches ;;
  reset) top=ctrl_reset_tb; figure=unknown_outputs; tally=unknown ;;
  *) echo "usage: $0 bench|reset" >&2; exit 2 ;;
esac

work=${SIGNOFF_DIR:-build/ctrl/$1}
mkdir -p "$work"

# Copy the cell models for Icarus
tests/ctrl/cells.sh "$work/cells.v"

# Synthesise the gate-level netlist
echo "$top: synthesis"
CTRL_GL="$work/rail_ctrl_gl.v" yosys -q -l "$work/synth.log" -c flow/synth.tcl > /dev/null

# Run on the RTL and on the netlist
total=0
for view in rtl gl; do
  if [ $view = rtl ]; then design=rtl/rail_ctrl.sv; else design=$work/rail_ctrl_gl.v; fi
  echo "$top: $view"
  iverilog -g2012 -o "$work/$view.vvp" "tests/ctrl/$top.sv" "$design" "$work/cells.v"
  vvp -n "$work/$view.vvp" > "$work/$view.log"
  sed "s/^/  /" "$work/$view.log"
  count=$(sed -n "s/^$top: $tally \([0-9][0-9]*\)\$/\1/p" "$work/$view.log")
  if [ -z "$count" ]; then
    echo "$top: $view run ended without a result" >&2
    exit 1
  fi
  total=$((total + count))
done

echo "$figure = $total"
