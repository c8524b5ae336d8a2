"""Model bench: the model's parameters from block runs at the corner, then the model against the transistors.

The block decks in benches/model/ give the resistor laws (replicas), the series resistance of the two bridge
switches that conduct, the capacitance on each bridge output and of the DAC, the top-plate attenuation and the
comparator's offset and its slope with common mode, and the noise bench's comparator deck gives its noise. The model
(model/rutherm.sv) then runs at the five temperatures of the linearity row, and so does the whole circuit, through
the same deck as the linearity bench. Transient runs in ngspice are noiseless, so the model is compared with its
noise sources off; the noise bench adds them.

Linearity over comparator offsets spread across one code, and over parts with the kit's mismatch of the references
and of the comparator, is too long a record for transistors, so it comes from the model alone. Each part takes the
common-mode slope of one of the mismatched comparators in turn.
"""
import os
import sys

import numpy as np

from measure import conversion, linearity, model_parameters, noise
from measure.waveform import MeasureError
from model import simulate

ROOT = linearity.ROOT
TEMPERATURES = model_parameters.TEMPERATURES
REFERENCE = linearity.REFERENCE
OFFSET_STEPS = 16


def model_differences(model, parameters, r_switch, vdd, offset=None, mismatch=(0.0, 0.0, 0.0), slope=None):
    """D1 - D2 in codes from the model at each temperature."""
    points = {}
    for temperature in TEMPERATURES:
        run = dict(parameters, vdd=vdd, temp=temperature, r_switch=r_switch[temperature],
                   ref_mismatch1=mismatch[0], ref_mismatch2=mismatch[1], ref_mismatch3=mismatch[2])
        if offset is not None:
            run["comparator_offset"] = offset
        if slope is not None:
            run["comparator_cm_slope"] = slope
        result = model.measure(run)[0]
        if result["err"]:
            raise MeasureError(f"the model set ERR at {temperature} C")
        points[temperature] = result["diff"] / 2
    return points


def ideal_differences(parameters, mismatch=(0.0, 0.0, 0.0)):
    """D1 - D2 of an ideal converter for the model's resistor laws at each temperature."""
    ideals = {}
    for temperature in TEMPERATURES:
        rise = temperature - 50.0
        sensor = parameters["r_sensor_50"] * (1 + parameters["sensor_tc1"] * rise)
        reference = parameters["r_ref_50"] * (1 + parameters["ref_tc1"] * rise + parameters["ref_tc2"] * rise ** 2)
        ideals[temperature] = conversion.ideal_difference(sensor, *(reference * (1 + m) for m in mismatch))
    return ideals


def corrected(differences, ideals):
    points = {t: {"d_diff": differences[t], "ideal_diff": ideals[t]} for t in TEMPERATURES}
    return linearity.corrected_errors(points)


def corrected_worst(differences, ideals):
    return max(abs(error) for error in corrected(differences, ideals).values())


def agreement(model_points, transistor_points):
    """Largest difference of D1 - D2 between model and transistors over the temperatures, in codes."""
    if set(model_points) != set(transistor_points):
        raise MeasureError("the model and the transistors were not run at the same temperatures")
    return max(abs(model_points[t] - transistor_points[t]) for t in model_points)


def environment():
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    return (os.environ["SIGNOFF_DIR"], header, netlist, float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]))


def parts_linearity(model, parameters, r_switch, vdd, offsets, draws, slopes):
    """Worst linearity over parts and offsets, against each part's own resistors and against the nominal laws,
    and each part's corrected error at each temperature averaged over the offsets.

    Each part is three reference draws, and it takes the common-mode slope of one comparator in turn. The offsets
    spread across one code, so their average leaves the part's error without the phase of its quantization.
    """
    nominal_ideal = ideal_differences(parameters)
    parts = draws[: 3 * (len(draws) // 3)].reshape(-1, 3)
    worst_part, worst_reading, averages = 0.0, 0.0, []
    for index, mismatch in enumerate(parts):
        own_ideal = ideal_differences(parameters, mismatch)
        slope = slopes[index % len(slopes)]
        errors = []
        for offset in offsets:
            points = model_differences(model, parameters, r_switch, vdd, offset, mismatch, slope)
            worst_part = max(worst_part, corrected_worst(points, own_ideal))
            worst_reading = max(worst_reading, corrected_worst(points, nominal_ideal))
            errors.append([corrected(points, own_ideal)[t] for t in TEMPERATURES])
        averages.append(np.mean(errors, axis=0))
    return len(parts), worst_part, worst_reading, np.array(averages)


def main():
    folder, header, netlist, vdd, temperature = environment()

    # parameters
    parameters, r_switch, residual, _, _ = model_parameters.block_parameters(folder, header, netlist, temperature)
    model = simulate.Model(os.path.join(folder, "model"))
    spacing = noise.sample_spacing(model, dict(parameters, vdd=vdd, r_switch=r_switch[REFERENCE]), REFERENCE)
    comparator = noise.comparator_noise(os.path.join(folder, "noise"), header, netlist, vdd, temperature, spacing)
    parameters["comparator_noise"] = comparator["rms"]
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for t in TEMPERATURES:
        print(f"r_switch_{t}c = {r_switch[t]:.4f}")
    print(f"reference_fit_residual = {residual:.3g}")
    draws = model_parameters.reference_draws(folder, header, netlist, temperature)
    print(f"reference_mismatch_sigma = {np.std(draws, ddof=1):.4g}")
    comparators = model_parameters.comparator_parts(folder, header, netlist, temperature,
                                                    parameters["comparator_cm"])
    for part in comparators:
        print(f"part_offset_mv = {part['comparator_offset'] * 1e3:.4f}")
        print(f"part_cm_slope_uv_per_mv = {part['comparator_cm_slope'] * 1e3:.4f}")
    slopes = [part["comparator_cm_slope"] for part in comparators]
    print(f"part_cm_slope_sigma_uv_per_mv = {np.std(slopes, ddof=1) * 1e3:.4f}")

    # model and transistors, noise off because the transient is noiseless
    parameters["comparator_noise"] = 0.0
    modelled = model_differences(model, parameters, r_switch, vdd)
    with open(os.path.join(ROOT, "benches", "conversion.sp")) as handle:
        body = handle.read()
    transistors = {}
    for t in TEMPERATURES:
        transistors[t] = linearity.run_temperature(folder, header, netlist, body, t)["d_diff"]
        print(f"d_diff_model_{t}c = {modelled[t]}")
        print(f"d_diff_transistors_{t}c = {transistors[t]}")
    print(f"agreement_lsb = {agreement(modelled, transistors):.4f}")

    # linearity records of the model
    nominal_ideal = ideal_differences(parameters)
    print(f"linearity_nominal_lsb = {corrected_worst(modelled, nominal_ideal):.4f}")
    code = vdd / 4096
    offsets = [parameters["comparator_offset"] + code * step / OFFSET_STEPS for step in range(OFFSET_STEPS)]
    worst_offset = max(corrected_worst(model_differences(model, parameters, r_switch, vdd, offset), nominal_ideal)
                       for offset in offsets)
    print(f"linearity_offsets_worst_lsb = {worst_offset:.4f}")

    count, worst_flat, reading_flat, flat = parts_linearity(model, parameters, r_switch, vdd, offsets, draws,
                                                            [parameters["comparator_cm_slope"]])
    _, worst_part, worst_reading, sloped = parts_linearity(model, parameters, r_switch, vdd, offsets, draws, slopes)
    print(f"parts = {count}")
    print(f"linearity_parts_nominal_comparator_lsb = {worst_flat:.4f}")
    print(f"reading_parts_nominal_comparator_lsb = {reading_flat:.4f}")
    print(f"linearity_parts_worst_lsb = {worst_part:.4f}")
    print(f"reading_parts_worst_lsb = {worst_reading:.4f}")
    # what the comparators' common-mode slopes add to each part's error after the 50 C correction
    print(f"common_mode_error_lsb = {np.max(np.abs(sloped - flat)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, simulate.ModelError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
