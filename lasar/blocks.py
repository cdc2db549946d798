"""Model parameters from the logs of the block decks.

Each deck prints its measures as `name = value` lines. The comparator deck also prints one
`decision_point comparator input delay` line per decision, from which the delay law is
fitted, and the DAC deck one `capacitor slice instance top bottom value` line per unit.
"""

import math
import re

import numpy as np

from . import model

BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^\s*decision_point\s+(\d)\s+(\S+)\s+(\S+)\s*$")
CAPACITOR = re.compile(r"^\s*capacitor\s+(\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
MIM = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b", re.I | re.M)
BOTTOM = re.compile(r"^bot([pn])(\d)$", re.I)

# The delay law is fitted where regeneration dominates, up to a few LSB, and above the
# comparator's 0.1 to 0.3 mV of hysteresis.
DELAY_V0 = 0.025
DELAY_FIT_LIMIT = 0.035
DELAY_FIT_FLOOR = 0.3e-3
TRACK_STEP = 1.2
TRACK_BAND = 3e-3


class BlockError(Exception):
    """A block log that lacks a measure or holds one that is not a number."""


def figures(log, source="log"):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BlockError(f"{source}: {match.group(1)} is not a number: "
                             f"{match.group(2)!r}") from None
    return values


def need(values, name, source="log"):
    if name not in values or not math.isfinite(values[name]):
        raise BlockError(f"{source}: no {name}")
    return values[name]


def delay_points(log, offsets, source="log"):
    """(input less the comparator's offset, decision time) of every decision in the log."""
    points = []
    for line in log.splitlines():
        match = POINT.match(line)
        if match:
            try:
                k, vin, delay = int(match.group(1)), float(match.group(2)), float(match.group(3))
            except ValueError:
                raise BlockError(f"{source}: unreadable decision point {line.strip()!r}") from None
            if k not in offsets:
                raise BlockError(f"{source}: decision point of an unknown comparator {k}")
            points.append((vin - offsets[k], delay))
    return points


def dac_capacitors(netlist):
    """(instance, top net, bottom net) of every MIM capacitor in the cdac subcircuit."""
    match = re.search(r"^\.subckt\s+cdac\b.*?^\.ends", netlist, re.I | re.M | re.S)
    if not match:
        raise BlockError("the netlist has no cdac subcircuit")
    found = MIM.findall(match.group(0))
    if not found:
        raise BlockError("the cdac subcircuit has no MIM capacitor")
    return found


def dac_units(log, source="dac"):
    """Unit values of each slice and side by the bottom-plate net that each capacitor is on.

    A bit is filled from the capacitors wired to its bottom plate, whatever their names, so a
    missing unit reads as 0 F and an extra one adds to the bit's last unit. Every capacitor on
    another net is the side's dummy.
    """
    found = {}
    for line in log.splitlines():
        match = CAPACITOR.match(line)
        if not match:
            continue
        k, name, top, bottom, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{source}: capacitor {name} of slice {k} reads {text!r}") from None
        side = {"topp": "p", "topn": "n"}.get(top.lower())
        if side is None:
            raise BlockError(f"{source}: capacitor {name} has its top on {top}")
        bit = BOTTOM.match(bottom)
        key = (int(k), side, int(bit.group(2)) if bit and bit.group(1).lower() == side else None)
        found.setdefault(key, []).append(value)
    values = {}
    for k in model.SLICES:
        for side in model.SIDES:
            names = model.unit_names(k, side)
            for bit in range(model.BITS):
                units = found.get((k, side, bit), [])
                count = 2**bit
                if not units:
                    raise BlockError(f"{source}: no capacitor on bit {bit} of slice {k}{side}")
                row = (units + [0.0] * count)[:count]
                row[-1] += sum(units[count:])
                values.update(zip([n for n in names if n.startswith(f"unit{k}{side}{bit}_")], row))
            values[f"unit{k}{side}d"] = sum(found.get((k, side, None), []))
    return values


def delay_law(points, v0=DELAY_V0, limit=DELAY_FIT_LIMIT, floor=DELAY_FIT_FLOOR):
    """t0 and tau of t = t0 + tau ln(v0/|v|), by least squares over inputs from floor to limit."""
    used = [(abs(v), t) for v, t in points if floor <= abs(v) <= limit and t > 0]
    if len({round(math.log10(v), 1) for v, _ in used}) < 3:
        raise BlockError(f"{len(used)} delay points span too few input levels for the law")
    x = np.log(v0 / np.array([v for v, _ in used]))
    t = np.array([t for _, t in used])
    tau, t0 = np.polyfit(x, t, 1)
    if not tau > 0:
        raise BlockError(f"the decision does not slow down near balance (tau = {tau:.3g} s)")
    return float(t0), float(tau)


def comparator_noise(density, integration_time):
    """rms input noise of an integrating comparator: a white density over the noise bandwidth
    of a rectangular window as long as the integration, 1/(2 T)."""
    if not density > 0 or not integration_time > 0:
        raise BlockError("noise density and integration time must be positive")
    return density * math.sqrt(1 / (2 * integration_time))


def track_tau(settle_time, step=TRACK_STEP, band=TRACK_BAND):
    """First-order time constant that settles a step to band in settle_time."""
    if not settle_time > 0:
        raise BlockError("the track phase never settled")
    return settle_time / math.log(step / band)


def sample_noise(total_p, total_n, temperature_c):
    """Differential kT/C noise of the two sides."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(kt / total_p + kt / total_n)


def parameters(logs, vref_span, temperature_c):
    """The model's parameter set from the logs of the comparator, noise, selector, dac and
    loop decks."""
    values = {"vref_span": vref_span}
    found = {name: figures(text, name) for name, text in logs.items()}

    comparator = found["comparator"]
    for k in model.SLICES:
        values[f"offset{k}"] = need(comparator, f"offset{k}", "comparator")
    offsets = {k: values[f"offset{k}"] for k in model.SLICES}
    t0, tau = delay_law(delay_points(logs["comparator"], offsets, "comparator"))
    values.update(delay_t0=t0, delay_v0=DELAY_V0, delay_tau=tau)
    values["comparator_noise"] = comparator_noise(
        need(found["noise"], "noise_density", "noise"),
        need(comparator, "integration_time", "comparator"))

    selector = found["selector"]
    values["selector_delay"] = need(selector, "selector_delay", "selector")
    values["settle_delay"] = need(selector, "settle_delay", "selector")

    loop = found["loop"]
    values["loop_delay"] = need(loop, "loop_delay", "loop")
    values["start_delay"] = need(loop, "start_delay", "loop") + values["selector_delay"]
    values["droop"] = need(loop, "droop", "loop")
    values["droop_tau"] = need(loop, "droop_tau", "loop")

    dac = found["dac"]
    values.update(dac_units(logs["dac"]))
    totals = {}
    for k in model.SLICES:
        for side in model.SIDES:
            units = [values[name] for name in model.unit_names(k, side)]
            msb = sum(values[name] for name in model.unit_names(k, side)
                      if name.startswith(f"unit{k}{side}5_"))
            step = need(dac, f"msb_step{k}{side}", "dac")
            if not abs(step) > 0:
                raise BlockError(f"dac: the msb step of slice {k}{side} did not move its top plate")
            total = msb * need(dac, f"msb_bottom{k}{side}", "dac") / step
            parasitic = total - sum(units)
            if not parasitic > 0:
                raise BlockError(f"dac: top-plate parasitic of slice {k}{side} is {parasitic}")
            values[f"parasitic{k}{side}"] = parasitic
            totals[k, side] = total
    values["sample_tau"] = track_tau(need(dac, "track_settle", "dac"))
    values["sample_noise"] = max(sample_noise(totals[k, "p"], totals[k, "n"], temperature_c)
                                 for k in model.SLICES)
    model.check(values, "block parameters")
    return values


def full_scale(values, slice_number=1):
    """Peak differential input at which a slice's DAC runs out of range."""
    weights = 0.0
    for side in model.SIDES:
        units = [values[name] for name in model.unit_names(slice_number, side)]
        total = sum(units) + values[f"parasitic{slice_number}{side}"]
        weights += sum(units[:-1]) / total
    return values["vref_span"] * weights / 2
