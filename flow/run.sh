#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
orfs=(make --no-print-directory -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")

# FRESH RUN
rm -rf "$work"/{logs,objects,reports,results} "$work/dclk_timing.tcl" "$work/dclk_chain.v"
mkdir -p "$work"
cd "$work"

# DCLK DELAY CHAIN
"${orfs[@]}" run RUN_SCRIPT="$root/flow/dclk_timing.tcl" RUN_LOG_NAME_STEM=0_dclk_timing

# STOCK FLOW
"${orfs[@]}"
