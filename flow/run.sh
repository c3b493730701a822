#!/bin/sh
# The controller through the stock OpenROAD flow, run from the project root

root=$(pwd)
work="$root/build/flow"

if [ ! -f "$root/rtl/nahla_ctl.sv" ]; then
    echo "flow: run from the project root" >&2
    exit 1
fi
if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# Fresh run
# make runs in build/flow, because some steps write to their working folder
# and would otherwise write into the flow's own tree. The core count is fixed
# so that every run places and routes alike.
rm -rf "$work"
mkdir -p "$work" || exit 1

start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" ROOT="$root" WORK_HOME="$work" \
    NUM_CORES=2 finish) > "$work/flow.log" 2>&1
status=$?
echo "flow: $(( $(date +%s) - start )) s" >&2
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: make exited with status $status" >&2
    exit 1
fi

# Figures
python3 "$root/flow/figures.py" "$work"
