"""Block simulations that give the model its parameters at one corner and seed.

Every deck runs in a folder of its own under the given folder. The kit's logic cells that
the decks use beside the cells of $SIGNOFF_NETLIST are taken from the PDK's library.
"""

import os
import re
import sys
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH_DIR.parent))
sys.path.insert(0, str(BENCH_DIR))

from conversion import run_decks  # noqa: E402
from lasar import blocks, model  # noqa: E402

DECKS = {
    "comparator": ["comparator_load.inc"],
    "noise": ["comparator_load.inc"],
    "selector": [],
    "dac": ["supplies.inc"],
    "loop": ["supplies.inc"],
}
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
SPAN = re.compile(r"^\.param\s+vref_span\s*=\s*(\S+)", re.M)
CAPACITOR_LIST = "* every capacitor of the four dacs, the list written from the cdac netlist by benches/blocks.py\n"


def kit_library():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def kit_cells(texts, netlist):
    """Subcircuits of the kit's logic cells named in texts and not defined in netlist."""
    defined = {name.lower() for name in SUBCKT.findall(netlist)}
    wanted = sorted({name for text in texts for name in KIT_CELL.findall(text)}
                    - defined)
    library = kit_library().read_text()
    found = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", library, re.M | re.S)
        if not match:
            raise blocks.BlockError(f"{name} is not in {kit_library()}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def reference_span():
    match = SPAN.search((BENCH_DIR / "supplies.inc").read_text())
    if not match:
        raise blocks.BlockError("benches/supplies.inc sets no vref_span")
    return float(match.group(1))


def capacitor_lines(netlist):
    """ngspice lines that print every MIM capacitor of the four dacs with its nets."""
    lines = []
    for name, top, bottom in blocks.dac_capacitors(netlist):
        for k in (1, 2, 3, 4):
            lines.append(f"let value = @c.x{k}.xdac.{name}.c1[capacitance]")
            lines.append(f'echo "capacitor {k} {name} {top} {bottom} $&value"')
    return "\n".join(lines) + "\n"


def parameter_decks(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bodies = {name: (BENCH_DIR / f"blocks_{name}.sp").read_text() for name in DECKS}
    includes = {name: [(BENCH_DIR / item).read_text() for item in items]
                for name, items in DECKS.items()}
    kit = folder / "kit.spice"
    kit.write_text(kit_cells(list(bodies.values()) + [text for items in includes.values()
                                                       for text in items],
                             Path(netlist).read_text()))
    decks = {}
    for name, body in bodies.items():
        title, rest = body.split("\n", 1)
        lines = [title, f".include {header}", f".include {netlist}", f".include {kit}"]
        lines += [f".include {BENCH_DIR / item}" for item in DECKS[name]]
        rest = rest.replace("$ROOT", str(BENCH_DIR.parent))
        if name == "dac":
            if CAPACITOR_LIST not in rest:
                raise blocks.BlockError("blocks_dac.sp has lost its capacitor list line")
            rest = rest.replace(CAPACITOR_LIST,
                                CAPACITOR_LIST + capacitor_lines(Path(netlist).read_text()))
        decks[f"blocks_{name}"] = "\n".join(lines) + "\n" + rest
    return decks


def measure(header, netlist, folder, temperature_c):
    """Runs the block decks and returns the model's parameters."""
    logs = run_decks(parameter_decks(header, netlist, folder), folder)
    return blocks.parameters({name.removeprefix("blocks_"): text for name, text in logs.items()},
                             reference_span(), temperature_c)


def write(header, netlist, folder, temperature_c):
    values = measure(header, netlist, folder, temperature_c)
    path = Path(folder) / "parameters.txt"
    model.write_parameters(values, path)
    return values, path
