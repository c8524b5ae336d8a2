import numpy as np
import pytest

from measure import model_agreement, model_parameters
from measure.waveform import MeasureError

TEMPERATURES = model_agreement.TEMPERATURES


def law_values(r50=10e3, tc1=5.5e-4, tc2=1.2e-6, sensor_tc1=1.7e-3):
    values = {}
    for t in TEMPERATURES:
        rise = t - 50
        values[f"r_ref_{t}"] = [r50 * (1 + tc1 * rise + tc2 * rise ** 2)]
        values[f"r_sensor_{t}"] = [10e3 * (1 + sensor_tc1 * rise)]
    return values


def test_resistor_laws_are_recovered():
    law, residual, _, _ = model_parameters.resistor_laws(law_values())
    assert law["r_ref_50"] == pytest.approx(10e3, rel=1e-9)
    assert law["ref_tc1"] == pytest.approx(5.5e-4, rel=1e-6)
    assert law["ref_tc2"] == pytest.approx(1.2e-6, rel=1e-6)
    assert law["sensor_tc1"] == pytest.approx(1.7e-3, rel=1e-9)
    assert residual < 1e-12


def test_resistor_laws_see_a_doubled_coefficient():
    law, _, _, _ = model_parameters.resistor_laws(law_values(tc1=1.1e-3))
    assert law["ref_tc1"] == pytest.approx(1.1e-3, rel=1e-6)


def test_negative_replica_fails():
    values = law_values()
    values["r_ref_75"] = [-1.0]
    with pytest.raises(MeasureError):
        model_parameters.resistor_laws(values)


def test_echoed_reads_exact_counts():
    text = "junk\nr_a = 1.5\nr_a = 2e3\nr_b = -4\n"
    assert model_parameters.echoed(text, {"r_a": 2, "r_b": 1}) == {"r_a": [1.5, 2000.0], "r_b": [-4.0]}


@pytest.mark.parametrize("text", ["r_a = 1.5\n", "r_a = 1.5\nr_a = 2\nr_a = 3\n", "r_a = 1.5\nr_a = nan(x)\n",
                                  ""])
def test_echoed_missing_extra_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        model_parameters.echoed(text, {"r_a": 2})


def test_agreement_is_the_worst_temperature_in_either_order():
    model = {0: -130.5, 25: -61.5, 50: 0.0, 75: 55.5, 100: 105.0}
    transistors = {0: -131.0, 25: -61.5, 50: 0.0, 75: 57.0, 100: 105.0}
    assert model_agreement.agreement(model, transistors) == pytest.approx(1.5)
    assert model_agreement.agreement(transistors, model) == pytest.approx(1.5)


def test_agreement_needs_the_same_temperatures():
    with pytest.raises(MeasureError):
        model_agreement.agreement({0: 1.0, 25: 2.0}, {0: 1.0})


def test_ideal_differences_follow_the_bridge():
    parameters = {"r_sensor_50": 10e3, "sensor_tc1": 1.7e-3, "r_ref_50": 10e3, "ref_tc1": 0.0, "ref_tc2": 0.0}
    ideals = model_agreement.ideal_differences(parameters)
    assert ideals[50] == pytest.approx(0.0, abs=1e-9)
    # 0.17 %/C against a flat reference: 8192 (1.085/2.085 - 0.5) at 100 C
    assert ideals[100] == pytest.approx(8192 * (1.085 / 2.085 - 0.5), rel=1e-9)
    assert ideals[0] < 0 < ideals[100]


def test_mismatch_deck_needs_the_switch_line():
    with pytest.raises(MeasureError):
        model_parameters.mismatch_deck("* header\n", "", 25)
    deck = model_parameters.mismatch_deck(".param MC_MM_SWITCH=0\n", "", 25, count=3)
    assert ".param MC_MM_SWITCH=1" in deck
    assert deck.count("rutherm_rref") == 3


def trip_values(trips=(12e-6, 60e-6, -30e-6), cms=(1.016, 1.041, 0.991), servo=(-15e-6, -60e-6, 30e-6),
                reach=(2.5e-3, 0.25e-3)):
    return {"trip_v": list(trips), "cm_v": list(cms), "servo_v": list(servo), "servo_reach_v": list(reach)}


def test_trip_points_give_the_offset_and_slope_in_the_sign_that_the_model_adds():
    found = model_parameters.trip_points(trip_values())
    assert found["comparator_offset"] == pytest.approx(-12e-6)
    assert found["comparator_cm"] == pytest.approx(1.016)
    # the trip point rises 90 uV over 50 mV, so the offset that the model adds falls by 1.8 uV per mV
    assert found["comparator_cm_slope"] == pytest.approx(-1.8e-3)
    swapped = model_parameters.trip_points(trip_values(trips=(12e-6, -30e-6, 60e-6)))
    assert swapped["comparator_cm_slope"] == pytest.approx(1.8e-3)


@pytest.mark.parametrize("values", [
    trip_values(servo=(-2.2e-3, -2.2e-3, -2.2e-3)),
    trip_values(servo=(-15e-6, -0.3e-3, 30e-6)),
    trip_values(cms=(1.041, 1.016, 0.991)),
], ids=["first_window_at_its_reach", "next_window_at_its_reach", "common_modes_out_of_order"])
def test_servo_that_did_not_close_or_common_modes_out_of_order_fail(values):
    with pytest.raises(MeasureError):
        model_parameters.trip_points(values)


def test_switch_resistance_is_interpolated_inside_the_run_only():
    r_switch = {0: 4.0, 25: 5.0, 50: 6.0, 75: 7.0, 100: 8.0}
    assert model_parameters.switch_at(r_switch, 25) == pytest.approx(5.0)
    assert model_parameters.switch_at(r_switch, 37.5) == pytest.approx(5.5)
    with pytest.raises(MeasureError):
        model_parameters.switch_at(r_switch, 125)


def test_comparator_parts_each_draw_and_measure_their_own_trip_points():
    deck = model_parameters.comparator_parts_deck(".param MC_MM_SWITCH=0\n", "* cells", 25, 1.0246, count=3)
    assert ".param vcm = 1.0246" in deck
    assert ".param MC_MM_SWITCH=1" in deck
    assert sum(line.endswith(" comparator") for line in deck.splitlines()) == 3
    assert deck.count("echo part_trip_v") == 9 and deck.count("echo servo_reach_v") == 2
    with pytest.raises(MeasureError):
        model_parameters.comparator_parts_deck("* header\n", "", 25, 1.0)


class FakeModel:
    """D1 - D2 at the ideal of the nominal laws, plus an error in half codes of 1000 per V/V of common-mode slope
    at 100 C only."""

    def __init__(self, parameters):
        self.ideal = model_agreement.ideal_differences(parameters)
        self.slopes = []

    def measure(self, run):
        self.slopes.append(run.get("comparator_cm_slope"))
        bow = 1000 * run.get("comparator_cm_slope", 0.0) if run["temp"] == 100 else 0.0
        return [{"diff": round(2 * self.ideal[run["temp"]] + bow), "err": 0}]


NOMINAL = {"r_sensor_50": 10e3, "sensor_tc1": 1.7e-3, "r_ref_50": 10e3, "ref_tc1": 5.5e-4, "ref_tc2": 1.2e-6}
SWITCH = {t: 5.0 for t in TEMPERATURES}


@pytest.mark.parametrize("slopes", [[1e-3, -3e-3], [-3e-3, 1e-3]])
def test_parts_take_the_comparators_slopes_in_turn_and_the_worst_is_kept(slopes):
    model = FakeModel(NOMINAL)
    draws = np.zeros(9)
    count, worst, reading, averages = model_agreement.parts_linearity(model, NOMINAL, SWITCH, 1.8, [0.0], draws,
                                                                      slopes)
    assert count == 3 and averages.shape == (3, 5)
    assert averages[slopes.index(-3e-3), -1] - averages[slopes.index(1e-3), -1] == pytest.approx(-2.0, abs=0.51)
    assert model.slopes[::5] == [slopes[0], slopes[1], slopes[0]]
    # 3 half codes at 100 C for the slope of -3e-3
    assert worst == pytest.approx(1.5, abs=0.26) and reading == pytest.approx(worst)

