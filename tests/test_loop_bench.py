import re
import shutil
from pathlib import Path

import pytest

from benches.rec_tc_offset import spice_lines

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "klarefcal.spice"
LOOP = ROOT / "benches" / "loop.sp"

# The loop bench breaks amp_out: the amplifier drives y, the switch and the wire load hang on x.
BROKEN_NET = "amp_out"
BREAK = {"kr_amp": "y", "kr_cal_switch": "x", "kr_wire_load": "x"}


def instances(text, cell=None):
    """{name: (nodes, subcircuit)} of the subcircuit instances inside cell, or outside every subcircuit."""
    lines = spice_lines(text)
    found, inside, control, repeated = {}, None, False, []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif words[0].startswith("x") and inside == cell and not control:
            if words[0] in found:
                repeated.append(words[0])
            found[words[0]] = (words[1:-1], words[-1])
    if repeated:
        raise ValueError(f"instances named twice: {' '.join(repeated)}")
    return found


def mismatches(top_text, loop_text):
    top, loop = instances(top_text, "klarefcal"), instances(loop_text)
    problems = [f"the top level has no {cell}" for cell in BREAK if cell not in {cell for _, cell in top.values()}]
    for name in sorted(top.keys() | loop.keys()):
        if name not in loop:
            problems.append(f"{name} of the top level is missing from the loop bench")
            continue
        if name not in top:
            problems.append(f"{name} of the loop bench is not in the top level")
            continue
        nodes, cell = top[name]
        if cell in BREAK:
            if nodes.count(BROKEN_NET) != 1:
                problems.append(f"{name} ({cell}) is not on {BROKEN_NET} exactly once in the top level")
            nodes = [BREAK[cell] if node == BROKEN_NET else node for node in nodes]
        if loop[name] != (nodes, cell):
            problems.append(f"{name}: the loop bench has {' '.join(loop[name][0])} {loop[name][1]}, "
                            f"the top level gives {' '.join(nodes)} {cell}")
    return problems


def test_loop_bench_repeats_the_top_level():
    assert mismatches(TOP.read_text(), LOOP.read_text()) == []


@pytest.fixture
def copies(tmp_path):
    shutil.copy(TOP, tmp_path / "klarefcal.spice")
    shutil.copy(LOOP, tmp_path / "loop.sp")
    return tmp_path / "klarefcal.spice", tmp_path / "loop.sp"


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_copies_agree(copies):
    top, loop = copies
    assert mismatches(top.read_text(), loop.read_text()) == []


def test_a_block_added_to_both_agrees(copies):
    top, loop = copies
    edit(top, ".ends klarefcal", "XSU2 vdd vss pg kr_startup\n.ends klarefcal")
    edit(loop, "\n* INJECTION", "\nXSU2 vdd vss pg kr_startup\n\n* INJECTION")
    assert mismatches(top.read_text(), loop.read_text()) == []


def test_a_block_added_to_the_top_level_alone(copies):
    top, loop = copies
    edit(top, ".ends klarefcal", "XSU2 vdd vss pg kr_startup\n.ends klarefcal")
    assert mismatches(top.read_text(), loop.read_text()) == ["xsu2 of the top level is missing from the loop bench"]


def test_a_block_added_to_the_loop_bench_alone(copies):
    top, loop = copies
    edit(loop, "\n* INJECTION", "\nXSU2 vdd vss pg kr_startup\n\n* INJECTION")
    assert mismatches(top.read_text(), loop.read_text()) == ["xsu2 of the loop bench is not in the top level"]


def test_a_block_removed_from_the_loop_bench(copies):
    top, loop = copies
    edit(loop, "XSU vdd vss pg pcas en good clk_ok ready up kr_startup\n", "")
    assert mismatches(top.read_text(), loop.read_text()) == ["xsu of the top level is missing from the loop bench"]


def test_a_block_removed_from_the_top_level(copies):
    top, loop = copies
    edit(top, "XSU vdd vss pg pcas en good clk_ok ready up kr_startup\n", "")
    assert mismatches(top.read_text(), loop.read_text()) == ["xsu of the loop bench is not in the top level"]


@pytest.mark.parametrize("which, old, new", [
    ("loop", "XRES a b e2 ma mb vss", "XRES a b e2 mb ma vss"),
    ("top", "XOUT vdd g0 g1 g2 g3 pcas iout0", "XOUT vdd g0 g1 g2 g3 pg iout0"),
    ("loop", "XCAL vdd vss pg x ma mb inp inn cal clk cmp cal_a clk_ok up kr_cal_switch",
     "XCAL vdd vss pg y ma mb inp inn cal clk cmp cal_a clk_ok up kr_cal_switch"),
    ("loop", "XAMP vdd vss inp inn y", "XAMP vdd vss inp inn x"),
    ("top", "XWIRE vdd vss pg pcas a b ma mb inp inn amp_out g0 g1 g2 g3 iout0 iout1 iout2 iout3 kr_wire_load",
     "XWIRE vdd vss pg pcas a b ma mb inp inn amp_out g0 g1 g2 g3 iout0 iout1 iout2 iout3 kr_out_mirror"),
])
def test_a_block_rewired_in_one_file(copies, which, old, new):
    top, loop = copies
    edit(top if which == "top" else loop, old, new)
    name = re.match(r"\w+", old)[0].lower()
    assert any(problem.startswith(name + ":") for problem in mismatches(top.read_text(), loop.read_text()))


def test_the_break_must_sit_on_amp_out(copies):
    top, loop = copies
    edit(top, "XAMP vdd vss inp inn amp_out", "XAMP vdd vss inp inn amp_x")
    assert any("xamp (kr_amp) is not on amp_out" in problem for problem in mismatches(top.read_text(), loop.read_text()))
