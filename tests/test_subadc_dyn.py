"""Tests of the subadc_dyn measurement (scripts/subadc_dyn.py) on synthetic records with known answers: a
decision planted on the wrong side at a known distance (each decision kind), two of them in both orders where
the worst is picked, the fitted gain, DAC step and lag, and missing or garbled input."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import subadc_dyn as sd  # noqa: E402
from test_measure import VCM, VDD, NS, trapezoid, write  # noqa: E402

A = 0.49        # V, the differential amplitude at the pins (a little under the source's 0.5 V)
W = 2 * math.pi * sd.FIN
N_HOLDS = 36


def schedule():
    """The deck's clock: track (P1E high) 0.3-9.8 ns, hold (P2 high) 10.5-19.8 ns of each 20 ns cycle."""
    starts = [20 * k * NS for k in range(N_HOLDS)]
    return [(s + 0.3 * NS, s + 9.8 * NS) for s in starts], [(s + 10.5 * NS, s + 19.8 * NS) for s in starts]


def held_inputs(lag=0.3 * NS):
    """The held input of every hold: the pins' sine at P1E's fall less the lag."""
    tracks, _ = schedule()
    return np.array([A * math.sin(W * (te - lag)) for _, te in tracks])


def ideal(v):
    return 1 if v > sd.THR else (-1 if v < -sd.THR else 0)


def record(g=1.93, step=0.482, off=0.003, lag=0.3 * NS, tau=0.8 * NS, d_override=None, garble=None, swap=False,
           drop=None, dp_level=None, dac_override=None, cells=None):
    """36 holds of the deck's schedule; the residue settles from 0 to g*v - step*D + off (D as decided, with
    d_override = {hold: D}); DP/DN rise 0.2 ns after P2 rises; DRP/DRN follow them (or dac_override)."""
    t = np.arange(0, 725 * NS, 0.02 * NS)
    tracks, holds = schedule()
    vh = held_inputs(lag)
    od, dp, dn, drp, drn = (np.zeros_like(t) for _ in range(5))
    for k, (hr, hf) in enumerate(holds):
        dk = (d_override or {}).get(k, ideal(vh[k]))
        m = (t >= hr) & (t <= hf)
        od[m] = (g * vh[k] - step * dk + off) * (1 - np.exp(-(t[m] - hr) / tau))
        w = (t >= hr + 0.2 * NS) & (t <= hf)
        (dp if dk > 0 else dn)[w] = VDD if dk else 0
        da = (dac_override or {}).get(k, dk)
        (drp if da > 0 else drn)[w] = VDD if da else 0
    if dp_level is not None:
        k, level = dp_level
        hr, hf = holds[k]
        dp[(t >= hr) & (t <= hf)] = level
    if swap:
        od = -od
    vin = A * np.sin(W * t)
    cols = {"v(xth.p2)": trapezoid(t, holds, VDD), "v(xth.p1e)": trapezoid(t, tracks, VDD),
            "v(outp)": VCM + od / 2, "v(outn)": VCM - od / 2, "v(inp)": VCM + vin / 2, "v(inn)": VCM - vin / 2,
            "v(vcmi)": np.full_like(t, VCM), "v(xth.vctrl)": np.full_like(t, 0.46 * VDD), "v(dp)": dp, "v(dn)": dn,
            "v(xth.xsmp.drp)": drp, "v(xth.xsmp.drn)": drn}
    if cells is not None:
        # the comparators' samples: the pins' sine frozen at P1E's fall - lag + dt (dt > 0: later than Cs),
        # references at VCMI +- 62.5 mV plus ref_err on VTP's samples; CK rises 0.2 ns after P1E falls
        dt, ref_err = cells
        seen = np.zeros_like(t)
        for k, (ts, te) in enumerate(tracks):
            end = tracks[k + 1][1] if k + 1 < len(tracks) else t[-1] + 1
            m = (t >= te) & (t < end)
            seen[m] = A * math.sin(W * (te - lag + dt))
        mtr = trapezoid(t, tracks, 1.0) > 0.5
        seen[mtr] = vin[mtr]
        cols["v(xth.xsadc.ck)"] = trapezoid(t, [(te + 0.2 * NS, te + 10 * NS) for _, te in tracks], VDD)
        for c in ("u", "l"):
            cols[f"v(xth.xsadc.g{c}p)"] = VCM + seen / 2
            cols[f"v(xth.xsadc.g{c}n)"] = VCM - seen / 2
            cols[f"v(xth.xsadc.g{c}tp)"] = np.full_like(t, VCM + 0.0625 + ref_err)
            cols[f"v(xth.xsadc.g{c}tn)"] = np.full_like(t, VCM - 0.0625)
    if drop:
        del cols[drop]
    if garble:
        cut = int(len(t) * garble)
        t, cols = t[:cut], {k: v[:cut] for k, v in cols.items()}
    return t, cols


def figs(tmp_path, **kw):
    t, cols = record(**kw)
    f, _ = sd.dyn_figures(sd.load(write(tmp_path / "subadc_dyn.dat", t, cols)), VDD)
    return f


def read_index(pick):
    """The hold (from 4 on) whose held input is picked by pick(v) among the reads."""
    vh = held_inputs()
    ks = list(range(sd.FIRST, sd.FIRST + sd.N_READ))
    return pick(ks, vh)


# ---- the judgement alone

@pytest.mark.parametrize("v, dcode, dist", [
    (0.100, 1, 0.025),     # D = +1 below +125 mV
    (-0.100, -1, 0.025),   # D = -1 above -125 mV
    (0.160, 0, 0.035),     # D = 0 above +125 mV
    (-0.170, 0, 0.045),    # D = 0 below -125 mV
    (0.400, -1, 0.525),    # the far side
])
def test_judge_distance_each_kind(v, dcode, dist):
    worst, n, _, _ = sd.judge([0.3, v, -0.3, 0.0], [1, dcode, -1, 0])
    assert worst == pytest.approx(dist, abs=1e-9)
    assert n == 1


def test_judge_all_right():
    worst, n, margin, closest = sd.judge([0.3, 0.13, -0.2, 0.05, -0.11], [1, 1, -1, 0, 0])
    assert (worst, n) == (0.0, 0)
    assert margin == pytest.approx(0.005)
    assert closest == pytest.approx(0.005)


@pytest.mark.parametrize("order", [(0.010, 0.040), (0.040, 0.010)])
def test_judge_picks_the_worst_in_both_orders(order):
    v = [0.125 - order[0], 0.2, -0.125 + order[1]]
    worst, n, _, _ = sd.judge(v, [1, 1, -1])
    assert worst == pytest.approx(0.040)
    assert n == 2


def test_judge_refuses_bad_input():
    with pytest.raises(sd.MeasureError):
        sd.judge([], [])
    with pytest.raises(sd.MeasureError):
        sd.judge([0.1, 0.2], [1])
    with pytest.raises(sd.MeasureError):
        sd.judge([0.1], [2])


# ---- whole records

def test_clean_record_fits_and_has_no_wrong_decision(tmp_path):
    f = figs(tmp_path)
    assert f["mdac_dyn_thr_mv"] == 0
    assert f["wrong_side"] == 0
    assert f["gain"] == pytest.approx(1.93 * (1 - math.exp(-8.5 / 0.8)), rel=1e-3)
    assert f["dac_step_mv"] == pytest.approx(482 * (1 - math.exp(-8.5 / 0.8)), rel=1e-3)
    assert f["held_lag_ps"] == pytest.approx(300, abs=3)
    assert f["fit_rms_mv"] < 0.05
    vh = held_inputs()[sd.FIRST:sd.FIRST + sd.N_READ]
    assert f["closest_thr_mv"] == pytest.approx(np.min(np.abs(np.abs(vh) - 0.125)) * 1e3, abs=0.05)
    assert f["min_margin_mv"] == pytest.approx(f["closest_thr_mv"], abs=0.05)
    assert f["d_dac_mismatch"] == 0
    assert f["d_after_p2_ns"] == pytest.approx(0.2, abs=0.02)


def test_known_wrong_side_decision_reads_its_distance(tmp_path):
    # the D = 0 read with the largest |v| below the threshold, decided +1 or -1 by its sign: distance 125 mV - |v|
    vh = held_inputs()
    k = max((k for k in range(sd.FIRST, sd.FIRST + sd.N_READ) if abs(vh[k]) < 0.125), key=lambda k: abs(vh[k]))
    dist = 0.125 - abs(vh[k])
    assert 0.005 < dist < 0.06  # the test is meaningful: well away from 0 and from 2x
    f = figs(tmp_path, d_override={k: int(np.sign(vh[k]))})
    assert f["wrong_side"] == 1
    assert f["mdac_dyn_thr_mv"] == pytest.approx(dist * 1e3, abs=0.1)
    assert f["fit_rms_mv"] < 0.05  # the residue carries the D applied: the fit is unmoved


def test_known_wrong_d0_reads_its_distance(tmp_path):
    # the D = +-1 read closest to its threshold, decided 0: distance |v| - 125 mV
    vh = held_inputs()
    k = min((k for k in range(sd.FIRST, sd.FIRST + sd.N_READ) if abs(vh[k]) > 0.125), key=lambda k: abs(vh[k]))
    f = figs(tmp_path, d_override={k: 0})
    assert f["mdac_dyn_thr_mv"] == pytest.approx((abs(vh[k]) - 0.125) * 1e3, abs=0.1)


@pytest.mark.parametrize("big_first", [True, False])
def test_record_picks_the_worst_in_both_orders(tmp_path, big_first):
    # two D = 0 reads planted at +-1 (each by its own sign), the larger distance earlier or later in the record
    vh = held_inputs()
    zeros = [k for k in range(sd.FIRST, sd.FIRST + sd.N_READ) if abs(vh[k]) < 0.125]
    dist = {k: 0.125 - abs(vh[k]) for k in zeros}
    pairs = [(a, b) for a in zeros for b in zeros if a < b and
             (dist[a] > 2 * dist[b] if big_first else dist[b] > 2 * dist[a])]
    a, b = pairs[0]
    f = figs(tmp_path, d_override={a: int(np.sign(vh[a])), b: int(np.sign(vh[b]))})
    assert f["wrong_side"] == 2
    assert f["mdac_dyn_thr_mv"] == pytest.approx(max(dist[a], dist[b]) * 1e3, abs=0.1)


@pytest.mark.parametrize("dt", [60e-12, -60e-12])
def test_comparators_sampling_later_or_earlier_read_their_time(tmp_path, dt):
    f = figs(tmp_path, cells=(dt, 0.0))
    assert f["seen_dt_u_ps"] == pytest.approx(dt * 1e12, abs=3)
    assert f["seen_dt_l_ps"] == pytest.approx(dt * 1e12, abs=3)
    assert f["seen_trip_u_mv"] == pytest.approx(125, abs=0.3)
    assert f["seen_trip_l_mv"] == pytest.approx(-125, abs=0.3)
    # 60 ps at the sine's slope across a threshold, w*sqrt(A^2 - 125 mV^2): about 4.2 mV either way
    assert f["seen_dyn_err_mv"] == pytest.approx(W * math.sqrt(A ** 2 - 0.125 ** 2) * 60e-12 * 1e3, rel=0.05)
    assert f["cell_gain_u"] == pytest.approx(1.0, abs=1e-3)


def test_reference_error_moves_the_trip_points_out(tmp_path):
    # VTP's samples 10 mV high (both comparators): the references read 135 mV, the trip points +-135 mV
    f = figs(tmp_path, cells=(0.0, 0.010))
    assert f["seen_trip_u_mv"] == pytest.approx(135, abs=0.3)
    assert f["seen_trip_l_mv"] == pytest.approx(-135, abs=0.3)
    assert f["seen_dyn_err_mv"] == pytest.approx(10, abs=0.3)
    assert f["cell_gain_l"] == pytest.approx(1.08, abs=1e-3)
    assert "seen_dt_u_ps" not in figs(tmp_path)  # a record without the cells prints no such figure


def test_applied_d_not_reported_is_counted(tmp_path):
    f = figs(tmp_path, dac_override={10: 1 if held_inputs()[10] < 0 else -1})
    assert f["d_dac_mismatch"] == 1


def test_swapped_outputs_read_negative_gain(tmp_path):
    f = figs(tmp_path, swap=True)
    assert f["gain"] < -1.5
    assert f["mdac_dyn_thr_mv"] == 0


def test_run_main_prints_figures(tmp_path, monkeypatch, capsys):
    t, cols = record()
    write(tmp_path / "subadc_dyn.dat", t, cols)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sd.main(["subadc_dyn.py"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["mdac_dyn_thr_mv"]) == 0


@pytest.mark.parametrize("kw", [dict(garble=0.8), dict(drop="v(dp)"), dict(dp_level=(12, 0.9))])
def test_short_missing_or_mid_rail_fails(tmp_path, kw):
    t, cols = record(**kw)
    with pytest.raises(sd.MeasureError):
        sd.dyn_figures(sd.load(write(tmp_path / "subadc_dyn.dat", t, cols)), VDD)


def test_missing_file_and_garbled_line_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sd.main(["subadc_dyn.py"]) == 1
    t, cols = record()
    path = write(tmp_path / "subadc_dyn.dat", t, cols)
    lines = open(path).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    assert sd.main(["subadc_dyn.py"]) == 1
