"""Sleep power: mean supply current of the idle circuit after it has settled, plus the routed logic's leakage."""
import numpy as np

from measure import bench, logic
from measure.waveform import MeasureError

COLUMNS = ("vdd", "i_vdd", "i_vddb")
SETTLED = 2e-6


def analyse(data, vdd, settled=SETTLED):
    t = data["time"]
    window = t >= settled
    if np.count_nonzero(window) < 10 or t[-1] - settled < 0.5e-6:
        raise MeasureError(f"the record ends at {t[-1]:.3g} s, too soon after {settled:.3g} s to average")
    current = np.trapezoid(data["i_vdd"][window] + data["i_vddb"][window], t[window]) / (t[-1] - settled)
    analog = vdd * current * 1e9
    logic_part = logic.leakage_nw()
    return {"power_analog_nw": analog, "power_logic_nw": logic_part, "power_nw": analog + logic_part}


if __name__ == "__main__":
    bench.main("sleep", "sleep.dat", COLUMNS, analyse)
