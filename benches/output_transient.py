"""Branch outputs after done, code held: a neighbour whose line opens, supply ripple and clock feedthrough.

The code comes from a calibration with the logic in d_cosim. The held-code deck then raises done as the
logic does once locked, which opens the branch filters, and the events start after the filters settle.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import holdcode  # noqa: E402
import measure  # noqa: E402

# TIMING
# At ss_cold the core was still rising by 0.4 % between 50 and 59 us, settling with about 9 us, and the branch
# step's recovery row failed in the clean-clone CI run; the whole timeline is now 20 us later.
DONE_AT = 50e-6  # s, after the ramp and the core's settling; the logic raises done near 80 us
EVENT_AT = 80e-6  # s, the branch filters have settled about ten time constants after done
REFERENCE = (70e-6, 79e-6)  # s, branch currents before the event

# NEIGHBOUR STEP
STEP_LOADS = [0.3, 1.1]  # V, the other branches' load voltage, one run each
OPEN_FOR = 15e-6  # s, branch 3 at vdd (its far block powered down)
EDGE = 100e-9  # s
STEP_TOLERANCE = 1e-3  # back within 0.1 %
STEP_STOP = 120e-6

# RIPPLE
RIPPLE_VPP = 20e-3
RIPPLE_HZ = 1e6
RIPPLE_WINDOW = (100e-6, 110e-6)  # s, ten periods, twenty after the ripple starts
RIPPLE_STOP = 110e-6

DECK = """* klarefcal branch outputs after done, code held: {case}
.include {header}
.include {netlist}
{fixture}
.option klu
.control
option temp = {temp} method = gear
save v(done) i(vl0) i(vl1) i(vl2) i(vl3)
tran 10n {stop} 0 10n uic
wrdata {case} v(done) i(vl0) i(vl1) i(vl2) i(vl3)
.endc
.end
"""


def substitute(text, pattern, replacement, what):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{what} not found once in the held-code fixture ({count} found)")
    return text


def held_fixture(code, load):
    """The held-code fixture with done rising at DONE_AT and every load at load volts."""
    text = holdcode.fixture(code)
    text = substitute(text, r"^VHD hdone 0 0$", f"VHD hdone 0 PWL(0 0 {DONE_AT:g} 0 {DONE_AT + 10e-9:g} {{vdd}})",
                      "the done hold")
    for branch in range(holdcode.BRANCHES):
        text = substitute(text, rf"^VL{branch} lo{branch} 0 PWL\(.*\)$", f"VL{branch} lo{branch} 0 {load:g}",
                          f"the load of branch {branch}")
    return text


def step_fixture(code, load):
    """Branch 3's load goes to vdd for OPEN_FOR with EDGE edges; the clock runs, as after done."""
    text = held_fixture(code, load)
    rise, top = EVENT_AT + EDGE, EVENT_AT + EDGE + OPEN_FOR
    return substitute(text, rf"^VL3 lo3 0 {load:g}$",
                      f"VL3 lo3 0 PWL(0 {load:g} {EVENT_AT:g} {load:g} {rise:g} {{vdd}} {top:g} {{vdd}} "
                      f"{top + EDGE:g} {load:g})", "the load of branch 3")


def ripple_fixture(code, clock):
    """With clock False: 20 mV peak to peak at 1 MHz on vdd from EVENT_AT, clock stopped low. With clock True:
    no ripple and the clock running."""
    text = held_fixture(code, STEP_LOADS[0])
    if clock:
        return text
    text = holdcode.stopped_clock(text)
    return substitute(text, r"^VDD vdd_src 0 PWL\(0 0 10u \{vdd\}\)$",
                      f"VDD vdd_ramp 0 PWL(0 0 10u {{vdd}})\nVRIP vdd_src vdd_ramp SIN(0 {RIPPLE_VPP / 2:g} "
                      f"{RIPPLE_HZ:g} {EVENT_AT:g})", "the supply ramp")


# MEASUREMENTS

def window(time, values, span):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 20:
        raise measure.MeasureError(f"{inside.sum()} samples between {span[0]:g} and {span[1]:g} s")
    return values[inside]


def reference(time, current, span=REFERENCE):
    window(time, current, span)  # at least 20 samples
    level = measure.time_mean(time, current, span[0], span[1])
    if not (math.isfinite(level) and abs(level) > 0):
        raise measure.MeasureError(f"reference current {level} is not a current")
    return level


def peak_move_pct(time, current, level, span):
    """The largest departure from level within span, in % of level, with its sign."""
    moves = (window(time, current, span) - level) / level * 100
    return float(moves[np.argmax(np.abs(moves))])


def recovery_time(time, current, level, start, stop, tolerance=STEP_TOLERANCE):
    """From start, the time after which the current stays within tolerance of level until stop.

    A current that is still outside at stop has not recovered, which raises.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20:
        raise measure.MeasureError(f"{inside.sum()} samples between {start:g} and {stop:g} s")
    outside = np.abs(current[inside] - level) > tolerance * abs(level)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == outside.size - 1:
        raise measure.MeasureError(f"still outside {tolerance * 100:g} % at {stop:g} s")
    return float(time[inside][last + 1] - start)


def ripple_pct(time, current, span=RIPPLE_WINDOW):
    """Peak-to-peak current within span in % of its mean."""
    values = window(time, current, span)
    mean = values.mean()
    if not (math.isfinite(mean) and abs(mean) > 0):
        raise measure.MeasureError(f"mean current {mean} is not a current")
    return float((values.max() - values.min()) / abs(mean) * 100)


def check_done(time, done, vdd, after=EVENT_AT):
    """done must be high from the event on, or the filters were not in."""
    if np.any(window(time, done, (after, np.asarray(time)[-1])) < vdd / 2):
        raise measure.MeasureError("done is not high after the event")


def read_case(path):
    data = measure.read_wrdata(path)
    if data.shape[1] != 10:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, expected 10")
    return data[:, 0], data[:, 1], [data[:, 2 * k + 3] for k in range(holdcode.BRANCHES)]


def step_figures(path, vdd):
    """Peak move and recovery after each edge, for branches 0 to 2 while branch 3 opens and closes."""
    time, done, currents = read_case(path)
    check_done(time, done, vdd)
    closing = EVENT_AT + EDGE + OPEN_FOR
    figures = []
    for branch in range(holdcode.BRANCHES - 1):
        level = reference(time, currents[branch])
        figures.append({
            "branch": branch,
            "peak": [peak_move_pct(time, currents[branch], level, (EVENT_AT, closing)),
                     peak_move_pct(time, currents[branch], level, (closing, STEP_STOP))],
            "recover": [recovery_time(time, currents[branch], level, EVENT_AT, closing),
                        recovery_time(time, currents[branch], level, closing, STEP_STOP)],
        })
    return figures


def ripple_figure(path, vdd):
    time, done, currents = read_case(path)
    check_done(time, done, vdd)
    return ripple_pct(time, currents[0])


# BENCHES

def run_case(folder, header, netlist, temp, case, fixture, stop):
    text = DECK.format(case=case, header=header, netlist=netlist, fixture=fixture, temp=temp, stop=f"{stop:g}")
    holdcode.run(text, folder, case)
    return folder / case


def branch_step(folder, header, netlist, vdd, temp, code):
    lines = []
    for load in STEP_LOADS:
        case = f"step_{load:g}".replace(".", "v")
        path = run_case(folder, header, netlist, temp, case, step_fixture(code, load), STEP_STOP)
        for result in step_figures(path, vdd):
            lines.append(f"branch {result['branch']}, others at {load:g} V: moves {result['peak'][0]:+.3f} % and "
                         f"{result['peak'][1]:+.3f} %")
            lines += [f"step_peak_pct = {abs(peak):.4f}" for peak in result["peak"]]
            lines += [f"step_recover_us = {recover * 1e6:.3f}" for recover in result["recover"]]
    return lines


def ripple(folder, header, netlist, vdd, temp, code):
    supply = ripple_figure(run_case(folder, header, netlist, temp, "ripple", ripple_fixture(code, False),
                                    RIPPLE_STOP), vdd)
    clock = ripple_figure(run_case(folder, header, netlist, temp, "clock", ripple_fixture(code, True),
                                   RIPPLE_STOP), vdd)
    return [f"ripple_pct = {supply:.4f}", f"clock_ripple_pct = {clock:.4f}"]


def main(kind):
    folder, header, netlist, vdd, temp = holdcode.environment()
    benches = {"branch_step": branch_step, "ripple": ripple}
    if kind not in benches:
        sys.exit(f"output_transient: unknown bench {kind}")
    try:
        code = holdcode.calibrated_code(folder, header, netlist, temp)
        lines = [f"code = {code}"] + benches[kind](folder, header, netlist, vdd, temp, code)
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"output_transient: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
