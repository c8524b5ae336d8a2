import subprocess

import pytest

from measure import deck, model_parameters
from measure.waveform import MeasureError

CLEAN = """Circuit: model parameters
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 5567
trip_mid            =  1.240654e-05
trip_v = 1.24065E-05
corrected_error_0c = -0.09
Note: Simulation executed from .control section
"""


def fake_ngspice(monkeypatch, text, status=0):
    def run(command, cwd, stdout, stderr, env):
        assert command == ["ngspice", "-b", "run.sp"] and env["OMP_NUM_THREADS"] == "1"
        stdout.write(text)
        stdout.flush()
        return subprocess.CompletedProcess(command, status)
    monkeypatch.setattr(deck.subprocess, "run", run)


def test_clean_log_is_returned_with_the_deck_and_one_thread_written(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN)
    assert deck.run(str(tmp_path / "offset"), "title\n.end\n", "offset") == CLEAN
    assert (tmp_path / "offset" / "run.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "offset" / ".spiceinit").read_text() == "set num_threads=1\n"


@pytest.mark.parametrize("line", [
    "Error: Noise simulation is not (yet) supported with 'option KLU'.",
    "Error: measure  t_up  when(WHEN) : out of interval",
    " meas tran t_up when v(dec)=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node xcmp.latp",
    "run simulation(s) aborted",
    "ERROR: $ROOT/build/rtl/rutherm_cosim: cannot open",
    'Error: RHS "nosuchvec + 1" invalid',
])
def test_failure_anywhere_in_the_log_fails_the_run(tmp_path, monkeypatch, line):
    fake_ngspice(monkeypatch, CLEAN + line + "\n")
    with pytest.raises(MeasureError, match="reported a failure"):
        deck.run(str(tmp_path), "title\n.end\n", "offset")


@pytest.mark.parametrize("status", [1, -11])
def test_exit_status_or_a_crash_fails_the_run_whatever_the_log(tmp_path, monkeypatch, status):
    fake_ngspice(monkeypatch, CLEAN, status=status)
    with pytest.raises(MeasureError, match=f"exit {status}"):
        deck.run(str(tmp_path), "title\n.end\n", "offset")


@pytest.mark.parametrize("log", ["", "\x00\x17 garbled \xff\n", "trip_v = 1.2e-5\ntrip_v = 1.3e-5\n",
                                 "trip_v = 1.2e-5\ntrip_v = nan\ntrip_v = 1e-5\n"])
def test_garbled_or_cut_log_passes_the_runner_and_fails_where_it_is_read(tmp_path, monkeypatch, log):
    fake_ngspice(monkeypatch, log)
    text = deck.run(str(tmp_path), "title\n.end\n", "offset")
    with pytest.raises(MeasureError):
        model_parameters.echoed(text, {"trip_v": 3})


def test_deck_keeps_its_title_first_and_puts_the_temperature_after_the_header():
    text = deck.compose("title line\nr1 a 0 1k\n.end", "* header\n.temp 25", "* cells", 75)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines.index(".temp 75") > lines.index(".temp 25")
    assert lines.index("* cells") < lines.index("r1 a 0 1k")
    assert ".temp" not in deck.compose("title\n.end", "* header", "* cells").split("* header")[1]


def test_includes_under_root_are_read_in_and_root_is_filled(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "outer.inc").write_text(".include $ROOT/benches/inner.inc\nr1 a b 1k\n")
    (tmp_path / "benches" / "inner.inc").write_text('.model m d_cosim sim_args=["$ROOT/build/x"]\n')
    text = deck.compose("Title\n.include $ROOT/benches/outer.inc\n.end", "* h", "* n", 0, str(tmp_path))
    assert f'sim_args=["{tmp_path}/build/x"]' in text and "r1 a b 1k" in text and ".include" not in text


def test_missing_include_fails(tmp_path):
    with pytest.raises(OSError):
        deck.compose("Title\n.include $ROOT/benches/absent.inc\n.end", "* h", "* n", 0, str(tmp_path))


def test_real_ngspice_with_a_failed_measure_fails(tmp_path):
    text = "\n".join(["failed measure", "v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)", "r1 a b 1k", "c1 b 0 1p",
                      ".tran 0.1n 20n", ".control", "run", "meas tran late when v(b)=5 rise=1", ".endc", ".end"])
    with pytest.raises(MeasureError, match="failed"):
        deck.run(str(tmp_path), text, "failed measure")
