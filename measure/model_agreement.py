"""Model bench: the model's parameters from block runs at the corner, then the model against the transistors.

The block decks in benches/model/ give the resistor laws (replicas), the series resistance of the two bridge
switches that conduct, the capacitance on each bridge output and of the DAC, the top-plate attenuation and the
comparator's offset, and the noise bench's comparator deck gives its noise. The model (model/rutherm.sv) then runs
at the five temperatures of the linearity row, and so does the whole circuit, through the same deck as the
linearity bench. Transient runs in ngspice are noiseless, so the model is compared with its noise sources off; the
noise bench adds them.

Linearity over comparator offsets spread across one code, and over the kit's mismatch of the references, is too
long a record for transistors, so it comes from the model alone.
"""
import os
import re
import subprocess
import sys

import numpy as np

from measure import conversion, linearity, noise
from measure.deck import inline
from measure.waveform import MeasureError
from model import simulate

ROOT = linearity.ROOT
TEMPERATURES = linearity.TEMPERATURES
REFERENCE = linearity.REFERENCE
MISMATCH_REPLICAS = 48
OFFSET_STEPS = 8
ECHO = re.compile(r"^(\w+) = (\S+)\s*$")


def compose(header, netlist, body, temperature):
    title, _, rest = body.partition("\n")
    return "\n".join([title, header, f".temp {temperature}", f".param corner_temp = {temperature}", netlist,
                      inline(rest, ROOT)])


def run_deck(folder, name, text):
    """Run one deck in a folder of its own and return what ngspice printed."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(run_folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise MeasureError(f"the {name} deck failed; see {run_folder}/run.log")
    return result.stdout


def echoed(text, counts):
    """Values echoed as 'name = number', exactly counts[name] of each, as lists."""
    values = {name: [] for name in counts}
    for line in text.splitlines():
        found = ECHO.match(line.strip())
        if found and found.group(1) in values:
            try:
                values[found.group(1)].append(float(found.group(2)))
            except ValueError:
                raise MeasureError(f"'{line.strip()}' is not a number") from None
    for name, count in counts.items():
        if len(values[name]) != count:
            raise MeasureError(f"{name}: {len(values[name])} values printed, {count} expected")
    return values


def resistor_laws(values):
    """Sensor as r50 (1 + tc1 (T - 50)), reference as r50 (1 + tc1 (T - 50) + tc2 (T - 50)^2), fitted at five points."""
    rise = np.array(TEMPERATURES, dtype=float) - 50.0
    sensor = np.array([values[f"r_sensor_{t}"][0] for t in TEMPERATURES])
    reference = np.array([values[f"r_ref_{t}"][0] for t in TEMPERATURES])
    if np.any(sensor <= 0) or np.any(reference <= 0):
        raise MeasureError("a replica resistance is not positive")
    slope, r_sensor_50 = np.polyfit(rise, sensor, 1)
    curvature, slope_ref, r_ref_50 = np.polyfit(rise, reference, 2)
    law = {"r_sensor_50": r_sensor_50, "sensor_tc1": slope / r_sensor_50,
           "r_ref_50": r_ref_50, "ref_tc1": slope_ref / r_ref_50, "ref_tc2": curvature / r_ref_50}
    fitted = r_ref_50 * (1 + law["ref_tc1"] * rise + law["ref_tc2"] * rise ** 2)
    residual = float(np.max(np.abs(fitted / reference - 1)))
    return law, residual, dict(zip(TEMPERATURES, sensor)), dict(zip(TEMPERATURES, reference))


def block_parameters(folder, header, netlist, vdd, temperature):
    """Model parameters at the corner, and the switch resistance at each temperature."""
    decks = {}
    for name in ("resistors", "switches", "capacitors", "offset"):
        with open(os.path.join(ROOT, "benches", "model", f"{name}.sp")) as handle:
            decks[name] = compose(header, netlist, handle.read(), temperature)

    resistors = echoed(run_deck(folder, "resistors", decks["resistors"]),
                       {f"r_{kind}_{t}": 1 for kind in ("ref", "sensor") for t in TEMPERATURES})
    law, residual, sensor, reference = resistor_laws(resistors)

    switches = echoed(run_deck(folder, "switches", decks["switches"]), {f"switches_ohm_{t}": 2 for t in TEMPERATURES})
    # one switch at each end carries the current of both arms, so each is half the series pair
    r_switch = {t: 0.5 * max(switches[f"switches_ohm_{t}"]) for t in TEMPERATURES}
    if min(r_switch.values()) <= 0:
        raise MeasureError("a bridge switch resistance is not positive")

    capacitors = echoed(run_deck(folder, "capacitors", decks["capacitors"]),
                        {"c_sns_f": 1, "c_vn_f": 1, "c_dac_f": 1, "attenuation": 1})
    c_dac = capacitors["c_dac_f"][0]
    c_output = max(capacitors["c_sns_f"][0], capacitors["c_vn_f"][0])
    attenuation = capacitors["attenuation"][0]
    if not (0 < c_dac < c_output and 0.9 < attenuation <= 1.0):
        raise MeasureError(f"capacitances out of order: C_DAC {c_dac:.4g} F, bridge output {c_output:.4g} F, "
                           f"attenuation {attenuation:.4g}")

    offset = echoed(run_deck(folder, "offset", decks["offset"]), {"comparator_offset_v": 1})
    comparator = noise.comparator_noise(os.path.join(folder, "noise"), header, netlist, vdd, temperature)

    parameters = dict(law, c_dac=c_dac, c_p=c_output - c_dac, attenuation=attenuation,
                      comparator_offset=offset["comparator_offset_v"][0], comparator_noise=comparator["rms"])
    return parameters, r_switch, residual, sensor, reference


def mismatch_deck(header, netlist, temperature, count=MISMATCH_REPLICAS):
    """Replicas of the reference with the kit's mismatch switched on, each its own draw."""
    switched = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if switched == header:
        raise MeasureError("the header has no MC_MM_SWITCH line to switch the kit's mismatch on")
    lines = ["Rutherm model parameters: mismatch of the reference", switched, f".temp {temperature}", netlist]
    for index in range(count):
        lines += [f"i{index} 0 r{index} 50u", f"x{index} r{index} 0 0 rutherm_rref"]
    lines += [".control", "op"]
    lines += [f"let r = v(r{index})/50u\necho replica_ohm = $&r" for index in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def reference_draws(folder, header, netlist, temperature):
    text = run_deck(folder, "mismatch", mismatch_deck(header, netlist, temperature))
    draws = np.array(echoed(text, {"replica_ohm": MISMATCH_REPLICAS})["replica_ohm"])
    relative = draws / np.mean(draws) - 1
    if not np.std(relative) > 0:
        raise MeasureError("the replicas show no mismatch")
    return relative


def model_differences(model, parameters, r_switch, vdd, offset=None, mismatch=(0.0, 0.0, 0.0)):
    """D1 - D2 in codes from the model at each temperature."""
    points = {}
    for temperature in TEMPERATURES:
        run = dict(parameters, vdd=vdd, temp=temperature, r_switch=r_switch[temperature],
                   ref_mismatch1=mismatch[0], ref_mismatch2=mismatch[1], ref_mismatch3=mismatch[2])
        if offset is not None:
            run["comparator_offset"] = offset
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


def corrected_worst(differences, ideals):
    points = {t: {"d_diff": differences[t], "ideal_diff": ideals[t]} for t in TEMPERATURES}
    return max(abs(error) for error in linearity.corrected_errors(points).values())


def agreement(model_points, transistor_points):
    """Largest difference of D1 - D2 between model and transistors over the temperatures, in codes."""
    if set(model_points) != set(transistor_points):
        raise MeasureError("the model and the transistors were not run at the same temperatures")
    return max(abs(model_points[t] - transistor_points[t]) for t in model_points)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()

    # parameters
    parameters, r_switch, residual, sensor, reference = block_parameters(folder, header, netlist, vdd, temperature)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for t in TEMPERATURES:
        print(f"r_switch_{t}c = {r_switch[t]:.4f}")
    print(f"reference_fit_residual = {residual:.3g}")
    draws = reference_draws(folder, header, netlist, temperature)
    print(f"reference_mismatch_sigma = {np.std(draws, ddof=1):.4g}")

    # model and transistors, noise off because the transient is noiseless
    parameters["comparator_noise"] = 0.0
    model = simulate.Model(os.path.join(folder, "model"))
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

    parts = draws[: 3 * (len(draws) // 3)].reshape(-1, 3)
    worst_part, worst_reading = 0.0, 0.0
    for mismatch in parts:
        own_ideal = ideal_differences(parameters, mismatch)
        for offset in offsets:
            points = model_differences(model, parameters, r_switch, vdd, offset, mismatch)
            worst_part = max(worst_part, corrected_worst(points, own_ideal))
            worst_reading = max(worst_reading, corrected_worst(points, nominal_ideal))
    print(f"parts = {len(parts)}")
    print(f"linearity_parts_worst_lsb = {worst_part:.4f}")
    print(f"reading_parts_worst_lsb = {worst_reading:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, simulate.ModelError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
