import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import gen_res_array  # noqa: E402
import holdcode  # noqa: E402
import measure  # noqa: E402
import rec_tc_offset  # noqa: E402

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19  # V/K
KELVIN = 273.15
TNOM = 27.0
AREA_RATIO = 8
TAP = (gen_res_array.R1_UNITS - gen_res_array.UPPER_UNITS) / gen_res_array.R1_UNITS
LOAD_VOLTS = 0.3
SUPPLY_NOMINAL = 1.8
SUPPLY_ENDS = (1.62, 1.98)
MID_CODE = 32
PLANTS_MV = (-2.8, 2.8)

BLOCK_TEMPS = np.arange(-25.0, 126.0, 5.0)
MIRROR_TEMPS = np.arange(-25.0, 126.0, 25.0)
MODEL_TEMPS = np.arange(-25.0, 126.0, 5.0)
TRANSISTOR_TEMPS = [-25.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0]
SOURCE = ROOT / "model" / "klarefcal.va"
MODULE = "klarefcal_branch"


class BenchError(RuntimeError):
    pass


def vt(temp):
    return BOLTZMANN_OVER_CHARGE * (np.asarray(temp, dtype=float) + KELVIN)


# FITS

def fit_resistor(temps, values):
    """R at TNOM, tc1 and tc2 from a quadratic in (T - TNOM)."""
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    if len(temps) < 4 or len(temps) != len(values) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("a resistor sweep is short, garbled or not positive")
    second, first, value = np.polyfit(temps - TNOM, values, 2)
    return value, first / value, second / value


def fit_vbe(temps, vbe):
    """vg0, vbe0 and eta of VBE = vg0 - (vg0 - vbe0) T/T0 - eta VT ln(T/T0) at a T/T0 emitter current."""
    temps, vbe = np.asarray(temps, dtype=float), np.asarray(vbe, dtype=float)
    if len(temps) < 4 or len(temps) != len(vbe) or not np.all(np.isfinite(vbe)) or np.any(vbe <= 0):
        raise BenchError("the VBE sweep is short, garbled or not positive")
    ratio = (temps + KELVIN) / (TNOM + KELVIN)
    basis = np.column_stack([1 - ratio, ratio, -vt(temps) * np.log(ratio)])
    (vg0, vbe0, eta), *_ = np.linalg.lstsq(basis, vbe, rcond=None)
    return vg0, vbe0, eta


def fit_quadratic(temps, values):
    """Value at TNOM and the coefficients of (T - TNOM) and of its square."""
    second, first, value = np.polyfit(np.asarray(temps, dtype=float) - TNOM, np.asarray(values, dtype=float), 2)
    return value, first, second


def resistance(params, name, temp):
    dt = np.asarray(temp, dtype=float) - TNOM
    return params[name] * (1 + params[f"{name}_tc1"] * dt + params[f"{name}_tc2"] * dt ** 2)


def ptat_current(params, temp):
    ratio = params["ratio"] * (1 + params["ratio_tc1"] * (np.asarray(temp, dtype=float) - TNOM))
    return vt(temp) * np.log(ratio) / resistance(params, "r0", temp)


def core_current(params, temp):
    """The model's core equations in numpy, for the bias points of the block runs: current and VBE1."""
    temp = np.asarray(temp, dtype=float)
    t_ratio = (temp + KELVIN) / (TNOM + KELVIN)
    iptat = ptat_current(params, temp)
    vbe = (params["vg0"] - (params["vg0"] - params["vbe0"]) * t_ratio - params["eta"] * vt(temp) * np.log(t_ratio)
           + vt(temp) * np.log(iptat / (params["ibias0"] * t_ratio)))
    return vbe / resistance(params, "r1", temp) + iptat, vbe


def offset_gain(params, temp):
    """g_off of the model, the relative change of the current per volt of referred offset."""
    r0, r1, r2 = (resistance(params, name, temp) for name in ("r0", "r1", "r2"))
    iptat = ptat_current(params, temp)
    core, _ = core_current(params, temp)
    return -(1 + vt(temp) / (iptat * r1)) * ((1 + vt(temp) / (iptat * r2)) / r0 + 1 / r2) / (params["tap"] * core)


def calibrated_code(params):
    """The code whose referred offset lies nearest zero at TNOM, as the logic's search finds it."""
    code = MID_CODE + params["vos0"] / params["step0"]
    return int(min(63, max(0, math.floor(code + 0.5))))


# SIMULATION

def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.call(["ngspice", "-b", deck.name], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    words = log.read_text().lower()
    if status or "error" in words or "aborted" in words or "unable to open" in words:
        raise BenchError(f"ngspice failed on {deck}, see {log}")


def table(path, columns):
    data = measure.read_wrdata(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise BenchError(f"{path} holds {data.shape}, not {columns} vectors")
    return data


def header_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n"


# BLOCK RUNS

def resistor_run(folder, header, netlist):
    """R0, R1 and R2 of kr_res_array over temperature, a and b near VBE and R0 carrying delta-VBE."""
    text = f"""* kr_res_array R(T)
{header_lines(header, netlist)}
Va a 0 0.65
Vb b 0 0.65
Ve e2 0 0.596
XRES a b e2 ma mb 0 kr_res_array
.control
dc temp {BLOCK_TEMPS[0]} {BLOCK_TEMPS[-1]} 5
wrdata resistor_run i(va) i(vb) i(ve)
.endc
.end
"""
    run(folder, "resistor_run", text)
    data = table(folder / "resistor_run", 3)
    temps = data[:, 0]
    into_a, into_b, out_e2 = -data[:, 1], -data[:, 3], data[:, 5]
    check_axis(temps, BLOCK_TEMPS, "resistor run")
    r0 = (0.65 - 0.596) / out_e2
    return temps, r0, 0.65 / into_a, 0.65 / (into_b - out_e2)


def pnp_run(folder, header, netlist, ibias0):
    """VBE of Q1 and of the eight Q2 units, each at ibias0 T/T0."""
    bias = f"{ibias0:.6e}*(temper+{KELVIN})/{TNOM + KELVIN}"
    text = f"""* kr_pnp_array VBE(T)
{header_lines(header, netlist)}
B1 0 e1 I = {bias}
B2 0 e2 I = {bias}
XPNP e1 e2 0 kr_pnp_array
.control
dc temp {BLOCK_TEMPS[0]} {BLOCK_TEMPS[-1]} 5
wrdata pnp_run v(e1) v(e2)
.endc
.end
"""
    run(folder, "pnp_run", text)
    data = table(folder / "pnp_run", 2)
    check_axis(data[:, 0], BLOCK_TEMPS, "pnp run")
    return data[:, 0], data[:, 1], data[:, 3]


MIRROR = """* kr_core_mirror and kr_out_mirror, ratio against gate drive
{include}
Vdd vdd 0 {vdd}
Vsg vdd pg 0.6
Va a 0 {va}
Vb b 0 {va}
XCM vdd 0 pg pcas a b kr_core_mirror
XOUT vdd pg pg pg pg pcas o0 o1 o2 o3 kr_out_mirror
Vo0 o0 0 {load}
Vo1 o1 0 {load}
Vo2 o2 0 {load}
Vo3 o3 0 {load}
.option temp = {temp}
.control
dc vsg 0.4 1.0 0.002
wrdata {name} i(va) i(vb) i(vo0) i(vo1) i(vo2) i(vo3)
.endc
.end
"""


def mirror_point(folder, netlist, vdd, temp, core, vbe, name):
    """Branch over core current where the core's two sides carry core each."""
    text = MIRROR.format(include=header_lines(*netlist), vdd=vdd, temp=temp, va=f"{vbe:.5f}", load=LOAD_VOLTS,
                         name=name)
    run(folder, name, text)
    data = table(folder / name, 6)
    drive = data[:, 0]
    sides = (data[:, 1] + data[:, 3]) / 2
    branches = np.mean(data[:, [5, 7, 9, 11]], axis=1)
    if not (sides.min() < core < sides.max()):
        raise BenchError(f"mirror run {name} never carries {core * 1e6:.3f} uA a side")
    order = np.argsort(sides)
    at = np.interp(core, sides[order], drive[order])
    return float(np.interp(at, drive, branches) / core)


def mirror_run(folder, netlist, params, vdd, temp):
    """k(T) at the corner supply, and k at the supply ends at the corner temperature."""
    over_temp = []
    for index, point in enumerate(MIRROR_TEMPS):
        core, vbe = core_current(params, point)
        over_temp.append(mirror_point(folder, netlist, vdd, point, core, vbe, f"mirror_t{index}"))
    core, vbe = core_current(params, temp)
    ends = [mirror_point(folder, netlist, supply, temp, core, vbe, f"mirror_v{index}")
            for index, supply in enumerate(SUPPLY_ENDS)]
    return np.array(over_temp), ends


AMP = """* kr_amp and kr_trim_dac, referred offset against code, temperature and supply
{include}
.include {root}/benches/amp_load.spice
Vdd vdd 0 {vdd}
Ibias fix 0 10u
XFIX fix vdd kr_bench_core_diode

* INPUTS
* As in the DAC sweep bench: taps of about 30 kOhm, and Efb standing in for the core
Vcm cm 0 0.4
Rp cm inp 30k
Efb fb cm pgl fix 0.5
Rn fb inn 30k

* LOGIC LEVELS
Vcal cal 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

XAMP vdd 0 inp inn out fix dacp dacn cal kr_amp
XDAC vdd 0 dacp dacn fix cal t5 t4 t3 t2 t1 t0 kr_trim_dac
XSN out vdd pgl 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSP out 0 pgl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD pgl vdd kr_bench_pg_load
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
{plant}
{points}
.endc
.end
"""


def amp_deck(netlist, vdd, points, plant=""):
    """Each point is (temperature, supply, code, core current, common mode); one echo line a point."""
    lines = []
    for temp, supply, code, core, common in points:
        lines.append(f"option temp = {temp}")
        lines.append(f"alter vdd dc = {supply}")
        for bit in range(6):
            lines.append(f"alter vt{bit} dc = {supply if (code >> bit) & 1 else 0}")
        lines.append(f"alter ibias dc = {core:.6e}")
        lines.append(f"alter vcm dc = {common:.6f}")
        lines.append("op")
        lines.append("let vos = v(inn) - v(inp)")
        lines.append(f'echo "{temp} {supply} {code} $&vos" >> amp_points')
    return AMP.format(include=header_lines(*netlist), root=ROOT, vdd=vdd, plant=plant, points="\n".join(lines))


def amp_run(folder, netlist, points, plant="", name="amp_run"):
    (folder / "amp_points").unlink(missing_ok=True)
    run(folder, name, amp_deck(netlist, points[0][1], points, plant))
    data = measure.read_wrdata(folder / "amp_points")
    if data.shape != (len(points), 4) or not np.all(np.isfinite(data)):
        raise BenchError(f"amp run {name} gave {data.shape}, not {len(points)} points")
    (folder / "amp_points").rename(folder / f"{name}_points")
    return data[:, 3]


def check_axis(values, expected, what):
    if len(values) != len(expected) or np.max(np.abs(np.asarray(values) - expected)) > 1e-6:
        raise BenchError(f"{what} has the wrong sweep points")


# MODEL

def compile_model(folder):
    target = folder / "klarefcal.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return target


def model_card(name, params):
    values = " ".join(f"{key}={value:.10g}" for key, value in params.items())
    return f".model {name} {MODULE} {values}"


def model_currents(folder, osdi, cases, temps, name):
    """Branch current of each case (params, supply) at each temperature, from the compiled model."""
    lines = [f"* klarefcal model, {name}"]
    for index, (params, supply) in enumerate(cases):
        lines += [model_card(f"branch{index}", params),
                  f"Vdd{index} vdd{index} 0 {supply}",
                  f"N{index} vdd{index} 0 out{index} branch{index}",
                  f"Vl{index} out{index} 0 {LOAD_VOLTS}"]
    saves = " ".join(f"i(vl{index})" for index in range(len(cases)))
    lines += [".control", f"pre_osdi {osdi}", "set wr_singlescale",
              f"dc temp {temps[0]} {temps[-1]} {temps[1] - temps[0]}", f"wrdata {name} {saves}", ".endc", ".end"]
    run(folder, name, "\n".join(lines) + "\n")
    data = measure.read_wrdata(folder / name)
    if data.shape != (len(temps), 1 + len(cases)):
        raise BenchError(f"model run {name} gave {data.shape}")
    check_axis(data[:, 0], temps, f"model run {name}")
    return data[:, 1:].T


# TRANSISTORS

def transistor_points(folder, netlist, code, temps, supply, plant=""):
    """Branch currents of the whole circuit with the code held, at each temperature."""
    edit = (lambda text: rec_tc_offset.with_plant(text, plant)) if plant else None
    axis, currents = holdcode.held_sweep(folder, *netlist, code, temps, "option temp = $point",
                                         supply=f"{supply}", edit=edit, bound_mv=holdcode.trim_bound_mv(code))
    return np.abs(np.array(currents)).T


# MAIN

def characterise(folder, netlist, vdd, temp, plants):
    """Block runs and fitted parameters; plants maps a planted shift to its planted delvto lines."""
    temps, r0, r1, r2 = resistor_run(folder, *netlist)
    params = {"tnom": TNOM}
    for label, values in (("r0", r0), ("r1", r1), ("r2", r2)):
        params[label], params[f"{label}_tc1"], params[f"{label}_tc2"] = fit_resistor(temps, values)
    params["tap"] = TAP

    params["ibias0"] = vt(TNOM) * math.log(AREA_RATIO) / params["r0"]
    temps, vbe1, vbe2 = pnp_run(folder, *netlist, params["ibias0"])
    slope, params["ratio"] = np.polyfit(temps - TNOM, np.exp((vbe1 - vbe2) / vt(temps)), 1)
    params["ratio_tc1"] = slope / params["ratio"]
    params["vg0"], params["vbe0"], params["eta"] = fit_vbe(temps, vbe1)

    # Amplifier offset and step, at the core's own current and tap voltage
    points = []
    for point in MIRROR_TEMPS:
        core, vbe = core_current(params, point)
        points += [(point, vdd, code, core, TAP * vbe) for code in (0, MID_CODE, 63)]
    core, vbe = core_current(params, temp)
    points += [(temp, supply, MID_CODE, core, TAP * vbe) for supply in SUPPLY_ENDS]
    offsets = amp_run(folder, netlist, points)
    trio = offsets[:3 * len(MIRROR_TEMPS)].reshape(len(MIRROR_TEMPS), 3)
    raw, step = trio[:, 1], (trio[:, 0] - trio[:, 2]) / 63
    if np.any(step <= 0):
        raise BenchError("the trim step is not positive at every temperature")
    params["vos0"], params["vos_tc1"], params["vos_tc2"] = fit_quadratic(MIRROR_TEMPS, raw)
    step0, step1, step2 = fit_quadratic(MIRROR_TEMPS, step)
    params["step0"], params["step_tc1"], params["step_tc2"] = step0, step1 / step0, step2 / step0
    supply_slope = (offsets[-1] - offsets[-2]) / (SUPPLY_ENDS[1] - SUPPLY_ENDS[0])
    raw_here = np.polyval([params["vos_tc2"], params["vos_tc1"], params["vos0"]], temp - TNOM)

    shifts = {}
    for shift, plant in plants.items():
        planted = amp_run(folder, netlist, [(temp, vdd, MID_CODE, core, TAP * vbe)], plant, f"amp_plant_{shift:+g}")
        shifts[shift] = float(planted[0] - raw_here)

    # Mirrors, with the offset's own supply slope carried into the line term
    ratio_t, ends = mirror_run(folder, netlist, params, vdd, temp)
    mirror_slope = (ends[1] - ends[0]) / (SUPPLY_ENDS[1] - SUPPLY_ENDS[0])
    here = float(np.interp(temp, MIRROR_TEMPS, ratio_t))
    params["lambda"] = mirror_slope / here + offset_gain(params, temp) * supply_slope
    first, value = np.polyfit(MIRROR_TEMPS - TNOM, ratio_t, 1)
    params["k_tc1"] = first / value
    params["k_mirror"] = value / (1 + params["lambda"] * (vdd - SUPPLY_NOMINAL))
    return params, shifts


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    sampled = os.environ.get("SIGNOFF_SEED", "") not in ("", "0")

    # Planted offsets: the same input devices in the block run (XAMP at the top) and in the whole circuit
    block_plants, circuit_plants = {}, {}
    if not sampled:
        devices = rec_tc_offset.input_devices(Path(netlist[1]).read_text(),
                                              (ROOT / "cells" / "klarefcal.spice").read_text())
        block_devices = [device.replace(f"@m.{rec_tc_offset.BENCH_INSTANCE}.", "@m.") for device in devices]
        for shift in PLANTS_MV:
            block_plants[shift] = rec_tc_offset.plant_lines(block_devices, shift)
            circuit_plants[shift] = rec_tc_offset.plant_lines(devices, shift)
    params, shifts = characterise(folder, netlist, vdd, temp, block_plants)
    for key, value in params.items():
        print(f"{key}: {value:.6g}")
    osdi = compile_model(folder)

    # Model's own calibration and temperature sweep
    code = calibrated_code(params)
    sweep = model_currents(folder, osdi, [(dict(params, code=code), vdd)], MODEL_TEMPS, "model_tc")[0]
    print(f"model_code = {code}")
    print(f"tc_ppm = {measure.box_tc_ppm(MODEL_TEMPS, sweep):.3f}")
    if sampled:
        return

    # Comparison points: (label, code, temperatures, supply, planted shift)
    cases = [("temperature", MID_CODE, TRANSISTOR_TEMPS, vdd, None)]
    cases += [(f"supply {supply}", MID_CODE, [temp], supply, None) for supply in SUPPLY_ENDS]
    cases += [(f"code {code_end}", code_end, [temp], vdd, None) for code_end in (0, 63)]
    for shift in PLANTS_MV:
        planted = dict(params, vos0=params["vos0"] + shifts[shift])
        code_planted = calibrated_code(planted)
        cases += [(f"plant {shift:+g} mV", code_planted, [temp], supply, shift) for supply in SUPPLY_ENDS]

    worst = 0.0
    rows = ["case,code,temp_c,supply_v,model_ua,transistors_min_ua,transistors_max_ua"]
    for index, (label, case_code, temps, supply, shift) in enumerate(cases):
        case_params = dict(params, code=case_code)
        if shift is not None:
            case_params["vos0"] += shifts[shift]
        model = model_currents(folder, osdi, [(case_params, supply)], MODEL_TEMPS, f"model_case{index}")[0]
        transistors = transistor_points(folder, netlist, case_code, temps, supply, circuit_plants.get(shift, ""))
        for point, branches in zip(temps, transistors):
            expected = float(np.interp(point, MODEL_TEMPS, model))
            error = np.max(np.abs(expected - branches) / branches) * 100
            worst = max(worst, error)
            print(f"{label}, code {case_code}, {point:g} C, {supply:g} V: model {expected * 1e6:.4f} uA, "
                  f"transistors {branches.min() * 1e6:.4f} to {branches.max() * 1e6:.4f} uA, {error:.3f} %")
            rows.append(f"{label},{case_code},{point:g},{supply:g},{expected * 1e6:.5f},"
                        f"{branches.min() * 1e6:.5f},{branches.max() * 1e6:.5f}")
    (folder / "model_points.csv").write_text("\n".join(rows) + "\n")
    print(f"err_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")
