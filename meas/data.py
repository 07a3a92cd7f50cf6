import os
import sys

import numpy as np


class MeasError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of columns."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasError(f"{path}: file is empty")

    names = [name.lower() for name in lines[0]]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasError(f"{path}: no header line of vector names")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name in header {' '.join(names)}")
    if len(lines) < 2:
        raise MeasError(f"{path}: header but no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasError(f"{path}, line {number}: {len(fields)} fields, "
                            f"header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        row, column = np.argwhere(~np.isfinite(values))[0]
        raise MeasError(f"{path}, line {row + 2}: {names[column]} is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def column(table, name, path="input"):
    if name not in table:
        raise MeasError(f"{path}: no column '{name}' (has {', '.join(table)})")
    return table[name]


def check_scale(scale, name, path="input", positive=False):
    if len(scale) < 3:
        raise MeasError(f"{path}: only {len(scale)} points")
    if np.any(np.diff(scale) <= 0):
        raise MeasError(f"{path}: {name} is not strictly increasing")
    if positive and scale[0] <= 0:
        raise MeasError(f"{path}: {name} must be positive")


def time_axis(time, *signals):
    """Check a transient scale and drop repeated time points, keeping the later sample."""
    if len(time) < 3:
        raise MeasError(f"only {len(time)} time points")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasError("time is not increasing")

    # wrdata prints nine digits, so two very close steps can share one time value.
    keep = np.append(step > 0, True)
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def print_figures(tool, results):
    """Prints name = value lines, or nothing and 1 when any value is not finite."""
    for name, value in results:
        if not np.isfinite(value):
            print(f"{tool}: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0
