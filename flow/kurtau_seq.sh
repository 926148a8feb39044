#!/usr/bin/env bash
# ==============================================================================
# kurtau_seq.sh : stock ORFS flow of the sequencer, then its figures
# ==============================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Run folder
rm -rf "$work/orfs" "$work/home"
mkdir -p "$work/orfs" "$work/home"
export HOME=$work/home
export WORK_HOME=$work/orfs
export DESIGN_CONFIG=$root/flow/config.mk
export NUM_CORES=2
export PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH}

flow() {
  # Stock flow to the routed design
  cd "$work/orfs"
  if ! make -f "$FLOW_HOME/Makefile" route >"$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
  fi

  # One corner a session, on the routed parasitics
  results=$WORK_HOME/results/sky130hd/kurtau_seq/base
  for corner in slow fast typical; do
    KURTAU_CORNER=$corner KURTAU_RESULTS=$results KURTAU_SDC=$root/flow/kurtau_seq.sdc \
      openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/report.tcl" \
      >"$work/report_$corner.log" 2>&1 || {
        tail -20 "$work/report_$corner.log"
        echo "report at the $corner corner failed" >&2
        exit 1
      }
  done

  cd "$root"
  python3 -m kurtau.flow "$WORK_HOME/logs/sky130hd/kurtau_seq/base/5_2_route.log" \
    "$work/report_slow.log" "$work/report_fast.log" "$work/report_typical.log"
}

TIMEFORMAT='run time: %R s wall, %U s user, %S s system'
{ time flow; } 2>&1
