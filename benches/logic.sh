#!/bin/sh
# Self-checking bench and reset test of the RTL in Icarus.
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:?run through signoff}

iverilog -g2012 -o "$work/bench.vvp" -s tb_frisar_logic "$root"/rtl/*.sv \
  "$root/benches/logic/ideal_front_end.sv" "$root/benches/logic/tb_frisar_logic.sv"
vvp -n "$work/bench.vvp" > "$work/bench.log"
grep -E '^(code|timing) checks: ' "$work/bench.log"
grep -E '^failures = [0-9]+$' "$work/bench.log"

iverilog -g2012 -o "$work/reset.vvp" -s tb_frisar_reset "$root"/rtl/*.sv "$root/benches/logic/tb_frisar_reset.sv"
vvp -n "$work/reset.vvp" > "$work/reset.log"
grep -E '^reset checks: ' "$work/reset.log"
grep -E '^reset_unknown_outputs = [0-9]+$' "$work/reset.log"
