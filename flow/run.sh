#!/usr/bin/env bash
# usage: flow/run.sh RUN_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "$1" && cd "$1" && pwd)
work=$run/work
reports=$run/reports
platform=$FLOW_HOME/platforms/ihp-sg13g2
rm -rf "$work" "$reports"
mkdir -p "$reports"

fail() {
  echo "$1 failed, see $2" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# stock flow through detailed routing, one thread
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES=1 route > "$run/flow.log" 2>&1 || fail "the flow" "$run/flow.log"
cp "$work/logs/ihp-sg13g2/adc_logic/base/5_2_route.log" "$reports/"
cp "$work/reports/ihp-sg13g2/adc_logic/base/5_route_drc.rpt" "$reports/"

# one corner a session
export LOGIC_ODB=$work/results/ihp-sg13g2/adc_logic/base/5_route.odb
export LOGIC_SDC=$root/flow/adc_logic.sdc
export LOGIC_REPORTS=$reports
export RCX_RULES=$platform/rcx_patterns.rules

for corner in slow fast typical; do
  case $corner in
    slow) export LOGIC_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export LOGIC_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typical) export LOGIC_LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  LOGIC_CORNER=$corner openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" \
    > "$reports/$corner.log" 2>&1 || fail "timing at $corner" "$reports/$corner.log"
done
