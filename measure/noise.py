"""Noise bench: an estimate of the rms noise of D1 - D2 without oversampling, at the corner.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate. The comparator is frozen at the point of its integration where the decision is made and its input noise
comes from .noise there, over the integration window. The kT/C of its integration and latch nodes when their reset
opens, and the latch's own noise while it regenerates, are referred to the input through charge kicks on those
nodes in the transient of one integration. The sampled noise comes from .noise of the sampling network while it
tracks the bridge. The model of the whole interface, with every parameter taken from the corner's block runs, then
adds both to its conversions.
"""
import math
import os
import re
import string
import sys

import numpy as np

from measure import deck, model_parameters
from measure.waveform import MeasureError, crossing, crossings, read_wrdata
from model import simulate

DECKS = os.path.join(deck.ROOT, "benches", "noise")
BOLTZMANN = 1.380649e-23
CODES = 4096

# the latch nodes have begun to fall once they are this far below their peak
LATCH_DROOP = 0.05
# the integration window opens as the integration nodes fall through VDD less this
WINDOW_START = 0.01
# band of the integration where the input noise and gain are read as white and integrating
WHITE_BAND = (1e8, 1e9)
# a reference within this factor of 4kTR is taken as noisy
RESISTOR_TOLERANCE = 2.0
# input of the integration run, and the kicks that are compared with it at that latch difference
SIGNAL = 1e-3
KICK_CHARGE = 20e-18
KICK_WIDTH = 2e-12
LATCH_OBSERVED = 20e-3
# the cross-coupled devices' thermal noise, 4kT gm times this factor, integrates over the regeneration to this
# factor times kT/C on each latch node
LATCH_NOISE_FACTOR = 1.0
# model runs: inputs over one code of D1 - D2, measurements at each, from fixed seeds
INPUTS = 16
MEASUREMENTS = 128
SEED = 1

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RECORDED = ("v(go)", "v(xcmp.intp)", "v(xcmp.intn)", "v(xcmp.latp)", "v(xcmp.latn)")


def thermal(temperature):
    return BOLTZMANN * (temperature + 273.15)


def figure(name, value, note):
    print(f"{name} = {value:.6g}  (estimate: {note})")


def compose_deck(template, header, netlist, temperature=None, values=None):
    """Deck from a template in benches/noise, its placeholders filled, with the sign-off header and netlist."""
    body = string.Template(template).substitute(values or {})
    return deck.compose(body, header, netlist, temperature)


def run_deck(folder, name, header, netlist, temperature=None, values=None, run_name=None):
    """Run benches/noise/NAME.sp in a folder of its own (run_name, by default NAME) and return the folder and log."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = compose_deck(handle.read(), header, netlist, temperature, values)
    run_folder = os.path.join(folder, run_name or name)
    return run_folder, deck.run(run_folder, text, run_name or name)


def read_printed(text, names):
    """Values that ngspice's print wrote as 'name = value', looked up without regard to case."""
    values = {}
    for line in text.splitlines():
        found = PRINTED.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"ngspice printed no value for {', '.join(missing)}")
    result = {name: values[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in result.values()):
        raise MeasureError("ngspice printed a value that is not finite")
    return result


def read_spectrum(path, columns):
    return read_wrdata(path, columns, scale="frequency", rising=True)


def band_variance(frequency, density, window=None, spacing=None, points=20000):
    """Variance of a noise of one-sided density (V/sqrt(Hz)) as one sample of D1 - D2 sees it.

    A window integrates the noise over that many seconds and is normalised to unit gain at dc, so white noise
    gives density^2 / (2 window). A spacing weights each frequency by the difference of two samples that far
    apart, halved (1 - cos 2 pi f spacing), which cancels what is slow and leaves white noise as it is. The
    density is interpolated in log-log between the points of the sweep, and above the sweep it is taken to fall
    as 1/f^2 without a window, or to stay flat under one.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.shape != power.shape or np.any(power <= 0):
        raise MeasureError("a noise spectrum needs two or more frequencies with positive density")
    edges = np.geomspace(frequency[0], frequency[-1], points + 1)
    middle = np.sqrt(edges[:-1] * edges[1:])
    level = np.exp(np.interp(np.log(middle), np.log(frequency), np.log(power)))
    width = np.diff(edges)
    if spacing:
        phase = 2 * math.pi * spacing
        width = width - (np.sin(phase * edges[1:]) - np.sin(phase * edges[:-1])) / phase
    if window:
        level = level * np.sinc(middle * window) ** 2
        tail = power[-1] / (2 * math.pi ** 2 * window ** 2 * frequency[-1])
    else:
        tail = power[-1] * frequency[-1]
    return float(np.sum(level * width) + tail)


def band_median(frequency, values, band=WHITE_BAND):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the sweep has fewer than two points in {band[0]:.3g} to {band[1]:.3g} Hz")
    return float(np.median(values[inside]))


def logical_lines(netlist):
    """Lines of a netlist with continuations joined and comments left out."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(netlist, name):
    """Ports and device lines of one subcircuit."""
    ports, lines, inside = None, [], False
    for line in logical_lines(netlist):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = line.split()[2:], True
        elif inside and words[0] == ".ends":
            return ports, lines
        elif inside:
            lines.append(line)
    raise MeasureError(f"the netlist has no complete subcircuit {name}")


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def pair_devices(netlist):
    """Input devices of the comparator by side, as ngspice names them inside instance xcmp."""
    sides = {"inp": [], "inn": []}
    for line in subcircuit(netlist, "comparator")[1]:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() == "sky130_fd_pr__nfet_01v8_lvt":
            gate = words[2].lower()
            if gate in sides:
                sides[gate].append(f"m.xcmp.{words[0].lower()}.msky130_fd_pr__nfet_01v8_lvt")
    if not sides["inp"] or len(sides["inp"]) != len(sides["inn"]):
        raise MeasureError("the comparator has no matched lvt input pair on INP and INN")
    return sides


def hold_point(data, vdd):
    """Where the comparator decides, from a transient of one integration at SIGNAL.

    The decision point is where the latch nodes have fallen LATCH_DROOP below their peak after GO rises, so the
    latch NMOS carry the integration current on. The window runs from the integration nodes' fall through VDD
    less WINDOW_START to that point.
    """
    time = data["time"]
    go_rise = crossing(time, data["v(go)"], vdd / 2, "rise", name="GO")
    integration = (data["v(xcmp.intp)"] + data["v(xcmp.intn)"]) / 2
    latch = (data["v(xcmp.latp)"] + data["v(xcmp.latn)"]) / 2
    after = np.nonzero(time > go_rise)[0]
    if after.size < 3:
        raise MeasureError("the record ends at the GO edge")
    peak = after[np.argmax(latch[after])]
    level = latch[peak] - LATCH_DROOP
    decision = crossing(time, latch, level, "fall", after=time[peak], name="latch common mode")
    starts = crossings(time, integration, vdd - WINDOW_START, "fall")
    starts = starts[(starts > go_rise) & (starts < decision)]
    if starts.size == 0:
        raise MeasureError("the integration nodes never fall from VDD before the decision point")
    window = decision - float(starts[-1])
    integration_level = float(np.interp(decision, time, integration))
    if not 10e-12 < window < 2e-9 or not 0 < integration_level < vdd - WINDOW_START:
        raise MeasureError(f"no integration: a {window * 1e12:.3g} ps window down to {integration_level:.3g} V")
    gain = abs(float(np.interp(decision, time, data["v(xcmp.intp)"] - data["v(xcmp.intn)"]))) / SIGNAL
    return {"decision": decision, "start": float(starts[-1]), "window": window, "go_rise": go_rise,
            "integration_level": integration_level, "latch_level": float(np.interp(decision, time, latch)),
            "gain": gain}


def integration_run(folder, header, netlist, name, vdiff, node="int", at=0.0, charge=0.0):
    """Record of one integration at vdiff, with charge put on node p and taken from node n at a time."""
    values = {"vdiff": f"{vdiff:.6g}", "node_p": f"{node}p", "node_n": f"{node}n", "at": f"{at:.6g}",
              "width": f"{KICK_WIDTH / 2:.6g}", "current": f"{charge / KICK_WIDTH:.6g}"}
    run_folder, _ = run_deck(folder, "comparator_integration", header, netlist, values=values, run_name=name)
    return read_wrdata(os.path.join(run_folder, "integration.dat"), RECORDED)


def difference(data, node, time):
    return np.interp(time, data["time"], data[f"v(xcmp.{node}p)"] - data[f"v(xcmp.{node}n)"])


def kick_referral(signal, base, kicked, node, at):
    """Input that a kick on a pair of nodes stands for, per volt of the difference that it puts there, and the
    capacitance of one node.

    The kick and the input are compared by the latch difference that each adds to the run at no input, at the
    moment when the input's has grown to LATCH_OBSERVED. The kick's own difference is read just after it.
    """
    time = signal["time"]
    grown = difference(signal, "lat", time) - difference(base, "lat", time)
    late = np.nonzero((time > at) & (np.abs(grown) >= LATCH_OBSERVED))[0]
    if late.size == 0:
        raise MeasureError(f"the latch difference of the {SIGNAL * 1e3:g} mV run never reaches "
                           f"{LATCH_OBSERVED * 1e3:g} mV after the kick at {at * 1e12:.1f} ps")
    observed = time[late[0]]
    response = difference(kicked, "lat", observed) - difference(base, "lat", observed)
    after = at + 1.5 * KICK_WIDTH
    step = difference(kicked, node, after) - difference(base, node, after)
    if not step > 0 or not abs(response) > 0:
        raise MeasureError(f"a kick on the {node} nodes at {at * 1e12:.1f} ps moves nothing")
    equivalent = SIGNAL * response / float(grown[late[0]])
    return {"referral": abs(equivalent) / step, "capacitance": 2 * KICK_CHARGE / step}


def reset_and_regeneration(folder, header, netlist, signal, point, temperature):
    """Input-referred rms of the kT/C that the integration and latch nodes keep when their reset opens, and of
    the latch's own noise while it regenerates, each with the referral and capacitance behind it."""
    base = integration_run(folder, header, netlist, "integration_base", 0.0)
    kicks = {"reset_int": ("int", point["start"]), "reset_latch": ("lat", point["start"]),
             "regeneration": ("lat", point["decision"])}
    kt = thermal(temperature)
    figures = {}
    for name, (node, at) in kicks.items():
        kicked = integration_run(folder, header, netlist, f"integration_{name}", 0.0, node, at, KICK_CHARGE)
        found = kick_referral(signal, base, kicked, node, at)
        factor = LATCH_NOISE_FACTOR if name == "regeneration" else 1.0
        figures[name] = dict(found, rms=found["referral"] * math.sqrt(2 * factor * kt / found["capacitance"]))
    return figures


def comparator_noise(folder, header, netlist, vdd, temperature, spacing):
    """Input-referred rms noise of one comparator decision (V), with the operating point behind it.

    .noise runs on the comparator held at its decision point, and the input noise is integrated over the
    measured window (noise bandwidth 1/(2 window) for white noise); spacing is the time between the two samples
    that D1 - D2 subtracts. The reset and regeneration terms are added to that, so all of this is an estimate.
    """
    signal = integration_run(folder, header, netlist, "integration", SIGNAL)
    point = hold_point(signal, vdd)
    devices = pair_devices(netlist)
    values = {"integration_level": f"{point['integration_level']:.6g}", "latch_level": f"{point['latch_level']:.6g}",
              "pair_probes": " ".join(pair_probes(devices))}
    run_folder, log = run_deck(folder, "comparator_hold", header, netlist, values=values)
    held = held_comparator(run_folder, log, devices, point["window"], temperature, spacing)
    kicked = reset_and_regeneration(folder, header, netlist, signal, point, temperature)
    total = math.sqrt(held["rms"] ** 2 + sum(term["rms"] ** 2 for term in kicked.values()))
    figures = dict(point, **held, **kicked)
    figures.update(held_rms=held["rms"], rms=total)
    return figures


def pair_probes(devices):
    return [f"@{device}[{quantity}]" for side in ("inp", "inn") for device in devices[side]
            for quantity in ("gm", "id")]


def held_comparator(run_folder, log, devices, window, temperature, spacing):
    """Figures of the held comparator from its log and its noise and gain tables in run_folder."""
    names = devices["inp"] + devices["inn"]
    holds = ["i(vhold_intp)", "i(vhold_intn)", "i(vhold_latp)", "i(vhold_latn)"]
    shares = [f"inoise_total.{device}" for device in names]
    printed = read_printed(log, holds + pair_probes(devices) + ["inoise_total"] + shares)
    gm = sum(printed[f"@{device}[gm]"] for device in names)
    drain = sum(printed[f"@{device}[id]"] for device in names)
    # the hold sources feed the pair, directly and through the latch nmos
    current = -sum(printed[name] for name in holds) / 2
    if gm <= 0 or drain <= 0 or current <= 0:
        raise MeasureError(f"the input pair is off at the decision point (gm {gm:.3g} S, {current:.3g} A a side)")
    share = sum(printed[name] ** 2 for name in shares) / printed["inoise_total"] ** 2

    spectrum = read_spectrum(os.path.join(run_folder, "comparator_noise.dat"),
                             ("inoise_spectrum", "onoise_spectrum"))
    variance = band_variance(spectrum["frequency"], spectrum["inoise_spectrum"], window=window, spacing=spacing)
    density = band_median(spectrum["frequency"], spectrum["inoise_spectrum"])

    # .noise must refer its output to the same differential input that the ac gain is taken from
    gain = read_spectrum(os.path.join(run_folder, "comparator_gain.dat"), ("gain_real", "gain_imag"))
    response = gain["gain_real"] + 1j * gain["gain_imag"]
    if np.any(response == 0):
        raise MeasureError("the integration nodes have no gain from the input")
    magnitude = np.exp(np.interp(np.log(spectrum["frequency"]), np.log(gain["frequency"]), np.log(np.abs(response))))
    referred = band_median(spectrum["frequency"], spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"] / magnitude)
    if not 0.99 < referred < 1.01:
        raise MeasureError(f".noise refers its output through {referred:.4g} times the ac gain, not through it")

    # an integrating node has gain gm / (j w C) whatever its leak, so C / gm is the imaginary part of 1 / gain
    inverse = 1 / response
    if np.any(inverse.imag == 0):
        raise MeasureError("the integration nodes do not integrate: the gain has no imaginary part")
    gm_over_c = band_median(gain["frequency"], 2 * math.pi * gain["frequency"] / np.abs(inverse.imag))
    gm_over_id = gm / drain
    # the pair's share of the input density over 8kT / gm, which a noise factor of one would give
    excess = share * density ** 2 * gm_over_id * current / (8 * thermal(temperature))
    return {"rms": math.sqrt(variance), "density": density, "gm_over_id": gm_over_id, "current": current,
            "capacitance": gm_over_id * current / gm_over_c, "pair_share": share, "excess": excess}


def dac_branches(netlist):
    """Units on each top plate of the DAC, grouped by the node on their far side, and the unit's size.

    A schematic segment is one device of m units; a drawn array, extracted, is one device a unit. Both give
    {"TOPP": [(node, units), ...], "TOPN": [...]} in the order of the netlist. The extracted array's parasitic
    capacitors are left out, since they hold no more than a few percent of a top plate's capacitance.
    """
    branches = {"TOPP": {}, "TOPN": {}}
    sizes = {}
    for line in subcircuit(netlist, "cdac")[1]:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "xX" or words[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
            continue
        ends = [word.upper() for word in words[1:3]]
        top = next((end for end in ends if end in branches), None)
        if top is None:
            continue
        other = words[1] if ends[1] == top else words[2]
        options = parameters(words[4:])
        try:
            units = int(options.get("m", "1"))
            size = (float(options["w"]), float(options["l"]))
        except (KeyError, ValueError):
            raise MeasureError(f"the DAC unit '{line}' has no readable w, l and m") from None
        sizes.setdefault(size, (options["w"], options["l"]))
        branches[top][other] = branches[top].get(other, 0) + units
    if not branches["TOPP"] or not branches["TOPN"] or len(sizes) != 1:
        raise MeasureError("the DAC has no array of equal units on TOPP and TOPN")
    return {top: list(found.items()) for top, found in branches.items()}, next(iter(sizes.values()))


def held_voltage(top, branches, ports):
    """Expression for the top plate less the capacitance-weighted far sides, the voltage of the held charge."""
    total = sum(units for _, units in branches)
    terms = []
    for node, units in branches:
        if node.upper() == "VSS":
            continue
        name = node.upper() if node.upper() in ports else f"xdac.{node}"
        terms.append(f"{units}*v({name})")
    return f"v({top})-({'+'.join(terms)})/{total}"


def ktc_noise(folder, header, netlist, temperature, spacing):
    """Sampled rms noise of one DAC side (V), against kT/C, and the references' noise against 4kTR.

    .noise runs on the bridge, test mux, sampler, DAC and comparator tracking the bridge, and the difference of
    the two sides' held voltages is integrated over frequency. A reference that makes no noise fails the bench.
    """
    branches, (width, length) = dac_branches(netlist)
    ports = {word.upper() for word in subcircuit(netlist, "cdac")[0]}
    values = {"unit_width": width, "unit_length": length, "units": sum(count for _, count in branches["TOPP"]),
              "held_p": held_voltage("TOPP", branches["TOPP"], ports),
              "held_n": held_voltage("TOPN", branches["TOPN"], ports),
              "reference_current": f"{model_parameters.REFERENCE_CURRENT:g}"}
    run_folder, log = run_deck(folder, "sampling", header, netlist, values=values)
    return tracking_network(run_folder, log, temperature, spacing)


def tracking_network(run_folder, log, temperature, spacing, current=model_parameters.REFERENCE_CURRENT):
    """Figures of the tracking network from its log and its noise tables in run_folder."""
    printed = read_printed(log, ["v(rref_top)", "units_f"])
    # the sides are independent, so each has half the variance of their difference
    spectrum = read_spectrum(os.path.join(run_folder, "held.dat"), ("onoise_spectrum",))
    variance = band_variance(spectrum["frequency"], spectrum["onoise_spectrum"], spacing=spacing) / 2
    capacitance = printed["units_f"]
    kt = thermal(temperature)
    if capacitance <= 0:
        raise MeasureError(f"the DAC units measure {capacitance:.3g} F")

    reference = printed["v(rref_top)"] / current
    densities = {}
    for name in ("rref", "bridge_vn"):
        spectrum = read_spectrum(os.path.join(run_folder, f"{name}.dat"), ("onoise_spectrum",))
        densities[name] = float(np.median(spectrum["onoise_spectrum"]))
    # vn sits between two references, each with a switch of a few ohms at its far end
    ratios = {"rref": densities["rref"] / math.sqrt(4 * kt * reference),
              "bridge_vn": densities["bridge_vn"] / math.sqrt(4 * kt * reference / 2)}
    for name, ratio in ratios.items():
        if not 1 / RESISTOR_TOLERANCE < ratio < RESISTOR_TOLERANCE:
            raise MeasureError(f"the poly references are not making thermal noise: {name} density is {ratio:.3g} "
                               f"times 4kTR")
    return {"rms": math.sqrt(variance), "capacitance": capacitance, "ktc": math.sqrt(kt / capacitance),
            "reference": reference, "rref_ratio": ratios["rref"], "bridge_ratio": ratios["bridge_vn"]}


def code_difference(log, vdd):
    printed = read_printed(log, ["v(sns1)", "v(vn1)", "v(sns2)", "v(vn2)"])
    first = printed["v(sns1)"] - printed["v(vn1)"]
    second = printed["v(sns2)"] - printed["v(vn2)"]
    return CODES * (first - second) / vdd


def code_slope(folder, header, netlist, vdd, temperature, step=1.0):
    """Slope of D1 - D2 in codes per C, from the bridge alone step apart about the corner temperature."""
    codes = []
    for offset in (-step / 2, step / 2):
        _, log = run_deck(os.path.join(folder, f"at_{offset:+.1f}c"), "bridge_slope", header, netlist,
                          temperature=temperature + offset)
        codes.append(code_difference(log, vdd))
    slope = (codes[1] - codes[0]) / step
    if slope <= 0:
        raise MeasureError(f"D1 - D2 of the bridge falls with temperature ({slope:.3g} codes per C)")
    return slope


def spread(temperature, slope, inputs):
    """Temperatures that move D1 - D2 evenly over one code about the corner's, so quantization is averaged."""
    return [temperature + (index + 0.5 - inputs / 2) / (inputs * slope) for index in range(inputs)]


def differences(results):
    """D1 - D2 of each measurement in codes, from DIFF in half codes."""
    if not results or any(result["err"] for result in results):
        raise MeasureError("the model ended a conversion by its watchdog, or measured nothing")
    return np.array([result["diff"] / 2 for result in results], dtype=float)


def combine(measure, parameters, temperature, slope, comparator, ktc, inputs=INPUTS, count=MEASUREMENTS):
    """rms of D1 - D2 in LSB from the model, in total and from each source alone.

    measure(parameters, count) runs the model. The ideal D1 - D2 is a ramp of the given slope through the mean of
    the noise-free codes over the spread of inputs. Quantization is the rms of the noise-free codes about that
    ramp, each noise alone the rms about it with only that noise on, and the total the rms with both.
    """
    temperatures = spread(temperature, slope, inputs)
    quiet = np.array([differences(measure(dict(parameters, temp=value), 1))[0] for value in temperatures])
    ramp = slope * (np.array(temperatures) - temperature)
    ideal = ramp + quiet.mean() - ramp.mean()

    sources = {"comparator": {"comparator_noise": comparator}, "ktc": {"ktc_noise": ktc},
               "total": {"comparator_noise": comparator, "ktc_noise": ktc}}
    figures = {"quantization": float(np.sqrt(np.mean((quiet - ideal) ** 2)))}
    for name, noise in sources.items():
        errors = []
        for index, value in enumerate(temperatures):
            codes = differences(measure(dict(parameters, temp=value, seed=SEED + index, **noise), count))
            if codes.size != count:
                raise MeasureError(f"the model gave {codes.size} measurements for {count}")
            errors.append(codes - ideal[index])
        figures[name] = float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))
    return figures


def environment():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def corner_parameters(folder, header, netlist, vdd, temperature):
    """Every parameter of the model from the corner's block runs, as the model bench takes them."""
    found, r_switch, _, _, _ = model_parameters.block_parameters(os.path.join(folder, "blocks"), header, netlist,
                                                                 temperature)
    return dict(found, vdd=vdd, r_switch=model_parameters.switch_at(r_switch, temperature))


def sample_spacing(model, parameters, temperature):
    """Time between the two samplings of one measurement (s), from a noise-free run of the model."""
    result = model.measure(dict(parameters, temp=temperature), 1)[0]
    return result["t_spacing_us"] * 1e-6


def main():
    folder, header, netlist, vdd, temperature = environment()

    parameters = corner_parameters(folder, header, netlist, vdd, temperature)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    model = simulate.Model(os.path.join(folder, "model"))
    spacing = sample_spacing(model, parameters, temperature)
    figure("sample_spacing_us", spacing * 1e6, "model, top plates opening for D1 and for D2")

    comparator = comparator_noise(folder, header, netlist, vdd, temperature, spacing)
    note = "frozen .noise at the decision point"
    figure("comparator_held_uv", comparator["held_rms"] * 1e6, f"{note}, input-referred over the integration window")
    figure("comparator_density_nv", comparator["density"] * 1e9, f"{note}, input-referred, 0.1 to 1 GHz")
    figure("comparator_window_ps", comparator["window"] * 1e12, "transient of one integration")
    figure("comparator_hold_v", comparator["integration_level"], "integration nodes at the decision point")
    figure("pair_gm_over_id", comparator["gm_over_id"], note)
    figure("pair_current_ua", comparator["current"] * 1e6, f"{note}, one side")
    figure("integration_cap_ff", comparator["capacitance"] * 1e15, f"{note}, from gm and the integrating gain")
    figure("pair_noise_share", comparator["pair_share"], f"{note}, 0.1 to 1 GHz")
    figure("pair_excess_noise", comparator["excess"], f"{note}, pair density over 8kT/gm")
    note = "charge kick in the transient of one integration"
    figure("reset_int_uv", comparator["reset_int"]["rms"] * 1e6, f"{note}, kT/C of the integration nodes")
    figure("reset_int_cap_ff", comparator["reset_int"]["capacitance"] * 1e15, f"{note}, one integration node")
    figure("reset_latch_uv", comparator["reset_latch"]["rms"] * 1e6, f"{note}, kT/C of the latch nodes")
    figure("regeneration_uv", comparator["regeneration"]["rms"] * 1e6,
           f"{note}, {LATCH_NOISE_FACTOR:g} kT/C on each latch node at the decision point")
    figure("latch_cap_ff", comparator["regeneration"]["capacitance"] * 1e15, f"{note}, one latch node")
    figure("comparator_uv", comparator["rms"] * 1e6, "held .noise, resets and regeneration together")

    sampled = ktc_noise(folder, header, netlist, temperature, spacing)
    note = ".noise of the tracking network"
    figure("ktc_uv", sampled["rms"] * 1e6, f"{note}, one side, over frequency")
    figure("ktc_ideal_uv", sampled["ktc"] * 1e6, "kT/C of one side's DAC units")
    figure("ktc_ratio", sampled["rms"] / sampled["ktc"], f"{note} over kT/C")
    figure("rref_noise_ratio", sampled["rref_ratio"], "replica reference density over 4kTR")
    figure("bridge_noise_ratio", sampled["bridge_ratio"], "bridge node VN density over 4kT R_ref/2")

    slope = code_slope(folder, header, netlist, vdd, temperature)
    figure("code_slope", slope, "D1 - D2 of the bridge alone, codes per C")

    parts = combine(model.measure, parameters, temperature, slope, comparator["rms"], sampled["rms"])
    note = f"model, {INPUTS} inputs over one code, {MEASUREMENTS} measurements each"
    figure("quantization_lsb", parts["quantization"], f"{note}, noise-free codes about the ideal")
    figure("comparator_lsb", parts["comparator"], f"{note}, comparator noise alone, with quantization")
    figure("ktc_lsb", parts["ktc"], f"{note}, kT/C alone, with quantization")
    figure("rms_lsb", parts["total"], f"{note}, both noises with quantization")
    figure("rms_mk", parts["total"] / slope * 1e3, f"{note}, at the bridge's slope")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, simulate.ModelError, KeyError, OSError, ValueError) as error:
        sys.exit(f"noise: {error}")
