#!/usr/bin/env python3
"""Measurements of the design review's repairs: read what a deck wrote (ngspice wrdata), print `name = value`.

    python3 scripts/guash_review.py inner_loop     (post of benches/inner_loop.sp)
    python3 scripts/guash_review.py kick_exit      (post of benches/kick_exit.sp)
    python3 scripts/guash_review.py input_cm       (post of benches/input_cm.sp)
    python3 scripts/guash_review.py input_cm_sweep RUN_DIR CORNER...   (a sweep's runs: transfer and range)

Used as a bench's post script, like scripts/guash_measure.py (whose readers it shares): it runs in the project's
root after each run of the deck, reads $SIGNOFF_DIR/BENCH.dat and the run's log ($SIGNOFF_DIR/run.log), and
takes the supply from $SIGNOFF_VDD. Every function raises MeasureError on a missing, short or garbled input;
main() then exits non-zero, so a figure that cannot be measured is never printed as a pass.

Definitions:
  inner_loop  the gain L of the core's cross-coupled inner loop in the non-overlap gap, from two AC runs at the
              gap's operating point: v1 = the summing nodes' differential response (AIN - AIP) to a differential
              injection through small capacitors with the loop active, v0 the same with OUTP and OUTN
              AC-grounded. The summing nodes see Y0 * vd = i + Y_f * vod with vod = -A vd, so vd = (i / Y0) /
              (1 - L): L = 1 - v0 / v1, the loop's differential-mode (half-circuit) gain; the round trip
              AIN -> OUTP -> AIP -> OUTN -> AIN is L^2, and both reach 1 together, where the amplifier latches.
              inner_loop_gain = the largest |L| over the band, inner_loop_re = the real part of L there
              (positive: positive feedback), inner_loop_f_mhz = its frequency, inner_loop_lf = |L| at the lowest
              frequency. The deck's operating point must agree with its transient within 2 mV (op_err_mv).
              Diagnostics at the lowest frequency: gap_gain_db = the amplifier's differential gain in the gap,
              sum_node_ff = each summing node's capacitance with the outputs grounded (2 Ci / |v0|, Ci = 1 fF),
              cross_ff = Re(L) * sum_node_ff / gain, the net capacitance from each summing node to the opposite
              output (the neutralising MIM less the inverter's own gate-drain capacitance).
  kick_exit   each hold after TEST falls (cycle 1 = the first hold that starts after it), read 8.5 ns after P2
              rises (50 %): gain = (OUTP - OUTN) / (INP - INN at P2's rise, the held input), its signed error in %,
              the common mode (OUTP + OUTN)/2 - VCMI in mV and VCTRL. Settled values: the last four holds, each
              polarity's two (they must agree within a quarter of the settle band). A count is the last cycle
              outside its band (0: inside from cycle 1 on): gain_rows_cycles (|error| <= 6 %), cm_rows_cycles
              (+-30 mV), gain_settle_cycles (within 0.1 % of the settled gain of the same polarity),
              cm_settle_cycles (2 mV), vctrl_settle_cycles (1 % of its settled value). VCTRL must have been
              kicked (KICK high and VCTRL above 0.9 VDD in the cycle before TEST fell) or the run fails.
  input_cm    the last four holds (two a polarity), read as kick_exit's: in_cm_mv = the input's common mode
              (INP + INN)/2 - VCMI at P2's rise, ocm_mv = the held common mode - VCMI (mean of the four),
              ocm_pos_mv / ocm_neg_mv each polarity's last, ocm_drift_mv = the largest change between a hold and
              the same polarity's one cycle pair later (the CM loop must have settled: at most 1 mV),
              gain_err_pct = signed mean gain error.
  input_cm_sweep  at each corner, the runs of a sweep (RUN_DIR/input_cm/CORNER_dcm_*/post.log, one dcm each): the
              transfer d(ocm)/d(in_cm) by a least-squares line, and the input common-mode range (less VCMI) that
              keeps the held common mode within +-30 mV, the held CM taken linear between the runs (the stretch
              nearest zero input CM); an end that the sweep does not reach reads as beyond its last point.
"""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from guash_measure import (MeasureError, OP_ERR_MAX_MV, READ_NS, crossings, holds, log_figure,  # noqa: E402
                           read_wrdata, value_at)


# ---------------------------------------------------------------- inner loop

INNER_COLUMNS = ("real(v1)", "imag(v1)", "real(v0)", "imag(v0)", "real(ag)", "imag(ag)")
INJECT_F = 1e-15       # the deck's injection capacitors, CIJP and CIJN


def inner_loop_figures(d, log_text):
    """Figures of the inner_loop bench from its record d (read_wrdata's keys) and the run's log."""
    op_err = log_figure(log_text, "op_err_mv")
    if not op_err <= OP_ERR_MAX_MV:
        raise MeasureError(f"operating point differs from the transient by {op_err:.3g} mV (> {OP_ERR_MAX_MV} mV)")
    f = d["time"]
    if len(f) < 10 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("the record's frequencies are not positive and increasing")
    v1 = d["real(v1)"] + 1j * d["imag(v1)"]
    v0 = d["real(v0)"] + 1j * d["imag(v0)"]
    if np.any(v1 == 0) or np.any(v0 == 0):
        raise MeasureError("the summing nodes do not respond to the injection at some frequency")
    loop = 1 - v0 / v1
    i = int(np.argmax(np.abs(loop)))
    a0 = abs(d["real(ag)"][0] + 1j * d["imag(ag)"][0])
    if not a0 > 0:
        raise MeasureError("the amplifier has no gain in the gap")
    c_sum = 2 * INJECT_F / abs(v0[0])
    return {
        "inner_loop_gain": float(abs(loop[i])),
        "inner_loop_re": float(loop[i].real),
        "inner_loop_f_mhz": float(f[i] / 1e6),
        "inner_loop_lf": float(abs(loop[0])),
        "gap_gain_db": 20 * float(np.log10(a0)),
        "sum_node_ff": c_sum * 1e15,
        "cross_ff": float(loop[0].real) * c_sum / a0 * 1e15,
    }


# ---------------------------------------------------------------- held samples

MIN_INPUT_V = 0.1      # a held input below this is not one of the deck's known full-scale inputs
GAIN_ROW_PCT = 6.0
CM_ROW_MV = 30.0
GAIN_SETTLE = 0.001    # 0.1 % of the settled gain
CM_SETTLE_MV = 2.0
VCTRL_SETTLE = 0.01


def held_samples(d, vdd, after=None):
    """Each hold (that starts after time `after`, and is read inside the record): dicts of the read time, the
    held input (INP - INN at P2's rise), the gain, its signed error in %, the common mode - VCMI in mV and VCTRL
    in V, 8.5 ns after P2 rises."""
    t = d["time"]
    out = []
    for r, _, _ in holds(t, d["p2"], vdd):
        if after is not None and r <= after:
            continue
        tr = r + READ_NS * 1e-9
        if tr > t[-1]:
            break
        vin = value_at(t, d["inp"] - d["inn"], r)
        if abs(vin) < MIN_INPUT_V:
            raise MeasureError(f"the held input at {r * 1e9:.1f} ns is {vin * 1e3:.1f} mV, not a known full-scale "
                               f"input")
        od = value_at(t, d["outp"] - d["outn"], tr)
        out.append({"t": tr, "vin": vin, "gain": od / vin, "err_pct": (od / vin - 1) * 100,
                    "ocm_mv": (value_at(t, (d["outp"] + d["outn"]) / 2 - d["vcmi"], tr)) * 1e3,
                    "icm_mv": (value_at(t, (d["inp"] + d["inn"]) / 2 - d["vcmi"], r)) * 1e3,
                    "vctrl": value_at(t, d["vctrl"], tr) if "vctrl" in d else None})
    return out


def last_outside(values, inside):
    """The 1-based index of the last value for which inside(index, value) is false; 0 if there is none."""
    n = 0
    for k, v in enumerate(values, start=1):
        if not inside(k, v):
            n = k
    return n


def kick_exit_figures(d, vdd):
    t = d["time"]
    rises = crossings(t, d["test"], 0.5 * vdd, "rise")
    falls = crossings(t, d["test"], 0.5 * vdd, "fall")
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise MeasureError("TEST does not rise once and then fall once")
    tf = float(falls[0])
    w = (t >= tf - 20e-9) & (t <= tf)
    if not np.any(d["kick"][w] > 0.5 * vdd):
        raise MeasureError("KICK was not high in the cycle before TEST fell")
    if not np.max(d["vctrl"][w]) > 0.9 * vdd:
        raise MeasureError(f"VCTRL reached only {np.max(d['vctrl'][w]):.3f} V in the kick cycle")
    hs = held_samples(d, vdd, after=tf)
    if len(hs) < 12:
        raise MeasureError(f"{len(hs)} holds after TEST fell, need 12 or more")
    last = hs[-4:]
    pols = {+1: [h for h in last if h["vin"] > 0], -1: [h for h in last if h["vin"] < 0]}
    if len(pols[+1]) != 2 or len(pols[-1]) != 2:
        raise MeasureError("the last four holds are not two of each polarity")
    g_set, c_set = {}, {}
    for p, pair in pols.items():
        g_set[p] = (pair[0]["gain"] + pair[1]["gain"]) / 2
        c_set[p] = (pair[0]["ocm_mv"] + pair[1]["ocm_mv"]) / 2
        if abs(pair[0]["gain"] - pair[1]["gain"]) > GAIN_SETTLE / 4 * abs(g_set[p]):
            raise MeasureError("the held gain has not settled by the end of the record")
        if abs(pair[0]["ocm_mv"] - pair[1]["ocm_mv"]) > CM_SETTLE_MV / 4:
            raise MeasureError("the held common mode has not settled by the end of the record")
    v_set = float(np.mean([h["vctrl"] for h in last]))

    def pol(h):
        return 1 if h["vin"] > 0 else -1

    for k, h in enumerate(hs, start=1):
        print(f"# cycle {k:2d}: input {h['vin'] * 1e3:+7.1f} mV, gain error {h['err_pct']:+8.3f} %, "
              f"CM - VCMI {h['ocm_mv']:+7.2f} mV, VCTRL {h['vctrl'] * 1e3:7.1f} mV")
    return {
        "gain_rows_cycles": last_outside(hs, lambda k, h: abs(h["err_pct"]) <= GAIN_ROW_PCT),
        "cm_rows_cycles": last_outside(hs, lambda k, h: abs(h["ocm_mv"]) <= CM_ROW_MV),
        "gain_settle_cycles": last_outside(hs, lambda k, h: abs(h["gain"] - g_set[pol(h)])
                                           <= GAIN_SETTLE * abs(g_set[pol(h)])),
        "cm_settle_cycles": last_outside(hs, lambda k, h: abs(h["ocm_mv"] - c_set[pol(h)]) <= CM_SETTLE_MV),
        "vctrl_settle_cycles": last_outside(hs, lambda k, h: abs(h["vctrl"] - v_set) <= VCTRL_SETTLE * v_set),
        "gain_err_settled_pct": float(np.mean([h["err_pct"] for h in last])),
        "ocm_settled_mv": float(np.mean([h["ocm_mv"] for h in last])),
        "vctrl_settled_mv": v_set * 1e3,
        "vctrl_at_exit_mv": value_at(t, d["vctrl"], tf) * 1e3,
    }


ICM_DRIFT_MV = 1.0


def input_cm_figures(d, vdd):
    hs = held_samples(d, vdd)
    if len(hs) < 8:
        raise MeasureError(f"{len(hs)} holds, need 8 or more")
    last = hs[-4:]
    if [h["vin"] > 0 for h in last] not in ([True, False, True, False], [False, True, False, True]):
        raise MeasureError("the last four holds do not alternate in polarity")
    drift = max(abs(last[i + 2]["ocm_mv"] - last[i]["ocm_mv"]) for i in (0, 1))
    if drift > ICM_DRIFT_MV:
        raise MeasureError(f"the held common mode still moves by {drift:.2f} mV a cycle pair: not settled")
    pos = [h for h in last if h["vin"] > 0][-1]
    neg = [h for h in last if h["vin"] < 0][-1]
    return {
        "in_cm_mv": float(np.mean([h["icm_mv"] for h in last])),
        "ocm_mv": float(np.mean([h["ocm_mv"] for h in last])),
        "ocm_pos_mv": pos["ocm_mv"],
        "ocm_neg_mv": neg["ocm_mv"],
        "ocm_drift_mv": drift,
        "gain_err_pct": float(np.mean([h["err_pct"] for h in last])),
    }


def cm_range(x, y, limit=CM_ROW_MV):
    """(low, high): the input CM between which the held CM stays within +-limit, with the held CM (y) linear
    between the runs (x, sorted): of the stretches where it is inside, the one nearest zero input CM. None at an end
    that the sweep does not reach. A sweep whose line never enters the window fails."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    spans = []
    for xa, xb, ya, yb in zip(x[:-1], x[1:], y[:-1], y[1:]):
        lo, hi = xa, xb                       # the part of the segment where -limit <= y <= limit
        for bound, keep_above in ((-limit, True), (limit, False)):
            if ya == yb:
                if (ya < bound) == keep_above and ya != bound:
                    lo, hi = 1.0, 0.0         # the whole segment is outside
                continue
            xc = xa + (bound - ya) * (xb - xa) / (yb - ya)
            rising = yb > ya
            if rising == keep_above:
                lo = max(lo, xc)
            else:
                hi = min(hi, xc)
        if lo <= hi:
            if spans and abs(spans[-1][1] - lo) < 1e-12:
                spans[-1][1] = hi             # joins the stretch before
            else:
                spans.append([lo, hi])
    if not spans:
        raise MeasureError(f"the held common mode is outside +-{limit:g} mV at every input CM of the sweep")
    low, high = min(spans, key=lambda sp: 0.0 if sp[0] <= 0 <= sp[1] else min(abs(sp[0]), abs(sp[1])))
    return (None if low == x[0] else float(low)), (None if high == x[-1] else float(high))


def input_cm_sweep(run_dir, corner):
    """{'transfer', 'low_mv', 'high_mv', 'points'} from the post logs of RUN_DIR/input_cm/CORNER_dcm_* (one a dcm)."""
    pts = []
    for folder in sorted(glob.glob(os.path.join(run_dir, "input_cm", corner + "*"))):
        name = os.path.basename(folder)
        if name != corner and not name.startswith(corner + "_dcm_"):     # signoff's folder: CORNER_dcm_VALUE
            continue
        log = os.path.join(folder, "post.log")
        if not os.path.isfile(log):
            raise MeasureError(f"no {log}")
        text = open(log, errors="replace").read()
        pts.append((log_figure(text, "in_cm_mv"), log_figure(text, "ocm_mv")))
    if len(pts) < 3:
        raise MeasureError(f"{len(pts)} runs of input_cm at {corner} under {run_dir}, need 3 or more")
    pts.sort()
    x = np.array([p[0] for p in pts])
    y = np.array([p[1] for p in pts])
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"two runs at {corner} share an input common mode")
    slope = float(np.polyfit(x, y, 1)[0])
    low, high = cm_range(x, y)
    return {"transfer": slope, "low_mv": low, "high_mv": high, "points": pts}


# ---------------------------------------------------------------- main

HELD_COLUMNS = {"p2": "v(xth.p2)", "outp": "v(outp)", "outn": "v(outn)", "inp": "v(inp)", "inn": "v(inn)",
                "vcmi": "v(vcmi)", "vctrl": "v(xth.vctrl)"}
BENCHES = {"inner_loop": INNER_COLUMNS,
           "kick_exit": {**HELD_COLUMNS, "test": "v(test)", "kick": "v(xth.kick)"},
           "input_cm": HELD_COLUMNS}


def run(bench, folder, vdd=None):
    """The figures of one run of `bench` whose files are in folder (BENCH.dat, and run.log for inner_loop)."""
    columns = BENCHES[bench]
    if bench == "inner_loop":
        d = read_wrdata(os.path.join(folder, f"{bench}.dat"), list(columns))
        log = os.path.join(folder, "run.log")
        if not os.path.isfile(log):
            raise MeasureError(f"no log {log}")
        return inner_loop_figures(d, open(log, errors="replace").read())
    raw = read_wrdata(os.path.join(folder, f"{bench}.dat"), list(columns.values()))
    d = {"time": raw["time"], **{k: raw[c] for k, c in columns.items()}}
    if vdd is None or not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply {vdd} V is not one of this design's")
    return kick_exit_figures(d, vdd) if bench == "kick_exit" else input_cm_figures(d, vdd)


def sweep_main(args):
    """input_cm_sweep RUN_DIR CORNER...: one line a corner."""
    if len(args) < 2:
        raise MeasureError("input_cm_sweep needs RUN_DIR and one or more corners")
    for corner in args[1:]:
        r = input_cm_sweep(args[0], corner)

        def fmt(v, end):
            return f"{v:+.0f}" if v is not None else f"beyond {end:+.0f}"
        pts = ", ".join(f"{x:+.0f} -> {y:+.1f}" for x, y in r["points"])
        print(f"{corner}: transfer {r['transfer']:.3f}; held CM within +-30 mV for an input CM of "
              f"{fmt(r['low_mv'], r['points'][0][0])} .. {fmt(r['high_mv'], r['points'][-1][0])} mV about VCMI "
              f"(input CM -> held CM, mV: {pts})")


def main(argv):
    if len(argv) >= 2 and argv[1] == "input_cm_sweep":
        try:
            sweep_main(argv[2:])
        except MeasureError as e:
            print(f"guash_review input_cm_sweep: {e}", file=sys.stderr)
            return 1
        return 0
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}|input_cm_sweep}}", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
        figs = run(bench, os.environ.get("SIGNOFF_DIR", "."), vdd)
    except (MeasureError, KeyError, ValueError) as e:
        print(f"guash_review {bench}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
