"""Midscale trip point of each slice in test mode against the same comparator's offset.

One ngspice session per slice bisects the DC input, each step ending after d1 and reading
it from the D5 output, since the slice goes on to later bits within the step. The
comparator's own offset is the differential input on its DAC's top plates at the instant
it fires in the final step, so it is the same instance with the same mismatch draw.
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

SPAN = 0.03
STEPS = 9
WINDOW = Conversion(0.0, period=11.5e-9, high=6.25e-9)


def slice_deck(slice_number, header, netlist, root):
    core = "xcore"
    conversion = Conversion(0.0, period=WINDOW.period, high=WINDOW.high,
                            test_slice=slice_number)
    cycles = warm_up(conversion) + [conversion]
    times, stop = starts(cycles)
    begin = ns(times[-1] + conversion.high)
    others = [k for k in (1, 2, 3, 4) if k != slice_number]
    checks = "\n".join(
        f"  meas tran other{k} max v({core}.ck{k}) from={begin}\n"
        f"  if other{k} gt half\n    let errors = errors + 1\n  end" for k in others)
    return f"""lasar trip point of slice {slice_number}
{GEAR}
.include {header}
.include {netlist}
.include {root}/cells/lasar_core.spice
.include {root}/benches/supplies.inc
.param vtrip=0

{clock_source(cycles)}
vinp vinp 0 {{0.9+vtrip/2}}
vinn vinn 0 {{0.9-vtrip/2}}
{slice_sources(cycles)}
xcore {CORE_PINS} test ts1 ts2 ts3 ts4 lasar_core
cdone done 0 10f

.control
save v(vdd_src) v(clk) v({core}.ck1) v({core}.ck2) v({core}.ck3) v({core}.ck4) v({core}.outp{slice_number}) v({core}.topp{slice_number}) v({core}.topn{slice_number})
let low = -{SPAN}
let high = {SPAN}
let errors = 0
let step = 0
while step < {STEPS}
  let middle = (low + high)/2
  alterparam vtrip = $&middle
  reset
  tran 0.05n {ns(stop)}
  let half = v(vdd_src)[0]/2
  meas tran firing max v({core}.ck{slice_number}) from={begin}
  if firing lt half
    let errors = errors + 1
  end
{checks}
  meas tran fire when v({core}.ck{slice_number})=$&half rise=1 td={begin}
  meas tran decision find v(d5) at={ns(stop - 0.1e-9)}
  meas tran top_p find v({core}.topp{slice_number}) at=$&fire
  meas tran top_n find v({core}.topn{slice_number}) at=$&fire
  let offset = top_p - top_n
  echo "step $&step vin $&middle decision $&decision offset $&offset"
  if decision gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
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
