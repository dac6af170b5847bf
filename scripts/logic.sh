#!/usr/bin/env bash
set -u

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
OUT=build/logic
RTL=rtl/blevreg_seq.sv
MODEL=bench/logic/regulator_model.sv

mkdir -p "$OUT"
status=0

# run_bench TOP FIGURE: builds and runs one testbench, then prints its figure line
run_bench() {
    local top=$1 figure=$2
    local log=$OUT/$top.log

    if ! "$IVERILOG" -g2012 -o "$OUT/$top.vvp" -s "$top" "$RTL" "$MODEL" "bench/logic/$top.sv" \
            > "$OUT/$top.build.log" 2>&1; then
        cat "$OUT/$top.build.log" >&2
        echo "$top: build failed" >&2
        return 1
    fi

    # vvp exits non-zero on $fatal, the testbenches' watchdog
    "$VVP" -n "$OUT/$top.vvp" > "$log" 2>&1
    local rc=$?

    # the first descriptions of what failed; the log holds them all
    local described
    described=$(grep -c -E '^(FAIL|UNKNOWN) ' "$log")
    grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 20 >&2
    if [ "$described" -gt 20 ]; then
        echo "$top: $((described - 20)) more in $log" >&2
    fi

    local line
    line=$(grep -E "^$figure = [0-9]+$" "$log" | tail -n 1)
    if [ $rc -ne 0 ] || [ -z "$line" ] || grep -q -E 'VVP ERROR|FATAL' "$log"; then
        cat "$log" >&2
        echo "$top: run failed (exit $rc) or printed no $figure" >&2
        return 1
    fi
    echo "$line"
}

run_bench seq_tb failures || status=1
run_bench reset_tb unknown_outputs || status=1
exit $status
