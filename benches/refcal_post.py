import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settle import read_columns, settle_time  # noqa: E402
import measure  # noqa: E402  (settle puts scripts/ on the path)

NAMES = ["idd", "i0", "i1", "i2", "i3", "done", "cal", "t5", "t4", "t3", "t2", "t1", "t0", "pg", "ma", "mb"]
LOW_WINDOW = (110e-6, 119e-6)
HIGH_WINDOW = (150e-6, 159e-6)


def window_mean(time, values, window):
    """Time-weighted mean over window (measure.time_mean); a MeasureError is a ValueError."""
    return measure.time_mean(time, values, window[0], window[1])


def first_rise(time, values, level):
    above = np.nonzero(values > level)[0]
    if above.size == 0:
        raise ValueError("signal never rises")
    return float(time[above[0]])


def hold_moves(time, cal, pg, vdd):
    """Largest move of pg in each calibration interval, from its value just before cal rises."""
    high = cal > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    if high[0] or rises.size == 0:
        raise ValueError("no calibration interval that starts inside the run")
    if falls.size != rises.size or np.any(falls <= rises):
        raise ValueError("a calibration interval does not end inside the run")

    moves = []
    for rise, fall in zip(rises, falls):
        # The reference is taken before cal leaves its low level, so the kick of the rising edge counts.
        low = np.nonzero(cal[:rise] < 0.1 * vdd)[0]
        if low.size == 0:
            raise ValueError(f"cal is never low before {time[rise]:g} s")
        before = pg[low[-1]]
        moves.append(float(np.abs(pg[low[-1]:fall] - before).max()))
    return moves


def analyse(path, vdd):
    data = read_columns(path, 2 * len(NAMES))
    time = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    results = {}

    # CURRENTS
    low = [window_mean(time, wave[f"i{b}"], LOW_WINDOW) for b in range(4)]
    high = [window_mean(time, wave[f"i{b}"], HIGH_WINDOW) for b in range(4)]
    results["iout_ua"] = [x * 1e6 for x in low + high]
    results["iout0_ua"] = low[0] * 1e6
    supply = -window_mean(time, wave["idd"], LOW_WINDOW)
    results["idd_ua"] = (supply - sum(low)) * 1e6

    # LOCK
    done_at = first_rise(time, wave["done"], vdd / 2)
    early = time <= LOW_WINDOW[1]
    settle, _ = settle_time(time[early], wave["i0"][early], window=LOW_WINDOW[1] - LOW_WINDOW[0])
    results["lock_us"] = max(done_at, settle) * 1e6
    bits = [wave[f"t{b}"][early][-1] > vdd / 2 for b in range(5, -1, -1)]
    results["code"] = int("".join("1" if b else "0" for b in bits), 2)

    # HOLD DROOP
    results["pg_droop_mv"] = max(hold_moves(time, wave["cal"], wave["pg"], vdd)) * 1e3
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = analyse(folder / "refcal_wave", vdd)
    for value in results["iout_ua"]:
        print(f"iout_ua = {value:.4f}")
    for name in ("iout0_ua", "idd_ua", "lock_us", "pg_droop_mv"):
        print(f"{name} = {results[name]:.4f}")
    print(f"code = {results['code']}")


if __name__ == "__main__":
    main()
