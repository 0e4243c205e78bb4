"""Tests of scripts/flow_figures.py (the stock flow's reports -> violations, worst_slack_ns) and of flow/run.sh's
refusal to print figures when the flow fails.

The known reports are tests/cases/flow_run (hand-written in the flow's formats, README beside them).
"""
import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_figures as ff  # noqa: E402

CASE = os.path.join(HERE, "cases", "flow_run")
SUB = os.path.join("sky130hd", "guash_seq", "base")


def path(work, kind, name):
    return os.path.join(work, kind, SUB, name)


@pytest.fixture
def work(tmp_path):
    dst = tmp_path / "work"
    shutil.copytree(CASE, dst)
    return str(dst)


def edit_json(work, name, **changes):
    p = path(work, "logs", name)
    with open(p) as f:
        data = json.load(f)
    data.update(changes)
    with open(p, "w") as f:
        json.dump(data, f)


def write(work, kind, name, text):
    with open(path(work, kind, name), "w") as f:
        f.write(text)


# ------------------------------------------------------------------ known answers

def test_known_reports_give_known_figures(work):
    fig = dict(ff.figures(work))
    # 2 routing DRC + 2 antenna pins (not nets + pins = 3) + 3 GDS DRC + 1 max slew + 1 setup endpoint
    assert fig["violations"] == 9
    assert fig["violations_route_drc"] == 2
    assert fig["violations_antenna"] == 2
    assert fig["violations_gds_drc"] == 3
    assert fig["violations_drv"] == 1
    assert fig["violations_timing"] == 1
    assert fig["worst_slack_ns"] == pytest.approx(-0.0512, abs=1e-9)
    assert fig["setup_slack_slow_ns"] == pytest.approx(-0.0512, abs=1e-9)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.0873, abs=1e-9)
    assert fig["die_width_um"] == pytest.approx(51.265)
    assert fig["die_height_um"] == pytest.approx(40.0)


def test_main_prints_the_two_locked_names(work, capsys):
    assert ff.main(["flow_figures.py", work]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "violations = 9"
    assert lines[1] == "worst_slack_ns = -0.0512"


def test_clean_run_reads_zero_and_positive_slack(work):
    edit_json(work, "5_2_route.json", **{"detailedroute__route__drc_errors": 0,
                                         "detailedroute__antenna__violating__nets": 0,
                                         "detailedroute__antenna__violating__pins": 0})
    edit_json(work, "6_report.json", **{"finish__timing__drv__max_slew": 0,
                                        "finish__timing__drv__setup_violation_count": 0,
                                        "finish__timing__setup__ws": 4.2, "finish__timing__hold__ws": 0.0873})
    write(work, "reports", "5_route_drc.rpt", "")
    write(work, "reports", "6_drc_count.rpt", "0\n")
    write(work, "reports", "6_drc.lyrdb", "<report-database><items>\n </items></report-database>")
    write(work, "reports", "6_corner_slack.rpt", "setup slow 5.0262\nhold slow 0.6666\nsetup fast 4.2000\nhold fast 0.0873\n")
    fig = dict(ff.figures(work))
    assert fig["violations"] == 0
    assert fig["worst_slack_ns"] == pytest.approx(0.0873, abs=1e-9)


def test_route_drc_counts_the_report_where_the_metric_is_lower(work):
    edit_json(work, "5_2_route.json", **{"detailedroute__route__drc_errors": 0})
    assert dict(ff.figures(work))["violations_route_drc"] == 2


def test_gds_drc_counts_the_items_where_the_count_file_is_lower(work):
    write(work, "reports", "6_drc_count.rpt", "0\n")
    assert dict(ff.figures(work))["violations_gds_drc"] == 3


# ------------------------------------------------------------------ the worst, in both orders

@pytest.mark.parametrize("text, worst, check, corner", [
    ("setup slow -0.2000\nhold slow 0.1\nsetup fast 0.3\nhold fast 0.05\n", -0.2, "setup", "slow"),
    ("setup slow 0.3\nhold slow 0.05\nsetup fast -0.2000\nhold fast 0.1\n", -0.2, "setup", "fast"),
    ("setup slow 2.0\nhold slow -0.0100\nsetup fast 3.0\nhold fast 0.02\n", -0.01, "hold", "slow"),
    ("setup slow 2.0\nhold slow 0.02\nsetup fast 3.0\nhold fast -0.0100\n", -0.01, "hold", "fast"),
    ("hold fast 0.7\nsetup fast 0.6\nhold slow 0.9\nsetup slow 0.8\n", 0.6, "setup", "fast"),
    ("hold fast 0.6\nsetup fast 0.7\nhold slow 0.8\nsetup slow 0.9\n", 0.6, "hold", "fast"),
])
def test_worst_slack_is_the_least_whatever_the_order(tmp_path, text, worst, check, corner):
    p = tmp_path / "s.rpt"
    p.write_text(text)
    assert ff.worst_slack(ff.corner_slacks(str(p))) == (pytest.approx(worst), check, corner)


def test_worst_slack_through_figures_both_corners(work):
    # the fast corner now holds the worst (hold) slack; the flow's metrics say the same
    write(work, "reports", "6_corner_slack.rpt", "setup slow 1.0\nhold slow 0.2\nsetup fast 4.0\nhold fast -0.0300\n")
    edit_json(work, "6_report.json", **{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": -0.03})
    assert dict(ff.figures(work))["worst_slack_ns"] == pytest.approx(-0.03)
    write(work, "reports", "6_corner_slack.rpt", "setup slow 1.0\nhold slow -0.0300\nsetup fast 4.0\nhold fast 0.2\n")
    assert dict(ff.figures(work))["worst_slack_ns"] == pytest.approx(-0.03)


# ------------------------------------------------------------------ missing or garbled: must fail

@pytest.mark.parametrize("kind, name", [
    ("logs", "5_2_route.json"), ("logs", "6_report.json"), ("reports", "5_route_drc.rpt"),
    ("reports", "6_drc_count.rpt"), ("reports", "6_drc.lyrdb"), ("reports", "6_corner_slack.rpt"),
    ("results", "6_final.def")])
def test_missing_report_fails(work, capsys, kind, name):
    os.remove(path(work, kind, name))
    with pytest.raises(ff.FlowReportError):
        ff.figures(work)
    assert ff.main(["flow_figures.py", work]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "",                                                                   # empty
    "setup slow 1.0\nhold slow 0.2\nsetup fast 4.0\n",                    # hold at fast missing
    "setup slow 1.0\nhold slow 0.2\nsetup fast 4.0\nhold fast abc\n",     # not a number
    "setup slow 1.0\nhold slow 0.2\nsetup fast 4.0\nhold fast 1e+30\n",   # no constrained path (INF)
    "setup slow 1.0\nhold slow 0.2\nsetup fast 4.0\nhold fast nan\n",
    "setup slow 1.0\nhold slow 0.2\nsetup fast 4.0\nhold fast 0.1\nhold fast 0.3\n",  # twice
    "setup slow 1.0\nhold slow 0.2\nsetup fast 4.0\nhold fast 0.1\nsetup typ 2.0\nhold typ 0.4\n",
    "worst slack max 1.0\n",                                              # another report's format
])
def test_garbled_slack_report_fails(work, text):
    write(work, "reports", "6_corner_slack.rpt", text)
    with pytest.raises(ff.FlowReportError):
        ff.figures(work)


def test_slack_report_against_flow_metrics_disagreeing_fails(work):
    edit_json(work, "6_report.json", **{"finish__timing__setup__ws": 0.5})
    with pytest.raises(ff.FlowReportError):
        ff.figures(work)


@pytest.mark.parametrize("name, changes", [
    ("5_2_route.json", {"detailedroute__route__drc_errors": "2"}),
    ("5_2_route.json", {"detailedroute__route__drc_errors": -1}),
    ("5_2_route.json", {"detailedroute__antenna__violating__pins": 1.5}),
    ("5_2_route.json", {"detailedroute__antenna__violating__pins": 0}),   # fewer pins than nets
    ("6_report.json", {"finish__timing__drv__max_cap": None}),
    ("6_report.json", {"finish__timing__hold__ws": True}),
])
def test_garbled_metric_fails(work, name, changes):
    edit_json(work, name, **changes)
    with pytest.raises(ff.FlowReportError):
        ff.figures(work)


@pytest.mark.parametrize("kind, name, text", [
    ("logs", "5_2_route.json", "{\"detailedroute__route__drc_errors\": 0,"),
    ("logs", "6_report.json", "[]"),
    ("reports", "5_route_drc.rpt", "something went wrong\n"),
    ("reports", "6_drc_count.rpt", "three\n"),
    ("reports", "6_drc_count.rpt", ""),
    ("reports", "6_drc.lyrdb", "<report-database><items>"),
    ("reports", "6_drc.lyrdb", "<report-database></report-database>"),
    ("results", "6_final.def", "VERSION 5.8 ;\nDESIGN guash_seq ;\n"),
])
def test_garbled_report_fails(work, kind, name, text):
    write(work, kind, name, text)
    with pytest.raises(ff.FlowReportError):
        ff.figures(work)


def test_missing_metric_fails(work):
    p = path(work, "logs", "6_report.json")
    with open(p) as f:
        data = json.load(f)
    del data["finish__timing__drv__max_fanout"]
    with open(p, "w") as f:
        json.dump(data, f)
    with pytest.raises(ff.FlowReportError):
        ff.figures(work)


# ------------------------------------------------------------------ flow/run.sh: a failed flow prints nothing

def run_flow_script(tmp_path, makefile_text):
    """flow/run.sh against a stand-in FLOW_HOME whose Makefile does what is given; work under tmp_path."""
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    if makefile_text is not None:
        (flow_home / "Makefile").write_text(makefile_text)
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"),
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("makefile", [
    None,                                            # no flow at all
    "finish drc:\n\t@echo step failed; exit 2\n",     # a step fails
    "finish drc:\n\t@echo worst_slack_ns = 5\n",      # 'succeeds' and writes no report
])
def test_run_script_fails_without_figures(tmp_path, makefile):
    r = run_flow_script(tmp_path, makefile)
    assert r.returncode != 0
    assert "violations =" not in r.stdout and "worst_slack_ns =" not in r.stdout
