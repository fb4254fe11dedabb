#!/bin/sh
# Build the co-simulated controller
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
mkdir -p "$out"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT

# Check for the kit's cell models, which hold the clock gate
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for name in primitives.v sky130_fd_sc_hd.v; do
    if [ ! -f "$models/$name" ]; then
        echo "build_cosim: missing kit model $models/$name" >&2
        exit 1
    fi
done

# Compile the wrapper and the controller for d_cosim's ivlng
echo "build_cosim: iverilog -g2012 -s ctrl_cosim -o $out/ctrl_cosim.vvp -c sim/kit_cells.f sim/ctrl_cosim.sv rtl/sultdc_ctrl.sv rtl/sultdc_clock_gate.sv"
iverilog -g2012 -s ctrl_cosim -o "$out/ctrl_cosim.vvp" -c "$root/sim/kit_cells.f" \
    "$root/sim/ctrl_cosim.sv" "$root/rtl/sultdc_ctrl.sv" "$root/rtl/sultdc_clock_gate.sv"
echo "build_cosim: wrote $out/ctrl_cosim.vvp"
