#!/usr/bin/env bash
# Command bench for signoff: the flow into $SIGNOFF_DIR, then its figures
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"

# signoff reads every "name = number" line on stdout as a figure, so the
# flow's own output goes to a log and only its tail is shown on failure.
log="$SIGNOFF_DIR/flow.log"
if ! flow/run.sh "$SIGNOFF_DIR" > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "flow/bench.sh: the flow failed, see $log" >&2
  exit 1
fi

python3 flow/flow_report.py "$SIGNOFF_DIR"
