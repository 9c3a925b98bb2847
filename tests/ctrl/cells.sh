#!/bin/bash
# Icarus copy of the sg13g2 cell models
# Usage: tests/ctrl/cells.sh OUT.v

set -euo pipefail

cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Drop the specify blocks and join the timing-check nets to the pins
# Icarus rejects the kit's specify blocks. Register outputs get 0.1 ns so that flops
# on the gated clocks do not race the ungated ones at zero delay.
{
  sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' \
      -E -e 's/^(\s*)buf \((Q|Q_N), /\1buf #0.1 (\2, /' "$cells/sg13g2_stdcell.v"
  cat "$cells/sg13g2_udp.v"
} > "$1"
