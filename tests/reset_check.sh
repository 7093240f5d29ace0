#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

rtl=${1:-rtl/trim_ctrl.sv}
out=${RESET_DIR:-build/reset}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset_check: $tool is not on PATH" >&2; exit 1; }
done

rm -f "$out/trim_ctrl_reset_tb.vvp"
iverilog -g2012 -Wall -o "$out/trim_ctrl_reset_tb.vvp" tests/trim_ctrl_reset_tb.sv "$rtl"
vvp -n "$out/trim_ctrl_reset_tb.vvp" > "$out/reset.log"

# Take the figure only from the last line, so that a run cut short never reports 0.
grep -v '\$finish called' "$out/reset.log" | tail -n 1 | grep -E '^unknown_outputs = [0-9]+$' \
    || { cat "$out/reset.log" >&2; echo "reset_check: the testbench did not finish" >&2; exit 1; }
