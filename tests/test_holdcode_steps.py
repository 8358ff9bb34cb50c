import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import holdcode  # noqa: E402

SWEEP = np.arange(-25, 126, 5)


def test_fifteen_degree_grid_of_the_tc_sweep():
    chosen = holdcode.on_steps(SWEEP, 15)
    assert list(SWEEP[chosen]) == [-25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125]


def test_the_mismatch_bench_sweeps_that_grid():
    assert holdcode.TC_STEPS == {"tc": 5, "tc_mismatch": 15}
    assert np.array_equal(np.arange(-25, 126, holdcode.TC_STEPS["tc_mismatch"]), SWEEP[holdcode.on_steps(SWEEP, 15)])


def test_order_of_the_sweep_does_not_matter():
    chosen = holdcode.on_steps(SWEEP[::-1], 15)
    assert list(SWEEP[::-1][chosen]) == [125, 110, 95, 80, 65, 50, 35, 20, 5, -10, -25]


@pytest.mark.parametrize("temps, step", [
    (np.arange(-20, 126, 5), 15),  # does not start at -25 C
    (np.arange(-25, 121, 5), 15),  # 120 C is off the grid, so the last point would be lost
    (SWEEP, 20),  # 125 C is off a 20 C grid
])
def test_a_grid_that_misses_an_end_fails(temps, step):
    with pytest.raises(RuntimeError):
        holdcode.on_steps(temps, step)


def test_the_coarse_box_tc_is_the_box_tc_of_the_chosen_points():
    bow = 2e-6  # per C squared, with the peak at 42.5 C: 2.5 C from the 5 C grid and 7.5 C from the 15 C one
    current = 10e-6 * (1 - bow * (SWEEP - 42.5) ** 2)
    chosen = holdcode.on_steps(SWEEP, 15)
    full = holdcode.measure.box_tc_ppm(SWEEP, current)
    coarse = holdcode.measure.box_tc_ppm(SWEEP[chosen], current[chosen])
    spread = bow * (82.5 ** 2 - np.array([2.5, 7.5]) ** 2) * 10e-6
    means = [current.mean(), current[chosen].mean()]
    assert [full, coarse] == pytest.approx(list(spread / means / 150 * 1e6), rel=1e-9)
    assert full - coarse == pytest.approx(0.62, abs=0.01)


def test_a_sweep_runs_with_the_clock_stopped_and_the_calibration_with_it_running():
    sweep = holdcode.sweep_deck("header.spice", "cells.spice", 32, [27, 100], "option temp = $point")
    assert re.search(r"^VCK ck_src 0 0$", sweep, flags=re.M)
    assert "PULSE" not in sweep.split("VCK", 1)[1].splitlines()[0]
    assert re.search(r"^VCK ck_src 0 PULSE\(", holdcode.fixture(), flags=re.M)


def test_a_fixture_without_its_clock_fails():
    with pytest.raises(RuntimeError, match="clock"):
        holdcode.stopped_clock("VDD vdd_src 0 1.8\n")


def test_the_calibration_stops_on_done_delayed_below_half_the_least_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(holdcode, "link_logic", lambda folder: None)
    deck = holdcode.calibrate_deck(tmp_path, "header.spice", "cells.spice", 27)
    assert re.search(r"^RDL done done_late 1meg$", deck, flags=re.M)
    assert re.search(r"^CDL done_late 0 1p$", deck, flags=re.M)
    threshold = float(re.search(r"^stop when v\(done_late\) > (\S+)$", deck, flags=re.M).group(1))
    assert 0 < threshold < 1.62 / 2
    # the stop is set before the run it stops, and the run still has its own end
    assert deck.index("stop when") < deck.index("tran 10n 110u")
