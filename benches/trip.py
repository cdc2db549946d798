"""Midscale trip point of each slice in test mode against the same comparator's offset.

One ngspice session per slice bisects the DC input, one trial conversion per step, reading
d1 from the slice's own decision. The comparator's own offset is the
differential input on its DAC's top plates at the instant it fires in the final trial, so
it is the same instance with the same mismatch draw.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import (CORE_PINS, GEAR, Conversion, clock_source, ns, run_decks,  # noqa: E402
                        slice_sources, starts, warm_up)
from lasar.slices import worst_slice  # noqa: E402

SPAN = 0.02
STEPS = 8
WINDOW = Conversion(0.0, period=11.5e-9, high=6.25e-9)


def slice_deck(slice_number, header, netlist, root):
    """One transient: the warm-up, then one trial conversion per bisection step.

    The run pauses at the end of each trial and moves the DC input for the next one, as a
    tester stepping its source would. d1 is read from the slice's OUTP where its RDY first
    rises, because D5 holds the last finished code and a trial ends before DONE.
    """
    core = "xcore"
    trial = Conversion(0.0, period=WINDOW.period, high=WINDOW.high, test_slice=slice_number)
    cycles = warm_up(trial) + [trial] * STEPS
    times, stop = starts(cycles)
    first, period, high = times[len(cycles) - STEPS], WINDOW.period, WINDOW.high
    others = [k for k in (1, 2, 3, 4) if k != slice_number]
    checks = "\n".join(
        f"  meas tran other{k} max v({core}.ck{k}) from=$&begin to=$&finish\n"
        f"  if other{k} gt half\n    let errors = errors + 1\n  end" for k in others)
    return f"""lasar trip point of slice {slice_number}
{GEAR}
.include {header}
.include {netlist}
.include {root}/cells/lasar_core.spice
.include {root}/benches/supplies.inc

{clock_source(cycles)}
* dc input through 50 ohm, moved between trials
vinp_src vinp_src 0 dc 0.9
rinp vinp_src vinp 50
vinn_src vinn_src 0 dc 0.9
rinn vinn_src vinn 50
{slice_sources(cycles)}
xcore {CORE_PINS} test ts1 ts2 ts3 ts4 lasar_core
cdone done 0 10f

.control
save v(vdd_src) v(clk) v({core}.ck1) v({core}.ck2) v({core}.ck3) v({core}.ck4) v({core}.topp{slice_number}) v({core}.topn{slice_number}) v({core}.rdy{slice_number}) v({core}.outp{slice_number})
let low = -{SPAN}
let high = {SPAN}
let errors = 0

* a pause just before each trial after the first
let step = 1
while step < {STEPS}
  let pause = {first:.6e} + step*{period:.6e} - 50p
  stop when time = $&pause
  let step = step + 1
end
tran 0.5n {ns(stop)}

let step = 0
while step < {STEPS}
  let half = v(vdd_src)[0]/2
  let begin = {first:.6e} + step*{period:.6e} + {high:.6e}
  let finish = begin + {period - high - 60e-12:.6e}
  meas tran firing max v({core}.ck{slice_number}) from=$&begin to=$&finish
  if firing lt half
    let errors = errors + 1
  end
{checks}
  meas tran fire when v({core}.ck{slice_number})=$&half rise=1 td=$&begin
  meas tran top_p find v({core}.topp{slice_number}) at=$&fire
  meas tran top_n find v({core}.topn{slice_number}) at=$&fire
  let offset = top_p - top_n
  let ready = 0
  meas tran ready when v({core}.rdy{slice_number})=$&half rise=1 td=$&begin
  if ready lt begin
    let errors = errors + 1
  end
  let settled = ready + 20p
  meas tran decision find v({core}.outp{slice_number}) at=$&settled
  let middle = (low + high)/2
  echo "step $&step vin $&middle decision $&decision offset $&offset"
  if decision gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  if step < {STEPS}
    let middle = (low + high)/2
    let level = 0.9 + middle/2
    alter vinp_src dc = $&level
    let level = 0.9 - middle/2
    alter vinn_src dc = $&level
    resume
  end
end
let trip = 1e3*(low + high)/2
let offset_mv = 1e3*offset
echo "trip_mv = $&trip"
echo "comparator_offset_mv = $&offset_mv"
echo "step_errors = $&errors"
shell sh {root}/benches/cputime.sh
.endc
.end
"""


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"no {name} in the run")
    return float(match.group(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    decks = {f"slice{k}": slice_deck(k, header, netlist, os.getcwd()) for k in (1, 2, 3, 4)}
    logs = run_decks(decks, folder)
    errors = {}
    for k in (1, 2, 3, 4):
        log = logs[f"slice{k}"]
        trip, offset = figure(log, "trip_mv"), figure(log, "comparator_offset_mv")
        if figure(log, "step_errors") or abs(trip) > 1e3 * SPAN - 0.1:
            raise SystemExit(f"trip: slice {k} did not decide d1 alone in every step, "
                             f"or its trip point lies outside +-{1e3 * SPAN:.0f} mV")
        errors[k] = trip - offset
        print(f"slice {k}: trip {trip:.3f} mV, comparator offset {offset:.3f} mV")
    worst, error = worst_slice(errors)
    print(f"worst_slice = {worst}")
    print(f"trip_error_mv = {abs(error):.4f}")


if __name__ == "__main__":
    main()
