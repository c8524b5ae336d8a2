"""Routing violations and worst slacks of the logic after the OpenROAD flow (flow/run.sh)."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "rutherm_ctrl"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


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


# runs

def results_folder(work):
    return Path(work) / "results" / "sky130hd" / DESIGN / "base"


def run(command, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                env={**os.environ, **(env or {})}).returncode
    if status != 0:
        tail = read(log).splitlines()[-20:]
        raise ReportError(f"{command[0]} exited with {status}; the end of {log}:\n" + "\n".join(tail))
    return read(log)


def figures(work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    results = results_folder(work)
    run([str(ROOT / "flow" / "run.sh"), str(work)], work / "flow.log")

    log = read(work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log")
    drc = read(work / "reports" / "sky130hd" / DESIGN / "base" / "5_route_drc.rpt")
    drc_count = route_violations(log, drc)
    routed = run(["openroad", "-no_splash", "-exit", str(ROOT / "flow" / "routed.tcl")], work / "routed.log",
                 {"ODB": str(results / "6_final.odb")})
    unrouted = unrouted_nets(routed)

    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    slacks = {}
    for corner, name in LIBERTY.items():
        for part in ("6_final.v", "6_final.spef"):
            if not (results / part).is_file():
                raise ReportError(f"the flow wrote no {part}")
        text = run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")], work / f"timing_{corner}.rpt",
                   {"TIMING_CORNER": corner, "LIBERTY": str(liberty / name), "NETLIST": str(results / "6_final.v"),
                    "SPEF": str(results / "6_final.spef"), "SDC": str(ROOT / "flow" / "constraint.sdc")})
        slacks[corner] = corner_slacks(text, corner)

    overall = worst(slacks)
    result = {"violations": drc_count + unrouted, "drc_violations": drc_count, "unrouted_nets": unrouted,
              "setup_slack_ns": overall["setup"], "hold_slack_ns": overall["hold"],
              "pulse_width_slack_ns": overall["pulse_width"]}
    for corner, values in slacks.items():
        for kind, value in values.items():
            result[f"{kind}_slack_{corner}_ns"] = value
    return result


def main():
    work = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    try:
        for name, value in figures(work).items():
            print(f"{name} = {value:.6g}")
    except (ReportError, KeyError) as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main()
