import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402


def settle_time(time, current, band=0.01, window=5e-6):
    """Last time at which current lies outside +-band of its final value."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 10 or time.shape != current.shape:
        raise ValueError("too few or unequal samples")
    if not np.all(np.isfinite(current)):
        raise ValueError("non-finite current")
    final = measure.time_mean(time, current, time[-1] - window, time[-1])
    if final <= 0:
        raise ValueError(f"final current {final:g} is not positive")
    outside = np.abs(current - final) > band * final
    if not outside.any():
        return float(time[0]), final
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= time.size:
        raise ValueError("never settles inside the run")
    return float(time[last + 1]), final


def read_columns(path, columns):
    data = measure.read_wrdata(path)
    if data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns, got {data.shape[1]}")
    return data


DEAD_UA = 5.0
REGULATION_MV = 20.0


def regulation(time, current, ma, mb, window=5e-6):
    """Final current, largest tap difference in mV over the window, and whether the core regulates."""
    last = time >= time[-1] - window
    final = measure.time_mean(time, current, time[-1] - window, time[-1])
    error_mv = np.abs(ma[last] - mb[last]).max() * 1e3
    return final, error_mv, final * 1e6 >= DEAD_UA and error_mv <= REGULATION_MV


def main(folder, codes):
    for code in codes:
        data = read_columns(Path(folder) / f"startup_{code}", 8)
        time, current = data[:, 0], data[:, 1]
        final, error_mv, regulated = regulation(time, current, data[:, 5], data[:, 7])
        if not regulated:
            # A core that never reached regulation is reported at the run's length, which exceeds the row.
            print(f"code {int(code):06b}: {final * 1e6:.3f} uA and {error_mv:.1f} mV between the taps at the end, "
                  "not in regulation within the run")
            print(f"settle_us = {time[-1] * 1e6:.3f}")
            continue
        settle, final = settle_time(time, current)
        print(f"code {int(code):06b}: final {final * 1e6:.3f} uA")
        print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    import os
    main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1:] or ["0", "32", "63"])
