#!/usr/bin/env python3
"""Write benches/logicsim.sp, the sar_logic bench, from the switching table.

Usage: python3 scripts/logicsim_bench.py > benches/logicsim.sp
"""

SLOT = 25.0
TRACK = 6.25
EDGE = 0.1
FIRST_DECISION = 8.0
DECISION_SPACING = 2.0
RDY_LAG = 0.45
RDY_WIDTH = 0.6
GRID = 0.005

NORMAL_CODES = [0, 63, 21, 42, 45, 18]
TEST_CODES = {1: 44, 2: 19, 3: 57, 4: 6}

DACS = range(1, 5)
WEIGHTS = range(1, 7)
STATUS = ["done", "stop", "stopb", "start", "startb"]
DONT_CARE = 2

# switching table of the look-ahead mode per event and DAC, "d" stands for the decided bit
TABLE = {
    "start": {3: {2: 1}, 4: {1: 0, 2: 1}},
    1: {1: {1: "d", 2: 1, 3: 1}, 2: {1: "d", 2: 0, 3: 1}, 3: {1: "d"}, 4: {1: "d"}},
    2: {1: {2: "d"}, 2: {2: "d"}, 3: {2: "d", 3: 1, 4: 1}, 4: {2: "d", 3: 0, 4: 1}},
    3: {1: {3: "d", 4: 1, 5: 1}, 2: {3: "d", 4: 0, 5: 1}, 3: {3: "d"}, 4: {3: "d"}},
    4: {1: {4: "d"}, 2: {4: "d"}, 3: {4: "d", 5: 1, 6: 1}, 4: {4: "d", 5: 0, 6: 1}},
    5: {dac: {5: "d"} for dac in DACS},
    6: {},
}

CHECK_LOOP = """foreach name {names}
  let expected = expect_$name
  let i = 0
  while i < length(check_index)
    let k = check_index[i]
    let got = v($name)[k] gt vth
    if expected[i] lt 2
      if got ne expected[i]
        let table_errors = table_errors + 1
        let when = time[k]
        echo mismatch $name at $&when
      end
    end
{timing}    let i = i + 1
  end
end"""

# delay from the firing RDY to the last 50% crossing of each B output that changes, and
# glitches on B outputs that must hold
TIMING = """    let first = rdy_index[i]
    if first > 0
      let level = v($name)[first,k] gt vth
      let times = time[first,k]
      let known = (expected[i] lt 2) * (expected[i-1] lt 2)
      if known * (expected[i] ne expected[i-1])
        let wrong = level ne expected[i]
        let last = vecmax(times * wrong)
        let s = rdy_slice[i]
        let ready = v(rdy1)[first,k] * (s eq 1) + v(rdy2)[first,k] * (s eq 2)
        let ready = ready + v(rdy3)[first,k] * (s eq 3) + v(rdy4)[first,k] * (s eq 4)
        let rise = vecmin(times + 1 * (ready lt vth))
        if last - rise > rdy_to_dac
          let rdy_to_dac = last - rise
          let slowest_rise = rise
          set slowest = $name
        end
        if (last - rise > rdy_to_dac_normal) * (check_test[i] eq 0)
          let rdy_to_dac_normal = last - rise
        end
      end
      if known * (expected[i] eq expected[i-1])
        if vecmax(level ne got) > 0
          let dac_glitches = dac_glitches + 1
        end
      end
    end
"""


def bits_of(code):
    return [(code >> (6 - n)) & 1 for n in WEIGHTS]


def output_names():
    names = [f"b{dac}_{6 - weight}" for dac in DACS for weight in WEIGHTS]
    names += [f"q{bit}" for bit in range(5, -1, -1)]
    return names + STATUS


def snapshot(words, status, code=None):
    values = {}
    for dac in DACS:
        for weight in WEIGHTS:
            values[f"b{dac}_{6 - weight}"] = words[dac][weight]
    for bit in range(6):
        values[f"q{5 - bit}"] = bits_of(code)[bit] if code is not None else DONT_CARE
    values.update(status)
    return values


def conversion(code, slice_under_test=None):
    """Expected outputs at each check of one conversion, and the slice firing each decision."""
    test = slice_under_test is not None
    decided = bits_of(code)
    words = {dac: {weight: int(weight == 1) for weight in WEIGHTS} for dac in DACS}
    ts34 = int(slice_under_test in (3, 4))
    status = {"done": 0, "stop": 0, "stopb": 0, "start": 0, "startb": 0}
    checks = [snapshot(words, status)]

    if not test:
        for dac, changes in TABLE["start"].items():
            words[dac].update(changes)
    status.update(start=1, startb=int(test and ts34))
    checks.append(snapshot(words, status))

    firing = []
    for n in WEIGHTS:
        if test:
            firing.append(slice_under_test)
        elif n == 1:
            firing.append(1)
        else:
            pair_first = 1 if n % 2 == 1 else 3
            firing.append(pair_first if decided[n - 2] else pair_first + 1)

        d = decided[n - 1]
        if test:
            for dac in DACS:
                words[dac][n] = d
                if n < 6:
                    words[dac][n + 1] = 1
        else:
            for dac, changes in TABLE[n].items():
                for weight, value in changes.items():
                    words[dac][weight] = d if value == "d" else value

        status["stop"] = int(n >= 6) if test else int(n >= 5)
        status["stopb"] = int(test and n >= 6)
        status["done"] = int(n >= 6)
        values = snapshot(words, status, code if n == 6 else None)
        if test and n == 6:
            # w6 keeps its trial value after the last test-mode decision, which no comparator sees
            for dac in DACS:
                values[f"b{dac}_0"] = DONT_CARE
        checks.append(values)
    return checks, firing


def pwl(points):
    text = " ".join(f"{time:.3f}n {level}" for time, level in points)
    words = text.split(" ")
    lines, line = [], []
    for index in range(0, len(words), 2):
        line.append(f"{words[index]} {words[index + 1]}")
        if len(line) == 6:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "pwl(" + "\n+ ".join(lines) + ")"


class Wave:
    def __init__(self, start):
        self.level = start
        self.points = [(0.0, self.level_text(start))]

    @staticmethod
    def level_text(value):
        return "{vdd}" if value else "0"

    def set(self, time, value):
        if value == self.level:
            return
        self.points.append((time, self.level_text(self.level)))
        self.points.append((time + EDGE, self.level_text(value)))
        self.level = value


def build():
    slots = [(code, None) for code in NORMAL_CODES]
    slots += [(code, slice_number) for slice_number, code in TEST_CODES.items()]

    clk = Wave(1)
    test = Wave(0)
    select = {s: Wave(0) for s in DACS}
    outp = {1: Wave(0), 2: Wave(1), 3: Wave(0), 4: Wave(1)}
    rdy = {s: Wave(0) for s in DACS}

    check_times, rdy_times, rdy_slices, slot_starts, check_test = [], [], [], [], []
    expected = {name: [] for name in output_names()}

    for index, (code, slice_under_test) in enumerate(slots):
        start = index * SLOT
        slot_starts.append(start)
        if index:
            clk.set(start, 1)
        test.set(start + 1.0, int(slice_under_test is not None))
        for s in DACS:
            select[s].set(start + 1.0, int(s == slice_under_test))
        clk.set(start + TRACK, 0)

        checks, firing = conversion(code, slice_under_test)
        decided = bits_of(code)
        check_times += [start + TRACK - 0.75, start + FIRST_DECISION - 0.2]
        rdy_times += [0, 0]
        rdy_slices += [0, 0]
        for n in WEIGHTS:
            decision = start + FIRST_DECISION + (n - 1) * DECISION_SPACING
            s = firing[n - 1]
            outp[s].set(decision, decided[n - 1])
            rdy[s].set(decision + RDY_LAG, 1)
            rdy[s].set(decision + RDY_LAG + RDY_WIDTH, 0)
            check_times.append(decision + DECISION_SPACING - 0.1)
            rdy_times.append(decision + RDY_LAG)
            rdy_slices.append(s)
        check_test += [int(slice_under_test is not None)] * len(checks)
        for values in checks:
            for name in expected:
                expected[name].append(values[name])

    stop_time = len(slots) * SLOT
    return {
        "clk": clk, "test": test, "select": select, "outp": outp, "rdy": rdy,
        "check_times": check_times, "rdy_times": rdy_times, "rdy_slices": rdy_slices,
        "slot_starts": slot_starts, "check_test": check_test, "expected": expected, "stop": stop_time,
    }


def index_of(time):
    return int(round(time / GRID))


def vector_lines(name, values):
    """ngspice control lines that build the vector NAME from VALUES."""
    text = [str(value) for value in values]
    return [f"compose {name} values " + " ".join(text)]


def deck():
    stimulus = build()
    out = []
    out.append("lasar sar_logic against the switching table")
    out.append("* generated by python3 scripts/logicsim_bench.py > benches/logicsim.sp, do not edit")
    out.append("")
    out.append("* supply and inputs")
    out.append("Vdd vdd_source 0 {vdd}")
    out.append("Rdd vdd_source vdd 1")
    sources = [("clk", stimulus["clk"]), ("test", stimulus["test"])]
    sources += [(f"ts{s}", stimulus["select"][s]) for s in DACS]
    sources += [(f"d{s}", stimulus["outp"][s]) for s in DACS]
    sources += [(f"rdy{s}", stimulus["rdy"][s]) for s in DACS]
    for node, wave in sources:
        out.append(f"V{node} {node}_source 0 {pwl(wave.points)}")
        out.append(f"R{node} {node}_source {node} 50")
    out.append("")

    ports = ["vdd", "0", "clk", "d1", "d2", "d3", "d4", "rdy1", "rdy2", "rdy3", "rdy4",
             "test", "ts1", "ts2", "ts3", "ts4"]
    ports += [f"b{dac}_{bit}" for dac in DACS for bit in range(5, -1, -1)]
    ports += [f"q{bit}" for bit in range(5, -1, -1)]
    ports += ["done", "stop", "start", "startb", "stopb"]
    out.append("* device under test")
    out.append("Xdut " + " ".join(ports[:16]))
    for i in range(16, len(ports), 12):
        out.append("+ " + " ".join(ports[i:i + 12]))
    out.append("+ sar_logic")
    out.append("")

    out.append("* loads, one cdac bit driver per B output and a selector input elsewhere")
    for dac in DACS:
        for bit in range(5, -1, -1):
            out.append(f"Cb{dac}_{bit} b{dac}_{bit} 0 10f")
    for node in [f"q{bit}" for bit in range(5, -1, -1)] + ["done", "stop", "start", "startb", "stopb"]:
        out.append(f"C{node} {node} 0 5f")
    out.append("")

    names = list(stimulus["expected"])
    saved = ["vdd", "clk"] + [f"rdy{s}" for s in DACS] + names
    out.append(".save " + " ".join(f"v({node})" for node in saved))
    out.append(f".tran {GRID}n {stimulus['stop']:.1f}n 0 50p")
    out.append("")

    check_index = [index_of(t) for t in stimulus["check_times"]]
    rdy_index = [index_of(t) if t > 0 else 0 for t in stimulus["rdy_times"]]
    out.append(".control")
    out.append("run")
    out.append("linearize " + " ".join(f"v({node})" for node in saved))
    out.append("let vth = mean(v(vdd)) / 2")
    out.extend(vector_lines("check_index", check_index))
    out.extend(vector_lines("rdy_index", rdy_index))
    out.extend(vector_lines("rdy_slice", stimulus["rdy_slices"]))
    out.extend(vector_lines("check_test", stimulus["check_test"]))
    out.extend(vector_lines("slot_index", [index_of(t) for t in stimulus["slot_starts"]]))
    for name in names:
        out.extend(vector_lines(f"expect_{name}", stimulus["expected"][name]))
    out.append("")
    dac_names = [name for name in names if name.startswith("b")]
    other_names = [name for name in names if not name.startswith("b")]
    out.append("let table_errors = 0")
    out.append("let dac_glitches = 0")
    out.append("let rdy_to_dac = 0")
    out.append("let rdy_to_dac_normal = 0")
    out.append("let slowest_rise = 0")
    out.append("set slowest = none")
    out.extend(CHECK_LOOP.format(names=" ".join(dac_names), timing=TIMING).splitlines())
    out.extend(CHECK_LOOP.format(names=" ".join(other_names), timing="").splitlines())
    out.append("")
    out.append("let start_delay = 0")
    out.append("let j = 0")
    out.append("while j < length(slot_index)")
    track_end = index_of(TRACK - 0.5)
    window_end = index_of(FIRST_DECISION - 0.2)
    out.append(f"  let first = slot_index[j] + {track_end}")
    out.append(f"  let k = slot_index[j] + {window_end}")
    out.append("  let times = time[first,k]")
    out.append("  let fall = vecmin(times + 1 * (v(clk)[first,k] gt vth))")
    out.append("  let rise = vecmin(times + 1 * (v(start)[first,k] lt vth))")
    out.append("  if rise - fall > start_delay")
    out.append("    let start_delay = rise - fall")
    out.append("  end")
    out.append("  let j = j + 1")
    out.append("end")
    out.append("")
    out.append("let rdy_to_dac_ps = rdy_to_dac * 1e12")
    out.append("let rdy_to_dac_normal_ps = rdy_to_dac_normal * 1e12")
    out.append("let start_delay_ps = start_delay * 1e12")
    out.append('echo "slowest output: $slowest, after the RDY edge at $&slowest_rise s"')
    out.append('echo "table_errors = $&table_errors"')
    out.append('echo "rdy_to_dac_ps = $&rdy_to_dac_ps"')
    out.append('echo "rdy_to_dac_normal_ps = $&rdy_to_dac_normal_ps"')
    out.append('echo "start_delay_ps = $&start_delay_ps"')
    out.append('echo "dac_glitches = $&dac_glitches"')
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    print(deck(), end="")
