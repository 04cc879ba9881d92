#!/usr/bin/env bash
# Bench logic (signoff command bench, no analog corner): the Icarus reset test of vanramp_logic,
# which prints reset_unknowns (outputs x or z after reset), and the smoke bench around the tiny
# behavioural phase model, whose failed checks it prints as smoke_failures. The row
# logic.failures belongs to the self-checking bench around the C++ model, which is not built:
# this bench does not print it.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"
rtl=$(ls rtl/*.sv | sort)
iverilog -g2012 -s reset_test -o "$out/reset_test.vvp" $rtl tb/reset_test.sv 2> "$out/iverilog_reset.log"
vvp -n "$out/reset_test.vvp" > "$out/reset_test.log"
grep -E '^reset_unknowns = [0-9]+$' "$out/reset_test.log" || { echo "reset test printed no count" >&2; exit 1; }
iverilog -g2012 -s smoke_tb -o "$out/smoke_tb.vvp" $rtl tb/smoke_tb.sv 2> "$out/iverilog_smoke.log"
vvp -n "$out/smoke_tb.vvp" > "$out/smoke.log"
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/smoke.log" | tail -1)
[ -n "$line" ] || { echo "smoke bench printed no closing line" >&2; exit 1; }
echo "smoke_failures = $(echo "$line" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
