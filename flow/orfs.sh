#!/usr/bin/env bash
# =============================================================================
# orfs.sh  namib_ctrl through the stock ORFS flow
# =============================================================================
# usage: flow/orfs.sh [WORK_DIR]   (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

mkdir -p "$work"
work=$(cd "$work" && pwd)

# Make runs from the work folder with WORK_HOME set, so the ORFS tree is only read.
cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish drc
