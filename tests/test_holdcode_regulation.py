import re
import shutil
import sys
from itertools import permutations
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import holdcode  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TEMPS = [-25.0, 27.0, 125.0]
TAPS = np.array([0.48, 0.435, 0.33])


def test_known_answer_in_mv():
    apart = holdcode.check_regulated(TEMPS, TAPS, TAPS - np.array([0.4e-3, -0.7e-3, 0.2e-3]))
    assert apart == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("order", list(permutations(range(3))))
def test_worst_point_in_any_order(order):
    differences = np.array([0.4e-3, -0.7e-3, 0.2e-3])[list(order)]
    assert holdcode.check_regulated(TEMPS, TAPS, TAPS - differences) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("difference_mv", [2.9, -2.9])
def test_just_inside_the_bound_passes(difference_mv):
    mb = TAPS.copy()
    mb[1] -= difference_mv * 1e-3
    assert holdcode.check_regulated(TEMPS, TAPS, mb) == pytest.approx(abs(difference_mv), abs=1e-9)


@pytest.mark.parametrize("difference_mv", [3.1, -3.1, 14.3])
def test_a_point_out_of_regulation_fails(difference_mv):
    mb = TAPS.copy()
    mb[1] -= difference_mv * 1e-3
    message = f"out of regulation at 27 C: V(ma) - V(mb) = {difference_mv:+.3f} mV"
    with pytest.raises(RuntimeError, match=re.escape(message)):
        holdcode.check_regulated(TEMPS, TAPS, mb, unit=" C")


def test_a_core_that_never_started_fails():
    with pytest.raises(RuntimeError, match="not started at 125"):
        holdcode.check_regulated(TEMPS, [0.48, 0.435, 1e-3], [0.48, 0.435, 1e-3])


@pytest.mark.parametrize("ma, mb", [
    ([0.48, np.nan, 0.33], TAPS),
    (TAPS, [0.48, 0.435]),
    ([], []),
])
def test_garbled_taps_fail(ma, mb):
    with pytest.raises(RuntimeError):
        holdcode.check_regulated(TEMPS if len(ma) else [], ma, mb)


@pytest.fixture
def sweep(tmp_path, monkeypatch):
    """held_points on a stored sweep_points file instead of ngspice."""
    def use(case):
        def run(text, folder, name):
            assert "v(xdut.ma)" in text and "v(xdut.mb)" in text
            shutil.copy(CASES / case, Path(folder) / "sweep_points")
        monkeypatch.setattr(holdcode, "run", run)
        monkeypatch.setattr(holdcode, "fixture", lambda code, supply="{vdd}": "VCK ck_src 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)")
        return holdcode.held_points(tmp_path, "header.spice", "cells.spice", 32, TEMPS, "option temp = $point",
                                    unit=" C")
    return use


def test_stored_sweep_regulated(sweep):
    axis, currents, apart = sweep("held_points_regulated.txt")
    assert list(axis) == TEMPS
    assert len(currents) == holdcode.BRANCHES
    assert currents[3][1] == pytest.approx(9.98920e-6)
    assert apart == pytest.approx(0.72, abs=1e-6)


def test_stored_sweep_stuck_point_fails(sweep):
    with pytest.raises(RuntimeError, match=re.escape("out of regulation at 27 C: V(ma) - V(mb) = +14.300 mV")):
        sweep("held_points_stuck.txt")


@pytest.mark.parametrize("case", ["held_points_no_taps.txt", "held_points_garbled.txt"])
def test_stored_sweep_garbled_fails(sweep, case):
    with pytest.raises((RuntimeError, ValueError)):
        sweep(case)


def test_held_sweep_keeps_its_two_results(sweep, tmp_path):
    sweep("held_points_regulated.txt")
    axis, currents = holdcode.held_sweep(tmp_path, "header.spice", "cells.spice", 32, TEMPS, "option temp = $point")
    assert len(axis) == 3 and len(currents) == holdcode.BRANCHES


# SETTLING

def test_stored_sweep_unsettled_point_fails(sweep):
    # 9.991 uA in the early window against 9.989 uA at the end: 200 ppm
    with pytest.raises(RuntimeError, match=re.escape("not settled at 27 C: branch 0 moved 200.2 ppm")):
        sweep("held_points_unsettled.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_settling_reports_the_largest_change_in_either_order(order):
    early = np.array([10.00005e-6, 10e-6, 9.99992e-6])[::order]
    final = np.array([10e-6, 10e-6, 10e-6])
    assert holdcode.check_settled(TEMPS, early, final) == pytest.approx(8.0, rel=1e-3)
    assert holdcode.check_settled(TEMPS, -early, -final) == pytest.approx(8.0, rel=1e-3)


def test_settling_bound_and_garbled_input():
    with pytest.raises(RuntimeError, match="moved 12.0 ppm"):
        holdcode.check_settled([27], [10.00012e-6], [10e-6])
    assert holdcode.check_settled([27], [10.00012e-6], [10e-6], bound_ppm=20) == pytest.approx(12.0, rel=1e-3)
    for early, final in (([np.nan], [10e-6]), ([10e-6], [0.0]), ([10e-6, 10e-6], [10e-6])):
        with pytest.raises(RuntimeError):
            holdcode.check_settled([27], early, final)


def test_the_sweep_deck_measures_both_windows():
    text = holdcode.sweep_deck("header.spice", "cells.spice", 32, TEMPS, "option temp = $point")
    assert "tran 20n 80u 0 100n uic" in text
    assert "meas tran i0 avg i(vl0) from=75u to=80u" in text
    assert "meas tran early0 avg i(vl0) from=65u to=70u" in text


# CODES HELD AWAY FROM A CALIBRATION

def test_the_bound_widens_by_one_step_a_code():
    assert holdcode.trim_bound_mv(32) == holdcode.REGULATION_MV
    assert holdcode.trim_bound_mv(0) == pytest.approx(holdcode.REGULATION_MV + 32 * 0.45)
    assert holdcode.trim_bound_mv(63) == pytest.approx(holdcode.REGULATION_MV + 31 * 0.45)
    for code in (-1, 64):
        with pytest.raises(RuntimeError, match="6-bit"):
            holdcode.trim_bound_mv(code)


def test_a_wider_bound_passes_a_point_the_default_fails():
    with pytest.raises(RuntimeError, match="out of regulation"):
        holdcode.check_regulated([27], [0.4431], [0.4331])
    assert holdcode.check_regulated([27], [0.4431], [0.4331], bound_mv=holdcode.trim_bound_mv(0)) == pytest.approx(10)
