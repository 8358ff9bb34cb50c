import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _curve(xs, ys, xname, yname):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or ys.ndim != 1:
        raise MeasureError(f"{xname} and {yname} must be one-dimensional")
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} {xname} against {len(ys)} {yname}")
    if len(xs) < 2:
        raise MeasureError(f"at least two points are needed, got {len(xs)}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasureError(f"{xname} or {yname} holds a value that is not finite")
    return xs, ys


def _one_sign(values, name):
    if np.all(values > 0) or np.all(values < 0):
        return
    raise MeasureError(f"{name} must keep one sign and never reach zero")


def box_tc_ppm(temps, currents):
    """Box-method temperature coefficient in ppm/C over every point of the sweep.

    (max - min) / (|mean| * (Tmax - Tmin)) * 1e6. The current may be given with either
    sign (a source's branch current is negative) but must keep it.
    """
    temps, currents = _curve(temps, currents, "temperatures", "currents")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("the temperatures span no range")
    _one_sign(currents, "the current")
    mean = abs(currents.mean())
    return (currents.max() - currents.min()) / (mean * span) * 1e6


def line_reg_pct_per_v(vdds, currents, vnom):
    """Line regulation in %/V, signed.

    (I(vmax) - I(vmin)) / (I(vnom) * (vmax - vmin)) * 100, with vnom the supply's nominal
    value. I(vnom) is interpolated when vnom is not a sweep point.
    """
    vdds, currents = _curve(vdds, currents, "supplies", "currents")
    vnom = float(vnom)
    order = np.argsort(vdds, kind="stable")
    vdds, currents = vdds[order], currents[order]
    if np.any(np.diff(vdds) <= 0):
        raise MeasureError("a supply value is repeated")
    vmin, vmax = vdds[0], vdds[-1]
    if not (math.isfinite(vnom) and vmin <= vnom <= vmax):
        raise MeasureError(f"nominal supply {vnom} V lies outside {vmin} to {vmax} V")
    _one_sign(currents, "the current")
    at_nominal = np.interp(vnom, vdds, currents)
    return (currents[-1] - currents[0]) / (at_nominal * (vmax - vmin)) * 100


def _branches(branches):
    branches = [np.asarray(branch, dtype=float) for branch in branches]
    if not branches:
        raise MeasureError("no branch given")
    return branches


def worst_box_tc_ppm(temps, branches):
    """Largest box-method coefficient of several branches swept together."""
    return max(box_tc_ppm(temps, branch) for branch in _branches(branches))


def worst_line_reg_pct_per_v(vdds, branches, vnom):
    """Largest line regulation of several branches, as a magnitude.

    The magnitude is returned because the row bounds the size of the change, and a
    negative figure would pass a lone maximum.
    """
    return max(abs(line_reg_pct_per_v(vdds, branch, vnom)) for branch in _branches(branches))


def time_mean(time, values, start, stop, least=5):
    """The average of values over time from start to stop, weighting each sample by the time it spans.

    A transient's steps crowd around every edge, so a plain mean of the samples inside a window over-weights
    the edges: a supply current read that way counts each clock edge's spike many times over. The samples
    are joined by straight lines and the ends of the window interpolated.
    """
    time, values = _curve(time, values, "times", "values")
    start, stop = float(start), float(stop)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError(f"the window from {start:g} to {stop:g} s is empty")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the times go backwards")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window from {start:g} to {stop:g} s leaves the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < least:
        raise MeasureError(f"{inside.sum()} samples between {start:g} and {stop:g} s, fewer than {least}")
    xs = np.concatenate([[start], time[inside], [stop]])
    ys = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(xs)) / 2 / (stop - start))


def read_wrdata(path, header=False):
    """Columns of an ngspice wrdata file as an array of shape (rows, columns).

    With header=True the first line must hold the vector names (set wr_vecnames), and a
    dictionary from name to column is returned instead. A missing or empty file, a field
    that is not a number and a row of the wrong length all raise MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]

    names = None
    if header:
        if not lines:
            raise MeasureError(f"{path}: empty, no header")
        names = lines.pop(0)[1]
        if len(set(names)) != len(names):
            raise MeasureError(f"{path}: repeated vector name in {names}")
    if not lines:
        raise MeasureError(f"{path}: no data rows")

    width = len(names) if names else len(lines[0][1])
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {fields}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value that is not finite in {fields}")
        rows.append(row)

    data = np.array(rows)
    if names:
        return {name: data[:, column] for column, name in enumerate(names)}
    return data
