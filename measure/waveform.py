# ----------------------------------------------------------------------------
# waveform.py  reading wrdata files and finding edges
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read(path, needed, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise MeasureError(f"{path}: first line is not a wrdata header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns "
                           f"under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    # Nets inside the converter are written as v(xdut.NET); read them as v(NET),
    # and ammeters in lower case as i(vmvin)
    header = [name.lower().replace("xdut.", "") for name in header]
    columns = dict(zip(header, data.T))
    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return columns


def crossings(time, value, level, direction):
    """Times where value crosses level, +1 rising or -1 falling, interpolated."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError("direction must be +1 or -1")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_intervals(time, value, level):
    """(start, end) pairs while value is above level, clipped to the record."""
    rises = list(crossings(time, value, level, +1))
    falls = list(crossings(time, value, level, -1))
    if value[0] > level:
        rises.insert(0, time[0])
    if value[-1] > level:
        falls.append(time[-1])
    return list(zip(rises, falls))


def mean(time, value, start, end):
    """Time average of value over [start, end], trapezoidal."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the record")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))


def report(figures):
    """Print figures as the sign-off tool reads them, 'name = number'."""
    for name, number in figures.items():
        if number is None or not math.isfinite(number):
            raise MeasureError(f"{name} has no value")
        print(f"{name} = {number:.6g}")


def run(main):
    """Run a measurement's main; any failure exits non-zero with its reason."""
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)


def corner_value(name):
    """A corner's supply as the sign-off tool sets it, SIGNOFF_VDD or SIGNOFF_VDD18."""
    return parameter(name)


SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def si_number(text):
    """A SPICE number with an optional scale suffix: 5m, 0.5m, 150m, 2.7."""
    text = text.strip().lower()
    for suffix in sorted(SI_PREFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            number, scale = text[:-len(suffix)], SI_PREFIXES[suffix]
            break
    else:
        number, scale = text, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise MeasureError(f"{text!r} is not a SPICE number") from None


def parameter(name, default=None):
    """A row's parameter as the sign-off tool sets it, SIGNOFF_<NAME>."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        if default is None:
            raise MeasureError(f"SIGNOFF_{name} is not set")
        return default
    return si_number(text)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder
