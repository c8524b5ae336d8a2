import numpy as np
import pytest

from measure import sleep, testmode
from measure.waveform import MeasureError
from tests import synthetic

VDD = synthetic.VDD


def mode_record(vdiff, code1, code2, half=0):
    time = np.arange(0, 4e-6, 1e-9)
    done_at = 3.4e-6
    late = time > done_at - 10e-9
    return {"time": time, "vdd": np.full_like(time, VDD), "start": VDD * synthetic.edge(time, 150e-9),
            "done": VDD * synthetic.edge(time, done_at), "d1_code": np.where(late, code1, 0.0),
            "d2_code": np.where(late, code2, 0.0), "diff_code": np.where(late, 2 * (code1 - code2) + half, 0.0),
            "err_bit": np.zeros_like(time),
            "vin_p": np.full_like(time, VDD / 2 + vdiff / 2), "vin_n": np.full_like(time, VDD / 2 - vdiff / 2)}


def test_testmode_known_answer_both_signs():
    # 150 mV is 341.33 codes at 1.8 V, so (D1 - D2)/2 = 341.5 is 0.17 LSB off
    high = testmode.analyse(mode_record(0.15, 852, 169), VDD)
    assert high["ideal_half_diff"] == pytest.approx(341.333, abs=1e-3)
    assert high["error_lsb"] == pytest.approx(0.1667, abs=1e-3)
    low = testmode.analyse(mode_record(-0.15, 169, 852), VDD)
    assert low["error_lsb"] == pytest.approx(0.1667, abs=1e-3)
    swapped = testmode.analyse(mode_record(0.15, 169, 852), VDD)
    assert swapped["error_lsb"] > 600
    assert high["t_meas_us"] == pytest.approx(3.25, abs=0.002)


def test_testmode_reads_the_half_code_bit():
    # DIFF = 1367 half codes is D1 - D2 = 683.5, so (D1 - D2)/2 = 341.75
    assert testmode.analyse(mode_record(0.15, 852, 169, half=1), VDD)["error_lsb"] == pytest.approx(0.4167, abs=1e-3)


def test_testmode_half_size_difference_is_caught():
    assert testmode.analyse(mode_record(0.15, 682, 341), VDD)["error_lsb"] > 150


def test_testmode_without_done_fails():
    record = mode_record(0.05, 600, 420)
    record["done"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="DONE"):
        testmode.analyse(record, VDD)


def sleep_record(i_vdd, i_vddb, end=3e-6):
    time = np.arange(0, end, 1e-9)
    surge = np.where(time < 0.5e-6, 1e-3, 0.0)
    return {"time": time, "vdd": np.full_like(time, VDD), "i_vdd": i_vdd + surge, "i_vddb": np.full_like(time, i_vddb)}


def test_sleep_power_adds_both_supplies_after_settling(monkeypatch):
    monkeypatch.setattr(sleep.logic, "leakage_nw", lambda: 1.5)
    result = sleep.analyse(sleep_record(4e-9, 1e-9), VDD)
    assert result["power_analog_nw"] == pytest.approx(9.0, rel=0.01)
    assert result["power_nw"] == pytest.approx(10.5, rel=0.01)
    doubled = sleep.analyse(sleep_record(8e-9, 2e-9), VDD)
    assert doubled["power_analog_nw"] == pytest.approx(18.0, rel=0.01)


def test_sleep_short_record_fails(monkeypatch):
    monkeypatch.setattr(sleep.logic, "leakage_nw", lambda: 1.5)
    with pytest.raises(MeasureError, match="too soon"):
        sleep.analyse(sleep_record(4e-9, 1e-9, end=2.2e-6), VDD)


def test_missing_record_ends_the_run_with_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="testmode: cannot read"):
        testmode.bench.main("testmode", "testmode.dat", testmode.COLUMNS, testmode.analyse)
