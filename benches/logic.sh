#!/usr/bin/env bash
set -u
run="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$run"

# UNIT TESTBENCH
iverilog -g2012 -Wall -o "$run/tb_lumquad_cal.vvp" rtl/lumquad_cal.sv benches/tb_lumquad_cal.sv || exit 1
vvp -n "$run/tb_lumquad_cal.vvp" > "$run/tb.log" 2>&1
cat "$run/tb.log"

# The bench reports its result as counts, so a log without the totals fails.
totals=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$run/tb.log") || { echo "the testbench printed no totals"; exit 1; }
unknown=$(grep -E '^unknown_outputs [0-9]+$' "$run/tb.log") || { echo "the testbench printed no unknown-output count"; exit 1; }
glitches=$(grep -E '^cmp_clk_glitches [0-9]+$' "$run/tb.log") || { echo "the testbench printed no glitch count"; exit 1; }
failed=$(echo "$totals" | sed -E 's/.* ([0-9]+) failed$/\1/')

# RTL AGAINST THE VERILOG-A FILTER
make -s model || { echo "the filter model did not compile"; exit 1; }
SIGNOFF_DIR="$run" python3 benches/logic_model.py > "$run/model.log" 2>&1
status=$?
cat "$run/model.log"
[ "$status" -eq 0 ] || { echo "the model bench stopped with exit code $status"; exit 1; }
model=$(grep -E '^model_failures [0-9]+$' "$run/model.log") || { echo "the model bench printed no failure count"; exit 1; }

echo "failures = $(( failed + ${glitches##* } + ${model##* } ))"
echo "unknown_outputs = ${unknown##* }"
