"""Waveform access for the benches' post scripts.

Decks write their vectors with `set wr_singlescale` and `set wr_vecnames`,
so a file has one header line of names and one time column.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if not header or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return load(os.path.join(folder, name))


def signal(waves, name):
    """A vector by its schematic name.

    In an extracted block the inner nets are flat, so signoff writes
    v(xcol.xcmp.x1) as v(xcol.xcmp_x1); either form is found.
    """
    key = name.lower()
    if key in waves:
        return waves[key]
    inner = key[2:-1].split(".") if key.startswith("v(") and key.endswith(")") else []
    for split in range(len(inner) - 1, 0, -1):
        flat = "v(" + ".".join(inner[:split]) + "." + "_".join(inner[split:]) + ")"
        if flat in waves:
            return waves[flat]
    raise MeasureError(f"no vector {name}")


def crossings(time, value, level, edge):
    """Interpolated times at which value passes level; edge is rise or fall."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, value, level, edge, after=-math.inf, before=math.inf):
    """First crossing in the given direction inside [after, before)."""
    times = crossings(time, value, level, edge)
    times = times[(times >= after) & (times < before)]
    if times.size == 0:
        raise MeasureError(f"no {edge} through {level:g} between {after:g} and {before:g}")
    return float(times[0])


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:g} outside the run")
    return float(np.interp(at, time, value))


def integral(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.trapezoid(v, t))


def report(figures):
    for name, number in figures.items():
        if number is None or not math.isfinite(number):
            raise MeasureError(f"figure {name} has no value")
        print(f"{name} = {number:.6g}")


def main(measure):
    """Run a post script's measure(), printing its figures or failing."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
