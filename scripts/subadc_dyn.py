#!/usr/bin/env python3
"""subadc_dyn bench measurement: the residue mode's decisions near Nyquist against the held input.

Post script of benches/subadc_dyn.sp: `python3 scripts/subadc_dyn.py` runs in the project's root, reads
$SIGNOFF_DIR/subadc_dyn.dat and takes the supply from $SIGNOFF_VDD. Any missing, short or garbled input raises
MeasureError and exits non-zero: a figure that cannot be measured is never printed.

Definitions:
  reads      holds 4-35 (32 holds; the first four let VCTRL settle), each read 8.5 ns after P2 rises (50 %):
             the residue r_k = OUTP - OUTN and D_k = DP - DN, each pin a clean logic level or the run fails.
             t_k = the sampling instant, P1E's last fall (50 %) before the hold.
  pins       the differential input at the pins, INP - INN, fitted over the reads' span to A*sin(w t + phi_p) + c_p
             (w = 2 pi 23.4375 MHz, the deck's; the clock's period must be 20 ns): amp_pins_mv = A.
  fit        r_k = a*sin(w t_k) + b*cos(w t_k) - S*D_k + c by linear least squares. The held sine's phasor against
             the pins' gives the signed gain G = +-sqrt(a^2 + b^2)/A (the sign of its real part; a residue in
             quadrature with the pins fails) and held_lag_ps, the time by which the held samples trail P1E's fall
             at the pins (the track's lag plus the switches' own opening instant).
             Assumed: the held sine has the pins' amplitude A; the track's loss near Nyquist (about 0.2 %, printed
             as track_loss_pct_est = 1 - cos(w * held_lag), a single pole's loss for that lag) is neglected; at a
             threshold it is 0.3 mV. The fit's residual rms (fit_rms_mv) is the residue's distortion and noise.
  rebuild    v_k = (r_k + S*D_k - c) / G, the held differential input.
  judgement  D = +1 needs v > +125 mV, D = -1 needs v < -125 mV, D = 0 needs |v| < 125 mV (+-VR/4). A wrong-side
             decision's distance is how far v lies past the threshold it should have respected:
             mdac_dyn_thr_mv = the worst such distance (0 when every decision is on its side), wrong_side = their
             count; min_margin_mv = the smallest distance of a right-side decision from its threshold, and
             closest_thr_mv = the record's closest approach of |v| to 125 mV (how finely the record tests).
  seen       (records that hold the sub-ADC's sampled nodes and its strobe CK) what each comparator decides on,
             referred to the input, read at CK's 10 % rise after P1E falls (before the latches' kickback): the upper
             one's (GUP - GUN) * 125 mV / (GUTP - GUTN), which trips it above +125 mV, and the lower one's
             (GLP - GLN) * 125 mV / (GLTP - GLTN), which trips it below -125 mV. The scaling removes the cells' own
             gain (the sampling TG's charge, alike on input and reference samples): cell_gain_u, cell_gain_l = the
             reference samples' difference over 125 mV. Each comparator, on the reads of its half with |v| <= 250 mV,
             fitted as seen = (1 + gam)*v + e0 + dt*slope (slope the held sine's): seen_trip_u_mv, seen_trip_l_mv =
             its trip point on a still input, seen_dt_u_ps, seen_dt_l_ps = its sampling time against Cs (> 0: later);
             seen_dyn_err_mv = the worst trip-point error at the full-scale sine's slope across a threshold, either
             sign (the offset-free part of M2's +-62.5 mV budget); seen_err_mv = the worst seen - v of the nearer
             comparator over the reads within 62.5 mV of a threshold; seen_min_od_mv = the smallest overdrive the
             nearer comparator saw (what the slowest decision resolved); strobe_after_p1e_ns.
  timing     d_after_p2_ns = the latest DP/DN rise after P2 rises over the reads with D != 0 (negative: before);
             dac_after_p2_ns = the same for the DAC switches' control (DRP, DRN); d_dac_mismatch = reads at which
             DRP/DRN (the D applied) differ from DP/DN (the D reported); vctrl_span_mv = VCTRL's spread over the reads.
Usage: subadc_dyn.py (post script), or subadc_dyn.py FILE VDD to measure a record by hand.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import guash_measure as gm  # noqa: E402
from guash_measure import MeasureError  # noqa: E402

FIN = 50e6 * 15 / 32    # Hz, the deck's sine (15 periods in 32 samples)
T_CLK = 20e-9           # s, the deck's clock period
FIRST = 4               # the first hold read
N_READ = 32             # reads
THR = 0.125             # V, +-VR/4
READ_NS = gm.READ_NS    # 8.5 ns after P2 rises

COLUMNS = {"p2": "v(xth.p2)", "p1e": "v(xth.p1e)", "outp": "v(outp)", "outn": "v(outn)", "inp": "v(inp)",
           "inn": "v(inn)", "vcmi": "v(vcmi)", "vctrl": "v(xth.vctrl)", "dp": "v(dp)", "dn": "v(dn)",
           "drp": "v(xth.xsmp.drp)", "drn": "v(xth.xsmp.drn)"}
# The comparators' sampled nodes and strobe: the seen-input figures are left out where a record lacks them.
CELLS = {"ck": "v(xth.xsadc.ck)", "gup": "v(xth.xsadc.gup)", "gun": "v(xth.xsadc.gun)",
         "gutp": "v(xth.xsadc.gutp)", "gutn": "v(xth.xsadc.gutn)", "glp": "v(xth.xsadc.glp)",
         "gln": "v(xth.xsadc.gln)", "gltp": "v(xth.xsadc.gltp)", "gltn": "v(xth.xsadc.gltn)"}


def load(path):
    cols = dict(COLUMNS)
    if os.path.isfile(path):
        with open(path) as f:
            header = [h.lower() for h in f.readline().split()]
        if all(c in header for c in CELLS.values()):
            cols.update(CELLS)
    raw = gm.read_wrdata(path, list(cols.values()))
    d = {"time": raw["time"]}
    for key, col in cols.items():
        d[key] = raw[col]
    return d


def seen_inputs(d, vdd, p1e_fall, rise):
    """What each comparator decides on, referred to the input: the upper one trips when (GUP - GUN) > (GUTP - GUTN),
    the lower one when (GLN - GLP) > (GLTP - GLTN); each input sample difference scaled by 125 mV over its own
    reference sample difference (the cells gain alike on both), so that the upper one trips when its seen input
    exceeds +125 mV and the lower one when its seen input is below -125 mV. Read at the strobe's start (CK at
    10 %, before the latches' kickback). Returns (upper, lower, strobe time, upper cell gain, lower cell gain)."""
    t = d["time"]
    ck = gm.crossings(t, d["ck"], 0.1 * vdd, "rise")
    ck = ck[(ck > p1e_fall - 0.2e-9) & (ck < rise + 2e-9)]
    if len(ck) == 0:
        raise MeasureError(f"no strobe (CK) after P1E's fall at {p1e_fall * 1e9:.3f} ns")
    ts = float(ck[0])
    x = {k: gm.value_at(t, d[k], ts) for k in CELLS if k != "ck"}
    ru, rl = x["gutp"] - x["gutn"], x["gltp"] - x["gltn"]
    if ru < THR / 4 or rl < THR / 4:
        raise MeasureError(f"the reference samples read {ru * 1e3:.1f} and {rl * 1e3:.1f} mV at the strobe")
    return (x["gup"] - x["gun"]) * THR / ru, (x["glp"] - x["gln"]) * THR / rl, ts, ru / THR, rl / THR


def seen_fit(v, seen, slope, thr):
    """One comparator's seen input against the held one, fitted as seen = (1 + gam)*v + e0 + dt*slope over the reads
    given; returns its trip point on a still input, (thr - e0)/(1 + gam), and its sampling time against Cs,
    dt/(1 + gam) (> 0: later than Cs)."""
    if len(v) < 4:
        raise MeasureError(f"only {len(v)} reads to fit a comparator's seen input")
    m = np.column_stack([v, np.ones_like(v), slope])
    (g1, e0, dt), *_ = np.linalg.lstsq(m, np.asarray(seen) - np.asarray(v), rcond=None)
    return (thr - e0) / (1 + g1), dt / (1 + g1)


def sine_fit(t, v, w):
    """Least squares v = A*sin(w t + phi) + c on a uniform grid over [t0, t1] = t's span; returns A, phi, c."""
    a = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    (s, c_, off), *_ = np.linalg.lstsq(a, v, rcond=None)
    return float(math.hypot(s, c_)), float(math.atan2(c_, s)), float(off)


def residue_fit(tk, r, dcode, w):
    """Least squares r = a*sin(w t) + b*cos(w t) - S*D + c; returns a, b, S, c and the residuals."""
    tk, r, dcode = (np.asarray(x, dtype=float) for x in (tk, r, dcode))
    if len(r) < 8:
        raise MeasureError(f"only {len(r)} residues to fit")
    if len(set(dcode.tolist())) < 2:
        raise MeasureError("the reads span one decision only: the DAC step cannot be fitted")
    m = np.column_stack([np.sin(w * tk), np.cos(w * tk), -dcode, np.ones_like(tk)])
    coef, *_ = np.linalg.lstsq(m, r, rcond=None)
    return (*(float(x) for x in coef), r - m @ coef)


def judge(v, dcode, thr=THR):
    """Each decision against the held input v: returns (worst wrong-side distance, wrong-side count, smallest
    right-side margin, closest approach of |v| to thr), all in V."""
    v = np.asarray(v, dtype=float)
    dcode = np.asarray(dcode, dtype=int)
    if len(v) == 0 or len(v) != len(dcode):
        raise MeasureError("nothing to judge")
    if not set(dcode.tolist()) <= {-1, 0, 1}:
        raise MeasureError(f"decisions outside -1, 0, +1: {sorted(set(dcode.tolist()))}")
    # signed margin: positive when v is on the decision's side, by its distance from the nearer threshold it must respect
    margin = np.where(dcode > 0, v - thr, np.where(dcode < 0, -thr - v, thr - np.abs(v)))
    wrong = margin <= 0
    worst = float(max(0.0, -margin.min()))
    right = margin[~wrong]
    min_margin = float(right.min()) if len(right) else float("nan")
    return worst, int(wrong.sum()), min_margin, float(np.min(np.abs(np.abs(v) - thr)))


def dyn_figures(d, vdd):
    t = d["time"]
    hs = gm.holds(t, d["p2"], vdd)
    if len(hs) < FIRST + N_READ:
        raise MeasureError(f"need {FIRST + N_READ} holds, found {len(hs)}")
    hs = hs[FIRST:FIRST + N_READ]
    period = (hs[-1][0] - hs[0][0]) / (N_READ - 1)
    if abs(period / T_CLK - 1) > 1e-3:
        raise MeasureError(f"the holds come every {period * 1e9:.4g} ns, the deck's clock is {T_CLK * 1e9:g} ns")
    w = 2 * math.pi * FIN
    p1e_falls = gm.crossings(t, d["p1e"], 0.5 * vdd, "fall")
    od = d["outp"] - d["outn"]
    tk, rs, ds, late_d, late_dac, vct, mism, seen, strobe, cgain = [], [], [], [], [], [], 0, [], [], []
    for i, (rise, fall_start, _) in enumerate(hs):
        tr = rise + READ_NS * 1e-9
        if fall_start < tr:
            raise MeasureError(f"read {i} falls after its hold's end")
        before = p1e_falls[(p1e_falls < rise) & (p1e_falls > rise - T_CLK)]
        if len(before) == 0:
            raise MeasureError(f"no P1E fall in the cycle before read {i}")
        dp = gm.logic_level(gm.value_at(t, d["dp"], tr), vdd, f"DP at read {i}")
        dn = gm.logic_level(gm.value_at(t, d["dn"], tr), vdd, f"DN at read {i}")
        if dp and dn:
            raise MeasureError(f"DP and DN both high at read {i}")
        rp = gm.logic_level(gm.value_at(t, d["drp"], tr), vdd, f"DRP at read {i}")
        rn = gm.logic_level(gm.value_at(t, d["drn"], tr), vdd, f"DRN at read {i}")
        mism += (rp - rn) != (dp - dn)
        dc = dp - dn
        if "ck" in d:
            up, lo, ts, gu, gl = seen_inputs(d, vdd, before[-1], rise)
            seen.append((up, lo)); strobe.append(ts - before[-1]); cgain.append((gu, gl))
        tk.append(before[-1]); rs.append(gm.value_at(t, od, tr)); ds.append(dc)
        vct.append(gm.value_at(t, d["vctrl"], tr))
        if dc:
            pin, ctl = (d["dp"], d["drp"]) if dc > 0 else (d["dn"], d["drn"])
            td = gm.rise_after(t, pin, 0.5 * vdd, before[-1] - 0.5e-9, tr)
            if td is None:
                raise MeasureError(f"read {i}: D = {dc} is read but its pin did not rise in this cycle")
            late_d.append(td - rise)
            tc = gm.rise_after(t, ctl, 0.5 * vdd, before[-1] - 0.5e-9, tr)
            if tc is not None:  # (a DAC control that never rose is counted in d_dac_mismatch)
                late_dac.append(tc - rise)
    # the pins' sine over the reads' span, on a uniform 10 ps grid (the simulator's steps crowd at the edges)
    grid = np.arange(tk[0] - T_CLK, tk[-1], 10e-12)
    vin = np.interp(grid, t, d["inp"] - d["inn"])
    amp, phi_p, _ = sine_fit(grid, vin, w)
    if not 0.05 < amp < 1.0:
        raise MeasureError(f"the pins' sine has amplitude {amp:.4g} V: not the deck's full scale")
    a, b, step, off, res = residue_fit(tk, rs, ds, w)
    # phasors: r's sine part a*sin + b*cos = R*sin(w t + phi_r); held = G * pins delayed by the lag
    h = math.hypot(a, b) / amp * complex(math.cos(math.atan2(b, a) - phi_p), math.sin(math.atan2(b, a) - phi_p))
    if abs(h.real) < abs(h.imag):
        raise MeasureError(f"the residue's sine is in quadrature with the pins' (phase {math.degrees(math.atan2(h.imag, h.real)):.0f} deg)")
    sign = 1.0 if h.real > 0 else -1.0
    g = sign * abs(h)
    lag = -math.atan2((sign * h).imag, (sign * h).real) / w
    v = (np.asarray(rs) + step * np.asarray(ds) - off) / g
    worst, nwrong, min_margin, closest = judge(v, ds)
    figs = {
        "mdac_dyn_thr_mv": worst * 1e3,
        "wrong_side": nwrong,
        "min_margin_mv": min_margin * 1e3,
        "closest_thr_mv": closest * 1e3,
        "fit_rms_mv": float(np.sqrt(np.mean(res ** 2))) * 1e3,
        "fit_max_mv": float(np.max(np.abs(res))) * 1e3,
        "gain": g,
        "dac_step_mv": step * 1e3,
        "dac_ratio": step / (g * gm.VR / 2),
        "offset_mv": off * 1e3,
        "amp_pins_mv": amp * 1e3,
        "held_lag_ps": lag * 1e12,
        "track_loss_pct_est": (1 - math.cos(w * lag)) * 100,
        "n_dp": int(sum(x > 0 for x in ds)),
        "n_dn": int(sum(x < 0 for x in ds)),
        "d_dac_mismatch": mism,
        "vctrl_span_mv": (max(vct) - min(vct)) * 1e3,
    }
    if seen:
        # each comparator on its own half of the reads within 2 thresholds of 0 (e.g. the upper one on 0..+250 mV)
        tk_a = np.asarray(tk)
        slope = w * (a * np.cos(w * tk_a) - b * np.sin(w * tk_a)) / g
        s_thr = w * math.sqrt(max(amp ** 2 - THR ** 2, 0.0))  # the sine's slope at a threshold
        near = np.abs(np.abs(v) - THR) < THR / 2
        rel = np.array([up if vk >= 0 else lo for (up, lo), vk in zip(seen, v)])
        dyn = []
        for name, col, side in (("u", 0, 1), ("l", 1, -1)):
            sel = (side * v >= 0) & (np.abs(v) <= 2 * THR)
            trip, dt = seen_fit(v[sel], np.array([x[col] for x in seen])[sel], slope[sel], side * THR)
            figs[f"seen_trip_{name}_mv"] = trip * 1e3
            figs[f"seen_dt_{name}_ps"] = dt * 1e12
            figs[f"cell_gain_{name}"] = float(np.mean([x[col] for x in cgain]))
            dyn += [abs(trip - dt * sg * s_thr - side * THR) for sg in (1, -1)]
        # the trip points moved by the sampling time at full scale's slope across a threshold (M2's budget item)
        figs["seen_dyn_err_mv"] = max(dyn) * 1e3
        if near.any():
            e = (rel - v)[near]
            figs["seen_err_mv"] = float(e[np.argmax(np.abs(e))]) * 1e3
        # the smallest overdrive the nearer comparator saw (what its slowest decision had to resolve)
        figs["seen_min_od_mv"] = float(np.min(np.abs(np.abs(rel) - THR))) * 1e3
        figs["strobe_after_p1e_ns"] = max(strobe) * 1e9
    if late_d:
        figs["d_after_p2_ns"] = max(late_d) * 1e9
    if late_dac:
        figs["dac_after_p2_ns"] = max(late_dac) * 1e9
    return figs, {"t": np.asarray(tk), "v": v, "d": np.asarray(ds), "r": np.asarray(rs), "res": res}


def main(argv):
    try:
        if len(argv) == 3:
            path, vdd = argv[1], float(argv[2])
        elif len(argv) == 1:
            vdd = float(os.environ["SIGNOFF_VDD"])
            path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "subadc_dyn.dat")
        else:
            print(f"usage: {argv[0]} [FILE VDD]", file=sys.stderr)
            return 2
        figs, reads = dyn_figures(load(path), vdd)
    except (MeasureError, KeyError, ValueError) as e:
        print(f"subadc_dyn: {e}", file=sys.stderr)
        return 1
    for k, (tt, vv, dd, rr) in enumerate(zip(reads["t"], reads["v"], reads["d"], reads["r"])):
        print(f"# read {k:2d}  t {tt * 1e9:8.3f} ns  v {vv * 1e3:+8.2f} mV  D {dd:+d}  r {rr * 1e3:+8.2f} mV",
              file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
