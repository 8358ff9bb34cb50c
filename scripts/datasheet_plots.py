"""Datasheet curves from the run folders of `signoff run signoff/klarefcal.toml` (core blocks extracted)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "klarefcal" / "spec"
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
OUT = ROOT / "doc" / "img"


def held_code_curves(bench, xlabel, title, name):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        data = measure.read_wrdata(RUNS / bench / corner / "sweep_points")
        axes.plot(data[:, 0], data[:, 1] * 1e6, marker=".", label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("iout0 (uA)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=110)


def power_up():
    names = ["idd", "i0", "i1", "i2", "i3", "done", "cal", "t5", "t4", "t3", "t2", "t1", "t0", "pg", "ma", "mb"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.4), sharex=True)
    for corner, vdd in CORNERS.items():
        data = measure.read_wrdata(RUNS / "refcal" / corner / "refcal_wave")
        if data.shape[1] != 2 * len(names):
            raise SystemExit(f"refcal_wave at {corner} has {data.shape[1]} columns")
        time = data[:, 0] * 1e6
        wave = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
        top.plot(time, wave["i0"] * 1e6, label=corner, linewidth=1)
        code = sum((wave[f"t{bit}"] > vdd / 2).astype(int) << (5 - k) for k, bit in enumerate("543210"))
        bottom.plot(time, code, label=corner, linewidth=1)
    top.set_ylabel("iout0 (uA)")
    top.set_ylim(-1, 20)
    top.set_title("Power-up and calibration, load step at 120 us")
    top.grid(True, alpha=0.3)
    top.legend()
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "power_up.png", dpi=110)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    held_code_curves("tc", "Temperature (C)", "Output current, code held from a 27 C calibration",
                     "iout_vs_temperature.png")
    held_code_curves("line", "Supply (V)", "Output current against supply, code held", "iout_vs_supply.png")
    power_up()


if __name__ == "__main__":
    main()
