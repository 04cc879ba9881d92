#!/usr/bin/env bash
# Bench logic (signoff command bench, no analog corner). It prints one line a check of the
# self-checking bench around the C++ loop model (build/logic_tb_work/logic_tb) and of the
# Icarus storm (tb/storm_tb.sv), the failed checks of each group of cases, then reset_unknowns
# from the Icarus reset test, smoke_failures from the Icarus smoke bench, failures (the failed
# checks of all three benches, read as logic.failures) and the run time.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic_tb_work}
mkdir -p "$out"
begin=$(date +%s)
rtl=$(ls rtl/*.sv | sort)

# reset test
iverilog -g2012 -s reset_test -o "$out/reset_test.vvp" $rtl tb/reset_test.sv 2> "$out/iverilog_reset.log"
vvp -n "$out/reset_test.vvp" > "$out/reset_test.log"
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$out/reset_test.log") || { echo "reset test printed no count" >&2; exit 1; }

# smoke bench
iverilog -g2012 -s smoke_tb -o "$out/smoke_tb.vvp" $rtl tb/smoke_tb.sv 2> "$out/iverilog_smoke.log"
vvp -n "$out/smoke_tb.vvp" > "$out/smoke.log"
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/smoke.log" | tail -1) || true
[ -n "$line" ] || { echo "smoke bench printed no closing line" >&2; exit 1; }
smoke=$(echo "$line" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')

# the bench around the model
make -s logic-tb > "$out/build.log" 2>&1 || { tail -30 "$out/build.log" >&2; exit 1; }
build/logic_tb_work/logic_tb tests/cases/model_tt.params > "$out/logic_tb.log" 2>&1 || {
    tail -30 "$out/logic_tb.log" >&2
    exit 1
}
grep -E '^[^ ]+/[^ ]+: (PASS|FAIL)' "$out/logic_tb.log"
model=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' "$out/logic_tb.log")
[ -n "$model" ] || { echo "the model bench printed no failure count" >&2; exit 1; }

# storm in Icarus: x and z
storm=0
for seed in 21 22; do
    iverilog -g2012 -s storm_tb -P storm_tb.SEED=$seed -o "$out/storm_$seed.vvp" $rtl tb/storm_tb.sv \
        2> "$out/iverilog_storm.log"
    vvp -n "$out/storm_$seed.vvp" > "$out/storm_$seed.log"
    check=$(grep -E "^storm_x_seed$seed/no_x: (PASS|FAIL)" "$out/storm_$seed.log") || {
        echo "storm seed $seed printed no check" >&2
        exit 1
    }
    echo "$check"
    case "$check" in *": FAIL"*) storm=$((storm + 1)) ;; esac
done

# failed checks per group of cases; a group with no check at all cannot pass
group() {
    local name=$1 pattern=$2 seen failed
    seen=$(cat "$out/logic_tb.log" "$out"/storm_*.log | grep -cE "^($pattern)[^ ]*/[^ ]+: (PASS|FAIL)") || true
    [ "$seen" -gt 0 ] || { echo "group $name has no check" >&2; exit 1; }
    failed=$(cat "$out/logic_tb.log" "$out"/storm_*.log | grep -cE "^($pattern)[^ ]*/[^ ]+: FAIL") || true
    echo "$name = $failed"
}
group lol_window 'lol_window_'
group calibration_kept 'calibration_kept|bwcal_lol_|stale_table_|handover_long_lock'
group writes 'write_in_'
group reset_states 'reset_in_'
group storm 'storm_seed|storm_x_seed'
group targets 'uncovered_|refuse_in_'
group acquisition 'acq_'
group r16 'locked_1e5'

echo "$unknowns"
echo "smoke_failures = $smoke"
echo "failures = $((model + storm + smoke))"
echo "run_time_s = $(($(date +%s) - begin))"
