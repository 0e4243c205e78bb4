#!/usr/bin/env python3
"""GUASH bench measurements: read what a deck wrote (ngspice wrdata), print `name = value` figures.

Used as a bench's `post` script: `python3 scripts/guash_measure.py BENCH` runs in the project's root after
each run of the deck, reads $SIGNOFF_DIR/BENCH.dat and takes the supply from $SIGNOFF_VDD.
Every function raises MeasureError on a missing, short or garbled input; main() then exits non-zero,
so a figure that cannot be measured is never printed as a pass.

Definitions (the datasheet's):
  tran      held output OUTP-OUTN read 8.5 ns after P2 rises (50 %) in the last two regular holds (one of each
            polarity); each polarity's final value is the same hold stretched, read 60 ns after P2 rises.
            settle_err_pct = worst |read - final| / |final|; gain = final / sampled input, signed;
            gain_err_pct = worst |1 - gain|; power_mw = supply power over 10 regular cycles; power_core_mw,
            power_clk_mw = the core's and the clock generator's share from its own zero-volt
            source over the same cycles (they must add up to power_mw within 1 %; the sampler, sub-ADC, self-test
            and sequencer in uW: power_smp_uw, power_adc_uw, power_st_uw, power_seq_uw); stack_ua = the core's mean
            supply current (the amplifier's stack; the CMFB draws only well leakage from VDD).
  tran_mdac the residue-amplifier mode (MODE high): at each regular hold from the fifth on, the sampled input v
            (the bench's source difference ahead of its 50 ohm, at P1E's last fall before the hold: the pins
            themselves carry the sampling switches' kicks at that instant), the residue r = OUTP - OUTN read 8.5 ns after P2 rises, and
            the D that the pins report there (DP - DN, each a clean logic level or the figure fails). G, the DAC
            step S and an offset c are fitted by least squares to r = G*v - S*D + c; inl_pct = the worst |r - fit|
            in % of the residue's 1.0 V differential full scale; gain = G; dac_ratio = S / (G*VR/2), VR = 0.5 V;
            settle_err_pct = worst |read - final| / |final| of the two stretched holds' inputs (each final read 60 ns
            after P2 rises, each read at the last regular hold that sampled the same input); ocm_err_mv = the held
            common mode less VCMI with the largest magnitude over the reads; d_mismatch = how many reads' D differ
            from the ideal decision at +-VR/4 (a design figure: near a threshold the comparators' offset may flip
            it); d_after_p2_ns = the latest DP or DN rise after P2 rises (negative: before), dac_after_p2_ns = the
            latest rise of the DAC switches' control (DRP, DRN), over the holds with D != 0; power as tran.
  startup   VCTRL at each hold's end (P2 falling), cycles counted from the end of the supply ramp. The final
            value is the mean of cycles 100-119 and must agree with cycles 80-99 within 0.1 %; settle_cycles
            is the first cycle after which VCTRL never leaves +-1 % of it. Then the circuit must be alive:
            two held samples of known, opposite inputs give a signed gain within 6 % of +1 and an output
            common mode within 30 mV of VCMI.
  selftest  CKD rising edges from TEST rising to DONE rising; pass_ok = PASS high and FAIL low 1 ns after DONE;
            vctrl_drift_pct = VCTRL's spread (max - min) over the last six hold ends (CKD falling) before TEST,
            i.e. over five cycles, relative to the last one: the self-test starts from a settled loop.
            The five judgements (design review O2, L3), in the sequencer's order window, cm, size, kick, rec:
            each is the hold in which STRBEN rises; its sample is P2E's fall in that hold and its strobe the next
            rise of the latches' clock CKS. NAME_a_mv, NAME_b_mv = each latch's input difference (INP - INN) at
            the strobe (positive = Q high); latch_resolve_ns = the slowest decision, CKS 50 % to |OXP - OXN| >
            VDD/2 (the StrongARM's precharged outputs) over the ten decisions; sample_err_mv = worst |CAP or CBN just before the strobe - its source
            8.5 ns into the hold| (VCTRL or OUTP; the cm hold's sources are bench references and are not read);
            sample_diff_err_mv = the same for each latch's input difference against its sources' difference
            (window, cm, kick, rec: what the latch decides on);
            held_step_mv = (OUTP - OUTN) at the size sample less that at the cm sample (the same held state
            without the step), step_vs_nominal_pct = its signed departure from 2*Ct*VDD/Cs;
            step_edge_after_p1e_ps = the earlier of DA's rise and DB's fall less P1E's fall before the size hold's
            P2 rise (negative for a step ahead of the bottom plates' opening);
            kick_vctrl_mv, rec_vctrl_mv = VCTRL at the kick and rec samples; size_low_edge_pct and
            size_high_edge_pct = the size window's edges as the latches saw them, in % of 2*Ct*VDD/Cs: the held
            difference at the size sample less size_a_mv, or plus size_b_mv.
  offset    held OUTP-OUTN with the input at VCMI, divided by the nominal gain of 1, in mV.
  test_exit held OUTP-OUTN 8.5 ns into the holds starting at 390, 410 and 430 ns, after TEST fell at tdrop,
            against the holds of the same inputs at 150, 170 and 190 ns, before TEST acted (a run without TEST);
            exit_err_pct = the worst |difference| in % of the 1 V differential full scale.
  ac        loop gain T from Middlebrook's double injection at the amplifier's outputs (both sides together,
            differential or common mode): Tv = -(Vu + 1)/Vu, Ti = -Ix/(Ix + 1), T = (Tv*Ti - 1)/(Tv + Ti + 2),
            where Vu is the load-side voltage with a unit voltage injected and Ix the probe current with a unit
            current injected. Phase margin = 180 + (phase of T at |T| = 1 - phase at the lowest frequency), less 180
            where T is negative at the lowest frequency (positive feedback reads 0 or less). gain_db is the amplifier's own
            differential gain (OUTP-OUTN)/(AIN-AIP) at the lowest frequency. The deck's operating point must
            agree with its transient within 2 mV (op_err_mv in the run's log).
            cm_track_pm_deg: the same for the track-phase common-mode loop, broken between VCTRL (the CMFB's
            state node, driving side) and VCTRLG (the VCR gates, load side), at an op taken at the end of a
            stretched track (op_track_err_mv within 2 mV of the transient). Where that loop's gain stays
            below 1 over the whole band it has no crossover and its margin reads 180 (no unity frequency).
            a0_fs_db: the amplifier's held large-signal gain -(delta (OUTP-OUTN)) / (delta (AIN-AIP)) between a
            held +FS and a held -FS sample (+-0.25 V a side) of the deck's transient (the values printed in the
            log as hold_od_pos_mv, hold_id_pos_mv, ...), i.e. A0 averaged over the swing; a0_check_db =
            |gain_db - a0_fs_db| (design review O3). a0_fs_db is also the architecture's A0 averaged over the
            swing (>= 30 dB).
"""
import re
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure (missing, short, garbled or inconsistent)."""


# ---------------------------------------------------------------- reading

def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for 'time' and each of `names` (matched case-insensitively against the header).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()[:60]}")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    lower = [h.lower() for h in header]
    out = {"time": data[:, 0]}
    if np.any(np.diff(out["time"]) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path}: no column {name} (have {', '.join(header)})")
        out[name] = data[:, lower.index(name.lower())]
    return out


# ---------------------------------------------------------------- waveform helpers

def crossings(t, v, level, direction):
    """Times at which v crosses `level` going 'rise' or 'fall' (linear interpolation)."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = v > level
    if direction == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(t, v, tq):
    """v at time tq (linear interpolation); tq must lie inside the record."""
    if tq < t[0] or tq > t[-1]:
        raise MeasureError(f"time {tq:.4g} s lies outside the record ({t[0]:.4g} .. {t[-1]:.4g} s)")
    return float(np.interp(tq, t, v))


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on the simulator's own points)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the record")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vals = np.interp(grid, t, v)
    return float(np.sum((vals[1:] + vals[:-1]) * np.diff(grid)) / 2 / (t1 - t0))


def holds(t, p2, vdd):
    """The holds as (rise, fall_start, fall) times of P2: 50 % crossings, and where its fall starts (90 %)."""
    rises = crossings(t, p2, 0.5 * vdd, "rise")
    falls = crossings(t, p2, 0.5 * vdd, "fall")
    starts = crossings(t, p2, 0.9 * vdd, "fall")
    out = []
    for r in rises:
        f = falls[falls > r]
        s = starts[starts > r]
        if len(f) == 0 or len(s) == 0:
            break
        out.append((r, s[0], f[0]))
    return out


# ---------------------------------------------------------------- tran

READ_NS = 8.5
FINAL_NS = 60.0


BLOCKS = ("core", "clk", "smp", "adc", "st", "seq")
SPLIT_AGREE = 0.01


def power_split(t, d, vdd, t0, t1):
    """Supply power over [t0, t1] in mW, total and by block. ngspice's source current flows from + to - through
    the source: the supply VDD (vdd to 0) reads negative while it delivers, each block's zero-volt source (vdd
    to the block's VDD) positive while its block draws. The blocks must add up to the total within
    SPLIT_AGREE."""
    total = -mean_over(t, d["idd"], t0, t1) * vdd * 1e3
    parts = {b: mean_over(t, d["i_" + b], t0, t1) * vdd * 1e3 for b in BLOCKS}
    if not total > 0:
        raise MeasureError(f"supply power {total:.4g} mW is not positive")
    if abs(sum(parts.values()) - total) > SPLIT_AGREE * total:
        raise MeasureError(f"the blocks' power adds up to {sum(parts.values()):.4g} mW, the supply's is {total:.4g} mW")
    out = {"power_mw": total}
    for b, v in parts.items():
        # the small blocks in uW, so that their figures keep their size in the table
        out.update({f"power_{b}_mw": v} if b in ("core", "clk") else {f"power_{b}_uw": v * 1e3})
    out["stack_ua"] = parts["core"] / vdd * 1e3
    return out


def tran_figures(d, vdd):
    """Figures of the tran bench from its record d (time, p2, p1e, outp, outn, inp, inn, vcmi, vctrl, idd, vp, vn,
    and each block's supply current i_core, i_clk, i_smp, i_st, i_seq)."""
    t = d["time"]
    hs = holds(t, d["p2"], vdd)
    durations = [f - r for r, _, f in hs]
    stretched = [i for i, dur in enumerate(durations) if dur > (FINAL_NS + 2) * 1e-9]
    if len(stretched) < 2:
        raise MeasureError(f"need two stretched holds (> {FINAL_NS + 2:g} ns), found {len(stretched)}")
    c, dd = stretched[0], stretched[1]
    if dd != c + 1 or c < 11:
        raise MeasureError("the stretched holds must follow at least 11 regular holds, back to back")
    a, b = c - 2, c - 1
    for i in (a, b):
        if durations[i] > 20e-9:
            raise MeasureError(f"hold {i} should be a regular one")
    p1e_falls = crossings(t, d["p1e"], 0.5 * vdd, "fall")
    od = d["outp"] - d["outn"]
    vin = d["inp"] - d["inn"]

    def sampled_input(i):
        before = p1e_falls[p1e_falls < hs[i][0]]
        if len(before) == 0:
            raise MeasureError(f"no P1E fall before hold {i}")
        return value_at(t, vin, before[-1])

    vin_a, vin_b, vin_c, vin_d = (sampled_input(i) for i in (a, b, c, dd))
    for x in (vin_a, vin_b, vin_c, vin_d):
        if abs(x) < 0.1:
            raise MeasureError(f"sampled input {x:.4f} V is not a full-scale step")
    if not (math.copysign(1, vin_a) == math.copysign(1, vin_c) != math.copysign(1, vin_b) == math.copysign(1, vin_d)):
        raise MeasureError("the read holds and the stretched holds must sample the same two opposite inputs")
    read_a = value_at(t, od, hs[a][0] + READ_NS * 1e-9)
    read_b = value_at(t, od, hs[b][0] + READ_NS * 1e-9)
    fin_c = value_at(t, od, hs[c][0] + FINAL_NS * 1e-9)
    fin_d = value_at(t, od, hs[dd][0] + FINAL_NS * 1e-9)
    if hs[c][1] < hs[c][0] + FINAL_NS * 1e-9 or hs[dd][1] < hs[dd][0] + FINAL_NS * 1e-9:
        raise MeasureError("a stretched hold ends before its final read")
    if fin_c == 0 or fin_d == 0:
        raise MeasureError("a final value is zero")
    settle = max(abs(read_a - fin_c) / abs(fin_c), abs(read_b - fin_d) / abs(fin_d)) * 100
    g_pos, g_neg = fin_c / vin_c, fin_d / vin_d
    if a < 9:
        raise MeasureError("need ten regular cycles for the power")
    power = power_split(t, d, vdd, hs[a - 9][0], hs[b][0])
    ocm = [value_at(t, (d["outp"] + d["outn"]) / 2 - d["vcmi"], hs[i][0] + READ_NS * 1e-9) for i in (a, b)]
    t_read = hs[a][0] + READ_NS * 1e-9
    slope = np.abs(np.gradient(od, t))
    early = (t > hs[a][0]) & (t < hs[a][0] + 3e-9)
    return {
        "settle_err_pct": settle,
        "gain_err_pct": max(abs(1 - g_pos), abs(1 - g_neg)) * 100,
        "gain": (g_pos + g_neg) / 2,
        "gain_pos": g_pos,
        "gain_neg": g_neg,
        "read_margin_ns": min(hs[i][1] - hs[i][0] - READ_NS * 1e-9 for i in (a, b)) * 1e9,
        "p2_width_ns": min(hs[i][2] - hs[i][0] for i in (a, b)) * 1e9,
        "ocm_err_mv": max(ocm, key=abs) * 1e3,
        "vctrl_mv": value_at(t, d["vctrl"], t_read) * 1e3,
        "vcr_p_drop_mv": (vdd - value_at(t, d["vp"], t_read)) * 1e3,
        "vcr_n_drop_mv": value_at(t, d["vn"], t_read) * 1e3,
        "slew_v_per_ns": float(np.max(slope[early])) * 1e-9 if np.any(early) else float("nan"),
        **power,
    }


# ---------------------------------------------------------------- tran_mdac

VR = 0.5           # V, the DAC's differential reference VRP - VRN (bench)
MDAC_FS = 1.0      # V, the residue's differential full scale (+-VR)
MDAC_FIRST = 4     # the first regular hold read (the ones before let VCTRL settle from its start value)


def logic_level(v, vdd, what):
    """0 or 1 for a clean logic level (within 10 % of a rail); anything else cannot be a decision."""
    if v < 0.1 * vdd:
        return 0
    if v > 0.9 * vdd:
        return 1
    raise MeasureError(f"{what} reads {v:.3f} V, not a logic level")


def mdac_fit(v, dcode, r):
    """Least-squares fit of r = G*v - S*D + c; returns G, S, c and the residuals."""
    v, dcode, r = (np.asarray(x, dtype=float) for x in (v, dcode, r))
    if len(r) < 5:
        raise MeasureError(f"only {len(r)} residues to fit")
    if len(set(dcode.tolist())) < 2:
        raise MeasureError("the residues span one decision only: the DAC step cannot be fitted")
    a = np.column_stack([v, -dcode, np.ones_like(v)])
    (g, step, c), *_ = np.linalg.lstsq(a, r, rcond=None)
    return float(g), float(step), float(c), r - a @ np.array([g, step, c])


def rise_after(t, v, level, t0, t1):
    """The first rise of v through `level` in (t0, t1), or None."""
    x = crossings(t, v, level, "rise")
    x = x[(x > t0) & (x < t1)]
    return float(x[0]) if len(x) else None


def mdac_figures(d, vdd):
    """Figures of the tran_mdac bench from its record d (tran's columns and dp, dn, drp, drn)."""
    t = d["time"]
    hs = holds(t, d["p2"], vdd)
    durations = [f - r for r, _, f in hs]
    stretched = [i for i, dur in enumerate(durations) if dur > (FINAL_NS + 2) * 1e-9]
    if len(stretched) != 2 or stretched[1] != stretched[0] + 1:
        raise MeasureError(f"need two stretched holds back to back, found {len(stretched)}")
    c = stretched[0]
    regular = list(range(MDAC_FIRST, c))
    if len(regular) < 10:
        raise MeasureError(f"need at least ten regular holds to read, found {len(regular)}")
    p1e_falls = crossings(t, d["p1e"], 0.5 * vdd, "fall")
    od = d["outp"] - d["outn"]
    vin = d["ip_s"] - d["in_s"]   # the bench's signal, ahead of its 50 ohm: the pins carry the samplers' kicks
    ocm = (d["outp"] + d["outn"]) / 2 - d["vcmi"]

    def sampled_input(i):
        before = p1e_falls[p1e_falls < hs[i][0]]
        if len(before) == 0:
            raise MeasureError(f"no P1E fall before hold {i}")
        return value_at(t, vin, before[-1])

    vs, ds, rs, cms, late_d, late_dac, mism = [], [], [], [], [], [], 0
    for i in regular:
        tr = hs[i][0] + READ_NS * 1e-9
        if hs[i][1] < tr:
            raise MeasureError(f"hold {i} ends before its read")
        v = sampled_input(i)
        dp = logic_level(value_at(t, d["dp"], tr), vdd, f"DP at hold {i}")
        dn = logic_level(value_at(t, d["dn"], tr), vdd, f"DN at hold {i}")
        if dp and dn:
            raise MeasureError(f"DP and DN both high at hold {i}")
        dc = dp - dn
        ideal = 1 if v > VR / 4 else (-1 if v < -VR / 4 else 0)
        mism += dc != ideal
        vs.append(v); ds.append(dc); rs.append(value_at(t, od, tr)); cms.append(value_at(t, ocm, tr))
        if dc:
            pin = d["dp"] if dc > 0 else d["dn"]
            ctl = d["drp"] if dc > 0 else d["drn"]
            before = p1e_falls[p1e_falls < hs[i][0]][-1]
            td = rise_after(t, pin, 0.5 * vdd, before - 0.5e-9, tr)
            tc = rise_after(t, ctl, 0.5 * vdd, before - 0.5e-9, tr)
            if td is None or tc is None:
                raise MeasureError(f"hold {i}: D = {dc} is read but its pin or DAC control never rose")
            late_d.append(td - hs[i][0]); late_dac.append(tc - hs[i][0])
    g, step, off, res = mdac_fit(vs, ds, rs)
    if g == 0:
        raise MeasureError("fitted gain is zero")
    # settling: each stretched hold's input against the last regular read of the same input
    settle = []
    for j in (c, c + 1):
        vj = sampled_input(j)
        fin = value_at(t, od, hs[j][0] + FINAL_NS * 1e-9)
        if hs[j][1] < hs[j][0] + FINAL_NS * 1e-9:
            raise MeasureError("a stretched hold ends before its final read")
        same = [k for k, i in enumerate(regular) if abs(vs[k] - vj) < 1e-3]
        if not same or fin == 0:
            raise MeasureError(f"no regular read of the stretched hold's input {vj:.4f} V")
        settle.append(abs(rs[same[-1]] - fin) / abs(fin) * 100)
    a = regular[-10]
    power = power_split(t, d, vdd, hs[a][0], hs[regular[-1]][0])
    return {
        "inl_pct": float(np.max(np.abs(res))) / MDAC_FS * 100,
        "gain": g,
        "dac_ratio": step / (g * VR / 2),
        "dac_step_mv": step * 1e3,
        "offset_mv": off * 1e3,
        "settle_err_pct": max(settle),
        "ocm_err_mv": max(cms, key=abs) * 1e3,
        "d_mismatch": mism,
        "d_after_p2_ns": max(late_d) * 1e9,
        "dac_after_p2_ns": max(late_dac) * 1e9,
        "vctrl_mv": value_at(t, d["vctrl"], hs[regular[-1]][0] + READ_NS * 1e-9) * 1e3,
        **power,
    }


# ---------------------------------------------------------------- startup

def settle_cycles(v, final_from=100, final_to=120, check_from=80, band=0.01, agree=0.001):
    """First cycle after which v (one value per cycle, cycle 0 first) never leaves +-band of its final value.

    The final value is the mean of cycles final_from..final_to-1 and must agree with the mean of
    check_from..final_from-1 within `agree` (relative): a trace cut short or still drifting fails.
    """
    v = np.asarray(v, dtype=float)
    if len(v) < final_to:
        raise MeasureError(f"trace has {len(v)} cycles, needs {final_to}")
    final = float(np.mean(v[final_from:final_to]))
    early = float(np.mean(v[check_from:final_from]))
    if final == 0 or abs(final - early) > agree * abs(final):
        raise MeasureError(f"not settled: mean of cycles {check_from}-{final_from - 1} is {early:.6g}, "
                           f"of {final_from}-{final_to - 1} is {final:.6g}")
    outside = np.nonzero(np.abs(v[:final_to] - final) > band * abs(final))[0]
    return (int(outside[-1]) + 1 if len(outside) else 0), final


def alive_figures(read_pos, read_neg, vin_pos, vin_neg, ocm_pos, ocm_neg):
    """Gain and common mode of two held samples of opposite known inputs after start-up (issue: dead state)."""
    if vin_pos <= 0.1 or vin_neg >= -0.1:
        raise MeasureError("the alive check needs one clearly positive and one clearly negative input")
    g = ((read_pos / vin_pos) + (read_neg / vin_neg)) / 2
    return {"alive_gain": g, "alive_gain_err_pct": abs(1 - g) * 100,
            "alive_ocm_mv": max((ocm_pos, ocm_neg), key=abs) * 1e3}


def startup_figures(d, vdd, ramp_end):
    t = d["time"]
    hs = holds(t, d["p2"], vdd)
    ends = [f for _, _, f in hs if f > ramp_end]
    if len(ends) < 123:
        raise MeasureError(f"only {len(ends)} holds after the ramp, need 123")
    v = [value_at(t, d["vctrl"], te - 0.05e-9) for te in ends[:120]]
    n, final = settle_cycles(v)
    # Holds 121 and 122 (after cycle 120) hold a known input of each polarity; read 8.5 ns after P2 rises.
    rises = [r for r, _, f in hs if f > ramp_end]
    od = d["outp"] - d["outn"]
    ocm = (d["outp"] + d["outn"]) / 2 - d["vcmi"]
    vin = d["inp"] - d["inn"]
    p1e_falls = crossings(t, d["p1e"], 0.5 * vdd, "fall")
    reads = []
    for i in (121, 122):
        before = p1e_falls[p1e_falls < rises[i]]
        tr = rises[i] + READ_NS * 1e-9
        reads.append((value_at(t, od, tr), value_at(t, vin, before[-1]), value_at(t, ocm, tr)))
    pos = max(reads, key=lambda r: r[1])
    neg = min(reads, key=lambda r: r[1])
    out = {"settle_cycles": n, "vctrl_final_mv": final * 1e3}
    out.update(alive_figures(pos[0], neg[0], pos[1], neg[1], pos[2], neg[2]))
    return out


# ---------------------------------------------------------------- selftest

DRIFT_HOLDS = 6


def vctrl_drift_pct(t, ckd, vctrl, vdd, t_test):
    """VCTRL's spread over the last DRIFT_HOLDS hold ends before t_test, relative to the last, in %. Hold ends
    are CKD's falls that follow a rise (CKD is the buffered P2), read 50 ps before the fall."""
    ends = [f for _, _, f in holds(t, ckd, vdd) if f < t_test]
    if len(ends) < DRIFT_HOLDS:
        raise MeasureError(f"only {len(ends)} hold ends before TEST, need {DRIFT_HOLDS}")
    v = np.array([value_at(t, vctrl, te - 0.05e-9) for te in ends[-DRIFT_HOLDS:]])
    if v[-1] <= 0:
        raise MeasureError(f"VCTRL reads {v[-1]:.4g} V before TEST")
    return float((v.max() - v.min()) / v[-1] * 100)


def selftest_figures(d, vdd):
    t = d["time"]
    test_rise = crossings(t, d["test"], 0.5 * vdd, "rise")
    if len(test_rise) != 1:
        raise MeasureError(f"TEST must rise once, rose {len(test_rise)} times")
    # A circuit whose VCTRL sits at or below 0 V (a coverage case) has no relative drift: the figure is left out,
    # and the row that reads it then fails for want of it.
    try:
        drift = vctrl_drift_pct(t, d["ckd"], d["vctrl"], vdd, test_rise[0])
    except MeasureError as e:
        if "VCTRL reads" not in str(e):
            raise
        print(f"guash_measure selftest: {e}: vctrl_drift_pct not printed", file=sys.stderr)
        drift = None
    done_rise = crossings(t, d["done"], 0.5 * vdd, "rise")
    done_rise = done_rise[done_rise > test_rise[0]]
    ckd = crossings(t, d["ckd"], 0.5 * vdd, "rise")
    out = {"vctrl_mv": value_at(t, d["vctrl"], test_rise[0]) * 1e3}
    if drift is not None:
        out["vctrl_drift_pct"] = drift
    if len(done_rise) == 0:
        out.update({"done_cycles": float(np.sum(ckd > test_rise[0])) + 1, "pass_ok": 0})
        out["done_seen"] = 0
        return out
    td = done_rise[0]
    # A broken circuit may end its sequence early; the flags are still judged, the judgement figures not.
    try:
        out.update(judgement_figures(d, vdd, test_rise[0]))
    except MeasureError as e:
        if not str(e).startswith("strobe count"):
            raise
        print(f"guash_measure selftest: {e}: judgement figures not printed", file=sys.stderr)
    out["done_cycles"] = int(np.sum((ckd > test_rise[0]) & (ckd <= td)))
    tq = td + 1e-9
    ok = value_at(t, d["pass"], tq) > 0.5 * vdd and value_at(t, d["fail"], tq) < 0.5 * vdd
    out["pass_ok"] = 1 if ok else 0
    out["done_seen"] = 1
    return out


# The test step's nominal held size 2*Ct*VDD/Cs from the MIM model that the benches simulate (the kit's
# combined/continuous models_capacitors.spice: 2.0 fF/um2 * (W + 0.15)(L + 0.15) at the nominal capacitor
# corner, sw_cap_mim_ca and sw_cap_mim_dw): Ct one 5.3 x 5.3 um unit (59.41 fF), Cs four 8 x 8 um units
# (531.38 fF). (It read 0.19 fF per um of edge before, the separate model under libs.ref that the benches do not
# include: 0.4 % more.)
MIM_DW_UM = 0.15
CT_FF = 2.0 * (5.3 + MIM_DW_UM) ** 2
CS_FF = 4 * 2.0 * (8 + MIM_DW_UM) ** 2
STEP_NOMINAL = 2 * CT_FF / CS_FF
JUDGEMENTS = ("win", "cm", "size", "kick", "rec")


def last_before(times, tq):
    x = times[times < tq]
    if len(x) == 0:
        raise MeasureError(f"no edge before {tq:.4g} s")
    return float(x[-1])


def first_after(times, tq):
    x = times[times > tq]
    if len(x) == 0:
        raise MeasureError(f"no edge after {tq:.4g} s")
    return float(x[0])


def resolve_time(t, q, qb, t_strobe, t_end, vdd):
    """Time from t_strobe until |Q - QB| first exceeds VDD/2, or t_end - t_strobe if it never does. Q, QB are the
    StrongARM's own outputs, both precharged high (the SR latch after them holds the last decision)."""
    m = (t >= t_strobe) & (t <= t_end)
    tt, dq = t[m], np.abs(q[m] - qb[m])
    if len(dq) == 0 or dq[0] > 0.5 * vdd:
        # outputs apart already at the strobe (not precharged): no decision time, rather than a zero
        raise MeasureError(f"latch outputs not precharged at the strobe {t_strobe:.4g} s")
    hit = np.nonzero(dq > 0.5 * vdd)[0]
    return float((tt[hit[0]] if len(hit) else t_end) - t_strobe)


def sample_diff_err(d, strb, p2r, p2ef, cksr):
    """Worst |latch input difference just before the strobe - the same difference of its live sources 8.5 ns into
    the hold| over the window, cm, kick and rec judgements (the size judgement's offsets have no live source):
    what the sampling does to what each latch decides on, in V."""
    t = d["time"]
    worst = 0.0
    for name, ts in zip(JUDGEMENTS, strb):
        if name == "size":
            continue
        t_hold = last_before(p2r, ts)
        tb = first_after(cksr, first_after(p2ef, ts)) - 20e-12
        live = t_hold + READ_NS * 1e-9
        if name == "cm":
            la = value_at(t, d["vcmh"], live) - value_at(t, d["outp"], live)
            lb = value_at(t, d["outn"], live) - value_at(t, d["vcml"], live)
        else:
            vc = value_at(t, d["vctrl"], live)
            la = vc - value_at(t, d["vthl"], live)
            lb = value_at(t, d["vthh"], live) - vc
        sa = value_at(t, d["cap"], tb) - value_at(t, d["can"], tb)
        sb = value_at(t, d["cbp"], tb) - value_at(t, d["cbn"], tb)
        worst = max(worst, abs(sa - la), abs(sb - lb))
    return worst


def judgement_figures(d, vdd, t_test):
    t = d["time"]
    strb = crossings(t, d["strben"], 0.5 * vdd, "rise")
    strb = strb[strb > t_test]
    if len(strb) != len(JUDGEMENTS):
        raise MeasureError(f"strobe count: {len(strb)} strobe holds after TEST, the sequence has {len(JUDGEMENTS)}")
    p2r = crossings(t, d["p2"], 0.5 * vdd, "rise")
    p2ef = crossings(t, d["p2e"], 0.5 * vdd, "fall")
    cksr = crossings(t, d["cks"], 0.5 * vdd, "rise")
    cksf = crossings(t, d["cks"], 0.5 * vdd, "fall")
    out, samp, worst_res, worst_samp = {}, {}, 0.0, 0.0
    for name, ts in zip(JUDGEMENTS, strb):
        t_hold = last_before(p2r, ts)
        t_samp = first_after(p2ef, ts)
        t_str = first_after(cksr, t_samp)
        t_end = first_after(cksf, t_str)
        samp[name] = t_samp
        tb = t_str - 20e-12
        out[f"{name}_a_mv"] = (value_at(t, d["cap"], tb) - value_at(t, d["can"], tb)) * 1e3
        out[f"{name}_b_mv"] = (value_at(t, d["cbp"], tb) - value_at(t, d["cbn"], tb)) * 1e3
        for q, qb in (("oxpa", "oxna"), ("oxpb", "oxnb")):
            worst_res = max(worst_res, resolve_time(t, d[q], d[qb], t_str, t_end, vdd))
        live = t_hold + READ_NS * 1e-9
        src = {"win": "vctrl", "size": "outp", "kick": "vctrl", "rec": "vctrl"}.get(name)
        if src:
            for capn in ("cap", "cbn"):
                err = abs(value_at(t, d[capn], tb) - value_at(t, d[src], live))
                worst_samp = max(worst_samp, err)
    out["latch_resolve_ns"] = worst_res * 1e9
    out["sample_err_mv"] = worst_samp * 1e3
    if all(k in d for k in OPTIONAL["selftest"]):
        out["sample_diff_err_mv"] = sample_diff_err(d, strb, p2r, p2ef, cksr) * 1e3
    else:
        print("guash_measure selftest: no reference columns: sample_diff_err_mv not printed", file=sys.stderr)
    od = d["outp"] - d["outn"]
    step = value_at(t, od, samp["size"]) - value_at(t, od, samp["cm"])
    out["held_step_mv"] = step * 1e3
    # the size window's edges as the latches saw them, in % of the nominal step: the held difference at the
    # sample less (A) or plus (B) each latch's input at the strobe
    od_size = value_at(t, od, samp["size"]) * 1e3
    nominal_mv = STEP_NOMINAL * vdd * 1e3
    out["size_low_edge_pct"] = (od_size - out["size_a_mv"]) / nominal_mv * 100
    out["size_high_edge_pct"] = (od_size + out["size_b_mv"]) / nominal_mv * 100
    out["step_vs_nominal_pct"] = (step / (STEP_NOMINAL * vdd) - 1) * 100
    t_size_hold = last_before(p2r, samp["size"])
    edges = [e for e in (crossings(t, d["da"], 0.5 * vdd, "rise"), crossings(t, d["db"], 0.5 * vdd, "fall"))
             if np.any((e > t_size_hold - 2e-9) & (e < samp["size"]))]
    if edges:
        edge = min(float(e[e > t_size_hold - 2e-9][0]) for e in edges)
        p1ef = crossings(t, d["p1e"], 0.5 * vdd, "fall")
        # from the P1E fall that opens the size hold's bottom plates, so that an edge ahead of it reads negative
        # (from the last fall before the edge, such an edge read the previous cycle's fall: about +19 ns)
        out["step_edge_after_p1e_ps"] = (edge - last_before(p1ef, t_size_hold)) * 1e12
    else:
        print("guash_measure selftest: no step edge (DA rise or DB fall) in the size hold: "
              "step_edge_after_p1e_ps not printed", file=sys.stderr)
    out["kick_vctrl_mv"] = value_at(t, d["vctrl"], samp["kick"]) * 1e3
    out["rec_vctrl_mv"] = value_at(t, d["vctrl"], samp["rec"]) * 1e3
    return out


# ---------------------------------------------------------------- test_exit

EXIT_REF_NS = (150.0, 170.0, 190.0)
EXIT_HOLDS_NS = (390.0, 410.0, 430.0)
FULL_SCALE = 1.0


def held_at_holds(d, vdd, starts_ns):
    """OUTP - OUTN 8.5 ns after each P2 rise that lies within 3 ns of the given hold starts (the clock generator
    delays P2 by up to 1.3 ns at ss_cold)."""
    t = d["time"]
    rises = crossings(t, d["p2"], 0.5 * vdd, "rise")
    out = []
    for s in starts_ns:
        near = rises[np.abs(rises - s * 1e-9) < 3e-9]
        if len(near) != 1:
            raise MeasureError(f"no single P2 rise near {s} ns")
        out.append(value_at(t, d["outp"] - d["outn"], near[0] + READ_NS * 1e-9))
    return np.array(out)


def test_exit_figures(d, vdd):
    """exit_err_pct: the worst |held after TEST fell - held before TEST| over three holds of equal inputs, in % of
    the 1 V differential full scale; exit_drop_ns: when TEST fell."""
    t = d["time"]
    rise = crossings(t, d["test"], 0.5 * vdd, "rise")
    fall = crossings(t, d["test"], 0.5 * vdd, "fall")
    if len(rise) != 1 or len(fall) != 1 or not (rise[0] < 200e-9 and 360e-9 < fall[0] < EXIT_HOLDS_NS[0] * 1e-9):
        raise MeasureError("TEST must rise once before 200 ns and fall once between 360 ns and the first read hold")
    ref = held_at_holds(d, vdd, EXIT_REF_NS)
    if np.min(np.abs(ref)) < 0.1:
        raise MeasureError("the reference holds are near zero: no signal")
    after = held_at_holds(d, vdd, EXIT_HOLDS_NS)
    return {"exit_err_pct": float(np.max(np.abs(after - ref))) / FULL_SCALE * 100, "exit_drop_ns": fall[0] * 1e9}


# ---------------------------------------------------------------- offset

def offset_figures(d, vdd):
    t = d["time"]
    hs = holds(t, d["p2"], vdd)
    if len(hs) < 3:
        raise MeasureError(f"need three holds, found {len(hs)}")
    r = hs[2][0] + READ_NS * 1e-9
    od = value_at(t, d["outp"] - d["outn"], r)
    return {"offset_mv": od * 1e3, "vctrl_mv": value_at(t, d["vctrl"], r) * 1e3}


# ---------------------------------------------------------------- ac

OP_ERR_MAX_MV = 2.0


def loop_gain(vu, ix):
    """Loop gain from the load-side voltage vu of the voltage-injection run and the probe current ix of the
    current-injection run (the record also holds iu and vx, which this form does not need)."""
    tv = -(vu + 1) / vu
    ti = -ix / (ix + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, t):
    """(phase margin in degrees, unity-gain frequency in Hz) of loop gain t over frequencies f."""
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasureError(f"loop gain {mag[0]:.3g} is not above 1 at the lowest frequency")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1 in the analysed band")
    i = below[0]
    lf = np.log10(f)
    x = (0 - np.log10(mag[i - 1])) / (np.log10(mag[i]) - np.log10(mag[i - 1]))
    fc = 10 ** (lf[i - 1] + x * (lf[i] - lf[i - 1]))
    ph = np.degrees(np.unwrap(np.angle(t)))
    pc = ph[i - 1] + x * (ph[i] - ph[i - 1])
    # the phase lost from the lowest frequency to the crossover; a loop that is positive feedback there
    # (T < 0) starts 180 degrees short
    margin = 180.0 + (pc - ph[0])
    if t[0].real < 0:
        margin -= 180.0
    return margin, fc


NO_CROSSING_PM = 180.0


def margin_or_no_crossing(f, t):
    """phase_margin(f, t), except for a loop whose gain stays below 1 over the whole band: it has no unity-gain
    crossing and cannot oscillate whatever its phase, so its margin reads NO_CROSSING_PM and its unity-gain
    frequency None. A gain that starts below 1 and rises above it is not such a loop and fails."""
    mag = np.abs(t)
    if np.all(mag < 1):
        return NO_CROSSING_PM, None
    return phase_margin(f, t)


def log_figure(text, name):
    m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, flags=re.M)
    if not m:
        raise MeasureError(f"the run's log has no '{name} = number'")
    return float(m[-1])


A0_FS_MIN_SWING_V = 0.2


def held_gain_figures(od_pos, id_pos, od_neg, id_neg):
    """Open-loop gain of the amplifier between a held +FS and a held -FS sample: od is OUTP - OUTN, id is
    AIN - AIP, in volts. The amplifier inverts (AIN drives OUTP), so the gain is -delta od / delta id."""
    if not od_pos - od_neg > A0_FS_MIN_SWING_V:
        raise MeasureError(f"held outputs +FS {od_pos:.4g} V and -FS {od_neg:.4g} V are not a full-scale pair "
                           f"of the right sign")
    if id_pos == id_neg:
        raise MeasureError("the summing nodes did not move between the two held samples")
    a = -(od_pos - od_neg) / (id_pos - id_neg)
    if not a > 0:
        raise MeasureError(f"held gain {a:.4g}: the summing nodes move with the output (sign swapped)")
    return 20 * math.log10(a)


def ac_figures(d, log_text):
    op_err = log_figure(log_text, "op_err_mv")
    if not op_err <= OP_ERR_MAX_MV:
        raise MeasureError(f"operating point differs from the transient by {op_err:.3g} mV (> {OP_ERR_MAX_MV} mV)")
    op_trk = log_figure(log_text, "op_track_err_mv")
    if not op_trk <= OP_ERR_MAX_MV:
        raise MeasureError(f"track operating point differs from the transient by {op_trk:.3g} mV "
                           f"(> {OP_ERR_MAX_MV} mV)")
    held = [log_figure(log_text, f"hold_{q}_{w}_mv") * 1e-3 for w in ("pos", "neg") for q in ("od", "id")]
    f = d["time"]
    c = {k: d[k + "_re"] + 1j * d[k + "_im"] for k in
         ("dm_vu", "dm_iu", "dm_vx", "dm_ix", "cm_vu", "cm_iu", "cm_vx", "cm_ix", "aol")}
    tdm = loop_gain(c["dm_vu"], c["dm_ix"])
    tcm = loop_gain(c["cm_vu"], c["cm_ix"])
    ttk = loop_gain(d["tk_vu_re"] + 1j * d["tk_vu_im"], d["tk_ix_re"] + 1j * d["tk_ix_im"])
    pm, fc = phase_margin(f, tdm)
    cpm, cfc = phase_margin(f, tcm)
    tpm, tfc = margin_or_no_crossing(f, ttk)
    a0 = abs(c["aol"][0])
    gain_db = 20 * math.log10(a0)
    a0_fs_db = held_gain_figures(*held)
    out = {
        "gain_db": gain_db,
        "pm_deg": pm,
        "cm_pm_deg": cpm,
        "loop_gain_db": 20 * math.log10(abs(tdm[0])),
        "beta": abs(tdm[0]) / a0,
        "f_unity_mhz": fc / 1e6,
        "cm_loop_gain_db": 20 * math.log10(abs(tcm[0])),
        "cm_f_unity_mhz": cfc / 1e6,
        "cm_track_pm_deg": tpm,
        "cm_track_loop_gain_db": 20 * math.log10(abs(ttk[0])),
    }
    if tfc is not None:
        out["cm_track_f_unity_mhz"] = tfc / 1e6
    out["a0_fs_db"] = a0_fs_db
    out["a0_check_db"] = abs(gain_db - a0_fs_db)
    return out


# ---------------------------------------------------------------- main

COLUMNS = {
    "tran": {"p2": "v(p2)", "p1e": "v(p1e)", "outp": "v(outp)", "outn": "v(outn)", "inp": "v(inp)",
             "inn": "v(inn)", "vcmi": "v(vcmi)", "vctrl": "v(vctrl)", "idd": "i(vdd)",
             "vp": "v(vp)", "vn": "v(vn)", "i_core": "i(vscore)", "i_clk": "i(vsclk)", "i_smp": "i(vssmp)",
             "i_adc": "i(vsadc)", "i_st": "i(vsst)", "i_seq": "i(vsseq)"},
    "tran_mdac": {"p2": "v(p2)", "p1e": "v(p1e)", "outp": "v(outp)", "outn": "v(outn)", "inp": "v(inp)",
                  "inn": "v(inn)", "ip_s": "v(ip_s)", "in_s": "v(in_s)", "vcmi": "v(vcmi)", "vctrl": "v(vctrl)",
                  "idd": "i(vdd)", "vp": "v(vp)", "vn": "v(vn)", "dp": "v(dp)", "dn": "v(dn)", "drp": "v(xsmp.drp)", "drn": "v(xsmp.drn)",
                  "i_core": "i(vscore)", "i_clk": "i(vsclk)", "i_smp": "i(vssmp)", "i_adc": "i(vsadc)",
                  "i_st": "i(vsst)", "i_seq": "i(vsseq)"},
    "startup": {"p2": "v(xth.p2)", "p1e": "v(xth.p1e)", "outp": "v(outp)", "outn": "v(outn)", "inp": "v(inp)",
                "inn": "v(inn)", "vcmi": "v(vcmi)", "vctrl": "v(xth.vctrl)"},
    "selftest": {"test": "v(test)", "done": "v(done)", "pass": "v(pass)", "fail": "v(fail)",
                 "ckd": "v(xth.ckd)", "vctrl": "v(xth.vctrl)", "strben": "v(xth.strben)", "p2": "v(xth.p2)",
                 "p2e": "v(xth.p2e)", "p1e": "v(xth.p1e)", "cks": "v(xth.xst.cks)", "cap": "v(xth.xst.cap)",
                 "can": "v(xth.xst.can)", "cbp": "v(xth.xst.cbp)", "cbn": "v(xth.xst.cbn)", "qa": "v(xth.qa)",
                 "qan": "v(xth.qan)", "qb": "v(xth.qb)", "qbn": "v(xth.qbn)", "outp": "v(outp)", "outn": "v(outn)",
                 "da": "v(xth.xsmp.da)", "db": "v(xth.xsmp.db)", "oxpa": "v(xth.xst.xla.oxp)",
                 "oxna": "v(xth.xst.xla.oxn)", "oxpb": "v(xth.xst.xlb.oxp)", "oxnb": "v(xth.xst.xlb.oxn)",
                 "vthl": "v(vthl)", "vthh": "v(vthh)", "vcml": "v(vcml)", "vcmh": "v(vcmh)"},
    "offset": {"p2": "v(xth.p2)", "outp": "v(outp)", "outn": "v(outn)", "vctrl": "v(xth.vctrl)"},
    "test_exit": {"test": "v(test)", "p2": "v(xth.p2)", "outp": "v(outp)", "outn": "v(outn)"},
    "ac": {f"{k}_{part}": f"{'real' if part == 're' else 'imag'}({k})"
           for k in ("dm_vu", "dm_iu", "dm_vx", "dm_ix", "cm_vu", "cm_iu", "cm_vx", "cm_ix", "aol", "tk_vu", "tk_ix")
           for part in ("re", "im")},
}


# Columns a record may lack: the figures that read them are then left out (a deck of an earlier form).
OPTIONAL = {"selftest": ("vthl", "vthh", "vcml", "vcmh")}


def load(bench, path):
    cols = dict(COLUMNS[bench])
    header = []
    if os.path.isfile(path):
        with open(path) as f:
            header = [h.lower() for h in f.readline().split()]
    for key in OPTIONAL.get(bench, ()):
        if cols[key].lower() not in header:
            del cols[key]
    raw = read_wrdata(path, list(cols.values()))
    d = {"time": raw["time"]}
    for key, col in cols.items():
        d[key] = raw[col]
    return d


def figures(bench, d, vdd, **kw):
    if bench == "tran":
        return tran_figures(d, vdd)
    if bench == "tran_mdac":
        return mdac_figures(d, vdd)
    if bench == "startup":
        return startup_figures(d, vdd, kw["ramp_end"])
    if bench == "selftest":
        return selftest_figures(d, vdd)
    if bench == "offset":
        return offset_figures(d, vdd)
    if bench == "test_exit":
        return test_exit_figures(d, vdd)
    if bench == "ac":
        return ac_figures(d, kw["log_text"])
    raise MeasureError(f"unknown bench {bench}")


def main(argv):
    if len(argv) < 2 or argv[1] not in COLUMNS:
        print(f"usage: {argv[0]} {{{'|'.join(COLUMNS)}}} [--ramp-end SECONDS]", file=sys.stderr)
        return 2
    bench = argv[1]
    kw = {}
    if "--ramp-end" in argv:
        kw["ramp_end"] = float(argv[argv.index("--ramp-end") + 1])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = os.environ.get("SIGNOFF_DIR", ".")
        d = load(bench, os.path.join(folder, f"{bench}.dat"))
        if bench == "ac":
            log = os.path.join(folder, "run.log")
            if not os.path.isfile(log):
                raise MeasureError(f"no log {log}")
            kw["log_text"] = open(log, errors="replace").read()
        figs = figures(bench, d, vdd, **kw)
    except (MeasureError, KeyError, ValueError) as e:
        print(f"guash_measure {bench}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
