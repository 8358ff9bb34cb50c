import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import holdcode  # noqa: E402

TEMPS = [-25.0, -10.0, 5.0, 20.0, 35.0]
FIXTURE = "VDD vdd_src 0 PWL(0 0 10u {supply})\nVCK ck_src 0 PULSE(0 {supply} 0.5u 5n 5n 495n 1u)"
STATE_NAMES = ["time", "vdd", "xdut.pg", "xdut.pcas", "xdut.ma", "xdut.mb", "m.xdut.xamp.x0.m#body"]


def good(point, ramp):
    """A started, regulated and settled point: 10 uA, taps 0.45 V."""
    return {"values": [point, 10e-6, 10e-6, 10e-6, 10e-6, 0.45, 0.45, 10e-6], "log": "", "status": 0}


class Ngspice:
    """Stands in for ngspice: answers each point's deck as faults[(point, from ramp)] says, else as good."""

    def __init__(self, faults=None):
        self.faults = faults or {}
        self.runs = []

    def __call__(self, args, stdout, stderr, cwd):
        deck = Path(args[2]).read_text()
        point = float(re.search(r"^set point = (\S+)$", deck, flags=re.M).group(1))
        ramp = bool(re.search(r"^tran .* uic$", deck, flags=re.M))
        seed = re.search(r"^\.nodeset v\(xdut\.pg\)=(\S+)$", deck, flags=re.M)
        self.runs.append((point, ramp, float(seed.group(1)) if seed else None))
        answer = self.faults.get((point, ramp), good)(point, ramp)
        stdout.write(answer["log"])
        Path(cwd, "point_values").write_text(" ".join(f"{value:g}" for value in answer["values"]) + "\n")
        # pg carries the point and whether it came from the ramp, so the next seed shows where it came from
        row = [20e-6, 1.8, point + (1000 if ramp else 0), 0.8, 0.45, 0.45, 0.0]
        Path(cwd, "point_state").write_text(" ".join(STATE_NAMES) + "\n" + " ".join(f"{v:g}" for v in row) + "\n")
        return answer["status"]


@pytest.fixture
def sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(holdcode, "fixture", lambda code, supply="{vdd}": FIXTURE.replace("{supply}", supply))

    def use(faults=None, points=TEMPS):
        ngspice = Ngspice(faults)
        monkeypatch.setattr(holdcode.subprocess, "call", ngspice)
        result = holdcode.held_points(tmp_path, "header.spice", "cells.spice", 32, points, "option temp = $point",
                                      unit=" C", start="op")
        return result, ngspice.runs
    return use


# CHAIN

def test_the_middle_point_comes_from_the_ramp_and_each_other_from_its_neighbour(sweep, capsys):
    (axis, currents, apart), runs = sweep()
    assert runs == [(5, True, None), (20, False, 1005), (35, False, 20), (-10, False, 1005), (-25, False, -10)]
    assert list(axis) == TEMPS
    assert len(currents) == holdcode.BRANCHES and currents[0] == pytest.approx([10e-6] * 5)
    assert apart == pytest.approx(0)
    assert "ramp_fallbacks = 0" in capsys.readouterr().out


def test_the_transient_fallback_of_ngspice_reruns_the_point_from_the_ramp(sweep, capsys):
    def fallback(point, ramp):
        return dict(good(point, ramp), log="Note: Transient op started\nNote: Transient op finished successfully\n")

    _, runs = sweep({(20.0, False): fallback})
    assert runs[1:4] == [(20, False, 1005), (20, True, None), (35, False, 1020)]
    out = capsys.readouterr().out
    assert "ramp fallback at 20 C: ngspice reported 'Note: Transient op started'" in out
    assert "ramp_fallbacks = 1" in out


@pytest.mark.parametrize("values, message", [
    ([-25, 10e-6, 10e-6, 10e-6, 10e-6, 1e-3, 1e-3, 10e-6], "core not started at -25 C"),
    ([-25, 10e-6, 10e-6, 10e-6, 10e-6, 0.45, 0.4455, 10e-6], "core out of regulation at -25 C"),
    ([-25, 10e-6, 10e-6, 10e-6, 10e-6, 0.45, 0.45, 10.0002e-6], "not settled at -25 C: branch 0 moved 20.0 ppm"),
    ([-25], "is not the point -25"),
])
def test_a_point_that_does_not_hold_from_its_operating_point_is_rerun(sweep, capsys, values, message):
    (_, currents, _), runs = sweep({(-25.0, False): lambda point, ramp: dict(good(point, ramp), values=values)})
    assert runs[-2:] == [(-25, False, -10), (-25, True, None)]
    assert currents[0][0] == pytest.approx(10e-6)
    out = capsys.readouterr().out
    assert re.search(rf"ramp fallback at -25 C: .*{re.escape(message)}", out)
    assert "ramp_fallbacks = 1" in out


def test_a_failed_run_is_rerun_and_so_is_an_error_in_its_log(sweep, capsys):
    faults = {(35.0, False): lambda point, ramp: dict(good(point, ramp), status=1),
              (-10.0, False): lambda point, ramp: dict(good(point, ramp), log="Error: measure i0 failed\n")}
    _, runs = sweep(faults)
    assert [run for run in runs if run[1]] == [(5, True, None), (35, True, None), (-10, True, None)]
    out = capsys.readouterr().out
    assert "ramp fallback at 35 C: ngspice exited with status 1" in out
    assert "ramp fallback at -10 C: ngspice reported 'Error: measure i0 failed'" in out
    assert "ramp_fallbacks = 2" in out


def test_a_point_that_fails_from_the_ramp_as_well_fails_the_sweep(sweep):
    def stuck(point, ramp):
        return dict(good(point, ramp), values=[point, 10e-6, 10e-6, 10e-6, 10e-6, 0.45, 0.4357, 10e-6])

    with pytest.raises(RuntimeError, match=re.escape("out of regulation at 20 C: V(ma) - V(mb) = +14.300 mV")):
        sweep({(20.0, False): stuck, (20.0, True): stuck})


def test_the_middle_point_is_not_retried(sweep):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        sweep({(5.0, True): lambda point, ramp: dict(good(point, ramp), log="Error: no such vector\n")})


def test_one_point_needs_no_neighbour(sweep, capsys):
    (axis, _, _), runs = sweep(points=[27.0])
    assert list(axis) == [27.0] and runs == [(27, True, None)]
    assert "ramp_fallbacks = 0" in capsys.readouterr().out


# DECKS

def test_a_point_from_its_operating_point_starts_at_the_final_supply_with_the_clock_stopped(monkeypatch):
    monkeypatch.setattr(holdcode, "fixture", lambda code, supply="{vdd}": FIXTURE.replace("{supply}", supply))
    state = {"xdut.pg": 1.05, "xdut.pcas": 0.8}
    deck = holdcode.point_deck("header.spice", "cells.spice", 32, 1.62,
                               "option temp = 27\nalterparam supply = $point\nreset", "{supply}", state)
    assert re.search(r"^VDD vdd_src 0 \{supply\}$", deck, flags=re.M)
    assert re.search(r"^VCK ck_src 0 0$", deck, flags=re.M)
    assert ".nodeset v(xdut.pcas)=0.8\n.nodeset v(xdut.pg)=1.05" in deck
    assert "set point = 1.62\noption temp = 27\nalterparam supply = $point" in deck
    assert "tran 20n 20u 5u 1u\n" in deck
    assert "meas tran i0 avg i(vl0) from=15u to=20u" in deck
    assert "meas tran early0 avg i(vl0) from=5u to=10u" in deck


def test_a_point_from_the_ramp_keeps_the_sweep_windows(monkeypatch):
    monkeypatch.setattr(holdcode, "fixture", lambda code, supply="{vdd}": FIXTURE.replace("{supply}", supply))
    deck = holdcode.point_deck("header.spice", "cells.spice", 32, 27, "option temp = $point")
    assert re.search(r"^VDD vdd_src 0 PWL\(0 0 10u \{vdd\}\)$", deck, flags=re.M)
    assert ".nodeset" not in deck
    assert "tran 20n 80u 65u 100n uic\n" in deck
    assert "meas tran i0 avg i(vl0) from=75u to=80u" in deck
    assert "meas tran early0 avg i(vl0) from=65u to=70u" in deck


def test_a_fixture_without_its_ramp_fails():
    with pytest.raises(RuntimeError, match="supply ramp"):
        holdcode.steady_supply("VDD vdd_src 0 1.8\n")


# END STATE

def test_the_state_holds_the_inner_nodes_of_the_last_row(tmp_path):
    path = tmp_path / "point_state"
    path.write_text(" ".join(STATE_NAMES) + "\n" + "1e-6 1.8 1.0 0.7 0.4 0.4 0.1\n2e-6 1.8 1.05 0.8 0.45 0.45 0.1\n")
    assert holdcode.read_state(path) == {"xdut.pg": 1.05, "xdut.pcas": 0.8, "xdut.ma": 0.45, "xdut.mb": 0.45}


@pytest.mark.parametrize("text, message", [
    ("", "no end state"),
    ("time xdut.pg xdut.pcas xdut.ma\n1e-6 1.0 0.8 0.45\n", "no xdut.mb"),
    (" ".join(STATE_NAMES) + "\n1e-6 1.8 nan 0.8 0.45 0.45 0\n", "finite values"),
    (" ".join(STATE_NAMES) + "\n1e-6 1.8 1.0 0.8 0.45\n", "finite values"),
    (" ".join(STATE_NAMES) + "\n1e-6 1.8 x 0.8 0.45 0.45 0\n", "not a number"),
])
def test_a_garbled_state_fails(tmp_path, text, message):
    path = tmp_path / "point_state"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        holdcode.read_state(path)


def test_an_unknown_start_fails(tmp_path):
    with pytest.raises(ValueError, match="ramp or the operating point"):
        holdcode.held_points(tmp_path, "header.spice", "cells.spice", 32, TEMPS, "option temp = $point", start="dc")


def test_both_starts_read_two_windows_10_us_apart():
    for windows in (holdcode.OP_WINDOWS, holdcode.SETTLE_WINDOWS):
        (early_start, early_stop), (start, stop) = windows
        assert start - early_start == 10 and stop - early_stop == 10 and stop - start == 5
