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


def stepped(folder, header, netlist, code, temps):
    """Currents and taps of each point, the first from the supply ramp and every other from the last one's end."""
    currents, ma, mb, state = [], [], [], None
    for temp in temps:
        (_, branch, high, low), state = held_state.settle_point(folder, header, netlist, code, temp, state)
        currents.append(branch)
        ma.append(high)
        mb.append(low)
    return np.array(currents).T, np.array(ma), np.array(mb)


def main():
    folder, header, netlist, _, _ = holdcode.environment()
    try:
        code, axis, powerup, apart = held_state.calibrated_powerup(folder, header, netlist, TEMPS)
        paths = {"up": TEMPS, "down": TEMPS[::-1]}
        results = {}
        for name, temps in paths.items():
            currents, ma, mb = stepped(folder, header, netlist, code, temps)
            order = np.argsort(temps)
            currents, ma, mb = currents[:, order], ma[order], mb[order]
            results[name] = (currents, holdcode.check_regulated(TEMPS, ma, mb, unit=" C"))
    except (RuntimeError, measure.MeasureError) as error:
        sys.exit(f"rec_tc_stepped: {error}")

    print(f"code = {code}")
    print(f"tap_apart_mv = {apart:.4f}")
    for current in powerup:
        print(f"tc_powerup_ppm = {measure.box_tc_ppm(axis, current):.3f}")
    for name, (currents, stepped_apart) in results.items():
        print(f"tap_apart_{name}_mv = {stepped_apart:.4f}")
        for current in currents:
            print(f"tc_{name}_ppm = {measure.box_tc_ppm(axis, current):.3f}")
        largest, index = held_state.worst(held_state.deviation_pct(currents, powerup).ravel())
        print(f"deviation_{name}_pct = {largest:.5f}")
        print(f"deviation {name} largest at {axis[index % len(axis)]:.0f} C, branch {index // len(axis)}")
    for k, temp in enumerate(axis):
        print(f"iout0 at {temp:.0f} C: power-up {powerup[0, k] * 1e6:.5f} uA, "
              f"up {results['up'][0][0, k] * 1e6:.5f} uA, down {results['down'][0][0, k] * 1e6:.5f} uA")


if __name__ == "__main__":
    main()
