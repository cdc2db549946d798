"""Conversion decks for the lasar benches.

Writes the plain decks (convert, convert80, settle, testconv, speedup) when run as a
script, and is imported by the command benches (ramp, trip) to write their segments.
"""

import argparse
from dataclasses import dataclass
from pathlib import Path

LSB = 0.025
EDGE = 100e-12
CORE_PINS = "vdd 0 vinp vinn vrefp vrefn clk d5 d4 d3 d2 d1 d0 done"
CODE_NODES = ["d5", "d4", "d3", "d2", "d1", "d0"]
BENCH_DIR = Path(__file__).resolve().parent


def centre(code):
    """Differential input at the centre of a code."""
    return (code - 31.5) * LSB


@dataclass
class Conversion:
    vin: float
    expected: int = None
    period: float = 25e-9
    high: float = 6.25e-9
    test_slice: int = 0
    recorded: bool = True


WARM_UPS = 3


def warm_up(first, cycles=WARM_UPS):
    """Short clock cycles that pump the sampler's boosters up from the operating point.

    The operating point leaves the boot capacitors and top plates at arbitrary charge, so
    the first real sample is taken only after these cycles. Their cut-off conversions are
    not recorded.
    """
    return [Conversion(first.vin, period=6e-9, high=2e-9, test_slice=first.test_slice,
                       recorded=False) for _ in range(cycles)]


def starts(conversions):
    times, now = [], 0.0
    for conversion in conversions:
        times.append(now)
        now += conversion.period
    return times, now


def ns(value):
    return f"{value * 1e9:.4f}n"


def clock_source(conversions):
    times, stop = starts(conversions)
    points = []
    for start, conversion in zip(times, conversions):
        points += [(start, 0.0), (start + EDGE, 1.0),
                   (start + conversion.high - EDGE, 1.0), (start + conversion.high, 0.0)]
    points.append((stop, 0.0))
    body = "\n".join(f"+ {ns(t)} {'{vdd}' if level else '0'}" for t, level in points)
    return f"vclk clk_src 0 pwl(\n{body}\n+ )\nrclk clk_src clk 50\n"


def input_sources(conversions):
    times, _ = starts(conversions)
    lines = []
    for name, sign in (("vinp", 1), ("vinn", -1)):
        points, previous = [], None
        for start, conversion in zip(times, conversions):
            level = 0.9 + sign * conversion.vin / 2
            if previous is None:
                points.append(f"+ 0 {level:.6f}")
            elif level != previous:
                points.append(f"+ {ns(start)} {previous:.6f} {ns(start + EDGE)} {level:.6f}")
            previous = level
        body = "\n".join(points)
        lines.append(f"{name}_src {name}_src 0 pwl(\n{body}\n+ )\nr{name} {name}_src {name} 50")
    return "\n".join(lines) + "\n"


def level_source(name, times, values, at=0.5e-9):
    """A logic level that changes only at the start of a conversion, with a 100 ps edge."""
    points, previous = [], None
    for start, value in zip(times, values):
        if previous is None:
            points.append(f"0 {'{vdd}' if value else '0'}")
        elif value != previous:
            points.append(f"{ns(start + at)} {'{vdd}' if previous else '0'} "
                          f"{ns(start + at + EDGE)} {'{vdd}' if value else '0'}")
        previous = value
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def test_sources(conversions):
    """TEST and TSEL for lasar; TSEL follows each conversion's slice."""
    times, _ = starts(conversions)
    selects = [max(c.test_slice - 1, 0) for c in conversions]
    lines = ["vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})", "vtck tck 0 0",
             level_source("test", times, [1 if c.test_slice else 0 for c in conversions]),
             level_source("tsel1", times, [s >> 1 for s in selects]),
             level_source("tsel0", times, [s & 1 for s in selects])]
    return "\n".join(lines) + "\n"


def slice_sources(conversions):
    """TEST and TS1..TS4 for lasar_core, as test_ctrl decodes them from TEST and TSEL."""
    times, _ = starts(conversions)
    lines = [level_source("test", times, [1 if c.test_slice else 0 for c in conversions])]
    lines += [level_source(f"ts{k}", times, [c.test_slice == k for c in conversions])
              for k in (1, 2, 3, 4)]
    return "\n".join(lines) + "\n"


def control(conversions, saves, wrdata=None, code_error=True, power=True, extra=(), root="$ROOT",
            done_delay=False):
    times, stop = starts(conversions)
    lines = [".control", "save " + " ".join(saves), f"tran 0.5n {ns(stop)}",
             "let half = v(vdd_src)[0]/2", "let worst = 0"] + (["let slowest = 0"] if done_delay else []) + [""]
    recorded = [(start, c) for start, c in zip(times, conversions) if c.recorded]
    for index, (start, conversion) in enumerate(recorded):
        strobe = ns(start + conversion.period - 0.3e-9)
        tag = f"c{index}"
        lines.append(f"* conversion {index}")
        for node in CODE_NODES + ["done"]:
            lines.append(f"meas tran {tag}_{node} find v({node}) at={strobe}")
        bits = [f"{tag}_{node}_bit" for node in CODE_NODES]
        for node, bit in zip(CODE_NODES, bits):
            lines.append(f"let {bit} = {tag}_{node} gt half")
        lines.append(f"let {tag}_done_bit = {tag}_done gt half")
        lines.append(f"let {tag}_code = " + " + ".join(
            f"{2 ** (5 - i)}*{bit}" for i, bit in enumerate(bits)))
        record = " ".join(f"$&{bit}" for bit in bits)
        lines.append(f'echo "conversion {index} vin {conversion.vin:.6f} bits {record} '
                     f'done $&{tag}_done_bit"')
        if done_delay:
            lines += [f"meas tran {tag}_clk_fall when v(clk)=half fall=1 td={ns(start)}",
                      f"meas tran {tag}_done_at when v(done)=half rise=1 td={ns(start)}",
                      f"if {tag}_done_at - {tag}_clk_fall gt slowest",
                      f"  let slowest = {tag}_done_at - {tag}_clk_fall",
                      "end"]
        if code_error and conversion.expected is not None:
            lines += [f"let {tag}_error = abs({tag}_code - {conversion.expected})",
                      f"if {tag}_done_bit lt 1",
                      f"  let {tag}_error = 64",
                      "end",
                      f"if {tag}_error gt worst",
                      f"  let worst = {tag}_error",
                      "end"]
        lines.append("")
    lines.append(f'echo "conversions {len(recorded)}"')
    if code_error:
        lines.append('echo "code_error_lsb = $&worst"')
    if done_delay:
        lines += ["let done_delay_ns = 1e9*slowest", 'echo "done_delay_ns = $&done_delay_ns"']
    if power:
        lines += ["",
                  "* supply and reference power over whole conversions, in all and by source",
                  f"let window = {stop - recorded[0][0]:.6e}"]
        for name, source in (("power", None), ("power_vdd", "vsupply"),
                             ("power_vrefp", "vrefp_src"), ("power_vrefn", "vrefn_src")):
            node = {"vsupply": "vdd_src"}.get(source, source)
            drawn = (f"-v({node})*i({source})" if source else
                     "-v(vdd_src)*i(vsupply) - v(vrefp_src)*i(vrefp_src) - v(vrefn_src)*i(vrefn_src)")
            lines += [f"let {name} = {drawn}",
                      f"let energy = integ({name})",
                      f"meas tran energy_start find energy at={ns(recorded[0][0])}",
                      f"let {name}_mw = 1e3*(energy[length(energy)-1] - energy_start)/window",
                      f'echo "{name}_mw = $&{name}_mw"']
    if extra:
        lines += [""] + list(extra)
    if wrdata:
        lines += ["", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {wrdata} " + " ".join(saves)]
    lines += [f"shell sh {root}/benches/cputime.sh", ".endc"]
    return "\n".join(lines) + "\n"


GEAR = ("* the residues are judged on floating top plates, where the trapezoidal rule leaves\n"
        "* a charge error of several millivolts\n.options method=gear")


def deck(title, conversions, top="lasar_core", saves=(), wrdata=None, code_error=True,
         power=True, header=None, netlist=None, root="$ROOT", extra=(), gear=False,
         done_delay=False):
    conversions = warm_up(conversions[0]) + list(conversions)
    parts = [title]
    if gear:
        parts.append(GEAR)
    if header:
        parts.append(f".include {header}\n.include {netlist}")
    parts.append(f".include {root}/cells/lasar_core.spice")
    if top == "lasar":
        parts.append(f".include {root}/cells/lasar.spice")
    parts.append(f".include {root}/benches/supplies.inc\n")
    parts.append("* clock through 50 ohm, 100 ps edges\n" + clock_source(conversions))
    parts.append("* inputs through 50 ohm, changed at the start of each track phase\n"
                 + input_sources(conversions))
    if top == "lasar":
        parts.append("* test controls\n" + test_sources(conversions))
        parts.append(f"xadc {CORE_PINS} test tsel1 tsel0 tck rst_n tdo lasar\n")
    elif any(c.test_slice for c in conversions):
        parts.append("* test mode and slice select\n" + slice_sources(conversions))
        parts.append(f"xcore {CORE_PINS} test ts1 ts2 ts3 ts4 lasar_core\n")
    else:
        parts.append(f"xcore {CORE_PINS} 0 0 0 0 0 lasar_core\n")
    parts.append("* output loads\n" + "\n".join(
        f"c{node} {node} 0 10f" for node in CODE_NODES + ["done"]) + "\n")
    base = ["v(vdd_src)", "v(vrefp_src)", "v(vrefn_src)", "i(vsupply)", "i(vrefp_src)",
            "i(vrefn_src)", "v(clk)", "v(done)"] + [f"v({node})" for node in CODE_NODES]
    parts.append(control(conversions, base + list(saves), wrdata, code_error, power, extra, root,
                         done_delay))
    parts.append(".end")
    return "\n".join(parts) + "\n"


def firing_saves(prefix):
    nodes = [f"{prefix}.ck{k}" for k in range(1, 5)] + [f"{prefix}.rdy{k}" for k in range(1, 5)]
    nodes.append(f"{prefix}.start")
    nodes += [f"{prefix}.xlogic.en{n}" for n in range(1, 7)]
    nodes += [f"{prefix}.top{side}{k}" for k in range(1, 5) for side in "pn"]
    nodes += [f"{prefix}.b{k}_{bit}" for k in range(1, 5) for bit in range(6)]
    return [f"v({node})" for node in nodes]


SPREAD = [0, 63, 4, 59, 8, 55, 13, 50, 17, 46, 21, 42, 25, 38, 29, 34]
SETTLE = [0, 63, 31, 32, 8, 16, 7, 15, 48, 47]
TEST_CODES = [21, 42, 5, 58]
GENERATED = "* generated by python3 benches/conversion.py; edit that script, not this deck"


def plain_decks():
    fast = dict(period=12.5e-9, high=3.125e-9)
    slow = dict(period=50e-9, high=12.5e-9)
    test_saves = firing_saves("xcore") + ["v(test)"] + [f"v(ts{k})" for k in (1, 2, 3, 4)]
    speed = [Conversion(centre(21), 21), Conversion(centre(21), 21, test_slice=1, **slow)]
    times, _ = starts(warm_up(speed[0]) + speed)
    first, second = times[WARM_UPS], times[WARM_UPS + 1]
    return {
        "convert": deck("lasar convert at 40 MS/s",
                        [Conversion(centre(c), c) for c in SPREAD], done_delay=True),
        "convert80": deck("lasar convert at 80 MS/s",
                          [Conversion(centre(c), c, **fast) for c in SPREAD], power=False),
        "settle": deck("lasar residue settling, back-to-back conversions",
                       [Conversion(centre(c), c) for c in SETTLE],
                       saves=firing_saves("xcore") + ["v(xcore.xsampler.gatep)",
                                                      "v(xcore.xsampler.gaten)"],
                       wrdata="waves.txt", code_error=False, power=False, gear=True),
        "testconv": deck("lasar test-mode conversions on every slice",
                         [Conversion(centre(c), c, test_slice=s, **slow)
                          for s in (1, 2, 3, 4) for c in TEST_CODES],
                         saves=test_saves, wrdata="waves.txt", power=False, gear=True),
        "shortramp": deck("lasar short ramp at 40 MS/s",
                          [Conversion(-0.7875 + 0.225 * i) for i in range(8)],
                          saves=firing_saves("xcore"), wrdata="waves.txt",
                          code_error=False, power=False),
        "speedup": deck("lasar look-ahead against test-mode conversion time", speed,
                        top="lasar", power=False, extra=[
                            f"meas tran lookahead_s trig v(clk) val=$&half fall=1 td={ns(first)}"
                            f" targ v(done) val=$&half rise=1 td={ns(first)}",
                            f"meas tran test_s trig v(clk) val=$&half fall=1 td={ns(second)}"
                            f" targ v(done) val=$&half rise=1 td={ns(second)}",
                            "let ratio = test_s/lookahead_s",
                            'echo "ratio = $&ratio"']),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the plain conversion decks")
    parser.add_argument("names", nargs="*", help="decks to write (default: all)")
    args = parser.parse_args(argv)
    decks = plain_decks()
    for name in args.names or decks:
        title, body = decks[name].split("\n", 1)
        (BENCH_DIR / f"{name}.sp").write_text(f"{title}\n{GENERATED}\n{body}")


if __name__ == "__main__":
    main()


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
RUN_MEMORY_GB = 1.35
SIGNOFF_JOBS = 8
SLOT_DIR = Path("/tmp/lasar-ngspice-slots")


def slot_count():
    """ngspice runs that the command benches may hold at once.

    One run of the core with the SKY130 models takes about 1.35 GB, so the count follows the
    memory and leaves room for the runs that signoff starts itself (make signoff gives it eight).
    """
    import os

    memory_gb = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2**30
    return max(1, min(os.cpu_count() or 1, int(memory_gb / RUN_MEMORY_GB) - SIGNOFF_JOBS))


class Slot:
    """A lock on one of slot_count() files, shared by every command bench on the machine."""

    def __enter__(self):
        import fcntl
        import time

        SLOT_DIR.mkdir(parents=True, exist_ok=True)
        while True:
            for index in range(slot_count()):
                handle = open(SLOT_DIR / f"slot{index}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            time.sleep(1)

    def __exit__(self, *exc):
        self.handle.close()


def run_decks(decks, folder):
    """Runs each deck in a folder of its own, one thread each, as slots come free.

    Each run's CPU seconds are printed as it ends.
    """
    import subprocess
    import sys

    sys.path.insert(0, str(BENCH_DIR.parent))
    from lasar.cputime import cpu_seconds
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)

    def run(item):
        name, text = item
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(SPICEINIT)
        (place / "run.sp").write_text(text)
        with Slot():
            # line-buffered, so the CPU line of cputime.sh does not land inside a result line
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=place,
                                    capture_output=True, text=True, timeout=3 * 3600)
        log = result.stdout + result.stderr
        (place / "run.log").write_text(log)
        failures = [line for line in log.splitlines()
                    if line.lstrip().lower().startswith(("error", "fatal"))]
        if result.returncode != 0 or failures:
            raise RuntimeError(f"ngspice failed in {place} (exit {result.returncode}): "
                               f"{failures[:3]}")
        print(f"{name}: {cpu_seconds(log):.1f} s of CPU", flush=True)
        return name, log

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        return dict(pool.map(run, decks.items()))
