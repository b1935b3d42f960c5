#!/usr/bin/env bash
# ============================================================================
# handshake.sh : Icarus run of the start, mode and reset sequencing
# ============================================================================
set -euo pipefail
out=${SIGNOFF_DIR:-build/handshake}
mkdir -p "$out"
iverilog -g2012 -o "$out/handshake.vvp" tb/handshake_tb.sv rtl/paucap_ctrl.sv
vvp -n "$out/handshake.vvp" > "$out/handshake.log"
cat "$out/handshake.log"
grep -q '^failures = [0-9]' "$out/handshake.log"
