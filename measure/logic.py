"""Energy and leakage of the control logic, from its netlist mapped to sky130_fd_sc_hd (make rtl) and the kit's Liberty.

The logic runs in d_cosim and draws no current in the simulation. Its energy for a run is found by replaying the
run's inputs on the mapped netlist in Icarus, with the kit's cell models, and charging every toggle of a cell output
or clock pin with the cell's Liberty internal energy and every toggle of a net with C VDD^2 / 2.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, crossings

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "rtl" / "rutherm_ctrl_mapped.v"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = KIT / "verilog"
LIBERTY_VDD = 1.8

# tables are read at this input slew and at the net's own load
SLEW_NS = 0.1

# wire per net, a line fitted to the OpenRCX SPEF of the routed logic (flow/run.sh at commit 73b361e):
# 0.10 fF plus 1.15 fF a fanout pin
WIRE_PF = 0.0001
WIRE_PER_FANOUT_PF = 0.00115

# outside loads on the output ports, as in flow/constraint.sdc
RESULT_PORTS = ("d1", "d2", "diff", "done", "err")
ANALOG_LOAD_PF = 0.0225
RESULT_LOAD_PF = 0.01

# replay timing: DEC is set this long before RDY rises, and RDY stays high for the pulse that the decision bench
# gave in the CI run at 38259d2 (extracted comparator), by supply
DECISION_LEAD_PS = 200
READY_PULSE_NS = ((1.62, 2.18), (1.8, 1.43), (1.98, 1.01))
TRACK_BASE = 22
AFTER_DONE_PS = 20000
RESET_RELEASE_PS = 50000

INPUTS = ("clk", "rst_n", "start", "test", "ton", "rdy", "dec")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK")
CODE_BITS = 11


# Liberty

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"\\]+')


def tokens(text):
    return TOKEN.findall(re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL))


def parse_group(items, at, name):
    """One Liberty group from the token after its '{' to its '}': attributes, complex attributes and subgroups."""
    group = {"name": name, "args": [], "attrs": {}, "complex": {}, "groups": []}
    while at < len(items):
        word = items[at]
        if word == "}":
            return group, at + 1
        if at + 1 >= len(items):
            break
        if items[at + 1] == ":":
            end = at + 2
            while end < len(items) and items[end] != ";":
                end += 1
            group["attrs"][word] = " ".join(items[at + 2:end]).strip('"')
            at = end + 1
        elif items[at + 1] == "(":
            end = at + 2
            args = []
            while end < len(items) and items[end] != ")":
                if items[end] != ",":
                    args.append(items[end].strip('"'))
                end += 1
            if end + 1 >= len(items):
                break
            if items[end + 1] == "{":
                child, at = parse_group(items, end + 2, word)
                child["args"] = args
                group["groups"].append(child)
            elif items[end + 1] == ";":
                group["complex"].setdefault(word, []).append(args)
                at = end + 2
            else:
                raise MeasureError(f"Liberty: unexpected {items[end + 1]!r} after {word}(...)")
        else:
            raise MeasureError(f"Liberty: unexpected {items[at + 1]!r} after {word!r}")
    raise MeasureError(f"Liberty: group {name} is not closed")


def numbers(field, what):
    try:
        return np.array([float(value) for value in field.replace(",", " ").split()])
    except ValueError as error:
        raise MeasureError(f"Liberty: {what}: {error}") from error


class Table:
    def __init__(self, group, what):
        complex_ = group["complex"]
        if "values" not in complex_:
            raise MeasureError(f"Liberty: {what} has no values")
        rows = [numbers(row, what) for row in complex_["values"][0]]
        self.index = [numbers(complex_[key][0][0], what) for key in ("index_1", "index_2") if key in complex_]
        if len({len(row) for row in rows}) != 1:
            raise MeasureError(f"Liberty: {what} has rows of different lengths")
        self.values = np.array(rows)
        shape = tuple(len(axis) for axis in self.index)
        if len(shape) < 2:
            self.values = self.values.reshape(-1)
        if self.values.shape != (shape if shape else (1,)):
            raise MeasureError(f"Liberty: {what} has {self.values.shape} values for an index of {shape}")

    def at(self, slew, load):
        if not self.index:
            return float(self.values[0])
        if len(self.index) == 1:
            return float(np.interp(slew, self.index[0], self.values))
        by_load = [np.interp(load, self.index[1], row) for row in self.values]
        return float(np.interp(slew, self.index[0], by_load))


class Pin:
    def __init__(self, group, cell):
        attrs = group["attrs"]
        self.name = group["args"][0]
        self.direction = attrs.get("direction")
        if self.direction not in ("input", "output", "inout", "internal"):
            raise MeasureError(f"Liberty: {cell}/{self.name} has no direction")
        self.clock = attrs.get("clock") == "true"
        self.capacitance = float(attrs.get("capacitance", 0.0))
        self.arcs = {}
        for power in (child for child in group["groups"] if child["name"] == "internal_power"):
            what = f"{cell}/{self.name} internal power"
            tables = {child["name"]: Table(child, what) for child in power["groups"]
                      if child["name"] in ("rise_power", "fall_power", "power")}
            if not tables:
                raise MeasureError(f"Liberty: {what} has no table")
            self.arcs.setdefault(power["attrs"].get("related_pin"), []).append(tables)

    def energy_pj(self, load, related=None):
        """Internal energy of one toggle, the mean of rise and fall, over the arcs from the related pins given."""
        names = [name for name in (related or ()) if name in self.arcs] or list(self.arcs)
        if not names:
            return 0.0
        per_arc = []
        for name in names:
            per_when = [np.mean([table.at(SLEW_NS, load) for table in tables.values()]) for tables in self.arcs[name]]
            per_arc.append(np.mean(per_when))
        return float(np.mean(per_arc))


class Cell:
    def __init__(self, group):
        self.name = group["args"][0]
        if "cell_leakage_power" not in group["attrs"]:
            raise MeasureError(f"Liberty: {self.name} has no cell_leakage_power")
        self.leakage = float(group["attrs"]["cell_leakage_power"])
        self.pins = {}
        for child in group["groups"]:
            if child["name"] == "pin":
                pin = Pin(child, self.name)
                self.pins[pin.name] = pin


LEAKAGE_UNITS_NW = {"1nW": 1.0, "1pW": 1e-3, "1uW": 1e3, "1mW": 1e6}


def read_liberty(names, path=LIBERTY):
    """The named cells of a Liberty file, with the leakage in nW and capacitance in pF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    unit = re.search(r'leakage_power_unit\s*:\s*"([^"]+)"', text)
    load_unit = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if unit is None or unit.group(1) not in LEAKAGE_UNITS_NW or load_unit is None:
        raise MeasureError(f"{path}: no leakage or capacitance unit that can be read")
    if float(load_unit.group(1)) != 1.0 or load_unit.group(2).lower() != "pf":
        raise MeasureError(f"{path}: capacitance is not in pF")
    starts = {match.group(1): match.end() for match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text)}
    cells = {}
    for name in sorted(set(names)):
        if name not in starts:
            raise MeasureError(f"{path}: no cell {name}")
        following = [start for start in starts.values() if start > starts[name]]
        region = text[starts[name]:min(following) if following else len(text)]
        group, _ = parse_group(tokens(region), 0, "cell")
        group["args"] = [name]
        cell = Cell(group)
        cell.leakage *= LEAKAGE_UNITS_NW[unit.group(1)]
        cells[name] = cell
    return cells


# netlist

class Netlist:
    """Cells, ports and nets of the flat netlist that yosys writes, with every assign resolved to one net."""

    def __init__(self, path=NETLIST):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the mapped netlist {path}: {error.strerror}") from error
        text = re.sub(r"//.*", "", text)
        self.widths = {}
        self.ports = {}
        for kind, msb, lsb, name in re.findall(r"^\s*(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;", text,
                                               re.MULTILINE):
            if msb:
                self.widths[name] = (int(msb), int(lsb))
            else:
                self.widths.setdefault(name, None)
            if kind != "wire":
                self.ports[name] = kind
        self.cells = []
        for kind, name, body in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text,
                                           re.MULTILINE | re.DOTALL):
            pins = dict(re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", body))
            self.cells.append((kind, name, {pin: self.bit(net) for pin, net in pins.items()}))
        if not self.cells or "rdy" not in self.ports:
            raise MeasureError(f"{path}: no mapped cells or no rdy port")
        self.alias = {}
        for left, right in re.findall(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", text, re.MULTILINE):
            left_bits, right_bits = self.bits(left), self.bits(right)
            if len(left_bits) != len(right_bits):
                raise MeasureError(f"{path}: assign {left} = {right} joins {len(left_bits)} bits to {len(right_bits)}")
            for one, other in zip(left_bits, right_bits):
                self.join(one, other)

    def bit(self, expression):
        bits = self.bits(expression)
        if len(bits) != 1:
            raise MeasureError(f"a cell pin is connected to {expression!r}")
        return bits[0]

    def bits(self, expression):
        """Bit names of an expression, most significant first; constants are '0' and '1'."""
        expression = expression.strip()
        if expression.startswith("{"):
            return [bit for part in expression.strip("{}").split(",") for bit in self.bits(part)]
        constant = re.fullmatch(r"(\d+)'([hbd])([0-9a-fA-F_xz]+)", expression)
        if constant:
            width, base, digits = int(constant.group(1)), constant.group(2), constant.group(3)
            value = int(digits.replace("_", ""), {"h": 16, "b": 2, "d": 10}[base])
            return [str((value >> index) & 1) for index in reversed(range(width))]
        select = re.fullmatch(r"(\S+?)\[(\d+)(?::(\d+))?\]", expression)
        if select:
            name, high = select.group(1), int(select.group(2))
            low = int(select.group(3)) if select.group(3) else high
            step = -1 if high >= low else 1
            return [f"{name}[{index}]" for index in range(high, low + step, step)]
        if expression not in self.widths:
            raise MeasureError(f"the netlist uses {expression!r} without declaring it")
        width = self.widths[expression]
        if width is None:
            return [expression]
        high, low = width
        step = -1 if high >= low else 1
        return [f"{expression}[{index}]" for index in range(high, low + step, step)]

    def find(self, bit):
        while bit in self.alias:
            bit = self.alias[bit]
        return bit

    def join(self, one, other):
        one, other = self.find(one), self.find(other)
        if one != other:
            # a net driven by a cell keeps its own name, since that is the one whose toggles are counted
            driven = {pins[pin] for kind, name, pins in self.cells for pin in pins if pin in OUTPUT_PINS}
            if one in driven and other not in driven:
                self.alias[other] = one
            else:
                self.alias[one] = other

    def port_bits(self, name):
        return [self.find(bit) for bit in self.bits(name)]


# energy

def net_loads(netlist, cells):
    """Capacitance of every net in pF: the Liberty pins it drives, the wire estimate and any outside load."""
    pins, fanout = {}, {}
    for kind, name, connections in netlist.cells:
        for pin, bit in connections.items():
            bit = netlist.find(bit)
            liberty_pin = cells[kind].pins.get(pin)
            if liberty_pin is None:
                raise MeasureError(f"Liberty has no pin {pin} on {kind}")
            if liberty_pin.direction == "input":
                pins[bit] = pins.get(bit, 0.0) + liberty_pin.capacitance
                fanout[bit] = fanout.get(bit, 0) + 1
    loads = {bit: pins[bit] + WIRE_PF + WIRE_PER_FANOUT_PF * fanout[bit] for bit in pins}
    for port, direction in netlist.ports.items():
        if direction == "output":
            outside = RESULT_LOAD_PF if port in RESULT_PORTS else ANALOG_LOAD_PF
            for bit in netlist.port_bits(port):
                loads[bit] = loads.get(bit, WIRE_PF) + outside
    return loads


def energy_pj(netlist, cells, toggles, vdd):
    """Internal and switching energy in pJ of the toggle times given for each net."""
    loads = net_loads(netlist, cells)
    scale = (vdd / LIBERTY_VDD) ** 2
    switching = sum(len(times) * loads.get(bit, WIRE_PF) * vdd ** 2 / 2 for bit, times in toggles.items())
    internal = 0.0
    for kind, name, connections in netlist.cells:
        nets = {pin: netlist.find(bit) for pin, bit in connections.items()}
        for pin, bit in nets.items():
            liberty_pin = cells[kind].pins[pin]
            times = toggles.get(bit, ())
            if liberty_pin.direction == "output":
                load = loads.get(bit, WIRE_PF)
                for time in times:
                    moved = [other for other, net in nets.items() if other != pin and time in toggles.get(net, ())]
                    internal += liberty_pin.energy_pj(load, moved)
            elif liberty_pin.clock:
                internal += len(times) * liberty_pin.energy_pj(0.0)
    return {"internal": internal * scale, "switching": switching, "total": internal * scale + switching}


def leakage_nw(netlist=NETLIST, liberty=LIBERTY):
    """Liberty leakage of the mapped netlist, at the corner of the Liberty given (typical, 25 C)."""
    netlist = netlist if isinstance(netlist, Netlist) else Netlist(netlist)
    cells = read_liberty([kind for kind, _, _ in netlist.cells], liberty)
    return sum(cells[kind].leakage for kind, _, _ in netlist.cells)


# replay

def ready_pulse_ns(vdd):
    supplies, pulses = zip(*READY_PULSE_NS)
    return float(np.interp(vdd, supplies, pulses))


def stimulus(data, vdd, windows, codes):
    """Input events (time in ps, input, value) that replay a conversion record, and its energy window in ps.

    codes holds D1, D2 and DIFF in half codes. The half-code bits are found from DIFF - 2 (D1 - D2), and where
    that is 0 both are taken as 0, which gives the same outputs. The SAR decisions are the code bits, most
    significant first, given to the RDY edges of each conversion in turn.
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
    begin, end = ps(start[0]), ps(done[done > start[0]][0]) + AFTER_DONE_PS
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

    toggle = data["ready_toggle"]
    ready = np.sort(np.concatenate([crossings(t, toggle, 0.5, "rise"), crossings(t, toggle, 0.5, "fall")]))
    pulse = ps(ready_pulse_ns(vdd) * 1e-9)
    spans = ((windows[0][1], windows[1][0]), (windows[1][1], t[-1]))
    for code, (first, last) in zip(full, spans):
        inside = [time for time in ready if first < time < last]
        for index, time in enumerate(inside):
            bit = (code >> (CODE_BITS - 1 - index)) & 1 if index < CODE_BITS else 0
            events += [(ps(time) - DECISION_LEAD_PS, "dec", bit), (ps(time), "rdy", 1), (ps(time) + pulse, "rdy", 0)]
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
  integer file, status, when, signal, value;

  rutherm_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .test(test), .ton(ton), .rdy(rdy), .dec(dec),
    .enda_hi(enda_hi), .endb_hi(endb_hi), .mux_test(mux_test), .mux_swap(mux_swap), .samp_top(samp_top),
    .samp(samp), .conv(conv), .cmp_en(cmp_en), .dac_u(dac_u), .dac_b(dac_b), .dac_lsb(dac_lsb),
    .dac_half(dac_half), .d1(d1), .d2(d2), .diff(diff), .done(done), .err(err));

  initial begin
    $dumpfile("replay.vcd");
    $dumpvars(1, dut);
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
    #1000;
    $display("replay d1 = %0d", d1);
    $display("replay d2 = %0d", d2);
    $display("replay diff = %0d", diff);
    $display("replay done = %0d", done);
    $display("replay err = %0d", err);
    $finish;
  end
endmodule
"""


def run_replay(events, work, netlist=NETLIST):
    """Run the events on the mapped netlist; returns the final outputs and the VCD text."""
    work = Path(work)
    if not Path(netlist).is_file():
        raise MeasureError(f"no mapped netlist at {netlist}: run make rtl")
    (work / "replay.v").write_text(BENCH)
    (work / "stimulus.txt").write_text("".join(f"{when} {INPUTS.index(name)} {value}\n"
                                               for when, name, value in events))
    image = work / "replay.vvp"
    sources = [work / "replay.v", netlist, MODELS / "primitives.v", MODELS / "sky130_fd_sc_hd.v"]
    build = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog could not build the replay: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, timeout=600)
    if run.returncode != 0:
        raise MeasureError(f"the replay failed: {run.stderr.strip()[:400]}")
    outputs = {}
    for name in ("d1", "d2", "diff", "done", "err"):
        found = re.findall(rf"^replay {name} = (\d+)$", run.stdout, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the replay printed no {name}")
        outputs[name] = int(found[0])
    return outputs, (work / "replay.vcd").read_text()


def vcd_toggles(text, begin, end):
    """Toggle times of every bit in the VCD's one scope, 0 to 1 or 1 to 0, within [begin, end]."""
    names = {}
    for width, code, name, select in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s*(\[[^\]]+\])?\s*\$end", text):
        if select:
            high, _, low = select.strip("[]").partition(":")
            low = low or high
            step = -1 if int(high) >= int(low) else 1
            bits = [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]
        else:
            bits = [name]
        if len(bits) != int(width):
            raise MeasureError(f"VCD variable {name} has {width} bits but a range of {len(bits)}")
        names.setdefault(code, []).append(bits)
    body = text.split("$enddefinitions", 1)
    if len(body) != 2 or not names:
        raise MeasureError("the replay's VCD has no definitions")
    value, pending, toggles = {}, {}, {}
    now = 0

    def commit():
        for bit, level in pending.items():
            old = value.get(bit)
            if old in ("0", "1") and level in ("0", "1") and old != level and begin <= now <= end:
                toggles.setdefault(bit, []).append(now)
            value[bit] = level
        pending.clear()

    for word in body[1].split("\n"):
        word = word.strip()
        if not word or word.startswith("$"):
            continue
        if word.startswith("#"):
            commit()
            now = int(word[1:])
            continue
        if word[0] in "bB":
            levels, code = word[1:].split()
        else:
            levels, code = word[0], word[1:]
        for bits in names.get(code, ()):
            padded = levels.rjust(len(bits), "0" if levels[0] == "1" else levels[0])[-len(bits):]
            pending.update(zip(bits, padded.lower()))
    commit()
    return {bit: set(times) for bit, times in toggles.items()}


def replay_energy(data, vdd, windows, codes, netlist=NETLIST, liberty=LIBERTY, work=None):
    """Energy parts in pJ of one conversion record, replayed on the mapped netlist; the replay must give its codes."""
    netlist_path = Path(netlist)
    events, (begin, end) = stimulus(data, vdd, windows, codes)
    with tempfile.TemporaryDirectory(dir=work) as folder:
        outputs, vcd = run_replay(events, folder, netlist_path)
    diff = outputs["diff"] - 4096 if outputs["diff"] >= 2048 else outputs["diff"]
    replayed = (outputs["d1"], outputs["d2"], diff)
    if replayed != tuple(codes) or outputs["done"] != 1 or outputs["err"] != 0:
        raise MeasureError(f"the replay gives D1, D2, DIFF = {replayed} (DONE {outputs['done']}, ERR "
                           f"{outputs['err']}), the run {tuple(codes)}")
    mapped = Netlist(netlist_path)
    cells = read_liberty([kind for kind, _, _ in mapped.cells], liberty)
    toggles = {mapped.find(bit): times for bit, times in vcd_toggles(vcd, begin, end).items()}
    parts = energy_pj(mapped, cells, toggles, vdd)
    parts["toggles"] = sum(len(times) for times in toggles.values())
    return parts


def energy_nj(data, vdd, windows, codes, **options):
    """Energy of the logic in one conversion record, in nJ."""
    return replay_energy(data, vdd, windows, codes, **options)["total"] * 1e-3
