"""Whole-circuit states with the code held: saved, reloaded and compared with the power-up state."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import holdcode  # noqa: E402
import measure  # noqa: E402

PROBES = ["pg", "a", "b", "ma", "mb", "amp_out", "inp", "inn"]
DUT = "xdut."
DUT_PORTS = ["vdd", "iout0", "iout1", "iout2", "iout3"]

# One settled transient, as in the held-code sweep. Only its last window is stored, because the whole
# state is written out and the measures need no more.
POINT = """* klarefcal held code, one settled point
.include {header}
.include {netlist}
{fixture}
{start}
.control
option temp = {temp} method = gear
set filetype = ascii
tran 20n {window_stop}u {window_start}u 100n {uic}
meas tran i0 avg i(vl0) from={window_start}u to={window_stop}u
meas tran i1 avg i(vl1) from={window_start}u to={window_stop}u
meas tran i2 avg i(vl2) from={window_start}u to={window_stop}u
meas tran i3 avg i(vl3) from={window_start}u to={window_stop}u
meas tran tap_ma avg v(xdut.ma) from={window_start}u to={window_stop}u
meas tran tap_mb avg v(xdut.mb) from={window_start}u to={window_stop}u
echo "{temp} $&i0 $&i1 $&i2 $&i3 $&tap_ma $&tap_mb" > point
write state.raw
.endc
.end
"""


def steady_fixture(code):
    """The held-code fixture with the supply at its final value from the start."""
    text, count = re.subn(r"^VDD vdd_src 0 PWL\(0 0 10u \{vdd\}\)$", "VDD vdd_src 0 {vdd}", holdcode.fixture(code),
                          flags=re.M)
    if count != 1:
        raise RuntimeError("supply ramp not found in the held-code fixture")
    return text


def read_raw(path):
    """Vector names and rows (points x vectors) of a real ngspice raw file written with filetype ascii."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    text = path.read_text()
    if "\nValues:\n" not in text:
        raise RuntimeError(f"{path}: no Values section")
    head, values = text.split("\nValues:\n", 1)
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", head, flags=re.M))
    if fields.get("Flags", "").strip() != "real":
        raise RuntimeError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RuntimeError(f"{path}: no readable variable and point counts") from None
    listing = head.split("Variables:\n", 1)[-1].splitlines()
    names = [line.split()[1] for line in listing if len(line.split()) >= 3]
    if len(names) != count:
        raise RuntimeError(f"{path}: {len(names)} variables listed, header says {count}")
    words = values.split()
    if len(words) != points * (count + 1):
        raise RuntimeError(f"{path}: {len(words)} values, expected {points} points of {count}")
    rows = np.array(words, dtype=object).reshape(points, count + 1)
    if any(int(index) != number for number, index in enumerate(rows[:, 0])):
        raise RuntimeError(f"{path}: points out of order")
    try:
        data = rows[:, 1:].astype(float)
    except ValueError:
        raise RuntimeError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: a value is not finite")
    return names, data


def node_state(names, row):
    """{node: volts} of the circuit under test in one row: its inner nodes and its supply and output ports."""
    state = {}
    for name, value in zip(names, row):
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1):
            continue
        node = match.group(1)
        if node.startswith(DUT) or node in DUT_PORTS:
            state[node] = float(value)
    missing = [probe for probe in PROBES if DUT + probe not in state]
    if missing:
        raise RuntimeError(f"the state holds no {', '.join(missing)}")
    return state


def start_lines(state, card):
    """.ic or .nodeset lines that start the circuit from a saved state."""
    if card not in (".ic", ".nodeset"):
        raise ValueError(card)
    return "\n".join(f"{card} v({node})={volts:.9g}" for node, volts in sorted(state.items()))


def settle_point(folder, header, netlist, code, temp, state=None, clock=True):
    """One settled transient at temp, from the supply ramp or continued from a saved state.

    A saved state is applied as .ic without uic, so the operating point at the new temperature starts with every
    node of the circuit held where the last point left it, and the transient then releases them. With clock
    False the clock is held low, as in the held-code sweeps.
    Returns (temp, branch currents, V(ma), V(mb)) and the state at its end.
    """
    if state is None:
        fixture, start, uic = holdcode.fixture(code), "", "uic"
    else:
        fixture, start, uic = steady_fixture(code), start_lines(state, ".ic"), ""
    if not clock:
        fixture = holdcode.stopped_clock(fixture)
    folder = Path(folder)
    for name in ("point", "state.raw"):
        (folder / name).unlink(missing_ok=True)
    window_start, window_stop = holdcode.SETTLE_WINDOWS[1]
    holdcode.run(POINT.format(header=header, netlist=netlist, fixture=fixture, start=start, temp=temp, uic=uic,
                              window_start=window_start, window_stop=window_stop),
                 folder, "point")
    values = measure.read_wrdata(folder / "point")
    if values.shape != (1, 3 + holdcode.BRANCHES) or not np.isclose(values[0, 0], temp):
        raise RuntimeError(f"point file holds {values.shape} at {values[0, 0]:g}, not one row at {temp:g}")
    names, data = read_raw(folder / "state.raw")
    row = values[0]
    return (row[0], row[1:1 + holdcode.BRANCHES], row[1 + holdcode.BRANCHES], row[2 + holdcode.BRANCHES]), \
        node_state(names, data[-1])


def deviation_pct(current, reference):
    """Signed deviation of a current from the power-up reference, in %."""
    current, reference = np.asarray(current, dtype=float), np.asarray(reference, dtype=float)
    if current.shape != reference.shape or not np.all(np.isfinite(current)) or not np.all(reference != 0):
        raise RuntimeError("currents and references do not pair up as finite, non-zero values")
    return (current / reference - 1) * 100


def worst(values):
    """The entry of largest magnitude, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise RuntimeError("no finite values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def calibrated_powerup(folder, header, netlist, temps):
    """The code of a 27 C calibration and the held-code sweep from the supply ramp at each temperature."""
    code = holdcode.calibrated_code(folder, header, netlist, 27)
    axis, powerup, apart = holdcode.held_points(folder, header, netlist, code, temps, "option temp = $point",
                                                unit=" C")
    return code, axis, np.array(powerup), apart
