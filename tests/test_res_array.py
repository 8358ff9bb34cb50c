import re
from collections import defaultdict
from pathlib import Path

import pytest

from scripts import gen_res_array

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "kr_res_array.spice"


def units(text):
    """Resistor instances as (name, first node, second node, body, w, l)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=") for word in words[5:])
            assert set(sizes) == {"w", "l"}, line
            assert words[4] == "sky130_fd_pr__res_high_po", line
            found.append((words[0], words[1], words[2], words[3], float(sizes["w"]), float(sizes["l"])))
    return found


def chain(found, start, end):
    """Unit count of the series path from start to end through nodes of two units each."""
    touching = defaultdict(list)
    for unit in found:
        touching[unit[1]].append(unit)
        touching[unit[2]].append(unit)
    count, node, previous = 0, start, None
    while node != end:
        step = [unit for unit in touching[node] if unit is not previous]
        if node != start:
            assert len(touching[node]) == 2, f"node {node} has {len(touching[node])} units"
        assert step, f"no path from {node}"
        previous = step[0]
        node = previous[2] if previous[1] == node else previous[1]
        count += 1
    return count


def test_committed_cell_is_the_script_output():
    assert CELL.read_text() == gen_res_array.subcircuit()


def test_committed_cell_topology():
    text = CELL.read_text()
    assert re.search(r"^\.subckt kr_res_array a b e2 ma mb vss$", text, re.M)
    assert " m=" not in text
    found = units(text)
    r0, r1, upper = gen_res_array.R0_UNITS, gen_res_array.R1_UNITS, gen_res_array.UPPER_UNITS
    assert len(found) == r0 + 2 * r1
    assert {unit[3] for unit in found} == {"vss"}
    assert {(unit[4], unit[5]) for unit in found} == {(gen_res_array.UNIT_WIDTH, gen_res_array.UNIT_LENGTH)}

    r0_units = [unit for unit in found if unit[0].startswith("XR0_")]
    assert chain(r0_units, "b", "e2") == r0
    for group, start, tap in (("XR1", "a", "ma"), ("XR2", "b", "mb")):
        above = [unit for unit in found if unit[0].startswith(group + "a_")]
        below = [unit for unit in found if unit[0].startswith(group + "b_")]
        assert chain(above, start, tap) == upper
        assert chain(below, tap, "vss") == r1 - upper


def test_ratio_within_half_a_percent_of_the_chosen_m():
    # Equation 5 with slopes at 27 C gave m = 13.3041 at tt in the coefficient bench.
    assert gen_res_array.R1_UNITS / gen_res_array.R0_UNITS == pytest.approx(13.3041, rel=0.005)


def test_taps_at_three_fifths():
    assert 1 - gen_res_array.UPPER_UNITS / gen_res_array.R1_UNITS == pytest.approx(0.6)


@pytest.mark.parametrize("r0_units, r1_units, upper_units", [(0, 80, 32), (6, 80, 0), (6, 80, 80), (6, 0, 0)])
def test_refuses_empty_counts(r0_units, r1_units, upper_units):
    with pytest.raises(ValueError):
        gen_res_array.subcircuit(r0_units, r1_units, upper_units)
