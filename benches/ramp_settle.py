import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settle import read_columns, regulation, settle_time  # noqa: E402

CODES = ["0", "32", "63"]


def read_ramp_end(path):
    """The ramp's length in seconds, as the deck wrote it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != 1:
        raise ValueError(f"{path}: expected one number, got {words}")
    try:
        value = float(words[0])
    except ValueError:
        raise ValueError(f"{path}: not a number: {words[0]}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{path}: ramp length {value} is not positive")
    return value


def ramp_settle(time, current, ma, mb, ramp_end):
    """Seconds from the ramp's end to 1 % settling, clipped at zero, with the final current and tap difference.

    A core out of regulation at the end gives None in place of the time.
    """
    if not 0 < ramp_end < time[-1]:
        raise ValueError(f"the ramp ends at {ramp_end:g} s, outside the run of {time[-1]:g} s")
    final, error_mv, regulated = regulation(time, current, ma, mb)
    if not regulated:
        return None, final, error_mv
    settled, final = settle_time(time, current)
    return max(0.0, settled - ramp_end), final, error_mv


def main(folder, codes):
    folder = Path(folder)
    ramp_end = read_ramp_end(folder / "startup_ramp_end")
    for code in codes:
        data = read_columns(folder / f"startup_ramp_{code}", 6)
        time = data[:, 0]
        settle, final, error_mv = ramp_settle(time, data[:, 1], data[:, 3], data[:, 5], ramp_end)
        if settle is None:
            # Out of regulation, the figure is the whole run after the ramp, which exceeds the row.
            print(f"code {int(code):06b}: {final * 1e6:.3f} uA and {error_mv:.1f} mV between the taps at the end, "
                  "not in regulation within the run")
            settle = time[-1] - ramp_end
        else:
            print(f"code {int(code):06b}: final {final * 1e6:.3f} uA")
        print(f"ramp_settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1:] or CODES)
