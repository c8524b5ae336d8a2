import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "rutherm_ctrl.sv"]
BENCH = ROOT / "tests" / "rtl" / "tb_rutherm_ctrl.sv"

# sleep values through the co-simulation wrapper, MSB first
SLEEP = {
    "ctl": "0000" "1100" "0000000" "000000" "0" "0",
    "res": "0" * 22,
    "diff": "0" * 12,
}

WRAPPER_RESET_BENCH = """`timescale 1ns/1ps
module tb_cosim_reset;
  logic [9:0]  in_bus = 10'b0100000000;
  logic [22:0] ctl;
  logic [21:0] res;
  logic [11:0] diff;
  rutherm_cosim cosim (.*);
  initial begin
    #1 in_bus[8] = 1'b0;
    #5 $display("reset ctl = %b", ctl);
    $display("reset res = %b", res);
    $display("reset diff = %b", diff);
    #5 in_bus[8] = 1'b1;
    repeat (4) begin
      #31.25 in_bus[9] = 1'b1;
      #31.25 in_bus[9] = 1'b0;
    end
    $display("ctl = %b", ctl);
    $display("res = %b", res);
    $display("diff = %b", diff);
    $finish;
  end
endmodule
"""

# sky130_fd_sc_hd flip-flops with an asynchronous reset to 0 and no set
RESET_FLOPS = re.compile(r"sky130_fd_sc_hd__dfrt[pn]_\d+$")
FLOPS = re.compile(r"sky130_fd_sc_hd__(df|edf|sdf|dl)")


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
        for port, value in SLEEP.items():
            assert re.search(rf"^{when}{port} = {value}$", log, re.MULTILINE), log


class Netlist:
    def __init__(self, module):
        self.ports = {name: port["bits"] for name, port in module["ports"].items()}
        self.cells = module["cells"]
        self.names = {}
        for name, net in module["netnames"].items():
            if not name.startswith("$"):
                for index, bit in enumerate(net["bits"]):
                    self.names.setdefault(bit, f"{name}[{index}]")
        self.driver = {}
        self.loads = {}
        for name, cell in self.cells.items():
            for pin, bits in cell["connections"].items():
                for bit in bits:
                    if cell["port_directions"][pin] == "output":
                        self.driver[bit] = name
                    else:
                        self.loads.setdefault(bit, []).append((name, pin))

    def pins(self, name, direction):
        cell = self.cells[name]
        return {pin: bits[0] for pin, bits in cell["connections"].items()
                if cell["port_directions"][pin] == direction}

    def label(self, name):
        """A register by the net on its output, another cell by its type."""
        if not self.flop(name):
            return self.cells[name]["type"]
        return self.names.get(next(iter(self.pins(name, "output").values())), self.cells[name]["type"])

    def flop(self, name):
        return bool(FLOPS.match(self.cells[name]["type"]))

    def inputs(self, name):
        return self.pins(name, "input")

    def clocked_by(self, port):
        clock = self.ports[port][0]
        return [name for name in self.cells
                if self.flop(name) and clock in (self.inputs(name).get("CLK"), self.inputs(name).get("CLK_N"))]

    def flops_reached(self, bit):
        """Flip-flops whose data input depends on bit through combinational cells alone."""
        reached, seen, front = set(), set(), [bit]
        while front:
            for name, pin in self.loads.get(front.pop(), []):
                if self.flop(name):
                    if pin == "D":
                        reached.add(name)
                elif name not in seen:
                    seen.add(name)
                    front += self.pins(name, "output").values()
        return reached


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The logic mapped by yosys onto sky130_fd_sc_hd at tt_025C_1v80."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    liberty = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
               / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    work = tmp_path_factory.mktemp("mapped")
    script = (
        f"read_liberty -lib {liberty}; read_slang {RTL[0]}; synth -top rutherm_ctrl; "
        f"dfflibmap -liberty {liberty}; abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*; "
        f"opt_clean; write_json mapped.json"
    )
    # abc hangs where TMPDIR is long
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, cwd=work,
                         env={**os.environ, "TMPDIR": "/tmp"}, timeout=300)
    assert run.returncode == 0, run.stderr
    return Netlist(json.loads((work / "mapped.json").read_text())["modules"]["rutherm_ctrl"])


def test_ready_domain_maps_to_reset_flip_flops(mapped):
    ready = mapped.clocked_by("rdy")
    kinds = sorted({mapped.cells[name]["type"] for name in ready})
    assert len(ready) >= 20, kinds
    assert all(RESET_FLOPS.match(kind) for kind in kinds), kinds


def test_dac_outputs_are_one_gate_from_the_ready_register(mapped):
    ready = set(mapped.clocked_by("rdy"))
    conv = mapped.driver[mapped.ports["conv"][0]]
    assert mapped.flop(conv) and conv not in ready
    for port in ("dac_u", "dac_b", "dac_lsb", "dac_half"):
        for index, bit in enumerate(mapped.ports[port]):
            gate = mapped.driver[bit]
            sources = [mapped.driver.get(b) for b in mapped.inputs(gate).values()]
            assert not mapped.flop(gate), f"{port}[{index}] comes straight from a register"
            assert len(sources) == 2 and conv in sources and (set(sources) - {conv}) <= ready, \
                f"{port}[{index}] is driven by {mapped.label(gate)} from {[mapped.label(s) for s in sources if s]}"


def test_test_and_ton_are_taken_into_one_register(mapped):
    reached = {f"{port}[{index}]": sorted(mapped.label(name) for name in mapped.flops_reached(bit))
               for port in ("test", "ton") for index, bit in enumerate(mapped.ports[port])}
    assert all(len(flops) == 1 for flops in reached.values()), reached
    assert len({flops[0] for flops in reached.values()}) == 5, reached
