#!/usr/bin/env python3
"""Write benches/logicsim.sp, the sar_logic bench, from the switching table.

Usage: python3 scripts/logicsim_bench.py > benches/logicsim.sp
"""

SLOT = 50e-9
TRACK = 6.25e-9
EDGE = 60e-12
GRID = 5e-12
DONT_CARE = 2

DACS = (1, 2, 3, 4)
WEIGHTS = range(1, 7)
FAST, SLOW, TEST, LATE = 0, 1, 2, 3

# deck parameters per corner (tt, ss, ff), picked in the deck by the supply
TIMING = [
    ("t_first", "1.3n", "1.8n", "1.1n"),
    ("t_fast", "0.83n", "1.09n", "0.68n"),
    ("t_slow", "0.96n", "1.38n", "0.76n"),
    ("t_ready", "0.78n", "1.09n", "0.6n"),
    ("t_lead", "146p", "192p", "118p"),
    ("t_refire", "1.35n", "1.76n", "1.1n"),
    ("t_check", "350p", "600p", "350p"),
    ("t_check_test", "0.81n", "1.0n", "0.67n"),
    ("t_late", "200p", "200p", "200p"),
]

# normal conversions (code, timing, decisions made); the last one is cut off by the track phase
NORMAL = [(0, FAST, 6), (63, FAST, 6), (21, FAST, 6), (42, FAST, 6), (45, SLOW, 6), (38, LATE, 6),
          (50, FAST, 3)]
TEST_CODES = (5, 58)

# switching table of the look-ahead mode per event and DAC; "d" stands for the decided bit
TABLE = {
    "start": {3: {2: 1}, 4: {1: 0, 2: 1}},
    1: {1: {1: "d", 2: 1, 3: 1}, 2: {1: "d", 2: 0, 3: 1}, 3: {1: "d"}, 4: {1: "d"}},
    2: {1: {2: "d"}, 2: {2: "d"}, 3: {2: "d", 3: 1, 4: 1}, 4: {2: "d", 3: 0, 4: 1}},
    3: {1: {3: "d", 4: 1, 5: 1}, 2: {3: "d", 4: 0, 5: 1}, 3: {3: "d"}, 4: {3: "d"}},
    4: {1: {4: "d"}, 2: {4: "d"}, 3: {4: "d", 5: 1, 6: 1}, 4: {4: "d", 5: 0, 6: 1}},
    5: {dac: {5: "d"} for dac in DACS},
    6: {},
}

TRACK_CHECK, START_CHECK, EVENT_CHECK, END_CHECK = 0, 1, 2, 3
DAC_NAMES = [f"b{dac}_{6 - weight}" for dac in DACS for weight in WEIGHTS]
CODE_NAMES = [f"q{bit}" for bit in range(5, -1, -1)]
STATUS_NAMES = ["done", "stop", "stopb", "start", "startb"]


def bits_of(code):
    return [(code >> (6 - n)) & 1 for n in WEIGHTS]


def firing_slices(code, slice_under_test):
    if slice_under_test:
        return [slice_under_test] * 6
    decided = bits_of(code)
    slices = [1]
    for n in range(2, 7):
        hypothesis_one = 1 if n % 2 else 3
        slices.append(hypothesis_one if decided[n - 2] else hypothesis_one + 1)
    return slices


def schedule():
    slots = [dict(code=code, timing=timing, decisions=decisions, slice=None)
             for code, timing, decisions in NORMAL]
    for slice_under_test in DACS:
        for code in TEST_CODES:
            slots.append(dict(code=code, timing=TEST, decisions=6, slice=slice_under_test))
    return slots


def checks_of(slot, previous_code):
    """Expected outputs at each check of one conversion: track, START, every decision, end."""
    code, test, s = slot["code"], slot["slice"] is not None, slot["slice"]
    decided = bits_of(code)
    words = {dac: {w: int(w == 1) for w in WEIGHTS} for dac in DACS}
    held = bits_of(previous_code) if previous_code is not None else [DONT_CARE] * 6
    startb = int(test and s in (3, 4))

    def values(start, stop, stopb, done, code_bits):
        out = {f"b{dac}_{6 - w}": words[dac][w] for dac in DACS for w in WEIGHTS}
        out.update({name: bit for name, bit in zip(CODE_NAMES, code_bits)})
        out.update(done=done, stop=stop, stopb=stopb, start=start, startb=start * startb)
        return out

    checks = [(TRACK_CHECK, 0, values(0, 0, 0, 0, held))]
    if not test:
        for dac, changes in TABLE["start"].items():
            words[dac].update(changes)
    checks.append((START_CHECK, 1, values(1, 0, 0, 0, held)))

    for n in range(1, slot["decisions"] + 1):
        d = decided[n - 1]
        if test:
            words[s][n] = d
            if n < 6:
                words[s][n + 1] = 1
        else:
            for dac, changes in TABLE[n].items():
                for weight, value in changes.items():
                    words[dac][weight] = d if value == "d" else value
        # STOP (k4 in normal mode) may or may not be up at the d5 check, and DONE, the code and
        # in test mode STOP and STOPB may or may not have moved at the d6 check
        stop = DONT_CARE if (not test and n == 5) else int(not test and n == 6)
        if n == 6:
            unsettled = [DONT_CARE] * 6
            stop = stop if not test else DONT_CARE
            checks.append((EVENT_CHECK, n, values(1, stop, DONT_CARE if test else 0, DONT_CARE,
                                                  unsettled)))
        else:
            checks.append((EVENT_CHECK, n, values(1, stop, 0, 0, held)))

    finished = slot["decisions"] == 6
    final = decided if finished else held
    stop = int(finished) if test else int(slot["decisions"] >= 5)
    checks.append((END_CHECK, slot["decisions"], values(1, stop, int(test and finished),
                                                         int(finished), final)))
    return checks


class Wave:
    """Piecewise-linear source whose times are deck expressions."""

    def __init__(self, level):
        self.level = level
        self.points = [("0", level)]

    def set(self, time, level):
        if level != self.level:
            self.points.append((time, self.level))
            self.points.append((f"{time}+edge", level))
            self.level = level

    def text(self):
        words = [f"{{{t}}} {'{vdd}' if v else 0}" if t != "0" else f"0 {'{vdd}' if v else 0}"
                 for t, v in self.points]
        lines = [" ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
        return "pwl(" + "\n+ ".join(lines) + ")"


def stimulus(slots):
    test = Wave(0)
    select = {s: Wave(0) for s in DACS}
    outp = {s: Wave(0) for s in DACS}
    outn = {s: Wave(1) for s in DACS}
    rdy = {s: Wave(0) for s in DACS}
    timing = {FAST: "fast", SLOW: "slow", TEST: "refire", LATE: "fast"}
    width = {FAST: "t_ready", SLOW: "t_ready", TEST: "t_ready", LATE: "t_ready+t_late"}

    for j, slot in enumerate(slots):
        mode_change = f"{j * SLOT * 1e9 + 1:g}n"
        test.set(mode_change, int(slot["slice"] is not None))
        for s in DACS:
            select[s].set(mode_change, int(s == slot["slice"]))
        decided = bits_of(slot["code"])
        slices = firing_slices(slot["code"], slot["slice"])
        for n in range(1, slot["decisions"] + 1):
            s = slices[n - 1]
            rise = f"{timing[slot['timing']]}({j},{n})"
            outp[s].set(f"{rise}-t_lead", decided[n - 1])
            outn[s].set(f"{rise}-t_lead", 1 - decided[n - 1])
            rdy[s].set(rise, 1)
            rdy[s].set(f"{rise}+{width[slot['timing']]}", 0)
    sources = [("test", test)] + [(f"ts{s}", select[s]) for s in DACS]
    sources += [(f"d{s}", outp[s]) for s in DACS] + [(f"n{s}", outn[s]) for s in DACS]
    sources += [(f"rdy{s}", rdy[s]) for s in DACS]
    return sources


def compose(name, values):
    return f"compose {name} values " + " ".join(str(v) for v in values)


CONTROL = """\
.control
run
linearize {saved}
let vth = vdd / 2
let table_errors = 0
let dac_glitches = 0

* check times from the deck's timing; a decision is checked from its RDY at sar_logic's pin
let count = length(check_kind)
let check_index = vector(count)
let check_rise = vector(count)
let i = 0
while i lt count
  let j = check_slot[i]
  let kind = check_kind[i]
  let step = t_fast * ((slot_timing[j] eq 0) + (slot_timing[j] eq 3)) + t_slow * (slot_timing[j] eq 1)
  let step = step + (t_ready + t_refire) * (slot_timing[j] eq 2)
  let rise = j * slot + t_track + t_first + (check_bit[i] - 1) * step
  if kind ge 1
    let from = floor(rise / grid)
    let until = floor((rise + 0.5n) / grid)
    let s = check_slice[i]
    let ready = v(rdy1)[from,until] * (s eq 1) + v(rdy2)[from,until] * (s eq 2)
    let ready = ready + v(rdy3)[from,until] * (s eq 3) + v(rdy4)[from,until] * (s eq 4)
    let rise = vecmin(time[from,until] + 1 * (ready lt vth))
  end
  let check = t_check * (slot_timing[j] ne 2) + t_check_test * (slot_timing[j] eq 2)
  let when = (j * slot + t_track - 1n) * (kind eq 0) + rise * (kind eq 1)
  let when = when + (rise + check) * (kind eq 2) + ((j + 1) * slot - 0.5n) * (kind eq 3)
  let check_index[i] = floor(when / grid + 0.5)
  let check_rise[i] = floor(rise / grid + 0.5) * (kind eq 2)
  let i = i + 1
end

* DAC bits at every check: value, delay from RDY when they change, glitches when they hold
let rdy_to_dac = 0
let rdy_to_dac_test = 0
let slowest_rise = 0
set slowest = none
foreach name {dac_outputs}
  let expected = expect_$name
  let i = 0
  while i lt count
    let k = check_index[i]
    let want = expected[i]
    let got = v($name)[k] gt vth
    if (want lt 2) * (got ne want)
      let table_errors = table_errors + 1
      let when = time[k]
      echo "mismatch $name at $&when s"
    end
    if i gt 0
      let first = check_index[i - 1]
      let before = expected[i - 1]
      let known = (want lt 2) * (before lt 2)
      let level = v($name)[first,k] gt vth
      if known * (want eq before) * (vecmax(level ne want) gt 0)
        let dac_glitches = dac_glitches + 1
        let when = time[first]
        echo "glitch on $name after $&when s"
      end
      let r = check_rise[i]
      if known * (want ne before) * (r gt 0)
        let until = r + floor(1.5n / grid)
        let times = time[r,until]
        let level = v($name)[r,until] gt vth
        let delay = vecmin(times + 1 * (level ne want)) - time[r]
        let in_test = check_test[i]
        if in_test * (delay gt rdy_to_dac_test)
          let rdy_to_dac_test = delay
        end
        if (1 - in_test) * (delay gt rdy_to_dac)
          let rdy_to_dac = delay
          let slowest_rise = time[r]
          set slowest = $name
        end
      end
    end
    let i = i + 1
  end
end

* code and status at every check
foreach name {other_outputs}
  let expected = expect_$name
  let i = 0
  while i lt count
    let k = check_index[i]
    let want = expected[i]
    let got = v($name)[k] gt vth
    if (want lt 2) * (got ne want)
      let table_errors = table_errors + 1
      let when = time[k]
      echo "mismatch $name at $&when s"
    end
    let i = i + 1
  end
end

* code at the rising edge of DONE, DONE after the RDY of d6, and the code's lead over DONE
let done_delay = 0
let code_lead = 1
let j = 0
while j lt length(slot_code)
  let code = slot_code[j]
  if code lt 64
    let first = floor((j * slot + t_track) / grid)
    let last = floor(((j + 1) * slot - 0.5n) / grid)
    let times = time[first,last]
    let done_rise = vecmin(times + 1 * (v(done)[first,last] lt vth))
    if done_rise gt (j + 1) * slot
      let table_errors = table_errors + 1
      echo "DONE never rose in conversion $&j"
      let done_rise = (j + 1) * slot - 1n
    end
    let k = floor(done_rise / grid + 1.5)
    let got = 32 * (v(q5)[k] gt vth) + 16 * (v(q4)[k] gt vth) + 8 * (v(q3)[k] gt vth)
    let got = got + 4 * (v(q2)[k] gt vth) + 2 * (v(q1)[k] gt vth) + (v(q0)[k] gt vth)
    if got ne code
      let table_errors = table_errors + 1
      echo "code at DONE is $&got in conversion $&j"
    end
    let r = vecmax(check_rise * (check_slot eq j) * (check_bit eq 6) * (check_kind eq 2))
    if done_rise - time[r] gt done_delay
      let done_delay = done_rise - time[r]
    end
    let until = floor(done_rise / grid)
    let times = time[r,until]
    foreach name {code_outputs}
      let level = v($name)[r,until] gt vth
      let changed = vecmax(times * (level ne (v($name)[k] gt vth)))
      if (changed gt 0) * (done_rise - changed - grid lt code_lead)
        let code_lead = done_rise - changed - grid
      end
    end
  end
  let j = j + 1
end
if code_lead ge 1
  let table_errors = table_errors + 1
  echo "no code output changed before DONE in any conversion"
end

* pointer margins at the enable nodes
* normal mode: bit n's enable against the fall of the same pair's RDY of bit n-2, and
* its release against that pair's next RDY; test mode: the step after each RDY fall
let enable1 = v(xdut.en1)
let enable2 = v(xdut.en2)
let enable3 = v(xdut.en3)
let enable4 = v(xdut.en4)
let enable5 = v(xdut.en5)
let enable6 = v(xdut.en6)
let enable_margin = 1
let enable_lead = 1
let disable_margin = 1
let step_margin = 1
let i = 0
while i lt count
  let r = check_rise[i]
  let n = check_bit[i]
  let j = check_slot[i]
  let decisions = slot_decisions[j]
  let in_test = check_test[i]
  if r gt 0
    let last = floor(((j + 1) * slot - 0.5n) / grid)
    let times = time[r,last]
    let s = check_slice[i]
    let ready = v(rdy1)[r,last] * (s eq 1) + v(rdy2)[r,last] * (s eq 2)
    let ready = ready + v(rdy3)[r,last] * (s eq 3) + v(rdy4)[r,last] * (s eq 4)
    let ready_fall = vecmin(times + 1 * (ready gt vth))
    if in_test * (n lt 6)
      let m = n + 1
      let level = enable$&m
      let up = vecmin(times + 1 * (level[r,last] lt vth))
      if up - ready_fall lt step_margin
        let step_margin = up - ready_fall
      end
    end
    if (1 - in_test) * (n + 2 le decisions)
      let m = n + 2
      let level = enable$&m
      let up = vecmin(times + 1 * (level[r,last] lt vth))
      let level = enable$&n
      let down = vecmin(times + 1 * (level[r,last] gt vth))
      let next_rise = time[check_rise[i + 2]]
      if up - ready_fall lt enable_margin
        let enable_margin = up - ready_fall
      end
      if next_rise - up lt enable_lead
        let enable_lead = next_rise - up
      end
      if next_rise - down lt disable_margin
        let disable_margin = next_rise - down
      end
    end
  end
  let i = i + 1
end

* START after CLK falls
let start_delay = 0
let j = 0
while j lt length(slot_code)
  let first = floor((j * slot + t_track - 0.5n) / grid)
  let last = floor(((j + 1) * slot - 0.5n) / grid)
  let times = time[first,last]
  let fall = vecmin(times + 1 * (v(clk)[first,last] gt vth))
  let rise = vecmin(times + 1 * (v(start)[first,last] lt vth))
  if rise - fall gt start_delay
    let start_delay = rise - fall
  end
  let j = j + 1
end

let rdy_to_dac_ps = rdy_to_dac * 1e12
let rdy_to_dac_test_ps = rdy_to_dac_test * 1e12
let enable_margin_ps = enable_margin * 1e12
let enable_lead_ps = enable_lead * 1e12
let disable_margin_ps = disable_margin * 1e12
let step_margin_ps = step_margin * 1e12
let start_delay_ps = start_delay * 1e12
let done_delay_ps = done_delay * 1e12
let code_lead_ps = code_lead * 1e12
let table_errors = table_errors + dac_glitches
echo "slowest DAC bit in normal mode: $slowest, after the RDY edge at $&slowest_rise s"
echo "table_errors = $&table_errors"
echo "dac_glitches = $&dac_glitches"
echo "rdy_to_dac_ps = $&rdy_to_dac_ps"
echo "rdy_to_dac_test_ps = $&rdy_to_dac_test_ps"
echo "enable_margin_ps = $&enable_margin_ps"
echo "enable_lead_ps = $&enable_lead_ps"
echo "disable_margin_ps = $&disable_margin_ps"
echo "step_margin_ps = $&step_margin_ps"
echo "start_delay_ps = $&start_delay_ps"
echo "done_delay_ps = $&done_delay_ps"
echo "code_lead_ps = $&code_lead_ps"
shell sh $ROOT/benches/cputime.sh
.endc
.end"""


def deck():
    slots = schedule()
    out = ["lasar sar_logic against the switching table in both modes",
           "* generated by python3 scripts/logicsim_bench.py > benches/logicsim.sp, do not edit", ""]

    out.append("* comparator and selector timing around sar_logic")
    comment = """\
t_fast is one selector delay plus the comparator's decision at a full-scale input and t_slow
the same at 1 LSB (selector delay from the clock selector's bench on its extracted layout,
decisions from the comparator bench). The RDY width, the lead of OUTP and OUTN over RDY and the test-mode refire
come from the selector and rdymargin benches.
A DAC bit is checked t_check after its RDY, the specification's RDY-to-DAC budget. In test
mode the slice refires a settle delay after its RDY falls, and 0.7 times that loop less the
settling of the MSB step gives t_check_test (settle delay from the selector bench, MSB step
from the dacstep bench).
One conversion holds every RDY t_late longer, so that the pair's previous RDY falls close to
its next decision."""
    out.extend("* " + line for line in comment.splitlines())
    for name, tt, ss, ff in TIMING:
        if tt == ss == ff:
            out.append(f".param {name} = {tt}")
        else:
            out.append(f".param {name} = {{vdd < 1.75 ? {ss} : (vdd > 1.85 ? {ff} : {tt})}}")
    out.append(f".param slot = {SLOT * 1e9:g}n t_track = {TRACK * 1e9:g}n grid = {GRID * 1e12:g}p"
               f" edge = {EDGE * 1e12:g}p")
    params = ["vdd", "slot", "t_track", "grid", "edge"] + [name for name, *_ in TIMING]
    out.extend(f".csparam {name} = {{{name}}}" for name in params)
    out.append("")
    out.append("* RDY rise of decision n in conversion j")
    base = "j * slot + t_track + t_first + (n - 1)"
    out.append(f".func fast(j, n) {{{base} * t_fast}}")
    out.append(f".func slow(j, n) {{{base} * t_slow}}")
    out.append(f".func refire(j, n) {{{base} * (t_ready + t_refire)}}")
    out.append("")

    out.append("* supply, clock and mode pins")
    out.append("Vdd vdd_source 0 {vdd}")
    out.append("Rdd vdd_source vdd 1")
    width = (SLOT - TRACK - 200e-12) * 1e9
    out.append(f"Vclk clk_source 0 pulse({{vdd}} 0 {TRACK * 1e9:g}n 100p 100p {width:g}n {SLOT * 1e9:g}n)")
    out.append("Rclk clk_source clk 50")
    sources = stimulus(slots)
    for node, wave in sources[:5]:
        out.append(f"V{node} {node}_source 0 {wave.text()}")
        out.append(f"R{node} {node}_source {node} 50")
    out.append("")
    out.append("* comparators: OUTP and OUTN settle t_lead ahead of RDY and hold through precharge")
    out.append("* Each comes through the resistance of a 3/1.5 um output inverter and carries the core's")
    out.append("* 12 fF of wire.")
    for node, wave in sources[5:]:
        out.append(f"V{node} {node}_source 0 {wave.text()}")
        out.append(f"R{node} {node}_source {node} 1.5k")
        out.append(f"C{node} {node} 0 12f")
    out.append("")

    ports = ["vdd", "0", "clk"] + [f"d{s}" for s in DACS] + [f"n{s}" for s in DACS]
    ports += [f"rdy{s}" for s in DACS] + ["test"] + [f"ts{s}" for s in DACS]
    ports += DAC_NAMES + CODE_NAMES + ["done", "stop", "start", "startb", "stopb"]
    out.append("* device under test")
    out.append("Xdut " + " ".join(ports[:20]))
    for i in range(20, len(ports), 12):
        out.append("+ " + " ".join(ports[i:i + 12]))
    out.append("+ sar_logic")
    out.append("")

    out.append("* loads: one cdac bit input per DAC bit, a selector or test_ctrl input elsewhere")
    for name in DAC_NAMES:
        out.append(f"C{name} {name} 0 10f")
    for name in CODE_NAMES + STATUS_NAMES:
        out.append(f"C{name} {name} 0 5f")
    out.append("")

    saved = ["vdd", "clk"] + [f"rdy{s}" for s in DACS] + DAC_NAMES + CODE_NAMES + STATUS_NAMES
    saved += [f"xdut.en{n}" for n in WEIGHTS]
    out.append(".save " + " ".join(f"v({node})" for node in saved))
    out.append(f".tran {GRID * 1e12:g}p {len(slots) * SLOT * 1e9:g}n 0 1n")
    out.append("")

    kinds, slot_of, bit_of, test_of, slice_of, expected = [], [], [], [], [], {}
    previous = None
    for j, slot in enumerate(slots):
        slices = firing_slices(slot["code"], slot["slice"])
        for kind, bit, values in checks_of(slot, previous):
            slice_of.append(slices[bit - 1] if bit else 1)
            kinds.append(kind)
            slot_of.append(j)
            bit_of.append(bit)
            test_of.append(int(slot["slice"] is not None))
            for name, value in values.items():
                expected.setdefault(name, []).append(value)
        if slot["decisions"] == 6:
            previous = slot["code"]

    outputs = DAC_NAMES + CODE_NAMES + STATUS_NAMES
    body = [compose("slot_timing", [slot["timing"] for slot in slots]),
            compose("slot_decisions", [slot["decisions"] for slot in slots]),
            compose("slot_code", [slot["code"] if slot["decisions"] == 6 else 64 for slot in slots]),
            compose("check_kind", kinds), compose("check_slot", slot_of),
            compose("check_bit", bit_of), compose("check_test", test_of),
            compose("check_slice", slice_of)]
    body += [compose(f"expect_{name}", expected[name]) for name in outputs]
    control = CONTROL.format(saved=" ".join(f"v({node})" for node in saved),
                             dac_outputs=" ".join(DAC_NAMES),
                             other_outputs=" ".join(CODE_NAMES + STATUS_NAMES),
                             code_outputs=" ".join(CODE_NAMES))
    control = control.replace("let vth", "\n".join(body) + "\nlet vth", 1)
    out.extend(control.splitlines())
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    print(deck(), end="")
