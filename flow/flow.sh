#!/usr/bin/env bash
# ============================================================================
# flow.sh : paucap_ctrl through the kit's stock OpenROAD flow
# usage: bash flow/flow.sh [RUN_DIR]   (default build/flow)
# ============================================================================
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
run=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
# a fresh run: the flow's make would otherwise keep an earlier run's results
rm -rf "$run"/logs "$run"/objects "$run"/reports "$run"/results
# the flow's default goal: synthesis to GDS, final report and metrics; its
# DRC and LVS targets are not part of it
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" \
  NUM_CORES=1 > "$run/flow.log" 2>&1
