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

SLICES = (1, 2, 3, 4)
CODE_NODES = ("d5", "d4", "d3", "d2", "d1", "d0")
GUARD = 20e-12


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


def vector(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise WaveformError(f"no vector {name}")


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
    if "test" not in table and "v(test)" not in table:
        return 0
    time = vector(table, "time")
    if sample(time, vector(table, "test"), at) < half:
        return 0
    select = 2 * (sample(time, vector(table, "tsel1"), at) > half)
    select += sample(time, vector(table, "tsel0"), at) > half
    return int(select) + 1


def analyse(table, dac_bits="xcore.b{slice}_{bit}", tops="xcore.top{side}{slice}",
            clocks="xcore.ck{slice}"):
    time = vector(table, "time")
    half = float(np.max(vector(table, "vdd_src"))) / 2
    fire_times = {k: crossings(time, vector(table, clocks.format(slice=k)), half, True)
                  for k in SLICES}
    moves = {}
    for k in SLICES:
        edges = [crossings(time, vector(table, dac_bits.format(slice=k, bit=bit)), half, rising)
                 for bit in range(6) for rising in (True, False)]
        moves[k] = np.sort(np.concatenate(edges))
    residue = {k: vector(table, tops.format(side="p", slice=k))
               - vector(table, tops.format(side="n", slice=k)) for k in SLICES}

    records, firing_errors, worst = [], 0, (0.0, None)
    for index, (start, end) in enumerate(windows(table, half)):
        strobe = end - 0.3e-9
        code = 0
        for node in CODE_NODES:
            code = 2 * code + int(sample(time, vector(table, node), strobe) > half)
        test_slice = test_slice_at(table, start + 1e-9, half)
        firings = sorted((t, k) for k in SLICES for t in fire_times[k] if start < t < end)
        order = [k for _, k in firings]
        expected = expected_order(code, test_slice)
        if order != expected:
            firing_errors += 1
        for t_fire, k in firings:
            later = moves[k][moves[k] > t_fire]
            settled_at = min(later[0] if later.size else end, end) - GUARD
            error = abs(sample(time, residue[k], t_fire) - sample(time, residue[k], settled_at))
            if error > worst[0]:
                worst = (error, (index, k, t_fire))
        records.append((index, code, test_slice, order, expected))
    return {"firing_errors": firing_errors, "residue_error_mv": 1e3 * worst[0],
            "worst": worst[1], "records": records}


def main(argv=None):
    parser = argparse.ArgumentParser(description="firing order and residue error of a run")
    parser.add_argument("waveforms")
    parser.add_argument("--top", default="xcore", help="instance path of lasar_core")
    args = parser.parse_args(argv)
    prefix = args.top
    try:
        table = read_table(args.waveforms)
        result = analyse(table, dac_bits=prefix + ".b{slice}_{bit}",
                         tops=prefix + ".top{side}{slice}", clocks=prefix + ".ck{slice}")
    except WaveformError as error:
        print(f"firings: {error}", file=sys.stderr)
        return 2
    for index, code, test_slice, order, expected in result["records"]:
        mode = f"test slice {test_slice}" if test_slice else "look-ahead"
        mark = "" if order == expected else f"  expected {expected}"
        print(f"conversion {index} code {code} {mode} firings {order}{mark}")
    if result["worst"]:
        index, k, t_fire = result["worst"]
        print(f"worst residue: conversion {index}, slice {k}, firing at {t_fire * 1e9:.3f} ns")
    print(f"firing_errors = {result['firing_errors']}")
    if result["firing_errors"]:
        print("residue error not given: a conversion did not fire as the switching table says")
        return 0
    print(f"residue_error_mv = {result['residue_error_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
