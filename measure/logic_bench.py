"""The logic bench and the reset bench of benches/logic/ in Icarus, with their counts summed over both."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "benches" / "logic"
SOURCES = (ROOT / "rtl" / "rutherm_ctrl.sv", ROOT / "model" / "rutherm.sv")
BENCHES = ("logic_bench", "reset_bench")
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


def build(top, work):
    image = Path(work) / f"{top}.vvp"
    run = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-I", str(FOLDER), "-o", str(image),
                          *map(str, SOURCES), str(FOLDER / f"{top}.sv")], capture_output=True, text=True)
    if run.returncode != 0 or not image.exists():
        raise BenchError(f"{top} does not compile:\n{run.stdout}{run.stderr}")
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


def run_bench(top, work, plusargs=()):
    """Counts of one bench, with its log written to work/top.log."""
    log = simulate(build(top, work), work, plusargs)
    (Path(work) / f"{top}.log").write_text(log)
    return summary(log)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not work:
        scratch = tempfile.TemporaryDirectory(prefix="logic_bench_")
        work = scratch.name
    totals = dict.fromkeys(COUNTS, 0)
    try:
        for top in BENCHES:
            counts = run_bench(top, work)
            for line in (Path(work) / f"{top}.log").read_text().splitlines():
                if line.startswith("FAIL "):
                    print(f"{top}: {line}", file=sys.stderr)
            for name in COUNTS:
                totals[name] += counts[name]
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"logic bench: {error}")
    for name in COUNTS:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
