#!/bin/sh
set -eu
out="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$out"
command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "reset: Icarus Verilog not found" >&2; exit 1; }
iverilog -g2012 -o "$out/reset.vvp" -s tultank_seq_reset_test rtl/tultank_seq.sv tests/reset/reset_test.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -q '^unknowns = 0$' "$out/reset.log"
