#!/bin/bash
# Icarus benches of holsi_ctrl: "logic" prints failures, "reset" prints unknown_outputs.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

case "${1:-}" in
  logic) bench=holsi_ctrl_tb; figure=failures ;;
  reset) bench=holsi_ctrl_reset_tb; figure=unknown_outputs ;;
  *) echo "usage: $0 logic|reset" >&2; exit 2 ;;
esac

for tool in iverilog vvp; do
  command -v $tool > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

iverilog -g2012 -o "$work/$bench.vvp" "$root/tests/logic/$bench.sv" "$root/rtl/holsi_ctrl.sv" \
  "$root/rtl/holsi_clock_gate.sv"
(cd "$work" && vvp -n "$bench.vvp") | tee "$work/$bench.log"

# a run that ends before its summary has not passed
grep -Eq "^$figure = [0-9]+$" "$work/$bench.log" || { echo "error: no $figure line" >&2; exit 1; }
