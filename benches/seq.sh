#!/usr/bin/env bash
# Sequencer bench: the model's block parameters at this corner, then the Icarus benches around the model
set -euo pipefail

python3 model/extract.py "$SIGNOFF_DIR/blocks" "$SIGNOFF_DIR/annexrail_model.params"
rtl/tb/run.sh "$SIGNOFF_DIR/annexrail_model.params" "$SIGNOFF_DIR/logic"
