"""Tests of scripts/guash_measure.py on synthetic records with known answers.

Each record imitates what a deck writes (ngspice wrdata, one time column, the deck's column names), built
here from closed-form waveforms, so that every figure has an exact expected value.
"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import guash_measure as gm  # noqa: E402

VDD = 1.8
VCM = 0.47 * VDD
NS = 1e-9


def trapezoid(t, windows, high, edge=0.1 * NS):
    """A logic waveform: `high` inside each (start, end) window, 100 ps linear edges centred on the times."""
    v = np.zeros_like(t)
    for a, b in windows:
        up = np.clip((t - a) / edge + 0.5, 0, 1)
        down = np.clip((b - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, high * np.minimum(up, down))
    return v


SPLIT = {"i(vscore)": 0.55, "i(vsclk)": 0.35, "i(vssmp)": 0.05, "i(vsadc)": 0.01, "i(vsst)": 0.03, "i(vsseq)": 0.01}


def tran_record(tau_pos=1.5 * NS, tau_neg=1.5 * NS, g=0.97, swap=False, idd=-100e-6, stretched=2, g_neg=None,
                split=None):
    """The tran schedule: 12 regular cycles, then `stretched` holds of 70 ns; the held output settles
    exponentially from 0 (outputs equalised in track) to g * sampled input, with one tau per polarity."""
    t = np.arange(0, 410 * NS, 0.01 * NS)
    starts = [20 * k * NS for k in range(12)] + [240 * NS, 320 * NS][:stretched]
    tracks = [(s + 0.3 * NS, s + 9.8 * NS) for s in starts]
    hold_len = [9.3 * NS] * 12 + [69.3 * NS] * stretched
    holds = [(s + 10.5 * NS, s + 10.5 * NS + L) for s, L in zip(starts, hold_len)]
    p1e = trapezoid(t, tracks, VDD)
    p2 = trapezoid(t, holds, VDD)
    vin = np.zeros_like(t)
    od = np.zeros_like(t)
    for k, ((ts, te), (hr, hf)) in enumerate(zip(tracks, holds)):
        s = 0.5 if k % 2 == 0 else -0.5
        vin[(t >= ts - 5 * NS) & (t < hf + 5 * NS)] = s
        tau = tau_pos if s > 0 else tau_neg
        gain = g if (s > 0 or g_neg is None) else g_neg
        m = (t >= hr) & (t <= hf)
        od[m] = gain * s * (1 - np.exp(-(t[m] - hr) / tau))
    if swap:
        od = -od
    cols = {
        "v(p2)": p2, "v(p1e)": p1e, "v(outp)": VCM + od / 2, "v(outn)": VCM - od / 2,
        "v(inp)": VCM + vin / 2, "v(inn)": VCM - vin / 2, "v(vcmi)": np.full_like(t, VCM),
        "v(vctrl)": np.full_like(t, 1.0), "i(VDD)": np.full_like(t, idd),
        "v(vp)": np.full_like(t, VDD - 0.1), "v(vn)": np.full_like(t, 0.08),
    }
    # each block's zero-volt source carries its share of the supply's current, with the opposite sign
    for name, share in (split or SPLIT).items():
        cols[name] = np.full_like(t, -idd * share)
    return t, cols


def write(path, t, cols):
    names = ["time"] + list(cols)
    data = np.column_stack([t] + list(cols.values()))
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<14s}" for n in names) + "\n")
        np.savetxt(f, data, fmt="%.7e")
    return str(path)


def tran_figs(tmp_path, **kw):
    t, cols = tran_record(**kw)
    d = gm.load("tran", write(tmp_path / "tran.dat", t, cols))
    return gm.tran_figures(d, VDD)


# ------------------------------------------------------------------ tran

def test_tran_known_settling_gain_and_power(tmp_path):
    f = tran_figs(tmp_path)
    expected = math.exp(-8.5 / 1.5) * 100  # error relative to the final value read at 60 ns (e^-40 ~ 0)
    assert f["settle_err_pct"] == pytest.approx(expected, rel=0.02)
    assert f["gain"] == pytest.approx(0.97, abs=1e-4)
    assert f["gain_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert f["power_mw"] == pytest.approx(0.18, rel=1e-3)
    assert f["read_margin_ns"] == pytest.approx(9.3 - 8.5 - 0.05, abs=0.02)


@pytest.mark.parametrize("slow, fast", [("pos", "neg"), ("neg", "pos")])
def test_tran_settling_takes_the_worse_polarity_in_either_order(tmp_path, slow, fast):
    taus = {slow: 2.0 * NS, fast: 1.0 * NS}
    f = tran_figs(tmp_path, tau_pos=taus["pos"], tau_neg=taus["neg"])
    assert f["settle_err_pct"] == pytest.approx(math.exp(-8.5 / 2.0) * 100, rel=0.02)


@pytest.mark.parametrize("g_pos, g_neg", [(0.97, 0.94), (0.94, 0.97)])
def test_tran_gain_error_takes_the_worse_polarity_in_either_order(tmp_path, g_pos, g_neg):
    f = tran_figs(tmp_path, g=g_pos, g_neg=g_neg)
    assert f["gain_err_pct"] == pytest.approx(6.0, abs=0.01)
    assert f["gain_pos"] == pytest.approx(g_pos, abs=1e-4)
    assert f["gain_neg"] == pytest.approx(g_neg, abs=1e-4)
    assert f["gain"] == pytest.approx(0.955, abs=1e-4)


def test_tran_swapped_outputs_give_a_negative_gain(tmp_path):
    f = tran_figs(tmp_path, swap=True)
    assert f["gain"] == pytest.approx(-0.97, abs=1e-4)
    assert f["gain_err_pct"] > 190


def test_tran_power_of_a_doubled_current_doubles(tmp_path):
    assert tran_figs(tmp_path, idd=-200e-6)["power_mw"] == pytest.approx(0.36, rel=1e-3)


def test_tran_power_split_by_block(tmp_path):
    f = tran_figs(tmp_path, idd=-200e-6)  # 0.36 mW in all
    assert f["power_core_mw"] == pytest.approx(0.55 * 0.36, rel=1e-3)
    assert f["power_clk_mw"] == pytest.approx(0.35 * 0.36, rel=1e-3)
    assert f["power_smp_uw"] == pytest.approx(0.05 * 360, rel=1e-3)
    assert f["power_adc_uw"] == pytest.approx(0.01 * 360, rel=1e-3)
    assert f["power_st_uw"] == pytest.approx(0.03 * 360, rel=1e-3)
    assert f["power_seq_uw"] == pytest.approx(0.01 * 360, rel=1e-3)
    assert f["stack_ua"] == pytest.approx(0.55 * 200, rel=1e-3)


def test_tran_power_split_that_misses_a_block_fails(tmp_path):
    split = dict(SPLIT, **{"i(vsclk)": 0.0})
    with pytest.raises(gm.MeasureError, match="adds up"):
        tran_figs(tmp_path, split=split)


def test_tran_power_split_with_a_reversed_source_fails(tmp_path):
    # a block source read with the supply's sign (a block that would deliver power) breaks the sum
    split = dict(SPLIT, **{"i(vscore)": -0.55})
    with pytest.raises(gm.MeasureError, match="adds up"):
        tran_figs(tmp_path, split=split)


def test_tran_missing_block_current_fails(tmp_path):
    t, cols = tran_record()
    del cols["i(vsst)"]
    with pytest.raises(gm.MeasureError, match="no column"):
        gm.load("tran", write(tmp_path / "tran.dat", t, cols))


def test_tran_without_stretched_holds_fails(tmp_path):
    with pytest.raises(gm.MeasureError, match="stretched"):
        tran_figs(tmp_path, stretched=1)


def test_missing_column_fails(tmp_path):
    t, cols = tran_record()
    del cols["v(outn)"]
    with pytest.raises(gm.MeasureError, match="no column"):
        gm.load("tran", write(tmp_path / "tran.dat", t, cols))


def test_garbled_file_fails(tmp_path):
    t, cols = tran_record()
    path = write(tmp_path / "tran.dat", t, cols)
    lines = open(path).read().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(gm.MeasureError, match="not a number"):
        gm.load("tran", path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gm.MeasureError, match="no data file"):
        gm.load("tran", str(tmp_path / "nothing.dat"))


def test_main_exits_nonzero_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gm.main(["guash_measure.py", "tran"]) == 1
    assert "settle_err_pct" not in capsys.readouterr().out


# ------------------------------------------------------------------ startup

def loop_trace(tau, cycles=130, final=1.0, start_error=0.343):
    n = np.arange(cycles)
    return final * (1 - start_error * np.exp(-n / tau))


def test_startup_tau_15_settles_at_53():
    n, final = gm.settle_cycles(loop_trace(15))
    assert abs(n - 53) <= 1
    assert final == pytest.approx(1.0, abs=1e-3)


def test_startup_tau_3_settles_at_11():
    n, _ = gm.settle_cycles(loop_trace(3))
    assert abs(n - 11) <= 1


def test_startup_trace_cut_short_fails():
    with pytest.raises(gm.MeasureError, match="cycles"):
        gm.settle_cycles(loop_trace(3, cycles=110))


def test_startup_still_drifting_fails():
    drift = 1.0 + 0.0002 * np.arange(130)  # 0.4 % between the two windows
    with pytest.raises(gm.MeasureError, match="not settled"):
        gm.settle_cycles(drift)


def test_startup_late_excursion_counts():
    v = loop_trace(3)
    v[90] = 1.015  # leaves the 1 % band once, late (and moves the 80-99 mean by only 0.075 %)
    n, _ = gm.settle_cycles(v)
    assert n == 91


def test_alive_check_of_a_working_circuit():
    f = gm.alive_figures(0.485, -0.485, 0.5, -0.5, 0.010, -0.004)
    assert f["alive_gain"] == pytest.approx(0.97)
    assert f["alive_gain_err_pct"] == pytest.approx(3.0)
    assert f["alive_ocm_mv"] == pytest.approx(10.0)


def test_alive_check_of_a_dead_circuit_reads_no_gain():
    # both outputs at the same rail in every phase: no differential output, common mode far from VCMI
    f = gm.alive_figures(0.0, 0.0, 0.5, -0.5, 0.95, 0.95)
    assert f["alive_gain_err_pct"] == pytest.approx(100.0)
    assert f["alive_ocm_mv"] == pytest.approx(950.0)


def test_alive_check_of_an_inverting_circuit_fails_its_gain():
    f = gm.alive_figures(-0.485, 0.485, 0.5, -0.5, 0.0, 0.0)
    assert f["alive_gain"] == pytest.approx(-0.97)
    assert f["alive_gain_err_pct"] > 190


def test_alive_check_needs_both_polarities():
    with pytest.raises(gm.MeasureError):
        gm.alive_figures(0.485, 0.485, 0.5, 0.5, 0.0, 0.0)


# ------------------------------------------------------------------ selftest

# The synthetic self-test record. Each cycle is 20 ns, cycle k starting at 20k ns; inside it (ns): P1E falls at
# 0.3 (the bottom plates open), P2 rises at 0.9, CKD (the buffered P2) is high 1-10, P2E falls at 9.6 (the
# self-test's capacitors sample), P2 falls at 10.0, P1E is high 10.6-20.3 (the next track). In a judged hold the
# sequencer's STRBEN rises at 1.3 and falls at 1.3 of the next cycle, and the latches' clock CKS (P1 and STRBEN)
# is high 10.4-20.5 of the judged cycle, in the track after the hold. The judged holds are cycles 8, 10, 12, 14
# and 16, the CKD edges 1, 3, 5, 7 and 9 after TEST (155 ns): the sequencer's order, its waits shortened so that
# all five come before DONE at edge 10 (the measurement reads the order, not the spacing).
P1E_FALL, P2_RISE, P2E_FALL, P2_FALL, P1E_RISE = 0.3 * NS, 0.9 * NS, 9.6 * NS, 10.0 * NS, 10.6 * NS
STRB_AT, CKS_RISE, CKS_FALL = 1.3 * NS, 10.4 * NS, 20.5 * NS
JUDGED = {"win": 8, "cm": 10, "size": 12, "kick": 14, "rec": 16}
VTHL, VTHH = 0.95, 1.20  # the window's thresholds
HELD_CM = VCM + 0.005  # the held output common mode
OD0 = 0.004  # held OUTP - OUTN without the step (the offset), in every hold and track
VCMH, VCML = VCM + 0.030, VCM - 0.030  # the common-mode window
NOMINAL = gm.STEP_NOMINAL * VDD  # 2*Ct*VDD/Cs, 402.5 mV at 1.8 V
ASZL, ASZH = 0.86 * NOMINAL, 1.14 * NOMINAL  # a*VSZL, a*VSZH: the size window's edges at the latch inputs
KICK_ON, KICK_OFF, KICK_V, KICK_TAU = 261.3 * NS, 281.3 * NS, 0.64, 10 * NS  # VCTRL kicked in cycle 13
# Decision times (ns) of latch a and b in each judgement, CKS 50 % to |OXP - OXN| > VDD/2; the slowest is rec's b.
RESOLVE_NS = {("win", "a"): 0.20, ("win", "b"): 0.24, ("cm", "a"): 0.30, ("cm", "b"): 0.28, ("size", "a"): 0.36,
              ("size", "b"): 0.32, ("kick", "a"): 0.22, ("kick", "b"): 0.26, ("rec", "a"): 0.18, ("rec", "b"): 0.40}
# Each sampled input (CAP for latch a, CBN for latch b) less its live source 8.5 ns into the hold, in V; the cm
# hold's inputs are bench references and the held outputs, with no live source. The worst is size's b, -1.1 mV.
SAMPLE_ERR = {("win", "a"): 0.4e-3, ("win", "b"): -0.6e-3, ("size", "a"): 0.8e-3, ("size", "b"): -1.1e-3,
              ("kick", "a"): 0.3e-3, ("kick", "b"): 0.2e-3, ("rec", "a"): -0.5e-3, ("rec", "b"): 0.7e-3}
STEP = 0.95 * NOMINAL  # the held step, 5 % below nominal


def hold_t(name, at):
    """Time `at` into the cycle of the judged hold `name`."""
    return JUDGED[name] * 20 * NS + at


def kick_bump(t):
    """VCTRL's kick: up 0.64 V within 1 ns of KICK's rise, held while it is high, then an exponential recovery."""
    t = np.asarray(t, dtype=float)
    up = KICK_V * np.clip((t - KICK_ON) / NS, 0, 1)
    return np.where(t < KICK_OFF, up, KICK_V * np.exp(-np.maximum(t - KICK_OFF, 0) / KICK_TAU))


def selftest_record(done_edge=10, pass_high=True, done=True, vctrl=None, test_rise=155 * NS, judged=None,
                    resolve=None, sample_err=None, step=STEP, da_at=0.15 * NS, db_at=0.25 * NS):
    """CKD high 1-10 ns of each 20 ns cycle (the holds), TEST rising mid-track after eight holds; VCTRL a
    function of time (constant 1.06 V unless given) plus the kick. The judged holds `judged` (default JUDGED)
    carry the latch inputs, the decisions (`resolve`, ns, None: the latch never decides) and the sampling
    errors (`sample_err`, V) above; the size hold holds `step` on top of OD0, DA rising `da_at` and DB falling
    `db_at` after that hold's P2 rise (None: no edge)."""
    judged = JUDGED if judged is None else judged
    resolve = {**RESOLVE_NS, **(resolve or {})}
    errs = {**SAMPLE_ERR, **(sample_err or {})}
    t = np.arange(0, 400 * NS, 0.02 * NS)
    ckd_windows = [(20 * k * NS + 1 * NS, 20 * k * NS + 10 * NS) for k in range(20)]
    edges = [a for a, _ in ckd_windows if a > test_rise]
    t_done = edges[done_edge - 1] + 0.35 * NS

    def vc(tq):
        base = np.full_like(tq, 1.06) if vctrl is None else vctrl(tq)
        return base + kick_bump(tq)

    def vc_at(tq):
        return float(vc(np.array([tq]))[0])

    cyc = [20 * k * NS for k in range(20)]
    k_size = JUDGED["size"]
    od = OD0 + step * trapezoid(t, [(cyc[k_size] + P2_RISE, cyc[k_size] + P2_FALL)], 1.0)
    outp, outn = HELD_CM + od / 2, HELD_CM - od / 2
    outp_size, outn_size = HELD_CM + (OD0 + step) / 2, HELD_CM - (OD0 + step) / 2
    outp_held, outn_held = HELD_CM + OD0 / 2, HELD_CM - OD0 / 2
    lat = {n: np.full_like(t, VCM) for n in ("cap", "can", "cbp", "cbn")}
    ox = {n: np.full_like(t, VDD) for n in ("oxpa", "oxna", "oxpb", "oxnb")}
    q = {"qa": np.zeros_like(t), "qan": np.full_like(t, VDD), "qb": np.zeros_like(t), "qbn": np.full_like(t, VDD)}
    for name, k in judged.items():
        c = cyc[k]
        live = c + P2_RISE + READ
        if name in ("win", "kick", "rec"):
            v = vc_at(live)
            ins = {"cap": v + errs[(name, "a")], "can": VTHL, "cbp": VTHH, "cbn": v + errs[(name, "b")]}
        elif name == "cm":
            ins = {"cap": VCMH, "can": outp_held, "cbp": outn_held, "cbn": VCML}
        else:
            ins = {"cap": outp_size + errs[(name, "a")], "can": outn_size + ASZL, "cbp": outn_size + ASZH,
                   "cbn": outp_size + errs[(name, "b")]}
        window = (t >= c + P2_RISE) & (t < c + CKS_FALL)
        for n, v in ins.items():
            lat[n][window] = v
        t_str, t_end = c + CKS_RISE, c + CKS_FALL
        for x, diff in (("a", ins["cap"] - ins["can"]), ("b", ins["cbp"] - ins["cbn"])):
            td = resolve[(name, x)]
            # one output falls, |OXP - OXN| reaching VDD/2 10 ps before the decision time (so that the first
            # sample past it is the decision time itself on the 20 ps grid); undecided, both fall together
            m = (t >= t_str) & (t < t_end)
            if td is None:
                fall = VDD - 0.5 * VDD * (t[m] - t_str) / (1 * NS)
                ox[f"oxp{x}"][m] = np.clip(fall, 0, VDD)
                ox[f"oxn{x}"][m] = np.clip(fall, 0, VDD)
                continue
            fall = np.clip(VDD - 0.5 * VDD * (t[m] - t_str) / (td * NS - 0.01 * NS), 0, VDD)
            ox[f"oxn{x}" if diff > 0 else f"oxp{x}"][m] = fall
            after = t >= t_str + td * NS
            q[f"q{x}"][after] = VDD if diff > 0 else 0.0
            q[f"q{x}n"][after] = 0.0 if diff > 0 else VDD
    strb = [(cyc[k] + STRB_AT, cyc[k] + 20 * NS + STRB_AT) for k in judged.values()]
    cks = [(cyc[k] + CKS_RISE, cyc[k] + CKS_FALL) for k in judged.values()]
    da_w = [(cyc[k_size] + P2_RISE + da_at, cyc[k_size] + 35 * NS)] if da_at is not None else []
    db_w = [(cyc[k_size] + P2_RISE + db_at, cyc[k_size] + 35 * NS)] if db_at is not None else []
    cols = {
        "v(test)": trapezoid(t, [(test_rise, 1)], VDD),
        "v(done)": trapezoid(t, [(t_done, 1)], VDD) if done else np.zeros_like(t),
        "v(pass)": trapezoid(t, [(t_done, 1)], VDD) if pass_high else np.zeros_like(t),
        "v(fail)": np.zeros_like(t) if pass_high else trapezoid(t, [(t_done, 1)], VDD),
        "v(xth.ckd)": trapezoid(t, ckd_windows, VDD),
        "v(xth.vctrl)": vc(t),
        "v(xth.strben)": trapezoid(t, strb, VDD),
        "v(xth.p2)": trapezoid(t, [(c + P2_RISE, c + P2_FALL) for c in cyc], VDD),
        "v(xth.p2e)": trapezoid(t, [(c + P2_RISE, c + P2E_FALL) for c in cyc], VDD),
        "v(xth.p1e)": trapezoid(t, [(c - 20 * NS + P1E_RISE, c + P1E_FALL) for c in cyc], VDD),
        "v(xth.xst.cks)": trapezoid(t, cks, VDD),
        "v(xth.xst.cap)": lat["cap"], "v(xth.xst.can)": lat["can"],
        "v(xth.xst.cbp)": lat["cbp"], "v(xth.xst.cbn)": lat["cbn"],
        "v(xth.qa)": q["qa"], "v(xth.qan)": q["qan"], "v(xth.qb)": q["qb"], "v(xth.qbn)": q["qbn"],
        "v(outp)": outp, "v(outn)": outn,
        "v(xth.xsmp.da)": trapezoid(t, da_w, VDD),
        "v(xth.xsmp.db)": VDD - trapezoid(t, db_w, VDD),
        "v(xth.xst.xla.oxp)": ox["oxpa"], "v(xth.xst.xla.oxn)": ox["oxna"],
        "v(xth.xst.xlb.oxp)": ox["oxpb"], "v(xth.xst.xlb.oxn)": ox["oxnb"],
        "v(vthl)": np.full_like(t, VTHL), "v(vthh)": np.full_like(t, VTHH),
        "v(vcml)": np.full_like(t, VCML), "v(vcmh)": np.full_like(t, VCMH),
    }
    return t, cols


READ = gm.READ_NS * NS


def selftest_figs(tmp_path, **kw):
    t, cols = selftest_record(**kw)
    return gm.selftest_figures(gm.load("selftest", write(tmp_path / "selftest.dat", t, cols)), VDD)


def test_selftest_counts_edges_to_done_and_reads_pass(tmp_path):
    f = selftest_figs(tmp_path)
    assert f["done_cycles"] == 10
    assert f["pass_ok"] == 1
    assert f["vctrl_mv"] == pytest.approx(1060)


@pytest.mark.parametrize("sign", [+1, -1])
def test_selftest_vctrl_drift_of_a_known_settling_loop(tmp_path, sign):
    # VCTRL settling from either side with a one-cycle time constant; the last six hold ends before TEST
    # (155 ns) are at 50, 70, ..., 150 ns, read 50 ps early
    def v(t):
        return 1.06 - sign * 0.1 * np.exp(-t / (20 * NS))
    f = selftest_figs(tmp_path, vctrl=v)
    first, last = v(49.95 * NS), v(149.95 * NS)
    assert f["vctrl_drift_pct"] == pytest.approx(abs(last - first) / last * 100, rel=0.01)
    assert 0.7 < f["vctrl_drift_pct"] < 0.85


def test_selftest_drift_of_a_settled_loop_is_zero_and_its_vctrl_reads_in_mv(tmp_path):
    f = selftest_figs(tmp_path)
    assert f["vctrl_drift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f["vctrl_mv"] == pytest.approx(1060)


def test_selftest_drift_takes_the_spread_not_the_ends(tmp_path):
    # a ringing VCTRL that ends where it was five cycles before still drifts: 20 mV peak in the window
    def v(t):
        return 1.0 + 0.02 * np.exp(-((t - 100 * NS) / (15 * NS)) ** 2)
    f = selftest_figs(tmp_path, vctrl=v)
    samples = [v((50 + 20 * k - 0.05) * NS) for k in range(6)]
    assert f["vctrl_drift_pct"] == pytest.approx((max(samples) - min(samples)) / samples[-1] * 100, rel=1e-3)
    assert f["vctrl_drift_pct"] > 1.2


def test_selftest_with_test_too_early_fails(tmp_path):
    with pytest.raises(gm.MeasureError, match="hold ends before TEST"):
        selftest_figs(tmp_path, test_rise=75 * NS)


def test_selftest_fail_flag_reads_as_not_passed(tmp_path):
    f = selftest_figs(tmp_path, done_edge=7, pass_high=False)
    assert f["done_cycles"] == 7
    assert f["pass_ok"] == 0


def test_selftest_without_done_counts_past_the_record(tmp_path):
    f = selftest_figs(tmp_path, done=False)
    assert f["pass_ok"] == 0
    assert f["done_seen"] == 0
    assert f["done_cycles"] == 13  # the 12 CKD edges left in the record after TEST, plus one


# ------------------------------------------------------------------ selftest: the five judgements

def live(name):
    return hold_t(name, P2_RISE + READ)


def vctrl_live(name):
    return 1.06 + float(kick_bump(live(name)))


def judgement_names():
    names = [f"{j}_{x}_mv" for j in gm.JUDGEMENTS for x in "ab"]
    return names + ["latch_resolve_ns", "sample_err_mv", "sample_diff_err_mv", "held_step_mv", "size_low_edge_pct", "size_high_edge_pct",
                    "step_vs_nominal_pct", "step_edge_after_p1e_ps", "kick_vctrl_mv", "rec_vctrl_mv"]


def test_selftest_record_has_every_column_and_gives_every_figure(tmp_path):
    t, cols = selftest_record()
    assert {c.lower() for c in cols} == {c.lower() for c in gm.COLUMNS["selftest"].values()}
    f = selftest_figs(tmp_path)
    assert set(judgement_names()) <= set(f)
    assert f["done_seen"] == 1 and "vctrl_drift_pct" in f


def test_selftest_latch_inputs_of_each_judgement_at_the_strobe(tmp_path):
    f = selftest_figs(tmp_path)
    # window: A = VCTRL > VTHL, B = VTHH > VCTRL, each with its sampled input's own error
    assert f["win_a_mv"] == pytest.approx((1.06 + 0.4e-3 - VTHL) * 1e3, abs=1e-3)  # 110.4
    assert f["win_b_mv"] == pytest.approx((VTHH - 1.06 + 0.6e-3) * 1e3, abs=1e-3)  # 140.6
    # common mode: A = VCMH > OUTP, B = OUTN > VCML, the held CM 5 mV above VCMI and a 4 mV offset
    assert f["cm_a_mv"] == pytest.approx(23.0, abs=1e-3)
    assert f["cm_b_mv"] == pytest.approx(33.0, abs=1e-3)
    # size: A = OUTP > OUTN + a*VSZL, B = OUTN + a*VSZH > OUTP
    assert f["size_a_mv"] == pytest.approx((OD0 + STEP + 0.8e-3 - ASZL) * 1e3, abs=1e-3)
    assert f["size_b_mv"] == pytest.approx((ASZH - OD0 - STEP + 1.1e-3) * 1e3, abs=1e-3)
    # the kicked VCTRL lies above the window (B negative); the recovered one is back inside it
    assert f["kick_a_mv"] == pytest.approx((vctrl_live("kick") + 0.3e-3 - VTHL) * 1e3, abs=1e-3)
    assert f["kick_b_mv"] == pytest.approx((VTHH - vctrl_live("kick") - 0.2e-3) * 1e3, abs=1e-3)
    assert f["kick_b_mv"] < -50
    assert f["rec_a_mv"] == pytest.approx((vctrl_live("rec") - 0.5e-3 - VTHL) * 1e3, abs=1e-3)
    assert f["rec_b_mv"] == pytest.approx((VTHH - vctrl_live("rec") - 0.7e-3) * 1e3, abs=1e-3)
    assert f["rec_b_mv"] > 100


def test_selftest_inverted_step_turns_latch_a_negative(tmp_path):
    f = selftest_figs(tmp_path, step=-NOMINAL)
    assert f["held_step_mv"] == pytest.approx(-NOMINAL * 1e3, abs=1e-3)
    assert f["step_vs_nominal_pct"] == pytest.approx(-200.0, abs=1e-4)
    assert f["size_a_mv"] == pytest.approx((OD0 - NOMINAL + 0.8e-3 - ASZL) * 1e3, abs=1e-3)
    assert f["size_a_mv"] < -700
    assert f["size_b_mv"] > 700


def test_selftest_held_step_against_the_nominal(tmp_path):
    f = selftest_figs(tmp_path)
    assert f["held_step_mv"] == pytest.approx(STEP * 1e3, abs=1e-3)  # 383.9 mV, the size hold less the cm hold
    assert f["step_vs_nominal_pct"] == pytest.approx(-5.0, abs=1e-4)


@pytest.mark.parametrize("ratio", [0.5, 1.2])
def test_selftest_held_step_of_a_half_and_a_large_step(tmp_path, ratio):
    f = selftest_figs(tmp_path, step=ratio * NOMINAL)
    assert f["held_step_mv"] == pytest.approx(ratio * NOMINAL * 1e3, abs=1e-3)
    assert f["step_vs_nominal_pct"] == pytest.approx((ratio - 1) * 100, abs=1e-4)


def test_selftest_step_nominal_is_twice_ct_vdd_over_cs():
    # the simulated MIM: 2.0 fF/um2 * (W + 0.15)(L + 0.15); Ct 5.3 x 5.3 um, Cs four 8 x 8 um units
    assert gm.STEP_NOMINAL * 1.8 == pytest.approx(2 * 59.405 / 531.38 * 1.8, rel=1e-9)
    assert NOMINAL == pytest.approx(0.40246, abs=1e-5)


def test_selftest_size_window_edges_as_the_latches_saw_them(tmp_path):
    f = selftest_figs(tmp_path)
    # the held difference less size_a (+ size_b) leaves a*VSZL (a*VSZH) less the sampling error
    assert f["size_low_edge_pct"] == pytest.approx((ASZL - 0.8e-3) / NOMINAL * 100, abs=1e-4)  # 85.80
    assert f["size_high_edge_pct"] == pytest.approx((ASZH + 1.1e-3) / NOMINAL * 100, abs=1e-4)  # 114.27
    # the edges do not move with the step
    g = selftest_figs(tmp_path, step=0.5 * NOMINAL)
    assert g["size_low_edge_pct"] == pytest.approx(f["size_low_edge_pct"], abs=1e-4)
    assert g["size_high_edge_pct"] == pytest.approx(f["size_high_edge_pct"], abs=1e-4)


@pytest.mark.parametrize("da_at, db_at, expected_ps", [
    (0.15 * NS, 0.25 * NS, 750.0),  # DA first: P2 rises 0.6 ns after P1E falls, DA 0.15 ns after that
    (0.35 * NS, 0.15 * NS, 750.0),  # DB first
    (0.15 * NS, None, 750.0),       # DA alone
    (None, 0.45 * NS, 1050.0),      # DB alone
])
def test_selftest_step_edge_after_p1e_takes_the_earlier_edge(tmp_path, da_at, db_at, expected_ps):
    f = selftest_figs(tmp_path, da_at=da_at, db_at=db_at)
    assert f["step_edge_after_p1e_ps"] == pytest.approx(expected_ps, abs=0.5)


def test_selftest_step_edge_before_p1e_falls_reads_negative(tmp_path):
    # a step that races P1E: DA rises 0.9 ns before P2, 0.3 ns before the bottom plates open
    f = selftest_figs(tmp_path, da_at=-0.9 * NS, db_at=-0.9 * NS)
    assert f["step_edge_after_p1e_ps"] == pytest.approx(-300.0, abs=0.5)


def test_selftest_without_a_step_edge_leaves_the_edge_figure_out(tmp_path, capsys):
    f = selftest_figs(tmp_path, da_at=None, db_at=None, step=0.0)
    assert "step_edge_after_p1e_ps" not in f
    assert "no step edge" in capsys.readouterr().err
    assert f["held_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["step_vs_nominal_pct"] == pytest.approx(-100.0, abs=1e-4)


def test_selftest_slowest_decision(tmp_path):
    assert selftest_figs(tmp_path)["latch_resolve_ns"] == pytest.approx(0.40, abs=1e-3)


def test_selftest_a_doubled_decision_time_doubles_the_figure(tmp_path):
    f = selftest_figs(tmp_path, resolve={("rec", "b"): 0.80})
    assert f["latch_resolve_ns"] == pytest.approx(0.80, abs=1e-3)


@pytest.mark.parametrize("slow", [("win", "a"), ("rec", "b"), ("size", "a"), ("kick", "b")])
def test_selftest_slowest_decision_wherever_it_lies(tmp_path, slow):
    # every other decision at 0.2 ns; the slow one first, last, or in between, in either latch
    times = {key: 0.2 for key in RESOLVE_NS}
    times[slow] = 0.7
    assert selftest_figs(tmp_path, resolve=times)["latch_resolve_ns"] == pytest.approx(0.7, abs=1e-3)


def test_selftest_latch_not_precharged_at_the_strobe_fails(tmp_path):
    # latch b's outputs stuck apart (OXP at VSS, OXN at VDD) would read as a decision at once, 0 ns
    t, cols = selftest_record()
    cols["v(xth.xst.xlb.oxp)"] = np.zeros_like(t)
    with pytest.raises(gm.MeasureError, match="not precharged"):
        gm.selftest_figures(gm.load("selftest", write(tmp_path / "selftest.dat", t, cols)), VDD)


def test_selftest_undecided_latch_reads_the_whole_strobe_not_zero(tmp_path):
    f = selftest_figs(tmp_path, resolve={("cm", "b"): None})
    assert f["latch_resolve_ns"] == pytest.approx((CKS_FALL - CKS_RISE) / NS, abs=1e-3)  # 10.1 ns


def test_selftest_sample_error_is_the_worst_magnitude(tmp_path):
    assert selftest_figs(tmp_path)["sample_err_mv"] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("first, last", [(-2.5e-3, 1.5e-3), (1.5e-3, -2.5e-3)])
def test_selftest_sample_error_worst_in_either_order(tmp_path, first, last):
    errs = {("win", "a"): first, ("rec", "b"): last}
    assert selftest_figs(tmp_path, sample_err=errs)["sample_err_mv"] == pytest.approx(2.5, abs=1e-3)


def test_selftest_sample_error_reads_the_live_value_not_the_sampled_one(tmp_path):
    # the kicked VCTRL falls between 8.5 ns into the hold and P2E's fall (0.2 ns later): with no sampling error
    # anywhere the figure is zero, and reading the source at P2E's fall would give
    # 640 mV * (exp(-0.81) - exp(-0.83)) = 5.6 mV
    zero = {key: 0.0 for key in SAMPLE_ERR}
    assert selftest_figs(tmp_path, sample_err=zero)["sample_err_mv"] == pytest.approx(0.0, abs=1e-4)


def test_selftest_kick_and_rec_vctrl_at_their_samples(tmp_path):
    f = selftest_figs(tmp_path)
    kick = 1.06 + KICK_V * math.exp(-(hold_t("kick", P2E_FALL) - KICK_OFF) / KICK_TAU)  # 289.6 ns: 1339.0 mV
    rec = 1.06 + KICK_V * math.exp(-(hold_t("rec", P2E_FALL) - KICK_OFF) / KICK_TAU)  # 329.6 ns: 1065.1 mV
    assert f["kick_vctrl_mv"] == pytest.approx(kick * 1e3, abs=0.01)
    assert f["rec_vctrl_mv"] == pytest.approx(rec * 1e3, abs=0.01)
    assert f["kick_vctrl_mv"] - f["rec_vctrl_mv"] > 250


def write_selftest(tmp_path, **kw):
    t, cols = selftest_record(**kw)
    return write(tmp_path / "selftest.dat", t, cols)


def run_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rc = gm.main(["guash_measure.py", "selftest"])
    out = capsys.readouterr()
    figs = dict(line.split(" = ") for line in out.out.splitlines())
    return rc, {k: float(v) for k, v in figs.items()}, out.err


def test_selftest_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_selftest(tmp_path)
    rc, figs, err = run_main(tmp_path, monkeypatch, capsys)
    assert rc == 0 and err == ""
    assert set(judgement_names()) | {"done_cycles", "pass_ok", "done_seen", "vctrl_mv", "vctrl_drift_pct"} == set(figs)
    assert figs["latch_resolve_ns"] == pytest.approx(0.4, abs=1e-5)


def test_selftest_with_four_strobe_holds_prints_the_flags_only(tmp_path, monkeypatch, capsys):
    # a sequence that ended early (the rec judgement missing): no judgement figure, a note, the flags printed
    four = {k: v for k, v in JUDGED.items() if k != "rec"}
    write_selftest(tmp_path, judged=four, pass_high=False)
    rc, figs, err = run_main(tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert "strobe count: 4 strobe holds" in err and "judgement figures not printed" in err
    assert figs["pass_ok"] == 0 and figs["done_seen"] == 1 and figs["done_cycles"] == 10
    assert not set(judgement_names()) & set(figs)


def test_selftest_with_six_strobe_holds_prints_the_flags_only(tmp_path, capsys):
    six = dict(JUDGED, extra=18)
    t, cols = selftest_record(judged=six, resolve={("extra", "a"): 0.2, ("extra", "b"): 0.2},
                              sample_err={("extra", "a"): 0.0, ("extra", "b"): 0.0})
    f = gm.selftest_figures(gm.load("selftest", write(tmp_path / "selftest.dat", t, cols)), VDD)
    assert "strobe count: 6" in capsys.readouterr().err
    assert f["pass_ok"] == 1 and "latch_resolve_ns" not in f


def test_selftest_vctrl_at_zero_leaves_the_drift_out(tmp_path, monkeypatch, capsys):
    # VCTRL stuck at VSS: no relative drift (a note), every other figure printed
    write_selftest(tmp_path, vctrl=lambda t: np.zeros_like(t))
    rc, figs, err = run_main(tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert "vctrl_drift_pct not printed" in err
    assert "vctrl_drift_pct" not in figs
    assert figs["vctrl_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figs["pass_ok"] == 1 and "latch_resolve_ns" in figs


@pytest.mark.parametrize("column", ["v(xth.xst.xla.oxp)", "v(xth.xst.cbn)", "v(xth.strben)", "v(xth.xsmp.db)"])
def test_selftest_missing_column_fails(tmp_path, monkeypatch, capsys, column):
    t, cols = selftest_record()
    del cols[column]
    write(tmp_path / "selftest.dat", t, cols)
    with pytest.raises(gm.MeasureError, match="no column"):
        gm.load("selftest", str(tmp_path / "selftest.dat"))
    rc, figs, err = run_main(tmp_path, monkeypatch, capsys)
    assert rc == 1 and figs == {} and "no column" in err


def test_selftest_without_a_strobe_clock_fails(tmp_path):
    # five strobe holds but CKS never rises: the judgement cannot be read, and that is an error, not a note
    t, cols = selftest_record()
    cols["v(xth.xst.cks)"] = np.zeros_like(t)
    with pytest.raises(gm.MeasureError, match="no edge after"):
        gm.selftest_figures(gm.load("selftest", write(tmp_path / "selftest.dat", t, cols)), VDD)


# ------------------------------------------------------------------ offset

def test_offset_reads_the_third_hold_in_mv(tmp_path):
    t, cols = tran_record()
    # the offset bench's output difference is constant: +3 mV everywhere
    cols["v(outp)"] = np.full_like(t, VCM + 0.0015)
    cols["v(outn)"] = np.full_like(t, VCM - 0.0015)
    keep = {"v(xth.p2)": cols["v(p2)"], "v(outp)": cols["v(outp)"], "v(outn)": cols["v(outn)"],
            "v(xth.vctrl)": cols["v(vctrl)"]}
    d = gm.load("offset", write(tmp_path / "offset.dat", t, keep))
    assert gm.offset_figures(d, VDD)["offset_mv"] == pytest.approx(3.0, abs=1e-6)


# ------------------------------------------------------------------ ac

def single_pole(t0, fp, f):
    return t0 / (1 + 1j * f / fp)


def test_phase_margin_of_a_single_pole_loop_is_90():
    f = np.logspace(3, 10, 400)
    pm, fc = gm.phase_margin(f, single_pole(100, 1e6, f))
    assert pm == pytest.approx(90.6, abs=0.3)  # 180 - (90 - atan(1/100))
    assert fc == pytest.approx(100e6, rel=0.01)


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(3, 10, 2000)
    t = single_pole(100, 1e6, f) / (1 + 1j * f / 100e6)  # second pole at the crossover: PM ~ 180-90-52 = 38
    pm, fc = gm.phase_margin(f, t)
    fc_exact = 1e8 * math.sqrt((math.sqrt(5) - 1) / 2)  # |T| = 1: x^2 (1 + x^2) = 1, x = fc / 1e8 (first pole far below)
    assert fc == pytest.approx(fc_exact, rel=0.01)
    exact = 180 - math.degrees(math.atan(fc_exact / 1e6)) - math.degrees(math.atan(fc_exact / 1e8))
    assert pm == pytest.approx(exact, abs=0.5)
    assert 50 < pm < 55


def test_positive_feedback_at_dc_reads_no_margin():
    f = np.logspace(3, 10, 400)
    pm, _ = gm.phase_margin(f, -single_pole(100, 1e6, f))
    assert pm <= 1


def test_loop_gain_below_one_fails():
    f = np.logspace(3, 10, 100)
    with pytest.raises(gm.MeasureError, match="not above 1"):
        gm.phase_margin(f, single_pole(0.5, 1e6, f))


def test_double_injection_matches_the_known_loop(tmp_path):
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = os.path.join(os.path.dirname(__file__), "cases", "tian_known_loop.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    d = np.loadtxt(tmp_path / "tian_known_loop.dat", skiprows=1)
    f = d[:, 0]
    vu, ix = (d[:, k] + 1j * d[:, k + 1] for k in (1, 7))
    t = gm.loop_gain(vu, ix)
    g, r1, c1, r2, r3, cy = 2e-3, 20e3, 1e-12, 10e3, 10e3, 0.5e-12
    s = 2j * np.pi * f
    z3 = 1 / (1 / r3 + s * cy)
    z = r2 + z3
    t_exact = g / (1 / r1 + s * c1 + 1 / z) * z3 / z
    assert abs(t[0]) == pytest.approx(10.0, rel=1e-4)  # gm * (R1 || (R2 + R3)) * R3 / (R2 + R3) = 2m * 10k * 0.5
    assert np.max(np.abs(t - t_exact) / np.abs(t_exact)) < 1e-3
    pm, _ = gm.phase_margin(f, t)
    pm_exact, _ = gm.phase_margin(f, t_exact)
    assert pm == pytest.approx(pm_exact, abs=0.2)


def test_ac_figures_refuse_an_operating_point_off_the_transient(tmp_path):
    f = np.logspace(4, 10, 200)
    rec = {"time": f}
    for k in ("dm_vu", "dm_iu", "dm_vx", "dm_ix", "cm_vu", "cm_iu", "cm_vx", "cm_ix", "aol"):
        rec[k + "_re"] = np.ones_like(f)
        rec[k + "_im"] = np.zeros_like(f)
    with pytest.raises(gm.MeasureError, match="differs from the transient"):
        gm.ac_figures(rec, "op_err_mv = 2.5\n")
    with pytest.raises(gm.MeasureError, match="no 'op_err_mv"):
        gm.ac_figures(rec, "nothing here\n")


def probe_pair(t, ti=1e6):
    """Voltage- and current-injection records (vu, ix) of a probe whose loop gain is exactly t: the current
    injection reads a large Ti, and Tv is solved from Middlebrook's combination so that T = t."""
    tv = (t * (ti + 2) + 1) / (ti - t)
    return -1 / (tv + 1), np.full_like(t, -ti / (ti + 1))


def ac_record(f, t_dm, t_cm, t_tk, aol):
    rec = {"time": f}
    vu, ix = probe_pair(t_dm)
    cvu, cix = probe_pair(t_cm)
    kvu, kix = probe_pair(t_tk)
    for k, v in (("dm_vu", vu), ("dm_ix", ix), ("cm_vu", cvu), ("cm_ix", cix), ("tk_vu", kvu), ("tk_ix", kix),
                 ("dm_iu", vu), ("dm_vx", vu), ("cm_iu", vu), ("cm_vx", vu), ("aol", aol)):
        rec[k + "_re"] = np.real(v) * np.ones_like(f)
        rec[k + "_im"] = np.imag(v) * np.ones_like(f)
    return rec


def ac_log(op=0.1, op_track=0.3, od=(482.9, -482.9), idd=(-8.544, 8.544)):
    return (f"op_err_mv = {op}\nop_track_err_mv = {op_track}\n"
            f"hold_od_pos_mv = {od[0]}\nhold_id_pos_mv = {idd[0]}\n"
            f"hold_od_neg_mv = {od[1]}\nhold_id_neg_mv = {idd[1]}\n")


def ac_known(f=None):
    f = np.logspace(4, 10, 1200) if f is None else f
    t_dm = single_pole(30, 10e6, f)
    t_cm = single_pole(25, 5e6, f)
    t_tk = single_pole(10, 5e6, f) / (1 + 1j * f / 50e6)  # second pole at the crossover: ~52 deg
    return f, ac_record(f, t_dm, t_cm, t_tk, np.full_like(f, -60.0))


def test_ac_track_loop_known_margin_and_a0_check():
    f, rec = ac_known()
    out = gm.ac_figures(rec, ac_log())
    assert out["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / 30)), abs=0.3)
    assert out["cm_track_loop_gain_db"] == pytest.approx(20.0, abs=0.01)
    fc = 50e6 * math.sqrt((math.sqrt(5) - 1) / 2)  # as in the two-pole test: first pole at T0 * fp = crossover
    assert out["cm_track_f_unity_mhz"] == pytest.approx(fc / 1e6, rel=0.02)
    exact = 180 - math.degrees(math.atan(fc / 5e6)) - math.degrees(math.atan(fc / 50e6))
    assert out["cm_track_pm_deg"] == pytest.approx(exact, abs=0.5)
    assert out["gain_db"] == pytest.approx(20 * math.log10(60), abs=1e-6)
    a0_fs = 20 * math.log10(965.8 / 17.088)
    assert out["a0_fs_db"] == pytest.approx(a0_fs, abs=1e-6)
    assert out["a0_check_db"] == pytest.approx(20 * math.log10(60) - a0_fs, abs=1e-6)


def test_ac_track_loop_in_positive_feedback_reads_no_margin():
    f = np.logspace(4, 10, 400)
    rec = ac_record(f, single_pole(30, 10e6, f), single_pole(25, 5e6, f), -single_pole(10, 5e6, f),
                    np.full_like(f, -60.0))
    assert gm.ac_figures(rec, ac_log())["cm_track_pm_deg"] <= 1


def test_ac_refuses_a_track_op_off_the_transient():
    _, rec = ac_known()
    with pytest.raises(gm.MeasureError, match="track operating point"):
        gm.ac_figures(rec, ac_log(op_track=2.5))
    with pytest.raises(gm.MeasureError, match="op_track_err_mv"):
        gm.ac_figures(rec, ac_log().replace("op_track_err_mv", "op_trk"))


def test_ac_a0_check_is_a_magnitude_either_way():
    # the held gain above the ac gain: 20 log10(70) against 60 from the held values 700 mV / 10 mV
    _, rec = ac_known()
    out = gm.ac_figures(rec, ac_log(od=(350.0, -350.0), idd=(-5.0, 5.0)))
    assert out["a0_fs_db"] == pytest.approx(20 * math.log10(70), abs=1e-6)
    assert out["a0_check_db"] == pytest.approx(20 * math.log10(70 / 60), abs=1e-6)


def test_held_gain_of_known_values():
    assert gm.held_gain_figures(0.48, -0.0096, -0.48, 0.0096) == pytest.approx(20 * math.log10(50), abs=1e-9)
    # half the summing-node swing: twice the gain, +6 dB
    assert gm.held_gain_figures(0.48, -0.0048, -0.48, 0.0048) == pytest.approx(20 * math.log10(100), abs=1e-9)


def test_held_gain_with_a_swapped_sign_fails():
    with pytest.raises(gm.MeasureError, match="sign swapped"):
        gm.held_gain_figures(0.48, 0.0096, -0.48, -0.0096)
    with pytest.raises(gm.MeasureError, match="full-scale pair"):
        gm.held_gain_figures(-0.48, 0.0096, 0.48, -0.0096)


def test_held_gain_needs_moving_summing_nodes_and_a_full_scale_pair():
    with pytest.raises(gm.MeasureError, match="did not move"):
        gm.held_gain_figures(0.48, 0.001, -0.48, 0.001)
    with pytest.raises(gm.MeasureError, match="full-scale pair"):
        gm.held_gain_figures(0.05, -0.001, -0.05, 0.001)


def test_ac_without_held_values_fails():
    _, rec = ac_known()
    with pytest.raises(gm.MeasureError, match="hold_id_neg_mv"):
        gm.ac_figures(rec, ac_log().replace("hold_id_neg_mv = 8.544\n", ""))
    with pytest.raises(gm.MeasureError, match="hold_od_pos_mv"):
        gm.ac_figures(rec, ac_log().replace("hold_od_pos_mv = 482.9", "hold_od_pos_mv = nan"))


def test_track_loop_below_one_everywhere_has_no_crossing():
    f = np.logspace(4, 10, 400)
    rec = ac_record(f, single_pole(30, 10e6, f), single_pole(25, 5e6, f), single_pole(0.8, 5e6, f),
                    np.full_like(f, -60.0))
    out = gm.ac_figures(rec, ac_log())
    assert out["cm_track_pm_deg"] == 180.0
    assert out["cm_track_loop_gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert "cm_track_f_unity_mhz" not in out


def test_track_loop_that_rises_above_one_fails():
    f = np.logspace(4, 10, 400)
    t = 0.5 * (1 + 1j * f / 1e6) / (1 + 1j * f / 1e8)  # 0.5 at DC, 50 at high frequency
    with pytest.raises(gm.MeasureError, match="not above 1"):
        gm.margin_or_no_crossing(f, t)


# ------------------------------------------------------------------ test_exit

def exit_record(tdrop=373.3 * NS, disturb=None, test_rise=165 * NS, amp=0.19):
    """The test_exit schedule: holds from 10 + 20k ns (P2 high 10.3-19.7 ns of each period), an input that
    alternates +amp/-amp each cycle (odd cycles positive), held exactly; `disturb` {hold start ns: added volts}
    spoils chosen holds."""
    t = np.arange(0, 445 * NS, 0.02 * NS)
    holds = [(20 * k * NS + 10.3 * NS, 20 * k * NS + 19.7 * NS) for k in range(22)]
    od = np.zeros_like(t)
    for k, (a, b) in enumerate(holds):
        m = (t >= a) & (t <= b)
        od[m] = (amp if k % 2 else -amp) + (disturb or {}).get(20 * k + 10, 0.0)
    cols = {"v(test)": trapezoid(t, [(test_rise, tdrop)], VDD), "v(xth.p2)": trapezoid(t, holds, VDD),
            "v(outp)": VCM + od / 2, "v(outn)": VCM - od / 2}
    return t, cols


def exit_figs(tmp_path, **kw):
    t, cols = exit_record(**kw)
    return gm.test_exit_figures(gm.load("test_exit", write(tmp_path / "test_exit.dat", t, cols)), VDD)


def test_exit_clean_exit_reads_zero_and_the_drop_time(tmp_path):
    f = exit_figs(tmp_path)
    assert f["exit_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["exit_drop_ns"] == pytest.approx(373.3, abs=0.05)


@pytest.mark.parametrize("hold,err", [(390, 0.004), (430, -0.002), (410, 0.0015)])
def test_exit_worst_of_the_three_holds_in_percent_of_full_scale(tmp_path, hold, err):
    f = exit_figs(tmp_path, disturb={hold: err})
    assert f["exit_err_pct"] == pytest.approx(abs(err) / 1.0 * 100, rel=1e-3)


def test_exit_takes_the_larger_of_two_spoiled_holds_in_both_orders(tmp_path):
    a = exit_figs(tmp_path, disturb={390: 0.001, 430: 0.003})["exit_err_pct"]
    b = exit_figs(tmp_path, disturb={390: 0.003, 430: 0.001})["exit_err_pct"]
    assert a == pytest.approx(0.3, rel=1e-3) and b == pytest.approx(0.3, rel=1e-3)


def test_exit_reference_holds_count_too(tmp_path):
    # a spoiled reference (the hold at 170 ns) shows as a difference as well
    assert exit_figs(tmp_path, disturb={170: 0.002})["exit_err_pct"] == pytest.approx(0.2, rel=1e-3)


def test_exit_test_dropped_outside_the_window_fails(tmp_path):
    with pytest.raises(gm.MeasureError, match="TEST must"):
        exit_figs(tmp_path, tdrop=395 * NS)


def test_exit_without_signal_fails(tmp_path):
    with pytest.raises(gm.MeasureError, match="no signal"):
        exit_figs(tmp_path, amp=0.01)


def test_exit_missing_column_fails(tmp_path):
    t, cols = exit_record()
    del cols["v(outn)"]
    with pytest.raises(gm.MeasureError):
        gm.load("test_exit", write(tmp_path / "test_exit.dat", t, cols))


def test_selftest_sample_diff_err_is_the_worst_error_of_the_judged_differences(tmp_path):
    # window, kick and rec carry known sampling errors on CAP (latch A) and CBN (latch B); the cm judgement's
    # sampled differences equal their live ones; the size judgement is left out
    f = gm.selftest_figures(gm.load("selftest", write_selftest(tmp_path)), VDD)
    want = max(abs(v) for (n, _), v in SAMPLE_ERR.items() if n in ("win", "kick", "rec"))
    assert f["sample_diff_err_mv"] == pytest.approx(want * 1e3, rel=1e-3)


def test_selftest_sample_diff_err_sees_an_error_in_both_orders(tmp_path):
    a = gm.selftest_figures(gm.load("selftest", write_selftest(tmp_path, sample_err={("win", "a"): 0.05})), VDD)
    b = gm.selftest_figures(gm.load("selftest", write_selftest(tmp_path, sample_err={("rec", "b"): -0.05})), VDD)
    assert a["sample_diff_err_mv"] == pytest.approx(50, rel=1e-3)
    assert b["sample_diff_err_mv"] == pytest.approx(50, rel=1e-3)


def test_selftest_record_without_reference_columns_leaves_only_sample_diff_err_out(tmp_path):
    t, cols = selftest_record()
    for c in ("v(vthl)", "v(vthh)", "v(vcml)", "v(vcmh)"):
        del cols[c]
    f = gm.selftest_figures(gm.load("selftest", write(tmp_path / "selftest.dat", t, cols)), VDD)
    assert "sample_diff_err_mv" not in f and f["pass_ok"] == 1 and "sample_err_mv" in f


def test_selftest_record_without_a_required_column_fails(tmp_path):
    t, cols = selftest_record()
    del cols["v(xth.xst.cbp)"]
    with pytest.raises(gm.MeasureError):
        gm.load("selftest", write(tmp_path / "selftest.dat", t, cols))
