import math

import numpy as np
import pytest

from model.charge import Converter, ideal_code, read_units

VDD = 1.8
LSB = VDD / 4096


def inputs(codes):
    for x in codes:
        yield VDD / 2 + x * LSB / 2, VDD / 2 - x * LSB / 2


def test_every_unit_samples_and_sides_match():
    units = read_units()
    for side in ("P", "N"):
        segments = units[side]["segments"]
        assert sum(segments.values()) == 4096
        assert segments["S"] == 3584
        assert units[side]["offset"] == pytest.approx(0.75)
    assert units["P"]["segments"] == units["N"]["segments"]


def test_codes_follow_the_code_formula():
    converter = Converter()
    for ap, an in inputs(np.linspace(-520, 520, 2081)):
        assert converter.convert(ap, an, VDD) == ideal_code(ap, an, VDD)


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
    assert full.convert(ap, an, VDD, 100e-15, 100e-15) - short.convert(ap, an, VDD, 100e-15, 100e-15) >= 3


def test_difference_of_two_conversions_steps_by_one_code():
    converter = Converter()
    seen, worst = set(), 0.0
    for x in np.linspace(-200, 200, 3201):
        (ap, an), = inputs([x])
        difference = converter.convert(ap, an, VDD) - converter.convert(an, ap, VDD)
        seen.add(difference % 2)
        worst = max(worst, abs(difference - 2 * x))
    assert seen == {0, 1}
    assert worst <= 0.5 + 1e-6


def test_ideal_code_clips_and_rounds_down():
    assert ideal_code(VDD / 2, VDD / 2, VDD) == 511
    assert ideal_code(VDD / 2 + 0.2 * LSB, VDD / 2 - 0.2 * LSB, VDD) == 512
    assert ideal_code(VDD, 0.0, VDD) == 1023
    assert ideal_code(0.0, VDD, VDD) == 0
    assert math.isclose(ideal_code(VDD / 2 - 0.6 * LSB, VDD / 2 + 0.6 * LSB, VDD), 510)
