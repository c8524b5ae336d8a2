"""Own runs of ngspice: decks composed from the sign-off header and netlist, and one runner that fails loudly."""
import os
import re
import subprocess

from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r'^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', re.IGNORECASE)
# an error line, a measure that failed, or an analysis that ngspice gave up
FAILURE = re.compile(r"\berror\b|\bfailed!|\baborted\b|timestep too small", re.IGNORECASE)


def inline(text, root=ROOT, depth=0):
    """Text with every include under $ROOT read in, since d_cosim's arguments are not expanded."""
    if depth > 8:
        raise ValueError("includes nested more than 8 deep")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            with open(os.path.join(root, found.group(1))) as handle:
                lines.append(inline(handle.read(), root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines)


def compose(body, header, netlist, temperature=None, root=ROOT):
    """A deck from a bench body: its title line, the header, the temperature, the netlist, then the rest."""
    title, _, rest = body.partition("\n")
    lines = [title, header]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [netlist, inline(rest, root)]
    return "\n".join(lines)


def check(log, status, where):
    """Fail on a non-zero exit, an error line or a failed measure in what ngspice wrote."""
    if status != 0:
        raise MeasureError(f"ngspice failed on {where} (exit {status})")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise MeasureError(f"ngspice reported a failure on {where}: {line.strip()}")


def run(folder, text, name="deck"):
    """Run a deck in folder, one thread, and return its log; see check for what fails it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    with open(log_path) as handle:
        text = handle.read()
    check(text, status, f"{name} (see {log_path})")
    return text
