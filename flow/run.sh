#!/bin/bash
# Stock ORFS flow for holsi_ctrl on sky130hd, synthesis to detailed route, and its figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(cd "$(dirname "$work")" && pwd)/$(basename "$work")
mkdir -p "$work"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not hold the ORFS flow" >&2
  exit 1
fi

flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" HOLSI_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" "$@"
}

flow finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }

python3 "$root/flow/figures.py" "$work"
