import sys
from itertools import permutations
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import held_state  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_raw_known_answer():
    names, data = held_state.read_raw(CASES / "held_state_raw.txt")
    assert names[0] == "time" and names[-1] == "i(vl0)"
    assert data.shape == (2, 15)
    assert data[1, names.index("v(xdut.pg)")] == pytest.approx(1.02576)
    assert data[0, names.index("i(vl0)")] == pytest.approx(9.98743e-06)


@pytest.mark.parametrize("case", ["held_state_short_raw.txt", "held_state_complex_raw.txt", "held_state_nan_raw.txt",
                                  "no_such_state_raw.txt", "wr_good.txt"])
def test_raw_garbled_fails(case):
    with pytest.raises(RuntimeError):
        held_state.read_raw(CASES / case)


def test_state_keeps_the_circuits_nodes_only():
    names, data = held_state.read_raw(CASES / "held_state_raw.txt")
    state = held_state.node_state(names, data[-1])
    assert state["xdut.pg"] == pytest.approx(1.02576)
    assert state["xdut.xcore_m.s1"] == pytest.approx(1.43748)
    assert state["iout0"] == pytest.approx(0.31) and state["vdd"] == pytest.approx(1.8)
    assert "lo0" not in state and "time" not in state and "i(vl0)" not in state
    assert not any("#" in node for node in state)


def test_state_without_a_probe_fails():
    names, data = held_state.read_raw(CASES / "held_state_no_pg_raw.txt")
    with pytest.raises(RuntimeError, match="pg"):
        held_state.node_state(names, data[-1])


def test_start_lines():
    lines = held_state.start_lines({"xdut.pg": 1.02576, "vdd": 1.8}, ".ic").splitlines()
    assert lines == [".ic v(vdd)=1.8", ".ic v(xdut.pg)=1.02576"]
    assert held_state.start_lines({"xdut.a": 0.7}, ".nodeset") == ".nodeset v(xdut.a)=0.7"
    with pytest.raises(ValueError):
        held_state.start_lines({"xdut.a": 0.7}, ".ics")


def test_deviation_sign_and_scale():
    deviation = held_state.deviation_pct([10.2e-6, 9.9e-6], [10e-6, 10e-6])
    assert deviation == pytest.approx([2.0, -1.0])


@pytest.mark.parametrize("current, reference", [([1e-5, np.nan], [1e-5, 1e-5]), ([1e-5], [0.0]),
                                                ([1e-5, 1e-5], [1e-5])])
def test_deviation_garbled_fails(current, reference):
    with pytest.raises(RuntimeError):
        held_state.deviation_pct(current, reference)


@pytest.mark.parametrize("order", list(permutations(range(3))))
def test_worst_keeps_sign_in_any_order(order):
    values = np.array([0.5, -4.7, 1.9])[list(order)]
    largest, index = held_state.worst(values)
    assert largest == -4.7 and values[index] == -4.7


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(RuntimeError):
        held_state.worst(values)
