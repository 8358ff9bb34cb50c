#!/usr/bin/env python3
import argparse
import itertools
import re
import sys
from pathlib import Path

# CROSSINGS
# Slow and cold, fast and hot at the low supply, each against the three resistor corners, and the skewed
# processes at both temperature ends and both supply ends. Kind analog also needs the typical corner.
GRID = (
    [("tt", 27, 1.8, "nom")]
    + [("ss", -25, 1.62, res) for res in ("nom", "low", "high")]
    + [("ff", 125, 1.62, res) for res in ("nom", "low", "high")]
    + [(process, temp, vdd, "nom")
       for process, temp, vdd in itertools.product(("sf", "fs"), (-25, 125), (1.62, 1.98))]
)


def corner_name(process, temp, vdd, res):
    if process == "tt":
        return "tt"
    name = f"{process}_{'cold' if temp < 0 else 'hot'}_{'low' if vdd < 1.8 else 'high'}"
    return name if res == "nom" else f"{name}_{res}res"


def corner_block(process, temp, vdd, res):
    lines = ["[[corner]]", f'name = "{corner_name(process, temp, vdd, res)}"', f'process = "{process}"',
             f"vdd = {vdd}", f"temp = {temp}"]
    if res != "nom":
        lines += [f'res = "{res}"', f'cap = "{res}"']
    return "\n".join(lines)


def grid_config(text):
    """The configuration with its corners replaced by the grid, its faults dropped, and its rows kept for their
    reasons but judged at every corner of the grid."""
    if re.search(r"^include\s*=", text, re.M):
        raise ValueError("a configuration that includes another one keeps that one's corners")
    blocks = re.split(r"\n(?=\[)", text)
    head, kept = blocks[0], []
    for block in blocks[1:]:
        table = block.split("\n", 1)[0].strip()
        if table in ("[[corner]]", "[[fault]]"):
            continue
        if table == "[[spec]]":
            block = re.sub(r"^corners\s*=.*\n?", "", block, flags=re.M)
        kept.append(block.rstrip("\n"))
    if not any(block.startswith("[[bench]]") for block in kept):
        raise ValueError("the configuration has no bench")
    corners = [corner_block(*corner) for corner in GRID]
    return "\n\n".join([head.rstrip("\n")] + corners + kept) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write a copy of a configuration at the crossings of the ranges.")
    parser.add_argument("config", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        text = grid_config(arguments.config.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"{arguments.config}: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(",".join(corner_name(*corner) for corner in GRID))


if __name__ == "__main__":
    main()
