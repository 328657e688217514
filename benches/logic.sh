#!/usr/bin/env bash
set -u
run="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$run"

iverilog -g2012 -Wall -o "$run/tb_lumquad_cal.vvp" rtl/lumquad_cal.sv benches/tb_lumquad_cal.sv || exit 1
vvp -n "$run/tb_lumquad_cal.vvp" > "$run/tb.log" 2>&1
cat "$run/tb.log"

# The bench ends with $fatal on a failure, so its exit code is not used; a log without the totals is.
totals=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$run/tb.log") || { echo "the testbench printed no totals"; exit 1; }
unknown=$(grep -E '^unknown_outputs [0-9]+$' "$run/tb.log") || { echo "the testbench printed no unknown-output count"; exit 1; }
glitches=$(grep -E '^cmp_clk_glitches [0-9]+$' "$run/tb.log") || { echo "the testbench printed no glitch count"; exit 1; }
failed=$(echo "$totals" | sed -E 's/.* ([0-9]+) failed$/\1/')
echo "failures = $(( failed + ${glitches##* } ))"
echo "unknown_outputs = ${unknown##* }"
