#!/usr/bin/env bash
# ============================================================================
# reset.sh : paucap_ctrl's outputs from an unknown state
# ============================================================================
# tb/reset_tb.sv runs four times under Verilator from random initial states
# (--x-initial unique --x-assign unique, +verilator+rand+reset+2, seeds 1-4),
# each writing its output samples, then once under Icarus from X, which counts
# every output bit that is unknown or that a random run gives another value,
# from rst_n's first fall on. Fails on a crash, a missing figure, or no check run.
set -euo pipefail
out=${SIGNOFF_DIR:-build/reset}
mkdir -p "$out"
seeds="1 2 3 4"

if ! verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style \
     --x-assign unique --x-initial unique --top-module reset_tb \
     -Mdir "$out/verilator" -o reset_tb tb/reset_tb.sv rtl/paucap_ctrl.sv > "$out/verilator.log" 2>&1; then
  cat "$out/verilator.log"
  echo "reset.sh: the Verilator build failed" >&2
  exit 1
fi
refs=()
n=0
for s in $seeds; do
  rm -f "$out/random$s.trace"
  "$out/verilator/reset_tb" +verilator+rand+reset+2 +verilator+seed+$s \
    +trace="$out/random$s.trace" > "$out/random$s.log"
  grep -q '^trace of [0-9]* samples written' "$out/random$s.log"
  refs+=("+ref$n=$out/random$s.trace")
  n=$((n + 1))
done

iverilog -g2012 -o "$out/reset.vvp" tb/reset_tb.sv rtl/paucap_ctrl.sv
rc=0
vvp -n "$out/reset.vvp" "${refs[@]}" > "$out/reset.log" || rc=$?
cat "$out/reset.log"
if [ "$rc" -ne 0 ]; then
  echo "reset.sh: vvp exited with $rc" >&2
  exit 1
fi
grep -q '^x_outputs = [0-9]' "$out/reset.log"
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/reset.log" | tail -1)
runs=$(sed -n 's/^random_runs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log" | tail -1)
if [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
  echo "reset.sh: no check ran" >&2
  exit 1
fi
if [ "$runs" != "$n" ]; then
  echo "reset.sh: $runs random runs compared, $n expected" >&2
  exit 1
fi
