import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, required=(), scale="time", rising=False):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first column must be the named scale. It may not run backwards, and with rising it must be positive and
    rise at every row (a frequency sweep).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = [name.lower() for name in lines[0]]
    if names[0] != scale:
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not {scale}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    steps = np.diff(table[:, 0])
    if rising and (table[0, 0] <= 0 or np.any(steps <= 0)):
        raise MeasureError(f"{path}: {scale} is not positive and rising")
    if np.any(steps < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")

    columns = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    return columns


def crossings(time, value, level, edge):
    """Times at which value crosses level on a rising or falling edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, value, level, edge, after=-math.inf, before=math.inf, name="signal"):
    """The first crossing in (after, before); a missing edge is an error."""
    found = crossings(time, value, level, edge)
    found = found[(found > after) & (found < before)]
    if found.size == 0:
        raise MeasureError(f"{name} has no {edge} through {level:.4g} between {after:.4g} s and {before:.4g} s")
    return float(found[0])


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def settling_time_constant(time, value, begin, end, upper=0.3, lower=0.003, guard=2e-9):
    """Time constant of an exponential approach between begin and end.

    The value guard seconds before end is taken as final, so that a step at the sampling instant itself is left
    out. ln|residual| is fitted from where the residual first falls below upper times its largest value after
    begin to where it first falls below lower times that value.
    """
    end = end - guard
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points in the settling window")
    t = time[window]
    final = value_at(time, value, end)
    residual = np.abs(value[window] - final)
    start = int(np.argmax(residual))
    peak = residual[start]
    if peak <= 0:
        raise MeasureError("the signal does not move in the settling window")
    t, residual = t[start:], residual[start:]
    first = int(np.argmax(residual <= upper * peak))
    below = residual <= lower * peak
    if not below.any():
        raise MeasureError("the signal does not settle to the lower fit bound before the end of the window")
    last = int(np.argmax(below))
    if last - first < 5:
        raise MeasureError("too few points between the fit bounds; the record is too coarse")
    slope, _ = np.polyfit(t[first:last], np.log(residual[first:last]), 1)
    if slope >= 0:
        raise MeasureError("the residual grows; the signal does not settle")
    return -1.0 / slope


def integer_code(value, name):
    code = round(value)
    if abs(value - code) > 0.05:
        raise MeasureError(f"{name} = {value:.3f} is not a whole code; a result bit is not at a logic level")
    return int(code)
