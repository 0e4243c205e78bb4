"""Tests of scripts/coverage_summary.py on the known table tests/cases/coverage_results.md.

The table: five listed cases (good, dead_amp as expected; open_ccm PASS at ss_cold, no_step 'no DONE' at
ff_hot, vctrl_at_vss 'no result' at tt: three MISSes) and eight single-device faults, of which tt detects 7,
ss_cold 6 and ff_hot 4; five are missed somewhere (one FAIL at two corners and PASS at the third, one PASS
everywhere, one 'no result', one 'no DONE', one PASS at one corner).
"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "coverage_summary.py")
CASE = os.path.join(HERE, "cases", "coverage_results.md")
TABLE = open(CASE).read()

sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import coverage_summary as cs  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def run_text(tmp_path, text):
    path = tmp_path / "results.md"
    path.write_text(text)
    return run(path)


def test_known_coverage_at_each_corner():
    corners, cases = cs.read_table(TABLE)
    assert corners == ["tt", "ss_cold", "ff_hot"]
    _, cover = cs.summary(corners, cases)
    assert cover == pytest.approx({"tt": 87.5, "ss_cold": 75.0, "ff_hot": 50.0}, abs=1e-9)


def test_printed_summary():
    r = run(CASE)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert "coverage tt: 7 of 8 single faults detected, 87.5 %" in lines
    assert "coverage ss_cold: 6 of 8 single faults detected, 75.0 %" in lines
    assert "coverage ff_hot: 4 of 8 single faults detected, 50.0 %" in lines


def test_misses_are_the_faults_not_detected_at_some_corner():
    lines = run(CASE).stdout.splitlines()
    misses = [line.split(": ")[0] for line in lines if line.startswith("miss ")]
    assert misses == ["miss guash_amp/XM1:ds_short", "miss guash_cmfb/XCCMP:open", "miss guash_cmfb/XCCMP:short",
                      "miss guash_core/XXCSB:open", "miss guash_core/XXCNB:open"]
    # FAIL at two corners and PASS at the third is a miss, with its results
    assert "miss guash_amp/XM1:ds_short: tt FAIL, ss_cold PASS, ff_hot FAIL" in lines
    # 'no result' and 'no DONE' are not detections
    assert "miss guash_cmfb/XCCMP:short: tt FAIL, ss_cold FAIL, ff_hot no result" in lines
    assert "miss guash_core/XXCSB:open: tt FAIL, ss_cold FAIL, ff_hot no DONE" in lines


def test_listed_cases_as_expected_or_miss():
    lines = run(CASE).stdout.splitlines()
    verdict = {line.split(":")[0][len("listed "):]: line.rsplit("  ", 1)[1]
               for line in lines if line.startswith("listed ")}
    assert verdict == {"good": "as expected", "dead_amp": "as expected", "open_ccm": "MISS", "no_step": "MISS",
                       "vctrl_at_vss": "MISS"}
    assert "listed good: expected PASS, tt PASS, ss_cold PASS, ff_hot PASS  as expected" in lines


def test_a_good_circuit_that_fails_is_a_miss(tmp_path):
    r = run_text(tmp_path, TABLE.replace("| good | PASS | PASS | PASS | PASS |", "| good | PASS | PASS | FAIL | PASS |"))
    assert r.returncode == 0
    assert "listed good: expected PASS, tt PASS, ss_cold FAIL, ff_hot PASS  MISS" in r.stdout.splitlines()


def test_one_more_detection_moves_only_its_corner(tmp_path):
    r = run_text(tmp_path, TABLE.replace("| guash_core/XXCNB:open | FAIL | FAIL | FAIL | PASS |",
                                         "| guash_core/XXCNB:open | FAIL | FAIL | FAIL | FAIL |"))
    lines = r.stdout.splitlines()
    assert "coverage ff_hot: 5 of 8 single faults detected, 62.5 %" in lines
    assert "coverage tt: 7 of 8 single faults detected, 87.5 %" in lines
    assert not any(line.startswith("miss guash_core/XXCNB:open") for line in lines)


@pytest.mark.parametrize("old, new, message", [
    ("| no_step | FAIL | FAIL | FAIL | no DONE |", "| no_step | FAIL | FAIL | FAIL | DONE |", "unknown result 'DONE'"),
    ("| dead_amp | FAIL | FAIL | FAIL | FAIL |", "| dead_amp | FAIL | FAIL | fail | FAIL |", "unknown result 'fail'"),
    ("| guash_core/XXCSA:short | FAIL | FAIL | FAIL | FAIL |", "| guash_core/XXCSA:short | FAIL | FAIL | FAIL |  |",
     "unknown result ''"),
    ("| guash_core/XXCSA:short | FAIL | FAIL | FAIL | FAIL |", "| guash_core/XXCSA:short | FAIL | FAIL | FAIL |",
     "row has 4 cells, header 5"),
    ("| good | PASS | PASS | PASS | PASS |", "| good | PASS | PASS | PASS | PASS | PASS |", "row has 6 cells"),
    ("| case | expected |", "| name | expected |", "unexpected header"),
    ("| case | expected | tt | ss_cold | ff_hot |", "| case | expected |", "unexpected header"),
    ("|---|---|---|---|---|\n", "", "no separator row"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    assert old in TABLE
    r = run_text(tmp_path, TABLE.replace(old, new, 1))
    assert r.returncode == 1
    assert message in r.stderr
    assert r.stdout == ""


def test_empty_or_missing_table_fails(tmp_path):
    r = run_text(tmp_path, "\n".join(TABLE.splitlines()[:2]) + "\n")
    assert r.returncode == 1 and "no table rows" in r.stderr
    r = run_text(tmp_path, "coverage: base build failed\n")
    assert r.returncode == 1
    r = run(tmp_path / "nothing.md")
    assert r.returncode == 1 and r.stdout == ""
