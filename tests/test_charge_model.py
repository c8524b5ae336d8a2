import math

import numpy as np
import pytest

from model.charge import Converter, ideal_code, read_units

VDD = 1.8
LSB = VDD / 4096


def inputs(codes):
    for x in codes:
        yield VDD / 2 + x * LSB / 2, VDD / 2 - x * LSB / 2


def doubled(result):
    code, half = result
    return 2 * code + half


def worst_difference_error(converter, offsets, codes):
    """Largest error of (D1 - D2) in codes, with the half-code bits, over comparator offsets and inputs."""
    worst = 0.0
    for offset in offsets:
        for ap, an in inputs(codes):
            first = converter.convert(ap, an, VDD, comparator_offset=offset)
            second = converter.convert(an, ap, VDD, comparator_offset=offset)
            x = 4096 * (ap - an) / VDD
            worst = max(worst, abs((doubled(first) - doubled(second)) / 2 - 2 * x))
    return worst


def test_every_unit_samples_and_sides_match():
    units = read_units()
    for side in ("P", "N"):
        segments = units[side]["segments"]
        assert sum(segments.values()) == 4096
        assert segments["S"] == 3584
        assert list(units[side]["series"].values()) == [(1, 1)]
    assert units["P"]["segments"] == units["N"]["segments"]
    assert list(units["N"]["series"]) == ["NH"]
    assert list(units["P"]["series"]) == ["VDD"]


def test_codes_follow_the_code_formula():
    converter = Converter()
    for ap, an in inputs(np.linspace(-520, 520, 4161) + 0.01):
        assert converter.convert(ap, an, VDD) == ideal_code(ap, an, VDD)


def test_half_unit_moves_the_input_by_half_a_code():
    converter = Converter()
    ap, an = next(inputs([10.3]))
    assert converter.convert(ap, an, VDD) == (521, 0)
    ap, an = next(inputs([10.7]))
    assert converter.convert(ap, an, VDD) == (521, 1)
    ap, an = next(inputs([11.2]))
    assert converter.convert(ap, an, VDD) == (522, 0)


@pytest.mark.parametrize("parasitic_f", [100e-15, 200e-15])
def test_top_plate_parasitic_does_not_move_the_code(parasitic_f):
    converter = Converter()
    for ap, an in inputs(np.linspace(-379.3, 379.3, 997)):
        assert converter.convert(ap, an, VDD, parasitic_f, parasitic_f) == converter.convert(ap, an, VDD)


def test_removing_units_to_compensate_the_parasitic_would_move_the_code():
    units = read_units()
    for side in units.values():
        side["segments"]["S"] -= 38
    short = Converter(units)
    full = Converter()
    ap, an = next(inputs([379.3]))
    assert doubled(full.convert(ap, an, VDD, 100e-15, 100e-15)) - doubled(short.convert(ap, an, VDD, 100e-15,
                                                                                          100e-15)) >= 6


def test_difference_is_within_half_a_code_for_every_comparator_offset():
    codes = np.random.default_rng(7).uniform(-200, 200, 120)
    offsets = np.linspace(-0.5, 0.5, 41) * LSB
    assert worst_difference_error(Converter(), offsets, codes) <= 0.5 + 1e-6


def test_without_the_half_decision_the_difference_reaches_one_code():
    converter = Converter()
    converter.units["N"]["series"] = {}
    worst = 0.0
    for offset in np.linspace(-0.5, 0.5, 101) * LSB:
        for ap, an in inputs(np.arange(-20, 20, 0.5) + 0.0251):
            first, _ = converter.convert(ap, an, VDD, comparator_offset=offset)
            second, _ = converter.convert(an, ap, VDD, comparator_offset=offset)
            worst = max(worst, abs(first - second - 2 * 4096 * (ap - an) / VDD))
    assert worst > 0.9


def test_middle_node_parasitic_shortens_the_half_step_only_slightly():
    converter = Converter(middle_f=0.6e-15)
    _, coupling = converter.series_coupling(1, 1)
    half = coupling / converter.unit_f
    assert 0.45 < half < 0.5
    codes = np.random.default_rng(11).uniform(-200, 200, 80)
    offsets = np.linspace(-0.5, 0.5, 21) * LSB
    assert worst_difference_error(converter, offsets, codes) <= 0.5 + (0.5 - half) + 1e-6


def test_ideal_code_clips_and_rounds_down():
    assert ideal_code(VDD / 2, VDD / 2, VDD) == (511, 0)
    assert ideal_code(VDD / 2 + 0.3 * LSB, VDD / 2 - 0.3 * LSB, VDD) == (511, 1)
    assert ideal_code(VDD / 2 + 0.6 * LSB, VDD / 2 - 0.6 * LSB, VDD) == (512, 0)
    assert ideal_code(VDD, 0.0, VDD) == (1023, 1)
    assert ideal_code(0.0, VDD, VDD) == (0, 0)
    assert math.isclose(ideal_code(VDD / 2 - 0.6 * LSB, VDD / 2 + 0.6 * LSB, VDD)[0], 509)
