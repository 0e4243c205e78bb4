#!/usr/bin/env python3
"""GUASH sweeps outside CI: tables of `signoff sim` runs over corners or over a bench parameter, from the runs'
own records (each run's post.log, the figures its post script printed). Nothing is simulated here.

    python3 scripts/guash_sweeps.py nyquist SPEC_DIR [SPEC_DIR ...]
        make nyquist-crossings: the SFDR near Nyquist and its harmonics at each corner of the runs
        (SPEC_DIR/nyquist/CORNER/post.log), and the lowest SFDR with its corner.
    python3 scripts/guash_sweeps.py range SPEC_DIR[,SPEC_DIR...] PARAM REF [--partial] [--rows CONFIG ...]
        make vcmi-range: runs of the whole-circuit benches with `--at PARAM=v1,v2,...` (folders
        SPEC_DIR/BENCH/CORNER_PARAM_V, from one run or several). Each row of the sign-off configurations (default signoff/guash.limits.toml
        and signoff/guash.toml) whose figure one of the run's benches prints, at a corner that the row covers, is
        judged at each value of PARAM, worst over the corners; rows over mismatch samples and rows at a fixed
        `at` (the residue mode's) are left out. Prints each value's misses and the widest run of values about
        REF where every row holds (range_low, range_high; range_values counts the values in it). Where a row
        misses at REF itself there is no such run (range_values = 0), and the run is given for the other rows
        (range_low_others, range_high_others). --partial accepts benches run at different values or corners: a
        row not run at a value is unknown there, and the value does not count as holding.

A run folder or a figure that is missing, or a figure that is not a number, fails (exit 1). A run whose post
script stopped on its own check (its post.log starts with "guash_measure BENCH:" or "guash_model BENCH:") is a
result, not a missing one: each of that bench's rows misses there, with the post's reason.
"""
import math
import os
import re
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
ROW_CONFIGS = [os.path.join(ROOT, "signoff", "guash.limits.toml"), os.path.join(ROOT, "signoff", "guash.toml")]
NYQ_FIGURES = ["sfdr_dbc", "sfdr_spur_bin", "hd3_dbc", "hd5_dbc", "hd7_dbc", "sample_delay_ps"]


class SweepError(Exception):
    pass


# ---------------------------------------------------------------- reading a run

def post_text(folder):
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        raise SweepError(f"no {log}")
    return open(log, errors="replace").read()


def post_failure(text):
    """The post script's own error (its first line names it), or None."""
    first = text.strip().splitlines()[0] if text.strip() else ""
    m = re.match(r"^(guash_measure|guash_model) \w+: (.*)$", first)
    return m.group(2) if m else None


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def figure(text, name, where):
    """A figure `name = number` of a post.log (the last one printed); a missing or garbled one fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, flags=re.M)
    if not found:
        raise SweepError(f"{where}: no '{name} = number'")
    if not NUMBER.fullmatch(found[-1]) or not math.isfinite(float(found[-1])):
        raise SweepError(f"{where}: '{name} = {found[-1]}' is not a number")
    return float(found[-1])


# ---------------------------------------------------------------- nyquist over corners

def nyquist_table(spec_dirs):
    """{corner: {figure: value}} over the runs' nyquist folders; a corner in two runs fails."""
    table = {}
    for spec in spec_dirs:
        base = os.path.join(spec, "nyquist")
        if not os.path.isdir(base):
            raise SweepError(f"no {base}")
        corners = sorted(c for c in os.listdir(base) if os.path.isdir(os.path.join(base, c)))
        if not corners:
            raise SweepError(f"{base}: no corner")
        for c in corners:
            if c in table:
                raise SweepError(f"corner {c} in two runs")
            folder = os.path.join(base, c)
            text = post_text(folder)
            fail = post_failure(text)
            if fail:
                raise SweepError(f"{folder}: the post failed: {fail}")
            table[c] = {n: figure(text, n, folder) for n in NYQ_FIGURES}
    return table


def lowest(table, name):
    """(corner, value) with the lowest figure; ties go to the first corner in sorted order."""
    if not table:
        raise SweepError("no corner")
    c = min(sorted(table), key=lambda k: table[k][name])
    return c, table[c][name]


SPUR_NAME = {2: "HD2", 13: "HD3", 11: "HD5", 9: "HD7"}


def print_nyquist(table, out=None):
    out = out or sys.stdout
    print("| corner | SFDR (dBc) | spur | HD3 | HD5 | HD7 | sample delay (ps) |", file=out)
    print("|---|---|---|---|---|---|---|", file=out)
    for c in sorted(table):
        f = table[c]
        spur = SPUR_NAME.get(int(f["sfdr_spur_bin"]), f"bin {int(f['sfdr_spur_bin'])}")
        print(f"| {c} | {f['sfdr_dbc']:.2f} | {spur} | {f['hd3_dbc']:.1f} | {f['hd5_dbc']:.1f} | "
              f"{f['hd7_dbc']:.1f} | {f['sample_delay_ps']:.1f} |", file=out)
    c, v = lowest(table, "sfdr_dbc")
    print(f"sfdr_min_dbc = {v:.6g}", file=out)
    print(f"sfdr_min_corner = {c}", file=out)


# ---------------------------------------------------------------- a parameter's range

def load_rows(configs, benches):
    """The rows of the configurations whose figure is BENCH.NAME with BENCH in benches: (name, bench, figure,
    min, max, corners or None). Rows over samples, or at a fixed `at`, are left out."""
    rows = []
    for path in configs:
        try:
            with open(path, "rb") as f:
                cfg = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise SweepError(f"{path}: {e}")
        for r in cfg.get("spec", []):
            b, _, fig = r.get("figure", "").partition(".")
            if b not in benches or "samples" in r or "at" in r:
                continue
            if "min" not in r and "max" not in r:
                raise SweepError(f"{path}: row {r.get('name')} has no limit")
            rows.append((r["name"], b, fig, r.get("min"), r.get("max"), r.get("corners")))
    if not rows:
        raise SweepError("no row reads these benches")
    return rows


def scan_runs(specs, param):
    """{bench: {(corner, value): folder}} of SPEC_DIR/BENCH/CORNER_PARAM_V over one or more runs' spec folders;
    the same bench, corner and value in two of them fails."""
    if isinstance(specs, str):
        specs = [specs]
    runs = {}
    pat = re.compile(rf"^(.+)_{re.escape(param)}_([-+0-9.eE]+)$")
    for spec in specs:
        if not os.path.isdir(spec):
            raise SweepError(f"no {spec}")
        for b in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, b)):
                continue
            for d in sorted(os.listdir(os.path.join(spec, b))):
                m = pat.match(d)
                if not m:
                    continue
                try:
                    v = float(m.group(2))
                except ValueError:
                    raise SweepError(f"{b}/{d}: {param} is not a number")
                key = (m.group(1), v)
                if key in runs.get(b, {}):
                    raise SweepError(f"{b} at {key[0]}, {param} = {v:g} in two runs")
                runs.setdefault(b, {})[key] = os.path.join(spec, b, d)
    if not runs:
        raise SweepError(f"{', '.join(specs)}: no run at {param}")
    return runs


def margin(value, lo, hi):
    """How far inside its limits a figure is (negative: outside)."""
    m = math.inf
    if lo is not None:
        m = min(m, value - lo)
    if hi is not None:
        m = min(m, hi - value)
    return m


def failed_everywhere(runs):
    """{(bench, corner): reason} for each bench whose post stopped on its own check at a corner at every value
    of the parameter: the parameter is not what fails it, and its rows there are not judged (listed apart)."""
    out = {}
    for b, r in runs.items():
        for c in sorted({c for c, _ in r}):
            fails = [post_failure(post_text(f)) for (cc, _), f in sorted(r.items()) if cc == c]
            if fails and all(fails):
                out[(b, c)] = fails[0]
    return out


def judge_range(runs, rows, partial=False):
    """({value: {row: (worst figure or None, corner, holds, reason)}}, not judged), worst over the corners a row
    covers. Every bench must have run at the same corners and values, unless partial: then a row whose bench
    was not run at one of its corners at a value is unknown there (None, corner, False, "not run"), and that
    value cannot count as holding. A bench whose post failed at a corner at every value is left out there (the
    second item, {(bench, corner): reason}); one that failed at some values only misses there."""
    keys = set()
    for r in runs.values():
        keys |= set(r)
    corners = sorted({c for c, _ in keys})
    values = sorted({v for _, v in keys})
    if not partial:
        for b, r in runs.items():
            if set(r) != keys:
                raise SweepError(f"bench {b} did not run at {sorted(keys - set(r))} (the others did)")
        for c in corners:
            for v in values:
                if (c, v) not in keys:
                    raise SweepError(f"no run at {c}, {v}")
    rows = [r for r in rows if r[1] in runs]
    skip = failed_everywhere(runs)
    result = {}
    for v in values:
        res = {}
        for name, b, fig, lo, hi, only in rows:
            worst = unknown = None
            for c in corners:
                if (only is not None and c not in only) or (b, c) in skip:
                    continue
                if (c, v) not in runs[b]:
                    unknown = unknown or (None, c, False, f"{b} not run at {c}")
                    continue
                folder = runs[b][(c, v)]
                text = post_text(folder)
                fail = post_failure(text)
                if fail:
                    worst = (None, c, False, f"{b} at {c}: {fail}")
                    break
                x = figure(text, fig, folder)
                m = margin(x, lo, hi)
                if worst is None or m < worst[3]:
                    worst = (x, c, m >= 0, m)
            if unknown and (worst is None or worst[2]):
                worst = unknown     # not run at a corner, and no miss at the others: unknown
            if worst is None:
                continue            # the row covers none of these corners, or its bench failed there everywhere
            res[name] = worst if worst[0] is None else (worst[0], worst[1], worst[2], "")
        result[v] = res
    return result, skip


def widest_range(result, ref, without=()):
    """The widest run of consecutive values about ref (which must be one of them) where every row (less those in
    `without`) holds: (low, high, count), or None where ref itself misses."""
    values = sorted(result)
    if not any(math.isclose(ref, v, abs_tol=1e-9) for v in values):
        raise SweepError(f"the reference {ref} was not run")
    i = [k for k, v in enumerate(values) if math.isclose(ref, v, abs_tol=1e-9)][0]
    ok = [all(r[2] for n, r in result[v].items() if n not in without) for v in values]
    if not ok[i]:
        return None
    lo = hi = i
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(values) - 1 and ok[hi + 1]:
        hi += 1
    return values[lo], values[hi], hi - lo + 1


def missing_at(result, ref):
    """The rows that miss at the reference value itself (whatever the parameter, they fail)."""
    v = [x for x in result if math.isclose(ref, x, abs_tol=1e-9)]
    if not v:
        raise SweepError(f"the reference {ref} was not run")
    return sorted(n for n, r in result[v[0]].items() if not r[2])


def print_range(result, param, ref, skip=None, out=None):
    out = out or sys.stdout
    for (b, c), why in sorted((skip or {}).items()):
        print(f"not judged: {b} at {c}, its post failed at every {param}: {why}", file=out)
    names = sorted({n for r in result.values() for n in r})
    print(f"| row | " + " | ".join(f"{param} = {v:g}" for v in sorted(result)) + " |", file=out)
    print("|---|" + "---|" * len(result), file=out)
    for n in names:
        cells = []
        for v in sorted(result):
            if n not in result[v]:
                cells.append("-")
                continue
            x, c, holds, why = result[v][n]
            cells.append((f"not run ({c})" if why.endswith("not run at " + c) else f"no figure ({why})")
                         if x is None else f"{x:.4g} ({c}){'' if holds else ' MISS'}")
            cells[-1] = cells[-1].replace("|", "/")
        print(f"| {n} | " + " | ".join(cells) + " |", file=out)
    for v in sorted(result):
        unrun = sorted(n for n, r in result[v].items() if r[0] is None and r[3].endswith("not run at " + r[1]))
        miss = sorted(n for n, r in result[v].items() if not r[2] and n not in unrun)
        words = ([] if miss else ["every row run holds"]) if unrun else ([] if miss else ["every row holds"])
        if miss:
            words.append("misses " + ", ".join(miss))
        if unrun:
            words.append("not run: " + ", ".join(unrun))
        print(f"{param} {v:g}: " + "; ".join(words), file=out)
    w = widest_range(result, ref)
    if w is None:
        print(f"range: none (a row misses at the reference {param} = {ref:g})", file=out)
        print("range_values = 0", file=out)
        bad = missing_at(result, ref)
        w = widest_range(result, ref, without=bad)
        print(f"without the rows that miss at the reference ({', '.join(bad)}):", file=out)
        print(f"range_low_others = {w[0]:.6g}", file=out)
        print(f"range_high_others = {w[1]:.6g}", file=out)
        print(f"range_values_others = {w[2]}", file=out)
        return 0
    print(f"range_low = {w[0]:.6g}", file=out)
    print(f"range_high = {w[1]:.6g}", file=out)
    print(f"range_values = {w[2]}", file=out)
    return 0


# ---------------------------------------------------------------- main

def main(argv):
    usage = (f"usage: {argv[0]} nyquist SPEC_DIR [SPEC_DIR ...] | "
             "range SPEC_DIR[,SPEC_DIR...] PARAM REF [--partial] [--rows CONFIG ...]")
    try:
        if len(argv) >= 3 and argv[1] == "nyquist":
            print_nyquist(nyquist_table(argv[2:]))
            return 0
        if len(argv) >= 5 and argv[1] == "range":
            configs = ROW_CONFIGS
            rest = argv[5:]
            partial = "--partial" in rest
            rest = [a for a in rest if a != "--partial"]
            if rest:
                if rest[0] != "--rows" or len(rest) < 2:
                    print(usage, file=sys.stderr)
                    return 2
                configs = rest[1:]
            try:
                ref = float(argv[4])
            except ValueError:
                raise SweepError(f"the reference {argv[4]} is not a number")
            runs = scan_runs(argv[2].split(","), argv[3])
            rows = load_rows(configs, set(runs))
            result, skip = judge_range(runs, rows, partial)
            return print_range(result, argv[3], ref, skip)
    except SweepError as e:
        print(f"guash_sweeps {argv[1]}: {e}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
