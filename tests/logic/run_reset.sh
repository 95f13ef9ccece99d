#!/usr/bin/env bash
set -euo pipefail

# yosys-abc can hang with a long TMPDIR and no terminal
export TMPDIR=/tmp

root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/logic_reset}"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
mkdir -p "$build"

# the bench closes with its own count, which must be there
run_bench() {
  local name=$1
  vvp -n "$build/tb_reset_$name.vvp" > "$build/tb_reset_$name.log"
  last=$(tail -n 1 "$build/tb_reset_$name.log")
  if [[ ! $last =~ ^unknown_outputs\ =\ ([0-9]+)$ ]]; then
    echo "run_reset: no unknown_outputs line at the end of the $name run" >&2
    exit 1
  fi
  echo "$name: ${BASH_REMATCH[1]} unknown samples"
  total=$((total + BASH_REMATCH[1]))
}

total=0

# rtl
iverilog -g2012 -Wall -o "$build/tb_reset_rtl.vvp" -s tb_reset \
  "$root/tests/logic/tb_reset.sv" "$root/rtl/rc_cal.sv" "$root/rtl/rc_clock_gate.sv"
run_bench rtl

# netlist mapped to the kit's cells
# read_slang defines SYNTHESIS, which selects the kit clock-gate cell. Icarus reports
# the timing paths of the kit's cell models as unsupported and ignores them, so its
# messages go to a log.
yosys -q -e '.*' -l "$build/yosys.log" -p "read_liberty -lib $liberty; \
  read_slang $root/rtl/rc_cal.sv $root/rtl/rc_clock_gate.sv --top rc_cal; \
  synth -top rc_cal -flatten; dfflibmap -liberty $liberty; abc -liberty $liberty; \
  opt_clean -purge; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  check -assert; write_verilog -noattr -noexpr $build/rc_cal_netlist.v"
iverilog -g2012 -o "$build/tb_reset_netlist.vvp" -s tb_reset \
  "$root/tests/logic/tb_reset.sv" "$build/rc_cal_netlist.v" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$build/iverilog_netlist.log" 2>&1 \
  || { cat "$build/iverilog_netlist.log"; exit 1; }
run_bench netlist

echo "unknown_outputs = $total"
