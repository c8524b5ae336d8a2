"""What every whole-circuit bench shares: the measurement's edges and codes, and printing the figures."""
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossing, integer_code, read_wrdata, value_at


def codes(data, vdd):
    """START and DONE times, and D1, D2 and DIFF read just after DONE. DIFF must equal D1 - D2."""
    t = data["time"]
    start = crossing(t, data["start"], vdd / 2, "rise", name="START")
    done = crossing(t, data["done"], vdd / 2, "rise", after=start, name="DONE")
    read_at = min(done + 5e-9, t[-1])
    code1 = integer_code(value_at(t, data["code1"], read_at), "D1")
    code2 = integer_code(value_at(t, data["code2"], read_at), "D2")
    difference = integer_code(value_at(t, data["codediff"], read_at), "DIFF")
    if difference != code1 - code2:
        raise MeasureError(f"DIFF = {difference} but D1 - D2 = {code1 - code2}")
    return start, done, code1, code2, difference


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
