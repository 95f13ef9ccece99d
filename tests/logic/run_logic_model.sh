#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/logic_model}"
tables="${1:-$root/model/tables}"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/tb_logic_model.vvp" -s tb_logic_model -I "$root/tests/logic" \
  "$root/tests/logic/tb_logic_model.sv" "$root/model/ringclock_model.sv" \
  "$root/rtl/rc_cal.sv" "$root/rtl/rc_clock_gate.sv"

# one run a corner, each must close with its failure count
total=0
for corner in tt ss_hot ss_cold ff_cold; do
  log="$build/tb_logic_model_$corner.log"
  vvp -n "$build/tb_logic_model.vvp" "+ringclock_table=$tables/$corner.txt" > "$log"
  grep '^FAIL ' "$log" || true
  last=$(tail -n 1 "$log")
  if [[ ! $last =~ ^failures\ =\ ([0-9]+)$ ]]; then
    echo "run_logic_model: no failure count at the end of the $corner run" >&2
    exit 1
  fi
  total=$((total + BASH_REMATCH[1]))
done

echo "failures = $total"
