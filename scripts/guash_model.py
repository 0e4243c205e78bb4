#!/usr/bin/env python3
"""GUASH model bench: the transistor runs that give the real-number model its parameters, the model's runs, and
the figures that compare them.

    python3 scripts/guash_model.py bench      the `model` command bench (signoff runs it once per corner)
    python3 scripts/guash_model.py nyquist    post script of benches/nyquist.sp (and nyquist_skew.sp): SFDR of the
                                              held samples, and their effective sampling instant after CLK's fall
    python3 scripts/guash_model.py sine PARAMS VCMI [N [TRACK_TAU_NS TRACK_K1 TRACK_K2]]  (K3 = K4 = 0 then)
                                              the model's SFDR with a bench run's model_params.txt (N samples)

`bench`, at the corner that signoff gives ($SIGNOFF_VDD, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST put in front of each deck):
  1. benches/model_dc.sp (whole circuit, extracted core): the held output at nine input levels over +-0.25 V a
     side, read 25 ns into a stretched hold; a least-squares fit od = a0 + a1*x + a2*x^2 + a3*x^3 of the held
     differential output od against the sampled differential input x (the pins 0.5 ns before P1E falls) gives
     GAIN = a1, VOS_MV = a0/a1, K2 = a2, K3 = a3, and the incremental gain d(od)/dx at x = 0 and at x = +-0.5 V
     (+-0.25 V a side); VOCM_MV is the mean held output common mode minus VCMI. The same record gives each side's
     track time constant at each level (a 5 mV step in the stretched track, followed by that side's top plate),
     fitted as tau(v) = TRACK_TAU_NS*(1 + TRACK_K1*v + ... + TRACK_K4*v^4) over the side's level v about VCMI
     (figures only); the model tracks with each side's measured lags at the nine levels (track_lags: the first
     moment of the plate's response to the step, from the source), passed as a table (track_table).
     The record's last track ramps each source up and down over the full scale at the full-scale sine's
     steepest slope near Nyquist: the plates' error there, split at each level into a lag and an even term and
     less the same split of the model's own tracker on those ramps, is the model's ramp correction (ramp_terms,
     ramp_table; model/guash_th.sv, TRACK_RAMP = 1).
  2. benches/model_step.sp (tran's schedule): the settling error of the held output 8.5 ns after P2 rises against
     its own final value 60 ns into a stretched hold, for each polarity (signed, in % of that final value, the
     full-scale step); the hold's settling as a main pole and a slow part (fit_settling): TAU_NS, TAU2_NS,
     SLOW_FRAC and the start KICK that they reach back to at P2's rise; SLEW_V_PER_NS = the largest |d(od)/dt|
     in the first 3 ns of the hold; T_HOLD_NS = CLK's fall to P2's rise (50 %); V_TRACK = od 1 ns before CLK
     falls. Of the two polarities the slower is taken (the larger time constants and slow part, the more
     negative start, the smaller slew), so that the model does not settle faster than the circuit.
  3. model/guash_th.sv with those parameters, in Icarus, on the same CLK and sampled inputs: its settling error
     read the same way (8.5 ns after its hold starts, against 60 ns into the stretched hold), and
     settle_match_pct = the worst over both polarities of |model error - circuit error| (in % of the full-scale
     step's final value, about 0.5 V differential; against the 1.0 Vpp range it would read half),
     settle_match_signed_pct = that polarity's signed model - circuit difference.
  4. the model on a full-scale sine (1.0 Vpp differential) at a coherent frequency near Nyquist, SFDR_N held
     samples after SFDR_WARM cycles: sfdr_dbc = fundamental over the largest other bin (DC excluded) of the
     samples' DFT (no window: the record is coherent).
Every simulation's failure, a missing or garbled record or a fit that cannot be made raises ModelError: the
command exits non-zero and prints no figure.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import guash_measure as gm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class ModelError(Exception):
    """A simulation failed, or its record cannot give the figure."""


# ---------------------------------------------------------------- running the decks

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def expand(path, root=ROOT, depth=0):
    """The text of a deck with $ROOT replaced and the project's own .include files read in (as signoff does for
    a plain deck): an included file's $ROOT lines (the sequencer's d_cosim path) must be replaced too."""
    if depth > 8:
        raise ModelError(f"{path}: includes nested too deep")
    if not os.path.isfile(path):
        raise ModelError(f"no deck {path}")
    out = []
    for line in open(path).read().replace("$ROOT", root).splitlines():
        m = INCLUDE.match(line)
        if m and os.path.abspath(m.group(1)).startswith(root + os.sep):
            out.append(f"* ---- {line.strip()}")
            out.append(expand(m.group(1), root, depth + 1))
            out.append(f"* ---- end of {m.group(1)}")
        else:
            out.append(line)
    return "\n".join(out)


def run_deck(deck, folder, header, netlist, timeout_s=3600):
    """Run one deck of benches/ in `folder` with signoff's header (models, corner, vdd, temperature) and cells.
    Returns the run's log text; raises ModelError when ngspice fails or reports an error."""
    name = os.path.splitext(os.path.basename(deck))[0]
    for f in (header, netlist):
        if not f or not os.path.isfile(f):
            raise ModelError(f"no file {f!r} (SIGNOFF_HEADER / SIGNOFF_NETLIST)")
    body = expand(deck)
    title, rest = body.split("\n", 1)
    text = f"{title}\n.include {header}\n.include {netlist}\n{rest}\n"
    sp = os.path.join(folder, f"{name}.sp")
    dat = os.path.join(folder, f"{name}.dat")
    if os.path.exists(dat):
        os.remove(dat)          # a run that writes no record must not leave an older one to be read
    with open(sp, "w") as f:
        f.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as lf:
        try:
            r = subprocess.run(["ngspice", "-b", sp], cwd=folder, stdout=lf, stderr=subprocess.STDOUT,
                               timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice ran over {timeout_s} s")
    text = open(log, errors="replace").read()
    if r.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {r.returncode} (log {log})")
    bad = [ln for ln in text.splitlines() if re.match(r"^\s*(error|fatal)", ln, re.I)
           or "simulation(s) aborted" in ln or "timestep too small" in ln.lower()]
    if bad:
        raise ModelError(f"{name}: {bad[0].strip()} (log {log})")
    return text


# ---------------------------------------------------------------- records

COLUMNS = {"clk": "v(clk)", "p2": "v(xth.p2)", "p1e": "v(xth.p1e)", "outp": "v(outp)", "outn": "v(outn)",
           "inp": "v(inp)", "inn": "v(inn)", "vcmi": "v(vcmi)"}


TRACK_COLUMNS = {"ta": "v(xth.ta1)", "tb": "v(xth.tb1)"}


def load(path, extra=None):
    """A deck's record (model_dc.dat with TRACK_COLUMNS as extra, model_step.dat) as {key: array}."""
    cols = dict(COLUMNS, **(extra or {}))
    try:
        raw = gm.read_wrdata(path, list(cols.values()))
    except gm.MeasureError as e:
        raise ModelError(str(e))
    d = {"time": raw["time"]}
    for k, c in cols.items():
        d[k] = raw[c]
    return d


def value_at(t, v, tq):
    try:
        return gm.value_at(t, v, tq)
    except gm.MeasureError as e:
        raise ModelError(str(e))


SAMPLE_LEAD_NS = 0.5     # the input is read this long before P1E's fall


def sampled_input(t, vin, p1e_falls, t_rise):
    """The differential input at the pins SAMPLE_LEAD_NS before the last P1E fall (the bottom plate opens: the
    sampling instant) before t_rise. At P1E's fall itself the pins carry the sampler's kick through the 50 ohm
    sources (+2 mV at tt, +9 mV 0.1 ns later, in model_dc at tt), which is not the input."""
    before = p1e_falls[p1e_falls < t_rise]
    if len(before) == 0:
        raise ModelError(f"no P1E fall before the hold at {t_rise * 1e9:.3f} ns")
    return value_at(t, vin, before[-1] - SAMPLE_LEAD_NS * 1e-9)


# ---------------------------------------------------------------- DC transfer

DC_READ_NS = 25.0        # read this long after P2 rises in each stretched hold
DC_STRETCHED_NS = 25.5   # a hold at least this long (P2 rise to its fall) is a level's hold
DC_MIN_LEVELS = 7
FS_X = 0.5               # full-scale differential input, V (+-0.25 V a side)


def dc_levels(d, vdd):
    """(x, od, ocm) of each stretched hold of the DC deck: sampled differential input, held OUTP-OUTN and held
    output common mode minus VCMI, in volts, read DC_READ_NS after P2 rises."""
    t = d["time"]
    hs = gm.holds(t, d["p2"], vdd)
    p1e_falls = gm.crossings(t, d["p1e"], 0.5 * vdd, "fall")
    vin = d["inp"] - d["inn"]
    od = d["outp"] - d["outn"]
    ocm = (d["outp"] + d["outn"]) / 2 - d["vcmi"]
    xs, ods, ocms = [], [], []
    for r, s, f in hs:
        if f - r < DC_STRETCHED_NS * 1e-9:
            continue
        tr = r + DC_READ_NS * 1e-9
        if tr > s:
            raise ModelError(f"the hold at {r * 1e9:.2f} ns ends before its read")
        xs.append(sampled_input(t, vin, p1e_falls, r))
        ods.append(value_at(t, od, tr))
        ocms.append(value_at(t, ocm, tr))
    if len(xs) < DC_MIN_LEVELS:
        raise ModelError(f"{len(xs)} stretched holds in the DC record, need {DC_MIN_LEVELS}")
    return np.array(xs), np.array(ods), np.array(ocms)


def fit_transfer(x, od):
    """Least-squares od = a0 + a1*x + a2*x^2 + a3*x^3 (volts). The levels must span both signs to at least
    0.8 of full scale and hold at least 7 distinct values. Returns the model's parameters and the figures."""
    x = np.asarray(x, dtype=float)
    od = np.asarray(od, dtype=float)
    if x.shape != od.shape or x.ndim != 1:
        raise ModelError("input and output levels differ in number")
    if len(x) < DC_MIN_LEVELS or not np.all(np.isfinite(x)) or not np.all(np.isfinite(od)):
        raise ModelError(f"{len(x)} levels (need {DC_MIN_LEVELS}, finite)")
    if len(np.unique(np.round(x, 4))) < DC_MIN_LEVELS:
        raise ModelError("fewer than 7 distinct input levels")
    if x.max() < 0.8 * FS_X or x.min() > -0.8 * FS_X:
        raise ModelError(f"the levels span {x.min():.3f} .. {x.max():.3f} V, not +-{0.8 * FS_X:.2f} V")
    a = np.vander(x, 4, increasing=True)
    coef, _, rank, _ = np.linalg.lstsq(a, od, rcond=None)
    if rank < 4:
        raise ModelError("the fit is singular")
    a0, a1, a2, a3 = (float(c) for c in coef)
    if a1 == 0:
        raise ModelError("zero gain")
    resid = od - a @ coef
    def slope(u):
        return a1 + 2 * a2 * u + 3 * a3 * u * u
    return {
        "gain": a1,
        "vos_mv": a0 / a1 * 1e3,
        "k2": a2,
        "k3": a3,
        "gain_inc_0": slope(0.0),
        "gain_inc_pos_fs": slope(FS_X),
        "gain_inc_neg_fs": slope(-FS_X),
        "cubic_at_fs_pct": a3 * FS_X ** 3 / (a1 * FS_X) * 100,
        "fit_resid_uv": float(np.max(np.abs(resid))) * 1e6,
    }


def dc_figures(d, vdd):
    x, od, ocm = dc_levels(d, vdd)
    out = fit_transfer(x, od)
    out["vocm_mv"] = float(np.mean(ocm)) * 1e3
    out["vocm_spread_mv"] = float(np.ptp(ocm)) * 1e3
    out["dc_levels"] = len(x)
    return out


# ---------------------------------------------------------------- tracking

TRACK_SEARCH_NS = (8.0, 1.0)   # the small step is looked for between 8 ns and 1 ns before CLK falls
TRACK_FIT = (0.8, 0.02)        # the top plate's remaining error (of the step) over which tau is fitted
TRACK_MIN_STEP = 2e-3          # V: a smaller step at a side's pin is no step


def small_steps(d, vdd):
    """(tf, pin, plate, ts) for each side (INP with its top plate TA, INN with TB) of each stretched track of the DC
    deck: tf the CLK fall that ends the track, ts the pin's steepest slope within TRACK_SEARCH_NS before it (the
    small step that each level's track carries). Shared by track_taus and track_lags."""
    t = d["time"]
    hs = gm.holds(t, d["p2"], vdd)
    clk_falls = gm.crossings(t, d["clk"], 0.5 * vdd, "fall")
    for r, _, f in hs:
        if f - r < DC_STRETCHED_NS * 1e-9:
            continue
        tf = clk_falls[clk_falls < r][-1]
        for pin, plate in (("inp", "ta"), ("inn", "tb")):
            w = (t > tf - TRACK_SEARCH_NS[0] * 1e-9) & (t < tf - TRACK_SEARCH_NS[1] * 1e-9)
            if np.count_nonzero(w) < 10:
                raise ModelError("no points before CLK's fall")
            tw, vw = t[w], d[pin][w]
            yield tf, pin, plate, tw[int(np.argmax(np.abs(np.gradient(vw, tw))))]


def track_taus(d, vdd):
    """(level about VCMI, tau in s) of each side at each level of the DC deck: the small step that each level's
    track carries (found as the steepest change of the side's pin within TRACK_SEARCH_NS before CLK falls) and
    the time constant of that side's top plate (TA for INP, TB for INN) approaching its value 0.3 ns before
    CLK falls, fitted while its remaining error lies within TRACK_FIT of the step."""
    t = d["time"]
    out = []
    for tf, pin, plate, ts in small_steps(d, vdd):
        step = value_at(t, d[pin], tf - 0.5e-9) - value_at(t, d[pin], ts - 0.3e-9)
        if abs(step) < TRACK_MIN_STEP:
            raise ModelError(f"no step at {pin} in the track before {tf * 1e9:.2f} ns")
        final = value_at(t, d[plate], tf - 0.3e-9)
        m = (t > ts) & (t < tf - 0.3e-9)
        e = (final - d[plate][m]) / step
        first = np.nonzero(e <= TRACK_FIT[0])[0]
        if len(first) == 0:
            raise ModelError(f"{plate} does not follow the step before {tf * 1e9:.2f} ns")
        i0 = first[0]
        last = np.nonzero(e[i0:] < TRACK_FIT[1])[0]
        i1 = i0 + last[0] if len(last) else len(e)
        tau, _ = line_fit_tau(t[m][i0:i1] - ts, e[i0:i1])
        out.append((value_at(t, d[pin] - d["vcmi"], tf - SAMPLE_LEAD_NS * 1e-9), tau))
    if len(out) < 2 * DC_MIN_LEVELS:
        raise ModelError(f"{len(out)} track time constants, need {2 * DC_MIN_LEVELS}")
    return out


SRC_RAMP_NS = 0.1        # the small step's ramp at the source (model_dc.sp's PWL edges)
SRC_START_FRAC = 0.002   # the source's ramp starts where the pin has moved this much of the step
LAG_LEAD_NS = 0.5        # the lag's integral starts this long before the pin's steepest slope (all at rest)


def track_lags(d, vdd):
    """(level about VCMI, lag in s) of each side at each level of the DC deck, in track_taus's order (INP's, then
    INN's, at each level): the delay of the top plate behind the source for the small step, its first moment
    (Elmore delay) through the 50 ohm, the input mux, the sampling switch and Cs,
        lag = integral of (1 - (plate - plate0)/(final - plate0)) dt  -  (t_src - ta)
    from ta = LAG_LEAD_NS before the pin's steepest slope to 0.3 ns before CLK falls, where plate0 is the plate at
    ta, final the plate at the end, and t_src the source ramp's midpoint: SRC_RAMP_NS/2 after the pin has moved
    SRC_START_FRAC of the step. For a sine this lag, not the step's tail, sets the tracking error (first order
    in w: the plate trails the source by lag(v)*dv/dt); the network is not one pole (the pin, the mux's node
    and the plate), so its early part is faster than the tail that track_taus fits: at ss_cold the lag spans
    0.12-0.46 ns where tau spans 0.20-0.46 ns (doc/notes_model.md). A record without a step, or a plate that
    does not follow it, raises ModelError."""
    t = d["time"]
    out = []
    for tf, pin, plate, ts in small_steps(d, vdd):
        tb = tf - 0.3e-9
        ta = ts - LAG_LEAD_NS * 1e-9
        p0 = value_at(t, d[pin], ta)
        step = value_at(t, d[pin], tf - 0.5e-9) - p0
        if abs(step) < TRACK_MIN_STEP:
            raise ModelError(f"no step at {pin} in the track before {tf * 1e9:.2f} ns")
        m = (t >= ta) & (t <= tb)
        moved = np.nonzero(np.abs(d[pin][m] - p0) > SRC_START_FRAC * abs(step))[0]
        if len(moved) == 0 or moved[0] == 0:
            raise ModelError(f"the step at {pin} before {tf * 1e9:.2f} ns has no start")
        i = moved[0]
        tm, vm = t[m], d[pin][m] - p0
        lev = SRC_START_FRAC * abs(step) * np.sign(step)
        t_start = tm[i - 1] + (lev - vm[i - 1]) / (vm[i] - vm[i - 1]) * (tm[i] - tm[i - 1])
        t_src = t_start + SRC_RAMP_NS * 0.5e-9
        c0 = value_at(t, d[plate], ta)
        final = value_at(t, d[plate], tb)
        if abs(final - c0) < 0.5 * abs(step):
            raise ModelError(f"{plate} does not follow the step before {tf * 1e9:.2f} ns")
        e = 1.0 - (d[plate][m] - c0) / (final - c0)
        lag = float(np.trapezoid(e, tm)) - (t_src - tm[0])    # from the window's first point, at rest
        if not 0 < lag < tb - ta:
            raise ModelError(f"{plate}: a lag of {lag * 1e9:.3g} ns before {tf * 1e9:.2f} ns")
        out.append((value_at(t, d[pin] - d["vcmi"], tf - SAMPLE_LEAD_NS * 1e-9), lag))
    if len(out) < 2 * DC_MIN_LEVELS:
        raise ModelError(f"{len(out)} track lags, need {2 * DC_MIN_LEVELS}")
    return out


TRACK_ORDER = 4          # the track time constant's polynomial in the side's level


def fit_track(levels, taus):
    """tau(v) = TRACK_TAU*(1 + K1*v + K2*v^2 + K3*v^3 + K4*v^4) by least squares over the sides' levels v about
    VCMI. A quadratic left 130 ps of residual at ss_cold, where tau peaks sharply above VCMI, and the model on it
    read 0.35 dB more SFDR than the transistors near Nyquist; the quartic leaves 74 ps and reads 0.5 dB less
    (doc/notes_model.md)."""
    v = np.asarray(levels, dtype=float)
    tau = np.asarray(taus, dtype=float)
    if v.shape != tau.shape or len(v) < 2 * DC_MIN_LEVELS or not np.all(np.isfinite(tau)) or np.any(tau <= 0):
        raise ModelError("the track time constants cannot be fitted")
    if v.max() < 0.2 or v.min() > -0.2:
        raise ModelError(f"the sides' levels span {v.min():.3f} .. {v.max():.3f} V, not +-0.2 V")
    a = np.vander(v, TRACK_ORDER + 1, increasing=True)
    c, _, rank, _ = np.linalg.lstsq(a, tau, rcond=None)
    if rank < TRACK_ORDER + 1 or not c[0] > 0:
        raise ModelError("the track fit is singular or negative")
    resid = tau - a @ c
    out = {"track_tau_ns": c[0] * 1e9}
    for k in range(1, TRACK_ORDER + 1):
        out[f"track_k{k}"] = c[k] / c[0]
    out.update({"track_tau_min_ns": float(tau.min()) * 1e9, "track_tau_max_ns": float(tau.max()) * 1e9,
                "track_fit_resid_ps": float(np.max(np.abs(resid))) * 1e12})
    return out


TRACK_POINTS = 9         # the model's table holds the nine levels of each side


def track_table(levels, taus):
    """The model's per-side track tables (TRACK_PWL = 1) from track_lags's (or track_taus's) list, whose entries
    alternate INP's plate and INN's at each level: each side's nine (level about VCMI, tau) points, sorted by
    level, as TRACK_UP0..8 (V), TRACK_TP0..8 (ns) for INP and TRACK_UN*, TRACK_TN* for INN. The model
    interpolates linearly between them and holds the end values beyond (model/guash_th.sv). No smoothing: the
    quartic of fit_track leaves 25-48 ps at the sharp peak above VCMI at ss_cold, and the model on it read HD5
    about 6 dB below the transistors (doc/notes_model.md). Levels closer than 1 mV on a side, a tau that is not
    finite and positive, a side without its nine points or one that does not span +-0.2 V raise ModelError."""
    v = np.asarray(levels, dtype=float)
    tau = np.asarray(taus, dtype=float)
    if v.shape != tau.shape or v.ndim != 1 or len(v) != 2 * TRACK_POINTS:
        raise ModelError(f"{len(v)} track points, the table needs {2 * TRACK_POINTS} (nine a side)")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(tau))) or np.any(tau <= 0):
        raise ModelError("a track time constant or level is not finite and positive")
    out = {"TRACK_PWL": 1}
    for side, sl in (("P", slice(0, None, 2)), ("N", slice(1, None, 2))):
        order = np.argsort(v[sl])
        sv, st = v[sl][order], tau[sl][order]
        if np.any(np.diff(sv) < 1e-3):
            raise ModelError(f"side {side}: two track levels within 1 mV")
        if sv[-1] < 0.2 or sv[0] > -0.2:
            raise ModelError(f"side {side}: the levels span {sv[0]:.3f} .. {sv[-1]:.3f} V, not +-0.2 V")
        for i in range(TRACK_POINTS):
            out[f"TRACK_U{side}{i}"] = float(sv[i])
            out[f"TRACK_T{side}{i}"] = float(st[i]) * 1e9
    return out


RAMP_COLUMNS = {"ips": "v(ip_s)", "ins": "v(in_s)"}     # model_dc's sources (behind the 50 ohm)
RAMP_TRACK_NS = 30.0     # a CLK high this long holds the ramps (model_dc.sp's last track)
RAMP_SLOPE_V_PER_NS = (0.01, 0.5)    # a source slope within this range is a ramp's (not a rest or an edge)
RAMP_SLOPE_TOL = 0.1     # a ramp's points: within this share of its median slope
RAMP_LEVELS = tuple(-0.25 + 0.0625 * i for i in range(TRACK_POINTS))   # the tables' levels about VCMI, V


def updown_terms(t, src, err, levels=RAMP_LEVELS):
    """The tracking error err = source - plate of one side on an up and a down ramp of the source src (both
    about VCMI, over the same times t), split at each level u into a lag and an even term,
        err = L(u)*s + Q(u)*s^2,
    s the source's slope where it crosses u on each ramp (two equations, two unknowns). Returns an array of rows
    (u, L in s, Q in s^2/V). A ramp missing, or a level that one of them does not cross, raises ModelError."""
    t = np.asarray(t, dtype=float)
    src = np.asarray(src, dtype=float)
    err = np.asarray(err, dtype=float)
    ds = np.gradient(src, t)
    lo, hi = RAMP_SLOPE_V_PER_NS[0] * 1e9, RAMP_SLOPE_V_PER_NS[1] * 1e9
    rows = []
    segs = []
    for sign in (1, -1):
        cand = (sign * ds > lo) & (sign * ds < hi)
        if np.count_nonzero(cand) < 10:
            raise ModelError(f"no {'up' if sign > 0 else 'down'} ramp in the long track")
        slope = float(np.median(sign * ds[cand]))
        on = np.abs(sign * ds - slope) < RAMP_SLOPE_TOL * slope
        idx = np.nonzero(on)[0]
        segs.append(idx)
    for u in levels:
        eqs = []
        for idx in segs:
            sv = src[idx]
            if not (sv.min() < u < sv.max()):
                raise ModelError(f"a ramp does not cross {u:+.4f} V")
            order = np.argsort(sv)
            tu = float(np.interp(u, sv[order], t[idx][order]))
            eqs.append((float(np.interp(tu, t, err)), float(np.interp(tu, t, ds))))
        (eu, su), (ed, sd) = eqs
        if not (su > 0 > sd):
            raise ModelError(f"the ramps at {u:+.4f} V do not run up and down")
        a = np.array([[su, su * su], [sd, sd * sd]])
        lag, q = np.linalg.solve(a, [eu, ed])
        rows.append((u, float(lag), float(q)))
    return np.array(rows)


def long_track(d, vdd):
    """(start, end) of the long track that holds the ramps: the last CLK high of RAMP_TRACK_NS or more, less its
    first 2 ns and last 0.5 ns."""
    t = d["time"]
    rises = gm.crossings(t, d["clk"], 0.5 * vdd, "rise")
    falls = gm.crossings(t, d["clk"], 0.5 * vdd, "fall")
    found = None
    for r in rises:
        f = falls[falls > r]
        end = f[0] if len(f) else t[-1]
        if end - r >= RAMP_TRACK_NS * 1e-9:
            found = (r + 2e-9, end - 0.5e-9)
    if found is None:
        raise ModelError(f"no track of {RAMP_TRACK_NS:g} ns or more (the ramps)")
    return found


def model_track(t, v, levels, taus, tstep_ns):
    """The model's tracking of one side (model/guash_th.sv, track_step with TRACK_PWL = 1) on the source v
    (about VCMI) over times t, as it runs in its bench: on a grid of tstep_ns from t[0], each step takes the
    input of the step before (guash_th_tb updates its sine on the same 10 ps grid, and the model's grid reads it
    first: a 0.3 ns tracker then trails a sine by 5 ps more than a continuous one, tests/test_model.py),
        vc[i] = v[i-1] + (vc[i-1] - v[i-1])*exp(-tstep/tau(v[i-1])),
    tau the side's table (levels in V, taus in s) interpolated linearly and held at its ends. Returns (grid, v on
    the grid, vc)."""
    tg = np.arange(t[0], t[-1], tstep_ns * 1e-9)
    vg = np.interp(tg, t, v)
    a = np.exp(-tstep_ns * 1e-9 / np.interp(vg, levels, taus))
    vc = np.empty_like(vg)
    vc[0] = vg[0]
    for i in range(1, len(vg)):
        vc[i] = vg[i - 1] + (vc[i - 1] - vg[i - 1]) * a[i - 1]
    return tg, vg, vc


def ramp_terms(d, vdd, table, tstep_ns=0.01):
    """The ramp correction of the model's tracking, per side: on model_dc's long track (a full-scale up and down
    ramp of each source at the full-scale sine's steepest slope near Nyquist), the plate's lag L and even term Q
    (updown_terms) of the transistors, less those of the model's own tracker (model_track with the lag table
    `table`, track_table's output) on the same sources. Returns {"P": rows, "N": rows}, rows (u, dL in s,
    dQ in s^2/V, L of the transistors in s), P for INP's plate TA, N for INN's TB."""
    t0, t1 = long_track(d, vdd)
    t = d["time"]
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 100:
        raise ModelError("too few points in the long track")
    vcm = float(np.mean(d["vcmi"][m]))
    out = {}
    for side, src, plate in (("P", "ips", "ta"), ("N", "ins", "tb")):
        ts, vs = t[m], d[src][m] - vcm
        tr = updown_terms(ts, vs, vs - (d[plate][m] - vcm))
        lv = [table[f"TRACK_U{side}{i}"] for i in range(TRACK_POINTS)]
        tau = [table[f"TRACK_T{side}{i}"] * 1e-9 for i in range(TRACK_POINTS)]
        tg, vg, vc = model_track(ts, vs, lv, tau, tstep_ns)
        mo = updown_terms(tg, vg, vg - vc)
        out[side] = np.column_stack([tr[:, 0], tr[:, 1] - mo[:, 1], tr[:, 2] - mo[:, 2], tr[:, 1]])
    return out


def ramp_table(terms):
    """The model's ramp correction tables (TRACK_RAMP = 1) from ramp_terms: the levels TRACK_RU0..8 (V) and per
    side TRACK_LP0..8 / TRACK_LN0..8 (dL, ns) and TRACK_QP0..8 / TRACK_QN0..8 (dQ, ns^2/V). A side missing, levels
    that differ between the sides or a term that is not finite raise ModelError."""
    if set(terms) != {"P", "N"}:
        raise ModelError("the ramp terms need both sides")
    lv = np.asarray(terms["P"])[:, 0]
    if len(lv) != TRACK_POINTS or not np.allclose(np.asarray(terms["N"])[:, 0], lv) or np.any(np.diff(lv) <= 0):
        raise ModelError("the ramp terms' levels are not nine ascending ones, the same on both sides")
    out = {"TRACK_RAMP": 1}
    for i in range(TRACK_POINTS):
        out[f"TRACK_RU{i}"] = float(lv[i])
    for side in ("P", "N"):
        r = np.asarray(terms[side], dtype=float)
        if not np.all(np.isfinite(r[:, 1:3])):
            raise ModelError(f"side {side}: a ramp term is not finite")
        for i in range(TRACK_POINTS):
            out[f"TRACK_L{side}{i}"] = float(r[i, 1]) * 1e9
            out[f"TRACK_Q{side}{i}"] = float(r[i, 2]) * 1e18
    return out


# ---------------------------------------------------------------- step

READ_NS = gm.READ_NS      # 8.5 ns after P2 rises (the settle row's read)
FINAL_NS = gm.FINAL_NS    # 60 ns into the stretched hold (its own final value)
SLEW_WINDOW_NS = 3.0
LATE_NS = (4.5, 7.5)      # the slow part is fitted here (after P2 rises), ending 1 ns before the read
FAST_FROM = 0.1           # the main pole is fitted from where the error has fallen to 10 % of the final value
FAST_TO = 0.2             # until its own part falls below 0.2 of the slow part (or LATE_NS[0])
ERR_FLOOR = 2e-6          # below this (relative; 1 uV of a 0.49 V step) the record's error is not resolved
LATE_MIN_NS = 1.0         # the slow part is fitted only where the late window holds this much resolved error
MIN_POINTS = 8


def line_fit_tau(t, e):
    """(tau, amplitude at t = 0) of a least-squares line through ln(e) over t; e > 0, falling."""
    if len(t) < MIN_POINTS:
        raise ModelError(f"only {len(t)} points in a fit window")
    if np.any(e <= 0):
        raise ModelError("the error crosses zero inside a fit window (ringing)")
    slope, icpt = np.polyfit(t, np.log(e), 1)
    if not slope < 0:
        raise ModelError(f"the error does not fall in a fit window (slope {slope:.3g} /s)")
    return -1.0 / slope, math.exp(icpt)


def fit_settling(t, err):
    """The hold's settling from its relative error err = (final - od)/final over t (seconds, 0 = P2 rises), as
    err = a1*exp(-t/tau) + a2*exp(-t/tau2): a main pole and a slow part. One pole first: a line through ln(err)
    from where err has fallen to FAST_FROM until it falls to ERR_FLOOR or leaves LATE_NS. The slow part is a
    line through LATE_NS, up to where the error first falls to ERR_FLOOR (none where that leaves less than
    LATE_MIN_NS); the main pole a line through the error less the slow part, from FAST_FROM until that
    remainder falls below FAST_TO of the slow part (or LATE_NS starts). Where the remainder leaves too few
    points or is no faster than the slow part, the settling is the one pole. Returns (tau, a1, tau2, a2); the
    amplitudes are those at t = 0 (the lines' extrapolations: the circuit's own start holds the flip switches'
    charge sharing, which the exponentials do not describe)."""
    start = np.nonzero((np.abs(err) <= FAST_FROM) & (t > 0))[0]
    if len(start) == 0:
        raise ModelError(f"the error never falls to {FAST_FROM:g} of the final value")
    i0 = start[0]
    end = np.nonzero((err[i0:] < ERR_FLOOR) | (t[i0:] > LATE_NS[1] * 1e-9))[0]
    i_end = i0 + end[0] if len(end) else len(t)
    tau_one, a_one = line_fit_tau(t[i0:i_end], err[i0:i_end])
    one = (tau_one, a_one, 0.0, 0.0)
    late = (t >= LATE_NS[0] * 1e-9) & (t <= LATE_NS[1] * 1e-9)
    floor = np.nonzero(late & (err <= ERR_FLOOR))[0]
    if len(floor):
        late &= t < t[floor[0]]
    if not (np.any(late) and np.ptp(t[late]) >= LATE_MIN_NS * 1e-9):
        return one
    tau2, a2 = line_fit_tau(t[late], err[late])
    slow = a2 * np.exp(-t / tau2)
    r = err - slow
    stop = np.nonzero((r[i0:] < np.maximum(FAST_TO * slow[i0:], ERR_FLOOR)) | (t[i0:] > LATE_NS[0] * 1e-9))[0]
    i1 = i0 + stop[0] if len(stop) else len(t)
    if i1 - i0 < MIN_POINTS:
        return one
    tau, a1 = line_fit_tau(t[i0:i1], r[i0:i1])
    if not tau2 > 1.2 * tau:
        return one
    return tau, a1, tau2, a2


def step_figures(d, vdd):
    """The held-output figures of the step deck (tran's schedule). Returns (figures, schedule): schedule holds
    the times and values that the model's run repeats."""
    t = d["time"]
    hs = gm.holds(t, d["p2"], vdd)
    durations = [f - r for r, _, f in hs]
    stretched = [i for i, dur in enumerate(durations) if dur > (FINAL_NS + 2) * 1e-9]
    if len(stretched) < 2 or stretched[1] != stretched[0] + 1 or stretched[0] < 3:
        raise ModelError(f"need two stretched holds back to back after regular ones, found {len(stretched)}")
    c, dd = stretched[0], stretched[1]
    a, b = c - 2, c - 1
    if durations[a] > 20e-9 or durations[b] > 20e-9:
        raise ModelError("the two holds before the stretched ones must be regular")
    p1e_falls = gm.crossings(t, d["p1e"], 0.5 * vdd, "fall")
    clk_falls = gm.crossings(t, d["clk"], 0.5 * vdd, "fall")
    od = d["outp"] - d["outn"]
    vin = d["inp"] - d["inn"]
    x = {i: sampled_input(t, vin, p1e_falls, hs[i][0]) for i in (a, b, c, dd)}
    if not (x[a] > 0.1 and x[c] > 0.1 and x[b] < -0.1 and x[dd] < -0.1):
        raise ModelError("the read and stretched holds must sample +FS, -FS, +FS, -FS")
    delays = []
    for i in (a, b, c, dd):
        cf = clk_falls[clk_falls < hs[i][0]]
        if len(cf) == 0:
            raise ModelError(f"no CLK fall before hold {i}")
        delays.append(hs[i][0] - cf[-1])
    t_hold = float(np.mean(delays))
    if not 0 < t_hold < 3e-9:
        raise ModelError(f"CLK's fall to P2's rise is {t_hold * 1e9:.3g} ns")
    # the output in track: just before CLK falls (before the sampler's and the flip switches' edges)
    v_track = float(np.mean([value_at(t, od, clk_falls[clk_falls < hs[i][0]][-1] - 1e-9) for i in (a, b)]))
    slope = np.abs(np.gradient(od, t))
    per_pol = {}
    for name, i, j in (("pos", a, c), ("neg", b, dd)):
        r = hs[i][0]
        if hs[i][1] < r + READ_NS * 1e-9 or hs[j][1] < hs[j][0] + FINAL_NS * 1e-9:
            raise ModelError("a hold ends before its read")
        final = value_at(t, od, hs[j][0] + FINAL_NS * 1e-9)
        if final == 0:
            raise ModelError("a final value is zero")
        read = value_at(t, od, r + READ_NS * 1e-9)
        early = (t > r) & (t < r + SLEW_WINDOW_NS * 1e-9)
        if not np.any(early):
            raise ModelError("no points in the slew window")
        v0 = value_at(t, od, r)
        sel = (t >= r) & (t <= r + READ_NS * 1e-9)
        tau, a1, tau2, a2 = fit_settling(t[sel] - r, (final - od[sel]) / final)
        per_pol[name] = {
            "err_pct": (read - final) / abs(final) * 100,
            "final": final,
            "slew": float(np.max(slope[early])) * 1e-9,
            "tau": tau,
            "tau2": tau2,
            "slow_frac": a2 / (a1 + a2),
            # the start that the exponentials extrapolate to (error a1 + a2 at P2's rise), per volt of input
            "kick": final * (1 - (a1 + a2)) / x[i],
            "kick_p2": v0 / x[i],
            "x": x[i],
        }
    pos, neg = per_pol["pos"], per_pol["neg"]
    # the slower polarity's settling, the smaller slew: the model never settles faster than the circuit
    figs = {
        "settle_err_pct": max(abs(pos["err_pct"]), abs(neg["err_pct"])),
        "settle_err_pos_pct": pos["err_pct"],
        "settle_err_neg_pct": neg["err_pct"],
        "tau_ns": max(pos["tau"], neg["tau"]) * 1e9,
        "tau2_ns": max(pos["tau2"], neg["tau2"]) * 1e9,
        "slow_frac": max(pos["slow_frac"], neg["slow_frac"]),
        "slew_v_per_ns": min(pos["slew"], neg["slew"]),
        "kick": min(pos["kick"], neg["kick"]),
        "kick_p2": (pos["kick_p2"] + neg["kick_p2"]) / 2,
        "t_hold_ns": t_hold * 1e9,
        "v_track_mv": v_track * 1e3,
    }
    sched = {"holds": hs, "a": a, "b": b, "c": c, "d": dd, "clk_falls": clk_falls, "per_pol": per_pol}
    return figs, sched


# ---------------------------------------------------------------- the model in Icarus

MODEL_SV = os.path.join(ROOT, "model", "guash_th.sv")
TB_SV = os.path.join(ROOT, "model", "guash_th_tb.sv")
PARAMS = ("GAIN", "VOS_MV", "K2", "K3", "TAU_NS", "SLEW_V_PER_NS", "TAU2_NS", "SLOW_FRAC", "KICK", "VOCM_MV",
          "T_HOLD_NS", "V_TRACK",
          "TRACK_TAU_NS", "TRACK_K1", "TRACK_K2", "TRACK_K3", "TRACK_K4", "TRACK_PWL", "TRACK_RAMP") + tuple(
              f"TRACK_{k}{side}{i}" for side in "PN" for k in "UTLQ" for i in range(TRACK_POINTS)) + tuple(
              f"TRACK_RU{i}" for i in range(TRACK_POINTS))


def run_model(folder, params, tb_params, tag, timeout_s=600):
    """Compile model/guash_th.sv with its bench (model/guash_th_tb.sv) under `params` and `tb_params`, run it in
    `folder`, and return the path of its output. Raises ModelError when Icarus fails."""
    for k in params:
        if k not in PARAMS:
            raise ModelError(f"unknown model parameter {k}")
    if params.get("TRACK_PWL", 0):
        # a table with points missing would fall back to the model's flat defaults there: refused
        missing = [k for k in PARAMS if re.match(r"TRACK_[UT][PN]\d$", k) and k not in params]
        if missing:
            raise ModelError(f"the track table lacks {', '.join(missing)}")
    if params.get("TRACK_RAMP", 0):
        missing = [k for k in PARAMS if re.match(r"TRACK_([LQ][PN]|RU)\d$", k) and k not in params]
        if missing:
            raise ModelError(f"the ramp tables lack {', '.join(missing)}")
    args = []
    for k, v in list(params.items()) + list(tb_params.items()):
        if isinstance(v, str):
            args.append(f'-Pguash_th_tb.{k}="{v}"')
        elif isinstance(v, int):
            args.append(f"-Pguash_th_tb.{k}={v}")
        else:
            if not math.isfinite(v):
                raise ModelError(f"parameter {k} is {v}")
            args.append(f"-Pguash_th_tb.{k}={v:.9g}")
    vvp = os.path.join(folder, f"{tag}.vvp")
    log = os.path.join(folder, f"{tag}.icarus.log")
    with open(log, "w") as lf:
        r = subprocess.run(["iverilog", "-g2012", "-s", "guash_th_tb", "-o", vvp] + args + [MODEL_SV, TB_SV],
                           cwd=folder, stdout=lf, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            raise ModelError(f"iverilog failed on the model ({log})")
        try:
            r = subprocess.run(["vvp", "-n", vvp], cwd=folder, stdout=lf, stderr=subprocess.STDOUT,
                               timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise ModelError(f"the model's run took over {timeout_s} s")
    text = open(log, errors="replace").read()
    if r.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"the model's run failed ({log})")
    out = os.path.join(folder, tb_params["OUT"])
    if not os.path.isfile(out):
        raise ModelError(f"the model wrote no {out}")
    return out


def step_stimulus(d, vdd, sched, path):
    """The model's events for the step deck's run: CLK's crossings of VDD/2 at the pin; at each rise (the track's
    start) the pins' values at the next sampling instant (as sampled_input reads them), so that the model tracks
    and samples what the circuit did. Returns the record's time after the last event (the model's tail)."""
    t = d["time"]
    rises = gm.crossings(t, d["clk"], 0.5 * vdd, "rise")
    falls = sched["clk_falls"]
    p1e_falls = gm.crossings(t, d["p1e"], 0.5 * vdd, "fall")

    def pins_at_sample(tf):
        after = p1e_falls[p1e_falls > tf - 2e-9]
        ts = (after[0] if len(after) else tf) - SAMPLE_LEAD_NS * 1e-9
        return [value_at(t, d[k], ts) for k in ("inp", "inn", "vcmi")]
    if len(falls) == 0:
        raise ModelError("no CLK fall in the step record")
    ev = [(tf, 0, None) for tf in falls]
    for tr in rises:
        nxt = falls[falls > tr]
        ev.append((tr, 1, pins_at_sample(nxt[0]) if len(nxt) else None))
    ev = sorted((e for e in ev if e[0] > 0), key=lambda e: e[0])
    clk = 1 if d["clk"][0] > 0.5 * vdd else 0
    vals = pins_at_sample(falls[0])
    with open(path, "w") as f:
        f.write(f"0 {clk} {vals[0]:.9f} {vals[1]:.9f} {vals[2]:.9f} 0\n")
        for tev, c, v in ev:
            clk = c
            if v is not None:
                vals = v
            f.write(f"{tev * 1e9:.4f} {clk} {vals[0]:.9f} {vals[1]:.9f} {vals[2]:.9f} 0\n")
    return float(t[-1] - ev[-1][0])


def read_model_record(path):
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            p = line.split()
            if len(p) != 3:
                raise ModelError(f"{path}:{n}: not 't voutp voutn'")
            try:
                rows.append([float(v) for v in p])
            except ValueError:
                raise ModelError(f"{path}:{n}: not a number")
    if len(rows) < 100:
        raise ModelError(f"{path}: only {len(rows)} rows")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{path}: non-finite values")
    return a[:, 0] * 1e-9, a[:, 1] - a[:, 2]


def model_settle_errors(tm, odm, sched, t_hold):
    """The model's settling error for each polarity, read as the circuit's (8.5 ns after its hold starts,
    against 60 ns into the stretched hold), signed, in % of the circuit's own final value of that polarity."""
    falls = sched["clk_falls"]
    hs = sched["holds"]
    out = {}
    for name, i, j in (("pos", sched["a"], sched["c"]), ("neg", sched["b"], sched["d"])):
        fi = falls[falls < hs[i][0]][-1]
        fj = falls[falls < hs[j][0]][-1]
        read = value_at(tm, odm, fi + t_hold + READ_NS * 1e-9)
        final = value_at(tm, odm, fj + t_hold + FINAL_NS * 1e-9)
        out[name] = (read - final) / abs(sched["per_pol"][name]["final"]) * 100
    return out


def settle_match(circuit, model):
    """(worst |model - circuit| over the polarities, that polarity's signed model - circuit), each a dict of
    signed settling errors in %, keyed by polarity."""
    if set(circuit) != set(model) or not circuit:
        raise ModelError("the model and the circuit must give the same polarities")
    diffs = {k: model[k] - circuit[k] for k in circuit}
    for k, v in diffs.items():
        if not math.isfinite(v):
            raise ModelError(f"settling difference of {k} is {v}")
    worst = max(diffs, key=lambda k: abs(diffs[k]))
    return abs(diffs[worst]), diffs[worst]


# ---------------------------------------------------------------- SFDR

def sfdr_dbc(samples, fund_bin=None):
    """SFDR of a coherent record of held samples: the fundamental's power over the largest other bin, DC
    excluded, from the DFT with no window. fund_bin, where given, must be the largest bin (a record that is not
    coherent at the expected frequency, or carries no signal, fails). Returns (sfdr_dbc, fundamental bin,
    worst spur bin)."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 16 or x.ndim != 1:
        raise ModelError(f"{n} samples (need 16 or more)")
    if not np.all(np.isfinite(x)):
        raise ModelError("non-finite samples")
    p = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    p[1:(n + 1) // 2] *= 2          # one-sided power; the Nyquist bin (even n) is not doubled
    p[0] = 0.0
    k = int(np.argmax(p))
    if k == 0 or p[k] <= 0:
        raise ModelError("no signal in the record")
    if fund_bin is not None and k != fund_bin:
        raise ModelError(f"the largest bin is {k}, the input's is {fund_bin}: the record is not coherent there")
    spur = p.copy()
    spur[k] = 0.0
    j = int(np.argmax(spur))
    if spur[j] <= 0:
        return float("inf"), k, j
    return 10 * math.log10(p[k] / spur[j]), k, j


HD_FLOOR_DBC = 200.0     # a harmonic's bin at the record's numerical floor reads this


def harmonic_bin(k, m, n):
    """The bin where the k-th harmonic of a coherent input on bin m of an n-sample record falls (aliased)."""
    b = (k * m) % n
    return min(b, n - b)


def harmonics_dbc(samples, fund_bin, orders=(2, 3, 5, 7)):
    """Each listed harmonic of a coherent record below its fundamental on fund_bin, in dBc, from the same DFT as
    sfdr_dbc ({order: dBc}, at most HD_FLOOR_DBC: an empty bin reads the floor). A harmonic that aliases onto the
    fundamental or DC fails: the record cannot tell it apart."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 16 or x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ModelError(f"{n} samples, or non-finite ones")
    p = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    if p[fund_bin] <= 0:
        raise ModelError("no signal on the fundamental's bin")
    out = {}
    for k in orders:
        b = harmonic_bin(k, fund_bin, n)
        if b in (0, fund_bin):
            raise ModelError(f"harmonic {k} falls on bin {b} of {n} samples")
        out[k] = min(HD_FLOOR_DBC, 10 * math.log10(p[fund_bin] / p[b])) if p[b] > 0 else HD_FLOOR_DBC
    return out


def coherent_bin(n, fs_hz, near_hz):
    """The odd bin m, coprime to n, closest below near_hz: fin = m*fs/n."""
    m = int(near_hz / fs_hz * n)
    while m > 0 and (m % 2 == 0 or math.gcd(m, n) != 1):
        m -= 1
    if m <= 0:
        raise ModelError("no coherent bin")
    return m


# ---------------------------------------------------------------- the command bench

FCLK_HZ = 50e6
SFDR_N = 64              # held samples in the model's sine record
SFDR_WARM = 2            # cycles before the first one
FS_AMP_V = 0.5           # differential peak of the full-scale sine (1.0 Vpp)


def model_params(dc, step, track=None):
    """The model's parameters from the DC fit and the step figures (and, where given, the tracking terms)."""
    p = {"GAIN": dc["gain"], "VOS_MV": dc["vos_mv"], "K2": dc["k2"], "K3": dc["k3"], "VOCM_MV": dc["vocm_mv"],
         "TAU_NS": step["tau_ns"], "SLEW_V_PER_NS": step["slew_v_per_ns"], "TAU2_NS": step["tau2_ns"],
         "SLOW_FRAC": step["slow_frac"], "KICK": step["kick"], "T_HOLD_NS": step["t_hold_ns"],
         "V_TRACK": step["v_track_mv"] * 1e-3}
    if track:
        p.update(track)
    return p


def model_sfdr(folder, params, vcmi, n, tag):
    """The model's SFDR on a full-scale coherent sine near Nyquist, n held samples."""
    m = coherent_bin(n, FCLK_HZ, FCLK_HZ / 2)
    fin = m * FCLK_HZ / n
    out = run_model(folder, params, {"MODE": "sine", "OUT": f"{tag}.txt", "FIN_MHZ": fin / 1e6, "AMP_V": FS_AMP_V,
                                     "VCMI_V": vcmi, "T_READ_NS": params["T_HOLD_NS"] + READ_NS,
                                     "N_WARM": SFDR_WARM, "N_SAMP": n}, tag)
    rows = [ln.split() for ln in open(out) if ln.strip()]
    if len(rows) != n or any(len(r) != 2 for r in rows):
        raise ModelError(f"{out}: {len(rows)} samples, expected {n}")
    try:
        x = np.array([float(r[1]) for r in rows])
    except ValueError:
        raise ModelError(f"{out}: not a number")
    s, k, j = sfdr_dbc(x, m)
    return s, fin, j


def bench(env):
    folder = env.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise ModelError("SIGNOFF_DIR is not a folder")
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist = env.get("SIGNOFF_HEADER"), env.get("SIGNOFF_NETLIST")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"no {tool} on PATH")
    figs = {}
    run_deck(os.path.join(ROOT, "benches", "model_dc.sp"), folder, header, netlist)
    ddc = load(os.path.join(folder, "model_dc.dat"), dict(TRACK_COLUMNS, **RAMP_COLUMNS))
    dc = dc_figures(ddc, vdd)
    figs.update(dc)
    taus = track_taus(ddc, vdd)
    track = fit_track([v for v, _ in taus], [tau for _, tau in taus])
    figs.update(track)
    run_deck(os.path.join(ROOT, "benches", "model_step.sp"), folder, header, netlist)
    dst = load(os.path.join(folder, "model_step.dat"))
    st, sched = step_figures(dst, vdd)
    figs.update(st)
    # the model tracks with the measured lags (the table); the quartic's terms go with them, unused
    lags = track_lags(ddc, vdd)
    figs["track_lag_min_ns"] = min(lag for _, lag in lags) * 1e9
    figs["track_lag_max_ns"] = max(lag for _, lag in lags) * 1e9
    table = track_table([v for v, _ in lags], [lag for _, lag in lags])
    # the ramp correction: what the lag table's tracker leaves out on a full-scale ramp, per side
    ramps = ramp_terms(ddc, vdd, table)
    both = np.vstack([ramps["P"], ramps["N"]])
    figs["track_ramp_lag_min_ns"] = float(both[:, 3].min()) * 1e9
    figs["track_ramp_lag_max_ns"] = float(both[:, 3].max()) * 1e9
    figs["track_ramp_dl_max_ps"] = float(np.max(np.abs(both[:, 1]))) * 1e12
    figs["track_ramp_dq_min"] = float(both[:, 2].min()) * 1e18
    figs["track_ramp_dq_max"] = float(both[:, 2].max()) * 1e18
    params = model_params(dc, st, {"TRACK_TAU_NS": track["track_tau_ns"],
                                   **{f"TRACK_K{k}": track[f"track_k{k}"] for k in range(1, TRACK_ORDER + 1)},
                                   **table, **ramp_table(ramps)})
    tail = step_stimulus(dst, vdd, sched, os.path.join(folder, "model_step_stim.txt"))
    out = run_model(folder, params, {"MODE": "stim", "STIM": "model_step_stim.txt", "OUT": "model_step_out.txt",
                                     "TAIL_NS": max(1.0, tail * 1e9)}, "model_step")
    tm, odm = read_model_record(out)
    merr = model_settle_errors(tm, odm, sched, st["t_hold_ns"] * 1e-9)
    circ = {k: sched["per_pol"][k]["err_pct"] for k in ("pos", "neg")}
    match, signed = settle_match(circ, merr)
    figs["settle_err_model_pct"] = max(abs(v) for v in merr.values())
    figs["settle_match_pct"] = match
    figs["settle_match_signed_pct"] = signed
    vcmi = float(np.mean(ddc["vcmi"]))
    s, fin, spur = model_sfdr(folder, params, vcmi, SFDR_N, "model_sine")
    figs["sfdr_dbc"] = s
    figs["sfdr_fin_mhz"] = fin / 1e6
    figs["sfdr_spur_bin"] = spur
    with open(os.path.join(folder, "model_params.txt"), "w") as f:
        for k, v in params.items():
            f.write(f"{k} = {v:.9g}\n")
    return figs


# ---------------------------------------------------------------- nyquist (transistors)

NYQ_N = 32               # held samples
NYQ_WARM = 8             # holds before the first one (VCTRL from its start value)


def nyquist_figures(d, vdd):
    """SFDR of the whole circuit's held samples (benches/nyquist.sp): OUTP-OUTN read READ_NS after P2 rises in
    the NYQ_N holds that follow NYQ_WARM ones; the input's bin is the coherent one of NYQ_N samples. Beside it,
    sample_delay_ps: where the held samples were taken, after the CLK fall (50 %) that ends each track; hd2_dbc,
    hd3_dbc, hd5_dbc, hd7_dbc: those harmonics below the fundamental (aliased bins 2, 13, 11, 9 of 32)."""
    t = d["time"]
    hs = gm.holds(t, d["p2"], vdd)
    if len(hs) < NYQ_WARM + NYQ_N:
        raise ModelError(f"{len(hs)} holds in the record, need {NYQ_WARM + NYQ_N}")
    od = d["outp"] - d["outn"]
    reads = []
    for r, s, _ in hs[NYQ_WARM:NYQ_WARM + NYQ_N]:
        if s < r + READ_NS * 1e-9:
            raise ModelError(f"the hold at {r * 1e9:.2f} ns ends before its read")
        reads.append(value_at(t, od, r + READ_NS * 1e-9))
    x = np.array(reads)
    m = coherent_bin(NYQ_N, FCLK_HZ, FCLK_HZ / 2)
    s, k, j = sfdr_dbc(x, m)
    p = np.abs(np.fft.rfft(x - np.mean(x))) * 2 / NYQ_N
    clk_falls = gm.crossings(t, d["clk"], 0.5 * vdd, "fall")
    tc = []
    for r, _, _ in hs[NYQ_WARM:NYQ_WARM + NYQ_N]:
        before = clk_falls[clk_falls < r]
        if len(before) == 0:
            raise ModelError(f"no CLK fall before the hold at {r * 1e9:.2f} ns")
        tc.append(before[-1])
    delay = sample_delay(x, np.array(tc), m * FCLK_HZ / NYQ_N)
    hd = harmonics_dbc(x, m)
    return {"sfdr_dbc": s, "sfdr_spur_bin": j, "fund_mv": p[k] * 1e3, "fin_mhz": m * FCLK_HZ / NYQ_N / 1e6,
            **{f"hd{h}_dbc": v for h, v in hd.items()},
            "sample_delay_ps": delay * 1e12,
            "vctrl_end_mv": value_at(t, d["vctrl"], hs[NYQ_WARM + NYQ_N - 1][1]) * 1e3}


SAMPLE_DELAY_MAX_S = 5e-9    # an instant further than this from CLK's fall is not the circuit's sampling


def sample_delay(x, tc, fin_hz):
    """The effective sampling instant of held samples x of the bench's input sine, sin(2*pi*fin*t) with zero
    phase at t = 0 (OUTP - OUTN = +(INP - INN)), against the CLK falls tc that end their tracks: a least-squares
    fit x = a*sin(w*tc) + b*cos(w*tc) + c gives x = A*sin(w*(tc + delay)), delay = atan2(b, a)/w, in seconds
    (positive: the samples are taken after CLK's fall). The track's lag through the switches is part of it. A
    delay beyond SAMPLE_DELAY_MAX_S (a swapped sign gives half an input period) raises ModelError."""
    x = np.asarray(x, dtype=float)
    tc = np.asarray(tc, dtype=float)
    if x.shape != tc.shape or len(x) < 8 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(tc)):
        raise ModelError("the held samples and their CLK falls do not match")
    w = 2 * math.pi * fin_hz
    basis = np.column_stack([np.sin(w * tc), np.cos(w * tc), np.ones_like(tc)])
    (a, b, _), *_ = np.linalg.lstsq(basis, x, rcond=None)
    if math.hypot(a, b) <= 1e-3 * max(np.max(np.abs(x - np.mean(x))), 1e-12):
        raise ModelError("no input sine in the held samples")
    delay = math.atan2(b, a) / w
    if abs(delay) > SAMPLE_DELAY_MAX_S:
        raise ModelError(f"sampling {delay * 1e9:.2f} ns from CLK's fall: not the input sine sampled there "
                         "(a swapped sign or frequency)")
    return delay


def read_params(path):
    """A run's model_params.txt (NAME = value lines) as a dict."""
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file {path}")
    p = {}
    for n, line in enumerate(open(path), 1):
        m = re.match(r"^\s*([A-Z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if not m or m.group(1) not in PARAMS:
            raise ModelError(f"{path}:{n}: not 'PARAMETER = value'")
        try:
            p[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ModelError(f"{path}:{n}: not a number")
    for k in ("GAIN", "TAU_NS", "SLEW_V_PER_NS", "T_HOLD_NS"):
        if k not in p:
            raise ModelError(f"{path}: no {k}")
    return p


# ---------------------------------------------------------------- main

def main(argv):
    usage = (f"usage: {argv[0]} bench | nyquist | sine PARAMS_FILE VCMI_V [N] [TRACK_TAU_NS TRACK_K1 TRACK_K2]\n"
             "(with the three tracking terms given, TRACK_K3 and TRACK_K4 are 0)")
    if len(argv) < 2 or argv[1] not in ("bench", "nyquist", "sine"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[1] == "bench":
            figs = bench(os.environ)
        elif argv[1] == "nyquist":
            folder = os.environ.get("SIGNOFF_DIR", ".")
            nc = dict(COLUMNS, vctrl="v(xth.vctrl)")
            raw = gm.read_wrdata(os.path.join(folder, "nyquist.dat"), list(nc.values()))
            d = {"time": raw["time"], **{k: raw[c] for k, c in nc.items()}}
            figs = nyquist_figures(d, float(os.environ["SIGNOFF_VDD"]))
        else:
            if len(argv) not in (4, 5, 8):
                print(usage, file=sys.stderr)
                return 2
            params = read_params(argv[2])
            n = int(argv[4]) if len(argv) >= 5 else SFDR_N
            if len(argv) == 8:
                params.update(TRACK_TAU_NS=float(argv[5]), TRACK_K1=float(argv[6]), TRACK_K2=float(argv[7]),
                              TRACK_K3=0.0, TRACK_K4=0.0, TRACK_PWL=0)
            folder = os.path.dirname(os.path.abspath(argv[2]))
            s, fin, spur = model_sfdr(folder, params, float(argv[3]), n, f"model_sine_{n}")
            figs = {"sfdr_dbc": s, "sfdr_fin_mhz": fin / 1e6, "sfdr_spur_bin": spur}
    except (ModelError, gm.MeasureError, KeyError, ValueError, OSError) as e:
        print(f"guash_model {argv[1]}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
