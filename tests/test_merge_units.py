import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_units.py"
spec = importlib.util.spec_from_file_location("merge_units", SCRIPT)
merge_units = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_units)

MIM = "sky130_fd_pr__cap_mim_m3_1"
NETLIST = f""".subckt cdac TOPP PS PU1 VDD VSS
X0 TOPP PS {MIM} l=1.25 w=1.25
X1 TOPP PU1 {MIM} l=1.25 w=1.25
X2 TOPP PS {MIM} l=1.25 w=1.25
X3 PU1 d VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 PS TOPP {MIM} l=1.25 w=1.25
X5 TOPP PS {MIM} l=2.5 w=1.25
X6 TOPP PS {MIM} l=1.25 w=1.25
C0 TOPP VSS 2.5e-15
.ends
""".splitlines(keepends=True)


def test_parallel_equal_units_become_one_device_and_the_rest_stays():
    lines = merge_units.merge(NETLIST)
    mims = [line.split() for line in lines if MIM in line]
    counted = {(f[1], f[2], f[4], f[5]): f[6:] for f in mims}
    assert counted[("TOPP", "PS", "w=1.25", "l=1.25")] == ["m=3", "mult=3"]
    assert counted[("TOPP", "PU1", "w=1.25", "l=1.25")] == ["m=1", "mult=1"]
    # the other orientation and the other size are other devices
    assert counted[("PS", "TOPP", "w=1.25", "l=1.25")] == ["m=1", "mult=1"]
    assert counted[("TOPP", "PS", "w=1.25", "l=2.5")] == ["m=1", "mult=1"]
    assert len(mims) == 4
    assert sum(int(f[6][2:]) for f in mims) == 6
    for kept in (NETLIST[0], NETLIST[4], NETLIST[8], NETLIST[9]):
        assert kept in lines
    # the first group stands where its first unit stood
    assert lines[1].split()[1:3] == ["TOPP", "PS"]


def test_a_garbled_mim_line_fails():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge([f"X0 TOPP PS {MIM} w=1.25\n"])
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge([f"X0 TOPP PS {MIM} w=1.25 l=1.25 m=2\n"])


def test_a_netlist_without_units_or_a_missing_file_fails(tmp_path):
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(NETLIST[4:5])
    status = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True)
    assert status.returncode != 0
    assert not (tmp_path / "out.spice").exists()
