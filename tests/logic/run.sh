#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build="$root/build/logic"
mkdir -p "$build"

# SELF-CHECKING BENCH
iverilog -g2012 -Wall -o "$build/tb_lumquad_cal.vvp" "$root/rtl/lumquad_cal.sv" "$here/tb_lumquad_cal.sv"
vvp -n "$build/tb_lumquad_cal.vvp"

# D_COSIM IMAGE
# ngspice's ivlng loads this file through sim_args; lumquad_cal must be its only top module.
iverilog -g2012 -o "$build/lumquad_cal.vvp" "$root/rtl/lumquad_cal.sv"
