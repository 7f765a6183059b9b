#!/bin/bash
# The logic through the stock ORFS flow up to its final report: flow/run.sh [FOLDER]
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "${1:-build/flow/orfs}"
work=$(cd "${1:-build/flow/orfs}" && pwd)
cd "$work"

# The final GDS is left out: no figure reads it.
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" "$work/logs/asap7/autssp_logic/base/6_report.log"
