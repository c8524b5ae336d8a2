"""The logic bench and the reset bench of benches/logic/ in Icarus, with their counts summed over the runs.

python3 -m measure.logic_bench runs both benches on the RTL; with the argument routed, it runs the reset bench on
the routed netlist of the flow build with the kit's cell models.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from measure import flow

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "benches" / "logic"
SOURCES = (ROOT / "rtl" / "rutherm_ctrl.sv", ROOT / "model" / "rutherm.sv")
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
# run name, top module, and whether it runs on the routed netlist
RUNS = (("logic_bench", "logic_bench", False), ("reset_bench", "reset_bench", False))
ROUTED_RUNS = (("reset_bench_routed", "reset_bench", True),)
COUNTS = ("failures", "unknown_outputs")
# lines of the simulator itself that mean the run cannot be trusted
TROUBLE = re.compile(r"^(ERROR|WARNING|FATAL|VVP ERROR|internal error)", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def routed_sources():
    """The routed netlist with the kit's functional cell models (no delay) in place of the RTL, and the model."""
    try:
        netlist = flow.built() / "6_final.v"
    except flow.ReportError as error:
        raise BenchError(str(error)) from error
    return (netlist, CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", ROOT / "model" / "rutherm.sv")


def build(top, work, sources=None, name=None):
    sources = SOURCES if sources is None else sources
    image = Path(work).resolve() / f"{name or top}.vvp"
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"no source {source}")
    run = subprocess.run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-s", top, "-I", str(FOLDER), "-o",
                          str(image), *map(str, sources), str(FOLDER / f"{top}.sv")], capture_output=True, text=True)
    if run.returncode != 0 or not image.exists():
        raise BenchError(f"{name or top} does not compile:\n{run.stdout}{run.stderr}")
    return image


def simulate(image, work, plusargs=()):
    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, cwd=work,
                         timeout=600)
    if run.returncode != 0:
        raise BenchError(f"{Path(image).stem} failed (exit {run.returncode}):\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout + run.stderr


def summary(log):
    """The two counts at the end of a bench's log, which must agree with the FAIL lines above them."""
    trouble = TROUBLE.search(log)
    if trouble:
        raise BenchError(f"the simulator reported: {log[trouble.start():].splitlines()[0]}")
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"^{name} = (.*)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} =' line, found {len(found)}")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        counts[name] = int(found[0])
    listed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    if listed != counts["failures"] + counts["unknown_outputs"]:
        raise BenchError(f"{listed} FAIL lines for {counts['failures']} failures and "
                         f"{counts['unknown_outputs']} unknown outputs")
    return counts


def run_bench(name, top, routed, work, plusargs=()):
    """Counts of one run, with its log written to work/name.log."""
    sources = routed_sources() if routed else SOURCES
    log = simulate(build(top, work, sources, name), work, plusargs)
    (Path(work) / f"{name}.log").write_text(log)
    return summary(log)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["routed"]):
        sys.exit(f"logic bench: unknown arguments {arguments}")
    runs = ROUTED_RUNS if arguments else RUNS
    work = os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not work:
        scratch = tempfile.TemporaryDirectory(prefix="logic_bench_")
        work = scratch.name
    totals = dict.fromkeys(COUNTS, 0)
    try:
        for name, top, routed in runs:
            counts = run_bench(name, top, routed, work)
            for line in (Path(work) / f"{name}.log").read_text().splitlines():
                if line.startswith("FAIL "):
                    print(f"{name}: {line}", file=sys.stderr)
            for name in COUNTS:
                totals[name] += counts[name]
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"logic bench: {error}")
    for name in COUNTS:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
