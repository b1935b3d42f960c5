#!/usr/bin/env bash
# ============================================================================
# logic.sh : Icarus run of the conversion logic on the real-number model
# ============================================================================
# tb/paucap_tb.sv checks every code against the model's own charge balance and
# the control outputs against the sequence of Paucap architecture, Operation.
# Fails on a crash, a missing "failures = " line, or no check run.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/logic.vvp" tb/paucap_tb.sv rtl/paucap_ctrl.sv model/paucap_model.sv
rc=0
vvp -n "$out/logic.vvp" +params=model/nominal.params > "$out/logic.log" || rc=$?
cat "$out/logic.log"
if [ "$rc" -ne 0 ]; then
  echo "logic.sh: vvp exited with $rc" >&2
  exit 1
fi
grep -q '^failures = [0-9]' "$out/logic.log"
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/logic.log" | tail -1)
if [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
  echo "logic.sh: no check ran" >&2
  exit 1
fi
