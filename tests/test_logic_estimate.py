import tempfile
from pathlib import Path

import numpy as np
import pytest

from measure import logic
from measure.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "logic_cells.lib"
NETLIST = CASES / "logic_mapped.v"
VDD = 1.8


def wired(pins, fanout):
    return pins + logic.WIRE_PF + logic.WIRE_PER_FANOUT_PF * fanout


def case_energy(vdd):
    netlist = logic.Netlist(NETLIST)
    cells = logic.read_liberty([kind for kind, _, _ in netlist.cells], LIBERTY)
    clock = set(range(10, 110, 10))
    toggles = {"clk": clock, "rdy": {15, 35, 55, 75}, "_0_": {15, 35, 55, 75}, "done": {20, 60, 95},
               "rst_n": {95}}
    return logic.energy_pj(netlist, cells, toggles, vdd)


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_known_toggles_give_known_energy(vdd):
    # inverter 0.007 pJ a toggle, flip-flop output 0.02 from the clock and 0.05 from reset, clock pin 0.015
    internal = (4 * 0.007 + 2 * 0.02 + 0.05 + 10 * 0.015) * (vdd / 1.8) ** 2
    loads = {"clk": (10, wired(0.0017, 1)), "rst_n": (1, wired(0.0032, 1)), "rdy": (4, wired(0.002, 1)),
             "_0_": (4, wired(0.0018, 1)),
             "done": (3, logic.WIRE_PF + logic.RESULT_LOAD_PF + logic.ANALOG_LOAD_PF)}
    switching = sum(count * load for count, load in loads.values()) * vdd ** 2 / 2
    parts = case_energy(vdd)
    assert parts["internal"] == pytest.approx(internal, rel=1e-9)
    assert parts["switching"] == pytest.approx(switching, rel=1e-9)
    assert parts["total"] == pytest.approx(internal + switching, rel=1e-9)


def test_leakage_is_the_liberty_sum():
    assert logic.leakage_nw(NETLIST, LIBERTY) == pytest.approx(0.005 + 0.012)


def test_assign_joins_nets():
    netlist = logic.Netlist(NETLIST)
    assert netlist.port_bits("flag") == ["done", "0"]


@pytest.mark.parametrize("change", [
    lambda text: text[:text.index('pin ("Q")')],
    lambda text: text.replace('"0.0200000000, 0.0200000000"', '"0.02O0000000, 0.0200000000"'),
    lambda text: text.replace("cell_leakage_power : 0.0120000000;", ""),
    lambda text: text.replace('leakage_power_unit : "1nW";', ""),
    lambda text: text.replace('"0.0100000000, 0.0100000000", \\', '"0.0100000000", \\'),
    lambda text: text.replace('cell ("sky130_fd_sc_hd__inv_1")', 'cell ("sky130_fd_sc_hd__inv_2")'),
    lambda text: text.replace('direction : "output";', ""),
])
def test_garbled_liberty_fails(tmp_path, change):
    path = tmp_path / "garbled.lib"
    path.write_text(change(LIBERTY.read_text()))
    with pytest.raises(MeasureError):
        logic.leakage_nw(NETLIST, path)
        netlist = logic.Netlist(NETLIST)
        logic.energy_pj(netlist, logic.read_liberty(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"], path),
                        {}, VDD)


def test_missing_netlist_and_liberty_fail(tmp_path):
    with pytest.raises(MeasureError, match="mapped netlist"):
        logic.leakage_nw(tmp_path / "absent.v", LIBERTY)
    with pytest.raises(MeasureError, match="cannot read"):
        logic.leakage_nw(NETLIST, tmp_path / "absent.lib")
    with pytest.raises(MeasureError, match="make rtl"):
        logic.run_replay([(0, "clk", 0)], tmp_path, tmp_path / "absent.v")


def test_undeclared_net_fails(tmp_path):
    path = tmp_path / "mapped.v"
    path.write_text(NETLIST.read_text().replace(".D(_0_)", ".D(_9_)"))
    with pytest.raises(MeasureError, match="_9_"):
        logic.Netlist(path)


# a record that the mapped logic itself would make: START, CLK and one RDY train in each enable window

PERIOD = 62.5e-9
STEP = 0.5e-9
END = 4.4e-6
CODES = (0b10110011011, 0b01101100100)


def level(times, initial, toggles):
    value = np.full(times.shape, float(initial))
    for when in sorted(toggles):
        value = np.where(times >= when, 1.0 - value, value)
    return value


def ready_times(enables):
    return [on + 5e-9 + 6e-9 * index for on, _ in enables for index in range(11)]


def replay_record():
    """Replay START and CLK with RDY added to each enable window in turn, until both conversions have theirs."""
    clock = [(int(round(n * PERIOD / 2 * 1e12)), "clk", n % 2) for n in range(1, int(END / (PERIOD / 2)))]
    base = [(0, "rst_n", 0), (50000, "rst_n", 1), (0, "test", 0), (0, "ton", 0), (200000, "start", 1),
            (500000, "start", 0)] + clock
    enables = []
    for _ in range(4):
        events = list(base)
        for index, time in enumerate(ready_times(enables)):
            code = CODES[index // 11]
            bit = (code >> (10 - index % 11)) & 1
            at = int(round(time * 1e12))
            events += [(at - 200, "dec", bit), (at, "rdy", 1), (at + 1430, "rdy", 0)]
        with tempfile.TemporaryDirectory() as folder:
            outputs, vcd = logic.run_replay(sorted(events), folder)
        toggles = logic.vcd_toggles(vcd, 0, int(END * 1e12))
        seconds = {bit: sorted(t * 1e-12 for t in times) for bit, times in toggles.items()}
        found = list(zip(seconds["cmp_en"][0::2], seconds["cmp_en"][1::2]))[:2]
        if found == enables:
            break
        enables = found
    times = np.arange(0.0, END, STEP)
    ready = ready_times(enables)
    data = {"time": times, "vdd": np.full(times.shape, VDD),
            "start": VDD * level(times, 0, [200e-9, 500e-9]),
            "clk": VDD * level(times, 0, [n * PERIOD / 2 for n in range(1, int(END / (PERIOD / 2)))]),
            "done": VDD * level(times, 0, seconds["done"][:1]),
            "ready_toggle": level(times, 0, ready)}
    windows = []
    for end in ("enda_hi", "endb_hi"):
        on, off = seconds[end][:2]
        sample = [time for time in seconds["samp_top"] if on < time < off][0]
        windows.append((on, sample, off))
    return data, windows, outputs


@pytest.fixture(scope="module")
def record():
    if not logic.NETLIST.is_file():
        pytest.fail("no mapped netlist: run make rtl")
    return replay_record()


def test_replay_of_the_mapped_netlist_gives_the_run_codes(record):
    data, windows, outputs = record
    d1, d2 = CODES[0] >> 1, CODES[1] >> 1
    diff = CODES[0] - CODES[1]
    assert (outputs["d1"], outputs["d2"]) == (d1, d2)
    parts = logic.replay_energy(data, VDD, windows, (d1, d2, diff))
    assert parts["toggles"] > 1000
    assert 0.05e3 < parts["total"] < 1e3
    assert logic.energy_nj(data, VDD, windows, (d1, d2, diff)) == pytest.approx(parts["total"] * 1e-3)


def cut_last_decisions(data):
    # the last three RDY edges of the second conversion are lost, so the watchdog ends it
    toggle = data["ready_toggle"]
    last = np.nonzero(np.diff(toggle) != 0)[0][-3]
    return {**data, "ready_toggle": np.where(np.arange(toggle.size) > last, toggle[last], toggle)}


def late_start(data):
    # START three CLK cycles later moves both enable windows away from the RDY edges
    shift = int(round(3 * PERIOD / STEP))
    start = np.concatenate([np.zeros(shift), data["start"][:-shift]])
    return {**data, "start": start}


@pytest.mark.parametrize("change", [cut_last_decisions, late_start])
def test_replay_whose_codes_differ_fails(record, change):
    data, windows, _ = record
    codes = (CODES[0] >> 1, CODES[1] >> 1, CODES[0] - CODES[1])
    with pytest.raises(MeasureError, match="the replay gives"):
        logic.replay_energy(change(data), VDD, windows, codes)


def test_difference_that_does_not_follow_fails(record):
    data, windows, _ = record
    with pytest.raises(MeasureError, match="does not follow"):
        logic.stimulus(data, VDD, windows, (CODES[0] >> 1, CODES[1] >> 1, 3))
