"""Tests of scripts/results_table.py on a small run folder (tests/cases/results_run)."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import results_table as rt  # noqa: E402

RUN = os.path.join(HERE, "cases", "results_run")
ROWS = [os.path.join(HERE, "cases", "results_rows.toml")]


def table_rows(text):
    """The two rows of the test run's table."""
    rows = [l for l in text.splitlines() if l.startswith("| Whole") or l.startswith("| Closed")]
    assert len(rows) == 2
    return rows


def test_table_names_the_run_the_verdict_and_the_netlist():
    text = rt.table(RUN, "signoff run X at commit abc", ROWS)
    assert "signoff run X at commit abc" in text
    assert "SIGNOFF OPEN" in text
    rows = table_rows(text)
    assert all(r.endswith(" schematic |") for r in rows)
    assert "| met on the schematic | schematic |" in rows[1]


def test_missing_report_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    os.remove(tmp_path / "run" / "report.json")
    with pytest.raises(rt.TableError, match="report.json"):
        rt.table(str(tmp_path / "run"), "x", ROWS)


def test_row_in_no_configuration_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    with open(tmp_path / "run" / "spec" / "table.md", "a") as f:
        f.write("| A row nobody wrote | at most 1 | 2 | x | tt | 2 | 2 | missed |\n")
    with pytest.raises(rt.TableError, match="in no configuration"):
        rt.table(str(tmp_path / "run"), "x", ROWS)


def test_garbled_values_fail(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("garbage\n1,2\n")
    with pytest.raises(rt.TableError, match="row/netlist"):
        rt.table(str(tmp_path / "run"), "x", ROWS)


def test_readme_without_markers_fails(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text("no markers here\n")
    monkeypatch.setattr(rt, "table", lambda *a: "T")
    assert rt.main(["results_table.py", RUN, "--run", "x", "--readme", str(readme)]) == 1


def test_readme_text_between_markers_is_replaced(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text(f"a\n{rt.BEGIN}\nold\n{rt.END}\nb\n")
    monkeypatch.setattr(rt, "table", lambda *a: "NEW")
    assert rt.main(["results_table.py", RUN, "--run", "x", "--readme", str(readme)]) == 0
    assert readme.read_text() == f"a\n{rt.BEGIN}\nNEW\n{rt.END}\nb\n"


def test_extracted_cell_is_named_beside_the_schematic(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    open(tmp_path / "run" / "netlists" / "guash_core.spice", "w").close()
    rows = table_rows(rt.table(str(tmp_path / "run"), "x", ROWS))
    assert all(r.endswith(" extracted guash_core; schematic rest |") for r in rows)


def test_run_without_netlists_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "netlists")
    with pytest.raises(rt.TableError, match="netlists"):
        rt.table(str(tmp_path / "run"), "x", ROWS)


def test_empty_netlists_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    os.remove(tmp_path / "run" / "netlists" / "guash_sampler.schematic.spice")
    with pytest.raises(rt.TableError, match="no netlists"):
        rt.table(str(tmp_path / "run"), "x", ROWS)


def test_model_rtl_and_flow_rows_name_their_source_not_the_netlist():
    assert rt.source_label("schematic", ["guash_core"], "sfdr").startswith("model")
    assert rt.source_label("schematic", ["guash_core"], "model_match").startswith("model against extracted")
    assert rt.source_label("schematic", ["guash_core"], "logic_reset") == "RTL"
    assert rt.source_label("schematic", ["guash_core"], "flow_slack").startswith("routed")
    # a transistor row keeps the netlist's label
    assert rt.source_label("schematic", ["guash_core"], "settle") == "extracted guash_core; schematic rest"
