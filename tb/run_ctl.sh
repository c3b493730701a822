#!/bin/sh
# Controller RTL benches in Icarus, run from the project root.

out=build/ctl
mkdir -p "$out" || exit 1

# Compile, run, and pass on exactly one line of each figure
run_bench() {
    bench=$1
    shift
    log="$out/$bench.log"

    if ! iverilog -g2012 -o "$out/$bench.vvp" rtl/nahla_ctl.sv "tb/$bench.sv"; then
        echo "run_ctl: $bench does not compile" >&2
        return 1
    fi

    vvp -n "$out/$bench.vvp" > "$log" 2>&1
    status=$?
    cat "$log"
    if [ "$status" -ne 0 ]; then
        echo "run_ctl: $bench exited with status $status" >&2
        return 1
    fi

    for figure in "$@"; do
        lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
        if [ "$lines" -ne 1 ]; then
            echo "run_ctl: $bench printed $lines lines of $figure, expected one" >&2
            return 1
        fi
    done
}

result=0
run_bench nahla_ctl_tb failures double_selects || result=1
run_bench nahla_ctl_reset_tb reset_unknowns || result=1
exit $result
