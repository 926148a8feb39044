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

report() {
  KURTAU_CORNER=$1 KURTAU_RESULTS=$results KURTAU_SDC=$root/flow/kurtau_seq.sdc KURTAU_VCD=$work/activity.vcd \
    openroad -exit -no_init -threads "$NUM_CORES" "$root/flow/report.tcl" \
    >"$work/report_$1.log" 2>&1 || {
      tail -20 "$work/report_$1.log"
      echo "report at the $1 corner failed" >&2
      exit 1
    }
}

# The logic testbench runs on the routed netlist (written by the slow corner's
# report) with the kit's cell models, and dumps the first measurement's
# counting window for the power report.
activity() {
  cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  iverilog -g2012 -grelative-include -DFUNCTIONAL -DUNIT_DELAY=#1 -s kurtau_seq_tb -o "$work/activity.vvp" \
    "$root/tests/logic/kurtau_seq_tb.sv" "$results/5_route.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    >"$work/activity.log" 2>&1 || {
      tail -20 "$work/activity.log"
      echo "the routed netlist does not compile in Icarus" >&2
      exit 1
    }
  rm -f "$work/activity.vcd"
  timeout 300 vvp -n "$work/activity.vvp" +vcd="$work/activity.vcd" >>"$work/activity.log" 2>&1 || true
  grep '^activity window' "$work/activity.log" || {
    tail -20 "$work/activity.log"
    echo "no counting window was dumped" >&2
    exit 1
  }
}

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
  for corner in slow fast; do
    report $corner
  done
  activity
  report typical

  cd "$root"
  python3 -m kurtau.flow "$WORK_HOME/logs/sky130hd/kurtau_seq/base/5_2_route.log" \
    "$work/report_slow.log" "$work/report_fast.log" "$work/report_typical.log"
}

TIMEFORMAT='run time: %R s wall, %U s user, %S s system'
{ time flow; } 2>&1
