import math

import numpy as np
import pytest

from measure import loop
from measure.waveform import MeasureError
from tests.synthetic import VDD, edge, write_wrdata

LSB = VDD / 4096
STEP = 0.01e-9
TAU = 0.5e-9


def window(time, start, rdy_at, dac_at, go_at, step_lsb, final):
    """One enable window: RDY, a DAC edge, an exponential settling of step_lsb codes and the next GO rise."""
    en = VDD * (edge(time, start) - edge(time, start + 20e-9))
    rdy = VDD * (edge(time, rdy_at, width=0.05e-9) - edge(time, rdy_at + 1e-9, width=0.05e-9))
    go = VDD * (edge(time, start + 0.5e-9, width=0.05e-9) - edge(time, rdy_at + 0.8e-9, width=0.05e-9)
                + edge(time, go_at, width=0.05e-9) - edge(time, start + 21e-9, width=0.05e-9))
    dac = VDD * edge(time, dac_at, rising=step_lsb > 0, width=0.05e-9)
    settle = np.where(time < dac_at, -step_lsb, -step_lsb * np.exp(-(time - dac_at) / TAU))
    top = final + settle * LSB
    inside = (time >= start - 5e-9) & (time < start + 45e-9)
    return {name: np.where(inside, value, 0.0) for name, value in
            {"en": en, "rdy": rdy, "go": go, "dac": dac, "top_diff": top}.items()}


def record(go_first, go_second, step_first=256.0, step_second=-256.0):
    time = np.arange(0.0, 110e-9, STEP)
    first = window(time, 10e-9, 12e-9, 13e-9, go_first, step_first, 0.01)
    second = window(time, 60e-9, 62e-9, 63e-9, go_second, step_second, -0.02)
    columns = {"time": time, "vdd": np.full_like(time, VDD)}
    for name in first:
        columns[name] = first[name] + second[name]
    return columns


# GO's edge takes 0.05 ns, so it crosses mid-supply 0.025 ns after it starts
GO_CROSSING = 0.025


def settle_time(step_lsb):
    return TAU * math.log(abs(step_lsb) / loop.BAND_LSB)


def test_known_margins_in_both_orders():
    figures = loop.analyse(record(18e-9, 67e-9), VDD)
    assert figures["loop_margin_ns"] == pytest.approx([18 + GO_CROSSING - 13 - settle_time(256) * 1e9,
                                                       67 + GO_CROSSING - 63 - settle_time(256) * 1e9], abs=0.02)
    swapped = loop.analyse(record(17e-9, 68e-9), VDD)
    assert swapped["loop_margin_ns"][0] < swapped["loop_margin_ns"][1]
    assert figures["logic_delay_ns"] == pytest.approx([1.0, 1.0], abs=0.02)
    assert figures["step_lsb"] == pytest.approx([256, -256], abs=0.5)


def test_unsettled_decision_gives_the_negative_margin():
    figures = loop.analyse(record(15e-9, 67e-9), VDD)
    assert figures["loop_margin_ns"][0] == pytest.approx(15 + GO_CROSSING - 13 - settle_time(256) * 1e9, abs=0.02)
    assert figures["loop_margin_ns"][0] < -1.4
    assert abs(figures["error_at_decision_lsb"][0]) == pytest.approx(256 * math.exp(-(2 + GO_CROSSING) / 0.5), rel=0.02)


def test_a_slower_tail_shortens_the_margin_by_its_extra_settling():
    fast = loop.analyse(record(18e-9, 67e-9), VDD)["loop_margin_ns"][0]
    global TAU
    TAU, saved = 1e-9, TAU
    try:
        slow = loop.analyse(record(18e-9, 67e-9), VDD)["loop_margin_ns"][0]
    finally:
        TAU = saved
    assert fast - slow == pytest.approx(settle_time(256) * 1e9, abs=0.03)


def test_decision_inside_the_step_fails():
    with pytest.raises(MeasureError, match="inside its step"):
        loop.analyse(record(13.5e-9, 67e-9), VDD)


def test_missing_step_fails():
    with pytest.raises(MeasureError, match="step"):
        loop.analyse(record(18e-9, 67e-9, step_first=40.0), VDD)


def test_decision_before_ready_fails():
    columns = record(18e-9, 67e-9)
    columns["rdy"] = np.zeros_like(columns["rdy"])
    with pytest.raises(MeasureError, match="RDY"):
        loop.analyse(columns, VDD)


def test_one_window_only_fails():
    columns = record(18e-9, 67e-9)
    columns["en"] = np.where(columns["time"] > 50e-9, 0.0, columns["en"])
    with pytest.raises(MeasureError, match="two enable windows"):
        loop.analyse(columns, VDD)


def test_missing_column_and_garbled_record_fail(tmp_path):
    columns = record(18e-9, 67e-9)
    del columns["go"]
    write_wrdata(tmp_path / "loop.dat", columns)
    with pytest.raises(MeasureError, match="missing"):
        loop.bench.figures(str(tmp_path / "loop.dat"), loop.COLUMNS, loop.analyse)
    (tmp_path / "loop.dat").write_text("time vdd en\n0 1.8\n")
    with pytest.raises(MeasureError):
        loop.bench.figures(str(tmp_path / "loop.dat"), loop.COLUMNS, loop.analyse)
