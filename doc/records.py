"""Datasheet plots in doc/ from the records of `signoff run signoff/rutherm.toml` in build/signoff/rutherm."""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RECORDS = os.path.join("build", "signoff", "rutherm", "spec")
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
TEMPERATURES = (0, 25, 50, 75, 100)
TEST_INPUTS = (-0.15, -0.085, 0.005, 0.07, 0.15)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
SIZE = (6.4, 3.2)
DPI = 90


def figures(path):
    """Every 'name = number' line of a log, as lists in the order printed."""
    if not os.path.exists(path):
        sys.exit(f"records: {path} is missing; run signoff run signoff/rutherm.toml first")
    values = {}
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line.strip())
            if found:
                try:
                    values.setdefault(found.group(1), []).append(float(found.group(2)))
                except ValueError:
                    pass
    return values


def one(values, name, path):
    if name not in values:
        sys.exit(f"records: {path} has no {name}")
    return values[name][0]


def record(bench, where, log):
    path = os.path.join(RECORDS, bench, where, log)
    return path, figures(path)


def save(figure, name, output):
    figure.tight_layout()
    figure.savefig(os.path.join(output, name), dpi=DPI)
    plt.close(figure)


def linearity(output):
    figure, (codes, errors) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        path, values = record("linearity", corner, "command.log")
        measured = [one(values, f"d_diff_{t}c", path) for t in TEMPERATURES]
        ideal = [one(values, f"ideal_diff_{t}c", path) for t in TEMPERATURES]
        corrected = [one(values, f"corrected_error_{t}c", path) for t in TEMPERATURES]
        codes.plot(TEMPERATURES, measured, "o", color=COLOURS[corner], label=corner)
        codes.plot(TEMPERATURES, ideal, "-", color=COLOURS[corner], linewidth=0.8)
        errors.plot(TEMPERATURES, corrected, "o-", color=COLOURS[corner], label=corner)
    codes.set_xlabel("temperature (C)")
    codes.set_ylabel("D1 - D2 (codes)")
    codes.legend(fontsize=8)
    errors.axhspan(-2, 2, color="0.92")
    errors.set_ylim(-2.2, 2.2)
    errors.set_xlabel("temperature (C)")
    errors.set_ylabel("error after 50 C correction (LSB)")
    save(figure, "linearity.png", output)


def test_mode(output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        error = []
        for vdiff in TEST_INPUTS:
            path, values = record("testmode", f"{corner}_vdiff_{vdiff:g}", "post.log")
            error.append(one(values, "error_lsb", path))
        axes.plot(np.array(TEST_INPUTS) * 1e3, error, "o-", color=COLOURS[corner], label=corner)
    axes.axhline(2, color="0.5", linewidth=0.8)
    axes.set_ylim(0, 2.2)
    axes.set_xlabel("differential test input (mV)")
    axes.set_ylabel("|(D1 - D2)/2 - ideal| (LSB)")
    axes.legend(fontsize=8)
    save(figure, "testmode.png", output)


def timing(output):
    figure, (decision, loop) = plt.subplots(1, 2, figsize=SIZE)
    positions = np.arange(len(CORNERS))
    for index, corner in enumerate(CORNERS):
        path, values = record("decision", corner, "run.log")
        decision.bar(index, max(values.get("t_decision_ns", [np.nan])), color=COLOURS[corner])
        decision.bar(index + 0.3, min(values.get("rdy_width_ns", [np.nan])), width=0.3, color="0.6")
        path, values = record("loop", corner, "post.log")
        loop.bar(index, min(values.get("loop_margin_ns", [np.nan])), color=COLOURS[corner])
    decision.axhline(4, color="0.5", linewidth=0.8)
    decision.set_xticks(positions + 0.1, CORNERS)
    decision.set_ylabel("decision at 1 mV, RDY pulse (grey) (ns)")
    loop.axhline(0.5, color="0.5", linewidth=0.8)
    loop.set_xticks(positions, CORNERS)
    loop.set_ylabel("DAC settled before next decision (ns)")
    save(figure, "timing.png", output)


def noise(output):
    parts = (("quantization_lsb", "quantization"), ("comparator_lsb", "comparator"), ("ktc_lsb", "kT/C"),
             ("rms_lsb", "total"))
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.2
    for index, corner in enumerate(CORNERS):
        path, values = record("noise", corner, "command.log")
        for offset, (name, label) in enumerate(parts):
            axes.bar(index + offset * width, one(values, name, path), width=width, color=f"C{offset}",
                     label=label if index == 0 else None)
    axes.axhline(1, color="0.5", linewidth=0.8)
    axes.set_xticks(np.arange(len(CORNERS)) + 1.5 * width, CORNERS)
    axes.set_ylabel("rms noise of D1 - D2 (LSB)")
    axes.legend(fontsize=8)
    save(figure, "noise.png", output)


def measurement(output):
    path = os.path.join(RECORDS, "conversion", "typical", "conversion.dat")
    if not os.path.exists(path):
        sys.exit(f"records: {path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = column["time"] * 1e6
    vdd = float(np.median(column["vdd"]))
    traces = (("START", column["start"] / vdd), ("END_A", column["end_a"] / vdd), ("END_B", column["end_b"] / vdd),
              ("SAMP_TOP", column["samp_top"] / vdd), ("RDY toggle", column["ready_toggle"]),
              ("DONE", column["done"]))
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for index, (label, trace) in enumerate(traces):
        level = len(traces) - index
        axes.plot(time, level + 0.7 * np.clip(trace, 0, 1), color="k", linewidth=0.8)
        axes.text(-0.05, level + 0.2, label, ha="right", fontsize=8)
    axes.plot(time, 0.2 + column["vp"] / vdd, color="tab:blue", linewidth=0.8)
    axes.text(-0.05, 0.4, "VP", ha="right", fontsize=8, color="tab:blue")
    axes.set_yticks([])
    axes.set_xlim(0, time[-1])
    axes.set_xlabel("time (us)")
    save(figure, "measurement.png", output)


PLOTS = {"linearity": linearity, "testmode": test_mode, "timing": timing, "noise": noise,
         "measurement": measurement}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        PLOTS[name]("doc")
