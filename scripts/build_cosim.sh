#!/bin/sh
# Compiles the SAR logic for ngspice d_cosim (Icarus) into build/.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"
iverilog -g2012 -s kirshunt_sar_cosim -o "$root/build/kirshunt_sar.vvp" \
    "$root/rtl/kirshunt_sar.sv" "$root/rtl/kirshunt_sar_cosim.sv"
