import pytest

from measure import logic_bench
from measure.logic_bench import BenchError, summary

OUTPUTS = ("enda_hi", "endb_hi", "mux_test", "mux_swap", "samp_top", "samp", "conv", "cmp_en", "dac_u", "dac_b",
           "dac_lsb", "dac_half", "d1", "d2", "diff", "done", "err")


def test_summary_reads_the_counts():
    log = "checks = 12\nFAIL a (at 1.00 ns)\nFAIL b (at 2.00 ns)\nFAIL unknown output d1 (at 3.00 ns)\n" \
          "unknown_outputs = 1\nfailures = 2\n"
    assert summary(log) == {"failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("log", [
    "",
    "unknown_outputs = 0\n",
    "failures = 0\n",
    "unknown_outputs = 0\nfailures = x\n",
    "unknown_outputs = -1\nfailures = 0\n",
    "unknown_outputs = 0\nfailures = 0\nfailures = 0\n",
    "FAIL a (at 1.00 ns)\nunknown_outputs = 0\nfailures = 0\n",
    "unknown_outputs = 0\nfailures = 1\n",
    "VVP ERROR: something\nunknown_outputs = 0\nfailures = 0\n",
    "WARNING: model.sv:5: Invalid real value\nunknown_outputs = 0\nfailures = 0\n",
], ids=["empty", "no_failures", "no_unknowns", "not_a_count", "negative", "twice", "unlisted_fail",
        "fail_not_listed", "simulator_error", "simulator_warning"])
def test_summary_rejects_missing_or_garbled(log):
    with pytest.raises(BenchError):
        summary(log)


@pytest.fixture(scope="module")
def reset_image(tmp_path_factory):
    work = tmp_path_factory.mktemp("reset")
    return logic_bench.build("reset_bench", work), work


def test_reset_bench_passes_without_a_forced_output(reset_image):
    image, work = reset_image
    assert summary(logic_bench.simulate(image, work)) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("output", OUTPUTS)
def test_an_output_forced_unknown_is_counted(reset_image, output):
    image, work = reset_image
    log = logic_bench.simulate(image, work, [f"+force_unknown={output}"])
    assert summary(log)["unknown_outputs"] >= 1
    assert f"FAIL unknown output {output} " in log


def test_an_output_forced_unknown_during_reset_is_counted(reset_image):
    image, work = reset_image
    counts = summary(logic_bench.simulate(image, work, ["+force_unknown=done", "+force_at=10"]))
    assert counts["unknown_outputs"] == 1


def test_forcing_an_output_that_does_not_exist_fails(reset_image):
    image, work = reset_image
    with pytest.raises(BenchError):
        logic_bench.simulate(image, work, ["+force_unknown=dac_x"])


@pytest.mark.parametrize("arguments, runs", [([], logic_bench.RUNS), (["routed"], logic_bench.ROUTED_RUNS)])
def test_bench_prints_both_counts(tmp_path, monkeypatch, capsys, arguments, runs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic_bench.main(arguments)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["failures", "unknown_outputs"]
    assert all(line.split(" = ")[1].isdigit() for line in lines)
    for name, _, _ in runs:
        assert "checks = " in (tmp_path / f"{name}.log").read_text()
    assert len(list(tmp_path.glob("*.log"))) == len(runs)


def test_unknown_arguments_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        logic_bench.main(["gates"])
    assert "unknown arguments" in str(stopped.value.code)


@pytest.fixture(scope="module")
def routed_reset_image(tmp_path_factory):
    work = tmp_path_factory.mktemp("routed")
    return logic_bench.build("reset_bench", work, logic_bench.routed_sources(), "reset_bench_routed"), work


def test_routed_reset_bench_passes(routed_reset_image):
    image, work = routed_reset_image
    assert summary(logic_bench.simulate(image, work)) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("output", ["samp", "dac_b", "diff", "err"])
def test_an_output_of_the_routed_netlist_forced_unknown_is_counted(routed_reset_image, output):
    image, work = routed_reset_image
    log = logic_bench.simulate(image, work, [f"+force_unknown={output}"])
    assert summary(log)["unknown_outputs"] >= 1
    assert f"FAIL unknown output {output} " in log


def test_a_missing_routed_netlist_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench.flow, "WORK", tmp_path / "absent")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        logic_bench.main(["routed"])
    assert "make flow" in str(stopped.value.code)


BROKEN = {
    "compile_error": "module logic_bench; initial begin $display(\"failures = 0\") end endmodule\n",
    "crash": "module logic_bench; initial $fatal(1, \"stopped\"); endmodule\n",
    "no_summary": "module logic_bench; initial $display(\"failures = 0\"); endmodule\n",
    "unlisted_failure": "module logic_bench; initial begin $display(\"unknown_outputs = 0\");"
                        " $display(\"failures = 2\"); end endmodule\n",
}


@pytest.mark.parametrize("case", BROKEN)
def test_a_broken_bench_ends_with_an_error(tmp_path, monkeypatch, case):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "logic_bench.sv").write_text(BROKEN[case])
    monkeypatch.setattr(logic_bench, "FOLDER", folder)
    monkeypatch.setattr(logic_bench, "SOURCES", ())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        logic_bench.main([])
    assert stopped.value.code not in (0, None)
