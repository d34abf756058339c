#!/usr/bin/env bash
# seq through the stock OpenROAD flow on sky130hd, then timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the SKY130 kit}"
for tool in make openroad sta python3; do
  command -v "$tool" >/dev/null || { echo "seq_flow: missing tool $tool" >&2; exit 1; }
done

config=$root/flow/seq/config.mk
work=$root/build/seq_flow
results=$work/results/sky130hd/seq/base
reports=$work/reports/sky130hd/seq/base
orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1)

# flow
# We run it from scratch in its own folder, since the flow writes beside its working directory.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "seq_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing, one corner a session
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: //p")
  if [ -z "$lib" ] || [ ! -f "$lib" ]; then
    echo "seq_flow: no Liberty for the $corner corner" >&2
    exit 1
  fi
  if ! SEQ_LIB=$lib SEQ_RESULTS=$results SEQ_SDC=$root/flow/seq/constraint.sdc \
      SEQ_REPORT=$work/timing_$corner.rpt \
      sta -no_init -no_splash -threads 1 -exit "$root/flow/seq/timing.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log" >&2
    echo "seq_flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# DRC markers, antennas and the delay cell
if ! SEQ_RESULTS=$results SEQ_REPORT=$work/route.rpt SEQ_ANTENNA_REPORT=$work/antenna.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/seq/route_check.tcl" > route_check.log 2>&1; then
  tail -n 20 route_check.log >&2
  echo "seq_flow: the route check failed" >&2
  exit 1
fi

python3 "$root/flow/seq_figures.py" --slow timing_slow.rpt --fast timing_fast.rpt \
  --route route.rpt --drc "$reports/5_route_drc.rpt"
echo "seq_flow: $((SECONDS - start)) s on one thread, reports in $work" >&2
