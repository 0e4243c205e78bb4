"""Tests of scripts/subadc_measure.py on synthetic records of the sub-ADC bench's function run.

The record imitates subadc.sp's wrdata (seven holds, 20 ns period) with straight-edged logic waveforms placed at
chosen times, so that every figure has an exact expected value.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import subadc_measure as sm  # noqa: E402
from guash_measure import MeasureError  # noqa: E402

VDD = 1.8
NS = 1e-9
PERIOD = 20 * NS
P1E_F = 12.78 * NS     # first P1E fall; the others every period
P2_R = 13.35 * NS      # P2 rises 0.57 ns after P1E falls
P2_F = 23.00 * NS
P1_R = 23.48 * NS      # next track's P1 rise
P1E_R = 23.68 * NS


def logic(t, windows, edge=0.05 * NS):
    """VDD inside each (start, end) window, with straight edges centred on the times (50 % exactly there)."""
    v = np.zeros_like(t)
    for a, b in windows:
        up = np.clip((t - a) / edge + 0.5, 0, 1)
        down = np.clip((b - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, VDD * np.minimum(up, down))
    return v


def record(dec=None, deadline=None, clear=0.77 * NS, stuck=None, late_fire=True):
    """dec: {hold index: decision time after P1E's fall}; deadline: {hold index: WIN fall after P2's rise}."""
    dec = dec or {0: 0.50 * NS, 1: 0.70 * NS, 2: 0.65 * NS, 6: 0.55 * NS}
    deadline = deadline or {}
    t = np.arange(0, 152 * NS, 0.01 * NS)
    k = range(8)
    d = {"time": t}
    d["v(p1)"] = logic(t, [(P1_R - PERIOD + i * PERIOD, P1E_F + 0.08 * NS + i * PERIOD) for i in k])
    d["v(p1e)"] = logic(t, [(P1E_R - PERIOD + i * PERIOD, P1E_F + i * PERIOD) for i in k])
    d["v(p2)"] = logic(t, [(P2_R + i * PERIOD, P2_F + i * PERIOD) for i in range(7)])
    en = np.where((t > 84 * NS) & (t < 115 * NS), 0.0, VDD)
    d["v(en)"] = en
    dp, dn, win, ck = [], [], [], []
    for i, (wp, wn) in enumerate(sm.EXPECT):
        a = P1E_F + i * PERIOD
        for w, lst in ((wp, dp), (wn, dn)):
            if w:
                lst.append((a + dec[i], P1_R + i * PERIOD + clear))
        if i not in (4, 5):
            ck.append((a + 0.18 * NS, P1_R + i * PERIOD + 0.5 * NS))
            win.append((P2_F - PERIOD + 2 * NS + i * PERIOD, P2_R + i * PERIOD + deadline.get(i, 0.54 * NS)))
    if stuck is not None:
        dp.append(stuck)
    d["v(dp)"] = logic(t, dp)
    d["v(dn)"] = logic(t, dn)
    d["v(xdut.win)"] = logic(t, win)
    d["v(xdut.ck)"] = logic(t, ck)
    d["i(vdd)"] = np.where(en > 0, -20e-6, -0.5e-6)
    d["i(vddc)"] = np.full_like(t, -0.2e-3)
    d["v(dpl)"] = np.zeros_like(t)
    d["v(dnl)"] = np.zeros_like(t)
    d["v(xlate.win)"] = logic(t, [(P2_F - PERIOD + 1.8 * NS + i * PERIOD, P1E_F - 2.2 * NS + i * PERIOD) for i in k])
    fires = [(P1E_F + 0.5 * NS + i * PERIOD, P1_R + i * PERIOD + 0.5 * NS)
             for i in range(7) if sm.LATE_FIRES[i] and late_fire]
    d["v(xlate.setu)"] = logic(t, fires[::2])
    d["v(xlate.setl)"] = logic(t, fires[1::2])
    return d


def write(path, d):
    names = ["time"] + [c for c in sm.COLUMNS]
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*(d[n] for n in names)):
            f.write(" ".join(f"{x:.9g}" for x in row) + "\n")


def test_known_answer():
    f = sm.figures(record(), VDD)
    assert f["dec_p_ns"] == pytest.approx(0.70, abs=0.005)
    assert f["dec_n_ns"] == pytest.approx(0.65, abs=0.005)
    # against P2's rise (0.57 ns after P1E's fall): one late, one early; a swapped edge or sign shows here
    assert f["dec_p_vs_p2_ns"] == pytest.approx(0.13, abs=0.005)
    assert f["dec_fs_ns"] == pytest.approx(0.55, abs=0.005)
    assert f["dec_fs_vs_p2_ns"] == pytest.approx(-0.02, abs=0.005)
    assert f["dec_worst_vs_p2_ns"] == pytest.approx(0.13, abs=0.005)
    assert f["deadline_ns"] == pytest.approx(0.54, abs=0.005)
    assert f["func_ok"] == 1 and f["func_margin_v"] == pytest.approx(0.18, abs=0.001)
    assert f["rtz_ok"] == 1 and f["rtz_max_v"] == pytest.approx(0, abs=1e-9)
    assert f["rtz_clear_ns"] == pytest.approx(0.77, abs=0.005)
    assert f["late_ok"] == 1 and f["late_after_deadline_ns"] == pytest.approx(2.7, abs=0.005)
    assert f["en_low_ok"] == 1
    assert f["power_uw"] == pytest.approx(36.0, rel=1e-3)
    assert f["power_en_low_uw"] == pytest.approx(0.9, rel=1e-3)
    assert f["clk_power_uw"] == pytest.approx(360.0, rel=1e-3)
    assert f["both_high_v"] == pytest.approx(0, abs=1e-9)
    assert f["logic_ok"] == 1


@pytest.mark.parametrize("first,last", [(0.80, 0.50), (0.50, 0.80)])
def test_deadline_picks_the_latest(first, last):
    f = sm.figures(record(deadline={0: first * NS, 6: last * NS}), VDD)
    assert f["deadline_ns"] == pytest.approx(0.80, abs=0.005)


@pytest.mark.parametrize("a,b", [(0.50, 0.90), (0.90, 0.50)])
def test_full_scale_decision_picks_the_later(a, b):
    f = sm.figures(record(dec={0: a * NS, 1: 0.70 * NS, 2: 0.65 * NS, 6: b * NS}), VDD)
    assert f["dec_fs_ns"] == pytest.approx(0.90, abs=0.005)
    assert f["dec_fs_vs_p2_ns"] == pytest.approx(0.33, abs=0.005)


def test_output_left_high_in_a_track_fails_rtz():
    f = sm.figures(record(stuck=(66 * NS, 70 * NS)), VDD)
    assert f["rtz_ok"] == 0 and f["rtz_max_v"] == pytest.approx(VDD)
    assert f["logic_ok"] == 0


def test_slow_clear_fails_rtz():
    f = sm.figures(record(clear=2.5 * NS), VDD)
    assert f["rtz_ok"] == 0 and f["rtz_clear_ns"] == pytest.approx(2.5, abs=0.005)


def test_no_late_firing_proves_nothing():
    f = sm.figures(record(late_fire=False), VDD)
    assert f["late_ok"] == 0


def test_late_output_fails():
    d = record()
    d["v(dnl)"] = np.where((d["time"] > 54 * NS) & (d["time"] < 60 * NS), VDD, 0.0)
    assert sm.figures(d, VDD)["late_ok"] == 0


def test_missing_decision_reads_as_hold_end():
    d = record()
    d["v(dp)"] = np.zeros_like(d["time"])
    f = sm.figures(d, VDD)
    assert f["func_ok"] == 0
    assert f["dec_p_vs_p2_ns"] == pytest.approx(9.65, abs=0.01)


def test_short_record_is_an_error():
    d = record()
    m = d["time"] < 60 * NS
    with pytest.raises(MeasureError):
        sm.figures({k: v[m] for k, v in d.items()}, VDD)


def run(folder):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "subadc_measure.py")],
                          env=env, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write(tmp_path / "subadc.dat", record())
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "power_uw = 36" in r.stdout


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "subadc.dat"
    with open(os.path.join(HERE, "cases", "subadc_garbled.dat")) as f:
        path.write_text(f.read())
    r = run(tmp_path)
    assert r.returncode != 0 and "subadc_measure" in r.stderr


def test_missing_column_fails(tmp_path):
    d = record()
    path = tmp_path / "subadc.dat"
    write(path, d)
    lines = path.read_text().splitlines()
    # drop the last column (v(xlate.win)) from the header and every row
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert run(tmp_path).returncode != 0
