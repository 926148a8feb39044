#!/bin/sh
# ==============================================================================
# logic.sh : sequencer testbench in Icarus, figures for signoff
# ==============================================================================
set -eu

run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
image=$run/kurtau_seq_tb.vvp
log=$run/kurtau_seq_tb.log

# Build
iverilog -g2012 -grelative-include -s kurtau_seq_tb -o "$image" tests/logic/kurtau_seq_tb.sv rtl/kurtau_seq.sv

# Run
# The testbench exits 1 when a check fails, which the rows judge, so only
# another status or a missing figure line means that the run did not end.
status=0
timeout 300 vvp -n "$image" >"$log" 2>&1 || status=$?
if [ "$status" -gt 1 ]; then
    tail -20 "$log"
    echo "vvp ended with status $status" >&2
    exit 1
fi

# Figures
grep '^FAIL ' "$log" || true
for figure in failures unknown_outputs; do
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
        tail -20 "$log"
        echo "no single line '$figure = N' in $log" >&2
        exit 1
    fi
    grep "^$figure = " "$log"
done
