import json
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from measure import flow, logic
from measure.waveform import MeasureError, crossings

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rutherm_ctrl.sv"
VDD = 1.8


def case(name):
    return (CASES / name).read_text()


# report_power

def test_power_report_is_read():
    groups = logic.power_report(case("logic_power.rpt"))
    assert groups["Total"]["total"] == pytest.approx(1.282004e-4)
    assert groups["Clock"]["switching"] == pytest.approx(2.200922e-5)
    assert groups["Sequential"]["leakage"] == pytest.approx(1.224610e-9)
    assert logic.annotated_pins(case("logic_power.rpt")) == 1911


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Total                9.606531e-05", "Sum                  9.606531e-05"),
    lambda text: text.replace("Clock                3.572071e-05", "Clock                7.572071e-05"),
    lambda text: text.replace("1.282004e-04 100.0%", "2.282004e-04 100.0%"),
    lambda text: text + "Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n",
    lambda text: text.replace("8.017614e-06", "8.0l7614e-06"),
    lambda text: "Error: read_spef: 6_final.spef not found.\n" + text,
    lambda text: "",
])
def test_garbled_power_report_fails(change):
    with pytest.raises(MeasureError):
        logic.power_report(change(case("logic_power.rpt")))


# OpenSTA on one inverter whose output net carries 10 fF: each toggle switches 10 fF * (1.8 V)^2 / 2 = 16.2 fJ

def inverter_record(path, toggles, microseconds):
    lines = ["$timescale 1ps $end", "$scope module bench $end", "$scope module dut $end",
             "$var wire 1 ! clk $end", "$var wire 1 \" a $end", "$var wire 1 # y $end", "$upscope $end",
             "$upscope $end", "$enddefinitions $end", "#0", "0!", "0\"", "1#"]
    steps = 2 * toggles
    spacing = int(microseconds * 1e6 / steps)
    clock, level = 0, 0
    for step in range(1, steps + 1):
        clock ^= 1
        lines += [f"#{step * spacing}", f"{clock}!"]
        if step % 2 == 0:
            level ^= 1
            lines += [f"{level}\"", f"{1 - level}#"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("toggles, microseconds", [(100, 1.0), (100, 2.0), (200, 1.0)])
def test_switching_energy_of_a_known_net(tmp_path, toggles, microseconds):
    liberty, supply = logic.liberty("tt")
    vcd = inverter_record(tmp_path / "inverter.vcd", toggles, microseconds)
    energy, seconds, pins = logic.vcd_energy(liberty, CASES / "power_case.v", CASES / "power_case.spef", vcd,
                                             tmp_path, clocks=("clk",), scope="bench/dut")
    assert seconds == pytest.approx(microseconds * 1e-6, rel=1e-3)
    assert energy["Combinational"]["switching"] == pytest.approx(toggles * 0.5 * 0.01 * supply ** 2, rel=0.01)
    assert energy["Total"]["internal"] > 0


def test_a_clock_that_does_not_toggle_fails(tmp_path):
    vcd = inverter_record(tmp_path / "inverter.vcd", 10, 1.0)
    vcd.write_text(vcd.read_text().replace("1!\n", "0!\n"))
    liberty, _ = logic.liberty("tt")
    with pytest.raises(MeasureError, match="clk"):
        logic.vcd_energy(liberty, CASES / "power_case.v", CASES / "power_case.spef", vcd, tmp_path,
                         clocks=("clk",), scope="bench/dut")


def test_an_unknown_process_fails():
    with pytest.raises(MeasureError, match="nokit"):
        logic.liberty("nokit")


def test_missing_routed_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="make flow"):
        logic.leakage_nw("tt", folder=tmp_path)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_PROCESS"):
        logic.leakage_nw(folder=tmp_path)


# a record that the logic itself would make: START, CLK and one RDY train in each enable window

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
    """Replay START and CLK on the RTL with RDY added to each enable window in turn, until both conversions have
    theirs, and write the record that the whole-circuit bench would have made."""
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
            events += [(at - 200, "dec", bit), (at, "rdy", 1), (at + 1000, "rdy", 0)]
        with tempfile.TemporaryDirectory() as folder:
            outputs, vcd = logic.run_replay(sorted(events), (1, int(END * 1e12)), folder, [RTL])
            toggles, _, _ = logic.vcd_toggles(vcd.read_text())
        seconds = {bit: sorted(t * 1e-12 for t in times) for bit, times in toggles.items()}
        found = list(zip(seconds["cmp_en"][0::2], seconds["cmp_en"][1::2]))[:2]
        if found == enables:
            break
        enables = found
    times = np.arange(0.0, END, STEP)
    data = {"time": times, "vdd": np.full(times.shape, VDD),
            "start": VDD * level(times, 0, [200e-9, 500e-9]),
            "clk": VDD * level(times, 0, [n * PERIOD / 2 for n in range(1, int(END / (PERIOD / 2)))]),
            "done": VDD * level(times, 0, seconds["done"][:1]),
            "ready_toggle": level(times, 0, ready_times(enables))}
    windows = []
    for end in ("enda_hi", "endb_hi"):
        on, off = seconds[end][:2]
        sample = [time for time in seconds["samp_top"] if on < time < off][0]
        windows.append((on, sample, off))
    return data, windows, outputs


@pytest.fixture(scope="module")
def record():
    return replay_record()


@pytest.fixture(scope="module")
def routed_netlist():
    try:
        return flow.built() / "6_final.v"
    except flow.ReportError as error:
        pytest.fail(f"no routed netlist: {error}")


CODE_TRIPLE = (CODES[0] >> 1, CODES[1] >> 1, CODES[0] - CODES[1])


def test_replay_of_the_routed_netlist_gives_the_run_codes(record, routed_netlist):
    data, windows, outputs = record
    assert (outputs["d1"], outputs["d2"]) == CODE_TRIPLE[:2]
    parts = logic.replay_energy(data, VDD, windows, CODE_TRIPLE, process="tt", folder=routed_netlist.parent)
    # the gated logic takes about 186 pJ over this record, so a factor of 2 either way fails
    assert 130 < parts["total"] < 280
    assert 0.2 < parts["clock"] / parts["total"] < 0.8
    done = crossings(data["time"], data["done"], VDD / 2, "rise")[0]
    assert parts["record_ns"] == pytest.approx((done - 200e-9) * 1e9 + 21, abs=0.6)
    assert logic.energy_nj(data, VDD, windows, CODE_TRIPLE, process="tt",
                           folder=routed_netlist.parent) == pytest.approx(parts["total"] * 1e-3)


def test_energy_scales_with_the_square_of_the_supply(record, routed_netlist):
    data, windows, _ = record
    nominal = logic.replay_energy(data, VDD, windows, CODE_TRIPLE, process="tt", folder=routed_netlist.parent)
    low = logic.replay_energy({**data, "vdd": data["vdd"] * 0.9, "start": data["start"] * 0.9,
                               "clk": data["clk"] * 0.9, "done": data["done"] * 0.9}, VDD * 0.9, windows,
                              CODE_TRIPLE, process="tt", folder=routed_netlist.parent)
    assert low["total"] == pytest.approx(0.81 * nominal["total"], rel=1e-6)


def test_missing_routed_netlist_fails_the_energy(record, tmp_path):
    data, windows, _ = record
    with pytest.raises(MeasureError, match="make flow"):
        logic.energy_nj(data, VDD, windows, CODE_TRIPLE, process="tt", folder=tmp_path)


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
def test_replay_whose_codes_differ_fails(record, routed_netlist, change):
    data, windows, _ = record
    with pytest.raises(MeasureError, match="the replay gives"):
        logic.replay_energy(change(data), VDD, windows, CODE_TRIPLE, process="tt", folder=routed_netlist.parent)


def test_difference_that_does_not_follow_fails(record):
    data, windows, _ = record
    with pytest.raises(MeasureError, match="does not follow"):
        logic.stimulus(data, VDD, windows, (CODES[0] >> 1, CODES[1] >> 1, 3))


# flip-flops

def rtl_registers(folder):
    """The RTL's flip-flops before any optimisation (yosys proc), each as the list of names of its bit."""
    script = f"read_slang {RTL}; proc; opt_clean; write_json {folder}/registers.json"
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    assert run.returncode == 0, run.stderr
    module = json.loads((Path(folder) / "registers.json").read_text())["modules"]["rutherm_ctrl"]
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, []).append(name if len(net["bits"]) == 1 else f"{name}[{index}]")
    registers = [names[bit] for cell in module["cells"].values() if "dff" in cell["type"]
                 for bit in cell["connections"]["Q"]]
    assert len(registers) > 50
    return registers


def values_visited(bits, first, toggles):
    """The distinct values that a group of bits took, from their first levels and toggle times."""
    events = sorted({time for bit in bits for time in toggles.get(bit, ())})
    state = {bit: first.get(bit, "0") for bit in bits}
    seen = {tuple(state[bit] for bit in bits)}
    for time in events:
        for bit in bits:
            if time in toggles.get(bit, ()):
                state[bit] = "1" if state[bit] == "0" else "0"
        seen.add(tuple(state[bit] for bit in bits))
    return len(seen)


def base(name):
    return name.split("[")[0]


def missed_flip_flops(registers, rtl, routed):
    """RTL flip-flops that toggle in the RTL record but not in the routed one.

    registers lists the names of each RTL flip-flop's bit; rtl and routed are (toggles, first levels) of the two
    records, the routed one holding each flip-flop's Q under its instance, which yosys names after the register
    bit. A register that synthesis encoded afresh (a state machine) has another width, and must visit as many
    values instead.
    """
    (rtl_toggles, rtl_first), (routed_toggles, routed_first) = rtl, routed
    flops = {}
    for pin in routed_toggles.keys() | routed_first.keys():
        instance, _, name = pin.rpartition("/")
        if name == "Q" and "$_" in instance:
            flops[instance.split("$_")[0]] = pin
    names = [next((alias for alias in aliases if alias in flops), aliases[0]) for aliases in registers]
    absent = [name for name in names if name not in rtl_first]
    if absent:
        raise AssertionError(f"RTL flip-flops missing from the RTL record: {absent}")
    widths, routed_widths = {}, {}
    for name in names:
        widths[base(name)] = widths.get(base(name), 0) + 1
    for name in flops:
        routed_widths[base(name)] = routed_widths.get(base(name), 0) + 1

    missed, recoded = [], {}
    for name in names:
        if not rtl_toggles.get(name):
            continue
        if widths[base(name)] != routed_widths.get(base(name)):
            recoded.setdefault(base(name), []).append(name)
        elif not routed_toggles.get(flops[name]):
            missed.append(name)
    for register, bits in recoded.items():
        routed_bits = sorted(pin for name, pin in flops.items() if base(name) == register)
        rtl_values = values_visited(bits, rtl_first, rtl_toggles)
        routed_values = values_visited(routed_bits, routed_first, routed_toggles)
        if routed_values != rtl_values:
            missed.append(f"{register} ({rtl_values} values in the RTL, {routed_values} routed)")
    return missed, recoded


def test_missed_flip_flops_are_found():
    registers = [["count[0]"], ["count[1]"], ["busy", "busy_copy"], ["state[0]"], ["state[1]"]]
    rtl = ({"count[0]": [10, 20], "count[1]": [20], "busy_copy": [5], "state[0]": [10, 30], "state[1]": [20]},
           {"count[0]": "0", "count[1]": "0", "busy": "0", "busy_copy": "0", "state[0]": "0", "state[1]": "0"})
    flops = ["count[0]$_DFF_/Q", "count[1]$_DFF_/Q", "busy$_DFF_/Q", "state[0]$_DFF_/Q", "state[1]$_DFF_/Q",
             "state[2]$_DFF_/Q"]
    first = {pin: "0" for pin in flops}
    first["state[0]$_DFF_/Q"] = "1"
    toggles = {"count[0]$_DFF_/Q": [10, 20], "busy$_DFF_/Q": [5], "state[0]$_DFF_/Q": [10],
               "state[1]$_DFF_/Q": [10, 20], "state[2]$_DFF_/Q": [20]}
    missed, recoded = missed_flip_flops(registers, rtl, (toggles, first))
    assert recoded == {"state": ["state[0]", "state[1]"]}
    assert missed == ["count[1]", "state (4 values in the RTL, 3 routed)"]
    toggles.update({"count[1]$_DFF_/Q": [20], "state[2]$_DFF_/Q": [20, 30]})
    assert missed_flip_flops(registers, rtl, (toggles, first))[0] == []


def test_replay_toggles_every_flip_flop_that_toggles_in_the_rtl(record, routed_netlist, tmp_path):
    data, windows, _ = record
    events, window = logic.stimulus(data, VDD, windows, CODE_TRIPLE)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "routed").mkdir()
    _, rtl_vcd = logic.run_replay(events, window, tmp_path / "rtl", [RTL])
    _, routed_vcd = logic.run_replay(events, window, tmp_path / "routed", logic.gate_sources(routed_netlist))
    rtl_toggles, rtl_first, _ = logic.vcd_toggles(rtl_vcd.read_text())
    routed_toggles, routed_first, _ = logic.vcd_toggles(routed_vcd.read_text())
    missed, recoded = missed_flip_flops(rtl_registers(tmp_path), (rtl_toggles, rtl_first),
                                        (routed_toggles, routed_first))
    assert "state" in recoded
    assert not missed, f"flip-flops that toggle in the RTL run but not in the replay: {missed}"


def test_leakage_of_the_routed_netlist(routed_netlist):
    typical = logic.leakage_nw("tt", folder=routed_netlist.parent)
    hot = logic.leakage_nw("ss", folder=routed_netlist.parent)
    assert 1 < typical < 20
    assert hot > 100 * typical


def test_toggle_lag_is_read_from_the_logic_include(tmp_path):
    include = tmp_path / "logic.inc"
    include.write_text(".model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p\n"
                       ".model result_bit dac_bridge out_low=0 out_high=1 t_rise=300p t_fall=300p\n"
                       ".model ready_toggle d_tff clk_delay=20p set_delay=10p\n")
    assert logic.toggle_lag(include) == pytest.approx(220e-12)
    assert logic.toggle_lag() == pytest.approx(110e-12)


def test_toggle_lag_without_a_delay_fails(tmp_path):
    include = tmp_path / "logic.inc"
    include.write_text(".model logic_in adc_bridge in_low=0.9 in_high=0.9\n"
                       ".model result_bit dac_bridge t_rise=100p\n.model ready_toggle d_tff clk_delay=10p\n")
    with pytest.raises(MeasureError):
        logic.toggle_lag(include)
    with pytest.raises(MeasureError):
        logic.toggle_lag(tmp_path / "missing.inc")
