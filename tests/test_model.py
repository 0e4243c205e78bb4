"""Tests of scripts/guash_model.py (the model bench's fit, settling and SFDR code) and of the model itself
(model/guash_th.sv in Icarus) on synthetic inputs with known answers.

The records imitate what the decks write (ngspice wrdata, the decks' column names), built here from closed-form
waveforms: CLK high in track, P1E falling 0.1 ns after CLK, P2 rising 0.8 ns after it, the held output
settling in each hold from a known law.
"""
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import guash_model as gmod  # noqa: E402

VDD = 1.8
VCM = 0.47 * VDD
NS = 1e-9
P2_DELAY = 0.8 * NS


def trapezoid(t, windows, high, edge=0.1 * NS):
    v = np.zeros_like(t)
    for a, b in windows:
        up = np.clip((t - a) / edge + 0.5, 0, 1)
        down = np.clip((b - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, high * np.minimum(up, down))
    return v


def record(cycles, settle, dt=0.01 * NS, tail=2 * NS):
    """A whole-circuit record. cycles: list of (hold length in ns, sampled differential input x); each cycle is a
    10 ns track then the hold. settle(k, x, tau) -> held OUTP-OUTN at tau seconds after P2 rises in cycle k
    (tau an array), reached from 0 by a ramp over the 0.3 ns before P2 rises."""
    starts, t0 = [], 0.0
    for hold, _ in cycles:
        starts.append(t0)
        t0 += (10 + hold) * NS
    t = np.arange(0, t0 + tail, dt)
    clk_hi = [(s, s + 10 * NS) for s in starts] + [(t0, t0 + tail + NS)]
    clk = trapezoid(t, clk_hi, VDD)
    p1e = trapezoid(t, [(s + 0.2 * NS, s + 10.1 * NS) for s in starts], VDD)
    p2w = [(s + 10 * NS + P2_DELAY, s + (10 + hold) * NS - 0.1 * NS) for s, (hold, _) in zip(starts, cycles)]
    p2 = trapezoid(t, p2w, VDD)
    vin = np.zeros_like(t)
    od = np.zeros_like(t)
    for k, ((s, (hold, x)), (r, f)) in enumerate(zip(zip(starts, cycles), p2w)):
        vin[(t >= s - 3 * NS) & (t < s + 15 * NS)] = x
        m = (t >= r) & (t <= f + 0.05 * NS)
        od[m] = settle(k, x, t[m] - r)
        # the hold's start value is reached over the 0.3 ns before P2 rises (the circuit's kick does so)
        pre = (t >= r - 0.3 * NS) & (t < r)
        od[pre] = settle(k, x, np.zeros(1))[0] * (1 + (t[pre] - r) / (0.3 * NS))
    return {"time": t, "clk": clk, "p2": p2, "p1e": p1e, "outp": VCM + od / 2, "outn": VCM - od / 2,
            "inp": VCM + vin / 2, "inn": VCM - vin / 2, "vcmi": np.full_like(t, VCM)}


def write(path, d):
    names = ["time"] + [gmod.COLUMNS[k] for k in gmod.COLUMNS]
    data = np.column_stack([d["time"]] + [d[k] for k in gmod.COLUMNS])
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<14s}" for n in names) + "\n")
        np.savetxt(f, data, fmt="%.9e")
    return str(path)


# ------------------------------------------------------------------ DC transfer fit

LEVELS = [0, 0.5, -0.5, 0.25, -0.25, 0.375, -0.375, 0.125, -0.125]


def test_fit_recovers_a_known_cubic_transfer():
    x = np.array(LEVELS)
    od = 0.002 + 0.97 * x + 0.004 * x ** 2 - 0.03 * x ** 3
    f = gmod.fit_transfer(x, od)
    assert f["gain"] == pytest.approx(0.97, abs=1e-9)
    assert f["k3"] == pytest.approx(-0.03, abs=1e-9)
    assert f["k2"] == pytest.approx(0.004, abs=1e-9)
    assert f["vos_mv"] == pytest.approx(2.0 / 0.97, abs=1e-6)
    assert f["gain_inc_0"] == pytest.approx(0.97, abs=1e-9)
    assert f["gain_inc_pos_fs"] == pytest.approx(0.97 + 2 * 0.004 * 0.5 - 3 * 0.03 * 0.25, abs=1e-9)
    assert f["gain_inc_neg_fs"] == pytest.approx(0.97 - 2 * 0.004 * 0.5 - 3 * 0.03 * 0.25, abs=1e-9)
    assert f["cubic_at_fs_pct"] == pytest.approx(-0.03 * 0.25 / 0.97 * 100, abs=1e-6)
    assert f["fit_resid_uv"] < 1e-3


def test_fit_keeps_the_sign_of_a_swapped_output():
    x = np.array(LEVELS)
    f = gmod.fit_transfer(x, -(0.97 * x - 0.03 * x ** 3))
    assert f["gain"] == pytest.approx(-0.97, abs=1e-9)
    assert f["k3"] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("x, od", [
    (LEVELS[:5], [0.0] * 5),                                  # too few levels
    (LEVELS, [0.0] * 8),                                      # one output missing
    ([0, 0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.25, 0.35], [0.0] * 9),  # one-sided levels
    (LEVELS, [0.0] * 8 + [float("nan")]),                     # garbled value
    ([0.5, -0.5] * 4 + [0.0], [0.5, -0.5] * 4 + [0.0]),       # only three distinct levels
])
def test_fit_refuses_an_input_it_cannot_fit(x, od):
    with pytest.raises(gmod.ModelError):
        gmod.fit_transfer(np.array(x, dtype=float), np.array(od, dtype=float))


def dc_record(transfer=lambda x: 0.97 * x - 0.03 * x ** 3, ocm=0.0):
    cycles = [(10, 0.5), (10, -0.5)] * 4 + [(30, x) for x in LEVELS]
    d = record(cycles, lambda k, x, tau: transfer(x) * (1 - np.exp(-tau / (0.5 * NS))))
    d["outp"] = d["outp"] + ocm
    d["outn"] = d["outn"] + ocm
    return d


def test_dc_levels_read_from_a_record(tmp_path):
    d = gmod.load(write(tmp_path / "model_dc.dat", dc_record(ocm=0.012)))
    f = gmod.dc_figures(d, VDD)
    assert f["dc_levels"] == 9
    assert f["gain"] == pytest.approx(0.97, abs=1e-5)
    assert f["k3"] == pytest.approx(-0.03, abs=1e-4)
    assert f["vocm_mv"] == pytest.approx(12.0, abs=1e-3)


def test_dc_record_with_too_few_levels_fails(tmp_path):
    d = record([(10, 0.5), (10, -0.5)] * 4 + [(30, 0.5), (30, -0.5)], lambda k, x, tau: x + 0 * tau)
    with pytest.raises(gmod.ModelError, match="stretched holds"):
        gmod.dc_levels(d, VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(gmod.ModelError):
        gmod.load(str(tmp_path / "absent.dat"))
    bad = tmp_path / "model_dc.dat"
    write(bad, dc_record())
    lines = bad.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmod.ModelError):
        gmod.load(str(bad))


# ------------------------------------------------------------------ settling fit

def test_settling_fit_recovers_a_known_main_pole_and_slow_part():
    t = np.arange(0, 8.5 * NS, 0.01 * NS)
    err = 0.8 * np.exp(-t / (0.4 * NS)) + 0.02 * np.exp(-t / (1.2 * NS))
    tau, a1, tau2, a2 = gmod.fit_settling(t, err)
    assert tau == pytest.approx(0.4 * NS, rel=0.03)
    assert a1 == pytest.approx(0.8, rel=0.05)
    assert tau2 == pytest.approx(1.2 * NS, rel=0.01)
    assert a2 == pytest.approx(0.02, rel=0.05)   # the main pole still adds 2 % at the late window's start


def test_settling_fit_of_one_pole_has_no_slow_part():
    t = np.arange(0, 8.5 * NS, 0.01 * NS)
    tau, a1, tau2, a2 = gmod.fit_settling(t, 1.2 * np.exp(-t / (0.5 * NS)))
    assert tau == pytest.approx(0.5 * NS, rel=0.01)
    assert a1 == pytest.approx(1.2, rel=0.01)
    assert a2 == 0.0


def test_settling_fit_refuses_ringing():
    t = np.arange(0, 8.5 * NS, 0.01 * NS)
    err = 0.9 * np.exp(-t / (1.5 * NS)) * np.cos(2 * np.pi * t / (2 * NS))
    with pytest.raises(gmod.ModelError):
        gmod.fit_settling(t, err)


def step_record(tau=(0.4 * NS, 0.4 * NS), slow=(0.0, 0.0), g=0.98, kick=-0.3):
    """tran's schedule: 12 regular holds of alternating sign, then two stretched holds (+FS, -FS)."""
    cycles = [(10, 0.5 if k % 2 == 0 else -0.5) for k in range(12)] + [(70, 0.5), (70, -0.5)]

    def settle(k, x, s):
        pol = 0 if x > 0 else 1
        fin = g * x
        v0 = kick * x
        a2 = slow[pol]
        return fin - (fin - v0) * ((1 - a2) * np.exp(-s / tau[pol]) + a2 * np.exp(-s / (1.3 * NS)))
    return record(cycles, settle)


def test_step_figures_of_a_known_step():
    f, sched = gmod.step_figures(step_record(tau=(0.5 * NS, 0.5 * NS)), VDD)
    # one pole from kick*x: error at 8.5 ns = (1 - kick/g) * exp(-8.5/0.5), against the final value
    expected = (1 + 0.3 / 0.98) * math.exp(-8.5 / 0.5) * 100
    assert f["settle_err_pct"] == pytest.approx(expected, rel=0.05)
    assert f["tau_ns"] == pytest.approx(0.5, rel=0.02)
    assert f["kick"] == pytest.approx(-0.3, abs=0.01)
    assert f["t_hold_ns"] == pytest.approx(0.8, abs=0.02)
    # the fastest slope is the start: (g + 0.3) * 0.5 V / 0.5 ns
    assert f["slew_v_per_ns"] == pytest.approx((0.98 + 0.3) * 0.5 / 0.5, rel=0.03)


@pytest.mark.parametrize("taus", [(0.4 * NS, 0.6 * NS), (0.6 * NS, 0.4 * NS)])
def test_step_takes_the_slower_polarity_in_either_order(taus):
    f, _ = gmod.step_figures(step_record(tau=taus), VDD)
    assert f["tau_ns"] == pytest.approx(0.6, rel=0.02)
    assert f["settle_err_pct"] == pytest.approx((1 + 0.3 / 0.98) * math.exp(-8.5 / 0.6) * 100, rel=0.05)
    assert f["slew_v_per_ns"] == pytest.approx((0.98 + 0.3) * 0.5 / 0.6, rel=0.03)


@pytest.mark.parametrize("slows", [(0.02, 0.05), (0.05, 0.02)])
def test_step_takes_the_larger_slow_part_in_either_order(slows):
    f, _ = gmod.step_figures(step_record(slow=slows), VDD)
    assert f["tau2_ns"] == pytest.approx(1.3, rel=0.02)
    assert f["slow_frac"] == pytest.approx(0.05, rel=0.05)


def test_step_record_without_stretched_holds_fails():
    d = record([(10, 0.5 if k % 2 == 0 else -0.5) for k in range(14)], lambda k, x, s: x + 0 * s)
    with pytest.raises(gmod.ModelError, match="stretched"):
        gmod.step_figures(d, VDD)


# ------------------------------------------------------------------ settling match

@pytest.mark.parametrize("order", [("pos", "neg"), ("neg", "pos")])
def test_settle_match_takes_the_worse_polarity_in_either_order(order):
    circuit = {order[0]: -0.04, order[1]: 0.05}
    model = {order[0]: -0.03, order[1]: 0.045}
    match, signed = gmod.settle_match(circuit, model)
    assert match == pytest.approx(0.01, abs=1e-12)
    assert signed == pytest.approx(+0.01, abs=1e-12)   # model - circuit: the model settled further
    match, signed = gmod.settle_match(model, circuit)
    assert signed == pytest.approx(-0.01, abs=1e-12)


def test_settle_match_refuses_missing_or_garbled_errors():
    with pytest.raises(gmod.ModelError):
        gmod.settle_match({"pos": 0.01, "neg": 0.02}, {"pos": 0.01})
    with pytest.raises(gmod.ModelError):
        gmod.settle_match({"pos": 0.01, "neg": float("nan")}, {"pos": 0.01, "neg": 0.02})


# ------------------------------------------------------------------ SFDR

def sine(n, m, spurs=()):
    k = np.arange(n)
    x = 0.49 * np.sin(2 * np.pi * m * k / n + 0.3)
    for h, dbc in spurs:
        x = x + 0.49 * 10 ** (-dbc / 20) * np.sin(2 * np.pi * h * m * k / n + 1.1)
    return x


def test_sfdr_of_a_known_third_harmonic():
    s, k, j = gmod.sfdr_dbc(sine(32, 15, [(3, 60.0)]), 15)
    assert s == pytest.approx(60.0, abs=1e-6)
    assert (k, j) == (15, 13)    # 45 aliases to 13


@pytest.mark.parametrize("spurs", [[(2, 70.0), (3, 55.0)], [(2, 55.0), (3, 70.0)]])
def test_sfdr_takes_the_larger_spur_in_either_order(spurs):
    s, _, j = gmod.sfdr_dbc(sine(64, 31, spurs), 31)
    assert s == pytest.approx(55.0, abs=1e-6)
    assert j == (2 if spurs[0][1] == 55.0 else 29)


@pytest.mark.parametrize("x, fund", [
    (sine(32, 15)[:8], 15),                     # too short
    (np.zeros(32), 15),                         # no signal
    (sine(32, 13), 15),                         # not at the expected bin
    (np.where(np.arange(32) == 5, np.nan, sine(32, 15)), 15),   # garbled
])
def test_sfdr_refuses_a_record_it_cannot_read(x, fund):
    with pytest.raises(gmod.ModelError):
        gmod.sfdr_dbc(x, fund)


def test_harmonics_of_known_spurs_on_their_aliased_bins():
    # 32 samples, input on bin 15: HD2 on bin 2, HD3 on 13, HD5 on 11, HD7 on 9
    assert [gmod.harmonic_bin(k, 15, 32) for k in (2, 3, 5, 7)] == [2, 13, 11, 9]
    hd = gmod.harmonics_dbc(sine(32, 15, [(3, 48.0), (5, 61.0)]), 15)
    assert hd[3] == pytest.approx(48.0, abs=1e-6)
    assert hd[5] == pytest.approx(61.0, abs=1e-6)
    assert hd[2] == gmod.HD_FLOOR_DBC and hd[7] == gmod.HD_FLOOR_DBC


@pytest.mark.parametrize("x, fund", [
    (sine(32, 15)[:8], 15),                                     # too short
    (np.zeros(32), 15),                                         # no signal
    (np.where(np.arange(32) == 5, np.nan, sine(32, 15)), 15),   # garbled
    (sine(32, 8), 8),                                           # HD3 of bin 8 of 32 aliases onto bin 8
])
def test_harmonics_refuse_a_record_they_cannot_read(x, fund):
    with pytest.raises(gmod.ModelError):
        gmod.harmonics_dbc(x, fund, orders=(2, 3, 4))


def test_coherent_bin_near_nyquist():
    assert gmod.coherent_bin(32, 50e6, 25e6) == 15
    assert gmod.coherent_bin(64, 50e6, 25e6) == 31


def nyquist_record(hd3_dbc, delay=0.0):
    """Held samples of 0.49*sin(2*pi*fin*t) (+ a third harmonic) taken `delay` after each CLK fall."""
    m, n = 15, 32
    fin = m * 50e6 / n
    cycles = [(10, 0.0)] * (gmod.NYQ_WARM + n)
    starts = [20 * NS * k for k in range(len(cycles))]

    def settle(k, x, s):
        ts = starts[k] + 10 * NS + delay
        v = 0.49 * np.sin(2 * np.pi * fin * ts) + 0.49 * 10 ** (-hd3_dbc / 20) * np.sin(3 * 2 * np.pi * fin * ts)
        return v + 0 * s
    d = record(cycles, settle)
    d["vctrl"] = np.full_like(d["time"], 0.9)
    return d


def test_nyquist_figures_of_known_held_samples():
    f = gmod.nyquist_figures(nyquist_record(52.0), VDD)
    assert f["sfdr_dbc"] == pytest.approx(52.0, abs=0.01)
    assert f["hd3_dbc"] == pytest.approx(52.0, abs=0.01)
    assert f["hd5_dbc"] > 80
    assert f["fund_mv"] == pytest.approx(490.0, rel=1e-3)
    assert f["fin_mhz"] == pytest.approx(23.4375)


@pytest.mark.parametrize("delay_ps", [400.0, -250.0, 0.0])
def test_nyquist_sampling_instant_of_known_delays(delay_ps):
    # samples taken 0.4 ns after CLK's fall read +400 ps, 0.25 ns before it -250 ps (a swapped sign of the
    # phase, or a delay counted twice, would miss by far more than 1 ps)
    f = gmod.nyquist_figures(nyquist_record(52.0, delay_ps * 1e-12), VDD)
    assert f["sample_delay_ps"] == pytest.approx(delay_ps, abs=1.0)
    assert f["sfdr_dbc"] == pytest.approx(52.0, abs=0.01)


def test_sample_delay_of_two_records_in_either_order():
    fin = 15 * 50e6 / 32
    tc = 10 * NS + 20 * NS * np.arange(32)
    early = np.sin(2 * np.pi * fin * (tc + 0.1 * NS))
    late = np.sin(2 * np.pi * fin * (tc + 0.3 * NS))
    assert gmod.sample_delay(late, tc, fin) - gmod.sample_delay(early, tc, fin) == pytest.approx(0.2 * NS, abs=1e-13)
    assert gmod.sample_delay(early, tc, fin) - gmod.sample_delay(late, tc, fin) == pytest.approx(-0.2 * NS, abs=1e-13)


@pytest.mark.parametrize("case", ["inverted", "silent", "short", "nan"])
def test_sample_delay_refuses_what_it_cannot_read(case):
    fin = 15 * 50e6 / 32
    tc = 10 * NS + 20 * NS * np.arange(32)
    x = np.sin(2 * np.pi * fin * (tc + 0.3 * NS))
    if case == "inverted":          # OUTP and OUTN swapped: half an input period away
        x = -x
    elif case == "silent":
        x = np.zeros_like(x)
    elif case == "short":
        x = x[:5]
    else:
        x[3] = np.nan
    with pytest.raises(gmod.ModelError):
        gmod.sample_delay(x, tc, fin)


def test_nyquist_record_cut_short_fails():
    d = nyquist_record(52.0)
    cut = d["time"] < 500 * NS
    with pytest.raises(gmod.ModelError, match="holds"):
        gmod.nyquist_figures({k: v[cut] for k, v in d.items()}, VDD)


def test_nyquist_post_without_a_record_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert gmod.main(["guash_model.py", "nyquist"]) == 1
    assert "sfdr_dbc" not in capsys.readouterr().out


def test_bench_without_its_files_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    assert gmod.main(["guash_model.py", "bench"]) == 1
    assert "settle_match_pct" not in capsys.readouterr().out


def test_read_params_refuses_a_garbled_file(tmp_path):
    p = tmp_path / "model_params.txt"
    p.write_text("GAIN = 0.98\nTAU_NS = zero\n")
    with pytest.raises(gmod.ModelError):
        gmod.read_params(str(p))
    p.write_text("GAIN = 0.98\n")
    with pytest.raises(gmod.ModelError, match="TAU_NS"):
        gmod.read_params(str(p))


# ------------------------------------------------------------------ the model against its equations

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
BASE = {"GAIN": 0.98, "VOS_MV": 0.0, "K2": 0.0, "K3": 0.0, "TAU_NS": 0.5, "SLEW_V_PER_NS": 100.0,
        "TAU2_NS": 1.0, "SLOW_FRAC": 0.0, "KICK": 0.0, "VOCM_MV": 0.0, "T_HOLD_NS": 0.8, "V_TRACK": 0.0,
        "TRACK_TAU_NS": 0.0, "TRACK_K1": 0.0, "TRACK_K2": 0.0, "TRACK_K3": 0.0, "TRACK_K4": 0.0}


def model_step(tmp_path, params, x=0.5, vcmi=VCM):
    stim = tmp_path / "stim.txt"
    stim.write_text(f"0 1 {vcmi + x / 2} {vcmi - x / 2} {vcmi} 0\n10 0 {vcmi + x / 2} {vcmi - x / 2} {vcmi} 0\n")
    out = gmod.run_model(str(tmp_path), params, {"MODE": "stim", "STIM": "stim.txt", "OUT": "out.txt",
                                                 "TAIL_NS": 40.0}, "m")
    return gmod.read_model_record(out)


@needs_icarus
def test_model_settles_as_its_equations(tmp_path):
    t, od = model_step(tmp_path, dict(BASE, VOS_MV=2.0, KICK=-0.3))
    fin = 0.98 * (0.5 + 0.002)
    assert np.interp(49 * NS, t, od) == pytest.approx(fin, abs=1e-9)
    t0 = 10 * NS + 0.8 * NS
    e = (fin - np.interp(t0 + 2.0 * NS, t, od)) / (fin + 0.3 * 0.5)
    assert e == pytest.approx(math.exp(-2.0 / 0.5), rel=0.02)   # the 10 ps grid lags by half a step
    # OUTP - OUTN follows +(INP - INN); nothing moves before the hold starts
    assert abs(np.interp(t0 - 0.05 * NS, t, od)) < 1e-12


@needs_icarus
def test_model_slew_limit_and_slow_part(tmp_path):
    t, od = model_step(tmp_path, dict(BASE, SLEW_V_PER_NS=0.2, TAU_NS=0.1))
    t0 = 10.8 * NS
    assert np.interp(t0 + 1.0 * NS, t, od) == pytest.approx(0.2, abs=0.003)
    t, od = model_step(tmp_path, dict(BASE, TAU_NS=0.1, SLOW_FRAC=0.1, TAU2_NS=1.5))
    fin = 0.49
    assert (fin - np.interp(t0 + 3.0 * NS, t, od)) == pytest.approx(0.1 * fin * math.exp(-3 / 1.5), rel=0.01)


@needs_icarus
def test_model_sfdr_of_a_known_cubic(tmp_path):
    params = dict(BASE, K3=-0.02)
    s, fin, spur = gmod.model_sfdr(str(tmp_path), params, VCM, 64, "sine")
    a = 0.5
    # HD3 of G*x + K3*x^3: (K3*a^3/4) against the fundamental (G*a + 3/4*K3*a^3)
    expected = 20 * math.log10((0.98 * a + 0.75 * -0.02 * a ** 3) / (0.02 * a ** 3 / 4))
    assert s == pytest.approx(expected, abs=0.05)
    assert spur == 29


@needs_icarus
def test_model_with_a_garbled_stimulus_fails(tmp_path):
    (tmp_path / "stim.txt").write_text("0 1 0.9\n")
    with pytest.raises(gmod.ModelError):
        gmod.run_model(str(tmp_path), BASE, {"MODE": "stim", "STIM": "stim.txt", "OUT": "out.txt"}, "m")


# ------------------------------------------------------------------ tracking

def tau_law(v, tau0=0.45 * NS, k1=1.2, k2=-5.0, k3=-20.0, k4=30.0):
    return tau0 * (1 + k1 * v + k2 * v ** 2 + k3 * v ** 3 + k4 * v ** 4)


def track_record(tau=tau_law, ds=0.005):
    """model_dc's schedule: 8 regular warm-up cycles, then per level a regular and a stretched cycle; 5 ns into
    each stretched track both pins step by ds away from VCMI and the top plates follow with tau(level)."""
    cycles = [(10, 0.5 if k % 2 == 0 else -0.5) for k in range(8)]
    for x in LEVELS:
        cycles += [(10, x), (30, x + 2 * ds)]
    d = record(cycles, lambda k, x, s: 0.98 * x + 0 * s)
    t = d["time"]
    d["ta"] = d["inp"].copy()
    d["tb"] = d["inn"].copy()
    s0 = 0.0
    for hold, x in cycles:
        if hold == 30:
            lv = x / 2 - ds
            ts = s0 + 5 * NS
            w = (t >= s0 - 3 * NS) & (t < ts)
            d["inp"][w], d["inn"][w] = VCM + lv, VCM - lv
            d["ta"][w], d["tb"][w] = VCM + lv, VCM - lv
            w = (t >= ts) & (t < s0 + 15 * NS)
            d["inp"][w], d["inn"][w] = VCM + lv + ds, VCM - lv - ds
            # the time constant of the level reached (the one the fit reads it against)
            d["ta"][w] = VCM + lv + ds * (1 - np.exp(-(t[w] - ts) / tau(lv + ds)))
            d["tb"][w] = VCM - lv - ds * (1 - np.exp(-(t[w] - ts) / tau(-lv - ds)))
        s0 += (10 + hold) * NS
    return d


def test_track_time_constants_of_a_known_law():
    taus = gmod.track_taus(track_record(), VDD)
    assert len(taus) == 18
    for v, tau in taus:
        assert tau == pytest.approx(tau_law(v), rel=0.02)
    f = gmod.fit_track([v for v, _ in taus], [tau for _, tau in taus])
    assert f["track_tau_ns"] == pytest.approx(0.45, rel=0.02)
    assert f["track_k2"] == pytest.approx(-5.0, rel=0.1)
    assert f["track_k1"] == pytest.approx(1.2, rel=0.1)
    assert f["track_k4"] == pytest.approx(30.0, rel=0.2)


def test_track_fit_of_a_known_law_is_exact():
    v = np.array([s * x / 2 for x in LEVELS for s in (1, -1)]) + 0.005
    f = gmod.fit_track(v, tau_law(v))
    assert f["track_tau_ns"] == pytest.approx(0.45, rel=1e-9)
    assert f["track_k1"] == pytest.approx(1.2, rel=1e-9)
    assert f["track_k2"] == pytest.approx(-5.0, rel=1e-9)
    assert f["track_k3"] == pytest.approx(-20.0, rel=1e-9)
    assert f["track_k4"] == pytest.approx(30.0, rel=1e-9)
    assert f["track_fit_resid_ps"] < 1e-3


@pytest.mark.parametrize("bad", ["negative", "one-sided", "short"])
def test_track_fit_refuses_what_it_cannot_fit(bad):
    v = np.array([s * x / 2 for x in LEVELS for s in (1, -1)]) + 0.005
    tau = tau_law(v)
    if bad == "negative":
        tau[3] = -tau[3]
    elif bad == "one-sided":
        v = np.abs(v)
    else:
        v, tau = v[:6], tau[:6]
    with pytest.raises(gmod.ModelError):
        gmod.fit_track(v, tau)


def test_track_without_its_step_fails():
    d = track_record(ds=0.0)
    with pytest.raises(gmod.ModelError, match="no step"):
        gmod.track_taus(d, VDD)


@needs_icarus
def test_model_tracking_distortion_of_a_known_law(tmp_path):
    # even curvature of the track time constant gives HD3: per side the tracking error is tau(v)*dv/dt, so
    # HD3/fundamental = tau0*w*|k2|*a^2/4 with a the side's peak (first order in tau0*w)
    params = dict(BASE, TRACK_TAU_NS=0.45, TRACK_K1=0.0, TRACK_K2=-5.0)
    s, fin, spur = gmod.model_sfdr(str(tmp_path), params, VCM, 32, "sine")
    w = 2 * math.pi * fin * 1e-9
    expected = -20 * math.log10(0.45 * w * 5.0 * 0.25 ** 2 / 4)
    assert s == pytest.approx(expected, abs=1.0)
    assert spur == 13
    # the odd (K1) part cancels between the sides
    s1, _, _ = gmod.model_sfdr(str(tmp_path), dict(BASE, TRACK_TAU_NS=0.45, TRACK_K1=1.2), VCM, 32, "sine")
    assert s1 > expected + 20


@needs_icarus
def test_model_tracking_quartic_term_of_a_known_law(tmp_path):
    # sin^4*cos holds -3/16 cos(3x): HD3/fundamental = tau0*w*|k4|*a^4*3/16 (first order in tau0*w)
    params = dict(BASE, TRACK_TAU_NS=0.45, TRACK_K4=-80.0)
    s, fin, spur = gmod.model_sfdr(str(tmp_path), params, VCM, 32, "sine")
    w = 2 * math.pi * fin * 1e-9
    assert s == pytest.approx(-20 * math.log10(0.45 * w * 80.0 * 0.25 ** 4 * 3 / 16), abs=1.0)
    assert spur == 13


@needs_icarus
def test_model_test_step_adds_to_the_sampled_input(tmp_path):
    # vstep at unity gain: with the input at VCMI, the held output is GAIN*vstep; its sign is the output's
    stim = tmp_path / "stim.txt"
    stim.write_text(f"0 1 {VCM} {VCM} {VCM} 0.2\n10 0 {VCM} {VCM} {VCM} 0.2\n20 1 {VCM} {VCM} {VCM} -0.2\n"
                    f"30 0 {VCM} {VCM} {VCM} -0.2\n")
    out = gmod.run_model(str(tmp_path), dict(BASE, VOCM_MV=5.0), {"MODE": "stim", "STIM": "stim.txt",
                                                                  "OUT": "out.txt", "TAIL_NS": 9.0}, "m")
    t, od = gmod.read_model_record(out)
    assert np.interp(19.5 * NS, t, od) == pytest.approx(0.98 * 0.2, abs=1e-6)
    assert np.interp(38.5 * NS, t, od) == pytest.approx(-0.98 * 0.2, abs=1e-6)
    # the outputs sit at VCMI + VOCM
    rows = np.loadtxt(out)
    m = (rows[:, 0] > 19.0) & (rows[:, 0] < 19.5)
    assert np.allclose((rows[m, 1] + rows[m, 2]) / 2, VCM + 0.005, atol=1e-9)


# ------------------------------------------------------------------ the track table and the lag (TRACK_PWL = 1)

TAB_U = [-0.25 + 0.0625 * i for i in range(9)]
TAB_TP = [0.2, 0.6, 0.2, 0.6, 0.2, 0.6, 0.2, 0.6, 0.2]    # ns, INP side: a zigzag that no smooth curve follows
TAB_TN = [0.3] * 9                                        # ns, INN side: flat, unlike INP's


def table_params(tp=TAB_TP, tn=TAB_TN, u=TAB_U):
    p = dict(BASE, TRACK_TAU_NS=1.0, TRACK_K1=0.0, TRACK_K2=0.0, TRACK_PWL=1)
    for i in range(9):
        p.update({f"TRACK_UP{i}": u[i], f"TRACK_TP{i}": tp[i], f"TRACK_UN{i}": u[i], f"TRACK_TN{i}": tn[i]})
    return p


def table_entries(levels_p, taus_p, levels_n, taus_n):
    """track_taus's order: INP's and INN's entries alternate."""
    lv, ta = [], []
    for a, b, c, e in zip(levels_p, taus_p, levels_n, taus_n):
        lv += [a, c]
        ta += [b, e]
    return lv, ta


def test_track_table_keeps_the_points_per_side_sorted():
    up = [0.255 - 0.0625 * i for i in range(9)]           # descending, as the deck need not give them in order
    tp = [0.1 + 0.01 * i for i in range(9)]
    un = [-u for u in up]
    tn = [0.5 - 0.02 * i for i in range(9)]
    f = gmod.track_table(*table_entries(up, [t * NS for t in tp], un, [t * NS for t in tn]))
    assert f["TRACK_PWL"] == 1
    for i in range(9):
        # the point at the i-th lowest level, per side, exactly
        assert f[f"TRACK_UP{i}"] == pytest.approx(up[8 - i], abs=1e-15)
        assert f[f"TRACK_TP{i}"] == pytest.approx(tp[8 - i], abs=1e-12)
        assert f[f"TRACK_UN{i}"] == pytest.approx(un[i], abs=1e-15)
        assert f[f"TRACK_TN{i}"] == pytest.approx(tn[i], abs=1e-12)


@pytest.mark.parametrize("bad", ["short", "nan", "negative", "same level", "one-sided"])
def test_track_table_refuses_a_garbled_table(bad):
    up, un = list(TAB_U), [-u for u in TAB_U]
    tp, tn = [t * NS for t in TAB_TP], [t * NS for t in TAB_TN]
    if bad == "nan":
        tp[4] = float("nan")
    elif bad == "negative":
        tn[2] = -tn[2]
    elif bad == "same level":
        up[3] = up[4]
    elif bad == "one-sided":
        up = [abs(u) + 0.001 * i for i, u in enumerate(up)]
    lv, ta = table_entries(up, tp, un, tn)
    if bad == "short":
        lv, ta = lv[:-1], ta[:-1]
    with pytest.raises(gmod.ModelError):
        gmod.track_table(lv, ta)


def model_track_sample(tmp_path, params, side, u_after, ds=0.1, wait_ns=0.5):
    """Hold the pins at rest for 10 ns with one side at u_after - ds about VCMI (the other at VCMI), step that
    side to u_after, let CLK fall wait_ns later, and return the time constant that the held output implies for
    the side's plate over that wait: x = the plate's remaining step, x = ds*exp(-wait/tau)."""
    vcmi = VCM
    before = [vcmi, vcmi]
    before[side] = vcmi + u_after - ds
    after = list(before)
    after[side] = vcmi + u_after
    stim = tmp_path / "stim.txt"
    stim.write_text(f"0 1 {before[0]} {before[1]} {vcmi} 0\n10 1 {after[0]} {after[1]} {vcmi} 0\n"
                    f"{10 + wait_ns} 0 {after[0]} {after[1]} {vcmi} 0\n")
    out = gmod.run_model(str(tmp_path), params, {"MODE": "stim", "STIM": "stim.txt", "OUT": "out.txt",
                                                 "TAIL_NS": 30.0}, "m")
    t, od = gmod.read_model_record(out)
    x = np.interp(10 * NS + wait_ns * NS + 29 * NS, t, od) / 0.98       # the sampled (differential) input
    plate = x if side == 0 else -x                                       # the side's own plate about VCMI
    remaining = (u_after - plate) / ds
    return -wait_ns / math.log(remaining)


@needs_icarus
@pytest.mark.parametrize("side, i, expected", [
    (0, 1, 0.6), (0, 4, 0.2),                # INP at its table's points
    (1, 1, 0.3), (1, 6, 0.3),                # INN at its own (flat) table: the sides are not mixed
])
def test_model_track_table_at_its_points(tmp_path, side, i, expected):
    tau = model_track_sample(tmp_path, table_params(), side, TAB_U[i])
    assert tau == pytest.approx(expected, rel=0.03)   # the 10 ps grid's alignment with the edges: one step


@needs_icarus
@pytest.mark.parametrize("frac", [0.25, 0.5])
def test_model_track_table_is_linear_between_its_points(tmp_path, frac):
    # between the INP points at 0.2 ns (i = 2) and 0.6 ns (i = 3)
    u = TAB_U[2] + frac * (TAB_U[3] - TAB_U[2])
    tau = model_track_sample(tmp_path, table_params(), 0, u)
    assert tau == pytest.approx(0.2 + frac * 0.4, rel=0.03)


@needs_icarus
def test_model_track_table_holds_its_ends(tmp_path):
    p = table_params(tp=[0.25] + [0.4] * 7 + [0.5])
    assert model_track_sample(tmp_path, p, 0, 0.4) == pytest.approx(0.5, rel=0.03)
    assert model_track_sample(tmp_path, p, 0, -0.4) == pytest.approx(0.25, rel=0.03)


@needs_icarus
@pytest.mark.parametrize("bad", ["descending", "zero tau", "missing point"])
def test_model_refuses_a_garbled_track_table(tmp_path, bad):
    p = table_params()
    if bad == "descending":
        p["TRACK_UN5"], p["TRACK_UN6"] = p["TRACK_UN6"], p["TRACK_UN5"]
    elif bad == "zero tau":
        p["TRACK_TP7"] = 0.0
    else:
        del p["TRACK_TN3"]
    with pytest.raises(gmod.ModelError):
        model_step(tmp_path, p)


def lag_record(tau1, tau2=lambda v: 0.0, ds=0.005, ramp=gmod.SRC_RAMP_NS * NS):
    """track_record's schedule, with the pins ramping over `ramp` (the deck's source edge; no 50 ohm here) and
    each plate following through two poles in cascade, tau1(level) then tau2(level): its delay behind the
    source is tau1 + tau2, while its step's tail falls with the slower of the two (track_taus reads that)."""
    d = track_record(tau=lambda v: 1.0 * NS, ds=ds)
    t = d["time"]
    s0 = 0.0
    cycles = [(10, 0.5 if k % 2 == 0 else -0.5) for k in range(8)]
    for x in LEVELS:
        cycles += [(10, x), (30, x + 2 * ds)]      # as track_record: level x/2 a side, then x/2 + ds
    for hold, x in cycles:
        if hold == 30:
            lv = x / 2 - ds
            ts = s0 + 5 * NS
            w = (t >= ts) & (t < s0 + 15 * NS)
            ramp_v = np.clip((t[w] - ts) / ramp, 0, 1)
            for pin, plate, sgn in (("inp", "ta", 1), ("inn", "tb", -1)):
                lev = sgn * (lv + ds)
                d[pin][w] = VCM + sgn * lv + sgn * ds * ramp_v
                # the ramp through tau1 then tau2, on a fine grid (Euler steps of 1 ps)
                tt = np.arange(0, 10 * NS, 1e-12)
                src = np.clip(tt / ramp, 0, 1)
                a = b = 0.0
                ya = np.empty_like(tt)
                yb = np.empty_like(tt)
                for k in range(len(tt)):
                    a += (src[k] - a) * (1e-12 / tau1(lev))
                    t2 = tau2(lev)
                    b = a if t2 == 0 else b + (a - b) * (1e-12 / t2)
                    ya[k], yb[k] = a, b
                d[plate][w] = VCM + sgn * lv + sgn * ds * np.interp(t[w] - ts, tt, yb)
        s0 += (10 + hold) * NS
    return d


def test_track_lags_of_a_known_one_pole_law():
    d = lag_record(lambda v: tau_law(v))
    lags = gmod.track_lags(d, VDD)
    assert len(lags) == 18
    for v, lag in lags:
        assert lag == pytest.approx(tau_law(v), rel=0.03)


def test_track_lag_of_two_poles_is_their_sum_not_the_tail():
    d = lag_record(lambda v: 0.3 * NS, lambda v: (0.1 if v < 0 else 0.2) * NS)
    lags = gmod.track_lags(d, VDD)
    for v, lag in lags:
        assert lag == pytest.approx((0.4 if v < 0 else 0.5) * NS, rel=0.03)
    taus = gmod.track_taus(d, VDD)
    # the step's fitted tail time constant lies below the lag (the sum of the two): the two figures differ
    assert all(tau < lag for (_, tau), (_, lag) in zip(taus, lags))


def test_track_lags_without_a_step_fail():
    with pytest.raises(gmod.ModelError, match="no step"):
        gmod.track_lags(track_record(ds=0.0), VDD)


def test_track_lags_of_a_plate_that_does_not_follow_fail():
    d = lag_record(lambda v: 0.3 * NS)
    d["ta"] = np.full_like(d["ta"], VCM)
    with pytest.raises(gmod.ModelError, match="does not follow"):
        gmod.track_lags(d, VDD)


# ---------------------------------------------------------------- the ramp correction of the tracking

RS = 0.0368 * 1e9          # V/s: the ramps' slope (the full-scale sine's steepest near Nyquist)


def ramp_wave(t, t0, fr=0.27, down_first=False):
    """A source about VCMI: at -fr (or +fr) until t0, a ramp at RS to the other end, a rest of 5 ns, the ramp
    back, then rest."""
    tr = 2 * fr / RS
    a, b = (fr, -fr) if down_first else (-fr, fr)
    return np.interp(t, [0, t0, t0 + tr, t0 + tr + 5 * NS, t0 + 2 * tr + 5 * NS, t[-1]], [a, a, b, b, a, a])


def lag_l(u):
    return (0.2 + 0.4 * u) * NS          # s


def even_q(u):
    return (0.5 - 1.0 * u) * 1e-18       # s^2/V


def plate_of(t, src, lag=lag_l, q=even_q):
    """A plate whose error behind the source is exactly lag(u)*s + q(u)*s^2 (s the source's slope)."""
    s = np.gradient(src, t)
    return src - lag(src) * s - q(src) * s * s


@pytest.mark.parametrize("down_first", [False, True])
def test_updown_terms_of_a_known_law(down_first):
    t = np.arange(0, 50 * NS, 0.01 * NS)
    src = ramp_wave(t, 3 * NS, down_first=down_first)
    rows = gmod.updown_terms(t, src, src - plate_of(t, src))
    assert len(rows) == 9
    for u, lag, q in rows:
        assert lag == pytest.approx(lag_l(u), rel=0.005)
        assert q == pytest.approx(even_q(u), rel=0.02, abs=1e-21)


def test_updown_terms_keep_the_sign_of_a_leading_plate():
    # a plate that leads its source (the sign swapped): the lag reads negative, not as its magnitude
    t = np.arange(0, 50 * NS, 0.01 * NS)
    src = ramp_wave(t, 3 * NS)
    rows = gmod.updown_terms(t, src, src - plate_of(t, src, lag=lambda u: -lag_l(u)))
    assert all(lag == pytest.approx(-lag_l(u), rel=0.005) for u, lag, _ in rows)


@pytest.mark.parametrize("bad", ["no down ramp", "short ramp", "flat"])
def test_updown_terms_refuse_what_they_cannot_read(bad):
    t = np.arange(0, 50 * NS, 0.01 * NS)
    if bad == "no down ramp":
        src = np.interp(t, [0, 3 * NS, 3 * NS + 0.54 / RS, t[-1]], [-0.27, -0.27, 0.27, 0.27])
    elif bad == "short ramp":
        src = ramp_wave(t, 3 * NS, fr=0.2)       # never reaches the +-0.25 V levels
    else:
        src = np.zeros_like(t)
    with pytest.raises(gmod.ModelError):
        gmod.updown_terms(t, src, src - plate_of(t, src))


def ramp_record(plate_fn, table, tstep_ns=0.01):
    """model_dc's last part: a long track (CLK high 50 ns) with the sources ramping as model_dc.sp, each plate from
    plate_fn(t, src, side)."""
    t = np.arange(0, 60 * NS, 0.002 * NS)
    clk = trapezoid(t, [(-1 * NS, 2 * NS), (5 * NS, 55 * NS)], VDD)
    vp = ramp_wave(t, 10 * NS)
    d = {"time": t, "clk": clk, "vcmi": np.full_like(t, VCM), "ips": VCM + vp, "ins": VCM - vp}
    d["ta"] = VCM + plate_fn(t, vp, "P")
    d["tb"] = VCM + plate_fn(t, -vp, "N")
    return d


def flat_table(tp=0.3, tn=0.2):
    out = {}
    for i in range(9):
        out.update({f"TRACK_UP{i}": TAB_U[i], f"TRACK_TP{i}": tp, f"TRACK_UN{i}": TAB_U[i], f"TRACK_TN{i}": tn})
    return out


def test_ramp_terms_of_the_model_own_tracker_are_zero_and_an_added_law_is_read():
    table = flat_table()

    def own(t, src, side, extra=False):
        lv = [table[f"TRACK_U{side}{i}"] for i in range(9)]
        tau = [table[f"TRACK_T{side}{i}"] * NS for i in range(9)]
        tg, vg, vc = gmod.model_track(t, src, lv, tau, 0.01)
        p = np.interp(t, tg, vc)
        if extra:
            s = np.gradient(src, t)
            p = p - 5e-12 * s - even_q(src) * s * s       # 5 ps more lag and a known even term
        return p
    d = ramp_record(own, table)
    terms = gmod.ramp_terms(d, VDD, table)
    for side in ("P", "N"):
        assert np.max(np.abs(terms[side][:, 1])) < 0.2e-12          # dL: the model's own tracker leaves nothing
        assert np.max(np.abs(terms[side][:, 2])) < 0.01e-18
        assert terms[side][4, 3] == pytest.approx(table[f"TRACK_T{side}4"] * NS + 5e-12, rel=0.01)
    d = ramp_record(lambda t, s, side: own(t, s, side, extra=True), table)
    terms = gmod.ramp_terms(d, VDD, table)
    for side in ("P", "N"):
        assert terms[side][:, 1] == pytest.approx(np.full(9, 5e-12), abs=0.2e-12)
        assert terms[side][:, 2] == pytest.approx([even_q(u) for u in terms[side][:, 0]], abs=0.02e-18)
    p = gmod.ramp_table(terms)
    assert p["TRACK_RAMP"] == 1 and p["TRACK_LP3"] == pytest.approx(0.005, abs=0.0002)
    assert p["TRACK_QN0"] == pytest.approx(even_q(-0.25) * 1e18, abs=0.02)


def test_ramp_terms_without_a_long_track_fail():
    d = ramp_record(lambda t, s, side: s, flat_table())
    d["clk"] = trapezoid(d["time"], [(5 * NS, 25 * NS)], VDD)
    with pytest.raises(gmod.ModelError, match="no track"):
        gmod.ramp_terms(d, VDD, flat_table())


def test_ramp_table_refuses_a_garbled_input():
    rows = np.column_stack([TAB_U, np.zeros(9), np.zeros(9), np.full(9, 0.3e-9)])
    with pytest.raises(gmod.ModelError):
        gmod.ramp_table({"P": rows})
    bad = rows.copy()
    bad[2, 1] = float("nan")
    with pytest.raises(gmod.ModelError):
        gmod.ramp_table({"P": rows, "N": bad})
    with pytest.raises(gmod.ModelError):
        gmod.ramp_table({"P": rows, "N": rows[::-1]})


def model_sine_samples(tmp_path, params, amp=0.02, n=32):
    out = gmod.run_model(str(tmp_path), params, {"MODE": "sine", "OUT": "s.txt", "FIN_MHZ": 23.4375, "AMP_V": amp,
                                                 "VCMI_V": 0.8, "T_READ_NS": 8.0, "N_WARM": 4, "N_SAMP": n}, "s")
    x = np.array([float(ln.split()[1]) for ln in open(out)])
    tc = np.array([10 * NS + 20 * NS * (k + 4) for k in range(n)])
    return x, tc


@needs_icarus
def test_model_tracker_trails_a_sine_as_model_track_says(tmp_path):
    # a flat 0.3 ns table: the model's samples trail the sine by 0.3 ns and the 5 ps that model_track replicates
    p = dict(table_params(tp=[0.3] * 9, tn=[0.3] * 9), GAIN=1.0, TAU_NS=0.05)
    x, tc = model_sine_samples(tmp_path, p)
    w = 2 * math.pi * 23.4375e6
    delay = gmod.sample_delay(x, tc, 23.4375e6)
    t = np.arange(0, tc[-1] + NS, 0.002 * NS)
    tg, vg, vc = gmod.model_track(t, 0.01 * np.sin(w * t), TAB_U, [0.3 * NS] * 9, 0.01)
    replica = gmod.sample_delay(2 * np.interp(tc, tg, vc), tc, 23.4375e6)
    assert delay == pytest.approx(replica, abs=0.5e-12)
    assert delay == pytest.approx(-math.atan(w * 0.3 * NS) / w - 5e-12, abs=1e-12)


@needs_icarus
def test_model_ramp_correction_as_its_equation(tmp_path):
    p = dict(table_params(tp=[0.3] * 9, tn=[0.3] * 9), GAIN=1.0, TAU_NS=0.05)
    x0, tc = model_sine_samples(tmp_path, p)
    q = 40.0        # ns^2/V, INP's side only, so that the sides do not cancel
    lag = 0.05      # ns, both sides
    r = dict(p, TRACK_RAMP=1, **{f"TRACK_RU{i}": TAB_U[i] for i in range(9)},
             **{f"TRACK_{k}{i}": 0.0 for k in ("LP", "QP", "LN", "QN") for i in range(9)})
    r.update({f"TRACK_QP{i}": q for i in range(9)})
    x1, _ = model_sine_samples(tmp_path, r)
    w = 2 * math.pi * 23.4375e6
    sp = 0.01 * w * np.cos(w * (tc - 0.015 * NS)) * 1e-9           # the INP source's slope at the fall, V/ns
    assert x1 - x0 == pytest.approx(-q * sp * sp, rel=0.02, abs=2e-7)
    r.update({f"TRACK_QP{i}": 0.0 for i in range(9)})
    r.update({f"TRACK_L{s}{i}": lag for s in "PN" for i in range(9)})
    x2, _ = model_sine_samples(tmp_path, r)
    shift = gmod.sample_delay(x2, tc, 23.4375e6) - gmod.sample_delay(x0, tc, 23.4375e6)
    assert shift == pytest.approx(-lag * NS, abs=1e-12)              # more lag: the samples trail more


@needs_icarus
@pytest.mark.parametrize("bad", ["descending", "missing"])
def test_model_refuses_a_garbled_ramp_table(tmp_path, bad):
    r = dict(table_params(), TRACK_RAMP=1, **{f"TRACK_RU{i}": TAB_U[i] for i in range(9)},
             **{f"TRACK_{k}{i}": 0.0 for k in ("LP", "QP", "LN", "QN") for i in range(9)})
    if bad == "descending":
        r["TRACK_RU2"], r["TRACK_RU3"] = r["TRACK_RU3"], r["TRACK_RU2"]
    else:
        del r["TRACK_QN5"]
    with pytest.raises(gmod.ModelError):
        model_step(tmp_path, r)
