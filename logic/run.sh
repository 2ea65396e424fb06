#!/bin/sh
set -eu

run_dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run_dir"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "logic: $tool not found on PATH" >&2
        exit 1
    fi
done

# compile, simulate and print the one figure line of a bench
run_bench() {
    bench=$1
    figure=$2
    log=$run_dir/$bench.log

    if ! iverilog -g2012 -o "$run_dir/$bench.vvp" -s "$bench" \
            "logic/$bench.sv" rtl/issel_ctrl.sv >"$run_dir/$bench.compile.log" 2>&1; then
        cat "$run_dir/$bench.compile.log" >&2
        echo "logic: $bench did not compile" >&2
        exit 1
    fi

    if ! vvp -n "$run_dir/$bench.vvp" >"$log" 2>&1; then
        tail -n 5 "$log" >&2
        echo "logic: $bench stopped with an error, see $log" >&2
        exit 1
    fi

    # the line must be there exactly once, so a bench that stops early
    # can never pass as a zero
    lines=$(grep -c "^$figure = " "$log" || true)
    if [ "$lines" -ne 1 ] || ! grep -Eq "^$figure = [0-9]+\$" "$log"; then
        echo "logic: no single '$figure = N' line in $log" >&2
        exit 1
    fi

    grep -E "^(checks made|reset samples): " "$log" | sed "s|^|$bench, |"
    grep -E "^$figure = [0-9]+\$" "$log"
}

run_bench issel_ctrl_tb failures
run_bench issel_ctrl_reset_tb reset_unknowns
echo "logs in $run_dir"
