import math
import subprocess

import numpy as np
import pytest

from model import simulate
from model.charge import Converter, ideal_code

PERIOD_NS = 62.5
UNIT_F = 3.92e-15

# the design's typical values, as the model takes them by default
TYPICAL = {
    "vdd": 1.8, "temp": 25.0, "vdiff": 0.0, "test": 0, "ton": 0,
    "r_sensor_50": 10.0e3, "sensor_tc1": 1.7e-3, "r_ref_50": 10.0e3, "ref_tc1": 5.53e-4, "ref_tc2": 1.2e-6,
    "ref_mismatch1": 0.0, "ref_mismatch2": 0.0, "ref_mismatch3": 0.0, "r_switch": 5.3,
    "c_dac": 16.1e-12, "c_p": 2.0e-12, "attenuation": 0.993,
    "comparator_offset": 0.0, "comparator_cm": 1.016, "comparator_cm_slope": 0.0, "comparator_noise": 0.0,
    "ktc_noise": 0.0, "seed": 1,
    "t_decide": 1.3, "t_rdy": 1.4, "t_loop": 3.5, "stop_after": -1, "late_rdy_ns": -1.0,
}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return simulate.Model(tmp_path_factory.mktemp("model"))


def run(model, **changes):
    return model.measure({**TYPICAL, **changes})[0]


def reference(p, mismatch):
    rise = p["temp"] - 50.0
    return p["r_ref_50"] * (1 + mismatch) * (1 + p["ref_tc1"] * rise + p["ref_tc2"] * rise ** 2)


def bridge(p, polarity):
    """SNS and VN with end A (polarity 1) or end B (polarity 2) high, through the bridge's Thevenin form."""
    sensor = p["r_sensor_50"] * (1 + p["sensor_tc1"] * (p["temp"] - 50.0))
    r1, r2, r3 = (reference(p, p[f"ref_mismatch{index}"]) for index in (1, 2, 3))
    across = 1 / (1 / (r1 + sensor) + 1 / (r2 + r3))
    low = p["vdd"] * p["r_switch"] / (across + 2 * p["r_switch"])
    span = p["vdd"] * across / (across + 2 * p["r_switch"])
    if polarity == 1:
        return low + span * sensor / (r1 + sensor), low + span * r3 / (r2 + r3)
    return low + span * r1 / (r1 + sensor), low + span * r2 / (r2 + r3)


def sampled(p, polarity):
    """AP and AN when the top plates open, settled from VSS for the first conversion."""
    if p["test"]:
        sign = 1 if polarity == 1 else -1
        return p["vdd"] / 2 + sign * p["vdiff"] / 2, p["vdd"] / 2 - sign * p["vdiff"] / 2
    ap, an = bridge(p, polarity)
    if polarity == 1:
        tau = 0.5 * reference(p, 0.0) * (p["c_p"] + p["c_dac"])
        kept = 1 - math.exp(-(21 + p["ton"]) * PERIOD_NS * 1e-9 / tau)
        ap, an = ap * kept, an * kept
    return ap, an


def doubled(p):
    """2 D + h of both conversions from the charge model, with the model's attenuation as a top-plate load."""
    parasitic = UNIT_F * (4096 / p["attenuation"] - 4096.5)
    converter = Converter(unit_f=UNIT_F)
    results = []
    for polarity in (1, 2):
        code, half = converter.convert(*sampled(p, polarity), p["vdd"], parasitic, parasitic, p["comparator_offset"],
                                       p["comparator_cm_slope"], p["comparator_cm"])
        results.append(2 * code + half)
    return results


def outputs(first, second):
    return {"d1": first >> 1, "d2": second >> 1, "diff": first - second}


def expected(p):
    return outputs(*doubled(p))


def codes(result):
    return {name: result[name] for name in ("d1", "d2", "diff")}


CASES = [
    {"test": 1, "vdiff": -0.2245},
    {"test": 1, "vdiff": -0.1013},
    {"test": 1, "vdiff": 0.0037},
    {"test": 1, "vdiff": 0.0702},
    {"test": 1, "vdiff": 0.2245},
    {"test": 1, "vdiff": 0.3},
    {"temp": 0.0},
    {"temp": 49.7},
    {"temp": 100.0},
    {"temp": 50.0, "ref_mismatch1": -0.35},
    {"temp": 50.0, "ref_mismatch1": 0.55},
    {"temp": 75.0, "comparator_offset": 1.3e-3},
    {"temp": 10.0, "vdd": 1.62},
]


@pytest.mark.parametrize("case", CASES, ids=[str(case) for case in CASES])
def test_codes_agree_with_the_charge_model_and_the_code_law(model, case):
    p = {**TYPICAL, **case}
    result = run(model, **case)
    assert codes(result) == expected(p)
    assert result["err"] == 0
    if not p["comparator_offset"]:
        ideal = [2 * code + half for code, half in (ideal_code(*sampled(p, polarity), p["vdd"]) for polarity in (1, 2))]
        assert codes(result) == outputs(*ideal)


def test_codes_reach_both_ends_of_the_range(model):
    low = run(model, test=1, vdiff=-0.2245)
    high = run(model, test=1, vdiff=0.2245)
    assert (low["d1"], high["d1"], high["d2"]) == (0, 1021, 0)
    assert run(model, test=1, vdiff=0.3)["diff"] == 2047


def test_defaults_are_the_typical_values(model):
    log = model.run({}, 1)
    echoed = dict(line.split()[1::2] for line in log.splitlines() if line.startswith("parameter "))
    assert {name: float(value) for name, value in echoed.items()} == {**TYPICAL, "measurements": 1}
    assert model.measure() == model.measure(TYPICAL)


def test_short_on_time_leaves_the_exponential_error(model):
    case = {"temp": 75.0, "ton": -8, "c_p": 24e-12, "ref_mismatch1": -0.3}
    p = {**TYPICAL, **case}
    tau = 0.5 * reference(p, 0.0) * (p["c_p"] + p["c_dac"])
    assert 3.5 < 13 * PERIOD_NS * 1e-9 / tau < 4.5
    result = run(model, **case)
    assert result["d1"] == expected(p)["d1"]
    assert result["d1"] <= expected({**p, "c_p": 0.0, "c_dac": 1e-15})["d1"] - 5
    assert result["d1"] != expected({**p, "c_p": 2 * p["c_p"]})["d1"]


def test_on_time_sets_the_measurement_time(model):
    short = run(model, ton=-8)["t_meas_us"]
    long = run(model, ton=7)["t_meas_us"]
    assert long - short == pytest.approx(2 * 15 * PERIOD_NS * 1e-3, abs=1e-6)
    assert 3.0 < run(model)["t_meas_us"] < 5.0


def test_samples_are_spaced_by_the_on_time_and_one_conversion(model):
    short = run(model, ton=-8)
    long = run(model, ton=7)
    assert long["t_spacing_us"] - short["t_spacing_us"] == pytest.approx(15 * PERIOD_NS * 1e-3, abs=1e-6)
    # 22 + TON CLK of tracking, the conversion and the two cycles of copy and gap
    assert run(model)["t_spacing_us"] == pytest.approx(27 * PERIOD_NS * 1e-3, abs=PERIOD_NS * 1e-3)


def test_slow_loop_lengthens_the_conversion(model):
    assert run(model, t_loop=30.0)["t_meas_us"] > run(model)["t_meas_us"] + 2 * PERIOD_NS * 1e-3


# each parameter at a value where twice it or its negative moves a code
SENSITIVE = [
    ("sensor_tc1", 1.7e-3, {"temp": 100.0}),
    ("ref_tc1", 5.53e-4, {"temp": 100.0}),
    ("ref_tc2", 1.2e-5, {"temp": 0.0}),
    ("r_sensor_50", 10.0e3, {"temp": 50.0}),
    ("r_ref_50", 10.0e3, {"temp": 50.0}),
    ("ref_mismatch1", 0.01, {"temp": 50.0}),
    ("ref_mismatch2", 0.01, {"temp": 50.0}),
    ("ref_mismatch3", 0.01, {"temp": 50.0}),
    ("r_switch", 40.0, {"temp": 100.0}),
    ("comparator_offset", 2.0e-3, {"temp": 50.0}),
    ("comparator_cm_slope", 0.1, {"temp": 50.0, "comparator_cm": 0.9}),
    ("attenuation", 0.9, {"temp": 50.0, "comparator_offset": 4.0e-3}),
    ("vdiff", 0.1234, {"test": 1}),
    ("vdd", 1.8, {"test": 1, "vdiff": 0.1234}),
    ("temp", 80.0, {}),
]


@pytest.mark.parametrize("name, value, case", SENSITIVE, ids=[item[0] for item in SENSITIVE])
def test_factor_of_two_or_sign_in_a_parameter_is_seen(model, name, value, case):
    p = {**TYPICAL, **case, name: value}
    result = codes(run(model, **{**case, name: value}))
    assert result == expected(p)
    for wrong in (2 * value, -value):
        if name in ("vdd", "r_sensor_50", "r_ref_50") and wrong < 0:
            continue
        assert result != expected({**p, name: wrong}), f"{name} = {wrong} gives the same codes"


def test_comparator_that_stops_keeps_its_decided_bits(model):
    first, second = doubled({**TYPICAL, "temp": 90.0})
    for decisions in (0, 1, 5, 9):
        result = run(model, temp=90.0, stop_after=decisions)
        mask = ~((1 << (11 - decisions)) - 1)
        assert result["err"] == 1
        assert codes(result) == outputs(first & mask, second & mask)


def test_late_ready_after_the_watchdog_is_not_taken(model):
    stopped = run(model, test=1, vdiff=0.1111, stop_after=4)
    for late in (5.0, 30.0, 55.0):
        assert run(model, test=1, vdiff=0.1111, stop_after=4, late_rdy_ns=late) == stopped


def spread(model, name, sigma, count=40):
    results = model.measure({**TYPICAL, "temp": 50.0, name: sigma}, count)
    return np.std([result["d1"] for result in results])


def test_noise_is_drawn_per_sample_and_per_decision(model):
    quiet = model.measure({**TYPICAL, "temp": 50.0}, 10)
    assert all(result == quiet[0] for result in quiet)
    lsb = 1.8 / 4096
    # kT/C on both sides: the differential noise is sqrt(2) sigma
    assert 0.7 < spread(model, "ktc_noise", 2 * lsb) / (2 * math.sqrt(2)) < 1.35
    assert 0.5 < spread(model, "comparator_noise", 3 * lsb) / 3 < 1.6
    first = model.measure({**TYPICAL, "ktc_noise": 2 * lsb, "seed": 7}, 5)
    assert model.measure({**TYPICAL, "ktc_noise": 2 * lsb, "seed": 7}, 5) == first
    assert model.measure({**TYPICAL, "ktc_noise": 2 * lsb, "seed": 8}, 5) != first


def log_of(model):
    return model.run({"temp": 60.0}, 2)


def test_parse_reads_a_run(model):
    results = simulate.parse(log_of(model), {"temp": 60.0}, 2)
    assert len(results) == 2 and results[0] == results[1]
    assert set(results[0]) == set(simulate.RESULTS)


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("d2 = ", "d3 = ", 1),
    lambda log: log.replace("err = 0", "err = x", 1),
    lambda log: log.replace("t_meas_us = ", "t_meas_us = -", 1),
    lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("diff")),
    lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("parameter c_p ")),
    lambda log: log.replace("parameter temp = 60", "parameter temp = 61"),
    lambda log: log + "d1 = 5\n",
    lambda log: log + "WARNING: something\n",
    lambda log: log.rsplit("measurement = 2", 1)[0],
    lambda log: log.replace("measurement = 2", "measurement = 3"),
    lambda log: "",
], ids=["renamed", "not_a_number", "negative_time", "missing_line", "missing_parameter", "parameter_changed",
        "extra_result", "extra_line", "missing_measurement", "misnumbered", "empty"])
def test_parse_rejects_garbled_output(model, garble):
    with pytest.raises(simulate.ModelError):
        simulate.parse(garble(log_of(model)), {"temp": 60.0}, 2)


def test_parse_rejects_inconsistent_codes(model):
    log = log_of(model)
    result = simulate.parse(log, {"temp": 60.0}, 2)[0]
    with pytest.raises(simulate.ModelError):
        simulate.parse(log.replace(f"diff = {result['diff']}", f"diff = {result['diff'] + 4}"), {"temp": 60.0}, 2)


@pytest.mark.parametrize("parameters", [{"tmp": 25.0}, {"ton": 9}, {"ton": 1.5}, {"temp": float("nan")},
                                        {"measurements": 2}])
def test_bad_parameters_fail(model, parameters):
    with pytest.raises(simulate.ModelError):
        model.measure(parameters)


def test_unreadable_plusarg_fails(model):
    run = subprocess.run(["vvp", "-n", str(model.image), "+vdd=1,8", "+measurements=1"], capture_output=True,
                         text=True, cwd=model.folder, timeout=60)
    with pytest.raises(simulate.ModelError):
        simulate.parse(run.stdout, {"vdd": 1.8}, 1)
