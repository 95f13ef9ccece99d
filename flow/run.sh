#!/usr/bin/env bash
set -uo pipefail

# yosys-abc can hang with a long TMPDIR and no terminal
export TMPDIR=/tmp

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
results=$work/results/ihp-sg13g2/rc_cal/base
logs=$work/logs/ihp-sg13g2/rc_cal/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
status=0

fail() {
  echo "flow: $*" >&2
  status=1
}

# flow, without the flags of an outer make
rm -rf "${work:?}"
mkdir -p "$work"
start=$(date +%s)
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
  make -f "${FLOW_HOME:?}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$out/flow.log" 2>&1
flow_status=$?
echo "flow wall time $(( $(date +%s) - start )) s, exit $flow_status" >> "$out/flow.log"
if [ $flow_status -ne 0 ] || [ ! -f "$results/6_final.odb" ]; then
  tail -20 "$out/flow.log" >&2
  echo "flow: the stock flow failed, see $out/flow.log" >&2
  exit 1
fi

# routing violations
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json" 2>> "$out/flow.log")
if [[ $violations =~ ^[0-9]+$ ]]; then
  echo "route_violations = $violations"
else
  fail "no detailed-route violation count in $logs/5_2_route.json"
fi

# slack at each corner
setup=""
hold=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  report=$out/timing_$corner.rpt
  rm -f "$report"
  if ! CAL_LIBERTY=$liberty/sg13g2_stdcell_$corner.lib CAL_RESULTS=$results CAL_SDC=$root/flow/constraint.sdc \
      CAL_REPORT=$report openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1; then
    fail "timing at $corner failed, see $out/timing_$corner.log"
    setup=invalid
    hold=invalid
    continue
  fi
  corner_setup=$(awk '$1 == "worst_setup_slack_ns" {print $2}' "$report")
  corner_hold=$(awk '$1 == "worst_hold_slack_ns" {print $2}' "$report")
  number='^-?[0-9]+\.[0-9]+$'
  if [[ $corner_setup =~ $number ]] && [[ $setup != invalid ]]; then
    setup=$(awk -v a="$setup" -v b="$corner_setup" 'BEGIN {print (a == "" || b + 0 < a + 0) ? b : a}')
  else
    setup=invalid
  fi
  if [[ $corner_hold =~ $number ]] && [[ $hold != invalid ]]; then
    hold=$(awk -v a="$hold" -v b="$corner_hold" 'BEGIN {print (a == "" || b + 0 < a + 0) ? b : a}')
  else
    hold=invalid
  fi
done
if [[ $setup == invalid ]]; then fail "setup slack missing at a corner"; else echo "setup_slack_ns = $setup"; fi
if [[ $hold == invalid ]]; then fail "hold slack missing at a corner"; else echo "hold_slack_ns = $hold"; fi

# power at typical
report=$out/power.rpt
rm -f "$report"
if CAL_LIBERTY=$liberty/sg13g2_stdcell_typ_1p20V_25C.lib CAL_RESULTS=$results CAL_REPORT=$report \
    openroad -no_init -threads 1 -exit "$root/flow/power.tcl" > "$out/power.log" 2>&1; then
  for state in calibrating done track; do
    power=$(awk -v name="logic_power_${state}_uw" '$1 == name {print $2}' "$report")
    if [[ $power =~ ^[0-9]+\.[0-9]+$ ]]; then
      echo "logic_power_${state}_uw = $power"
    else
      fail "no $state power figure in $report"
    fi
  done
else
  fail "power report failed, see $out/power.log"
fi

exit $status
