#!/usr/bin/env bash
# Self-test coverage run (make coverage; outside CI, results recorded in doc/design_review.rst):
# the good circuit must PASS; each deliberate broken copy (tests/faults/selftest_*.patch) must end in FAIL
# with DONE raised. One copy of the project per case under build/coverage/, one ngspice run each, at the
# corner given (default tt). Prints a table and writes it to build/coverage/results.md.
set -u
cd "$(dirname "$0")/.."
corner=${1:-tt}
out=build/coverage
rm -rf "$out"; mkdir -p "$out"
cases=(good)
for p in tests/faults/selftest_*.patch; do n=$(basename "$p" .patch); cases+=("${n#selftest_}"); done
run_case() {
  local name=$1 dir=$out/$1
  mkdir -p "$dir"
  cp -r Makefile benches scripts signoff spice xschem rtl "$dir"/
  if [ "$name" != good ]; then
    (cd "$dir" && patch -p1 -s < "../../../tests/faults/selftest_$name.patch") || { echo "patch failed" > "$dir/sim.txt"; return; }
  fi
  (cd "$dir" && make -s netlists rtl > make.log 2>&1 && \
   signoff sim signoff/guash.toml selftest --corner "$corner" --samples 0 -j 1 --out build/o > sim.txt 2>&1)
}
for c in "${cases[@]}"; do run_case "$c" & done
wait
status=0
table=$out/results.md
{
  echo "| case | expected | pass_ok | done_seen | VCTRL at TEST (mV) | result |"
  echo "|---|---|---|---|---|---|"
  for c in "${cases[@]}"; do
    line=$(grep -m1 "^selftest $corner:" "$out/$c/sim.txt" 2>/dev/null || true)
    p=$(sed -n 's/.*pass_ok=\([0-9.]*\).*/\1/p' <<< "$line"); d=$(sed -n 's/.*done_seen=\([0-9.]*\).*/\1/p' <<< "$line")
    v=$(sed -n 's/.*vctrl_mv=\([-0-9.e+]*\).*/\1/p' <<< "$line")
    if [ "$c" = good ]; then exp=PASS; ok=$([ "$p" = 1 ] && [ "$d" = 1 ] && echo as-expected || echo MISS)
    else exp=FAIL; ok=$([ "$p" = 0 ] && [ "$d" = 1 ] && echo as-expected || echo MISS); fi
    [ -n "$line" ] || ok="no result (see $out/$c/sim.txt)"
    [ "$ok" = as-expected ] || status=1
    echo "| $c | $exp | ${p:--} | ${d:--} | ${v:--} | $ok |"
  done
} > "$table"
cat "$table"
exit $status
