#!/usr/bin/env bash
# trim_logic: trim_sar and its self-checking testbench in Icarus, built from source and run once
set -euo pipefail

rtl=${TRIM_RTL:-rtl/trim_sar.sv}
bench=${TRIM_BENCH:-benches/trim_logic.sv}
work=${SIGNOFF_DIR:-$(mktemp -d)}

iverilog -g2012 -Wall -s trim_logic -o "$work/trim_logic.vvp" "$bench" "$rtl"
# shellcheck disable=SC2086
vvp -n "$work/trim_logic.vvp" ${TRIM_LOGIC_ARGS:-} | tee "$work/trim_logic.log"

# each figure exactly once, as a number
for figure in failures unknown_outputs yield; do
  count=$(grep -cE "^$figure = [0-9]+(\.[0-9]+)?\$" "$work/trim_logic.log" || true)
  if [ "$count" != 1 ]; then
    echo "trim_logic: figure $figure printed $count times" >&2
    exit 1
  fi
done
