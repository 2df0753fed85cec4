#!/usr/bin/env bash
set -euo pipefail

work=build/flow
timing=$work/timing
results=$work/results/ihp-sg13g2/revku_cal/base

fail() {
  tail -n 30 "$1" >&2
  echo "flow: $2 failed, see $1" >&2
  exit 1
}

# Every run starts from an empty folder, so that no stale result is read.
rm -rf "$work"
mkdir -p "$timing"

# STOCK FLOW
make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the stock flow"

# TIMING AT EACH CORNER
for corner in slow fast; do
  FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_REPORTS=$timing \
    openroad -no_init -no_splash -threads 2 -exit flow/corner.tcl \
    > "$timing/$corner.log" 2>&1 || fail "$timing/$corner.log" "timing at $corner"
done

# FIGURES
FLOW_RESULTS=$results FLOW_REPORTS=$timing \
  openroad -no_init -no_splash -threads 2 -exit flow/figures.tcl \
  > "$timing/figures.log" 2>&1 || fail "$timing/figures.log" "the figures"
[ -s "$timing/figures.txt" ] || fail "$timing/figures.log" "the figures"
cat "$timing/figures.txt"
