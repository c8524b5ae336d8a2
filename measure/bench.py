"""What every whole-circuit bench shares: the measurement's edges and codes, and printing the figures."""
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossing, integer_code, read_wrdata, value_at


def codes(data, vdd):
    """START and DONE times, D1 and D2, and D1 - D2 in codes from DIFF, read just after DONE.

    DIFF counts half codes, so it must lie within one of 2 (D1 - D2). ERR set with DONE means that the watchdog
    ended a conversion, and the measurement is not valid.
    """
    t = data["time"]
    start = crossing(t, data["start"], vdd / 2, "rise", name="START")
    done = crossing(t, data["done"], vdd / 2, "rise", after=start, name="DONE")
    read_at = min(done + 5e-9, t[-1])
    code1 = integer_code(value_at(t, data["d1_code"], read_at), "D1")
    code2 = integer_code(value_at(t, data["d2_code"], read_at), "D2")
    difference = integer_code(value_at(t, data["diff_code"], read_at), "DIFF")
    if abs(difference - 2 * (code1 - code2)) > 1:
        raise MeasureError(f"DIFF = {difference} half codes but D1 - D2 = {code1 - code2}")
    if value_at(t, data["err_bit"], read_at) > 0.5:
        raise MeasureError("ERR is set with DONE: the watchdog ended a conversion")
    return start, done, code1, code2, difference / 2


def report(figures, stream=sys.stdout):
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}", file=stream)


def figures(path, columns, analyse):
    """Read the record at path and analyse it at the supply that it recorded."""
    data = read_wrdata(path, ("time",) + columns)
    return analyse(data, float(np.median(data["vdd"])))


def main(name, record, columns, analyse):
    """Read SIGNOFF_DIR/record and print the figures; any fault in the record ends the run with an error."""
    try:
        report(figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), record), columns, analyse))
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
