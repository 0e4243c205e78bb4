"""Tests of the sequencer's logic bench (scripts/logic_bench.sh with tests/guash_logic_tb.sv and
tests/seq_reset_tb.sv) on RTL copies with known slips, each with an exact expected count.

The model is model/guash_th.sv, or the file named by GUASH_MODEL_SV. Each case runs Icarus twice (a few
seconds).
"""
import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "guash_seq.sv")
MODEL = os.path.abspath(os.path.join(ROOT, os.environ.get("GUASH_MODEL_SV", "model/guash_th.sv")))


def run_bench(tmp_path, rtl_text=None, model=MODEL):
    """Runs the bench on the RTL (or a copy with rtl_text); returns (exit code, figures, stdout+stderr)."""
    rtl = RTL
    if rtl_text is not None:
        rtl = str(tmp_path / "guash_seq.sv")
        with open(rtl, "w") as f:
            f.write(rtl_text)
    env = dict(os.environ, GUASH_SEQ_SV=rtl, GUASH_MODEL_SV=str(model), SIGNOFF_DIR=str(tmp_path / "out"))
    p = subprocess.run(["bash", os.path.join(ROOT, "scripts", "logic_bench.sh")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=600)
    figs = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (\d+)$", p.stdout, re.M)}
    return p.returncode, figs, p.stdout + p.stderr


def patched(old, new):
    """The RTL with one exact piece of text replaced (which must be there once)."""
    text = open(RTL).read()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_good_rtl_has_no_failure(tmp_path):
    rc, f, log = run_bench(tmp_path)
    assert rc == 0, log
    assert f["failures"] == 0 and f["reset_unknowns"] == 0 and f["reset_checks_failed"] == 0, log
    assert f["good_runs"] >= 10 and f["broken_runs"] >= 20 and f["runs"] > f["good_runs"] + f["broken_runs"]


def test_pass_forced_makes_every_broken_run_wrong(tmp_path):
    # PASS whatever the judgements: exactly the runs of broken parts that reach DONE are wrong.
    rc, f, log = run_bench(tmp_path, patched("if (w_ok && c_ok && s_ok && k_ok && both_good) begin",
                                             "if (1'b1) begin"))
    assert rc == 0, log
    assert f["failures"] == f["broken_runs"] > 0, log
    assert f["reset_unknowns"] == 0


def test_done_one_edge_late_makes_every_completed_run_wrong(tmp_path):
    # The recovered VCTRL judged one hold late: DONE at edge 18 instead of 17 in every run that gets there.
    rc, f, log = run_bench(tmp_path, patched("if (rcnt == RW'(REC)) begin", "if (rcnt == RW'(REC + 1)) begin"))
    assert rc == 0, log
    assert f["failures"] == f["good_runs"] + f["broken_runs"], log


def test_kick_judgement_inverted(tmp_path):
    # k_ok taken with its sign swapped: every good run ends in FAIL (and VCTRL tied to VCMI in PASS).
    rc, f, log = run_bench(tmp_path, patched("k_ok <= outside;", "k_ok <= !outside;"))
    assert rc == 0, log
    assert f["failures"] > f["good_runs"] > 0, log
    assert "good part: PASS 0 FAIL 1 at DONE" in log


def test_ungated_output_is_an_unknown_after_reset(tmp_path):
    # DONE straight from its flop: unknown until the first edge with TEST low, in both benches.
    rc, f, log = run_bench(tmp_path, patched("assign done    = rst_n & done_q;", "assign done    = done_q;"))
    assert rc == 0, log
    assert f["reset_unknowns"] == 1, log
    assert f["unknown_outputs"] >= 1 and f["failures"] >= 1, log


def test_missing_model_fails(tmp_path):
    rc, f, log = run_bench(tmp_path, model=tmp_path / "no_such_model.sv")
    assert rc != 0 and "failures" not in f and "reset_unknowns" not in f, log


def test_rtl_that_does_not_compile_fails(tmp_path):
    rc, f, log = run_bench(tmp_path, patched("endmodule", "endmodul"))
    assert rc != 0 and "failures" not in f, log


def test_bench_that_ends_without_its_figures_fails(tmp_path):
    # A garbled model that stops the simulation at 1 ns: no figure line, so no figures and a non-zero exit.
    model = tmp_path / "guash_th.sv"
    model.write_text(open(MODEL).read().replace("endmodule", "  initial #1 $finish;\nendmodule", 1))
    rc, f, log = run_bench(tmp_path, model=model)
    assert rc != 0 and "failures" not in f, log
