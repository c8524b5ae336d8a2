import pytest

from measure import conversion
from measure.waveform import MeasureError, read_wrdata
from tests import synthetic


def figures(tmp_path, monkeypatch, **record):
    path = tmp_path / "conversion.dat"
    synthetic.write_wrdata(path, synthetic.conversion_record(**record))
    monkeypatch.setattr(conversion.logic, "replay_energy", lambda *arguments: {"total": 250.0, "clock": 100.0})
    data = read_wrdata(path, ("time",) + conversion.COLUMNS)
    return conversion.analyse(data, synthetic.VDD)


def test_ideal_difference_sign_and_scale():
    assert conversion.ideal_difference(11e3, 10e3, 10e3, 10e3) == pytest.approx(195.05, abs=0.01)
    assert conversion.ideal_difference(9e3, 10e3, 10e3, 10e3) == pytest.approx(-215.58, abs=0.01)


def test_known_record(tmp_path, monkeypatch):
    result = figures(tmp_path, monkeypatch)
    assert (result["d1"], result["d2"], result["d_diff"]) == (561, 461, 100)
    assert result["t_meas_us"] == pytest.approx(3.3, abs=0.002)
    assert result["rate_ksps"] == pytest.approx(303.0, rel=0.002)
    assert result["r_sensor_kohm"] == pytest.approx(10.5, rel=1e-6)
    assert result["ideal_diff"] == pytest.approx(8192 * (10.5 / 20.5 - 0.5), rel=1e-6)
    assert result["error_lsb"] == pytest.approx(100 - 8192 * (10.5 / 20.5 - 0.5), abs=1e-4)
    assert result["tau_ns"] == pytest.approx([100, 100], rel=0.03)
    assert result["settle_tau"] == pytest.approx([12.9, 12.9], rel=0.03)
    assert result["bridge_energy_ratio"] == pytest.approx([1.1, 1.1], rel=0.01)
    assert result["ready_edges"] == 20


def test_transistor_energy_counts_both_supplies(tmp_path, monkeypatch):
    quiet = figures(tmp_path, monkeypatch, core_power=0.0)["energy_transistor_nj"]
    bridge = 2 * 1.1 * 1.8 ** 2 / 10e3 * 1.35e-6 * 1e9
    assert quiet == pytest.approx(bridge, rel=0.01)
    loud = figures(tmp_path, monkeypatch, core_power=200e-6)
    assert loud["energy_transistor_nj"] - quiet == pytest.approx(200e-6 * 3.3e-6 * 1e9, rel=0.01)
    assert loud["energy_bridge_nj"] == pytest.approx(bridge, rel=0.01)
    assert loud["energy_core_nj"] == pytest.approx(200e-6 * 3.3e-6 * 1e9, rel=0.01)


def test_logic_energy_is_added_in_nanojoules(tmp_path, monkeypatch):
    result = figures(tmp_path, monkeypatch)
    assert result["energy_logic_nj"] == pytest.approx(0.25)
    assert result["energy_logic_clock_nj"] == pytest.approx(0.1)
    assert result["energy_nj"] == pytest.approx(result["energy_transistor_nj"] + 0.25)


def test_missing_routed_netlist_fails_the_energy(tmp_path, monkeypatch):
    path = tmp_path / "conversion.dat"
    synthetic.write_wrdata(path, synthetic.conversion_record())
    monkeypatch.setattr(conversion.logic.flow, "WORK", tmp_path / "absent")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    with pytest.raises(MeasureError, match="make flow"):
        conversion.analyse(read_wrdata(path, ("time",) + conversion.COLUMNS), synthetic.VDD)


def test_slow_settling_is_seen_on_either_node(tmp_path, monkeypatch):
    slow_p = figures(tmp_path, monkeypatch, tau_p=150e-9, tau_n=100e-9)["settle_tau"]
    slow_n = figures(tmp_path, monkeypatch, tau_p=100e-9, tau_n=150e-9)["settle_tau"]
    assert slow_p == pytest.approx(slow_n, rel=0.01)
    assert slow_p[0] == pytest.approx(1.29e-6 / 150e-9, rel=0.03)


def test_negative_difference(tmp_path, monkeypatch):
    result = figures(tmp_path, monkeypatch, code1=420, code2=640, r_sensor=9.5e3)
    assert result["d_diff"] == -220
    assert result["error_lsb"] == pytest.approx(abs(-220 - 8192 * (9.5 / 19.5 - 0.5)), abs=1e-4)


def test_inconsistent_difference_fails(tmp_path, monkeypatch):
    record = synthetic.conversion_record()
    record["diff_code"] = record["diff_code"] + 2
    path = tmp_path / "conversion.dat"
    synthetic.write_wrdata(path, record)
    monkeypatch.setattr(conversion.logic, "replay_energy", lambda *arguments: {"total": 250.0, "clock": 100.0})
    with pytest.raises(MeasureError, match="DIFF"):
        conversion.analyse(read_wrdata(path, ("time",) + conversion.COLUMNS), synthetic.VDD)


def test_half_code_bit_reaches_the_difference(tmp_path, monkeypatch):
    up = figures(tmp_path, monkeypatch, half=1)
    down = figures(tmp_path, monkeypatch, half=-1)
    assert (up["d_diff"], down["d_diff"]) == (100.5, 99.5)
    assert up["error_lsb"] == pytest.approx(100.5 - 8192 * (10.5 / 20.5 - 0.5), abs=1e-4)


def test_watchdog_error_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="ERR"):
        figures(tmp_path, monkeypatch, err=1)


def test_missing_done_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="DONE"):
        figures(tmp_path, monkeypatch, done_at=9e-6)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")
    path = tmp_path / "garbled.dat"
    path.write_text("time vp\n0 0.1\n1e-9 0.x2\n2e-9 0.3\n")
    with pytest.raises(MeasureError, match="could not convert"):
        read_wrdata(path)
    path.write_text("time vp\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(MeasureError, match="missing column"):
        read_wrdata(path, ("time", "vn"))
    path.write_text("time vp\n0 0.1\n1e-9 0.2 0.4\n2e-9 0.3\n")
    with pytest.raises(MeasureError, match="fields"):
        read_wrdata(path)


def test_head_start_and_sampling_kick_do_not_bend_the_fit(tmp_path, monkeypatch):
    # the second polarity starts near its final value, and the sampling switch kicks the node by 4 mV
    result = figures(tmp_path, monkeypatch, initial=0.85, kick=4e-3)
    assert result["tau_ns"] == pytest.approx([100, 100], rel=0.03)
