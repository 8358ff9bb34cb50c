#!/usr/bin/env python3
"""Saved states for tests/test_held_state.py, laid out as ngspice writes a raw file with filetype ascii."""
from pathlib import Path

HERE = Path(__file__).resolve().parent

NAMES = [("time", "time"), ("v(vdd)", "voltage"), ("v(xdut.pg)", "voltage"), ("v(xdut.a)", "voltage"),
         ("v(xdut.b)", "voltage"), ("v(xdut.ma)", "voltage"), ("v(xdut.mb)", "voltage"),
         ("v(xdut.amp_out)", "voltage"), ("v(xdut.inp)", "voltage"), ("v(xdut.inn)", "voltage"),
         ("v(xdut.xcore_m.s1)", "voltage"), ("v(xdut.xamp.m1#dbody)", "voltage"), ("v(iout0)", "voltage"),
         ("v(lo0)", "voltage"), ("i(vl0)", "current")]
ROWS = [
    [25e-6, 1.8, 1.02575, 0.725289, 0.725164, 0.435173, 0.435098, 1.02575, 0.435098, 0.435173, 1.43747, 0.1, 0.31,
     0.3, 9.98743e-06],
    [30e-6, 1.8, 1.02576, 0.725288, 0.725163, 0.435172, 0.435097, 1.02576, 0.435097, 0.435172, 1.43748, 0.1, 0.31,
     0.3, 9.98744e-06],
]


def raw(names, rows, flags="real", points=None):
    """An ngspice raw file as written with filetype ascii."""
    lines = ["Title: * held state case", "Date: Thu Dec 24 12:00:00  2026", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# STATES
(HERE / "held_state_raw.txt").write_text(raw(NAMES, ROWS))
(HERE / "held_state_short_raw.txt").write_text(raw(NAMES, ROWS, points=3))  # one point fewer than it says
(HERE / "held_state_complex_raw.txt").write_text(raw(NAMES, ROWS, flags="complex"))
(HERE / "held_state_nan_raw.txt").write_text(raw(NAMES, ROWS).replace("9.987440000000000e-06", "nan"))
without_pg = [k for k, (name, _) in enumerate(NAMES) if name != "v(xdut.pg)"]
(HERE / "held_state_no_pg_raw.txt").write_text(raw([NAMES[k] for k in without_pg], [[row[k] for k in without_pg]
                                                                                for row in ROWS]))
