"""The whole circuit as a chip uses it: early and held resets, slow ramps, a brown-out, en toggled and a
stopped clock, each judged against the normal power-up at the same corner.

Usage: python3 benches/sequence.py CASE [CASE ...], as a signoff command bench.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import holdcode  # noqa: E402
import measure  # noqa: E402  (holdcode puts scripts/ on the path)

BRANCHES = holdcode.BRANCHES
LOAD_V = 0.3
EDGE = 5e-9
SETTLE_BAND = 0.01
FINAL_WINDOW = 5e-6
AFTER = 100e-6  # run length after the event that a row times from; locks come within 82 us

# Three ngspice runs at once; signoff runs the corners side by side.
JOBS = 3

VECTORS = ["v(vdd)", "i(vdd)", "v(ready)", "v(done)", "v(cal)"] + [f"i(vl{b})" for b in range(BRANCHES)] + \
          [f"v({bit})" for bit in holdcode.BITS]

DECK = """* klarefcal sequence: {case}
.include {header}
.include {netlist}
{fixture}
.option klu
.control
option temp = {temp} method = gear
save {vectors}
tran 10n {stop:.9g} 0 {step} uic
wrdata {case}_wave {vectors}
.endc
.end
"""


class SequenceError(RuntimeError):
    pass


# STIMULI

def clock_pwl(vdd, stop, freq=1e6, pauses=()):
    """A clock of freq as a PWL source, high first at half a period, through to stop.

    Each pause (start, end) holds the level that the clock has at start until end; the edges then go on
    on the same grid.
    """
    period = 1.0 / freq
    points = [(0.0, 0.0)]
    level = 0.0
    edge = 0.5 * period
    while edge < stop:
        held = any(start <= edge < end for start, end in pauses)
        if not held:
            target = 0.0 if level else vdd
            points.append((edge, level))
            points.append((edge + EDGE, target))
            level = target
        edge += 0.5 * period
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def substitute(text, pattern, replacement, what):
    text, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if count != 1:
        raise SequenceError(f"{what} not found once in the fixture ({count} found)")
    return text


def case_fixture(vdd, stop, supply=None, reset=None, enable=None, clock=None):
    """The fixture with its loads at LOAD_V and the given sources in place of the normal ones."""
    text = holdcode.fixture()
    for branch in range(BRANCHES):
        text = substitute(text, rf"^VL{branch} lo{branch} 0 PWL\(.*\)$", f"VL{branch} lo{branch} 0 {LOAD_V:g}",
                          f"the load of branch {branch}")
    if supply:
        text = substitute(text, r"^VDD vdd_src 0 PWL\(0 0 10u \{vdd\}\)$", f"VDD vdd_src 0 {pwl(supply)}", "the supply")
    if reset:
        text = substitute(text, r"^VRS rs_src 0 PWL\(.*\)$", f"VRS rs_src 0 {reset}", "the reset")
    if enable:
        text = substitute(text, r"^REN vdd en 1k$", f"VEN en_src 0 {pwl(enable)}\nREN en_src en 1k", "the enable")
    text = substitute(text, r"^VCK ck_src 0 PULSE\(.*\)$", f"VCK ck_src 0 {clock or clock_pwl(vdd, stop)}",
                      "the clock")
    return text


# MEASUREMENTS

def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level upwards (or downwards), from the sample after each crossing."""
    above = np.asarray(signal) > level
    index = np.nonzero(above[1:] & ~above[:-1])[0] + 1 if rising else np.nonzero(~above[1:] & above[:-1])[0] + 1
    return np.asarray(time)[index]


def code_at_end(wave, vdd):
    bits = [wave[f"v({bit})"][-1] > vdd / 2 for bit in holdcode.BITS]
    return int("".join("1" if bit else "0" for bit in bits), 2)


def finals(time, currents, window=FINAL_WINDOW):
    """Each branch's mean over the last window of the run."""
    try:
        return np.array([measure.time_mean(time, current, time[-1] - window, time[-1]) for current in currents])
    except measure.MeasureError as error:
        raise SequenceError(f"final window: {error}") from error


def lock_time(time, done, currents, vdd, start):
    """Seconds from start until done is high for good and every branch stays within 1 % of its final value.

    A run that ends with done low, or with a branch still outside the band in the final window, raises.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < time[-1]:
        raise SequenceError(f"the reference time {start:g} s lies outside the run")
    done = np.asarray(done, dtype=float)
    if done[-1] < vdd / 2:
        raise SequenceError("done is low at the end of the run")
    low = np.nonzero(done < vdd / 2)[0]
    locked = time[low[-1] + 1] if low.size else time[0]
    settled = time[0]
    for final, current in zip(finals(time, currents), currents):
        if final <= 0:
            raise SequenceError(f"final current {final:g} A is not a current")
        outside = np.nonzero(np.abs(np.asarray(current) - final) > SETTLE_BAND * final)[0]
        if outside.size:
            if time[outside[-1]] >= time[-1] - FINAL_WINDOW:
                raise SequenceError("a branch is still outside 1 % of its final value in the final window")
            settled = max(settled, time[outside[-1] + 1])
    return max(0.0, max(locked, settled) - start)


def deviation_pct(final, reference):
    """Largest |final - reference| over reference of the branches, in %."""
    final, reference = np.asarray(final, dtype=float), np.asarray(reference, dtype=float)
    if final.shape != reference.shape or not np.all(reference > 0):
        raise SequenceError(f"cannot compare {final} with the normal run's {reference}")
    return float(np.max(np.abs(final - reference) / reference) * 100)


def peak_pct(time, currents, start, final):
    """The highest branch current after start, in % of that branch's final value."""
    after = np.asarray(time) >= start
    if after.sum() < 5:
        raise SequenceError(f"too few samples after {start:g} s")
    return float(max(np.asarray(current)[after].max() / level * 100 for current, level in zip(currents, final)))


def extremes_ua(time, currents, start, stop):
    """Least and greatest branch current between start and stop, in uA."""
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    if inside.sum() < 5:
        raise SequenceError(f"too few samples between {start:g} and {stop:g} s")
    values = np.concatenate([np.asarray(current)[inside] for current in currents])
    return float(values.min() * 1e6), float(values.max() * 1e6)


def mean_between(time, values, start, stop):
    """Time-weighted mean between start and stop (measure.time_mean)."""
    try:
        return measure.time_mean(time, values, start, stop)
    except measure.MeasureError as error:
        raise SequenceError(str(error)) from error


def restarted(time, done, vdd, start):
    """Whether done fell after start and rose again."""
    after = np.asarray(time) >= start
    level = np.asarray(done)[after] > vdd / 2
    fell = np.nonzero(~level)[0]
    return bool(fell.size and level[fell[0]:].any())


# CASES
# Each case returns its sources and the time its rows count from. Times that depend on the circuit come
# from the normal run at the same corner: cal's first rise and done's rise.

def normal_case(vdd, normal):
    return {"stop": 120e-6, "start": 10e-6}


def early_case(ramp):
    def build(vdd, normal):
        return {"stop": ramp + AFTER, "start": ramp, "supply": [(0, 0), (ramp, "{vdd}")],
                "reset": pwl([(0, 0), (1e-6, 0), (1e-6 + EDGE, "{vdd}")])}
    return build


def held_case(vdd, normal):
    return {"stop": 10e-6 + AFTER, "start": 10e-6, "reset": "{vdd}"}


DIP_LOW = 1.0
DIP_EDGE = 1e-6
DIP_HOLD = 10e-6


def dip_case(vdd, normal):
    begin = normal["done"] + 10e-6
    end = begin + 2 * DIP_EDGE + DIP_HOLD
    supply = [(0, 0), (10e-6, "{vdd}"), (begin, "{vdd}"), (begin + DIP_EDGE, DIP_LOW),
              (begin + DIP_EDGE + DIP_HOLD, DIP_LOW), (end, "{vdd}")]
    return {"stop": end + AFTER, "start": end, "event": begin, "supply": supply}


EN_OFF = 70e-6  # en low this long
EN_CLOCK_BACK = 55e-6  # after en falls; the off current with the clock stopped is read before


def en_case(vdd, normal):
    fall = normal["done"] + 10e-6
    rise = fall + EN_OFF
    stop = rise + AFTER
    enable = [(0, 0), (10e-6, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, 0), (rise, 0), (rise + EDGE, "{vdd}")]
    clock = clock_pwl(vdd, stop, pauses=[(fall, fall + EN_CLOCK_BACK)])
    return {"stop": stop, "start": rise, "event": fall, "enable": enable, "clock": clock}


EN_MID_AFTER_CAL = 10e-6
EN_MID_OFF = 20e-6


def en_mid_case(vdd, normal):
    fall = normal["cal"] + EN_MID_AFTER_CAL
    rise = fall + EN_MID_OFF
    enable = [(0, 0), (10e-6, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, 0), (rise, 0), (rise + EDGE, "{vdd}")]
    return {"stop": rise + AFTER, "start": rise, "event": fall, "enable": enable}


# The logic reads the third decision of the first pass 14 clocks after cal rises (two to enter, four a bit).
STOP_EDGES = 14
STOP_FOR = 1e-3


def clock_stop_case(level):
    def build(vdd, normal):
        # The last edge before the pause leaves the clock high (a rising edge) or low (a falling edge).
        begin = normal["cal"] + (STOP_EDGES - (1.0 if level == "high" else 0.5)) * 1e-6 + 0.25e-6
        end = begin + STOP_FOR
        stop = end + AFTER
        return {"stop": stop, "start": end, "event": begin, "clock": clock_pwl(vdd, stop, pauses=[(begin, end)])}
    return build


CASES = {
    "normal": normal_case,
    "early_10": early_case(10e-6),
    "early_100": early_case(100e-6),
    "early_1000": early_case(1000e-6),
    "held": held_case,
    "dip": dip_case,
    "en": en_case,
    "en_mid": en_mid_case,
    "stop_high": clock_stop_case("high"),
    "stop_low": clock_stop_case("low"),
}


def simulate(folder, header, netlist, vdd, temp, case, setup):
    fixture = case_fixture(vdd, setup["stop"], setup.get("supply"), setup.get("reset"), setup.get("enable"),
                           setup.get("clock"))
    step = "100n" if setup["stop"] > 500e-6 else "50n"
    holdcode.run(DECK.format(case=case, header=header, netlist=netlist, fixture=fixture, temp=temp,
                             vectors=" ".join(VECTORS), stop=setup["stop"], step=step), folder, case)
    data = holdcode.wave(folder / f"{case}_wave", len(VECTORS))
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(VECTORS)}
    return data[:, 0], wave


def judge(case, time, wave, setup, vdd, reference):
    """Figures of one case, as (name, value) pairs. Every case prints the same names, once a case."""
    currents = [wave[f"i(vl{b})"] for b in range(BRANCHES)]
    final = finals(time, currents)
    figures = [("code", code_at_end(wave, vdd)),
               ("lock_us", lock_time(time, wave["v(done)"], currents, vdd, setup["start"]) * 1e6),
               ("dev_pct", deviation_pct(final, reference))]
    if "event" in setup and not case.startswith("stop_"):
        figures.append(("peak_pct", peak_pct(time, currents, setup["event"], final)))
    if case == "dip":
        during = (time >= setup["event"]) & (time <= setup["start"])
        figures.append(("ready_fell", int(wave["v(ready)"][during].min() < vdd / 2)))
        figures.append(("restarted", int(restarted(time, wave["v(done)"], vdd, setup["event"]))))
    if case == "en":
        fall = setup["event"]
        supply = -wave["i(vdd)"]
        figures.append(("off_na", mean_between(time, supply, fall + 45e-6, fall + 50e-6) * 1e9))
        figures.append(("off_clock_na", mean_between(time, supply, fall + EN_OFF - 5e-6, fall + EN_OFF) * 1e9))
    if case.startswith("stop_"):
        low, high = extremes_ua(time, currents, setup["event"], time[-1])
        figures.append(("stop_min_ua", low))
        figures.append(("stop_max_ua", high))
    return figures


def normal_times(time, wave, vdd):
    rises = crossings(time, wave["v(cal)"], vdd / 2)
    dones = crossings(time, wave["v(done)"], vdd / 2)
    if not rises.size or not dones.size:
        raise SequenceError("the normal run never raised cal or done")
    return {"cal": float(rises[0]), "done": float(dones[0])}


def main(cases):
    unknown = [case for case in cases if case not in CASES or case == "normal"]
    if unknown or not cases:
        sys.exit(f"sequence: unknown cases {unknown}, or none; choose from {sorted(CASES)}")
    folder, header, netlist, vdd, temp = holdcode.environment()
    try:
        holdcode.link_logic(folder)
        setup = normal_case(vdd, None)
        time, wave = simulate(folder, header, netlist, vdd, temp, "normal", setup)
        normal = normal_times(time, wave, vdd)
        reference = finals(time, [wave[f"i(vl{b})"] for b in range(BRANCHES)])
        print(f"normal_code = {code_at_end(wave, vdd)}")
        print(f"normal_done_us = {normal['done'] * 1e6:.3f}")

        setups = {case: CASES[case](vdd, normal) for case in cases}
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            runs = {case: pool.submit(simulate, folder, header, netlist, vdd, temp, case, setups[case])
                    for case in cases}
            results = {case: run.result() for case, run in runs.items()}
        for case in cases:
            time, wave = results[case]
            print(f"case {case}", file=sys.stderr)
            for name, value in judge(case, time, wave, setups[case], vdd, reference):
                line = f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
                print(line)
                print(f"  {line}", file=sys.stderr)
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"sequence: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
