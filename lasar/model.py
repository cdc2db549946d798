"""The real-number model of lasar in Icarus Verilog: parameter files and runs.

A parameter file holds one `name value` pair per line in SI units. The model stops with an
error on a missing, unknown or repeated name and on any line it cannot read, and so does
read_parameters.
"""

import math
import re
import subprocess
from collections import namedtuple
from pathlib import Path

from lasar import dump

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "model"
TOP = "lasar_model_tb"

GENERAL = (
    "vref_span",
    "sample_tau",
    "sample_noise",
    "comparator_noise",
    "delay_t0",
    "delay_v0",
    "delay_tau",
    "droop",
    "droop_tau",
    "selector_delay",
    "loop_delay",
    "start_delay",
    "settle_delay",
)
SLICES = (1, 2, 3, 4)
SIDES = ("p", "n")
BITS = 6

LINE = re.compile(r"^(\S+)\s+(\S+)\s*$")

Sine = namedtuple("Sine", "amplitude frequency conversions")


class ModelError(Exception):
    """A parameter file, an input or a model run that is not usable."""


def unit_names(slice_number, side):
    names = [
        f"unit{slice_number}{side}{bit}_{index}"
        for bit in range(BITS)
        for index in range(2**bit)
    ]
    return names + [f"unit{slice_number}{side}d"]


def names():
    """Every name of a parameter file, in the order write_parameters uses."""
    result = list(GENERAL)
    result += [f"offset{slice_number}" for slice_number in SLICES]
    for slice_number in SLICES:
        for side in SIDES:
            result += unit_names(slice_number, side)
    result += [f"parasitic{slice_number}{side}" for slice_number in SLICES for side in SIDES]
    return result


def check(values, source="parameters"):
    expected = names()
    missing = [name for name in expected if name not in values]
    unknown = sorted(set(values) - set(expected))
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing[:8])}")
    if unknown:
        raise ModelError(f"{source}: unknown {', '.join(unknown[:8])}")
    for name in expected:
        if not math.isfinite(float(values[name])):
            raise ModelError(f"{source}: {name} is {values[name]}")


def write_parameters(values, path):
    check(values, str(path))
    lines = [f"{name} {float(values[name])!r}" for name in names()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable value {text!r}") from None
        if name in values:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        values[name] = value
    check(values, str(path))
    return values


def ideal_parameters(vref_span=0.894, parasitic_fraction=0.1175):
    """Nominal values: equal units, no offset, noise or droop.

    The top-plate parasitic is parasitic_fraction of the 64 units and the dummy, so the
    defaults give an LSB of 25 mV.
    """
    unit = 5.4e-15
    values = {
        "vref_span": vref_span,
        "sample_tau": 20e-12,
        "sample_noise": 0.0,
        "comparator_noise": 0.0,
        "delay_t0": 150e-12,
        "delay_v0": 0.1,
        "delay_tau": 30e-12,
        "droop": 0.0,
        "droop_tau": 1e-9,
        "selector_delay": 400e-12,
        # The analog loop at tt (0.635 of the 1.09 ns digital loop). A slice's DAC must have
        # moved by the time its pair fires again, two selector delays and one decision after
        # the step, so a loop of 1 ns would miss with this decision law.
        "loop_delay": 0.7e-9,
        "start_delay": 300e-12,
        "settle_delay": 1.5e-9,
    }
    for slice_number in SLICES:
        values[f"offset{slice_number}"] = 0.0
        for side in SIDES:
            for name in unit_names(slice_number, side):
                values[name] = unit
            values[f"parasitic{slice_number}{side}"] = parasitic_fraction * 2**BITS * unit
    return values


def ideal_code(vin, lsb=0.025):
    """floor(vin / LSB) + 32, clamped to the code range."""
    code = math.floor(vin / lsb) + 32
    return min(max(code, 0), 2**BITS - 1)


def compile_model(folder):
    """Compiles model/*.sv into folder, unless the compiled model is newer than every source."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(SOURCES.glob("*.sv"))
    if not sources:
        raise ModelError(f"{SOURCES}: no model sources")
    executable = folder / f"{TOP}.vvp"
    if executable.is_file() and executable.stat().st_mtime >= max(
        source.stat().st_mtime for source in sources
    ):
        return executable
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(executable)] + [str(s) for s in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if result.returncode != 0:
        executable.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return executable


def run(parameters_path, inputs, folder, seed=1, period=25e-9, test_slice=0):
    """Converts inputs with the model and returns the lasar.dump.Dump of the run.

    inputs is a sequence of differential input voltages, one per conversion, the path of an
    input list, or a Sine(amplitude, frequency, conversions). test_slice 1 to 4 runs test mode
    on that slice. The run's dump is kept in folder as dump.txt.
    """
    folder = Path(folder)
    executable = compile_model(folder)
    parameters_path = Path(parameters_path).resolve()

    arguments = [
        f"+parameters={parameters_path}",
        f"+seed={int(seed)}",
        f"+period={float(period)!r}",
        f"+slice={int(test_slice)}",
    ]
    if isinstance(inputs, Sine):
        arguments += [
            f"+sine={float(inputs.amplitude)!r},{float(inputs.frequency)!r}",
            f"+conversions={int(inputs.conversions)}",
        ]
    elif isinstance(inputs, (str, Path)):
        arguments.append(f"+inputs={Path(inputs).resolve()}")
    else:
        values = [float(value) for value in inputs]
        if not values:
            raise ModelError("no inputs to convert")
        listing = folder / "inputs.txt"
        listing.write_text("".join(f"{value!r}\n" for value in values))
        arguments.append(f"+inputs={listing.resolve()}")

    try:
        result = subprocess.run(
            ["vvp", "-n", str(executable)] + arguments,
            capture_output=True,
            text=True,
            cwd=folder,
        )
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    output = result.stdout + result.stderr
    (folder / "dump.txt").write_text(result.stdout)
    if result.returncode != 0 or "FATAL" in output:
        tail = "\n".join(output.splitlines()[-20:])
        raise ModelError(f"model run failed (exit {result.returncode}):\n{tail}")
    try:
        return dump.parse(result.stdout, source=str(folder / "dump.txt"))
    except dump.DumpError as error:
        raise ModelError(str(error)) from None
