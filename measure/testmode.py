"""Test-mode figure: (D1 - D2)/2 against the ideal code of the differential input."""
from measure import bench
from measure.waveform import value_at

COLUMNS = ("vdd", "start", "done", "d1_code", "d2_code", "diff_code", "err_bit", "vin_p", "vin_n")


def analyse(data, vdd):
    t = data["time"]
    start, done, code1, code2, difference = bench.codes(data, vdd)
    vdiff = value_at(t, data["vin_p"], start) - value_at(t, data["vin_n"], start)
    ideal = 4096.0 * vdiff / vdd
    return {"d1": code1, "d2": code2, "d_diff": difference, "vdiff_mv": vdiff * 1e3, "ideal_half_diff": ideal,
            "error_lsb": abs(difference / 2 - ideal), "t_meas_us": (done - start) * 1e6}


if __name__ == "__main__":
    bench.main("testmode", "testmode.dat", COLUMNS, analyse)
