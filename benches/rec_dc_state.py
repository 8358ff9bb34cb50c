import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import held_state  # noqa: E402
import holdcode  # noqa: E402
import measure  # noqa: E402

TEMPS = np.arange(-25, 126, 5)

# DC SWEEPS
# Each sweep continues from its last point. The third tightens the tolerances. ngspice's default limit of DC-sweep
# iterations (itl2) is 50, and the last two raise it, so that no point falls back to gmin stepping, source
# stepping or the transient op.
SWEEPS = [
    ("down", 125, -25, -5, ""),
    ("up", -25, 125, 5, ""),
    ("down_tight", 125, -25, -5, "reltol=1e-6 vntol=1e-9 abstol=1e-15"),
    ("down_itl2", 125, -25, -5, "itl2=1000"),
    ("up_itl2", -25, 125, 5, "itl2=1000"),
]

DC_SWEEP = """* klarefcal held code, DC temperature sweep
.include {header}
.include {netlist}
{fixture}
.control
option method = gear {options}
set filetype = ascii
dc temp {start} {stop} {step}
write dc_{name}.raw
.endc
.end
"""

SEEDED_OP = """* klarefcal held code, operating point seeded with a saved state
.include {header}
.include {netlist}
{fixture}
{start}
.control
option temp = {temp} method = gear
op
let seeded = i(vl0)
echo "$&seeded" > seeded_op
.endc
.end
"""

RELEASED = """* klarefcal held code, transient from a saved state
.include {header}
.include {netlist}
{fixture}
{start}
.control
option temp = {temp} method = gear
save i(vl0)
tran 20n 50u 0 100n uic
meas tran at1 find i(vl0) at=1u
meas tran at5 find i(vl0) at=5u
meas tran at10 find i(vl0) at=10u
meas tran at50 avg i(vl0) from=45u to=50u
echo "$&at1 $&at5 $&at10 $&at50" > released
.endc
.end
"""


def dc_sweep(folder, header, netlist, code, name, start, stop, step, options):
    """Temperatures, branch-0 currents and the rows of one DC sweep, sorted by temperature."""
    holdcode.run(DC_SWEEP.format(header=header, netlist=netlist, fixture=held_state.steady_fixture(code),
                                 options=options, start=start, stop=stop, step=step, name=name), folder, f"dc_{name}")
    names, data = held_state.read_raw(Path(folder) / f"dc_{name}.raw")
    if "temp-sweep" not in names or "i(vl0)" not in names:
        raise RuntimeError(f"dc_{name}.raw holds no temp-sweep or i(vl0)")
    temps = data[:, names.index("temp-sweep")]
    if len(temps) != len(TEMPS) or not np.allclose(np.sort(temps), TEMPS):
        raise RuntimeError(f"dc_{name} swept {len(temps)} temperatures, not {len(TEMPS)}")
    order = np.argsort(temps)
    return temps[order], data[order, names.index("i(vl0)")], names, data[order]


FALLBACKS = {
    "dynamic gmin": "Starting dynamic gmin stepping",
    "dynamic gmin failed": "Dynamic gmin stepping failed",
    "true gmin": "Starting true gmin stepping",
    "source stepping": "Starting source stepping",
    "transient op": "Transient op started",
}


def fallbacks(log):
    """How often a sweep's log reports each of ngspice's fallbacks from plain Newton."""
    text = Path(log).read_text()
    return ", ".join(f"{name} {text.count(note)}" for name, note in FALLBACKS.items())


def probes(state, currents):
    nodes = ", ".join(f"{probe} {state[held_state.DUT + probe]:.6f}" for probe in held_state.PROBES)
    branches = ", ".join(f"{current * 1e6:.5f}" for current in currents)
    return f"{nodes} V; branches {branches} uA"


def main():
    folder, header, netlist, _, _ = holdcode.environment()
    try:
        code, axis, powerup, _ = held_state.calibrated_powerup(folder, header, netlist, TEMPS)
        print(f"code = {code}")

        # SWEEPS AGAINST POWER-UP
        found = {}
        for name, start, stop, step, options in SWEEPS:
            temps, current, names, rows = dc_sweep(folder, header, netlist, code, name, start, stop, step, options)
            largest, index = held_state.worst(held_state.deviation_pct(current, powerup[0]))
            found[name] = (largest, temps[index], names, rows[index])
            print(f"dc_{name}_pct = {largest:.5f}")
            print(f"dc {name}: largest deviation at {temps[index]:.0f} C; {fallbacks(Path(folder) / f'dc_{name}.log')}")

        # THE WORST STATE, SEEDED AND RELEASED
        name = max(("down", "up"), key=lambda key: abs(found[key][0]))
        _, temp, names, row = found[name]
        state = held_state.node_state(names, row)
        branches = [row[names.index(f"i(vl{b})")] for b in range(holdcode.BRANCHES)]
        print(f"state dc {name} at {temp:.0f} C: {probes(state, branches)}")
        (_, reference, _, _), powerup_state = held_state.settle_point(folder, header, netlist, code, temp)
        print(f"state power-up at {temp:.0f} C: {probes(powerup_state, reference)}")

        fixture = held_state.steady_fixture(code)
        holdcode.run(SEEDED_OP.format(header=header, netlist=netlist, fixture=fixture, temp=temp,
                                      start=held_state.start_lines(state, ".nodeset")), folder, "seeded_op")
        seeded = measure.read_wrdata(folder / "seeded_op")
        print(f"seeded_op_pct = {held_state.deviation_pct(seeded[0, :1], reference[:1])[0]:.5f}")

        holdcode.run(RELEASED.format(header=header, netlist=netlist, fixture=fixture, temp=temp,
                                     start=held_state.start_lines(state, ".ic")), folder, "released")
        released = measure.read_wrdata(folder / "released")
        if released.shape != (1, 4):
            raise RuntimeError(f"released holds {released.shape}, not one row of four")
        for label, value in zip(("1us", "5us", "10us", "50us"), released[0]):
            print(f"released_{label}_pct = {held_state.deviation_pct([value], reference[:1])[0]:.5f}")
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"rec_dc_state: {error}")


if __name__ == "__main__":
    main()
