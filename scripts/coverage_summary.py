#!/usr/bin/env python3
"""Summary of the self-test coverage table (scripts/selftest_coverage.sh writes it).

    coverage_summary.py build/coverage/results.md

The table has one row a case (`| case | expected | <result at each corner> |`) with results FAIL, PASS,
'no DONE' or 'no result'. Listed cases (expected PASS for `good`, FAIL for the rest) print as expected or MISS.
Single-device faults (names SUBCKT/DEVICE:KIND) print the coverage at each corner, detected (FAIL) over all
faults, and every fault not detected at some corner with its results. A miss is listed, never an error; an
unreadable table or an unknown result word is an error (exit 1).
"""
import sys

RESULTS = ("FAIL", "PASS", "no DONE", "no result")


class TableError(Exception):
    pass


def read_table(text):
    rows = [r.strip() for r in text.splitlines() if r.strip().startswith("|")]
    if len(rows) < 3:
        raise TableError("no table rows")
    head = [c.strip() for c in rows[0].strip("|").split("|")]
    if head[:2] != ["case", "expected"] or len(head) < 3:
        raise TableError(f"unexpected header {head}")
    sep = [c.strip() for c in rows[1].strip("|").split("|")]
    if not all(c and set(c) <= set("-:") for c in sep):
        # without it the first case would be taken for the separator and dropped
        raise TableError(f"no separator row under the header: {rows[1]}")
    corners = head[2:]
    cases = []
    for r in rows[2:]:
        cells = [c.strip() for c in r.strip("|").split("|")]
        if len(cells) != len(head):
            raise TableError(f"row has {len(cells)} cells, header {len(head)}: {r}")
        for c in cells[2:]:
            if c not in RESULTS:
                raise TableError(f"unknown result '{c}' in: {r}")
        cases.append((cells[0], cells[1], dict(zip(corners, cells[2:]))))
    return corners, cases


def summary(corners, cases):
    lines = []
    listed = [c for c in cases if ":" not in c[0]]
    single = [c for c in cases if ":" in c[0]]
    for name, exp, res in listed:
        ok = all(r == exp for r in res.values())
        lines.append(f"listed {name}: expected {exp}, " + ", ".join(f"{k} {v}" for k, v in res.items())
                     + ("  as expected" if ok else "  MISS"))
    cover = {}
    if single:
        for c in corners:
            det = sum(1 for _, _, res in single if res[c] == "FAIL")
            cover[c] = 100.0 * det / len(single)
            lines.append(f"coverage {c}: {det} of {len(single)} single faults detected, {cover[c]:.1f} %")
        for name, _, res in single:
            if any(r != "FAIL" for r in res.values()):
                lines.append(f"miss {name}: " + ", ".join(f"{k} {v}" for k, v in res.items()))
    return lines, cover


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corners, cases = read_table(open(argv[1]).read())
    except (OSError, TableError) as e:
        print(f"coverage_summary: {e}", file=sys.stderr)
        return 1
    lines, _ = summary(corners, cases)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
