import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import refcal_post  # noqa: E402

VDD = 1.8
# Edges fall between the 10 ns samples, so the last sample with cal high is 5 ns before each fall
INTERVALS = ((26.505e-6, 52.505e-6), (65.505e-6, 79.505e-6))


def calibration(time, edge=1e-9):
    cal = np.zeros_like(time)
    for rise, fall in INTERVALS:
        cal += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    return VDD * cal


def held_pg(time, moves, level=1.1):
    """pg that steps by kick at cal's rise and then ramps by ramp until cal falls, per interval."""
    pg = np.full_like(time, level)
    for (rise, fall), (kick, ramp) in zip(INTERVALS, moves):
        inside = (time > rise) & (time < fall)
        pg[inside] += kick + ramp * (time[inside] - rise) / (fall - rise)
    return pg


def largest(moves):
    time = np.linspace(0, 160e-6, 16001)
    return max(refcal_post.hold_moves(time, calibration(time), held_pg(time, moves), VDD))


# KNOWN ANSWERS
def test_a_steady_droop_is_its_full_move():
    time = np.linspace(0, 160e-6, 16001)
    found = refcal_post.hold_moves(time, calibration(time), held_pg(time, ((0, -1e-3), (0, -0.4e-3))), VDD)
    assert found[0] == pytest.approx(1e-3 * (1 - 5e-9 / 26e-6), rel=1e-6)
    assert found[1] == pytest.approx(0.4e-3 * (1 - 5e-9 / 14e-6), rel=1e-6)


def test_the_kick_of_the_rising_edge_counts():
    assert largest(((2e-3, 0), (0, 0))) == pytest.approx(2e-3, rel=1e-9)
    assert largest(((-2e-3, 0), (0, 0))) == pytest.approx(2e-3, rel=1e-9)


def test_a_kick_that_the_droop_takes_back_still_counts():
    assert largest(((1.5e-3, -1.5e-3), (0, 0))) == pytest.approx(1.5e-3, rel=1e-3)


def test_a_move_in_mid_interval_counts():
    time = np.linspace(0, 160e-6, 16001)
    pg = np.full_like(time, 1.1)
    rise, fall = INTERVALS[0]
    pg += 3e-3 * np.exp(-(((time - (rise + fall) / 2) / 2e-6) ** 2))
    found = refcal_post.hold_moves(time, calibration(time), pg, VDD)
    assert found[0] == pytest.approx(3e-3, rel=1e-3)
    assert found[1] < 1e-9


def test_the_reference_is_taken_before_a_slow_edge():
    # cal takes 200 ns to rise and pg kicks as soon as cal passes 0.3 vdd, before the mid-rail crossing
    time = np.linspace(0, 160e-6, 160001)
    cal = calibration(time, edge=200e-9)
    pg = np.where(cal > 0.3 * VDD, 1.1 - 1e-3, 1.1)
    found = refcal_post.hold_moves(time, cal, pg, VDD)
    assert found == pytest.approx([1e-3, 1e-3], rel=1e-9)


# WORST OF THE INTERVALS
@pytest.mark.parametrize("first, second", [(1e-3, 0.3e-3), (0.3e-3, 1e-3), (-1e-3, 0.3e-3), (0.3e-3, -1e-3)])
def test_the_larger_interval_wins_in_either_order(first, second):
    assert largest(((first, 0), (second, 0))) == pytest.approx(1e-3, rel=1e-9)


# INPUTS THAT MUST FAIL
def test_a_run_without_calibration_fails():
    time = np.linspace(0, 160e-6, 16001)
    with pytest.raises(ValueError):
        refcal_post.hold_moves(time, np.zeros_like(time), np.full_like(time, 1.1), VDD)


def test_a_calibration_open_at_either_end_of_the_run_fails():
    time = np.linspace(0, 160e-6, 16001)
    pg = np.full_like(time, 1.1)
    cal = calibration(time)
    with pytest.raises(ValueError):
        refcal_post.hold_moves(time, np.where(time < 30e-6, VDD, cal), pg, VDD)
    with pytest.raises(ValueError):
        refcal_post.hold_moves(time, np.where(time > 70e-6, VDD, cal), pg, VDD)


def write_wave(path, pg_text=None, drop=None):
    time = np.linspace(0, 160e-6, 16001)
    wave = {name: np.zeros_like(time) for name in refcal_post.NAMES}
    for branch in range(4):
        wave[f"i{branch}"] = np.full_like(time, 10e-6)
    wave["idd"] = np.full_like(time, -60e-6)
    wave["done"] = np.where(time >= 80e-6, VDD, 0.0)
    wave["t5"] = np.full_like(time, VDD)
    wave["cal"] = calibration(time)
    wave["pg"] = held_pg(time, ((0, -1e-3), (0.5e-3, 0)))
    columns = []
    for name in refcal_post.NAMES:
        if name != drop:
            columns += [time, wave[name]]
    lines = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    if pg_text is not None:
        column = 2 * refcal_post.NAMES.index("pg") + 1
        fields = lines[3000].split()
        fields[column] = pg_text
        lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_the_whole_run_reads_the_droop(tmp_path):
    write_wave(tmp_path / "wave")
    results = refcal_post.analyse(tmp_path / "wave", VDD)
    assert results["pg_droop_mv"] == pytest.approx(1 - 5e-9 / 26e-6, rel=1e-6)
    assert results["code"] == 0b100000


@pytest.mark.parametrize("text", ["1.1x", "nan", "inf", ""])
def test_a_garbled_pg_sample_fails(tmp_path, text):
    write_wave(tmp_path / "wave", pg_text=text)
    with pytest.raises(Exception):
        refcal_post.analyse(tmp_path / "wave", VDD)


def test_a_missing_pg_column_or_file_fails(tmp_path):
    write_wave(tmp_path / "wave", drop="pg")
    with pytest.raises(Exception):
        refcal_post.analyse(tmp_path / "wave", VDD)
    with pytest.raises(Exception):
        refcal_post.analyse(tmp_path / "missing", VDD)
