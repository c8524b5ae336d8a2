import pytest

from measure import linearity
from measure.waveform import MeasureError


def points(errors, span=236.0):
    """Ideal and measured D1 - D2 at the five temperatures, with the given errors in LSB."""
    result = {}
    for temperature, error in zip(linearity.TEMPERATURES, errors):
        ideal = span * (temperature - 50) / 100 + 3.3
        result[temperature] = {"d_diff": ideal + error + 1.7, "ideal_diff": ideal}
    return result


def test_offset_is_removed_at_50_c():
    errors = linearity.corrected_errors(points([0, 0, 0, 0, 0]))
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_planted_bow_of_three_codes_is_reported():
    errors = linearity.corrected_errors(points([0, 3, 0, 3, 0]))
    assert max(abs(error) for error in errors.values()) == pytest.approx(3)
    assert errors[25] == pytest.approx(3) and errors[0] == pytest.approx(0)


def test_sign_of_the_error_is_kept_in_both_directions():
    assert linearity.corrected_errors(points([-2.5, 0, 0, 0, 1]))[0] == pytest.approx(-2.5)
    assert linearity.corrected_errors(points([1, 0, 0, 0, -2.5]))[100] == pytest.approx(-2.5)


def test_missing_reference_temperature_fails():
    incomplete = points([0, 0, 0, 0, 0])
    del incomplete[50]
    with pytest.raises(MeasureError, match="50 C"):
        linearity.corrected_errors(incomplete)


def test_failed_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="ngspice"):
        linearity.run_temperature(str(tmp_path), "* header", "* cells", "Title\nthis is not spice\n.end", 25)
    with pytest.raises(MeasureError):
        linearity.run_temperature(str(tmp_path), "* header", "* cells", "Title\nr1 a 0 1k\n.op\n.end", 50)
