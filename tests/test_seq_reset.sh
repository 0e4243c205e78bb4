#!/bin/sh
# Icarus-only test of the self-test sequencer (rtl/guash_seq.sv): reset,
# pass, fail and unknown-input sequences, TEST dropped at each edge. Exits non-zero on any miss or on any
# output that was ever unknown.
set -eu
cd "$(dirname "$0")/.."
mkdir -p build/tests
iverilog -g2012 -Wall -o build/tests/seq_reset_tb.vvp rtl/guash_seq.sv tests/seq_reset_tb.sv
out=$(vvp -n build/tests/seq_reset_tb.vvp)
echo "$out"
echo "$out" | grep -q '^seq_reset_tb: [1-9][0-9]* passed, 0 failed$'
echo "$out" | grep -q '^reset_unknowns = 0$'
