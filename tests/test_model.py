import math
import subprocess

import numpy as np
import pytest

from benches import model

VT_300 = 1.380649e-23 / 1.602176634e-19 * 300.15

POINT = {"tnom": 27.0, "vg0": 1.15, "vbe0": 0.65, "eta": 3.8, "ratio": 8.0, "ratio_tc1": 0.0,
         "r0": 10e3, "r0_tc1": 0.0, "r0_tc2": 0.0, "r1": 130e3, "r1_tc1": 0.0, "r1_tc2": 0.0,
         "r2": 130e3, "r2_tc1": 0.0, "r2_tc2": 0.0, "tap": 0.6, "k_mirror": 1.02, "k_tc1": 0.0,
         "lambda": 0.01, "vos0": 1e-3, "vos_tc1": 0.0, "vos_tc2": 0.0, "step0": 0.3e-3, "step_tc1": 0.0,
         "step_tc2": 0.0}
# Q1's characterisation current equals the core's PTAT current at 27 C, so its log term is zero there
POINT["ibias0"] = VT_300 * math.log(8) / 10e3


def model_current(tmp_path, params, temp, supply, code):
    osdi = model.compile_model(tmp_path)
    model.model_currents(tmp_path, osdi, [(dict(params, code=code), supply)], [temp, temp + 1], "point")
    return float(np.loadtxt(tmp_path / "point")[0, 1])


# EQUATIONS

def test_model_matches_a_point_worked_by_hand(tmp_path):
    iptat = VT_300 * 2.0794415 / 10e3                   # 5.3784 uA
    icore = 0.65 / 130e3 + iptat                        # 10.3784 uA
    epsilon = VT_300 / (iptat * 130e3)                  # 0.0370
    gain = -(1 + epsilon) * ((1 + epsilon) / 10e3 + 1 / 130e3) / (0.6 * icore)
    referred = 1e-3 - 0.3e-3 * (30 - 32)                # 1.6 mV
    expected = 1.02 * icore * (1 + gain * referred) * (1 + 0.01 * (1.98 - 1.8))
    assert expected == pytest.approx(10.290e-6, rel=1e-3)
    assert model_current(tmp_path, POINT, 27.0, 1.98, 30) == pytest.approx(expected, rel=1e-5)


def test_model_follows_its_equations_away_from_tnom(tmp_path):
    params = dict(POINT, ratio_tc1=1e-4, r0_tc1=5e-4, r0_tc2=1e-6, r1_tc1=5e-4, r1_tc2=1e-6, r2_tc1=5e-4,
                  r2_tc2=1e-6, k_tc1=-2e-6, vos_tc1=-1e-6, vos_tc2=1e-9, step_tc1=-5e-4, step_tc2=1e-6)
    temp, dt = 100.0, 73.0
    core, _ = model.core_current(params, temp)
    step = 0.3e-3 * (1 - 5e-4 * dt + 1e-6 * dt ** 2)
    referred = 1e-3 - 1e-6 * dt + 1e-9 * dt ** 2 - step * (40 - 32)
    expected = 1.02 * (1 - 2e-6 * dt) * core * (1 + model.offset_gain(params, temp) * referred)
    assert model_current(tmp_path, params, temp, 1.8, 40) == pytest.approx(expected, rel=1e-5)


def test_core_current_at_tnom_worked_by_hand():
    core, vbe = model.core_current(POINT, 27.0)
    assert vbe == pytest.approx(0.65, abs=1e-9)
    assert core == pytest.approx(0.65 / 130e3 + VT_300 * math.log(8) / 10e3, rel=1e-9)


def test_a_higher_code_raises_the_current(tmp_path):
    low = model_current(tmp_path, POINT, 27.0, 1.8, 0)
    high = model_current(tmp_path, POINT, 27.0, 1.8, 63)
    assert 1.3 < high / low < 1.6


# FITS

def test_resistor_fit_recovers_tc1_and_tc2():
    temps = np.arange(-25.0, 126.0, 5.0)
    dt = temps - 27
    value, tc1, tc2 = model.fit_resistor(temps, 10e3 * (1 + 5.14e-4 * dt + 1.22e-6 * dt ** 2))
    assert value == pytest.approx(10e3, rel=1e-9)
    assert tc1 == pytest.approx(5.14e-4, rel=1e-6)
    assert tc2 == pytest.approx(1.22e-6, rel=1e-6)


def test_vbe_fit_recovers_its_physical_parameters():
    temps = np.arange(-25.0, 126.0, 5.0)
    ratio = (temps + 273.15) / 300.15
    vbe = 1.17 - (1.17 - 0.70) * ratio - 4.2 * model.vt(temps) * np.log(ratio)
    vg0, vbe0, eta = model.fit_vbe(temps, vbe)
    assert (vg0, vbe0, eta) == pytest.approx((1.17, 0.70, 4.2), rel=1e-6)


@pytest.mark.parametrize("values", [
    [1e4, 1e4, float("nan"), 1e4, 1e4],
    [1e4, 1e4, -1e4, 1e4, 1e4],
    [1e4, 1e4],
])
def test_garbled_resistor_sweep_fails(values):
    with pytest.raises(model.BenchError):
        model.fit_resistor(np.arange(len(values)) * 10.0, values)


def test_garbled_vbe_sweep_fails():
    with pytest.raises(model.BenchError):
        model.fit_vbe([0, 10, 20, 30, 40], [0.7, 0.68, float("inf"), 0.64, 0.62])


# CALIBRATION

@pytest.mark.parametrize("offset_steps, code", [(0.45, 32), (0.55, 33), (-0.55, 31), (-0.45, 32), (8.2, 40),
                                                (-7.9, 24), (40.0, 63), (-40.0, 0)])
def test_rounding_search_picks_the_nearest_code(offset_steps, code):
    assert model.calibrated_code({"vos0": offset_steps * 0.3e-3, "step0": 0.3e-3}) == code


# BLOCK RESULTS

def test_missing_block_result_fails(tmp_path):
    with pytest.raises(model.measure.MeasureError):
        model.table(tmp_path / "resistor_run", 3)


def test_garbled_block_result_fails(tmp_path):
    path = tmp_path / "pnp_run"
    path.write_text("-25 0.75 -25 0.70\n0 0.72 0 oops\n")
    with pytest.raises(model.measure.MeasureError):
        model.table(path, 2)


def test_block_result_with_missing_vector_fails(tmp_path):
    path = tmp_path / "pnp_run"
    path.write_text("-25 0.75\n0 0.72\n")
    with pytest.raises(model.BenchError):
        model.table(path, 2)


def test_block_sweep_on_other_temperatures_fails():
    with pytest.raises(model.BenchError):
        model.check_axis([-25, 0, 25], np.array([-25.0, 0.0, 27.0]), "resistor run")


def test_model_that_does_not_compile_fails(tmp_path, monkeypatch):
    source = tmp_path / "broken.va"
    source.write_text("module broken(a); electrical a; analog begin I(a) <+ ; end endmodule\n")
    monkeypatch.setattr(model, "SOURCE", source)
    with pytest.raises(model.BenchError):
        model.compile_model(tmp_path)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.run(tmp_path, "broken", "* broken deck\nX1 a 0 no_such_cell\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")


def test_openvaf_is_present():
    assert subprocess.run(["openvaf", "--version"], capture_output=True).returncode == 0
