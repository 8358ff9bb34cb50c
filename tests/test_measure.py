from itertools import permutations
from pathlib import Path

import numpy as np
import pytest

from scripts import measure
from scripts.measure import (MeasureError, box_tc_ppm, line_reg_pct_per_v, read_wrdata, worst_box_tc_ppm,
                             worst_line_reg_pct_per_v)

CASES = Path(__file__).resolve().parent / "cases"


def curves(name):
    data = np.genfromtxt(CASES / name, delimiter=",", names=True)
    return {column: data[column] for column in data.dtype.names}


# BOX-METHOD TEMPERATURE COEFFICIENT

@pytest.mark.parametrize("branch", ["rising", "falling", "sink"])
def test_box_tc_of_a_line_is_its_slope(branch):
    # The worst points are the first and last of the sweep, in either order.
    sweep = curves("tc_lines.csv")
    assert box_tc_ppm(sweep["temp"], sweep[branch]) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("branch, step", [("first_high", 0.015), ("last_low", -0.015)])
def test_box_tc_sees_a_lone_end_point(branch, step):
    # A flat curve whose first or last point alone is 1.5 % off, over 31 points.
    sweep = curves("tc_ends.csv")
    expected = abs(step) / ((1 + step / 31) * 150) * 1e6
    assert box_tc_ppm(sweep["temp"], sweep[branch]) == pytest.approx(expected, rel=1e-6)


def test_box_tc_of_a_bow():
    # Peak at 50 C, 1 - 2e-6 * 75^2 at both ends, mean of (T - 50)^2 over the grid is 2000.
    sweep = curves("tc_bow.csv")
    expected = 2e-6 * 75**2 / ((1 - 2e-6 * 2000) * 150) * 1e6
    assert expected == pytest.approx(75.30, abs=0.01)
    assert box_tc_ppm(sweep["temp"], sweep["bow"]) == pytest.approx(expected, rel=1e-6)


def test_worst_box_tc_in_every_order():
    sweep = curves("tc_branches.csv")
    names = ["low", "high", "middle"]
    for order in permutations(names):
        assert worst_box_tc_ppm(sweep["temp"], [sweep[name] for name in order]) == pytest.approx(120.0, rel=1e-6)


@pytest.mark.parametrize("temps, currents", [
    ([], []),
    ([27.0], [1e-5]),
    ([0.0, 50.0, 100.0], [1e-5, 1e-5]),
    ([27.0, 27.0], [1e-5, 1.1e-5]),
    ([0.0, 50.0, 100.0], [1e-5, np.nan, 1e-5]),
    ([0.0, 50.0, 100.0], [1e-5, -1e-5, 1e-5]),
    ([0.0, 50.0, 100.0], [1e-5, 0.0, 1e-5]),
])
def test_box_tc_refuses_bad_curves(temps, currents):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, currents)


def test_worst_box_tc_needs_a_branch():
    with pytest.raises(MeasureError):
        worst_box_tc_ppm([0.0, 100.0], [])


# LINE REGULATION

def test_line_regulation_sign_and_size():
    sweep = curves("line_lines.csv")
    assert line_reg_pct_per_v(sweep["vdd"], sweep["rising"], 1.8) == pytest.approx(0.4, rel=1e-6)
    assert line_reg_pct_per_v(sweep["vdd"], sweep["falling"], 1.8) == pytest.approx(-0.4, rel=1e-6)


def test_line_regulation_interpolates_the_nominal():
    # I(1.8 V) is 1.01 times nominal and lies between sweep points.
    sweep = curves("line_coarse.csv")
    expected = 0.004 * 0.36 / (1.01 * 0.36) * 100
    assert line_reg_pct_per_v(sweep["vdd"], sweep["current"], 1.8) == pytest.approx(expected, rel=1e-6)
    assert line_reg_pct_per_v(sweep["vdd"][::-1], sweep["current"][::-1], 1.8) == pytest.approx(expected, rel=1e-6)


def test_worst_line_regulation_in_every_order():
    sweep = curves("line_lines.csv")
    names = ["rising", "small", "large", "falling"]
    for order in permutations(names):
        assert worst_line_reg_pct_per_v(sweep["vdd"], [sweep[name] for name in order], 1.8) == \
            pytest.approx(0.45, rel=1e-6)
    assert worst_line_reg_pct_per_v(sweep["vdd"], [sweep["small"], sweep["rising"]], 1.8) == \
        pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("vdds, currents, vnom", [
    ([1.62, 1.98], [1e-5, 1e-5], 2.5),
    ([1.62, 1.98], [1e-5, 1e-5], 1.5),
    ([1.62, 1.98], [1e-5, 1e-5], float("nan")),
    ([1.62, 1.62, 1.98], [1e-5, 1e-5, 1e-5], 1.8),
    ([1.62, 1.8, 1.98], [1e-5, 1e-5], 1.8),
    ([1.8], [1e-5], 1.8),
    ([1.62, 1.98], [1e-5, float("inf")], 1.8),
    ([1.62, 1.8, 1.98], [1e-5, 0.0, 1e-5], 1.8),
])
def test_line_regulation_refuses_bad_curves(vdds, currents, vnom):
    with pytest.raises(MeasureError):
        line_reg_pct_per_v(vdds, currents, vnom)


# WRDATA READER

def test_reads_named_columns():
    data = read_wrdata(CASES / "wr_good.txt", header=True)
    assert list(data) == ["temp-sweep", "i(Vout)", "v(a)"]
    assert data["temp-sweep"].tolist() == [-25.0, 50.0, 125.0]
    assert data["i(Vout)"].tolist() == [-1.001e-05, -1.0e-05, -9.99e-06]


def test_reads_plain_columns():
    data = read_wrdata(CASES / "wr_plain.txt")
    assert data.shape == (3, 3)
    assert data[2, 2] == 0.55


@pytest.mark.parametrize("name, header", [
    ("wr_missing.txt", False),
    ("wr_empty.txt", False),
    ("wr_empty.txt", True),
    ("wr_header_only.txt", True),
    ("wr_good.txt", False),  # a header where none is expected is a field that is not a number
    ("wr_ragged.txt", True),
    ("wr_text.txt", True),
    ("wr_nan.txt", True),
])
def test_refuses_bad_files(name, header):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, header=header)


# TIME-WEIGHTED MEAN

def crowded_square(high=3.0, low=1.0):
    """1 us at high then 3 us at low, with the high part sampled ten times as densely."""
    high_times = np.linspace(0, 1e-6, 101)
    low_times = np.linspace(1e-6, 4e-6, 31)[1:]
    time = np.concatenate([high_times, low_times])
    values = np.where(time <= 1e-6, high, low)
    return time, values


def test_time_mean_weights_each_sample_by_its_time():
    time, values = crowded_square()
    # the plain sample mean is about 2.54; over time it is (3 * 1 + 1 * 3) / 4 = 1.5, plus the 0.1 us step in
    # which the line joins the two levels: (3 - 1) / 2 * 0.1 / 4 = 0.025
    assert values.mean() > 2.5
    assert measure.time_mean(time, values, 0, 4e-6) == pytest.approx(1.525)


def test_time_mean_of_a_ramp_interpolates_the_window_ends():
    time = np.linspace(0, 10e-6, 11)
    values = time * 1e6  # 0 to 10
    assert measure.time_mean(time, values, 2.5e-6, 7.5e-6) == pytest.approx(5.0)
    assert measure.time_mean(time, -values, 2.5e-6, 7.5e-6) == pytest.approx(-5.0)


@pytest.mark.parametrize("start, stop", [(-1e-6, 2e-6), (1e-6, 5e-6), (2e-6, 2e-6), (3e-6, 1e-6)])
def test_time_mean_refuses_a_window_outside_the_run_or_empty(start, stop):
    time, values = crowded_square()
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time, values, start, stop)


def test_time_mean_refuses_garbled_input():
    time, values = crowded_square()
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time[::-1], values, 0, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time, values[:-1], 0, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.time_mean(time, np.where(values > 2, np.nan, values), 0, 4e-6)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.time_mean(time, values, 3.0e-6, 3.15e-6)
