"""Tests of the datasheet plots' numbers (scripts/guash_plots.py) on synthetic records with known answers, and
that the four PNGs are written (matplotlib, Agg). The pictures themselves are looked at, not tested."""
import math
import os
import shutil
import struct
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)
import guash_measure as gm  # noqa: E402
import guash_plots as gp  # noqa: E402
from test_measure import NS, VDD, ac_record, single_pole, tran_record, write  # noqa: E402


# ------------------------------------------------------------------ 1. settling

def tran_data(tmp_path, **kw):
    t, cols = tran_record(**kw)
    return gm.load("tran", write(tmp_path / "tran.dat", t, cols))


def at(tau_ns, err, x):
    return float(np.interp(x, tau_ns, err))


def test_settling_curve_of_a_known_exponential(tmp_path):
    tau, err, read = gp.settling_curve(tran_data(tmp_path), VDD)
    # held output g*s*(1 - exp(-t/1.5 ns)) against its final value g*s (exp(-60/1.5) ~ 0)
    for x in (1.0, 3.0, 6.0):
        assert at(tau, err, x) == pytest.approx(math.exp(-x / 1.5) * 100, rel=0.02)
    assert read == pytest.approx(math.exp(-8.5 / 1.5) * 100, rel=0.02)
    assert tau[0] == 0.0
    assert tau[-1] == pytest.approx(9.3, abs=0.05)  # the regular hold's P2 width (50 % to 50 %)


@pytest.mark.parametrize("slow, fast", [("pos", "neg"), ("neg", "pos")])
def test_settling_curve_takes_the_worse_polarity_in_either_order(tmp_path, slow, fast):
    taus = {slow: 2.0 * NS, fast: 1.0 * NS}
    tau, err, read = gp.settling_curve(tran_data(tmp_path, tau_pos=taus["pos"], tau_neg=taus["neg"]), VDD)
    for x in (2.0, 5.0):
        assert at(tau, err, x) == pytest.approx(math.exp(-x / 2.0) * 100, rel=0.02)
    assert read == pytest.approx(math.exp(-8.5 / 2.0) * 100, rel=0.02)


def test_settling_curve_reads_the_benchs_figure(tmp_path):
    d = tran_data(tmp_path, tau_pos=1.2 * NS, tau_neg=1.7 * NS)
    _, _, read = gp.settling_curve(d, VDD)
    assert read == pytest.approx(gm.tran_figures(d, VDD)["settle_err_pct"], rel=1e-9)


def test_settling_curve_that_disagrees_with_the_bench_fails(tmp_path, monkeypatch):
    d = tran_data(tmp_path)
    real = gm.tran_figures
    monkeypatch.setattr(gm, "tran_figures", lambda d, vdd: {**real(d, vdd), "settle_err_pct": 0.1})
    with pytest.raises(gp.PlotError, match="bench's figure"):
        gp.settling_curve(d, VDD)


def test_settling_curve_without_stretched_holds_fails(tmp_path):
    with pytest.raises(gp.PlotError, match="stretched"):
        gp.settling_curve(tran_data(tmp_path, stretched=1), VDD)


def test_missing_and_garbled_tran_records_fail(tmp_path):
    with pytest.raises(gp.PlotError, match="no data file"):
        gp.load_bench(str(tmp_path), "tran", "tt")
    folder = tmp_path / "tran" / "tt"
    folder.mkdir(parents=True)
    t, cols = tran_record()
    path = write(folder / "tran.dat", t, cols)
    lines = open(path).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(gp.PlotError, match="not a number"):
        gp.load_bench(str(tmp_path), "tran", "tt")


def deck(tmp_path, *values):
    (tmp_path / "run.sp").write_text("* run\n" + "".join(f".param vdd={v}\n" for v in values) + ".end\n")
    return str(tmp_path)


def test_corner_vdd_from_the_deck(tmp_path):
    assert gp.corner_vdd(deck(tmp_path, "1.62", "1.62")) == 1.62


@pytest.mark.parametrize("values", [(), ("1.62", "1.98"), ("x1.8",), ("18",)])
def test_corner_vdd_missing_disagreeing_or_garbled_fails(tmp_path, values):
    with pytest.raises(gp.PlotError):
        gp.corner_vdd(deck(tmp_path, *values))


def test_corner_vdd_without_a_deck_fails(tmp_path):
    with pytest.raises(gp.PlotError, match="no deck"):
        gp.corner_vdd(str(tmp_path))


# ------------------------------------------------------------------ 2. gain

VALUES = ("row,where,value,unit,netlist\n"
          + "".join(f"gain_error,{c},{g},%,schematic\nol_gain_{c},{c},{a},dB,schematic\n"
                    for c, g, a in zip(gp.CORNERS, (2.6, 1.2, 2.0, 3.9, 4.7), (34.5, 34.8, 33.9, 34.4, 32.2))))


def table_of(text, tmp_path):
    (tmp_path / "values.csv").write_text(text)
    v = gp.read_values(str(tmp_path / "values.csv"))
    return v, {c: (v["gain_error"][c], v[f"ol_gain_{c}"][c]) for c in gp.CORNERS}


def test_values_read_each_corner_and_agree_with_themselves(tmp_path):
    values, table = table_of(VALUES, tmp_path)
    assert table["ss_cold"] == (1.2, 34.8) and table["ff_hot"] == (4.7, 32.2)
    gp.check_values(values, table)


@pytest.mark.parametrize("corner, k", [("ss_cold", 0), ("ff_hot", 1)])
def test_values_off_the_posts_fail(tmp_path, corner, k):
    values, table = table_of(VALUES, tmp_path)
    row = list(table[corner])
    row[k] *= 1.01
    table[corner] = tuple(row)
    with pytest.raises(gp.PlotError, match="the bench printed"):
        gp.check_values(values, table)


def test_values_without_a_row_check_only_what_they_hold(tmp_path):
    values, table = table_of(VALUES, tmp_path)
    del values["ol_gain_tt"]
    table["tt"] = (2.6, 99.0)
    gp.check_values(values, table)


def test_post_figures_read_and_refuse(tmp_path):
    (tmp_path / "post.log").write_text("gain_db = 34.5\npm_deg = 85.9\n")
    assert gp.post_figures(str(tmp_path), ("gain_db", "pm_deg")) == {"gain_db": 34.5, "pm_deg": 85.9}
    (tmp_path / "post.log").write_text("guash_measure ac: operating point differs from the transient by 7.61 mV\n")
    with pytest.raises(gp.PlotError, match="^operating point differs"):
        gp.post_figures(str(tmp_path), ("gain_db",))
    (tmp_path / "post.log").unlink()
    with pytest.raises(gp.PlotError, match="no .*post.log"):
        gp.post_figures(str(tmp_path), ("gain_db",))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain_in_either_order(order):
    names = list(gp.CORNERS)[::order]
    errs = [1.0, 2.0, 3.0, 4.0, 5.0][::order]
    dbs = [35.0, 34.0, 33.0, 32.5, 31.0][::order]
    table = dict(zip(names, zip(errs, dbs)))
    ge, ol, spread = gp.worst_gain(table)
    assert ge == names[errs.index(5.0)] and ol == names[dbs.index(31.0)]
    assert spread == pytest.approx(4.0)
    table[ge] = (None, table[ge][1])
    table[ol] = (table[ol][0], None)
    ge2, ol2, spread2 = gp.worst_gain(table)   # corners without a figure are left out, not read as zero
    assert ge2 == names[errs.index(4.0)] and ol2 == names[dbs.index(32.5)]
    assert spread2 == pytest.approx(2.5)


@pytest.mark.parametrize("text, match", [
    (VALUES.replace("34.8", "3x.8"), "not a number"),
    (VALUES + "gain_error,tt,2.6,%,schematic\n", "twice"),
    ("row;where;value\n", "columns"),
    (VALUES.replace("34.8", "nan"), "not finite"),
])
def test_garbled_values_fail(tmp_path, text, match):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(gp.PlotError, match=match):
        gp.read_values(str(tmp_path / "values.csv"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(gp.PlotError, match="no "):
        gp.read_values(str(tmp_path / "values.csv"))


# ------------------------------------------------------------------ 3. loop gain

def ac_data(t_dm, f):
    return ac_record(f, t_dm, single_pole(25, 5e6, f), single_pole(10, 5e6, f), np.full_like(f, -60.0))


def test_bode_of_a_known_single_pole_loop():
    f = np.logspace(4, 10, 1201)
    fr, mag, ph, pm, fc = gp.bode(ac_data(single_pole(30, 10e6, f), f))
    assert mag[0] == pytest.approx(20 * math.log10(30), abs=0.01)
    assert float(np.interp(7, np.log10(fr), ph)) == pytest.approx(-45.0, abs=0.1)   # at the pole
    assert float(np.interp(7, np.log10(fr), mag)) == pytest.approx(20 * math.log10(30 / math.sqrt(2)), abs=0.01)
    assert ph[-1] == pytest.approx(-90.0, abs=0.5)
    assert fc == pytest.approx(10e6 * math.sqrt(899), rel=0.01)
    assert pm == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(899))), abs=0.3)


def test_bode_phase_keeps_falling_past_minus_180():
    f = np.logspace(4, 11, 1401)
    t = single_pole(100, 1e6, f) / (1 + 1j * f / 1e8) / (1 + 1j * f / 1e9)
    _, _, ph, _, _ = gp.bode(ac_data(t, f))
    assert ph[-1] == pytest.approx(-270.0, abs=3)
    assert np.all(np.diff(ph) <= 1e-9)


def test_bode_of_a_loop_of_the_wrong_sign():
    f = np.logspace(4, 10, 601)
    _, _, ph, pm, _ = gp.bode(ac_data(-single_pole(30, 10e6, f), f))
    assert abs(ph[0]) == pytest.approx(180.0, abs=0.1)
    assert pm <= 1


def test_bode_of_a_loop_below_one_fails():
    f = np.logspace(4, 10, 601)
    with pytest.raises(gp.PlotError, match="not above 1"):
        gp.bode(ac_data(single_pole(0.5, 10e6, f), f))


def test_bode_with_frequencies_out_of_order_fails():
    f = np.logspace(4, 10, 601)
    rec = ac_data(single_pole(30, 10e6, f), f)
    rec["time"] = rec["time"][::-1].copy()
    with pytest.raises(gp.PlotError, match="increasing"):
        gp.bode(rec)


# ------------------------------------------------------------------ 4. model spectrum

N, K = 64, 31   # the model bench's record: 64 held samples, input on bin 31 (24.22 MHz at 50 MS/s)


def tone(amp3_dbc=-60.0, amp5_dbc=-80.0):
    i = np.arange(N)
    x = 0.5 * np.sin(2 * np.pi * K * i / N + 0.3)
    x += 0.5 * 10 ** (amp3_dbc / 20) * np.sin(2 * np.pi * 3 * K * i / N + 1.1)
    x += 0.5 * 10 ** (amp5_dbc / 20) * np.sin(2 * np.pi * 5 * K * i / N + 0.7)
    return x + 0.01


def test_spectrum_of_a_known_tone_with_harmonics():
    freqs, dbc, sfdr, k, j = gp.spectrum_dbc(tone())
    assert k == K and freqs[k] == pytest.approx(K * 50e6 / N)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert j == 29 and gp.harmonic_of(k, j, N) == 3        # 3 * 31 = 93 = 64 + 29
    assert dbc[k] == 0.0
    assert dbc[(5 * K) % N if (5 * K) % N <= N // 2 else N - (5 * K) % N] == pytest.approx(-80.0, abs=0.01)
    assert dbc[0] == -np.inf


@pytest.mark.parametrize("h3, h5", [(-60.0, -70.0), (-70.0, -60.0)])
def test_spectrum_takes_the_larger_spur_in_either_order(h3, h5):
    _, _, sfdr, k, j = gp.spectrum_dbc(tone(h3, h5))
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert gp.harmonic_of(k, j, N) == (3 if h3 > h5 else 5)


def test_spectrum_without_a_signal_fails():
    with pytest.raises(gp.PlotError, match="no signal"):
        gp.spectrum_dbc(np.full(N, 0.2))


def model_folder(tmp_path, x, printed):
    (tmp_path / "model_sine.txt").write_text("".join(f"{i} {v:.9f}\n" for i, v in enumerate(x)))
    if printed is not None:
        (tmp_path / "command.log").write_text(f"settle_match_pct = 0.003\nsfdr_dbc = {printed}\n")
    return str(tmp_path)


def test_model_spectrum_agrees_with_the_printed_sfdr(tmp_path):
    folder = model_folder(tmp_path, tone(), 60.0)
    x = gp.read_samples(os.path.join(folder, "model_sine.txt"))
    assert len(x) == N
    assert gp.model_spectrum(folder, x)[2] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("printed, match", [(54.0, "printed"), (None, "no .*command.log")])
def test_model_spectrum_off_the_printed_sfdr_or_without_it_fails(tmp_path, printed, match):
    folder = model_folder(tmp_path, tone(), printed)
    with pytest.raises(gp.PlotError, match=match):
        gp.model_spectrum(folder, gp.read_samples(os.path.join(folder, "model_sine.txt")))


@pytest.mark.parametrize("text, match", [
    ("0 0.1\n1 0.2\n", "need 16"),
    ("".join(f"{i} 0.{i}\n" for i in range(20)).replace("7 0.7", "7 0.7 9"), "columns"),
    ("".join(f"{i} 0.{i}\n" for i in range(20)).replace("7 0.7", "7 zero"), "not an index"),
    ("".join(f"{i} 0.{i}\n" for i in range(20)).replace("7 0.7", "9 0.7"), "out of order"),
])
def test_garbled_model_samples_fail(tmp_path, text, match):
    (tmp_path / "model_sine.txt").write_text(text)
    with pytest.raises(gp.PlotError, match=match):
        gp.read_samples(str(tmp_path / "model_sine.txt"))


def test_missing_model_samples_fail(tmp_path):
    with pytest.raises(gp.PlotError, match="no "):
        gp.read_samples(str(tmp_path / "model_sine.txt"))


# ------------------------------------------------------------------ PNG files

def png_size(data):
    """(width, height) from a PNG's header; anything that is not a PNG fails the test."""
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def test_notes_too_long_for_the_figure_fail(tmp_path):
    missing = [("tran", c, "x " * 400) for c in gp.CORNERS]
    curve = (np.linspace(0, 9, 10), np.linspace(100, 0.01, 10), 0.01)
    with pytest.raises(gp.PlotError, match="notes under the plot"):
        gp.plot_settling({"tt": curve}, "footer", str(tmp_path / "s.png"), missing)
    gp.plot_settling({"tt": curve}, "footer", str(tmp_path / "s.png"), missing[:1])
    assert png_size((tmp_path / "s.png").read_bytes())[0] == 800


def test_plot_with_no_corner_fails(tmp_path):
    with pytest.raises(gp.PlotError, match="no corner"):
        gp.plot_settling({}, "footer", str(tmp_path / "s.png"))
    with pytest.raises(gp.PlotError, match="no corner"):
        gp.plot_bode({}, "footer", str(tmp_path / "b.png"))


# ------------------------------------------------------------------ whole run folder

def run_folder(tmp_path):
    """A run folder with the same synthetic records at every corner."""
    spec = tmp_path / "run" / "spec"
    t, cols = tran_record()
    first = None
    f = np.logspace(4, 10, 601)
    for corner in gp.CORNERS:
        for bench in ("tran", "ac"):
            (spec / bench / corner).mkdir(parents=True)
            deck(spec / bench / corner, VDD)
        if first is None:
            first = write(spec / "tran" / corner / "tran.dat", t, cols)
        else:
            shutil.copy(first, spec / "tran" / corner / "tran.dat")
        figs = gm.tran_figures(gm.load("tran", str(spec / "tran" / corner / "tran.dat")), VDD)
        (spec / "tran" / corner / "post.log").write_text(
            f"settle_err_pct = {figs['settle_err_pct']:.6g}\ngain_err_pct = {figs['gain_err_pct']:.6g}\n")
        rec = ac_data(single_pole(30, 10e6, f), f)
        _, mag, _, pm, _ = gp.bode(rec)
        (spec / "ac" / corner / "post.log").write_text(f"gain_db = {mag[0]:.6g}\npm_deg = {pm:.6g}\n")
        write(spec / "ac" / corner / "ac.dat", rec.pop("time"),
              {gm.COLUMNS["ac"][k]: v for k, v in rec.items()})
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "gain_error,tt,3.00001,%,schematic\n")   # the posts read 3.0 %
    (tmp_path / "run" / "netlists").mkdir()
    (tmp_path / "run" / "netlists" / "guash_core.spice").write_text("* extracted\n")
    (tmp_path / "run" / "netlists" / "guash_sampler.schematic.spice").write_text("* schematic\n")
    model = spec / "model" / "ss_cold"
    model.mkdir(parents=True)
    model_folder(model, tone(), 60.0)
    return spec


def test_main_writes_four_small_plots(tmp_path):
    spec = run_folder(tmp_path)
    out = tmp_path / "doc"
    assert gp.main(["guash_plots.py", str(spec), "--out", str(out), "--run", "test run"]) == 0
    names = sorted(os.listdir(out))
    assert names == ["guash_gain.png", "guash_loop_bode.png", "guash_model_spectrum.png", "guash_settling.png"]
    for n in names:
        data = (out / n).read_bytes()
        w, h = png_size(data)
        assert w <= 800 and h <= 560 and len(data) < 100_000   # about 800 x 500, notes included


@pytest.mark.parametrize("remove", ["spec/tran/ff_hot/tran.dat", "spec/ac/ss_cold/ac.dat", "spec/values.csv",
                                    "spec/model/ss_cold/model_sine.txt", "netlists"])
def test_main_fails_on_a_missing_record(tmp_path, remove, capsys):
    spec = run_folder(tmp_path)
    target = tmp_path / "run" / remove
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    assert gp.main(["guash_plots.py", str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert "guash_plots:" in capsys.readouterr().err


def test_main_fails_on_a_missing_run_folder(tmp_path, capsys):
    assert gp.main(["guash_plots.py", str(tmp_path / "nothing"), "--out", str(tmp_path / "doc")]) == 1


@pytest.mark.parametrize("remove", ["spec/ac/ff_hot/post.log", "spec/tran/tt/post.log"])
def test_partial_leaves_out_a_corner_and_names_it(tmp_path, remove, capsys):
    spec = run_folder(tmp_path)
    (tmp_path / "run" / remove).unlink()
    out = tmp_path / "doc"
    assert gp.main(["guash_plots.py", str(spec), "--out", str(out)]) == 1
    assert gp.main(["guash_plots.py", str(spec), "--out", str(out), "--partial"]) == 0
    bench, corner = remove.split("/")[1:3]
    assert f"{bench} at {corner} not drawn" in capsys.readouterr().err
    written, missing = gp.make_all(str(spec), str(spec), str(out), "", partial=True)
    assert [(m[0], m[1]) for m in missing] == [(bench, corner)]


def test_refused_ac_record_is_not_drawn_even_if_its_data_is_there(tmp_path):
    spec = run_folder(tmp_path)
    (spec / "ac" / "ss_hot" / "post.log").write_text(
        "guash_measure ac: operating point differs from the transient by 2.24 mV (> 2.0 mV)\n")
    with pytest.raises(gp.PlotError, match="ac at ss_hot: operating point differs"):
        gp.make_all(str(spec), str(spec), str(tmp_path / "doc"), "")


@pytest.mark.parametrize("bench, line", [("tran", "settle_err_pct = 0.5\ngain_err_pct = 3\n"),
                                         ("ac", "gain_db = 29.54\npm_deg = 80\n")])
def test_a_post_that_disagrees_with_its_record_fails(tmp_path, bench, line):
    spec = run_folder(tmp_path)
    (spec / bench / "ff_cold" / "post.log").write_text(line)
    with pytest.raises(gp.PlotError, match="post printed"):
        gp.make_all(str(spec), str(spec), str(tmp_path / "doc"), "", partial=False)


def test_values_off_the_posts_fail_the_run(tmp_path):
    spec = run_folder(tmp_path)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ngain_error,tt,3.1,%,schematic\n")
    with pytest.raises(gp.PlotError, match="values.csv gives gain_error"):
        gp.make_all(str(spec), str(spec), str(tmp_path / "doc"), "", partial=True)
