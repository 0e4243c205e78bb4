#!/usr/bin/env bash
# The sequencer's logic bench (command bench `logic` of signoff/guash.toml, and `make logic`): compiles and
# runs, in Icarus,
#   tests/guash_logic_tb.sv  the self-checking bench of rtl/guash_seq.sv around model/guash_th.sv
#   tests/seq_reset_tb.sv    the reset test of rtl/guash_seq.sv alone
# and prints their figures: failures (wrong runs of the first) and reset_unknowns (outputs ever X or Z in the
# second), beside runs, good_runs, broken_runs, unknown_outputs and reset_checks_failed.
# Works in $SIGNOFF_DIR when signoff runs it, else in build/logic. GUASH_SEQ_SV and GUASH_MODEL_SV name
# other RTL or model files (the tests use them). Exits non-zero, printing no figure, when a file is missing,
# a compile or a run fails, or a bench does not print its figure line exactly once.
set -euo pipefail

rtl=${GUASH_SEQ_SV:-rtl/guash_seq.sv}
model=${GUASH_MODEL_SV:-model/guash_th.sv}
out=${SIGNOFF_DIR:-build/logic}
here=$(cd "$(dirname "$0")/.." && pwd)
tb=$here/tests/guash_logic_tb.sv
rtb=$here/tests/seq_reset_tb.sv

die() { echo "logic_bench: $*" >&2; exit 1; }
for f in "$rtl" "$model" "$tb" "$rtb"; do [ -f "$f" ] || die "missing $f"; done
command -v iverilog >/dev/null || die "iverilog not on PATH"
command -v vvp >/dev/null || die "vvp not on PATH"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/logic_tb.vvp" "$rtl" "$model" "$tb" > "$out/logic_tb.compile.log" 2>&1 \
  || { cat "$out/logic_tb.compile.log" >&2; die "compiling the self-checking bench failed"; }
iverilog -g2012 -Wall -o "$out/seq_reset_tb.vvp" "$rtl" "$rtb" > "$out/seq_reset_tb.compile.log" 2>&1 \
  || { cat "$out/seq_reset_tb.compile.log" >&2; die "compiling the reset test failed"; }

vvp -n "$out/logic_tb.vvp" > "$out/logic_tb.log" 2>&1 \
  || { tail -20 "$out/logic_tb.log" >&2; die "the self-checking bench failed to run"; }
vvp -n "$out/seq_reset_tb.vvp" > "$out/seq_reset_tb.log" 2>&1 \
  || { tail -20 "$out/seq_reset_tb.log" >&2; die "the reset test failed to run"; }

# One figure line, exactly "name = integer", exactly once.
figure() {  # log name
  local lines
  lines=$(grep -E "^$2 = [0-9]+\$" "$1" || true)
  [ -n "$lines" ] || die "no line '$2 = N' in $1"
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || die "more than one line '$2 = N' in $1"
  printf '%s\n' "$lines"
}
checks=$(grep -E '^seq_reset_tb: [0-9]+ passed, [0-9]+ failed$' "$out/seq_reset_tb.log" || true)
[ -n "$checks" ] || die "no check count in $out/seq_reset_tb.log"

# The wrong runs, for the log (each with its reasons).
grep -A3 '^WRONG' "$out/logic_tb.log" | head -60 >&2 || true
grep '^FAIL' "$out/seq_reset_tb.log" | head -20 >&2 || true

f_runs=$(figure "$out/logic_tb.log" runs)
f_good=$(figure "$out/logic_tb.log" good_runs)
f_broken=$(figure "$out/logic_tb.log" broken_runs)
f_unknown=$(figure "$out/logic_tb.log" unknown_outputs)
f_fail=$(figure "$out/logic_tb.log" failures)
f_reset=$(figure "$out/seq_reset_tb.log" reset_unknowns)
echo "$f_runs"
echo "$f_good"
echo "$f_broken"
echo "$f_unknown"
echo "$f_fail"
echo "$f_reset"
echo "reset_checks_failed = $(sed -E 's/.* ([0-9]+) failed$/\1/' <<< "$checks")"
