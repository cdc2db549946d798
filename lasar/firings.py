"""Firing order and residue settling, read from a conversion bench's waveforms.

The bench writes its vectors with wrdata (one time column, names on the first line).
Each conversion runs from a CLK fall to the next CLK rise. In it the comparators must
fire in the order that the switching table gives for the code that came out, and each
DAC residue must have settled when its comparator fires.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .dump import code_from_bits

SLICES = (1, 2, 3, 4)
CODE_NODES = ("d5", "d4", "d3", "d2", "d1", "d0")
GUARD = 20e-12
LOOP_BAND = 6.25e-3


class WaveformError(Exception):
    """Waveforms that are missing, garbled or lack a vector."""


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable data ({error})") from None
    if not names or data.size == 0:
        raise WaveformError(f"{path}: empty waveform file")
    if data.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def vector_key(table, name):
    """The key under which the table holds a vector, bare or as v(name), else None."""
    for key in (name, f"v({name})"):
        if key in table:
            return key
    return None


def vector(table, name):
    key = vector_key(table, name)
    if key is None:
        raise WaveformError(f"no vector {name}")
    return table[key]


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def expected_order(code, test_slice=0):
    if test_slice:
        return [test_slice] * 6
    bits = [(code >> shift) & 1 for shift in range(5, -1, -1)]
    order = [1]
    for n, bit in enumerate(bits[:5], start=1):
        pair_b = n % 2 == 1
        order.append((3 if bit else 4) if pair_b else (1 if bit else 2))
    return order


def windows(table, half):
    time = vector(table, "time")
    clock = vector(table, "clk")
    falls = crossings(time, clock, half, rising=False)
    rises = crossings(time, clock, half, rising=True)
    result = []
    for fall in falls:
        later = rises[rises > fall]
        result.append((fall, later[0] if later.size else time[-1]))
    return result


def sample(time, values, at):
    return float(np.interp(at, time, values))


def test_slice_at(table, at, half):
    """The slice under test at one instant, 0 in normal mode.

    lasar_core benches carry TS1..TS4, whole-lasar benches TSEL1 and TSEL0.
    """
    if vector_key(table, "test") is None:
        return 0
    time = vector(table, "time")
    if sample(time, vector(table, "test"), at) < half:
        return 0
    if vector_key(table, "ts1") is not None:
        chosen = [k for k in SLICES if sample(time, vector(table, f"ts{k}"), at) > half]
        if len(chosen) != 1:
            raise WaveformError(f"test mode with slices {chosen} selected at {at:.3e} s")
        return chosen[0]
    select = 2 * (sample(time, vector(table, "tsel1"), at) > half)
    select += sample(time, vector(table, "tsel0"), at) > half
    return int(select) + 1


def read_code(table, time, names, at, half):
    """The code on a set of bit nodes at one instant, MSB first."""
    return code_from_bits(int(sample(time, vector(table, name), at) > half) for name in names)


def gate_falls(table, gates, start, end, level):
    """When the last of the sampler's boosted gates has fallen below a level in a window."""
    time = vector(table, "time")
    last = start
    for name in gates:
        falls = crossings(time, vector(table, name), level, rising=False)
        falls = falls[(falls > start) & (falls < end)]
        if not falls.size:
            raise WaveformError(f"{name} does not fall after the clock at {start:.3e} s")
        last = max(last, falls[0])
    return last


def settled_at(time, values, final, start, stop, band):
    """The first instant after which values stay within band of final up to stop."""
    inside = (time > start) & (time < stop)
    away = np.flatnonzero(inside & (np.abs(values - final) > band))
    if not away.size:
        return start
    return time[min(away[-1] + 1, time.size - 1)]


def loops(table, conversions, residue, final, names, band, half):
    """The analog and digital loops of every conversion.

    The analog loop runs from a decision (its RDY rising, or START) to the moment the
    residue of a DAC that the decision moved stays within band of its final value. In
    look-ahead mode the digital loop runs from a decision to the deciding pair's next firing;
    in test mode it is the settle path from a decision to the same slice's next firing.
    """
    time = vector(table, "time")
    rises = {k: crossings(time, vector(table, names["rdy"].format(slice=k)), half, True)
             for k in SLICES}
    start_rises = crossings(time, vector(table, names["start"]), half, True)
    analog, digital, settle = [], [], []
    for window, test_slice, firings, moves in conversions:
        begin, end = window
        decided = []
        for t_fire, k, _ in firings:
            later = rises[k][(rises[k] > t_fire) & (rises[k] < end)]
            decided.append(later[0] if later.size else np.nan)
        causes = np.sort(np.concatenate([
            [t for t in decided if t == t],
            start_rises[(start_rises > begin) & (start_rises < end)]]))
        previous = {}
        for j, (t_fire, k, at) in enumerate(firings):
            moved = moves[k][(moves[k] > previous.get(k, begin)) & (moves[k] < at)]
            previous[k] = t_fire
            if moved.size:
                cause = causes[causes < moved[-1]]
                if cause.size:
                    t_in = settled_at(time, residue[k], final[(window, j)], moved[-1], at, band)
                    analog.append((t_in - cause[-1], k, t_fire))
            if test_slice:
                if j >= 1 and decided[j - 1] == decided[j - 1]:
                    settle.append(t_fire - decided[j - 1])
            elif j >= 2 and decided[j - 2] == decided[j - 2]:
                digital.append(t_fire - decided[j - 2])
            elif j == 1:
                start = start_rises[(start_rises > begin) & (start_rises < t_fire)]
                if start.size:
                    digital.append(t_fire - start[-1])
    return analog, digital, settle


def pointer_margins(table, conversions, rdys, enables, half):
    """Margins of the pointer rules, from a decision's RDY falling to the enable it frees.

    In look-ahead mode the stage of bit n may be enabled only after the RDY of the same
    pair's decision n-2 has fallen; in test mode bit n+1 only after the RDY of bit n has
    fallen.
    """
    time = vector(table, "time")
    rises = {k: crossings(time, vector(table, rdys.format(slice=k)), half, True) for k in SLICES}
    falls = {k: crossings(time, vector(table, rdys.format(slice=k)), half, False) for k in SLICES}
    enabled = {n: crossings(time, vector(table, enables.format(bit=n)), half, True)
               for n in range(1, 7)}
    normal, test = [], []
    for (begin, end), test_slice, firings, _ in conversions:
        for j, (t_fire, k, _) in enumerate(firings):
            rise = rises[k][(rises[k] > t_fire) & (rises[k] < end)]
            if not rise.size:
                continue
            fall = falls[k][falls[k] > rise[0]]
            bit = j + 2 if test_slice else j + 3
            if not fall.size or bit > 6:
                continue
            enable = enabled[bit][(enabled[bit] > begin) & (enabled[bit] < end)]
            if not enable.size:
                raise WaveformError(f"en{bit} is never enabled in the conversion at {begin:.3e} s")
            (test if test_slice else normal).append(enable[0] - fall[0])
    return normal, test


def analyse(table, dac_bits="xcore.b{slice}_{bit}", tops="xcore.top{side}{slice}",
            clocks="xcore.ck{slice}", gates=("xcore.xsampler.gatep", "xcore.xsampler.gaten"),
            rdys="xcore.rdy{slice}", start_node="xcore.start",
            enables="xcore.xlogic.en{bit}", skip=0):
    """Firing order of every conversion, and the worst residue error at a firing.

    A residue is read where its CK starts to rise (10% of the supply), before the
    comparator's own kickback. Its final value is taken from charge conservation: the
    top-plate voltage held when sampling ends (before the first bottom-plate move and the
    first firing), less one step per code away from 100000. The step is fitted over every
    firing of the run, so the top-plate parasitic need not be known. A residue that has not
    settled, a reference droop, a drift of the held charge or a kickback that has not
    recovered when the slice fires shows as the distance from that line.
    """
    time = vector(table, "time")
    half = float(np.max(vector(table, "vdd_src"))) / 2
    fire_times, fire_starts = {}, {}
    for k in SLICES:
        clock = vector(table, clocks.format(slice=k))
        fire_times[k] = crossings(time, clock, half, True)
        starts = crossings(time, clock, 0.2 * half, True)
        fire_starts[k] = {t: starts[starts <= t][-1] for t in fire_times[k]}
    slice_moves = {}
    for k in SLICES:
        found = []
        for bit in range(6):
            values = vector(table, dac_bits.format(slice=k, bit=bit))
            found += [crossings(time, values, half, rising) for rising in (True, False)]
        slice_moves[k] = np.sort(np.concatenate(found))
    moves = np.sort(np.concatenate(list(slice_moves.values())))
    residue = {k: vector(table, tops.format(side="p", slice=k))
               - vector(table, tops.format(side="n", slice=k)) for k in SLICES}

    with_gates = all(vector_key(table, name) is not None for name in gates)
    records, firing_errors, points, margins, conversions = [], 0, [], [], []
    for index, (start, end) in enumerate(windows(table, half)[skip:]):
        strobe = end - 0.3e-9
        code = read_code(table, time, CODE_NODES, strobe, half)
        test_slice = test_slice_at(table, start + 1e-9, half)
        firings = sorted((t, k) for k in SLICES for t in fire_times[k] if start < t < end)
        order = [k for _, k in firings]
        expected = expected_order(code, test_slice)
        if order != expected:
            firing_errors += 1
        first_move = moves[(moves > start) & (moves < end)]
        first_fire = [fire_starts[k][t] for t, k in firings[:1]]
        held = min([first_move[0] if first_move.size else end] + first_fire) - GUARD
        if with_gates and first_move.size:
            # the switches are taken as off once both gates are below 10% of the supply
            margins.append(first_move[0] - gate_falls(table, gates, start, end, 0.2 * half))
        for j, (t_fire, k) in enumerate(firings):
            # the residue is read where CK starts to rise, ahead of the kickback
            at = fire_starts[k][t_fire]
            bits = [dac_bits.format(slice=k, bit=bit) for bit in range(5, -1, -1)]
            steps = read_code(table, time, bits, at, half) - 32
            points.append((index, k, t_fire, steps, sample(time, residue[k], held),
                           sample(time, residue[k], at), ((start, end), j)))
        records.append((index, code, test_slice, order, expected))
        conversions.append(((start, end), test_slice,
                            [(t, k, fire_starts[k][t]) for t, k in firings], slice_moves))

    worst, errors, step = (0.0, None), [], 0.0
    if points:
        steps = np.array([p[3] for p in points], dtype=float)
        drop = np.array([p[4] - p[5] for p in points])
        step = float(steps @ drop / (steps @ steps)) if np.any(steps) else 0.0
        for point, n, fall in zip(points, steps, drop):
            error = abs(fall - step * n)
            errors.append((error, point[:4]))
            if error > worst[0]:
                worst = (error, point[:3])

    analog, digital, settle = [], [], []
    names = {"rdy": rdys, "start": start_node}
    if all(vector_key(table, name) is not None
           for name in [rdys.format(slice=k) for k in SLICES] + [start_node]):
        final = {point[6]: point[4] - step * point[3] for point in points}
        analog, digital, settle = loops(table, conversions, residue, final, names,
                                        LOOP_BAND, half)
    normal, test = [], []
    if all(vector_key(table, enables.format(bit=n)) is not None for n in range(1, 7)):
        normal, test = pointer_margins(table, conversions, rdys, enables, half)
    return {"firing_errors": firing_errors, "residue_error_mv": 1e3 * worst[0],
            "start_margin_ps": 1e12 * min(margins) if margins else None,
            "analog_loop_ps": 1e12 * max(analog)[0] if analog else None,
            "longest_analog": max(analog) if analog else None,
            "digital_loop_ps": 1e12 * min(digital) if digital else None,
            "settle_path_ps": 1e12 * min(settle) if settle else None,
            "enable_margin_ps": 1e12 * min(normal) if normal else None,
            "step_margin_ps": 1e12 * min(test) if test else None,
            "worst": worst[1], "records": records, "firings": len(points),
            "errors": sorted(errors, reverse=True), "step_mv": 1e3 * step}


def main(argv=None):
    parser = argparse.ArgumentParser(description="firing order and residue error of a run")
    parser.add_argument("waveforms")
    parser.add_argument("--top", default="xcore", help="instance path of lasar_core")
    parser.add_argument("--skip", type=int, default=0,
                        help="clock cycles at the start that are not conversions (warm-up)")
    args = parser.parse_args(argv)
    prefix = args.top
    try:
        table = read_table(args.waveforms)
        result = analyse(table, dac_bits=prefix + ".b{slice}_{bit}",
                         tops=prefix + ".top{side}{slice}", clocks=prefix + ".ck{slice}",
                         gates=(prefix + ".xsampler.gatep", prefix + ".xsampler.gaten"),
                         rdys=prefix + ".rdy{slice}", start_node=prefix + ".start",
                         enables=prefix + ".xlogic.en{bit}", skip=args.skip)
    except WaveformError as error:
        print(f"firings: {error}", file=sys.stderr)
        return 2
    for index, code, test_slice, order, expected in result["records"]:
        mode = f"test slice {test_slice}" if test_slice else "look-ahead"
        mark = "" if order == expected else f"  expected {expected}"
        print(f"conversion {index} code {code} {mode} firings {order}{mark}")
    print(f"{result['firings']} firings, fitted residue step {result['step_mv']:.3f} mV per code")
    for error, (index, k, t_fire, steps) in result["errors"][:5]:
        print(f"residue error {1e3 * error:.3f} mV: conversion {index}, slice {k}, "
              f"{steps:+d} codes from 100000, firing at {t_fire * 1e9:.3f} ns")
    print(f"firing_errors = {result['firing_errors']}")
    if result["firing_errors"]:
        print("residue error not given: a conversion did not fire as the switching table says")
        return 0
    print(f"residue_error_mv = {result['residue_error_mv']:.4f}")
    for name in ("start_margin_ps", "analog_loop_ps", "digital_loop_ps", "settle_path_ps",
                 "enable_margin_ps", "step_margin_ps"):
        if result[name] is not None:
            print(f"{name} = {result[name]:.1f}")
    if result["longest_analog"]:
        _, k, t_fire = result["longest_analog"]
        print(f"longest analog loop: slice {k}, firing at {t_fire * 1e9:.3f} ns")
    analog, digital, settle = (result[name] for name in
                               ("analog_loop_ps", "digital_loop_ps", "settle_path_ps"))
    if analog and digital:
        print(f"loop_ratio = {analog / digital:.3f}")
    if analog and settle:
        print(f"settle_ratio = {settle / analog:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
