"""Tests of scripts/inject_fault.py on the hand-written netlist tests/cases/inject_cells.spice.

Each fault is injected into a copy by running the script as the coverage run does; the expected text is the
case's own lines with the one device line rewritten (opens) and the fault's resistor added after the device's
last continuation line, inside its own subcircuit.
"""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "inject_fault.py")
CASE = os.path.join(HERE, "cases", "inject_cells.spice")
ORIGINAL = open(CASE).read()

XM2 = "XM2 OUT BIAS SRC VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad='W*0.29'"
XM2_LAST = "+ as='W*0.29' mult=1 m=1"
XC1 = "XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1"
B_XM1 = "XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1"
B_XM1_LAST = "+ mult=1 m=1"


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def inject(tmp_path, device, kind, text=ORIGINAL):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    r = run(str(path), device, kind)
    return r, path.read_text()


def expect(replace, after, added, subckt="cell_a"):
    """ORIGINAL with line `replace` = (old, new) changed and `added` inserted after line `after`, both looked up
    inside `subckt` only."""
    lines = ORIGINAL.split("\n")
    start = lines.index(f".subckt {subckt}" + (" VDD VSS IN OUT BIAS SRC" if subckt == "cell_a" else " VDD VSS A Y"))
    end = lines.index(".ends", start)
    at = lines.index(after, start, end)
    if replace:
        i = lines.index(replace[0], start, end)
        lines[i] = replace[1]
    lines.insert(at + 1, added)
    return "\n".join(lines)


# Each kind on XM2 (drain OUT, gate BIAS, source SRC, bulk VDD: four different nodes, so that a terminal taken
# for another shows) and on the MIM XC1 (OUT, VSS).
CASES = {
    "d_open": ("cell_a/XM2", (XM2, XM2.replace("XM2 OUT", "XM2 fault_XM2_d_open")), XM2_LAST,
               "R_FAULT_XM2 fault_XM2_d_open OUT 1e9"),
    "g_open": ("cell_a/XM2", (XM2, XM2.replace("BIAS", "fault_XM2_g_open")), XM2_LAST,
               "R_FAULT_XM2 fault_XM2_g_open VDD 1e9"),  # the gate to the bulk: the device off
    "s_open": ("cell_a/XM2", (XM2, XM2.replace("SRC", "fault_XM2_s_open")), XM2_LAST,
               "R_FAULT_XM2 fault_XM2_s_open SRC 1e9"),
    "ds_short": ("cell_a/XM2", None, XM2_LAST, "R_FAULT_XM2 OUT SRC 1"),
    "open": ("cell_a/XC1", (XC1, XC1.replace("OUT VSS", "OUT fault_XC1_open")), XC1,
             "R_FAULT_XC1 fault_XC1_open VSS 1e9"),
    "short": ("cell_a/XC1", None, XC1, "R_FAULT_XC1 OUT VSS 1"),
}


@pytest.mark.parametrize("kind", list(CASES))
def test_each_kind_rewrites_its_device_and_adds_its_resistor(tmp_path, kind):
    device, replace, after, added = CASES[kind]
    r, text = inject(tmp_path, device, kind)
    assert r.returncode == 0, r.stderr
    assert text == expect(replace, after, added)


def test_the_same_name_in_another_subcircuit_is_left_alone(tmp_path):
    # cell_a and cell_b both hold an XM1: only cell_b's is touched, and its resistor lands before cell_b's .ends
    r, text = inject(tmp_path, "cell_b/XM1", "d_open")
    assert r.returncode == 0, r.stderr
    assert text == expect((B_XM1, B_XM1.replace("XM1 Y", "XM1 fault_XM1_d_open")), B_XM1_LAST,
                          "R_FAULT_XM1 fault_XM1_d_open Y 1e9", subckt="cell_b")
    lines = text.split("\n")
    r_at = lines.index("R_FAULT_XM1 fault_XM1_d_open Y 1e9")
    assert lines.index(".subckt cell_b VDD VSS A Y") < r_at < lines.index(".subckt cell_c VDD VSS A Y")


def test_open_on_a_device_with_continuation_lines_keeps_them(tmp_path):
    # cell_a/XM1 has two continuation lines: the resistor follows the last, the parameters stay
    r, text = inject(tmp_path, "cell_a/XM1", "s_open")
    assert r.returncode == 0, r.stderr
    first = "XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'"
    assert text == expect((first, first.replace("IN VSS VSS", "IN fault_XM1_s_open VSS")),
                          "+ sa=0 sb=0 sd=0 mult=1 m=1", "R_FAULT_XM1 fault_XM1_s_open VSS 1e9")


SPLIT = ORIGINAL.replace("XM7 Y A VDD VDD sky130", "XM7 Y A\n+ VDD VDD sky130")


def test_short_on_terminals_past_the_first_line_leaves_them(tmp_path):
    r, text = inject(tmp_path, "cell_c/XM7", "ds_short", text=SPLIT)
    assert r.returncode == 0, r.stderr
    assert text == SPLIT.replace("mult=1 m=1\n.ends\n", "mult=1 m=1\nR_FAULT_XM7 Y VDD 1\n.ends\n")


def test_open_on_terminals_past_the_first_line_fails(tmp_path):
    r, text = inject(tmp_path, "cell_c/XM7", "g_open", text=SPLIT)
    assert r.returncode == 1
    assert "first line" in r.stderr
    assert text == SPLIT


@pytest.mark.parametrize("device, kind, message", [
    ("cell_a/XM9", "d_open", "no device cell_a/XM9"),
    ("cell_c/XM1", "d_open", "no device cell_c/XM1"),   # XM1 exists, but not in cell_c
    ("XM1", "d_open", "no device XM1"),                 # a name without its subcircuit
    ("cell_a/R1", "short", "no device cell_a/R1"),      # not a kit device
    ("cell_a/XM2", "open", "is a mos"),                 # a MIM's kind on a MOS
    ("cell_a/XC1", "ds_short", "is a cap"),             # a MOS's kind on a MIM
    ("cell_a/XM2", "bridge", "is a mos"),               # no such kind
])
def test_unknown_device_or_kind_fails_and_leaves_the_file(tmp_path, device, kind, message):
    r, text = inject(tmp_path, device, kind)
    assert r.returncode == 1
    assert message in r.stderr
    assert text == ORIGINAL


def test_mos_with_three_terminals_fails(tmp_path):
    bad = ORIGINAL.replace("XM7 Y A VDD VDD sky130", "XM7 Y A VDD sky130")
    # the broken device fails whichever device is asked for, and in --list too
    for args in (("cell_a/XM2", "d_open"), ("cell_c/XM7", "ds_short")):
        r, text = inject(tmp_path, *args, text=bad)
        assert r.returncode == 1
        assert "cell_c/XM7: 3 terminals, a MOS has 4" in r.stderr
        assert text == bad
    path = tmp_path / "bad.spice"
    path.write_text(bad)
    r = run("--list", str(path), "cell_a")
    assert r.returncode == 1 and r.stdout == ""


def test_missing_file_fails(tmp_path):
    r = run(str(tmp_path / "none.spice"), "cell_a/XM2", "d_open")
    assert r.returncode == 1 and "inject_fault:" in r.stderr
    assert not (tmp_path / "none.spice").exists()
    r = run("--list", str(tmp_path / "none.spice"), "cell_a")
    assert r.returncode == 1 and r.stdout == ""


def test_list_gives_four_faults_a_mos_and_two_a_mim_in_the_named_subcircuits_only():
    r = run("--list", CASE, "cell_a", "cell_b")
    assert r.returncode == 0, r.stderr
    mos = ("d_open", "g_open", "s_open", "ds_short")
    expected = ([f"cell_a/XM1 {k}" for k in mos] + [f"cell_a/XM2 {k}" for k in mos]
                + ["cell_a/XC1 open", "cell_a/XC1 short"] + [f"cell_b/XM1 {k}" for k in mos])
    assert r.stdout.split("\n")[:-1] == expected
    r = run("--list", CASE, "cell_c")
    assert r.stdout.split("\n")[:-1] == [f"cell_c/XM7 {k}" for k in mos]


def test_list_of_a_subcircuit_without_kit_devices_fails():
    for subckts in (["cell_x"], []):
        r = run("--list", CASE, *subckts)
        assert r.returncode == 1 and r.stdout == "" and "no devices" in r.stderr


def test_every_listed_fault_injects(tmp_path):
    # the list and the injection agree: each listed fault injects, with one resistor more than the case
    r = run("--list", CASE, "cell_a", "cell_b", "cell_c")
    faults = [line.split() for line in r.stdout.splitlines()]
    assert len(faults) == 4 * 4 + 2
    for device, kind in faults:
        res, text = inject(tmp_path, device, kind)
        assert res.returncode == 0, res.stderr
        assert text.count("\nR_FAULT_") == 1 and len(text.split("\n")) == len(ORIGINAL.split("\n")) + 1


def test_usage_without_arguments_is_not_a_success():
    assert run().returncode == 2
    assert run(CASE, "cell_a/XM2").returncode == 2
