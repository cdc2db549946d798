"""The test-mode logic in Icarus: its own testbench, and the testbench around the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lasar import model  # noqa: E402

CONTROLLER = ROOT / "rtl" / "test_ctrl.sv"
FIGURE = re.compile(r"^(\w+) = (\d+)\s*$")
REPORTED = ("failures", "reset_unknowns")
FRAMES = ("valid_frames", "invalid_frames")


class BenchError(Exception):
    """A testbench that does not compile, crashes or leaves out a figure."""


def simulate(name, sources, folder, options=(), required=REPORTED):
    binary = folder / name
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", "tb", "-s", name, *options, "-o", str(binary), *map(str, sources)],
        cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"{name} does not compile:\n{compiled.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith(("FAIL", "note:")):
            print(f"{name}: {line}")
    missing = [figure for figure in required if figure not in figures]
    if missing:
        raise BenchError(f"{name} ended (exit {run.returncode}) without {', '.join(missing)}; "
                         f"see {folder / (name + '.log')}")
    # the testbenches exit 1 exactly when a check failed, so any other exit is a crash
    if run.returncode != int(figures["failures"] > 0):
        raise BenchError(f"{name} exited {run.returncode} with {figures['failures']} failures")
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    sources = sorted((ROOT / "model").glob("*.sv"))
    if not sources:
        raise BenchError("no model sources in model/")
    parameters = folder / "model_parameters.txt"
    model.write_parameters(model.ideal_parameters(), parameters)

    unit = simulate("test_ctrl_tb", [CONTROLLER, ROOT / "tb" / "test_ctrl_tb.sv"], folder)
    around = simulate("logic_tb", [CONTROLLER, *sources, ROOT / "tb" / "logic_tb.sv"], folder,
                      options=["-P", f'logic_tb.PARAMETERS="{parameters}"'],
                      required=REPORTED + FRAMES)

    for name in FRAMES:
        print(f"{name} = {around[name]}")
    for name in REPORTED:
        print(f"{name} = {unit[name] + around[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(2)
