#!/usr/bin/env bash
# Self-test coverage run (make coverage; outside CI, results recorded in doc/selftest_coverage.md).
#
#   scripts/selftest_coverage.sh [--corners tt,ss_cold,ff_hot] [--jobs N] [--cases listed|core|sampler|all]
#                                [--only REGEX]   (single-device faults whose SUBCKT/DEVICE:KIND matches)
#
# listed: the good circuit must PASS and each deliberate broken copy (tests/faults/selftest_*.patch) must end in
# FAIL with DONE raised. core, sampler: every single-device fault of the amplifier, the CMFB and the core's
# capacitors (core), or of the sampler (scripts/inject_fault.py: each MOS's drain, gate and source open and drain-source shorted, each MIM
# open and shorted), injected into the built netlists of a copy. Each case is one copy of the project under
# build/coverage/, simulated on the schematic (--schematic: a fault is injected into a netlist, and the drawn
# core's extraction has no device that a netlist edit could reach), one ngspice run a corner.
# A case counts as detected when DONE rose with FAIL high and PASS low; a case with no result (no figures: the
# simulation or its measurement failed) is listed apart and counts as not detected.
set -u
cd "$(dirname "$0")/.."
corners=tt,ss_cold,ff_hot; jobs=4; which=all; only=.
while [ $# -gt 0 ]; do
  case $1 in
    --corners) corners=$2; shift 2;; --jobs) jobs=$2; shift 2;; --cases) which=$2; shift 2;; --only) only=$2; shift 2;;
    *) echo "usage: $0 [--corners C1,C2] [--jobs N] [--cases listed|core|sampler|all] [--only REGEX]" >&2; exit 2;;
  esac
done
out=${COVERAGE_OUT:-build/coverage}
rm -rf "$out"; mkdir -p "$out/cases"
copy_project() { mkdir -p "$1"; cp -r Makefile benches scripts signoff spice xschem rtl "$1"/; }

# Base copy with its netlists and compiled sequencer: the single-device cases copy it.
copy_project "$out/base"
(cd "$out/base" && make -s netlists rtl > make.log 2>&1) || { echo "coverage: base build failed ($out/base/make.log)" >&2; exit 1; }

cases=()
if [ "$which" = listed ] || [ "$which" = all ]; then
  cases+=("listed good -")
  for p in tests/faults/selftest_*.patch; do n=$(basename "$p" .patch); cases+=("listed ${n#selftest_} $p"); done
fi
if [ "$which" = core ] || [ "$which" = all ]; then
  while read -r dev kind; do [[ "$dev:$kind" =~ $only ]] && cases+=("single ${dev}:${kind} core"); done \
    < <(python3 scripts/inject_fault.py --list "$out/base/build/xschem/guash_core.spice" guash_amp guash_cmfb guash_core)
fi
if [ "$which" = sampler ] || [ "$which" = all ]; then
  while read -r dev kind; do [[ "$dev:$kind" =~ $only ]] && cases+=("single ${dev}:${kind} sampler"); done \
    < <(python3 scripts/inject_fault.py --list "$out/base/build/xschem/guash_sampler.spice" guash_sampler)
fi
[ ${#cases[@]} -gt 0 ] || { echo "coverage: no cases" >&2; exit 1; }

run_case() {  # TYPE NAME ARG
  local type=$1 name=$2 arg=$3 dir
  dir=$out/cases/$(echo "$name" | tr '/:' '__')
  if [ "$type" = listed ]; then
    copy_project "$dir"
    if [ "$arg" != - ]; then
      (cd "$dir" && patch -p1 -s < "$OLDPWD/$arg") || { echo "patch failed" > "$dir/sim.txt"; return; }
    fi
    (cd "$dir" && make -s netlists rtl > make.log 2>&1) || { echo "build failed" > "$dir/sim.txt"; return; }
  else
    cp -r "$out/base" "$dir"
    local dev=${name%%:*} kind=${name##*:} file=guash_core.spice
    [ "$arg" = sampler ] && file=guash_sampler.spice
    python3 scripts/inject_fault.py "$dir/build/xschem/$file" "$dev" "$kind" 2> "$dir/inject.txt" \
      || { echo "inject failed" > "$dir/sim.txt"; return; }
  fi
  (cd "$dir" && signoff sim signoff/guash.toml selftest --corner "$corners" --samples 0 --schematic -j 1 \
     --out build/o > sim.txt 2>&1)
  rm -rf "$dir/build/o/spec/selftest/"*/selftest.dat
}
export -f run_case copy_project; export out corners
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -I{} bash -c 'run_case {}'

# The table: one row a case, one column a corner.
table=$out/results.md
IFS=, read -r -a cl <<< "$corners"
{
  printf '| case | expected |'; for c in "${cl[@]}"; do printf ' %s |' "$c"; done; echo
  printf '|---|---|'; for c in "${cl[@]}"; do printf '%s' '---|'; done; echo
  for cs in "${cases[@]}"; do
    read -r type name arg <<< "$cs"
    dir=$out/cases/$(echo "$name" | tr '/:' '__')
    exp=FAIL; [ "$name" = good ] && exp=PASS
    printf '| %s | %s |' "$name" "$exp"
    for c in "${cl[@]}"; do
      line=$(grep -m1 "^selftest $c:.*pass_ok=" "$dir/sim.txt" 2>/dev/null || true)
      p=$(sed -n 's/.*pass_ok=\([0-9.]*\).*/\1/p' <<< "$line"); d=$(sed -n 's/.*done_seen=\([0-9.]*\).*/\1/p' <<< "$line")
      if [ -z "$line" ]; then r="no result"
      elif [ "$d" = 1 ] && [ "$p" = 0 ]; then r=FAIL
      elif [ "$d" = 1 ] && [ "$p" = 1 ]; then r=PASS
      else r="no DONE"; fi
      printf ' %s |' "$r"
    done
    echo
  done
} > "$table"
python3 scripts/coverage_summary.py "$table" | tee "$out/summary.txt"
