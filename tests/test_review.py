"""Tests of scripts/guash_review.py: the inner loop's method on a known circuit in ngspice (tests/cases), and
each figure on synthetic records with known answers."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import guash_review as gr  # noqa: E402
from guash_measure import MeasureError  # noqa: E402

KNOWN = os.path.join(HERE, "cases", "inner_known_loop.sp")


# ------------------------------------------------------------------ inner loop

def run_known(tmp_path, **replace):
    """Runs the known-loop deck in ngspice with some of its lines replaced; returns its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = open(KNOWN).read()
    for old, new in replace.items():
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "deck.sp").write_text(text)
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(log.stdout)
    return gr.run("inner_loop", str(tmp_path))


def test_inner_loop_of_the_known_circuit(tmp_path):
    figs = run_known(tmp_path)
    assert figs["inner_loop_gain"] == pytest.approx(0.70, rel=2e-3)   # gm R Cn / (Cn + Cg + Ci)
    assert figs["inner_loop_re"] == pytest.approx(0.70, rel=2e-3)     # positive feedback
    assert figs["inner_loop_lf"] == pytest.approx(0.70, rel=2e-3)
    assert figs["gap_gain_db"] == pytest.approx(20 * np.log10(14.0), abs=0.02)   # gm R
    assert figs["sum_node_ff"] == pytest.approx(400.0, rel=2e-3)                 # Cn + Cg + Ci
    assert figs["cross_ff"] == pytest.approx(20.0, rel=2e-3)                     # Cn


def test_inner_loop_half_the_coupling_halves_the_gain(tmp_path):
    figs = run_known(tmp_path, **{"cn=20f cg=379f": "cn=10f cg=389f"})
    assert figs["inner_loop_gain"] == pytest.approx(0.35, rel=2e-3)


def test_inner_loop_of_negative_feedback_reads_negative(tmp_path):
    figs = run_known(tmp_path, **{"g1 op 0 a 0": "g1 op 0 0 a", "g2 on 0 b 0": "g2 on 0 0 b"})
    assert figs["inner_loop_gain"] == pytest.approx(0.70, rel=2e-3)
    assert figs["inner_loop_re"] == pytest.approx(-0.70, rel=2e-3)


def record(loop, f=None):
    """A record whose v0 / v1 gives the loop gain `loop` (an array over f)."""
    f = np.logspace(3, 10, len(loop)) if f is None else f
    v0 = np.full(len(f), 0.005 + 0.001j)
    v1 = v0 / (1 - loop)
    return {"time": f, "real(v1)": v1.real, "imag(v1)": v1.imag, "real(v0)": v0.real, "imag(v0)": v0.imag,
            "real(ag)": np.full(len(f), -50.0), "imag(ag)": np.zeros(len(f))}


@pytest.mark.parametrize("order", [1, -1])
def test_inner_loop_takes_the_largest_in_either_order(order):
    f = np.logspace(3, 10, 141)
    low, peak = 0.5, 0.9
    loop = np.where(f < 1e7, low, peak * np.exp(1j * 0.3)) if order == 1 else \
        np.where(f < 1e7, peak * np.exp(1j * 0.3), low)
    figs = gr.inner_loop_figures(record(loop, f), "op_err_mv = 0.3\n")
    assert figs["inner_loop_gain"] == pytest.approx(peak)
    assert figs["inner_loop_re"] == pytest.approx(peak * np.cos(0.3))
    assert figs["inner_loop_lf"] == pytest.approx(low if order == 1 else peak)
    assert (figs["inner_loop_f_mhz"] >= 10) == (order == 1)


@pytest.mark.parametrize("log, match", [("op_err_mv = 2.5\n", "differs from the transient"),
                                        ("nothing\n", "no 'op_err_mv")])
def test_inner_loop_refuses_an_op_off_the_transient_or_missing(log, match):
    with pytest.raises(MeasureError, match=match):
        gr.inner_loop_figures(record(np.full(50, 0.6)), log)


def test_inner_loop_refuses_frequencies_out_of_order_and_a_dead_node():
    rec = record(np.full(50, 0.6))
    rec["time"] = rec["time"][::-1].copy()
    with pytest.raises(MeasureError, match="increasing"):
        gr.inner_loop_figures(rec, "op_err_mv = 0\n")
    rec = record(np.full(50, 0.6))
    rec["real(v1)"][7] = rec["imag(v1)"][7] = 0.0
    with pytest.raises(MeasureError, match="do not respond"):
        gr.inner_loop_figures(rec, "op_err_mv = 0\n")


def test_inner_loop_missing_or_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gr.main(["guash_review.py", "inner_loop"]) == 1          # no data file
    assert "no data file" in capsys.readouterr().err
    rec = record(np.full(20, 0.6))
    keys = ("time", "real(v1)", "imag(v1)", "real(v0)", "imag(v0)", "real(ag)", "imag(ag)")
    lines = ["frequency " + " ".join(keys[1:])]
    lines += [" ".join(f"{rec[k][i]:.9e}" for k in keys) for i in range(20)]
    (tmp_path / "inner_loop.dat").write_text("\n".join(lines) + "\n")
    assert gr.main(["guash_review.py", "inner_loop"]) == 1          # no log
    assert "no log" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("op_err_mv = 0.1\n")
    assert gr.main(["guash_review.py", "inner_loop"]) == 0
    assert "inner_loop_gain = 0.6\n" in capsys.readouterr().out
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "inner_loop.dat").write_text("\n".join(lines) + "\n")
    assert gr.main(["guash_review.py", "inner_loop"]) == 1
    assert "not a number" in capsys.readouterr().err
    assert gr.main(["guash_review.py", "nothing"]) == 2


# ------------------------------------------------------------------ held samples (kick_exit, input_cm)

VDD = 1.8
VCM = 0.47 * VDD
NS = 1e-9


def trapezoid(t, windows, high, edge=0.1 * NS):
    v = np.zeros_like(t)
    for a, b in windows:
        v = np.maximum(v, high * np.minimum(np.clip((t - a) / edge + 0.5, 0, 1), np.clip((b - t) / edge + 0.5, 0, 1)))
    return v


def held_record(n, gain, ocm_mv, icm_mv=0.0, vctrl=None, tdrop=None, kick=True, t_end=None):
    """n cycles of 20 ns: hold k (0-based) from 10.5 + 20k ns, its input +-0.5 V (even k positive) sampled about
    VCMI + icm, held as gain(k) * input with common mode VCMI + ocm_mv(k); VCTRL vctrl(k) in hold k. With tdrop,
    TEST is high from 5 ns to tdrop and KICK in the 20 ns before it (VCTRL at VDD there)."""
    t = np.arange(0, (t_end or 20 * n) * NS, 0.05 * NS)
    starts = [(10.5 + 20 * k) * NS for k in range(n)]
    p2 = trapezoid(t, [(s, s + 9.3 * NS) for s in starts], VDD)
    vin = np.zeros_like(t)
    od = np.zeros_like(t)
    cm = np.full_like(t, VCM)
    vc = np.full_like(t, 0.8)
    for k, s in enumerate(starts):
        sgn = 0.5 if k % 2 == 0 else -0.5
        vin[(t >= s - 15 * NS) & (t < s + 5 * NS)] = sgn     # changes in the middle of each hold
        m = (t >= s) & (t < s + 20 * NS)
        od[m] = gain(k) * sgn
        cm[m] = VCM + ocm_mv(k) * 1e-3
        if vctrl is not None:
            vc[m] = vctrl(k)
    test = np.zeros_like(t)
    kk = np.zeros_like(t)
    if tdrop is not None:
        test = trapezoid(t, [(5 * NS, tdrop)], VDD)
        if kick:
            kk = trapezoid(t, [(tdrop - 19 * NS, tdrop)], VDD)
            vc[(t > tdrop - 19 * NS) & (t < tdrop + 0.5 * NS)] = VDD
    icm = VCM + icm_mv * 1e-3
    return {"time": t, "p2": p2, "outp": cm + od / 2, "outn": cm - od / 2, "inp": icm + vin / 2,
            "inn": icm - vin / 2, "vcmi": np.full_like(t, VCM), "vctrl": vc, "test": test, "kick": kk}


# TEST falls at 69.9 ns, in the track before hold 3 (70.5 ns): cycle 1 after it is hold k = 3.
TDROP = 69.9 * NS


def recovering(k0, bad, good):
    """A value that is `bad` in the first k0 cycles after TEST falls (holds 3 .. 2 + k0), then `good`."""
    return lambda k: bad if 3 <= k < 3 + k0 else good


def test_kick_exit_counts_a_known_recovery():
    d = held_record(20, recovering(2, 0.80, 0.97), recovering(4, 20.0, 5.0), tdrop=TDROP,
                    vctrl=recovering(3, 1.2, 0.8))
    f = gr.kick_exit_figures(d, VDD)
    assert f["gain_rows_cycles"] == 2          # 20 % off in cycles 1-2, then 3 %
    assert f["gain_settle_cycles"] == 2
    assert f["cm_rows_cycles"] == 0            # 20 mV is inside +-30 mV
    assert f["cm_settle_cycles"] == 4          # 15 mV off its settled 5 mV for four cycles
    assert f["vctrl_settle_cycles"] == 3
    assert f["gain_err_settled_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert f["ocm_settled_mv"] == pytest.approx(5.0, abs=1e-6)
    assert f["vctrl_at_exit_mv"] == pytest.approx(VDD * 1e3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(40.0, -35.0), (-35.0, 40.0)])
def test_kick_exit_counts_the_last_cycle_outside_in_either_order(first, second):
    cm = {3: first, 4: 0.0, 5: second}
    d = held_record(20, lambda k: 0.97, lambda k: cm.get(k, 0.0), tdrop=TDROP)
    f = gr.kick_exit_figures(d, VDD)
    assert f["cm_rows_cycles"] == 3 and f["cm_settle_cycles"] == 3


def test_kick_exit_reads_the_gain_sign():
    d = held_record(20, lambda k: -0.97, lambda k: 0.0, tdrop=TDROP)
    f = gr.kick_exit_figures(d, VDD)
    assert f["gain_err_settled_pct"] == pytest.approx(-197.0, abs=1e-6)
    assert f["gain_rows_cycles"] == 17          # every one of the 17 holds after TEST: far outside


def test_kick_exit_settle_band_is_0p1_percent():
    d = held_record(20, recovering(3, 0.97 * 1.0015, 0.97), lambda k: 0.0, tdrop=TDROP)
    assert gr.kick_exit_figures(d, VDD)["gain_settle_cycles"] == 3
    d = held_record(20, recovering(3, 0.97 * 1.0005, 0.97), lambda k: 0.0, tdrop=TDROP)
    assert gr.kick_exit_figures(d, VDD)["gain_settle_cycles"] == 0


@pytest.mark.parametrize("kw, match", [
    ({"kick": False}, "KICK was not high"),
    ({"tdrop": None}, "TEST does not rise"),
    ({"n": 10}, "need 12"),
])
def test_kick_exit_refuses_a_run_without_a_kick_or_too_short(kw, match):
    args = {"n": 20, "gain": lambda k: 0.97, "ocm_mv": lambda k: 0.0, "tdrop": TDROP}
    args.update(kw)
    with pytest.raises(MeasureError, match=match):
        gr.kick_exit_figures(held_record(**args), VDD)


def test_kick_exit_refuses_an_unsettled_end():
    d = held_record(20, lambda k: 0.97, lambda k: 0.5 * k, tdrop=TDROP)   # still moving 0.5 mV a cycle
    with pytest.raises(MeasureError, match="common mode has not settled"):
        gr.kick_exit_figures(d, VDD)


def test_input_cm_figures_of_a_known_record():
    d = held_record(16, lambda k: 0.97 if k % 2 == 0 else 0.95, lambda k: 12.0 if k % 2 == 0 else 8.0,
                    icm_mv=-50.0)
    f = gr.input_cm_figures(d, VDD)
    assert f["in_cm_mv"] == pytest.approx(-50.0, abs=1e-6)
    assert f["ocm_mv"] == pytest.approx(10.0, abs=1e-6)
    assert f["ocm_pos_mv"] == pytest.approx(12.0) and f["ocm_neg_mv"] == pytest.approx(8.0)
    assert f["gain_err_pct"] == pytest.approx(-4.0, abs=1e-6)
    assert f["ocm_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_input_cm_refuses_an_unsettled_cm_and_a_dead_input():
    with pytest.raises(MeasureError, match="not settled"):
        gr.input_cm_figures(held_record(16, lambda k: 0.97, lambda k: 1.0 * k), VDD)
    d = held_record(16, lambda k: 0.97, lambda k: 0.0)
    d["inp"] = d["inn"] = d["vcmi"].copy()
    with pytest.raises(MeasureError, match="not a known full-scale"):
        gr.input_cm_figures(d, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_cm_range_of_a_known_line_in_either_order(order):
    x = np.array([-150.0, -100, -50, 0, 50, 100, 150])
    y = 10.0 + 0.8 * x * order                       # +-30 mV at x = (+-30 - 10) / 0.8 * order
    low, high = gr.cm_range(x, y)
    edges = sorted([(30 - 10) / 0.8 * order, (-30 - 10) / 0.8 * order])
    assert (low, high) == pytest.approx(tuple(edges))


def test_cm_range_open_ends_an_outside_centre_and_never_inside():
    x = np.array([-150.0, -100, -50, 0, 50, 100, 150])
    low, high = gr.cm_range(x, 0.1 * x)
    assert low is None and high is None
    low, high = gr.cm_range(x, 40 + 0.2 * x)        # inside only below x = -50
    assert low is None and high == pytest.approx(-50.0)
    with pytest.raises(MeasureError, match="every input CM"):
        gr.cm_range(x, 100 + 0.1 * x)


def test_cm_range_between_two_runs_that_are_both_outside():
    x = np.array([-150.0, -75, 0, 75, 150])
    low, high = gr.cm_range(x, 40 + x)             # -110, -35, 40, ...: the window is crossed between -75 and 0
    assert (low, high) == pytest.approx((-70.0, -10.0))


def test_cm_range_picks_the_stretch_nearest_zero():
    x = np.array([-150.0, -100, -50, 0, 50, 100, 150])
    y = np.array([0.0, 50, 50, 50, 50, 10, 0])     # inside at both ends only: the nearer stretch is the upper
    low, high = gr.cm_range(x, y)
    assert low == pytest.approx(50 + 50 * 20 / 40) and high is None


def sweep_dir(tmp_path, corner, pts, garble=None):
    for i, (x, y) in enumerate(pts):
        folder = tmp_path / "spec" / "input_cm" / f"{corner}_dcm_{x / 1000:g}"
        folder.mkdir(parents=True)
        text = f"in_cm_mv = {x}\nocm_mv = {y}\n"
        (folder / "post.log").write_text(text.replace("ocm", "xcm") if garble == i else text)
    return str(tmp_path / "spec")


def test_input_cm_sweep_gives_the_transfer_and_the_range(tmp_path, capsys):
    pts = [(x, 5.0 + 0.9 * x) for x in (-150.0, -100, -50, 0, 50, 100, 150)]
    run_dir = sweep_dir(tmp_path, "tt", pts)
    sweep_dir(tmp_path, "tt_x", [(0.0, 99.0)])          # another corner's name that starts alike is not read
    r = gr.input_cm_sweep(run_dir, "tt")
    assert r["transfer"] == pytest.approx(0.9)
    assert r["low_mv"] == pytest.approx(-35 / 0.9) and r["high_mv"] == pytest.approx(25 / 0.9)
    assert gr.main(["guash_review.py", "input_cm_sweep", run_dir, "tt"]) == 0
    assert "transfer 0.900" in capsys.readouterr().out


def test_input_cm_sweep_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="need 3"):
        gr.input_cm_sweep(str(tmp_path), "tt")
    run_dir = sweep_dir(tmp_path, "tt", [(x, 0.5 * x) for x in (-100.0, 0, 100)], garble=1)
    with pytest.raises(MeasureError, match="no 'ocm_mv"):
        gr.input_cm_sweep(run_dir, "tt")
