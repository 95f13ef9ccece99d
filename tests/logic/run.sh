#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/tb_rc_cal.vvp" -s tb_rc_cal -I "$root/tests/logic" \
  "$root/tests/logic/tb_rc_cal.sv" "$root/rtl/rc_cal.sv" "$root/rtl/rc_clock_gate.sv"

cd "$build"
vvp -n tb_rc_cal.vvp | tee tb_rc_cal.log

# a crash before the closing line must fail too
grep -Eq '^[0-9]+ passed, 0 failed$' tb_rc_cal.log
