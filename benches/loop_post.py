import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settle import read_columns  # noqa: E402


def phase_margin(freq, loop):
    """Phase margin in degrees at the first unity crossing of a loop gain that is positive at DC."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below unity at the lowest frequency")
    if np.real(loop[0]) <= 0:
        raise ValueError("loop gain is not positive at DC, so the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to unity")
    k = below[0]
    phase = np.unwrap(np.angle(loop))
    # interpolate in log frequency and dB
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    unity = 10 ** (x0 + share * (x1 - x0))
    return 180.0 + np.degrees(crossing_phase), unity


def report(path, state):
    data = read_columns(path, 8)
    freq = data[:, 0]
    loop = data[:, 1] + 1j * data[:, 3]
    amp = data[:, 5] + 1j * data[:, 7]
    margin, unity = phase_margin(freq, loop)
    print(f"{state}: unity-gain frequency {unity / 1e3:.1f} kHz")
    print(f"pm_deg = {margin:.2f}")
    print(f"gain_db = {20 * np.log10(abs(loop[0])):.2f}")
    print(f"amp_gain_db = {20 * np.log10(abs(amp[0])):.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report(folder / "loop_t", "locked, branch filters in")
    report(folder / "loop_t_bypass", "before done, branch filters shorted")


if __name__ == "__main__":
    main()
