"""Routing violations and slacks of the routed logic (make flow), timed against the analog figures of each corner.

The flow build routes the logic once into build/flow. This bench reads what it wrote, runs the decision and loop
decks at the analog condition of each Liberty corner (passives high and low), and times the routed netlist at that
corner with the tighter of the two sets of figures.
"""
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import bench, loop
from measure.deck import inline
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "rutherm_ctrl"
WORK = ROOT / "build" / "flow"
# files that the flow build reads, whose digest it records
SOURCES = ("rtl/rutherm_ctrl.sv", "flow/config.mk", "flow/constraint.sdc")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# each Liberty corner of the kit with the analog condition that it stands for: the specification's supply and
# temperature extremes, at which the decks run with the passives high and low
CORNERS = {
    "ss_100C_1v60": {"process": "ss", "vdd": 1.62, "temp": 100, "passives": ("high", "low")},
    "ss_n40C_1v60": {"process": "ss", "vdd": 1.62, "temp": 0, "passives": ("high", "low")},
    "ff_n40C_1v95": {"process": "ff", "vdd": 1.98, "temp": 0, "passives": ("low", "high")},
}
LOOP_MARGIN_MIN = 0.5


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one {what}, found {len(found)}")
    return found[0]


# the build

def results_folder(work=WORK):
    return Path(work) / "results" / "sky130hd" / DESIGN / "base"


def digest(root=ROOT):
    lines = []
    for name in SOURCES:
        try:
            data = (Path(root) / name).read_bytes()
        except OSError as error:
            raise ReportError(f"cannot read {name}: {error.strerror}") from error
        lines.append(f"{hashlib.sha256(data).hexdigest()}  {name}\n")
    return "".join(lines)


def built(work=None, root=ROOT):
    """The results folder of a finished flow build made from the present sources."""
    work = WORK if work is None else work
    results = results_folder(work)
    for part in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / part).is_file():
            raise ReportError(f"the flow build wrote no {part}: run make flow")
    recorded = Path(work) / "sources.sha256"
    if not recorded.is_file():
        raise ReportError("the flow build did not finish: run make flow")
    if recorded.read_text() != digest(root):
        raise ReportError("the flow build is older than its sources: run make flow")
    return results


# reports

def route_violations(log, drc):
    """DRC violations left by detailed routing: the log's last count, which the DRC report must list."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts or not re.search(r"^Took \d+ seconds: detailed_route", log, re.MULTILINE):
        raise ReportError("the detailed-route log has no final violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if drc.strip() and listed == 0:
        raise ReportError("the DRC report is not empty but lists no violation")
    if listed != count:
        raise ReportError(f"the detailed-route log counts {count} violations, its DRC report lists {listed}")
    return count


def unrouted_nets(text):
    """Signal nets without a wire, from flow/routed.tcl."""
    routed, total = (int(value) for value in single(r"^routed nets (\d+) of (\d+)$", text, "net count"))
    listed = len(re.findall(r"^unrouted \S+$", text, re.MULTILINE))
    if total == 0 or routed > total or total - routed != listed:
        raise ReportError(f"{routed} of {total} nets routed, {listed} listed as unrouted")
    return listed


def corner_slacks(text, corner):
    """Worst setup, hold and pulse-width slack of one corner's flow/timing.tcl report, in ns."""
    if single(r"^corner (\S+)$", text, "corner line") != corner:
        raise ReportError(f"the report is not for the {corner} corner")
    if re.search(r"^Error", text, re.MULTILINE):
        raise ReportError(f"the {corner} timing run reported an error")
    if single(r"^analog figures (\S+)$", text, "analog figures line") != corner:
        raise ReportError(f"the {corner} report was not timed against that corner's analog figures")
    checks = re.search(r"^setup checks$(.*?)^end of setup checks$", text, re.MULTILINE | re.DOTALL)
    if checks is None:
        raise ReportError(f"the {corner} report has no setup checks")
    if checks.group(1).strip():
        raise ReportError(f"check_setup at the {corner} corner: {checks.group(1).strip().splitlines()[0]}")
    setup = float(single(rf"^worst slack max {NUMBER}$", text, "worst setup slack"))
    hold = float(single(rf"^worst slack min {NUMBER}$", text, "worst hold slack"))
    pulse = re.findall(rf"^\S+ \((?:high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((?:MET|VIOLATED)\)$", text,
                       re.MULTILINE)
    if not pulse:
        raise ReportError(f"the {corner} report has no pulse-width check")
    required, actual, slack = (float(value) for value in pulse[0])
    if abs(actual - required - slack) > 1e-3:
        raise ReportError(f"the {corner} pulse-width line does not add up")
    return {"setup": setup, "hold": hold, "pulse_width": slack}


def worst(slacks):
    """Worst of each slack over the corners."""
    if not slacks:
        raise ReportError("no corner timed")
    return {kind: min(corner[kind] for corner in slacks.values()) for kind in ("setup", "hold", "pulse_width")}


# analog figures

def corner_header(header, process, passives, vdd, temp):
    """The typical sign-off header moved to another process, passive corner, supply and temperature."""
    swaps = [
        (r"parameters_fet_tt\.spice", f"parameters_fet_{process}.spice", 1),
        (r"parameters_res_nom\.spice", f"parameters_res_{passives}.spice", 1),
        (r"parameters_cap_nom\.spice", f"parameters_cap_{passives}.spice", 1),
        (r"corners/tt\.spice", f"corners/{process}.spice", 1),
        (r"corners/tt/", f"corners/{process}/", 1),
        (r"res_typical__cap_typical", f"res_{passives}__cap_{passives}", 2),
        (r"^\.temp 25$", f".temp {temp:g}", 1),
        (r"^\.param vdd=1\.8$", f".param vdd={vdd:g}", 1),
    ]
    for pattern, replacement, count in swaps:
        header, found = re.subn(pattern, replacement, header, flags=re.MULTILINE)
        if found != count:
            raise ReportError(f"the sign-off header has {found} of {pattern!r}, expected {count}: it is not the "
                              "typical one this bench was written for")
    for path in re.findall(r"^\.include\s+(\S+)$", header, re.MULTILINE):
        if not Path(path).is_file():
            raise ReportError(f"the {process} header includes {path}, which does not exist")
    return header


def compose_deck(header, netlist, body, extra=""):
    title, _, rest = body.partition("\n")
    rest = inline(rest, str(ROOT))
    if extra:
        rest = re.sub(r"^\.end\s*$", lambda match: inline(extra, str(ROOT)) + "\n.end", rest, count=1,
                      flags=re.MULTILINE | re.IGNORECASE)
    return "\n".join([title, header, netlist, rest])


def run_deck(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    text = read(folder / "run.log")
    # a measure that misses its edge is guarded in the deck and gives a failing figure, which is judged later
    errors = [line for line in re.findall(r"^Error.*$", text, re.MULTILINE | re.IGNORECASE)
              if not re.match(r"^Error: measure\s", line)]
    if status != 0 or errors:
        raise ReportError(f"ngspice failed in {folder} (exit {status}){': ' + errors[0] if errors else ''}")
    return text


def printed(text, name):
    values = [float(value) for value in re.findall(rf"^{name}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)]
    if len(values) != 2:
        raise ReportError(f"the decision deck printed {len(values)} values of {name}, expected 2")
    return values


def decision_figures(text):
    """RDY pulse and edge, DEC's edge and lead over RDY at the logic, in ns, the tighter of the two decisions."""
    figures = {"pulse": min(printed(text, "rdy_width_ns")), "edge": max(printed(text, "rdy_rise_ns")),
               "dec_edge": max(printed(text, "dec_edge_ns")), "decision_lead": min(printed(text, "dec_margin_ns"))}
    missed = [name for name in ("pulse", "edge", "dec_edge") if not 0 < figures[name] < 50]
    if not -50 < figures["decision_lead"] < 50:
        missed.append("decision_lead")
    if missed:
        raise ReportError(f"the decision deck gave no {', '.join(missed)} (RDY or DEC missed an edge at the logic)")
    return figures


def loop_figures(values):
    """RDY-to-DAC delay and loop margin of the window that leaves the DAC path the least time, and the cycle."""
    budgets = [logic + margin for logic, margin in zip(values["logic_delay_ns"], values["loop_margin_ns"])]
    tight = budgets.index(min(budgets))
    return {"logic": values["logic_delay_ns"][tight], "loop_margin": values["loop_margin_ns"][tight],
            "cycle": min(values["cycle_ns"])}


def tighter(first, second):
    """The tighter of two conditions' figures: the shorter pulse, lead, DAC budget and cycle, the slower edges."""
    pick = {"pulse": min, "edge": max, "dec_edge": max, "decision_lead": min, "cycle": min}
    figures = {name: choose(first[name], second[name]) for name, choose in pick.items()}
    dac = min((first, second), key=lambda figures: figures["logic"] + figures["loop_margin"])
    figures.update(logic=dac["logic"], loop_margin=dac["loop_margin"])
    return figures


def analog_figures(folder, header, netlist, corner):
    """The tighter analog figures over the corner's passives."""
    settings = CORNERS[corner]
    decision_body = read(ROOT / "benches" / "decision.sp")
    loop_body = read(ROOT / "benches" / "loop.sp")
    edges = read(ROOT / "flow" / "decision_edges.inc")
    found = []
    for passives in settings["passives"]:
        moved = corner_header(header, settings["process"], passives, settings["vdd"], settings["temp"])
        where = Path(folder) / f"{corner}_{passives}"
        try:
            figures = decision_figures(run_deck(where / "decision",
                                                compose_deck(moved, netlist, decision_body, edges)))
        except ReportError as error:
            raise ReportError(f"decision deck at {corner}, passives {passives}: {error}") from error
        run_deck(where / "loop", compose_deck(moved, netlist, loop_body))
        try:
            values = bench.figures(where / "loop" / "loop.dat", loop.COLUMNS, loop.analyse)
        except MeasureError as error:
            raise ReportError(f"loop deck at {corner}, passives {passives}: {error}") from error
        figures.update(loop_figures(values))
        found.append(figures)
    return tighter(*found)


def figures_tcl(corner, figures):
    pairs = " ".join(f"{name} {value:.4f}" for name, value in figures.items())
    return f"set analog_corner {corner}\nset analog_figures [dict create {pairs}]\n"


# runs

def run(command, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                env={**os.environ, **(env or {})}).returncode
    if status != 0:
        tail = read(log).splitlines()[-20:]
        raise ReportError(f"{command[0]} exited with {status}; the end of {log}:\n" + "\n".join(tail))
    return read(log)


def figures(folder, header, netlist, work=None):
    work = WORK if work is None else work
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = built(work)

    log = read(Path(work) / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log")
    drc = read(Path(work) / "reports" / "sky130hd" / DESIGN / "base" / "5_route_drc.rpt")
    drc_count = route_violations(log, drc)
    routed = run(["openroad", "-no_splash", "-exit", str(ROOT / "flow" / "routed.tcl")], folder / "routed.log",
                 {"ODB": str(results / "6_final.odb")})
    unrouted = unrouted_nets(routed)

    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    result = {"violations": drc_count + unrouted, "drc_violations": drc_count, "unrouted_nets": unrouted}
    slacks, failures = {}, []
    for corner in CORNERS:
        try:
            analog = analog_figures(folder, header, netlist, corner)
        except ReportError as error:
            failures.append(str(error))
            continue
        (folder / f"analog_{corner}.tcl").write_text(figures_tcl(corner, analog))
        text = run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")], folder / f"timing_{corner}.rpt",
                   {"TIMING_CORNER": corner, "LIBERTY": str(liberty / f"sky130_fd_sc_hd__{corner}.lib"),
                    "NETLIST": str(results / "6_final.v"), "SPEF": str(results / "6_final.spef"),
                    "SDC": str(ROOT / "flow" / "constraint.sdc"), "FIGURES": str(folder / f"analog_{corner}.tcl")})
        slacks[corner] = corner_slacks(text, corner)
        for name, value in analog.items():
            result[f"{name}_{corner.lower()}_ns"] = value

    for corner, values in slacks.items():
        for kind, value in values.items():
            result[f"{kind}_slack_{corner.lower()}_ns"] = value
    if failures:
        return result, failures
    overall = worst(slacks)
    result.update(setup_slack_ns=overall["setup"], hold_slack_ns=overall["hold"],
                  pulse_width_slack_ns=overall["pulse_width"])
    return result, failures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        if os.environ.get("SIGNOFF_PROCESS") != "tt" or os.environ.get("SIGNOFF_RES") != "typ":
            raise ReportError("the bench derives its corners from the typical sign-off header, and got another")
        header = read(os.environ["SIGNOFF_HEADER"])
        netlist = read(os.environ["SIGNOFF_NETLIST"])
        result, failures = figures(folder, header, netlist)
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        # a corner that cannot be timed fails the bench, after the others have been printed
        if failures:
            raise ReportError("; ".join(failures))
    except (ReportError, KeyError) as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main()
