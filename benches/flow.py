"""test_ctrl through the stock OpenROAD flow on sky130hd, and its routed result's figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "test_ctrl"
THREADS = 2


class FlowError(Exception):
    pass


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return Path(home)


def flow_environment():
    # A make above this one would hand its job server and flags down to the flow.
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def make(home, folder, targets, log):
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={folder / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", *targets]
    with open(log, "a") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=flow_environment())
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed, see {log}")


def flow_variable(home, folder, name):
    command = ["make", "-s", "-C", str(home), f"DESIGN_CONFIG={folder / 'config.mk'}",
               f"WORK_HOME={folder}", f"print-{name}"]
    result = subprocess.run(command, capture_output=True, text=True, env=flow_environment())
    found = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found or not found.group(1).strip():
        raise FlowError(f"the flow does not give {name}")
    return found.group(1).split()


def read_report(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def require(path):
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")


def route_violations(reports, logs):
    # The report lists one block per violation and is empty when routing is clean. The
    # router's last count in its log must agree, so that a report cut short is not read as
    # clean.
    listed = len(re.findall(r"^\s*violation type:", read_report(reports / "5_route_drc.rpt"),
                            re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", read_report(logs / "5_2_route.log"))
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations(reports, logs):
    text = read_report(reports / "drt_antennas.log")
    found = re.findall(r"Found (\d+) net violations", read_report(logs / "5_2_route.log"))
    if not found:
        raise FlowError("check_antennas left no count in the routing log")
    nets = len(re.findall(r"^Net[: ]", text, re.MULTILINE))
    if int(found[-1]) != nets:
        raise FlowError(f"check_antennas counted {found[-1]} nets and its report lists {nets}")
    return nets


def layout_drc_violations(reports):
    path = reports / "6_drc.lyrdb"
    read_report(path)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise FlowError(f"cannot parse {path}: {error}") from error
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError(f"{path} has no items section")
    return len(items.findall("item"))


def corner_slacks(home, folder, results, corner, log):
    libraries = flow_variable(home, folder, f"{corner.upper()}_LIB_FILES")
    environment = flow_environment()
    environment.update(TIMING_LIBERTY=" ".join(libraries),
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(folder / "constraint.sdc"))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        require(environment[name])
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
               str(folder / "timing.tcl")]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    text = read_report(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed, see {log}")
    return read_slacks(text, f"{corner} ({log})")


def read_slacks(text, where):
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (-?[0-9.]+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no {kind} slack at {where}")
        # OpenSTA gives about 1e30 when no path is constrained.
        if abs(float(found[0])) > 1e6:
            raise FlowError(f"no constrained {kind} path at {where}")
        slacks[kind] = float(found[0])
    return slacks


def prepare(home, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in DESIGN.iterdir():
        shutil.copy(path, folder)
    shutil.copy(ROOT / "rtl" / "test_ctrl.sv", folder)

    # The kit's DRC deck asks KLayout for four threads. A copy with two is run instead, and
    # its rules are not touched.
    deck = Path(flow_variable(home, folder, "KLAYOUT_DRC_FILE")[0])
    text = read_report(deck)
    if text.count("threads(4)") != 1:
        raise FlowError(f"{deck} no longer sets threads(4) once")
    copy = folder / deck.name
    copy.write_text(text.replace("threads(4)", f"threads({THREADS})"))
    return copy


def synthesis_cells(reports):
    found = re.findall(r"^\s*(\d+)\s+[0-9.]+\s+cells$", read_report(reports / "synth_stat.txt"),
                       re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no cell count in the synthesis statistics")
    return int(found[0])


def main():
    start = time.monotonic()
    folder = run_folder().resolve()
    try:
        home = flow_home()
        deck = prepare(home, folder)
        log = folder / "flow.log"
        make(home, folder, ["finish"], log)
        make(home, folder, ["drc", f"KLAYOUT_DRC_FILE={deck}"], log)

        results, reports, logs = (Path(flow_variable(home, folder, name)[0])
                                  for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
        cells = synthesis_cells(reports)
        violations = {
            "route_drc": route_violations(reports, logs),
            "antenna": antenna_violations(reports, logs),
            "layout_drc": layout_drc_violations(reports),
        }

        slacks = {}
        for corner in flow_variable(home, folder, "CORNERS"):
            slacks[corner] = corner_slacks(home, folder, results, corner,
                                           folder / f"timing_{corner}.log")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"cells = {cells}")
    for name, count in violations.items():
        print(f"{name}_violations = {count}")
    print(f"violations = {sum(violations.values())}")
    for corner, corner_slack in slacks.items():
        for kind, value in corner_slack.items():
            print(f"{kind}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks.values()):.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
