#!/bin/sh
# Logic bench of mostrim_cal, run by signoff with no corners: the reset test in Icarus
# (tests/logic/tb_reset.sv), which prints unknown_outputs = N (x or z output bits, summed
# over its checks). The self-checking bench around the real-number model is not built yet,
# so logic.failures is not printed here (signoff/pending).
set -eu
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"
iverilog -g2012 -o "$out/tb_reset.vvp" \
    tests/logic/tb_reset.sv rtl/mostrim_cal.sv 2> "$out/iverilog.log" || { cat "$out/iverilog.log"; exit 1; }
vvp -n "$out/tb_reset.vvp" > "$out/vvp.log" 2>&1 || { cat "$out/vvp.log"; exit 1; }
cat "$out/vvp.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/vvp.log" || { echo "logic: no unknown_outputs line"; exit 1; }
