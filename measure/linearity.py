"""Linearity bench: one whole-circuit measurement at each of five temperatures of the corner.

ngspice sets the temperature once for an analysis, so each temperature is a deck of its own, written from the
sign-off header and netlist and the body of benches/conversion.sp, and run in a process of its own.
"""
import os
import sys

from measure import bench, conversion, deck
from measure.waveform import MeasureError

TEMPERATURES = (0, 25, 50, 75, 100)
REFERENCE = 50
ROOT = deck.ROOT


def corrected_errors(points, reference=REFERENCE):
    """Error of D1 - D2 against the ideal ratio at each temperature, after removing the error at reference."""
    if reference not in points:
        raise MeasureError(f"no measurement at the correction temperature {reference} C")
    offset = points[reference]["d_diff"] - points[reference]["ideal_diff"]
    return {temperature: point["d_diff"] - point["ideal_diff"] - offset for temperature, point in points.items()}


def run_temperature(folder, header, netlist, body, temperature):
    run_folder = os.path.join(folder, f"temp_{temperature}")
    deck.run(run_folder, deck.compose(body, header, netlist, temperature, ROOT), f"the run at {temperature} C")
    return bench.figures(os.path.join(run_folder, "conversion.dat"), conversion.COLUMNS, conversion.analyse)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(os.path.join(ROOT, "benches", "conversion.sp")) as handle:
        body = handle.read()

    points = {}
    for temperature in TEMPERATURES:
        points[temperature] = run_temperature(folder, header, netlist, body, temperature)
        point = points[temperature]
        print(f"d1_{temperature}c = {point['d1']}")
        print(f"d2_{temperature}c = {point['d2']}")
        print(f"d_diff_{temperature}c = {point['d_diff']}")
        print(f"ideal_diff_{temperature}c = {point['ideal_diff']:.4f}")

    errors = corrected_errors(points)
    for temperature, error in errors.items():
        print(f"corrected_error_{temperature}c = {error:.4f}")
    print(f"span_codes = {points[100]['d_diff'] - points[0]['d_diff']}")
    print(f"error_lsb = {max(abs(error) for error in errors.values()):.4f}")
    print(f"t_meas_us = {max(point['t_meas_us'] for point in points.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"linearity: {error}")
