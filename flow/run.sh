#!/bin/sh
# lna_ctrl through the stock flow in a fresh run folder, then timing at the slow
# and fast corners and the router's count
set -eu

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts' flow folder}"
root=$(pwd)
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2
cores=${FLOW_CORES:-1}

# The flow runs one job at a time. A parent make's jobserver (make -j typical) reaching
# the flow's own make raced its floorplan steps, so its flags are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

# FLOW
rm -rf "$run"
mkdir -p "$run"
cd "$run"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow" \
    WORK_HOME="$run" NUM_CORES="$cores" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow failed; log in $run/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

results=$run/results/ihp-sg13g2/lna_ctrl/base
logs=$run/logs/ihp-sg13g2/lna_ctrl/base
reports=$run/reports/ihp-sg13g2/lna_ctrl/base
for file in 6_final.odb 6_final.gds 6_final.spef; do
  test -s "$results/$file" || { echo "$results/$file is missing" >&2; exit 1; }
done

# TIMING
export LNA_CTRL_ODB=$results/6_final.odb
export LNA_CTRL_SPEF=$results/6_final.spef
export LNA_CTRL_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LNA_CTRL_CORNER=$corner LNA_CTRL_LIB=$lib \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
      > "$run/sta_$corner.log" 2>&1; then
    tail -n 20 "$run/sta_$corner.log" >&2
    echo "timing at $corner failed" >&2
    exit 1
  fi
done

# FIGURES
cd "$root"
exec python3 scripts/flow_report.py --sta "$run/sta_slow.log" "$run/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt"
