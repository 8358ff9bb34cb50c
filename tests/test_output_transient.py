import math

import numpy as np
import pytest

from benches import output_transient as bench


TIME = np.arange(0, 120e-6, 10e-9)


def steady(level=10e-6):
    return np.full(TIME.shape, level)


# MEASUREMENTS

def test_ripple_of_a_known_sine():
    current = 10e-6 + 5e-9 * np.sin(2 * math.pi * 1e6 * TIME)
    assert bench.ripple_pct(TIME, current) == pytest.approx(0.1, rel=1e-3)
    assert bench.ripple_pct(TIME, -current) == pytest.approx(0.1, rel=1e-3)


def test_ripple_sees_only_its_window():
    current = steady()
    current[(TIME > 40e-6) & (TIME < 41e-6)] = 12e-6
    assert bench.ripple_pct(TIME, current) == 0
    current[(TIME > 105e-6) & (TIME < 105.5e-6)] = 10.1e-6
    assert bench.ripple_pct(TIME, current) == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("first, second", [(+0.2e-6, -0.05e-6), (-0.05e-6, +0.2e-6), (-0.2e-6, +0.05e-6)])
def test_peak_move_keeps_the_larger_in_either_order(first, second):
    current = steady()
    current[(TIME > 61e-6) & (TIME < 62e-6)] += first
    current[(TIME > 70e-6) & (TIME < 71e-6)] += second
    largest = first if abs(first) > abs(second) else second
    assert bench.peak_move_pct(TIME, current, 10e-6, (60e-6, 80e-6)) == pytest.approx(largest / 10e-6 * 100)


def test_recovery_of_a_known_decay():
    current = steady()
    after = TIME >= 60e-6
    current[after] += 1e-7 * np.exp(-(TIME[after] - 60e-6) / 1e-6)
    # within 0.1 % (10 nA) once exp(-t / 1 us) < 0.1
    assert bench.recovery_time(TIME, current, 10e-6, 60e-6, 90e-6) == pytest.approx(math.log(10) * 1e-6, abs=20e-9)
    assert bench.recovery_time(TIME, -current, -10e-6, 60e-6, 90e-6) == pytest.approx(math.log(10) * 1e-6, abs=20e-9)


def test_recovery_is_zero_when_never_outside_and_fails_when_never_back():
    current = steady()
    assert bench.recovery_time(TIME, current, 10e-6, 60e-6, 90e-6) == 0
    current[TIME > 80e-6] = 10.5e-6
    with pytest.raises(bench.measure.MeasureError, match="still outside"):
        bench.recovery_time(TIME, current, 10e-6, 60e-6, 90e-6)


def test_a_window_without_samples_fails():
    with pytest.raises(bench.measure.MeasureError, match="samples"):
        bench.ripple_pct(TIME[:100], steady()[:100])
    with pytest.raises(bench.measure.MeasureError, match="not a current"):
        bench.reference(TIME, np.zeros(TIME.shape))


def test_done_must_be_high_after_the_event():
    done = np.where(TIME > 50e-6, 1.8, 0.0)
    bench.check_done(TIME, done, 1.8)
    done[TIME > 90e-6] = 0.0
    with pytest.raises(bench.measure.MeasureError, match="done"):
        bench.check_done(TIME, done, 1.8)


# FILES

def write_case(path, currents, done=1.8):
    """A wrdata file of v(done) and the branch currents, each column after its own time column."""
    data = np.column_stack([TIME, np.full(TIME.shape, done)] + sum(([TIME, current] for current in currents), []))
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in data) + "\n")


def test_step_figures_of_a_known_kick(tmp_path):
    currents = [steady(), steady(10.2e-6), steady(9.8e-6), steady()]
    opening = (TIME >= 80e-6) & (TIME < 80.5e-6)
    closing = (TIME >= 95.2e-6) & (TIME < 96e-6)
    currents[0][opening] += 50e-9
    currents[1][closing] -= 102e-9
    path = tmp_path / "step"
    write_case(path, currents)
    figures = bench.step_figures(path, 1.8)
    assert [result["branch"] for result in figures] == [0, 1, 2]
    assert figures[0]["peak"][0] == pytest.approx(0.5)
    assert figures[1]["peak"][1] == pytest.approx(-1.0)
    assert figures[0]["recover"][0] == pytest.approx(0.5e-6, abs=20e-9)
    closed = bench.EVENT_AT + bench.EDGE + bench.OPEN_FOR
    assert figures[1]["recover"][1] == pytest.approx(96e-6 - closed, abs=20e-9)
    assert figures[2]["peak"] == pytest.approx([0, 0], abs=1e-9)


def test_a_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(bench.measure.MeasureError, match="no such file"):
        bench.step_figures(tmp_path / "absent", 1.8)
    path = tmp_path / "short"
    write_case(path, [steady()] * 3)
    with pytest.raises(bench.measure.MeasureError, match="columns"):
        bench.ripple_figure(path, 1.8)
    path = tmp_path / "garbled"
    write_case(path, [steady()] * 4)
    path.write_text(path.read_text().replace("1.8000000000e+00", "high", 1))
    with pytest.raises(bench.measure.MeasureError, match="not a number"):
        bench.ripple_figure(path, 1.8)


# FIXTURES

def test_the_step_fixture_opens_branch_three_alone():
    text = bench.step_fixture(32, 1.1)
    assert "VL0 lo0 0 1.1" in text and "VL2 lo2 0 1.1" in text
    assert "VL3 lo3 0 PWL(0 1.1 8e-05 1.1 8.01e-05 {vdd} 9.51e-05 {vdd} 9.52e-05 1.1)" in text
    assert "VHD hdone 0 PWL(0 0 5e-05 0 5.001e-05 {vdd})" in text
    assert "RHD hdone done 1k" in text and "RAD ldone done 1e12" in text


def test_the_ripple_fixture_stops_the_clock_and_ripples_the_supply():
    text = bench.ripple_fixture(32, clock=False)
    assert "VCK ck_src 0 0" in text
    assert "VRIP vdd_src vdd_ramp SIN(0 0.01 1e+06 8e-05)" in text
    clock = bench.ripple_fixture(32, clock=True)
    assert "VRIP" not in clock and "VCK ck_src 0 PULSE(" in clock


def test_a_changed_fixture_fails(monkeypatch):
    fixture = bench.holdcode.fixture
    monkeypatch.setattr(bench.holdcode, "fixture", lambda code: fixture(code).replace("VHD hdone 0 0", "VHD hdone 0 1"))
    with pytest.raises(RuntimeError, match="done hold"):
        bench.step_fixture(32, 0.3)


def test_the_command_exits_non_zero_without_figures(tmp_path, monkeypatch, capsys):
    for name, value in (("DIR", tmp_path), ("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("VDD", "1.8"),
                        ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(bench.holdcode, "calibrated_code", lambda *args: 32)
    monkeypatch.setattr(bench.holdcode, "run", lambda text, folder, name: None)  # a run that wrote nothing
    with pytest.raises(SystemExit, match="output_transient: .*no such file"):
        bench.main("ripple")
    assert " = " not in capsys.readouterr().out
