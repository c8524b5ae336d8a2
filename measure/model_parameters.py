"""Parameters of the model at a corner, from block runs of the cells (the decks in benches/model/)."""
import os
import re

import numpy as np

from measure import deck
from measure.waveform import MeasureError

TEMPERATURES = (0, 25, 50, 75, 100)
DECKS = os.path.join(deck.ROOT, "benches", "model")
ECHO = re.compile(r"^(\w+) = (\S+)\s*$")
REFERENCE_CURRENT = 50e-6
MISMATCH_REPLICAS = 48
COMPARATOR_PARTS = 8
# a servo that ends beyond this share of its reach has not closed on the trip point
REACH_USED = 0.8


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
        if not all(np.isfinite(values[name])):
            raise MeasureError(f"{name}: a value is not finite")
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


def switch_at(r_switch, temperature):
    """Switch resistance at a temperature, interpolated between those of the block run."""
    if not TEMPERATURES[0] <= temperature <= TEMPERATURES[-1]:
        raise MeasureError(f"{temperature} C lies outside the switches' run, {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")
    return float(np.interp(temperature, TEMPERATURES, [r_switch[t] for t in TEMPERATURES]))


def trip_points(values):
    """Offset at the middle common mode and its slope with common mode, from the offset deck's three windows.

    The model adds its offset to the comparator's input, so the offset is the negative of the trip point.
    """
    trip, cm, servo = (np.array(values[name]) for name in ("trip_v", "cm_v", "servo_v"))
    first, following = values["servo_reach_v"]
    moved = [abs(servo[0]), abs(servo[1] - servo[0]), abs(servo[2] - servo[1])]
    if moved[0] > REACH_USED * first or max(moved[1:]) > REACH_USED * following:
        raise MeasureError(f"the offset servo did not close on the trip point (moved {', '.join(f'{v:.3g}' for v in moved)} V)")
    if not cm[2] < cm[0] < cm[1]:
        raise MeasureError(f"the common modes of the offset deck are out of order: {cm[0]:.4g}, {cm[1]:.4g}, {cm[2]:.4g} V")
    slope = (trip[1] - trip[2]) / (cm[1] - cm[2])
    return {"comparator_offset": -float(trip[0]), "comparator_cm": float(cm[0]), "comparator_cm_slope": -float(slope)}


def run_deck(folder, name, header, netlist, temperature):
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = deck.compose(handle.read(), header, netlist, temperature)
    return deck.run(os.path.join(folder, name), text, name)


def block_parameters(folder, header, netlist, temperature):
    """Model parameters at the corner, the switch resistance at each temperature, the law's residual, and the
    replicas' resistances at each temperature."""
    resistors = echoed(run_deck(folder, "resistors", header, netlist, temperature),
                       {f"r_{kind}_{t}": 1 for kind in ("ref", "sensor") for t in TEMPERATURES})
    law, residual, sensor, reference = resistor_laws(resistors)

    switches = echoed(run_deck(folder, "switches", header, netlist, temperature),
                      {f"switches_ohm_{t}": 2 for t in TEMPERATURES})
    # one switch at each end carries the current of both arms, so each is half the series pair
    r_switch = {t: 0.5 * max(switches[f"switches_ohm_{t}"]) for t in TEMPERATURES}
    if min(r_switch.values()) <= 0:
        raise MeasureError("a bridge switch resistance is not positive")

    capacitors = echoed(run_deck(folder, "capacitors", header, netlist, temperature),
                        {"c_sns_f": 1, "c_vn_f": 1, "c_dac_f": 1, "attenuation": 1})
    c_dac = capacitors["c_dac_f"][0]
    c_output = max(capacitors["c_sns_f"][0], capacitors["c_vn_f"][0])
    attenuation = capacitors["attenuation"][0]
    if not (0 < c_dac < c_output and 0.9 < attenuation <= 1.0):
        raise MeasureError(f"capacitances out of order: C_DAC {c_dac:.4g} F, bridge output {c_output:.4g} F, "
                           f"attenuation {attenuation:.4g}")

    offset = trip_points(echoed(run_deck(folder, "offset", header, netlist, temperature),
                                {"trip_v": 3, "cm_v": 3, "servo_v": 3, "servo_reach_v": 2}))
    parameters = dict(law, c_dac=c_dac, c_p=c_output - c_dac, attenuation=attenuation, **offset)
    return parameters, r_switch, residual, sensor, reference


def mismatched(header):
    switched = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if switched == header:
        raise MeasureError("the header has no MC_MM_SWITCH line to switch the kit's mismatch on")
    return switched


def mismatch_deck(header, netlist, temperature, count=MISMATCH_REPLICAS):
    """Replicas of the reference with the kit's mismatch switched on, each its own draw."""
    current = f"{REFERENCE_CURRENT:g}"
    lines = ["Rutherm model parameters: mismatch of the reference", mismatched(header), f".temp {temperature}", netlist]
    for index in range(count):
        lines += [f"i{index} 0 r{index} {current}", f"x{index} r{index} 0 0 rutherm_rref"]
    lines += [".control", "op"]
    lines += [f"let r = v(r{index})/{current}\necho replica_ohm = $&r" for index in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def reference_draws(folder, header, netlist, temperature):
    """Relative deviation of each replica of the reference from their mean."""
    text = deck.run(os.path.join(folder, "mismatch"), mismatch_deck(header, netlist, temperature), "mismatch")
    draws = np.array(echoed(text, {"replica_ohm": MISMATCH_REPLICAS})["replica_ohm"])
    relative = draws / np.mean(draws) - 1
    if not np.std(relative) > 0:
        raise MeasureError("the replicas show no mismatch")
    return relative


def comparator_parts_deck(header, netlist, temperature, common_mode, count=COMPARATOR_PARTS):
    """Comparators with the kit's mismatch, each its own draw, each closing a servo on its own trip point at
    common_mode (V), the one that the offset deck found on the cells, and 25 mV above and below it.

    The inputs are ideal sources behind 100 Ohm on 16 pF, the DAC's capacitance, and the windows are those of
    benches/model/offset.sp with a first step of 12 mV, which reaches 30 mV, over 4 sigma of the offset.
    """
    lines = ["Rutherm model parameters: trip points of mismatched comparators at three common modes",
             mismatched(header), f".temp {temperature}", netlist,
             f".param vcm = {common_mode:.6g}", ".param dcm = 25m", ".param tcycle = 8n",
             ".param tdecay = {tcycle/ln(1/0.6)}", ".param t0 = 20n", ".param t1 = {t0+18*tcycle}",
             ".param t2 = {t1+10*tcycle}", ".param t3 = {t2+10*tcycle}",
             ".param reach0 = {12m/0.4}", ".param reach1 = {0.25m/0.4}",
             "vdd vdd 0 {vdd}",
             "vlevel level 0 pwl(0 {vcm} {t1-2.5n} {vcm} {t1-2.1n} {vcm+dcm} {t2-2.5n} {vcm+dcm} {t2-2.1n} {vcm-dcm})",
             "brate rate 0 v = time < {t0} ? 0 : time < {t1} ? {reach0/tdecay}*exp(-(time-{t0})/{tdecay}) :",
             "+ time < {t2} ? {reach1/tdecay}*exp(-(time-{t1})/{tdecay}) : {reach1/tdecay}*exp(-(time-{t2})/{tdecay})",
             "vck ck0 0 pulse(0 {vdd} {t0} 100p 100p 4.9n {tcycle})",
             "rck ck0 ck1 1k",
             "xck1p ckb ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xck1n ckb ck1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xck2p go ckb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58",
             "xck2n go ckb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58"]
    for index in range(count):
        lines += [f"bp{index} p{index} 0 v = v(level)+v(y{index})/2",
                  f"bn{index} n{index} 0 v = v(level)-v(y{index})/2",
                  f"rp{index} p{index} inp{index} 100", f"rn{index} n{index} inn{index} 100",
                  f"cp{index} inp{index} 0 16p", f"cn{index} inn{index} 0 16p",
                  f"bs{index} 0 y{index} i = -1p*(2*v(dec{index})/{{vdd}}-1)*v(rate)",
                  f"cy{index} y{index} 0 1p", f"ry{index} y{index} 0 1t",
                  f"x{index} inp{index} inn{index} go dec{index} rdy{index} vdd 0 comparator",
                  f"cdec{index} dec{index} 0 46f", f"crdy{index} rdy{index} 0 15f"]
    lines += [".options reltol=1e-4", ".tran 100p {t3}",
              ".csparam at0 = {t1-tcycle-50p}", ".csparam at1 = {t2-tcycle-50p}", ".csparam at2 = {t3-tcycle-50p}",
              ".csparam reach_first = {reach0}", ".csparam reach_next = {reach1}",
              ".control", "run", "echo servo_reach_v = $&reach_first", "echo servo_reach_v = $&reach_next"]
    for index in range(count):
        lines.append(f"let vin = v(inp{index})-v(inn{index})")
        lines.append(f"let cm = (v(inp{index})+v(inn{index}))/2")
        for window in range(3):
            lines += [f"meas tran trip find vin at=at{window}", f"meas tran common find cm at=at{window}",
                      f"meas tran servo find v(y{index}) at=at{window}",
                      "echo part_trip_v = $&trip", "echo part_cm_v = $&common", "echo part_servo_v = $&servo"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def comparator_parts(folder, header, netlist, temperature, common_mode, count=COMPARATOR_PARTS):
    """Offset and common-mode slope of each mismatched comparator, in the model's sign."""
    text = deck.run(os.path.join(folder, "comparator_parts"),
                    comparator_parts_deck(header, netlist, temperature, common_mode, count), "comparator_parts")
    values = echoed(text, {"part_trip_v": 3 * count, "part_cm_v": 3 * count, "part_servo_v": 3 * count,
                           "servo_reach_v": 2})
    parts = []
    for index in range(count):
        window = slice(3 * index, 3 * index + 3)
        parts.append(trip_points({"trip_v": values["part_trip_v"][window], "cm_v": values["part_cm_v"][window],
                                  "servo_v": values["part_servo_v"][window],
                                  "servo_reach_v": values["servo_reach_v"]}))
    return parts
