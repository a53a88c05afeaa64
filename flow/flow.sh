#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Run from the output folder, so that nothing the flow writes lands in $FLOW_HOME.
export AMAVREF_ROOT=$root
export WORK_HOME=$out
export TMPDIR=/tmp
export NUM_CORES=2
cd "$out"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish > flow.log 2>&1 || {
  tail -n 40 flow.log >&2
  echo "flow failed, see $out/flow.log" >&2
  exit 1
}

# SIGN-OFF TIMING
# Each corner is timed in a session of its own, as sign-off judges it, on the flow's extracted SPEF.
results=$out/results/sky130hd/amavref_seq/base
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "print-$variable")
  rm -f "timing_$corner.rpt"
  LIBERTY=${liberty#"$variable: "} RESULTS=$results SDC=$root/flow/amavref_seq.sdc REPORT=$out/timing_$corner.rpt \
    openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 || {
    tail -n 20 "timing_$corner.log" >&2
    echo "timing at $corner failed, see $out/timing_$corner.log" >&2
    exit 1
  }
done
