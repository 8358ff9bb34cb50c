#!/usr/bin/env python3
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEVICE = "sky130_fd_pr__res_high_po"
PORTS = "a b e2 ma mb vss"

# UNIT AND COUNTS
UNIT_WIDTH = 2.85  # um, holds each tap ratio to about 0.1 % per half
UNIT_LENGTH = 14.66  # um, sets R0 for 10 uA at tt and 27 C
R0_UNITS = 6
R1_UNITS = 80  # R1 = R2
UPPER_UNITS = 32  # above the tap, so ma and mb sit at 0.6 VBE and the input pair keeps headroom at fs, 125 C


def string(label, start, end, units, width, length):
    """Units in series from start to end, body terminal on vss."""
    nodes = [start] + [f"{label.lower()}_{index}" for index in range(1, units)] + [end]
    return [f"X{label}_{index + 1} {nodes[index]} {nodes[index + 1]} vss {DEVICE} w={width} l={length}"
            for index in range(units)]


def subcircuit(r0_units=R0_UNITS, r1_units=R1_UNITS, upper_units=UPPER_UNITS, width=UNIT_WIDTH,
               length=UNIT_LENGTH, name="kr_res_array"):
    if r0_units < 1 or not 0 < upper_units < r1_units:
        raise ValueError(f"R0 needs at least one unit and R1 a unit on each side of its tap, got {r0_units}, "
                         f"{upper_units} and {r1_units - upper_units}")
    lower_units = r1_units - upper_units
    lines = [
        "* Typed out by scripts/gen_res_array.py. Change the script, not this file.",
        f".subckt {name} {PORTS}",
        f"* Units {width} um wide keep the tap ratios matched to about 0.1 % per half.",
        f"* The {length} um length sets R0 for 10 uA at tt and 27 C,",
        f"* and m = R1/R0 = {r1_units}/{r0_units} = {r1_units / r0_units:.4f} comes from the unit counts.",
        "",
        f"* R0, {r0_units} units from b to e2",
        *string("R0", "b", "e2", r0_units, width, length),
        "",
        f"* R1a and R1b, {upper_units} and {lower_units} units, a to ma to vss",
        *string("R1a", "a", "ma", upper_units, width, length),
        *string("R1b", "ma", "vss", lower_units, width, length),
        "",
        f"* R2a and R2b, {upper_units} and {lower_units} units, b to mb to vss",
        *string("R2a", "b", "mb", upper_units, width, length),
        *string("R2b", "mb", "vss", lower_units, width, length),
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the res_high_po array of the core.")
    parser.add_argument("output", nargs="?", type=Path, default=ROOT / "cells" / "kr_res_array.spice")
    arguments = parser.parse_args()
    arguments.output.write_text(subcircuit())


if __name__ == "__main__":
    main()
