"""Test-mode figure: (D1 - D2)/2 against the ideal code of the differential input."""
import os
import sys

import numpy as np

from measure.waveform import MeasureError, crossing, integer_code, read_wrdata, value_at

COLUMNS = ("vdd", "start", "done", "code1", "code2", "codediff", "vin_p", "vin_n")


def analyse(data, vdd):
    t = data["time"]
    start = crossing(t, data["start"], vdd / 2, "rise", name="START")
    done = crossing(t, data["done"], vdd / 2, "rise", after=start, name="DONE")
    read_at = min(done + 5e-9, t[-1])
    code1 = integer_code(value_at(t, data["code1"], read_at), "D1")
    code2 = integer_code(value_at(t, data["code2"], read_at), "D2")
    difference = integer_code(value_at(t, data["codediff"], read_at), "DIFF")
    if difference != code1 - code2:
        raise MeasureError(f"DIFF = {difference} but D1 - D2 = {code1 - code2}")
    vdiff = value_at(t, data["vin_p"], start) - value_at(t, data["vin_n"], start)
    ideal = 4096.0 * vdiff / vdd
    return {"d1": code1, "d2": code2, "d_diff": difference, "vdiff_mv": vdiff * 1e3, "ideal_half_diff": ideal,
            "error_lsb": abs(difference / 2 - ideal), "t_meas_us": (done - start) * 1e6}


def main():
    data = read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "testmode.dat"), ("time",) + COLUMNS)
    for name, value in analyse(data, float(np.median(data["vdd"]))).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"testmode: {error}")
