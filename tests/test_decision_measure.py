"""The decision bench's measurement, run in ngspice on stand-in waveforms with known edges."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = (ROOT / "benches" / "decision_measure.inc").read_text()


def edges(pairs):
    return " ".join(f"{time}n {level}" for time, level in pairs)


def run(tmp_path, clk, rdy, dec, lead=0.5):
    """The bench's measures on stand-in waveforms; the comparator's RDY leads the logic's by lead (ns)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    comparator = [(time - lead, level) for time, level in rdy]
    deck = "\n".join([
        "decision measurement on stand-in waveforms",
        ".param vdd=1.8",
        f"vclk clk 0 pwl(0 0 {edges(clk)})",
        f"vrdyc rdy_comparator 0 pwl(0 0 {edges(comparator)})",
        f"vrdy rdy 0 pwl(0 0 {edges(rdy)})",
        f"vdec dec 0 pwl(0 0 {edges(dec)})",
        "rclk clk 0 1k", "rrdyc rdy_comparator 0 1k", "rrdy rdy 0 1k", "rdec dec 0 1k",
        ".tran 5p 45n",
        ".csparam vsup={vdd}",
        MEASURE,
        ".end",
    ])
    (tmp_path / "run.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    figures = {}
    for name, value in re.findall(r"^(t_decision_ns|dec_ok|dec_margin_ns|rdy_width_ns|rdy_rise_ns) = (\S+)$", log, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return figures


# clock edges at 16 and 32 ns; dec rises in the first window and falls in the second
CLK = [(15.95, 0), (16.05, 1.8), (18.95, 1.8), (19.05, 0), (31.95, 0), (32.05, 1.8), (34.95, 1.8), (35.05, 0)]


def rdy_after(first, second):
    """The logic's RDY, first and second ns after each clock edge, 0.5 ns after the comparator's."""
    return [(16.5 + first - 0.05, 0), (16.5 + first + 0.05, 1.8), (19.6, 1.8), (19.7, 0),
            (32.5 + second - 0.05, 0), (32.5 + second + 0.05, 1.8), (35.6, 1.8), (35.7, 0)]


def dec_before(first, second):
    return [(first - 0.05, 0), (first + 0.05, 1.8), (second - 0.05, 1.8), (second + 0.05, 0)]


def test_known_decision_times_and_margins(tmp_path):
    figures = run(tmp_path, CLK, rdy_after(1.0, 1.5), dec_before(17.3, 33.7))
    assert figures["t_decision_ns"] == pytest.approx([1.0, 1.5], abs=0.01)
    assert figures["dec_margin_ns"] == pytest.approx([0.2, 0.3], abs=0.01)
    assert figures["dec_ok"] == [1.0]


def test_decision_time_is_the_comparators(tmp_path):
    figures = run(tmp_path, CLK, rdy_after(1.0, 1.5), dec_before(17.3, 33.7), lead=0.25)
    assert figures["t_decision_ns"] == pytest.approx([1.25, 1.75], abs=0.01)
    assert figures["dec_margin_ns"] == pytest.approx([0.2, 0.3], abs=0.01)


def test_known_ready_widths_and_edges(tmp_path):
    figures = run(tmp_path, CLK, rdy_after(1.0, 1.5), dec_before(17.3, 33.7))
    assert figures["rdy_width_ns"] == pytest.approx([2.15, 1.65], abs=0.01)
    assert figures["rdy_rise_ns"] == pytest.approx([0.06, 0.06], abs=0.005)


def test_late_dec_gives_a_negative_margin(tmp_path):
    figures = run(tmp_path, CLK, rdy_after(1.0, 1.5), dec_before(17.7, 34.2))
    assert figures["dec_margin_ns"] == pytest.approx([-0.2, -0.2], abs=0.01)


def test_wrong_decisions_fail(tmp_path):
    stuck_low = run(tmp_path, CLK, rdy_after(1.0, 1.5), [(1.0, 0)])
    assert stuck_low["dec_ok"] == [0.0]
    assert stuck_low["dec_margin_ns"] == [-999.0, -999.0]


def test_missing_ready_reads_as_no_decision(tmp_path):
    figures = run(tmp_path, CLK, [(1.0, 0)], dec_before(17.3, 33.7))
    assert figures["t_decision_ns"] == [999.0, 999.0]
    assert figures["dec_ok"] == [0.0]
    assert figures["rdy_width_ns"] == [-999.0, -999.0]
