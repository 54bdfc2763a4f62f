#!/bin/sh
# Compiles the d_cosim image of frisar_logic for ngspice (simulation="ivlng").
# usage: scripts/build_cosim.sh [OUTPUT.vvp] [SEED]
# OUTPUT defaults to build/cosim/frisar_logic.vvp, SEED to 1 (Verilog number,
# e.g. "23'h211080" for the second channel). Paths are taken from the
# project's root, whatever the working folder.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
output=${1:-build/cosim/frisar_logic.vvp}
seed=${2:-}

case $output in
  /*) ;;
  *) output=$root/$output ;;
esac
mkdir -p "$(dirname "$output")"

set -- -g2012 -o "$output" -s frisar_logic_cosim_tb
if [ -n "$seed" ]; then
  set -- "$@" -Pfrisar_logic_cosim_tb.SEED="$seed"
fi

iverilog "$@" \
  "$root/rtl/frisar_lfsr.sv" \
  "$root/rtl/frisar_sar.sv" \
  "$root/rtl/frisar_logic.sv" \
  "$root/benches/frisar_logic_cosim_tb.sv"
echo "built $output"
