#!/usr/bin/env python3
"""Figures of the sub-ADC's function run (benches/subadc.sp): decision times, return to zero, the deadline,
EN low and power, from $SIGNOFF_DIR/subadc.dat (ngspice wrdata, wr_singlescale, wr_vecnames); the supply from
$SIGNOFF_VDD. The trip points are the deck's own (bisection): this script does not print them.
`python3 scripts/subadc_measure.py plot SPEC_DIR OUT.png [FOOTER]` draws the decision-timing plot from a run of
the five corners (plot_decisions).

The run has seven holds (P1E falling starts each; P2's rise and fall bound the valid window) and, per hold,
the expected outputs (DP, DN) of EXPECT:
  1: -FS -> DN;  2: upper trip + 2 mV -> DP;  3: lower trip - 2 mV -> DN;  4: 0 -> neither;
  5: EN low, +FS -> neither;  6: EN low through the track, rising in the hold (ignored until the next track),
  -FS -> neither;  7: +FS -> DP.
Definitions (50 % of VDD for every time):
  dec_p_ns, dec_n_ns   DP's rise in hold 2, DN's rise in hold 3, after that hold's P1E fall (2 mV overdrive);
                       a decision that never comes reads as P2's fall;
  dec_p_vs_p2_ns, ...  the same against P2's rise (negative: decided before P2 rises);
  dec_fs_ns, dec_fs_vs_p2_ns   the later of the full-scale decisions (holds 1 and 7), after P1E's fall and
                       against P2's rise; dec_worst_vs_p2_ns the latest of the four against P2's rise;
  deadline_ns          the latest fall of the deadline window WIN after P2's rise over the enabled holds;
  func_ok, func_margin_v   1 when, in every hold, from 1 ns after P2 rises to P2's fall, an expected 1 stays above
                       0.9 VDD and an expected 0 below 0.1 VDD; the margin is the worst distance to those levels;
  rtz_ok, rtz_max_v, rtz_clear_ns   in each track after a hold, DP and DN below 0.1 VDD from 2 ns after P1
                       rises to P1E's fall (rtz_max_v the highest level); rtz_clear_ns the latest fall of a set
                       output after P1's rise; rtz_ok also needs it under 2 ns;
  both_high_v          the highest level that DP and DN reach together (min of the two) after the first track;
  late_ok, late_max_v, late_after_deadline_ns   the deadline DUT (its P2 rises before its comparators fire):
                       in every hold with an input past a threshold (LATE_FIRES) one of its comparators must fire
                       (SETU or SETL rising) after its WIN fell, and its DPL/DNL stay below 0.1 VDD; late_max_v
                       their highest level, late_after_deadline_ns the least time from WIN's fall to the firing
                       (0 where none fired);
  en_low_ok, en_low_max_v   hold 5 (EN low): DP, DN and the comparators' clock CK below 0.1 VDD;
  logic_ok             1 when func_ok, rtz_ok, late_ok and en_low_ok are 1 and both_high_v is under 0.1 VDD;
  power_uw             the block's supply power over three periods with EN high (from hold 1's P1E fall);
  power_en_low_uw      over the period that starts at hold 5's P1E fall (EN low throughout);
  clk_power_uw         the clock generator's power over the same three periods, with the block's loads.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from guash_measure import MeasureError, crossings, mean_over, read_wrdata  # noqa: E402

COLUMNS = ["v(p1)", "v(p1e)", "v(p2)", "v(dp)", "v(dn)", "v(en)", "v(xdut.win)", "v(xdut.ck)", "i(vdd)",
           "i(vddc)", "v(dpl)", "v(dnl)", "v(xlate.setu)", "v(xlate.setl)", "v(xlate.win)"]
EXPECT = [(0, 1), (1, 0), (0, 1), (0, 0), (0, 0), (0, 0), (1, 0)]
# the deadline DUT is enabled throughout: one of its comparators must fire in the full-scale holds; the 2 mV
# holds are past the main DUT's trip points, not its own (its mismatch differs), and hold 4's input is 0
LATE_FIRES = [1, 0, 0, 0, 1, 1, 1]
HOLDS = len(EXPECT)
VALID_AFTER_P2 = 1e-9
RTZ_AFTER_P1 = 2e-9


def first_after(times, t0, t1=np.inf):
    """The first of `times` in (t0, t1), or None."""
    sel = times[(times > t0) & (times < t1)]
    return float(sel[0]) if len(sel) else None


def schedule(t, d, vdd):
    """Per hold k: (P1E fall, P2 rise, P2 fall, P1 rise after it). Checks that there are HOLDS of them in order."""
    h = 0.5 * vdd
    p1e_f = crossings(t, d["v(p1e)"], h, "fall")
    p2_r = crossings(t, d["v(p2)"], h, "rise")
    p2_f = crossings(t, d["v(p2)"], h, "fall")
    p1_r = crossings(t, d["v(p1)"], h, "rise")
    if len(p1e_f) < HOLDS:
        raise MeasureError(f"{len(p1e_f)} falls of P1E, the run has {HOLDS} holds")
    out = []
    for k in range(HOLDS):
        a = float(p1e_f[k])
        r = first_after(p2_r, a)
        f = first_after(p2_f, a)
        n = first_after(p1_r, a)
        if r is None or f is None or n is None or not a < r < f < n:
            raise MeasureError(f"hold {k + 1}: no P1E fall, P2 rise, P2 fall, P1 rise in that order")
        out.append((a, r, f, n))
    return out


def figures(d, vdd):
    t = d["time"]
    h = 0.5 * vdd
    lo, hi = 0.1 * vdd, 0.9 * vdd
    if t[-1] - t[0] < 100e-9:
        raise MeasureError(f"record of {1e9 * (t[-1] - t[0]):.3g} ns is too short for {HOLDS} holds")
    sch = schedule(t, d, vdd)
    out = {}

    def rise_in(name, k):
        """The output's rise in hold k; a decision that never comes reads as P2's fall (the hold's end)."""
        a, _, f, _ = sch[k]
        x = first_after(crossings(t, d[name], h, "rise"), a - 0.2e-9, f)
        return f if x is None else x

    def window_max(name, t0, t1):
        m = (t >= t0) & (t <= t1)
        if not np.any(m):
            raise MeasureError(f"no samples of {name} in {t0:.4g}..{t1:.4g} s")
        return float(np.max(d[name][m]))

    def window_min(name, t0, t1):
        m = (t >= t0) & (t <= t1)
        if not np.any(m):
            raise MeasureError(f"no samples of {name} in {t0:.4g}..{t1:.4g} s")
        return float(np.min(d[name][m]))

    # decision times
    tp = rise_in("v(dp)", 1)
    tn = rise_in("v(dn)", 2)
    out["dec_p_ns"] = 1e9 * (tp - sch[1][0])
    out["dec_p_vs_p2_ns"] = 1e9 * (tp - sch[1][1])
    out["dec_n_ns"] = 1e9 * (tn - sch[2][0])
    out["dec_n_vs_p2_ns"] = 1e9 * (tn - sch[2][1])
    fs = [(rise_in("v(dn)", 0), 0), (rise_in("v(dp)", 6), 6)]
    out["dec_fs_ns"] = max(1e9 * (x - sch[k][0]) for x, k in fs)
    out["dec_fs_vs_p2_ns"] = max(1e9 * (x - sch[k][1]) for x, k in fs)
    out["dec_worst_vs_p2_ns"] = max(out["dec_p_vs_p2_ns"], out["dec_n_vs_p2_ns"], out["dec_fs_vs_p2_ns"])

    # the deadline window of the enabled holds
    win_f = crossings(t, d["v(xdut.win)"], h, "fall")
    dl = []
    for k in (0, 1, 2, 3, 6):
        x = first_after(win_f, sch[k][1] - 1e-9, sch[k][2])
        if x is None:
            raise MeasureError(f"the window WIN does not fall in hold {k + 1}")
        dl.append(1e9 * (x - sch[k][1]))
    out["deadline_ns"] = max(dl)

    # outputs in each hold's valid window
    margin = np.inf
    for k, want in enumerate(EXPECT):
        t0, t1 = sch[k][1] + VALID_AFTER_P2, sch[k][2]
        for name, w in zip(("v(dp)", "v(dn)"), want):
            m = window_min(name, t0, t1) - hi if w else lo - window_max(name, t0, t1)
            margin = min(margin, m)
    out["func_ok"] = int(margin >= 0)
    out["func_margin_v"] = margin

    # return to zero
    rtz = -np.inf
    clear = -np.inf
    for k in range(HOLDS - 1):
        p1r = sch[k][3]
        t1 = sch[k + 1][0]
        rtz = max(rtz, window_max("v(dp)", p1r + RTZ_AFTER_P1, t1), window_max("v(dn)", p1r + RTZ_AFTER_P1, t1))
        for name, w in zip(("v(dp)", "v(dn)"), EXPECT[k]):
            if w:
                x = first_after(crossings(t, d[name], h, "fall"), sch[k][2], t1)
                # an output that stays set reads as the whole track
                clear = max(clear, 1e9 * ((t1 if x is None else x) - p1r))
    out["rtz_max_v"] = rtz
    out["rtz_clear_ns"] = clear
    out["rtz_ok"] = int(rtz < lo and clear < 1e9 * RTZ_AFTER_P1)

    start = sch[0][0]
    both = np.minimum(d["v(dp)"], d["v(dn)"])[t >= start]
    out["both_high_v"] = float(np.max(both))

    # the deadline DUT
    late_max = max(window_max("v(dpl)", start, t[-1]), window_max("v(dnl)", start, t[-1]))
    lw_f = crossings(t, d["v(xlate.win)"], h, "fall")
    su = crossings(t, d["v(xlate.setu)"], h, "rise")
    sl = crossings(t, d["v(xlate.setl)"], h, "rise")
    after = np.inf
    for k in range(HOLDS):
        if not LATE_FIRES[k]:
            continue
        a, _, f, _ = sch[k]
        w = [x for x in lw_f if a - 5e-9 < x < a]
        s = [x for x in (first_after(su, a - 0.2e-9, f), first_after(sl, a - 0.2e-9, f)) if x is not None]
        if not w:
            raise MeasureError(f"deadline DUT: its window does not fall before hold {k + 1}")
        # no firing reads as 0: the check then proves nothing, and late_ok is 0
        after = min(after, 1e9 * (min(s) - w[-1]) if s else 0.0)
    out["late_max_v"] = late_max
    out["late_after_deadline_ns"] = after
    out["late_ok"] = int(late_max < lo and after > 0)

    # EN low
    a5, _, _, n5 = sch[4]
    en_max = max(window_max(x, a5, n5) for x in ("v(dp)", "v(dn)", "v(xdut.ck)"))
    if window_max("v(en)", a5, n5) > lo:
        raise MeasureError("EN is not low in hold 5")
    out["en_low_max_v"] = en_max
    out["en_low_ok"] = int(en_max < lo)

    # power: ngspice's source current is negative while the source delivers
    period = sch[1][0] - sch[0][0]
    out["power_uw"] = -1e6 * vdd * mean_over(t, d["i(vdd)"], sch[0][0], sch[0][0] + 3 * period)
    out["power_en_low_uw"] = -1e6 * vdd * mean_over(t, d["i(vdd)"], a5, a5 + period)
    out["clk_power_uw"] = -1e6 * vdd * mean_over(t, d["i(vddc)"], sch[0][0], sch[0][0] + 3 * period)
    out["logic_ok"] = int(all(out[k] for k in ("func_ok", "rtz_ok", "late_ok", "en_low_ok"))
                          and out["both_high_v"] < lo)
    if not out["power_uw"] > 0:
        raise MeasureError(f"supply power {out['power_uw']:.4g} uW is not positive")
    return out


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS = {"tt": (0, 0, 0), "ss_cold": (0, 114, 178), "ss_hot": (213, 94, 0), "ff_cold": (0, 158, 115),
          "ff_hot": (204, 121, 167)}


def plot_decisions(spec_dir, out, footer):
    """doc/guash_subadc_timing.png: in hold 2 (upper trip + 2 mV), DP (solid) and the deadline window WIN
    (dashed), both in units of VDD, against the time after P2 rises (50 %), one colour a corner; the legend gives
    dec_p_vs_p2_ns and deadline_ns as figures() reads them from the same record."""
    import pngplot as pp
    c = pp.Canvas(800, 560)
    ax = pp.Axes(c, (90, 40, 770, 330), (-0.5, 2.5), (-0.05, 1.05))
    ax.frame(xticks=[-0.5, 0, 0.5, 1.0, 1.5, 2.0, 2.5], yticks=[0, 0.5, 1])
    ax.labels("time after P2 rises (ns)", "level / VDD", "Sub-ADC: 2 mV decision (DP, solid) and deadline (WIN, dashed)")
    ax.vline(1.0, (200, 0, 0))
    entries = []
    for corner in CORNERS:
        folder = os.path.join(spec_dir, "subadc", corner)
        run = open(os.path.join(folder, "run.sp")).read()
        vdd = float(re.search(r"^\.param vdd=([0-9.]+)", run, re.M).group(1))
        d = read_wrdata(os.path.join(folder, "subadc.dat"), COLUMNS)
        f = figures(d, vdd)
        t0 = schedule(d["time"], d, vdd)[1][1]
        x = 1e9 * (d["time"] - t0)
        m = (x > -0.5) & (x < 2.5)
        ax.plot(x[m], d["v(dp)"][m] / vdd, COLORS[corner])
        ax.plot(x[m], d["v(xdut.win)"][m] / vdd, COLORS[corner], dash=(6, 4))
        entries.append((f"{corner:<8s}DP {f['dec_p_vs_p2_ns']:+.2f}  WIN {f['deadline_ns']:.2f} ns",
                        COLORS[corner], None))
    ax.legend(entries, corner="lower right")
    y = 400
    for line in ["Upper comparator, input 2 mV past its trip point, after a -FS hold; red line: DP/DN valid from "
                 "1 ns after P2 rises. A decision after WIN falls is not passed.", footer]:
        y = c.paragraph(20, y, line)
    c.img = c.img[:y + 6]
    c.save(out)


def main(argv):
    if len(argv) >= 2 and argv[1] == "plot":
        if len(argv) < 4:
            print(f"usage: {argv[0]} plot SPEC_DIR OUT.png [FOOTER]", file=sys.stderr)
            return 2
        plot_decisions(argv[2], argv[3], argv[4] if len(argv) > 4 else "")
        return 0
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = os.environ.get("SIGNOFF_DIR", ".")
        d = read_wrdata(os.path.join(folder, "subadc.dat"), COLUMNS)
        figs = figures(d, vdd)
    except (MeasureError, KeyError, ValueError) as e:
        print(f"subadc_measure: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
