"""Energy and leakage of the control logic, from the routed netlist of the flow and its SPEF, by OpenSTA.

The logic runs in d_cosim and draws no current in the simulation. A run's START, TON, CLK cycles and decisions are
replayed on the routed netlist in Icarus with the kit's cell models, and OpenSTA's report_power takes the replay's
activity from its VCD (read_vcd). The energy is that power times the length of the replay's record.
"""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from measure import flow
from measure.waveform import MeasureError, crossings

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
MODELS = KIT / "verilog"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
LOGIC_INCLUDE = ROOT / "benches" / "rutherm_logic.inc"

# the kit has no sky130_fd_sc_hd Liberty at the slow and fast corners' own supplies and temperatures, so each
# process takes its nearest one, and energy is scaled with the square of the supply
LIBERTY = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# replay timing: DEC is set this long before RDY rises, and RDY stays high this long. Neither bears on the energy,
# since OpenSTA takes the RDY tree's activity from the clock's period
DECISION_LEAD_PS = 200
READY_PULSE_PS = 1000
TRACK_BASE = 22
AFTER_DONE_PS = 20000
BEFORE_START_PS = 1000
RESET_RELEASE_PS = 50000

INPUTS = ("clk", "rst_n", "start", "test", "ton", "rdy", "dec")
CLOCKS = ("clk", "rdy", "start")
CODE_BITS = 11


def liberty(process):
    """The Liberty file and its supply for a process corner (tt, ss or ff)."""
    if process not in LIBERTY:
        raise MeasureError(f"no sky130_fd_sc_hd Liberty is chosen for process {process!r}")
    name = LIBERTY[process]
    supply = re.search(r"_(\d)v(\d\d)\.lib$", name)
    return KIT / "lib" / name, int(supply.group(1)) + int(supply.group(2)) / 100


def corner_liberty():
    """The Liberty of the corner that signoff runs, from SIGNOFF_PROCESS."""
    if "SIGNOFF_PROCESS" not in os.environ:
        raise MeasureError("SIGNOFF_PROCESS is not set, so the logic's Liberty corner is unknown")
    return liberty(os.environ["SIGNOFF_PROCESS"])


def routed(folder=None):
    """The routed netlist and its SPEF, from the flow build (make flow) unless a folder is given."""
    if folder is None:
        try:
            folder = flow.built()
        except flow.ReportError as error:
            raise MeasureError(str(error)) from error
    folder = Path(folder).resolve()
    netlist, spef = folder / "6_final.v", folder / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file() or path.stat().st_size == 0:
            raise MeasureError(f"no routed {path.name} in {folder}: run make flow")
    return netlist, spef


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed")
    return path


# replay

def model_delay(text, model, parameter):
    """A delay in seconds given to an XSPICE model of the logic's include, such as rise_delay=50p."""
    found = re.search(rf"^\.model\s+{model}\s+\S+\s+(.*)$", text, re.MULTILINE)
    value = found and re.search(rf"\b{parameter}=(\d+(?:\.\d+)?)([pn])\b", found.group(1))
    if not value:
        raise MeasureError(f"benches/rutherm_logic.inc gives no {parameter} for {model}")
    return float(value.group(1)) * {"p": 1e-12, "n": 1e-9}[value.group(2)]


def toggle_lag(include=LOGIC_INCLUDE):
    """How much later the record's RDY toggle crosses half way than RDY itself, in seconds.

    The toggle is clocked by the logic's input of RDY, so it lags RDY by the input bridge's delay, the flip-flop's
    delay and half of the output bridge's edge. The replay's CLK events are CLK's own crossings, which the logic
    takes one input bridge's delay later, as it takes RDY.
    """
    try:
        text = Path(include).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {include}: {error.strerror}") from error
    return (model_delay(text, "logic_in", "rise_delay") + model_delay(text, "ready_toggle", "clk_delay")
            + model_delay(text, "result_bit", "t_rise") / 2)


def stimulus(data, vdd, windows, codes):
    """Input events (time in ps, input, value) that replay a conversion record, and the record's window in ps.

    codes holds D1, D2 and DIFF in half codes. The half-code bits are found from DIFF - 2 (D1 - D2), and where
    that is 0 both are taken as 0, which gives the same outputs. The SAR decisions are the code bits, most
    significant first, given to the RDY edges of each conversion in turn. The window runs from just before START
    to 20 ns after DONE.
    """
    t = data["time"]
    half = vdd / 2
    d1, d2, diff = codes
    offset = diff - 2 * (d1 - d2)
    if offset not in (-1, 0, 1):
        raise MeasureError(f"DIFF = {diff} half codes does not follow from D1 = {d1} and D2 = {d2}")
    full = ((2 * d1 + (offset == 1)), (2 * d2 + (offset == -1)))

    def ps(seconds):
        return int(round(seconds * 1e12))

    start = crossings(t, data["start"], half, "rise")
    done = crossings(t, data["done"], half, "rise")
    if start.size == 0 or done.size == 0 or done[-1] <= start[0]:
        raise MeasureError("the record has no START followed by DONE")
    begin = ps(start[0]) - BEFORE_START_PS
    end = ps(done[done > start[0]][0]) + AFTER_DONE_PS
    if begin <= RESET_RELEASE_PS:
        raise MeasureError("START comes before the replay's reset is released")

    events = [(0, "rst_n", 0), (RESET_RELEASE_PS, "rst_n", 1), (0, "test", 0)]
    for edge, value in (("rise", 1), ("fall", 0)):
        events += [(ps(time), "start", value) for time in crossings(t, data["start"], half, edge) if ps(time) < end]
        events += [(ps(time), "clk", value) for time in crossings(t, data["clk"], half, edge) if ps(time) < end]

    # on-time trim from the first bridge pulse, in CLK cycles
    on, _, off = windows[0]
    rises = crossings(t, data["clk"], half, "rise")
    period = float(np.median(np.diff(rises)))
    trim = int(round((off - on) / period)) - TRACK_BASE
    if not -8 <= trim <= 7:
        raise MeasureError(f"a bridge pulse of {(off - on) * 1e9:.0f} ns gives TON = {trim}, outside -8 to 7")
    events.append((0, "ton", trim & 15))

    # RDY is taken back from the record's toggle to its own crossings, so that it meets CLK as in the run: a last
    # decision close to a CLK edge otherwise reaches the synchroniser one cycle later than in the run
    toggle = data["ready_toggle"]
    ready = np.sort(np.concatenate([crossings(t, toggle, 0.5, "rise"), crossings(t, toggle, 0.5, "fall")]))
    ready = ready - toggle_lag()
    spans = ((windows[0][1], windows[1][0]), (windows[1][1], t[-1]))
    for code, (first, last) in zip(full, spans):
        inside = [time for time in ready if first < time < last]
        for index, time in enumerate(inside):
            bit = (code >> (CODE_BITS - 1 - index)) & 1 if index < CODE_BITS else 0
            events += [(ps(time) - DECISION_LEAD_PS, "dec", bit), (ps(time), "rdy", 1),
                       (ps(time) + READY_PULSE_PS, "rdy", 0)]
    return sorted(events), (begin, end)


BENCH = """`timescale 1ps/1ps
module replay;
  reg clk = 1'b0, rst_n = 1'b0, start = 1'b0, test = 1'b0, rdy = 1'b0, dec = 1'b0;
  reg [3:0] ton = 4'd0;
  wire enda_hi, endb_hi, mux_test, mux_swap, samp_top, samp, conv, cmp_en, dac_lsb, dac_half, done, err;
  wire [6:0] dac_u;
  wire [5:0] dac_b;
  wire [9:0] d1, d2;
  wire [11:0] diff;
  integer file, status, when, signal, value, first, last;

  rutherm_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .test(test), .ton(ton), .rdy(rdy), .dec(dec),
    .enda_hi(enda_hi), .endb_hi(endb_hi), .mux_test(mux_test), .mux_swap(mux_swap), .samp_top(samp_top),
    .samp(samp), .conv(conv), .cmp_en(cmp_en), .dac_u(dac_u), .dac_b(dac_b), .dac_lsb(dac_lsb),
    .dac_half(dac_half), .d1(d1), .d2(d2), .diff(diff), .done(done), .err(err));

  initial begin
    if (!$value$plusargs("first=%d", first) || !$value$plusargs("last=%d", last))
      $fatal(1, "the record window is not given");
    #(first);
    $dumpfile("replay.vcd");
    $dumpvars(2, dut);
    #(last - first);
    $display("replay d1 = %0d", d1);
    $display("replay d2 = %0d", d2);
    $display("replay diff = %0d", diff);
    $display("replay done = %0d", done);
    $display("replay err = %0d", err);
    $dumpflush;
    $finish;
  end

  initial begin
    file = $fopen("stimulus.txt", "r");
    while ($fscanf(file, "%d %d %d\\n", when, signal, value) == 3) begin
      if (when > $time)
        #(when - $time);
      case (signal)
        0: clk = value;
        1: rst_n = value;
        2: start = value;
        3: test = value;
        4: ton = value;
        5: rdy = value;
        6: dec = value;
      endcase
    end
  end
endmodule
"""


def run_replay(events, window, work, sources):
    """Run the events on the logic given by its sources (a netlist, or RTL); returns the outputs and the VCD path.

    A netlist of kit cells is built with the kit's functional models, which have no delay.
    """
    work = Path(work).resolve()
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"no logic source at {source}")
    (work / "replay.v").write_text(BENCH)
    (work / "stimulus.txt").write_text("".join(f"{when} {INPUTS.index(name)} {value}\n"
                                               for when, name, value in events))
    image = work / "replay.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-s", "replay", "-o", str(image),
                            str(work / "replay.v"), *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog could not build the replay: {build.stderr.strip()[:400]}")
    begin, end = window
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+first={begin}", f"+last={end}"], capture_output=True,
                         text=True, cwd=work, timeout=600)
    if run.returncode != 0:
        raise MeasureError(f"the replay failed: {run.stderr.strip()[:400]}")
    outputs = {}
    for name in ("d1", "d2", "diff", "done", "err"):
        found = re.findall(rf"^replay {name} = (\d+)$", run.stdout, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the replay printed no {name}")
        outputs[name] = int(found[0])
    vcd = work / "replay.vcd"
    if not vcd.is_file():
        raise MeasureError("the replay wrote no VCD")
    return outputs, vcd


def gate_sources(netlist):
    return [netlist, MODELS / "primitives.v", MODELS / "sky130_fd_sc_hd.v"]


def vcd_toggles(text, depth=2):
    """Toggles of every bit in a VCD, 0 to 1 or 1 to 0, named by its path below the first depth scopes.

    Returns the toggle times of each bit, the first known level of each bit, and the record's first and last time.
    """
    names = {}
    scopes = []
    head, _, body = text.partition("$enddefinitions")
    if not body:
        raise MeasureError("the VCD has no definitions")
    for word in re.finditer(r"\$scope\s+\w+\s+(\S+)\s+\$end|\$upscope\s+\$end|"
                            r"\$var\s+(\w+)\s+(\d+)\s+(\S+)\s+(\S+)\s*(\[[^\]]+\])?\s*\$end", head):
        if word.group(0).startswith("$scope"):
            scopes.append(word.group(1))
            continue
        if word.group(0).startswith("$upscope"):
            if not scopes:
                raise MeasureError("the VCD closes a scope that it never opened")
            scopes.pop()
            continue
        kind, width, code, name, select = word.group(2, 3, 4, 5, 6)
        if kind not in ("wire", "reg", "logic", "integer"):
            continue
        prefix = "".join(f"{scope}/" for scope in scopes[depth:])
        if not select and int(width) > 1:
            select = f"[{int(width) - 1}:0]"
        if select:
            high, _, low = select.strip("[]").partition(":")
            low = low or high
            step = -1 if int(high) >= int(low) else 1
            bits = [f"{prefix}{name}[{index}]" for index in range(int(high), int(low) + step, step)]
        else:
            bits = [prefix + name]
        if len(bits) != int(width):
            raise MeasureError(f"VCD variable {name} has {width} bits but a range of {len(bits)}")
        names.setdefault(code, []).append(bits)
    if not names:
        raise MeasureError("the VCD declares no variable")
    value, first, pending, toggles, times = {}, {}, {}, {}, []
    now = None

    def commit():
        for bit, level in pending.items():
            old = value.get(bit)
            if old in ("0", "1") and level in ("0", "1") and old != level:
                toggles.setdefault(bit, []).append(now)
            if level in ("0", "1"):
                first.setdefault(bit, level)
            value[bit] = level
        pending.clear()

    for word in body.split("\n"):
        word = word.strip()
        if not word or word.startswith("$"):
            continue
        if word.startswith("#"):
            commit()
            now = int(word[1:])
            times.append(now)
            continue
        if word[0] in "bB":
            levels, code = word[1:].split()
        else:
            levels, code = word[0], word[1:]
        for bits in names.get(code, ()):
            padded = levels.rjust(len(bits), "0" if levels[0] == "1" else levels[0])[-len(bits):]
            pending.update(zip(bits, padded.lower()))
    commit()
    if len(times) < 2 or times[-1] <= times[0]:
        raise MeasureError("the VCD spans no time")
    return toggles, first, (times[0], times[-1])


def clock_periods_ns(toggles, span, clocks=CLOCKS):
    """Mean period of each clock over the record, from its rising edges (each toggle from 0 is one)."""
    first, last = span
    periods = {}
    for name in clocks:
        edges = len(toggles.get(name, ())) / 2
        if edges < 1:
            raise MeasureError(f"the clock {name} does not toggle in the record")
        periods[name] = (last - first) * 1e-3 / edges
    return periods


def check_outputs(outputs, codes):
    diff = outputs["diff"] - 4096 if outputs["diff"] >= 2048 else outputs["diff"]
    replayed = (outputs["d1"], outputs["d2"], diff)
    if replayed != tuple(codes) or outputs["done"] != 1 or outputs["err"] != 0:
        raise MeasureError(f"the replay gives D1, D2, DIFF = {replayed} (DONE {outputs['done']}, ERR "
                           f"{outputs['err']}), the run {tuple(codes)}")


# power

POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)"
                       r"(?:\s+\S+%)?\s*$", re.MULTILINE)


def power_report(text):
    """Internal, switching, leakage and total power in W of each group of a report_power table, and the total."""
    if re.search(r"^Error", text, re.MULTILINE):
        raise MeasureError(f"OpenSTA: {re.search(r'^Error.*$', text, re.MULTILINE).group(0)}")
    groups = {}
    for name, *values in POWER_ROW.findall(text):
        if name in groups:
            raise MeasureError(f"report_power lists {name} twice")
        try:
            internal, switching, leakage, total = (float(value) for value in values)
        except ValueError as error:
            raise MeasureError(f"report_power row {name}: {error}") from error
        groups[name] = {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    if "Total" not in groups or "Clock" not in groups:
        raise MeasureError("report_power printed no total or no clock row")
    parts = [group for name, group in groups.items() if name != "Total"]
    for kind in ("internal", "switching", "leakage", "total"):
        added = sum(group[kind] for group in parts)
        if abs(added - groups["Total"][kind]) > 0.01 * abs(groups["Total"][kind]) + 1e-15:
            raise MeasureError(f"report_power's {kind} groups add up to {added:.4g} W, its total is "
                               f"{groups['Total'][kind]:.4g} W")
    total = groups["Total"]
    if abs(total["internal"] + total["switching"] + total["leakage"] - total["total"]) > 0.01 * total["total"] + 1e-15:
        raise MeasureError("report_power's total is not the sum of its parts")
    return groups


def annotated_pins(text):
    found = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("read_vcd reported no annotation")
    return int(found[0])


def report_power(liberty_path, netlist, spef, work, periods=None, vcd=None, scope="replay/dut"):
    """OpenSTA's report_power on the routed netlist; with a VCD, its activity, with the clocks at periods (ns)."""
    environment = {**os.environ, "LIBERTY": str(liberty_path), "NETLIST": str(netlist), "SPEF": str(spef),
                   "CLOCKS": " ".join(f"{name} {period:.6f}" for name, period in (periods or {}).items())}
    if vcd is not None:
        environment.update(VCD=str(vcd), SCOPE=scope)
    for path in (liberty_path, POWER_SCRIPT):
        if not Path(path).is_file():
            raise MeasureError(f"cannot read {path}")
    run = subprocess.run([tool("sta"), "-no_splash", "-exit", str(POWER_SCRIPT)], capture_output=True, text=True,
                         cwd=work, env=environment, timeout=600)
    text = run.stdout + run.stderr
    (Path(work) / "power.rpt").write_text(text)
    if run.returncode != 0:
        raise MeasureError(f"OpenSTA exited with {run.returncode}: {text.strip()[-400:]}")
    if re.search(r"^Warning: .*vcd period .* differs", text, re.MULTILINE):
        raise MeasureError("a clock's period differs from its period in the replay")
    if re.search(r"^Warning: .*(not found|no vcd transitions)", text, re.MULTILINE):
        raise MeasureError(f"OpenSTA: {re.search(r'^Warning: .*$', text, re.MULTILINE).group(0)}")
    return text


def vcd_energy(liberty_path, netlist, spef, vcd, work, clocks=CLOCKS, scope="replay/dut"):
    """Energy in pJ of each report_power group over a VCD of the netlist, at the Liberty's own supply."""
    toggles, _, span = vcd_toggles(Path(vcd).read_text())
    periods = clock_periods_ns({name: times for name, times in toggles.items() if "/" not in name}, span, clocks)
    text = report_power(liberty_path, netlist, spef, work, periods, vcd, scope)
    pins = annotated_pins(text)
    if pins == 0:
        raise MeasureError("read_vcd annotated no pin")
    seconds = (span[1] - span[0]) * 1e-12
    groups = power_report(text)
    energy = {name: {kind: value * seconds * 1e12 for kind, value in group.items()} for name, group in groups.items()}
    return energy, seconds, pins


def replay_energy(data, vdd, windows, codes, process=None, folder=None, work=None):
    """Energy in pJ of one conversion record, replayed on the routed netlist; the replay must give its codes.

    The replay records every cell pin, since read_vcd annotates pins and the netlist's inner nets are none. The
    energy is scaled from the Liberty's supply to the record's with its square.
    """
    liberty_path, liberty_vdd = liberty(process) if process else corner_liberty()
    netlist, spef = routed(folder)
    events, window = stimulus(data, vdd, windows, codes)
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        outputs, vcd = run_replay(events, window, scratch, gate_sources(netlist))
        check_outputs(outputs, codes)
        energy, seconds, pins = vcd_energy(liberty_path, netlist, spef, vcd, scratch)
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", Path(netlist).read_text(), re.MULTILINE))
    if pins < 2 * cells:
        raise MeasureError(f"read_vcd annotated {pins} pins for {cells} cells")
    scale = (vdd / liberty_vdd) ** 2
    return {"total": energy["Total"]["total"] * scale, "clock": energy["Clock"]["total"] * scale,
            "record_ns": seconds * 1e9}


def energy_nj(data, vdd, windows, codes, **options):
    """Energy of the logic in one conversion record, in nJ."""
    return replay_energy(data, vdd, windows, codes, **options)["total"] * 1e-3


def leakage_nw(process=None, folder=None, work=None):
    """Leakage of the routed netlist at the corner's Liberty, from report_power with no activity, in nW."""
    liberty_path, _ = liberty(process) if process else corner_liberty()
    netlist, spef = routed(folder)
    with tempfile.TemporaryDirectory(dir=work) as scratch:
        text = report_power(liberty_path, netlist, spef, scratch)
    leakage = power_report(text)["Total"]["leakage"] * 1e9
    if not leakage > 0:
        raise MeasureError(f"report_power gives a leakage of {leakage:.4g} nW")
    return leakage
