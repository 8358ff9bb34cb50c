import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import holdcode  # noqa: E402


def loads(text):
    """{branch: (source line, resistor line)} of a deck's loads."""
    found = {}
    for branch in range(holdcode.BRANCHES):
        source = re.search(rf"^VL{branch} .*$", text, flags=re.M).group(0)
        resistor = re.search(rf"^RL{branch} .*$", text, flags=re.M).group(0)
        found[branch] = (source, resistor)
    return found


def test_each_pin_is_held_at_its_own_voltage_through_one_ohm():
    edited = loads(holdcode.pin_loads((0.3, 0.3, 1.1, 1.1))(holdcode.fixture(32)))
    assert edited[0] == ("VL0 lo0 0 0.3", "RL0 iout0 lo0 1")
    assert edited[1] == ("VL1 lo1 0 0.3", "RL1 iout1 lo1 1")
    assert edited[2] == ("VL2 lo2 0 1.1", "RL2 iout2 lo2 1")
    assert edited[3] == ("VL3 lo3 0 1.1", "RL3 iout3 lo3 1")


def test_the_two_sweeps_put_every_branch_at_both_ends_of_the_load_range():
    for branch in range(holdcode.BRANCHES):
        assert sorted(volts[branch] for volts in holdcode.PIN_LOADS) == [0.3, 1.1]


def test_the_swapped_sweep_swaps_the_pins():
    edited = loads(holdcode.pin_loads(holdcode.PIN_LOADS[1])(holdcode.fixture(32)))
    assert [edited[branch][0].split()[-1] for branch in range(4)] == ["1.1", "1.1", "0.3", "0.3"]


def test_the_rest_of_the_fixture_is_left_as_it_was():
    text = holdcode.fixture(32)
    edited = holdcode.pin_loads((0.3, 0.3, 1.1, 1.1))(text)
    kept = [line for line in text.splitlines() if not re.match(r"^(VL|RL)\d ", line)]
    assert [line for line in edited.splitlines() if not re.match(r"^(VL|RL)\d ", line)] == kept


def test_a_deck_without_a_load_fails():
    text = re.sub(r"^RL2 .*\n", "", holdcode.fixture(32), flags=re.M)
    with pytest.raises(RuntimeError, match="branch 2"):
        holdcode.pin_loads((0.3, 0.3, 1.1, 1.1))(text)


@pytest.mark.parametrize("volts", [(0.3, 1.1), (0.3, 0.3, 1.1, 2.5), (0.3, 0.3, 1.1, -1)])
def test_a_garbled_set_of_voltages_fails(volts):
    with pytest.raises(RuntimeError, match="load voltage"):
        holdcode.pin_loads(volts)


def test_figure_names_carry_the_load():
    assert holdcode.tag(0.3) == "0v3"
    assert holdcode.tag(1.1) == "1v1"
