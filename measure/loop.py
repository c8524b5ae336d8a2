"""Loop margin: how long the DAC has been settled when the comparator starts its next decision.

Each enable window of benches/loop.sp holds one decision whose RDY makes the mapped logic path switch two unary
segments. The settled level is read once the loop has stopped and the comparator is in reset, as it is just before
every decision. The margin is the time from the last moment the top-plate difference lay more than a quarter code
from that level to the rise of GO that starts the next decision. A difference still outside the band at that rise
gives a negative margin, extrapolated on the settling's own exponential tail.
"""
import math

import numpy as np

from measure import bench
from measure.waveform import MeasureError, crossing, crossings, value_at

COLUMNS = ("vdd", "en", "rdy", "go", "dac", "top_diff")
BAND_LSB = 0.25
SETTLED_AFTER = 15e-9
SETTLED_SPAN = 5e-9
STEP_LSB = (200.0, 320.0)


def settled_level(t, data, begin, end, half):
    window = (t >= begin) & (t <= end)
    if t[-1] < end or np.count_nonzero(window) < 5:
        raise MeasureError(f"the record has no settled stretch from {begin:.4g} s to {end:.4g} s")
    if np.any(data["go"][window] > half):
        raise MeasureError(f"GO is high between {begin:.4g} s and {end:.4g} s, where the loop should be stopped")
    return float(np.mean(data["top_diff"][window]))


def tail_time_constant(t, error, t_dac, t_go, at_decision, step):
    """Time constant of the settling tail before t_go, from the fall of |error| through 16 and 4 times its
    value at t_go, or None where the step has not yet come that far."""
    high = 16 * abs(at_decision)
    if high > abs(step) / 2:
        return None
    span = (t >= t_dac) & (t <= t_go)
    magnitude = np.abs(error[span])
    first = crossings(t[span], magnitude, high, "fall")
    second = crossings(t[span], magnitude, high / 4, "fall")
    if first.size == 0 or second.size == 0 or second[-1] <= first[-1]:
        return None
    return (second[-1] - first[-1]) / math.log(4.0)


def window_figures(t, data, vdd, t_enable, t_disable):
    half = vdd / 2
    lsb = vdd / 4096
    t_rdy = crossing(t, data["rdy"], half, "rise", after=t_enable, before=t_disable, name="RDY")
    edges = np.concatenate([crossings(t, data["dac"], half, "rise"), crossings(t, data["dac"], half, "fall")])
    edges = np.sort(edges[(edges > t_rdy) & (edges < t_disable + 5e-9)])
    if edges.size == 0:
        raise MeasureError(f"the DAC control does not switch after RDY at {t_rdy:.4g} s")
    t_dac = float(edges[0])
    t_go = crossing(t, data["go"], half, "rise", after=t_rdy, name="GO")
    if t_go > t_disable + 2e-9:
        raise MeasureError(f"no decision follows RDY at {t_rdy:.4g} s while the loop is enabled")

    final = settled_level(t, data, t_disable + SETTLED_AFTER, t_disable + SETTLED_AFTER + SETTLED_SPAN, half)
    error = (data["top_diff"] - final) / lsb
    step = -value_at(t, error, t_rdy)
    if not STEP_LSB[0] <= abs(step) <= STEP_LSB[1]:
        raise MeasureError(f"the step after RDY at {t_rdy:.4g} s is {step:.1f} codes, not two unary segments")

    span = (t >= t_rdy) & (t <= t_go)
    entries = crossings(t[span], np.abs(error[span]), BAND_LSB, "fall")
    at_decision = value_at(t, error, t_go)
    if abs(at_decision) <= BAND_LSB:
        if entries.size == 0:
            raise MeasureError(f"the difference never enters the band between {t_rdy:.4g} s and {t_go:.4g} s")
        margin = t_go - entries[-1]
    else:
        tau = tail_time_constant(t, error, t_dac, t_go, at_decision, step)
        if tau is None:
            raise MeasureError(f"the DAC is {at_decision:.2f} codes off at the decision, still inside its step")
        margin = -tau * math.log(abs(at_decision) / BAND_LSB)
    return {"loop_margin_ns": margin * 1e9, "error_at_decision_lsb": at_decision, "step_lsb": step,
            "logic_delay_ns": (t_dac - t_rdy) * 1e9, "cycle_ns": (t_go - t_rdy) * 1e9}


def analyse(data, vdd):
    t = data["time"]
    half = vdd / 2
    rises = crossings(t, data["en"], half, "rise")
    falls = crossings(t, data["en"], half, "fall")
    if rises.size != 2 or falls.size != 2 or not (rises[0] < falls[0] < rises[1] < falls[1]):
        raise MeasureError(f"expected two enable windows, found {rises.size} rising and {falls.size} falling edges")
    figures = {}
    for t_enable, t_disable in zip(rises, falls):
        for name, value in window_figures(t, data, vdd, t_enable, t_disable).items():
            figures.setdefault(name, []).append(value)
    return figures


if __name__ == "__main__":
    bench.main("loop", "loop.dat", COLUMNS, analyse)
