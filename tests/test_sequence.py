import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sequence  # noqa: E402

VDD = 1.8
RUN = 200e-6
CASES = Path(__file__).resolve().parent / "cases"


def timeline(points=20001):
    return np.linspace(0, RUN, points)


def step_done(time, rise, fall=None, back=None):
    done = np.where(time >= rise, VDD, 0.0)
    if fall is not None:
        done[(time >= fall) & (time < back)] = 0.0
    return done


def branch(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))


# LOCK TIME
def test_lock_waits_for_done_and_the_slowest_branch():
    time = timeline()
    done = step_done(time, 90e-6)
    fast = branch(time, 20e-6, 2e-6, 10e-6)
    slow = branch(time, 95e-6, 3e-6, 9e-6)
    start = 10e-6
    lock = sequence.lock_time(time, done, [fast, slow], VDD, start)
    # the slow branch enters 1 % of its final value ln(100) time constants after it starts
    assert lock == pytest.approx(95e-6 + 3e-6 * np.log(100) - start, abs=0.05e-6)
    # done later than either branch sets the lock
    late = sequence.lock_time(time, step_done(time, 150e-6), [fast, fast], VDD, start)
    assert late == pytest.approx(140e-6, abs=0.05e-6)


def test_lock_counts_from_the_last_rise_of_done():
    time = timeline()
    done = step_done(time, 50e-6, fall=70e-6, back=120e-6)
    current = branch(time, 5e-6, 1e-6, 10e-6)
    assert sequence.lock_time(time, done, [current], VDD, 0.0) == pytest.approx(120e-6, abs=0.05e-6)


def test_lock_fails_with_done_low_or_a_branch_unsettled():
    time = timeline()
    current = branch(time, 5e-6, 1e-6, 10e-6)
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, step_done(time, 50e-6, fall=190e-6, back=RUN + 1), [current], VDD, 0.0)
    drifting = current * (1 + 0.05 * (time > 198e-6))
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, step_done(time, 50e-6), [drifting], VDD, 0.0)
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, step_done(time, 50e-6), [current], VDD, 2 * RUN)
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, step_done(time, 50e-6), [-current], VDD, 0.0)


# DEVIATION FROM THE NORMAL RUN
def test_deviation_takes_the_worst_branch_in_either_order():
    reference = [10e-6, 10e-6]
    assert sequence.deviation_pct([10.2e-6, 9.7e-6], reference) == pytest.approx(3.0)
    assert sequence.deviation_pct([9.7e-6, 10.2e-6], reference) == pytest.approx(3.0)
    assert sequence.deviation_pct([10e-6, 10.5e-6], [10e-6, 10e-6]) == pytest.approx(5.0)


def test_deviation_rejects_mismatched_or_empty_references():
    with pytest.raises(sequence.SequenceError):
        sequence.deviation_pct([10e-6], [10e-6, 10e-6])
    with pytest.raises(sequence.SequenceError):
        sequence.deviation_pct([10e-6, 10e-6], [10e-6, 0.0])


# OVERSHOOT, EXTREMES AND RESTART
def test_peak_is_the_highest_branch_after_the_event():
    time = timeline()
    quiet = np.full_like(time, 10e-6)
    kicked = quiet.copy()
    kicked[(time > 100e-6) & (time < 101e-6)] = 13e-6
    before = quiet.copy()
    before[(time > 40e-6) & (time < 41e-6)] = 20e-6
    final = [10e-6, 10e-6]
    assert sequence.peak_pct(time, [quiet, kicked], 50e-6, final) == pytest.approx(130.0)
    assert sequence.peak_pct(time, [kicked, quiet], 50e-6, final) == pytest.approx(130.0)
    assert sequence.peak_pct(time, [before, quiet], 50e-6, final) == pytest.approx(100.0)
    with pytest.raises(sequence.SequenceError):
        sequence.peak_pct(time, [quiet], RUN + 1e-6, [10e-6])


def test_extremes_cover_every_branch_inside_the_window():
    time = timeline()
    low = np.full_like(time, 9e-6)
    low[(time > 60e-6) & (time < 61e-6)] = 7e-6
    high = np.full_like(time, 11e-6)
    high[(time > 80e-6) & (time < 81e-6)] = 13e-6
    assert sequence.extremes_ua(time, [low, high], 50e-6, 100e-6) == pytest.approx((7.0, 13.0))
    assert sequence.extremes_ua(time, [high, low], 50e-6, 100e-6) == pytest.approx((7.0, 13.0))
    assert sequence.extremes_ua(time, [low, high], 90e-6, 100e-6) == pytest.approx((9.0, 11.0))


def test_restart_needs_done_to_fall_and_rise_again():
    time = timeline()
    assert sequence.restarted(time, step_done(time, 50e-6, fall=100e-6, back=150e-6), VDD, 80e-6)
    assert not sequence.restarted(time, step_done(time, 50e-6), VDD, 80e-6)
    assert not sequence.restarted(time, step_done(time, 50e-6, fall=100e-6, back=RUN + 1), VDD, 80e-6)


def test_crossings_find_rising_and_falling_edges():
    time = timeline()
    done = step_done(time, 50e-6, fall=100e-6, back=150e-6)
    assert sequence.crossings(time, done, VDD / 2) == pytest.approx([50e-6, 150e-6], abs=0.02e-6)
    assert sequence.crossings(time, done, VDD / 2, rising=False) == pytest.approx([100e-6], abs=0.02e-6)


# STIMULI
def test_clock_holds_its_level_through_a_pause():
    text = sequence.clock_pwl(VDD, 10e-6, pauses=[(3.2e-6, 6.2e-6)])
    values = [float(item) for item in text[4:-1].split()]
    points = np.array(values).reshape(-1, 2)
    level = np.interp([2.9e-6, 3.4e-6, 5.9e-6, 6.4e-6, 6.9e-6], points[:, 0], points[:, 1])
    # rising edge at 2.5 us, falling at 3.0 us, then held low until the edge at 6.5 us, which rises
    assert level == pytest.approx([VDD, 0.0, 0.0, 0.0, VDD])
    running = np.array([float(item) for item in sequence.clock_pwl(VDD, 10e-6)[4:-1].split()]).reshape(-1, 2)
    assert np.interp([0.75e-6, 1.25e-6], running[:, 0], running[:, 1]) == pytest.approx([VDD, 0.0])


def test_stop_cases_end_high_and_low():
    # cal rises just after the logic's clock edge at 30.5 us
    normal = {"cal": 30.52e-6, "done": 90e-6}
    for level, expected in (("high", VDD), ("low", 0.0)):
        setup = sequence.CASES[f"stop_{level}"](VDD, normal)
        values = np.array([float(item) for item in setup["clock"][4:-1].split()]).reshape(-1, 2)
        middle = (setup["event"] + setup["start"]) / 2
        assert np.interp(middle, values[:, 0], values[:, 1]) == pytest.approx(expected)
        edges = values[:, 0]
        assert not np.any((edges > setup["event"] + 1e-6) & (edges < setup["start"]))


# WAVEFORM FILES
def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        sequence.holdcode.wave(CASES / "sequence_garbled_wave", len(sequence.VECTORS))
    with pytest.raises(ValueError):
        sequence.holdcode.wave(tmp_path / "absent_wave", len(sequence.VECTORS))


def test_unknown_case_is_refused():
    with pytest.raises(SystemExit):
        sequence.main(["nokit_case"])
    with pytest.raises(SystemExit):
        sequence.main([])
