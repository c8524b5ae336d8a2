import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "rutherm_ctrl.sv"]
BENCH = ROOT / "tests" / "rtl" / "tb_rutherm_ctrl.sv"

# sleep values through the co-simulation wrapper, MSB first
SLEEP_CTL = "0000" "1100" "0000000" "000000" "0"
SLEEP_RES = "0" * 32

WRAPPER_RESET_BENCH = """`timescale 1ns/1ps
module tb_cosim_reset;
  logic [9:0]  in_bus = 10'b0100000000;
  logic [21:0] ctl;
  logic [31:0] res;
  rutherm_cosim cosim (.*);
  initial begin
    #1 in_bus[8] = 1'b0;
    #5 $display("reset ctl = %b", ctl);
    $display("reset res = %b", res);
    #5 in_bus[8] = 1'b1;
    repeat (4) begin
      #31.25 in_bus[9] = 1'b1;
      #31.25 in_bus[9] = 1'b0;
    end
    $display("ctl = %b", ctl);
    $display("res = %b", res);
    $finish;
  end
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_and_run(sources, work):
    image = work / "sim.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
        capture_output=True,
        text=True,
    )
    assert build.returncode == 0, build.stderr
    run = subprocess.run(
        [tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=work
    )
    assert run.returncode == 0, run.stderr
    return run.stdout


def summary(log):
    """Counts printed at the end of the logic testbench."""
    counts = {}
    for name in ("failures", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one '{name} =' line, found {len(found)}")
        if not found[0].isdigit():
            raise ValueError(f"'{name} = {found[0]}' is not a count")
        counts[name] = int(found[0])
    return counts


def test_summary_reads_counts():
    log = "measurement_clk = 61\nunknown_outputs = 0\nfailures = 3\n"
    assert summary(log) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize(
    "log",
    [
        "",
        "unknown_outputs = 0\n",
        "failures = 0\n",
        "unknown_outputs = 0\nfailures = x\n",
        "unknown_outputs = 0\nfailures = 0\nfailures = 0\n",
        "unknown_outputs = -1\nfailures = 0\n",
    ],
)
def test_summary_rejects_missing_or_garbled(log):
    with pytest.raises(ValueError):
        summary(log)


def test_logic_bench(tmp_path):
    log = compile_and_run(RTL + [BENCH], tmp_path)
    (tmp_path / "bench.log").write_text(log)
    counts = summary(log)
    fails = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert counts["unknown_outputs"] == 0, "\n".join(fails[:20])
    assert counts["failures"] == 0, "\n".join(fails[:20])
    assert not fails, "\n".join(fails[:20])


def test_cosim_wrapper_resets_to_sleep(tmp_path):
    bench = tmp_path / "tb_cosim_reset.sv"
    bench.write_text(WRAPPER_RESET_BENCH)
    log = compile_and_run(RTL + [ROOT / "rtl" / "rutherm_cosim.sv", bench], tmp_path)
    for when in ("reset ", ""):
        assert re.search(rf"^{when}ctl = {SLEEP_CTL}$", log, re.MULTILINE), log
        assert re.search(rf"^{when}res = {SLEEP_RES}$", log, re.MULTILINE), log
