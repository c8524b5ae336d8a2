"""Runs of the real-number model (model/rutherm.sv with rtl/rutherm_ctrl.sv) in Icarus."""
import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "rutherm_ctrl.sv", ROOT / "model" / "rutherm.sv")
TOP = "rutherm_driver"

INTEGERS = ("test", "ton", "seed", "stop_after", "measurements")
REALS = ("vdd", "temp", "vdiff", "r_sensor_50", "sensor_tc1", "r_ref_50", "ref_tc1", "ref_tc2",
         "ref_mismatch1", "ref_mismatch2", "ref_mismatch3", "r_switch", "c_dac", "c_p", "attenuation",
         "comparator_offset", "comparator_cm", "comparator_cm_slope", "comparator_noise", "ktc_noise", "t_decide",
         "t_rdy", "t_loop", "late_rdy_ns")
RESULTS = ("d1", "d2", "diff", "err", "t_meas_us", "t_spacing_us")

LINE = re.compile(r"^(parameter )?(\w+) = (\S+)$")


class ModelError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def plusargs(parameters):
    """Plusargs for a run, each value written so that the model reads it back exactly."""
    arguments = []
    for name, value in parameters.items():
        if name in INTEGERS:
            if isinstance(value, bool) or int(value) != value:
                raise ModelError(f"{name} = {value!r} is not an integer")
            arguments.append(f"+{name}={int(value)}")
        elif name in REALS:
            if not math.isfinite(float(value)):
                raise ModelError(f"{name} = {value!r} is not a finite number")
            arguments.append(f"+{name}={float(value)!r}")
        else:
            raise ModelError(f"the model has no parameter {name}")
    return arguments


def number(name, text):
    try:
        return int(text) if name in INTEGERS or name in RESULTS[:4] else float(text)
    except ValueError:
        raise ModelError(f"'{name} = {text}' is not a number") from None


def parse(log, parameters, count):
    """Results of count measurements from the model's output, with every parameter read back as it was given.

    The output is every parameter once, then for each measurement its number and its results, in order.
    Any other line, a missing or repeated one, or a result out of its range raises ModelError.
    """
    echoed, results = {}, []
    for line in log.splitlines():
        found = LINE.match(line.strip())
        if not found:
            raise ModelError(f"unexpected line from the model: {line!r}")
        parameter, name, text = found.groups()
        if parameter:
            if name in echoed or name not in INTEGERS + REALS:
                raise ModelError(f"parameter {name} read back twice or unknown")
            echoed[name] = number(name, text)
        elif name == "measurement":
            if number("measurements", text) != len(results) + 1 or (results and len(results[-1]) != len(RESULTS)):
                raise ModelError(f"measurement {text} out of order or incomplete")
            results.append({})
        else:
            expected = RESULTS[len(results[-1])] if results and len(results[-1]) < len(RESULTS) else None
            if name != expected:
                raise ModelError(f"'{line}' where {expected or 'a measurement'} was due")
            results[-1][name] = number(name, text)

    missing = set(INTEGERS + REALS) - set(echoed)
    if missing:
        raise ModelError(f"the model did not read back {sorted(missing)}")
    for name, value in {**parameters, "measurements": count}.items():
        if not math.isclose(echoed[name], value, rel_tol=1e-12, abs_tol=0.0):
            raise ModelError(f"{name} was given as {value} and read back as {echoed[name]}")
    if len(results) != count or any(len(result) != len(RESULTS) for result in results):
        raise ModelError(f"{len(results)} measurements reported, {count} run")

    for result in results:
        if not (0 <= result["d1"] <= 1023 and 0 <= result["d2"] <= 1023 and result["err"] in (0, 1)):
            raise ModelError(f"result out of range: {result}")
        if abs(result["diff"] - 2 * (result["d1"] - result["d2"])) > 1:
            raise ModelError(f"diff = {result['diff']} does not belong to d1 = {result['d1']}, d2 = {result['d2']}")
        if not 0.0 < result["t_spacing_us"] < result["t_meas_us"] < 100.0:
            raise ModelError(f"t_meas_us = {result['t_meas_us']}, t_spacing_us = {result['t_spacing_us']}")
    return results


class Model:
    """The model compiled once into folder (a temporary one by default)."""

    def __init__(self, folder=None):
        if folder is None:
            self._temporary = tempfile.TemporaryDirectory(prefix="rutherm_model_")
            folder = self._temporary.name
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / "rutherm_model.vvp"
        build = subprocess.run([tool("iverilog"), "-g2012", "-s", TOP, "-o", str(self.image), *map(str, SOURCES)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise ModelError(f"the model does not compile:\n{build.stderr}")

    def run(self, parameters, count=1):
        """The model's raw output for count measurements at parameters."""
        run = subprocess.run([tool("vvp"), "-n", str(self.image), *plusargs({**parameters, "measurements": count})],
                             capture_output=True, text=True, cwd=self.folder, timeout=60 + count)
        if run.returncode != 0:
            raise ModelError(f"the model failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
        return run.stdout

    def measure(self, parameters=None, count=1):
        """count measurements in one run, each {d1, d2, diff, err, t_meas_us, t_spacing_us}; diff counts half codes.

        t_spacing_us is the time between the two samplings of the bridge, when the top plates open."""
        parameters = dict(parameters or {})
        if "measurements" in parameters:
            raise ModelError("give the number of measurements as count")
        return parse(self.run(parameters, count), parameters, count)


_model = None


def measure(parameters=None, count=1):
    """count measurements at parameters (plusarg names, SI units, times in ns) with the model of this process."""
    global _model
    if _model is None:
        _model = Model()
    return _model.measure(parameters, count)
