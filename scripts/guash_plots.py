#!/usr/bin/env python3
"""The datasheet's plots, drawn from the records that a sign-off run's benches leave (doc/*.png).

    python3 scripts/guash_plots.py SPEC_DIR [--model-dir DIR] [--out doc] [--run TEXT] [--partial]

SPEC_DIR is a run's spec folder: build/signoff/guash/spec after `signoff run signoff/guash.toml`, or
build/X/spec after `signoff sim signoff/guash.toml tran ac --corner ... --out build/X`. At each of the five
locked corners it must hold tran/CORNER (tran.dat, run.sp, post.log) and ac/CORNER (ac.dat, post.log), and it
must hold values.csv. The model's spectrum reads model/ss_cold/ under --model-dir (default SPEC_DIR):
model_sine.txt (the model's held samples of a sine near Nyquist) and command.log (the SFDR that the bench
printed). TEXT names the run in each plot's footer; the footer also names what the figures come from (the run's
netlists folder: extracted cells, schematic rest; or the real-number model).

Plots (the datasheet's definitions, the same as scripts/guash_measure.py's):
  guash_settling.png  |OUTP-OUTN - its own final value| / |final value| in % over the hold, from P2's rise (50 %),
                      worst of the two full-scale polarities at each instant, one curve a corner; the final
                      value is the same hold stretched, read 60 ns after P2 rises. Its value at 8.5 ns must equal
                      tran_figures' settle_err_pct from the same record and the settle_err_pct that the run's
                      post printed, or the plot fails.
  guash_gain.png      closed-loop gain error (gain_err_pct of the tran post) and open-loop differential DC gain
                      (gain_db of the ac post) at the five corners, with the limits, the worst corner of each and
                      the spread of the open-loop gain; where values.csv holds the rows gain_error and
                      ol_gain_CORNER, they must agree with the posts.
  guash_loop_bode.png |T| in dB and its phase for the hold-phase differential loop, T from Middlebrook's double
                      injection (guash_measure.loop_gain of dm_vu and dm_ix), with the unity-gain frequency and
                      phase margin (guash_measure.phase_margin) at each corner; the margin must equal the post's
                      pm_deg within 0.01 deg. A corner whose ac post refused its record is not drawn.
  guash_model_spectrum.png  the DFT of the model's held samples (no window: the record is coherent), in dBc
                      against the fundamental, one-sided power with DC left out, with the largest spur and the
                      SFDR marked; the SFDR must equal the bench's printed sfdr_dbc within 0.01 dB.
The plots are drawn with matplotlib (Agg backend, no display), 800 pixels wide, with the notes and the footer
under the axes. Every missing, short or garbled record raises PlotError: main() prints it and exits non-zero. With --partial, a
corner whose tran or ac record or post cannot be drawn is left out of its plots, which name it with its reason
(the post's own error where it refused the record), and main() says so on stderr; the model's record is never
optional.
"""
import csv
import math
import os
import re
import sys

import io
import textwrap

import matplotlib
matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own dependency)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import guash_measure as gm  # noqa: E402
import results_table as rt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# colour-blind safe set, one a corner
COLORS = {"tt": "#000000", "ss_cold": "#0072b2", "ss_hot": "#d55e00", "ff_cold": "#009e73", "ff_hot": "#cc79a7"}
LIMIT = "#c80000"
GREY = "#808080"
SETTLE_LIMIT_PCT = 0.2
GAIN_ERR_LIMIT_PCT = 6.0
OL_GAIN_MIN_DB = 30.0
OL_SPREAD_MAX_DB = 3.0
SFDR_MIN_DBC = 50.0
FCLK_HZ = 50e6
ERR_FLOOR_PCT = 1e-5     # the tran record's 8 digits on a 0.5 V step resolve about 2e-6 %


class PlotError(Exception):
    """A record cannot give the plot (missing, short, garbled or inconsistent)."""


# ---------------------------------------------------------------- records

def corner_vdd(folder):
    """The supply of a corner's run, from the `.param vdd=` lines of the deck that signoff wrote (run.sp): the
    corner's header sets it, and the deck may repeat it; all must agree."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise PlotError(f"no deck {deck}")
    m = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", open(deck, errors="replace").read(), flags=re.M | re.I)
    try:
        values = {float(v) for v in m}
    except ValueError:
        raise PlotError(f"{deck}: a '.param vdd=' value is not a number")
    if len(values) != 1:
        raise PlotError(f"{deck}: '.param vdd=' lines give {sorted(values)}, need one value")
    vdd = values.pop()
    if not 1.0 < vdd < 2.5:
        raise PlotError(f"{deck}: vdd {vdd} V is not a supply of this design")
    return vdd


def load_bench(spec_dir, bench, corner):
    folder = os.path.join(spec_dir, bench, corner)
    try:
        return gm.load(bench, os.path.join(folder, f"{bench}.dat")), folder
    except gm.MeasureError as e:
        raise PlotError(str(e))


def read_values(path):
    """values.csv of a run as {row: {where: value}}; an unreadable or duplicated entry fails."""
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row, where and value columns")
        for n, r in enumerate(reader, start=2):
            if r["row"] is None or r["where"] is None or r["value"] is None:
                raise PlotError(f"{path}:{n}: short line")
            try:
                v = float(r["value"])
            except ValueError:
                raise PlotError(f"{path}:{n}: value {r['value']!r} is not a number")
            if not math.isfinite(v):
                raise PlotError(f"{path}:{n}: value {r['value']!r} is not finite")
            if r["where"] in out.setdefault(r["row"], {}):
                raise PlotError(f"{path}:{n}: {r['row']} at {r['where']} twice")
            out[r["row"]][r["where"]] = v
    return out


def source_text(spec_dir):
    """What the run's figures come from: its netlists folder (beside spec/) names the extracted cells."""
    run_dir = os.path.dirname(os.path.abspath(spec_dir))
    try:
        cells = rt.extracted_cells(run_dir)
    except rt.TableError as e:
        raise PlotError(str(e))
    schematic = any(n.endswith(".schematic.spice") for n in os.listdir(os.path.join(run_dir, "netlists")))
    if not cells:
        return "schematics"
    return "extracted " + ", ".join(cells) + (", schematic rest" if schematic else "")


# ---------------------------------------------------------------- 1. settling

def settling_curve(d, vdd, step_ns=0.01):
    """The held output's settling error over the read holds of the tran record d (guash_measure.load's keys).

    Returns (tau_ns, err_pct, read_pct): time from P2's rise (50 %) to the earlier P2 fall of the two read holds,
    the worst over the two polarities of |od - final| / |final| in %, and its value 8.5 ns after P2 rises, which
    must equal tran_figures' settle_err_pct."""
    try:
        figs = gm.tran_figures(d, vdd)  # validates the schedule and the inputs, and gives the row's figure
    except gm.MeasureError as e:
        raise PlotError(str(e))
    t = d["time"]
    hs = gm.holds(t, d["p2"], vdd)
    durations = [f - r for r, _, f in hs]
    c = [i for i, dur in enumerate(durations) if dur > (gm.FINAL_NS + 2) * 1e-9][0]
    a, b, dd = c - 2, c - 1, c + 1
    od = d["outp"] - d["outn"]
    length = min(hs[a][2] - hs[a][0], hs[b][2] - hs[b][0])
    tau = np.union1d(np.arange(0.0, length, step_ns * 1e-9), [gm.READ_NS * 1e-9])
    errs = []
    for read, fin in ((a, c), (b, dd)):
        final = gm.value_at(t, od, hs[fin][0] + gm.FINAL_NS * 1e-9)
        errs.append(np.abs(np.interp(hs[read][0] + tau, t, od) - final) / abs(final) * 100)
    err = np.maximum(errs[0], errs[1])
    read_pct = float(err[np.argmin(np.abs(tau - gm.READ_NS * 1e-9))])
    if abs(read_pct - figs["settle_err_pct"]) > 1e-9 * max(1.0, figs["settle_err_pct"]):
        raise PlotError(f"the curve reads {read_pct:.6g} % at {gm.READ_NS} ns, the bench's figure is "
                        f"{figs['settle_err_pct']:.6g} %")
    return tau * 1e9, err, read_pct


def sig2(v):
    """Two significant digits: 0.048, 0.0022, below 0.001 as 8.3e-6."""
    if v == 0 or abs(v) >= 1e-3:
        return f"{v:.2g}"
    mant, exp = f"{v:.1e}".split("e")
    return f"{mant}e{int(exp)}"


WIDTH_IN, DPI = 8.0, 100           # 800 pixels wide
NOTE_PT, NOTE_CHARS = 9, 118       # notes under the axes: font size and wrap width (characters)
LINE_IN = NOTE_PT * 1.3 / 72       # one note line
MAX_HEIGHT_IN = 7.0                # a plot whose notes need more is refused


def figure(plot_h_in, lines):
    """A figure WIDTH_IN wide: plot_h_in inches for the axes (their labels and title included) above the
    paragraphs `lines`, wrapped, the last one (the footer) at the bottom. Returns (fig, inch): inch(left, bottom,
    width, height) turns an axes rectangle in inches (bottom measured up from the top of the notes) into the
    figure fractions that add_axes takes."""
    wrapped = [w for line in lines for w in (textwrap.wrap(line, NOTE_CHARS) or [""])]
    notes_h = len(wrapped) * LINE_IN + 0.2
    h = plot_h_in + notes_h
    if h > MAX_HEIGHT_IN:
        raise PlotError(f"the notes under the plot need {notes_h:.2f} in, the figure may be {MAX_HEIGHT_IN:g} in tall")
    fig = Figure(figsize=(WIDTH_IN, h), dpi=DPI)
    fig.text(0.2 / WIDTH_IN, (notes_h - 0.1) / h, "\n".join(wrapped), ha="left", va="top", fontsize=NOTE_PT,
             linespacing=1.3)

    def inch(left, bottom, width, height):
        return [left / WIDTH_IN, (notes_h + bottom) / h, width / WIDTH_IN, height / h]
    return fig, inch


def save(fig, path):
    """PNG at DPI with no software stamp, reduced to a 64-colour palette (the curves' few colours and their
    anti-aliased edges), so that each plot stays a small file."""
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png")
    buf.seek(0)
    with Image.open(buf) as img:
        img.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE) \
            .save(path, format="PNG", optimize=True)


def limit_line(ax, y, text, x_text, ha="left"):
    ax.axhline(y, color=LIMIT, ls="--", lw=1.2)
    ax.annotate(text, (x_text, y), xytext=(0, 3), textcoords="offset points", color=LIMIT, ha=ha, va="bottom")


def missing_lines(missing):
    """One paragraph naming the corners not drawn, each with its bench and reason."""
    if not missing:
        return []
    return ["Not drawn: " + "; ".join(f"{corner} ({what}: {reason})" for what, corner, reason in missing) + "."]


def plot_settling(curves, footer, path, missing=()):
    """curves: {corner: (tau_ns, err_pct, read_pct)}; missing: (what, corner, reason) of corners not drawn."""
    if not curves:
        raise PlotError("no corner to draw")
    fig, inch = figure(4.1, ["Legend: the error at 8.5 ns (the settle row's figure). Below 1e-5 % (the record's "
                             "resolution) drawn at the axis."] + missing_lines(missing) + [footer])
    xmax = math.ceil(max(float(v[0][-1]) for v in curves.values()))
    ax = fig.add_axes(inch(0.9, 0.55, 6.9, 3.2))
    ax.set_yscale("log")
    ax.set_xlim(0, xmax)
    ax.set_ylim(ERR_FLOOR_PCT, 100)
    ax.set_xticks(range(0, xmax + 1))
    ax.grid(True, which="major", color="#e0e0e0", lw=0.8)
    ax.set_xlabel("time after P2 rises (ns)")
    ax.set_ylabel("|error| (%)")
    ax.set_title("Held output settling, worst of the +FS and -FS steps")
    limit_line(ax, SETTLE_LIMIT_PCT, "0.2 % limit", xmax - 0.1, ha="right")
    ax.axvline(gm.READ_NS, color=GREY, ls="--", lw=1.2)
    ax.annotate("read at 8.5 ns", (gm.READ_NS, 100), xytext=(-4, -4), textcoords="offset points", color=GREY,
                ha="right", va="top")
    for corner, (tau, err, read) in curves.items():
        ax.plot(tau, np.maximum(err, ERR_FLOOR_PCT), color=COLORS[corner], lw=1.5,
                label=f"{corner:<8s}{sig2(read)} %")
    ax.legend(loc="lower left", prop={"family": "monospace", "size": 9})
    save(fig, path)


# ---------------------------------------------------------------- 2. gain

def post_figures(folder, names):
    """Figures `NAME = value` of a corner's post.log (what the bench's post script printed). A missing log or
    figure fails, with the log's first line as the reason (the post's own error, where it failed)."""
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        raise PlotError(f"no {log}")
    text = open(log, errors="replace").read()
    try:
        return {n: gm.log_figure(text, n) for n in names}
    except gm.MeasureError:
        first = text.strip().splitlines()[0] if text.strip() else "empty post.log"
        raise PlotError(re.sub(r"^guash_measure \w+: ", "", first))


def agree(a, b, rel=1e-4):
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-30)


def check_values(values, table):
    """Where values.csv holds a corner's gain_error or ol_gain_CORNER row, it must agree with the posts."""
    for corner, (ge, db) in table.items():
        for row, v in (("gain_error", ge), (f"ol_gain_{corner}", db)):
            if v is None or corner not in values.get(row, {}):
                continue
            if not agree(values[row][corner], v):
                raise PlotError(f"values.csv gives {row} {values[row][corner]:.6g} at {corner}, the bench printed "
                                f"{v:.6g}")


def worst_gain(table):
    """(corner of the largest gain error, corner of the lowest open-loop gain, open-loop gain spread in dB) over
    the corners that have each figure (None where no corner has it)."""
    ges = {k: v[0] for k, v in table.items() if v[0] is not None}
    dbs = {k: v[1] for k, v in table.items() if v[1] is not None}
    ge = max(ges, key=ges.get) if ges else None
    ol = min(dbs, key=dbs.get) if dbs else None
    return ge, ol, (max(dbs.values()) - min(dbs.values())) if dbs else None


def plot_gain(table, footer, path, missing=()):
    """table: {corner: (gain_err_pct or None, ol_gain_db or None)}; a corner without a figure reads "none"."""
    ge_worst, ol_worst, spread = worst_gain(table)
    summary = []
    if ge_worst:
        summary.append(f"Worst gain error {table[ge_worst][0]:.2f} % ({ge_worst}).")
    if ol_worst:
        summary.append(f"Lowest open-loop gain {table[ol_worst][1]:.1f} dB ({ol_worst}), spread {spread:.2f} dB "
                       f"(at most {OL_SPREAD_MAX_DB:g})" + (" over the corners drawn." if missing else "."))
    fig, inch = figure(3.8, [" ".join(summary)] + missing_lines(missing) + [footer])
    names = list(table)
    xs = list(range(len(names)))
    cats = [n.replace("_", "\n") for n in names]
    # left: closed-loop gain error
    a1 = fig.add_axes(inch(0.8, 0.6, 2.9, 2.9))
    a1.set_xlim(-0.6, len(names) - 0.4)
    a1.set_ylim(0, 7)
    a1.set_xticks(xs, cats)
    a1.grid(True, axis="y", color="#e0e0e0", lw=0.8)
    a1.set_axisbelow(True)
    a1.set_ylabel("gain error (%)")
    a1.set_title("Closed-loop gain error")
    limit_line(a1, GAIN_ERR_LIMIT_PCT, "6 % limit", -0.5)
    for x, n in zip(xs, names):
        v = table[n][0]
        if v is None:
            a1.text(x, 0.5, "none", color=LIMIT, ha="center", va="bottom")
            continue
        a1.bar(x, v, 0.6, color=COLORS[n])
        a1.annotate(f"{v:.2f}", (x, v), xytext=(0, 3), textcoords="offset points", ha="center", va="bottom")
    # right: open-loop gain
    dbs = [v[1] for v in table.values() if v[1] is not None]
    lo = min([28.0] + [math.floor(v) - 1 for v in dbs])
    hi = max([38.0] + [math.ceil(v) + 1 for v in dbs])
    a2 = fig.add_axes(inch(4.8, 0.6, 2.9, 2.9))
    a2.set_xlim(-0.6, len(names) - 0.4)
    a2.set_ylim(lo, hi)
    a2.set_xticks(xs, cats)
    a2.grid(True, color="#e0e0e0", lw=0.8)
    a2.set_axisbelow(True)
    a2.set_ylabel("gain (dB)")
    a2.set_title("Open-loop DC gain")
    limit_line(a2, OL_GAIN_MIN_DB, "30 dB limit", -0.5)
    for x, n in zip(xs, names):
        v = table[n][1]
        if v is None:
            a2.text(x, lo + 0.5, "none", color=LIMIT, ha="center", va="bottom")
            continue
        a2.plot([x], [v], "s", color=COLORS[n], ms=8)
        a2.annotate(f"{v:.1f}", (x, v), xytext=(0, 6), textcoords="offset points", ha="center", va="bottom")
    save(fig, path)


# ---------------------------------------------------------------- 3. loop gain

def bode(d):
    """(f, |T| in dB, phase of T in degrees unwrapped from the lowest frequency, phase margin, unity-gain
    frequency) of the hold-phase differential loop in the ac record d (guash_measure.load's keys)."""
    f = d["time"]
    if len(f) < 10 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise PlotError("the ac record's frequencies are not positive and increasing")
    t = gm.loop_gain(d["dm_vu_re"] + 1j * d["dm_vu_im"], d["dm_ix_re"] + 1j * d["dm_ix_im"])
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise PlotError("the loop gain is not finite and non-zero at every frequency")
    try:
        pm, fc = gm.phase_margin(f, t)
    except gm.MeasureError as e:
        raise PlotError(str(e))
    return f, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t))), pm, fc


def fmt_hz(f):
    for unit, k in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if f >= k:
            return f"{f / k:.3g} {unit}"
    return f"{f:.3g} Hz"


def plot_bode(curves, footer, path, missing=()):
    """curves: {corner: bode(...)}; missing: (what, corner, reason) of corners not drawn."""
    if not curves:
        raise PlotError("no corner to draw")
    fig, inch = figure(4.1, ["Squares: unity-gain frequency. Phase margin = 180 + the phase there, less the phase "
                             "at the lowest frequency."] + missing_lines(missing) + [footer])
    fmin = min(float(v[0][0]) for v in curves.values())
    fmax = max(float(v[0][-1]) for v in curves.values())
    xlim = (10 ** math.floor(math.log10(fmin) + 1e-9), 10 ** math.ceil(math.log10(fmax) - 1e-9))
    mags = np.concatenate([v[1] for v in curves.values()])
    phs = np.concatenate([v[2] for v in curves.values()])
    mlim = (max(10 * math.floor(mags.min() / 10), -60), 10 * math.ceil((mags.max() + 3) / 10))
    plim = (min(-180, 90 * math.floor(phs.min() / 90)), max(0, 90 * math.ceil(phs.max() / 90)))
    a2 = fig.add_axes(inch(0.9, 0.55, 6.9, 1.65))
    a1 = fig.add_axes(inch(0.9, 2.3, 6.9, 1.45), sharex=a2)
    for a in (a1, a2):
        a.set_xscale("log")
        a.set_xlim(*xlim)
        a.grid(True, color="#e0e0e0", lw=0.8)
    a1.tick_params(labelbottom=False)
    a1.set_ylim(*mlim)
    a1.set_ylabel("|T| (dB)")
    a1.set_title("Hold-phase differential loop gain T")
    a1.axhline(0, color=GREY, ls="--", lw=1.2)
    a2.set_ylim(*plim)
    a2.set_yticks(range(int(plim[0]), int(plim[1]) + 1, 90))
    a2.set_xlabel("frequency (Hz)")
    a2.set_ylabel("phase (deg)")
    a2.axhline(-180, color=GREY, ls="--", lw=1.2)
    for corner, (f, mag, ph, pm, fc) in curves.items():
        a1.plot(f, mag, color=COLORS[corner], lw=1.5)
        a2.plot(f, ph, color=COLORS[corner], lw=1.5, label=f"{corner:<8s}PM {pm:.1f} deg at {fmt_hz(fc)}")
        a1.plot([fc], [0], "s", color=COLORS[corner], ms=6)
        a2.plot([fc], [float(np.interp(math.log10(fc), np.log10(f), ph))], "s", color=COLORS[corner], ms=6)
    a2.legend(loc="lower left", prop={"family": "monospace", "size": 9})
    save(fig, path)


# ---------------------------------------------------------------- 4. model spectrum

def read_samples(path):
    """The model's held samples: lines 'index value', indices 0, 1, 2, ... in order; 16 or more."""
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    vals = []
    for n, line in enumerate(open(path, errors="replace"), start=1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise PlotError(f"{path}:{n}: {len(parts)} columns, need 2")
        try:
            i, v = int(parts[0]), float(parts[1])
        except ValueError:
            raise PlotError(f"{path}:{n}: not an index and a number: {line.strip()[:60]}")
        if i != len(vals) or not math.isfinite(v):
            raise PlotError(f"{path}:{n}: sample {i} out of order or not finite")
        vals.append(v)
    if len(vals) < 16:
        raise PlotError(f"{path}: {len(vals)} samples, need 16 or more")
    return np.array(vals)


def spectrum_dbc(x, fs_hz=FCLK_HZ):
    """(frequencies in Hz, power in dBc against the largest bin, SFDR in dB, fundamental bin, worst spur bin) of a
    coherent record x: one-sided DFT power, no window, DC left out (it reads -inf dBc); a record with no signal
    fails."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    p = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    p[1:(n + 1) // 2] *= 2
    p[0] = 0.0
    k = int(np.argmax(p))
    if k == 0 or not p[k] > 0:
        raise PlotError("no signal in the record")
    spur = p.copy()
    spur[k] = 0.0
    j = int(np.argmax(spur))
    if not spur[j] > 0:
        raise PlotError("no spur at all: the record is not a simulation's")
    with np.errstate(divide="ignore"):
        dbc = 10 * np.log10(p / p[k])
    return np.arange(len(p)) * fs_hz / n, dbc, 10 * math.log10(p[k] / spur[j]), k, j


def printed_sfdr(folder):
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        raise PlotError(f"no {log}")
    try:
        return gm.log_figure(open(log, errors="replace").read(), "sfdr_dbc")
    except gm.MeasureError as e:
        raise PlotError(f"{log}: {e}")


def model_spectrum(folder, samples):
    """spectrum_dbc of the model's samples, held to the SFDR that the bench printed in folder's command.log."""
    freqs, dbc, sfdr, k, j = spectrum_dbc(samples)
    printed = printed_sfdr(folder)
    if abs(printed - sfdr) > 0.01:
        raise PlotError(f"the samples give an SFDR of {sfdr:.4f} dB, the bench printed {printed:.4f} dB")
    return freqs, dbc, sfdr, k, j


def harmonic_of(k, j, n):
    """The harmonic order h (2 .. n) whose alias in an n-point record falls on bin j, for a fundamental on bin k;
    None if none does."""
    for h in range(2, n + 1):
        m = (h * k) % n
        if min(m, n - m) == j:
            return h
    return None


def plot_spectrum(spec, n, footer, path):
    freqs, dbc, sfdr, k, j = spec
    floor = -20.0 * math.ceil((sfdr + 60) / 20)
    fig, inch = figure(4.1, [f"No window (coherent record); DC left out; bins under {floor:g} dBc not drawn. "
                             f"Stretch row: SFDR at least {SFDR_MIN_DBC:g} dBc on the model.", footer])
    ax = fig.add_axes(inch(0.9, 0.55, 6.9, 3.2))
    ax.set_xlim(0, FCLK_HZ / 2e6)
    ax.set_ylim(floor, 10)
    ax.grid(True, color="#e0e0e0", lw=0.8)
    ax.set_axisbelow(True)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power (dBc)")
    ax.set_title(f"Model's held samples near Nyquist at ss_cold, {n}-point DFT")
    for i in range(1, len(dbc)):
        if not dbc[i] > floor:
            continue
        color = "#000000" if i == k else LIMIT if i == j else COLORS["ss_cold"]
        ax.plot([freqs[i] / 1e6] * 2, [floor, dbc[i]], color=color, lw=2)
        ax.plot([freqs[i] / 1e6], [dbc[i]], "s", color=color, ms=4)
    h = harmonic_of(k, j, n)
    what = f"harmonic {h}" if h else "not a harmonic"
    limit_line(ax, -sfdr, f"SFDR {sfdr:.1f} dB ({what}, {freqs[j] / 1e6:.2f} MHz)", 0.4)
    ax.annotate(f"input {freqs[k] / 1e6:.2f} MHz", (freqs[k] / 1e6, 0), xytext=(-6, -4), textcoords="offset points",
                ha="right", va="top")
    save(fig, path)


# ---------------------------------------------------------------- main

def tran_corner(spec_dir, corner):
    """The settling curve and the gain error of one corner's tran run, held to what its post printed."""
    d, folder = load_bench(spec_dir, "tran", corner)
    figs = post_figures(folder, ("settle_err_pct", "gain_err_pct"))
    curve = settling_curve(d, corner_vdd(folder))
    if not agree(curve[2], figs["settle_err_pct"]):
        raise PlotError(f"tran at {corner}: the record gives {curve[2]:.6g} %, the post printed "
                        f"{figs['settle_err_pct']:.6g} %")
    return curve, figs["gain_err_pct"]


def ac_corner(spec_dir, corner):
    """The Bode curves and the open-loop gain of one corner's ac run. A run whose post refused its record (an
    operating point off the transient, say) is not drawn: its reason is the post's own."""
    folder = os.path.join(spec_dir, "ac", corner)
    figs = post_figures(folder, ("gain_db", "pm_deg"))
    d, _ = load_bench(spec_dir, "ac", corner)
    b = bode(d)
    if abs(b[3] - figs["pm_deg"]) > 0.01:
        raise PlotError(f"ac at {corner}: the record gives a margin of {b[3]:.4f} deg, the post printed "
                        f"{figs['pm_deg']:.4f} deg")
    return b, figs["gain_db"]


def make_all(spec_dir, model_dir, out_dir, run_text, partial=False):
    """Writes the four plots; returns (paths written, corners not drawn as (bench, corner, reason)). Without
    `partial` a corner that cannot be drawn fails; with it, the plot names it and its reason."""
    missing = []

    def attempt(bench, corner, fn):
        try:
            return fn()
        except PlotError as e:
            if not partial:
                raise PlotError(f"{bench} at {corner}: {e}")
            missing.append((bench, corner, str(e)))
            return None

    written = []
    src = source_text(spec_dir)
    foot = f"{run_text}; {src}" if run_text else src
    values = read_values(os.path.join(spec_dir, "values.csv"))
    curves, table, loops = {}, {}, {}
    for corner in CORNERS:
        t = attempt("tran", corner, lambda: tran_corner(spec_dir, corner))
        a = attempt("ac", corner, lambda: ac_corner(spec_dir, corner))
        if t:
            curves[corner] = t[0]
        if a:
            loops[corner] = a[0]
        table[corner] = (t[1] if t else None, a[1] if a else None)
    check_values(values, table)
    tran_missing = [m for m in missing if m[0] == "tran"]
    ac_missing = [m for m in missing if m[0] == "ac"]
    written.append(os.path.join(out_dir, "guash_settling.png"))
    plot_settling(curves, f"tran bench, {foot}", written[-1], tran_missing)
    written.append(os.path.join(out_dir, "guash_gain.png"))
    plot_gain(table, f"tran and ac benches, {foot}", written[-1], missing)
    written.append(os.path.join(out_dir, "guash_loop_bode.png"))
    plot_bode(loops, f"ac bench, {foot}", written[-1], ac_missing)
    folder = os.path.join(model_dir, "model", "ss_cold")
    samples = read_samples(os.path.join(folder, "model_sine.txt"))
    spec = model_spectrum(folder, samples)
    mfoot = (f"model bench: the real-number model, its parameters from the whole circuit ({source_text(model_dir)}) "
             f"at ss_cold; {run_text}")
    written.append(os.path.join(out_dir, "guash_model_spectrum.png"))
    plot_spectrum(spec, len(samples), mfoot, written[-1])
    return written, missing


def main(argv):
    args = argv[1:]
    if not args or args[0].startswith("-"):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2

    def opt(name, default):
        if name in args:
            i = args.index(name)
            if i + 1 >= len(args):
                raise PlotError(f"{name} needs a value")
            return args[i + 1]
        return default

    try:
        spec_dir = args[0]
        if not os.path.isdir(spec_dir):
            raise PlotError(f"no run folder {spec_dir}")
        out = opt("--out", "doc")
        os.makedirs(out, exist_ok=True)
        written, missing = make_all(spec_dir, opt("--model-dir", spec_dir), out, opt("--run", ""),
                                    partial="--partial" in args)
        for p in written:
            print(f"wrote {p} ({os.path.getsize(p)} bytes)")
        for bench, corner, reason in missing:
            print(f"guash_plots: --partial: {bench} at {corner} not drawn: {reason}", file=sys.stderr)
    except (PlotError, ValueError, OSError) as e:
        print(f"guash_plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
