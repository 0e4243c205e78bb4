"""Tests of the residue-amplifier mode's measurement (guash_measure.py tran_mdac) on synthetic records with
known answers: a residue of known G, DAC step and offset, one nonlinear point, both orders of a worst, and
garbled or missing input."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import guash_measure as gm  # noqa: E402
from test_measure import SPLIT, VCM, VDD, NS, trapezoid, write  # noqa: E402

# the deck's sampled inputs (benches/tran_mdac.sp), cycles 0-17
INPUTS = [0.5, -0.5, 0.5, -0.5, 0.5, -0.5, 0.06, -0.06, -0.3, 0.127, 0.3, -0.127, 0.3, 0.123, -0.3, -0.123, 0.5, -0.5]


def ideal_d(v):
    return 1 if v > 0.125 else (-1 if v < -0.125 else 0)


def mdac_record(g=1.92, step=0.48, off=0.0, tau=1.0 * NS, bump=None, ocm=None, d_override=None, swap=False,
                d_delay=-0.2 * NS):
    """The tran_mdac schedule: 16 regular cycles, then two holds of 70 ns. The residue settles exponentially
    from 0 to g*v - step*D + off (plus bump = (cycle, volts) at one read); DP/DN rise d_delay after P2 rises."""
    t = np.arange(0, 485 * NS, 0.01 * NS)
    starts, s = [], 0.0
    for k in range(18):
        starts.append(s)
        s += (20 if k < 16 else 80) * NS
    tracks = [(a + 0.3 * NS, a + 9.8 * NS) for a in starts]
    holds = [(a + 10.5 * NS, a + (19.8 if k < 16 else 79.8) * NS) for k, a in enumerate(starts)]
    p1e = trapezoid(t, tracks, VDD)
    p2 = trapezoid(t, holds, VDD)
    vin = np.zeros_like(t)
    od = np.zeros_like(t)
    dp = np.zeros_like(t)
    dn = np.zeros_like(t)
    cm = np.zeros_like(t)
    for k, ((ts, te), (hr, hf)) in enumerate(zip(tracks, holds)):
        v = INPUTS[k]
        vin[(t >= ts - 5 * NS) & (t < hf + 0.1 * NS)] = v
        dk = ideal_d(v) if d_override is None or k not in d_override else d_override[k]
        target = g * v - step * dk + off + (bump[1] if bump and bump[0] == k else 0)
        m = (t >= hr) & (t <= hf)
        od[m] = target * (1 - np.exp(-(t[m] - hr) / tau))
        for kk, val in (ocm or []):
            if kk == k:
                cm[m] = val
        w = (t >= hr + d_delay) & (t <= hf)
        if dk > 0:
            dp[w] = VDD
        if dk < 0:
            dn[w] = VDD
    if swap:
        od = -od
    # the pins' kick at P1E's fall (the measurement must read the source, not the pins)
    kick = 0.01 * vin * np.exp(-((t[:, None] - np.array([a for _, a in tracks])[None, :]) / (0.2 * NS)) ** 2).sum(axis=1)
    idd = -100e-6
    cols = {
        "v(p2)": p2, "v(p1e)": p1e, "v(outp)": VCM + cm + od / 2, "v(outn)": VCM + cm - od / 2,
        "v(inp)": VCM + vin / 2 + kick, "v(inn)": VCM - vin / 2 - kick,
        "v(ip_s)": VCM + vin / 2, "v(in_s)": VCM - vin / 2, "v(vcmi)": np.full_like(t, VCM),
        "v(vctrl)": np.full_like(t, 1.0), "i(VDD)": np.full_like(t, idd),
        "v(vp)": np.full_like(t, VDD - 0.1), "v(vn)": np.full_like(t, 0.08), "v(dp)": dp, "v(dn)": dn,
        "v(xsmp.drp)": np.roll(dp, 15), "v(xsmp.drn)": np.roll(dn, 15),
    }
    for name, share in SPLIT.items():
        cols[name] = np.full_like(t, -idd * share)
    return t, cols


def figs(tmp_path, **kw):
    t, cols = mdac_record(**kw)
    d = gm.load("tran_mdac", write(tmp_path / "tran_mdac.dat", t, cols))
    return gm.mdac_figures(d, VDD)


def test_known_gain_step_and_linear_residue(tmp_path):
    f = figs(tmp_path, g=1.92, step=0.48, off=0.002)
    assert f["gain"] == pytest.approx(1.92, rel=1e-3)
    assert f["dac_step_mv"] == pytest.approx(480, rel=1e-3)
    assert f["dac_ratio"] == pytest.approx(0.48 / (1.92 * 0.25), rel=1e-3)
    assert f["offset_mv"] == pytest.approx(2.0, abs=0.05)
    assert f["inl_pct"] < 0.01
    assert f["d_mismatch"] == 0
    # settling: e^-8.5 of the final value (tau 1 ns), the same at both polarities
    assert f["settle_err_pct"] == pytest.approx(np.exp(-8.5) * 100, rel=0.03)
    assert f["power_mw"] == pytest.approx(0.18, rel=1e-3)


def test_a_dac_step_off_by_two_percent_shows_in_the_ratio(tmp_path):
    f = figs(tmp_path, g=2.0, step=0.49)
    assert f["dac_ratio"] == pytest.approx(0.98, abs=1e-3)


def test_one_nonlinear_point_is_the_inl(tmp_path):
    # a 6 mV error at one read (cycle 9): the fit spreads part of it into G, S and c
    clean = figs(tmp_path, g=1.9, step=0.475)
    f = figs(tmp_path, g=1.9, step=0.475, bump=(9, 0.006))
    assert clean["inl_pct"] < 0.01
    assert 0.3 < f["inl_pct"] < 0.6   # 0.37: the fit takes part of the 0.6 % into G, S and c
    assert f["gain"] == pytest.approx(1.9, abs=0.02)


@pytest.mark.parametrize("small, large", [(6, 9), (9, 6)])
def test_ocm_takes_the_larger_magnitude_in_either_order(tmp_path, small, large):
    f = figs(tmp_path, ocm=[(small, 0.012), (large, -0.025)])
    assert f["ocm_err_mv"] == pytest.approx(-25, abs=0.1)


def test_a_wrong_decision_counts_and_is_fitted_with_the_reported_d(tmp_path):
    # cycle 9 (+0.127 V) decided 0: reported and applied alike, so the fit stays linear
    f = figs(tmp_path, d_override={9: 0})
    assert f["d_mismatch"] == 1
    assert f["inl_pct"] < 0.01


def test_swapped_outputs_give_a_negative_gain(tmp_path):
    f = figs(tmp_path, swap=True)
    assert f["gain"] == pytest.approx(-1.92, rel=1e-3)


def test_late_decisions_are_timed_from_p2(tmp_path):
    f = figs(tmp_path, d_delay=0.4 * NS)
    assert f["d_after_p2_ns"] == pytest.approx(0.4, abs=0.02)
    assert f["dac_after_p2_ns"] == pytest.approx(0.55, abs=0.02)


def test_an_unresolved_decision_pin_fails(tmp_path):
    t, cols = mdac_record()
    cols["v(dp)"] = np.where(cols["v(dp)"] > 0, 0.5 * VDD, 0.0)
    d = gm.load("tran_mdac", write(tmp_path / "tran_mdac.dat", t, cols))
    with pytest.raises(gm.MeasureError, match="logic level"):
        gm.mdac_figures(d, VDD)


def test_missing_decision_column_fails(tmp_path):
    t, cols = mdac_record()
    del cols["v(dn)"]
    with pytest.raises(gm.MeasureError, match="no column"):
        gm.load("tran_mdac", write(tmp_path / "tran_mdac.dat", t, cols))


def test_garbled_record_fails(tmp_path):
    p = tmp_path / "tran_mdac.dat"
    t, cols = mdac_record()
    write(p, t, cols)
    text = p.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    p.write_text("\n".join(text) + "\n")
    with pytest.raises(gm.MeasureError):
        gm.load("tran_mdac", str(p))


def test_without_stretched_holds_fails(tmp_path):
    t, cols = mdac_record()
    keep = t < 330 * NS
    d = gm.load("tran_mdac", write(tmp_path / "tran_mdac.dat", t[keep], {k: v[keep] for k, v in cols.items()}))
    with pytest.raises(gm.MeasureError, match="stretched"):
        gm.mdac_figures(d, VDD)
