"""Tests of scripts/guash_sweeps.py (make nyquist-crossings, make vcmi-range) on synthetic run folders with known
answers: the worst in either order, and missing or garbled records failing."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import guash_sweeps as gs  # noqa: E402


def post(folder, figs=None, text=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "post.log"), "w") as f:
        f.write(text if text is not None else "".join(f"{k} = {v}\n" for k, v in figs.items()))


def nyq(sfdr, spur=13):
    return {"sfdr_dbc": sfdr, "sfdr_spur_bin": spur, "fund_mv": 489.0, "fin_mhz": 23.4375, "hd2_dbc": 110.0,
            "hd3_dbc": sfdr if spur == 13 else sfdr + 3, "hd5_dbc": sfdr if spur == 11 else sfdr + 5,
            "hd7_dbc": 70.0, "sample_delay_ps": 90.0, "vctrl_end_mv": 700.0}


# ------------------------------------------------------------------ nyquist over corners

@pytest.mark.parametrize("a, b", [(48.1, 57.9), (57.9, 48.1)])
def test_nyquist_lowest_in_either_order(tmp_path, a, b):
    post(tmp_path / "r1" / "nyquist" / "sf_cold_lv", nyq(a))
    post(tmp_path / "r2" / "nyquist" / "ff_hot", nyq(b, spur=11))
    t = gs.nyquist_table([str(tmp_path / "r1"), str(tmp_path / "r2")])
    assert t["sf_cold_lv"]["sfdr_dbc"] == a and t["ff_hot"]["hd5_dbc"] == b
    c, v = gs.lowest(t, "sfdr_dbc")
    assert v == 48.1
    assert c == ("sf_cold_lv" if a == 48.1 else "ff_hot")


def test_nyquist_table_prints_the_spur_names(tmp_path, capsys):
    post(tmp_path / "r" / "nyquist" / "tt", nyq(65.4))
    post(tmp_path / "r" / "nyquist" / "ss_cold", nyq(54.7, spur=11))
    gs.print_nyquist(gs.nyquist_table([str(tmp_path / "r")]))
    out = capsys.readouterr().out
    assert "| ss_cold | 54.70 | HD5 |" in out and "| tt | 65.40 | HD3 |" in out
    assert "sfdr_min_dbc = 54.7" in out and "sfdr_min_corner = ss_cold" in out


@pytest.mark.parametrize("case", ["no_log", "no_figure", "garbled", "post_failed", "empty", "twice"])
def test_nyquist_refuses_missing_or_garbled_records(tmp_path, case):
    d = tmp_path / "r" / "nyquist" / "tt"
    f = nyq(60.0)
    if case == "no_log":
        os.makedirs(d)
    elif case == "no_figure":
        del f["hd5_dbc"]
        post(d, f)
    elif case == "garbled":
        f["sfdr_dbc"] = "6o.1"
        post(d, f)
    elif case == "post_failed":
        post(d, text="guash_model nyquist: 12 holds in the record, need 40\n")
    elif case == "empty":
        os.makedirs(tmp_path / "r" / "nyquist")
    else:
        post(d, f)
        post(tmp_path / "s" / "nyquist" / "tt", f)
    dirs = [str(tmp_path / "r")] + ([str(tmp_path / "s")] if case == "twice" else [])
    with pytest.raises(gs.SweepError):
        gs.nyquist_table(dirs)
    assert gs.main(["guash_sweeps.py", "nyquist"] + dirs) == 1


# ------------------------------------------------------------------ a parameter's range

ROWS = """
[[spec]]
name = "settle"
figure = "tran.settle_err_pct"
max = 0.2
[[spec]]
name = "ol_gain_ss_cold"
figure = "ac.gain_db"
min = 30
corners = ["ss_cold"]
[[spec]]
name = "ac_gain_all"
figure = "ac.gain_db"
min = 20
[[spec]]
name = "alive_cm"
figure = "tran.ocm_mv"
min = -30
max = 30
[[spec]]
name = "mismatch"
figure = "tran.settle_err_pct"
max = 0.0
samples = 10
[[spec]]
name = "mdac_mode"
figure = "tran.settle_err_pct"
max = 0.0
at = {mode = 1}
[[spec]]
name = "other_bench"
figure = "model.sfdr_dbc"
min = 50
"""

# settle at ss_cold by fvcmi: misses at 0.50 (the known case); the CM row misses at 0.44 on ff_hot
SETTLE = {0.44: 0.05, 0.45: 0.06, 0.47: 0.07, 0.49: 0.15, 0.50: 0.31}
OCM = {0.44: -31.0, 0.45: -28.0, 0.47: -20.0, 0.49: -15.0, 0.50: -12.0}


def sweep(tmp_path, values=(0.44, 0.45, 0.47, 0.49, 0.50), skip=None, tran_text=None):
    spec = tmp_path / "spec"
    for v in values:
        for c in ("ss_cold", "ff_hot"):
            tag = f"{c}_fvcmi_{v:g}"
            if skip == ("tran", tag):
                continue
            s = SETTLE[v] if c == "ss_cold" else 0.001
            o = OCM[v] if c == "ff_hot" else 19.0
            post(spec / "tran" / tag, {"settle_err_pct": s, "ocm_mv": o, "power_mw": 0.3},
                 text=tran_text if tran_text and v == 0.49 and c == "ss_cold" else None)
            if skip != ("ac", tag):
                post(spec / "ac" / tag, {"gain_db": 34.8 if c == "ss_cold" else 29.0})
    rows = tmp_path / "rows.toml"
    rows.write_text(ROWS)
    return str(spec), str(rows)


def test_range_of_known_misses_at_both_ends(tmp_path, capsys):
    spec, rows = sweep(tmp_path)
    runs = gs.scan_runs(spec, "fvcmi")
    r, skip = gs.judge_range(runs, gs.load_rows([rows], set(runs)))
    assert skip == {}
    assert sorted(r[0.47]) == ["ac_gain_all", "alive_cm", "ol_gain_ss_cold", "settle"]   # samples, at and other benches out
    assert r[0.50]["settle"][:3] == (0.31, "ss_cold", False)
    assert r[0.44]["alive_cm"][:3] == (-31.0, "ff_hot", False)
    assert r[0.47]["ol_gain_ss_cold"][:3] == (34.8, "ss_cold", True)   # ff_hot's 29 dB is not this row's corner
    assert gs.widest_range(r, 0.47) == (0.45, 0.49, 3)
    assert gs.main(["guash_sweeps.py", "range", spec, "fvcmi", "0.47", "--rows", rows]) == 0
    out = capsys.readouterr().out
    assert "range_low = 0.45" in out and "range_high = 0.49" in out
    assert "fvcmi 0.5: misses settle" in out and "fvcmi 0.44: misses alive_cm" in out


@pytest.mark.parametrize("first, last", [(0.31, 0.001), (0.001, 0.31)])
def test_range_worst_over_corners_in_either_order(tmp_path, first, last):
    # the corner read first (a_...) or last (z_...) holds the worst: either way it is the one nearer its limit
    spec = tmp_path / "spec"
    for c, x in (("a_cold", first), ("z_hot", last)):
        post(spec / "tran" / f"{c}_fvcmi_0.5", {"settle_err_pct": x, "ocm_mv": 10.0 if x > 0.1 else -29.5})
    rows = tmp_path / "rows.toml"
    rows.write_text(ROWS)
    runs = gs.scan_runs(str(spec), "fvcmi")
    r, _ = gs.judge_range(runs, gs.load_rows([str(rows)], set(runs)))
    assert r[0.5]["settle"][:3] == (0.31, "a_cold" if first == 0.31 else "z_hot", False)
    assert r[0.5]["alive_cm"][:3] == (-29.5, "z_hot" if first == 0.31 else "a_cold", True)
    assert gs.margin(-31.0, -30, 30) == pytest.approx(-1.0)


def test_range_ends_where_a_value_in_the_middle_misses():
    ok = (1.0, "ss_cold", True, "")
    bad = (9.0, "ss_cold", False, "")
    r = {0.44: {"a": ok}, 0.45: {"a": bad}, 0.47: {"a": ok}, 0.49: {"a": ok}, 0.50: {"a": bad}}
    assert gs.widest_range(r, 0.47) == (0.47, 0.49, 2)
    r[0.47] = {"a": bad}
    assert gs.widest_range(r, 0.47) is None
    assert gs.missing_at(r, 0.47) == ["a"]
    with pytest.raises(gs.SweepError):
        gs.widest_range(r, 0.46)


@pytest.mark.parametrize("first", ["cm", "settle"])
def test_a_row_that_misses_at_the_reference_leaves_the_others_range(first, capsys):
    ok = (1.0, "ss_cold", True, "")
    bad = (9.0, "ff_hot", False, "")
    r = {v: {} for v in (0.44, 0.45, 0.47, 0.49, 0.50)}
    for v in r:        # "cm" misses everywhere; "settle" holds up to 0.49; written in either order
        rows = [("cm", bad), ("settle", ok if v < 0.495 else bad)]
        for n, x in (rows if first == "cm" else rows[::-1]):
            r[v][n] = x
    assert gs.widest_range(r, 0.47) is None
    assert gs.missing_at(r, 0.47) == ["cm"]
    assert gs.widest_range(r, 0.47, without=["cm"]) == (0.44, 0.49, 4)
    assert gs.print_range(r, "fvcmi", 0.47) == 0
    out = capsys.readouterr().out
    assert "range_values = 0" in out and "range_low_others = 0.44" in out and "range_high_others = 0.49" in out


def test_a_post_that_stopped_on_its_check_is_a_miss(tmp_path):
    spec, rows = sweep(tmp_path, tran_text="guash_measure tran: the hold at 410 ns ends before its read\n")
    runs = gs.scan_runs(spec, "fvcmi")
    r, skip = gs.judge_range(runs, gs.load_rows([rows], set(runs)))
    assert skip == {}
    x, c, holds, why = r[0.49]["settle"]
    assert x is None and not holds and "ends before its read" in why
    assert gs.widest_range(r, 0.47) == (0.45, 0.47, 2)


def test_range_reads_benches_from_two_runs_and_refuses_one_run_twice(tmp_path):
    spec, rows = sweep(tmp_path)
    other = tmp_path / "other"
    os.rename(os.path.join(spec, "ac"), other / "ac" if other.mkdir() is None else None)
    runs = gs.scan_runs([spec, str(other)], "fvcmi")
    assert sorted(runs) == ["ac", "tran"] and len(runs["ac"]) == 10
    assert gs.main(["guash_sweeps.py", "range", f"{spec},{other}", "fvcmi", "0.47", "--rows", rows]) == 0
    with pytest.raises(gs.SweepError, match="two runs"):
        gs.scan_runs([spec, spec], "fvcmi")


def test_a_bench_that_fails_at_every_value_is_not_judged_there(tmp_path, capsys):
    spec, rows = sweep(tmp_path)
    for v in (0.44, 0.45, 0.47, 0.49, 0.50):
        post(os.path.join(spec, "ac", f"ff_hot_fvcmi_{v:g}"),
             text="guash_measure ac: operating point differs from the transient by 66.7 mV (> 2.0 mV)\n")
    runs = gs.scan_runs(spec, "fvcmi")
    r, skip = gs.judge_range(runs, gs.load_rows([rows], set(runs)))
    assert list(skip) == [("ac", "ff_hot")] and "66.7 mV" in skip[("ac", "ff_hot")]
    assert r[0.47]["ol_gain_ss_cold"][2]          # judged at ss_cold; ff_hot is not its corner anyway
    assert r[0.47]["ac_gain_all"][:3] == (34.8, "ss_cold", True)   # ff_hot's failed runs left out
    assert gs.widest_range(r, 0.47) == (0.45, 0.49, 3)
    gs.print_range(r, "fvcmi", 0.47, skip)
    assert "not judged: ac at ff_hot" in capsys.readouterr().out


def test_partial_sweep_counts_a_run_not_made_as_unknown(tmp_path, capsys):
    spec, rows = sweep(tmp_path, skip=("ac", "ss_cold_fvcmi_0.45"))
    runs = gs.scan_runs(spec, "fvcmi")
    with pytest.raises(gs.SweepError, match="did not run"):
        gs.judge_range(runs, gs.load_rows([rows], set(runs)))
    r, _ = gs.judge_range(runs, gs.load_rows([rows], set(runs)), partial=True)
    assert r[0.45]["ol_gain_ss_cold"][:3] == (None, "ss_cold", False)
    assert gs.widest_range(r, 0.47) == (0.47, 0.49, 2)
    assert gs.main(["guash_sweeps.py", "range", spec, "fvcmi", "0.47", "--partial", "--rows", rows]) == 0
    out = capsys.readouterr().out
    assert "fvcmi 0.45: every row run holds; not run: ac_gain_all, ol_gain_ss_cold" in out and "not run (ss_cold)" in out


@pytest.mark.parametrize("missing", ["ff_hot", "ss_cold"])
def test_partial_sweep_keeps_a_miss_beside_a_run_not_made(tmp_path, missing):
    # settle misses at ss_cold at 0.50; whichever corner was not run, the known miss is what the row reads
    spec, rows = sweep(tmp_path, skip=("tran", f"{missing}_fvcmi_0.5"))
    runs = gs.scan_runs(spec, "fvcmi")
    r, _ = gs.judge_range(runs, gs.load_rows([rows], set(runs)), partial=True)
    x, c, holds, why = r[0.50]["settle"]
    if missing == "ff_hot":
        assert (x, c, holds) == (0.31, "ss_cold", False)
    else:
        assert (x, c, holds) == (None, "ss_cold", False) and "not run" in why


@pytest.mark.parametrize("case", ["missing_run", "garbled", "no_figure", "no_rows", "bad_ref", "no_spec"])
def test_range_refuses_missing_or_garbled_records(tmp_path, case):
    kw = {}
    if case == "missing_run":
        kw["skip"] = ("ac", "ff_hot_fvcmi_0.45")
    elif case == "garbled":
        kw["tran_text"] = "settle_err_pct = 0.1.5\nocm_mv = 3\n"
    elif case == "no_figure":
        kw["tran_text"] = "ocm_mv = 3\n"
    spec, rows = sweep(tmp_path, **kw)
    ref = "0.47"
    if case == "no_rows":
        open(rows, "w").write("[[spec]]\nname = \"x\"\nfigure = \"model.sfdr_dbc\"\nmin = 50\n")
    elif case == "bad_ref":
        ref = "0.46"
    elif case == "no_spec":
        spec = str(tmp_path / "nothing")
    assert gs.main(["guash_sweeps.py", "range", spec, "fvcmi", ref, "--rows", rows]) == 1
