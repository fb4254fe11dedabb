#!/bin/sh
# Build the co-simulated controller
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
mkdir -p "$out"

# Compile the wrapper and the controller for d_cosim's ivlng
echo "build_cosim: iverilog -g2012 -o $out/ctrl_cosim.vvp sim/ctrl_cosim.sv rtl/sultdc_ctrl.sv"
iverilog -g2012 -s ctrl_cosim -o "$out/ctrl_cosim.vvp" \
    "$root/sim/ctrl_cosim.sv" "$root/rtl/sultdc_ctrl.sv"
echo "build_cosim: wrote $out/ctrl_cosim.vvp"
