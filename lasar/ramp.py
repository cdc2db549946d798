"""Ramp checks on a code sequence taken with a rising input."""

import argparse
import sys

import numpy as np

from . import dump as dumps

CODES = 64


def missing_codes(codes, full_scale=CODES):
    codes = np.asarray(codes, dtype=int)
    return int(full_scale - np.unique(codes[(codes >= 0) & (codes < full_scale)]).size)


def nonmonotonic_steps(codes):
    """Steps where the code falls while the input rises."""
    return int(np.count_nonzero(np.diff(np.asarray(codes, dtype=int)) < 0))


def transitions(vin, codes, full_scale=CODES):
    """Input level of each code transition k (code k-1 to k), NaN where it is not seen.

    The transition is placed halfway between the last input that gave a code
    below k and the first that gave k or more.
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=int)
    levels = np.full(full_scale, np.nan)
    for k in range(1, full_scale):
        above = np.flatnonzero(codes >= k)
        below = np.flatnonzero(codes < k)
        if above.size and below.size and below[-1] < above[0]:
            levels[k] = 0.5 * (vin[below[-1]] + vin[above[0]])
    return levels[1:]


def check(record):
    if not np.all(np.diff(record.vin) > 0):
        raise dumps.DumpError("the ramp input does not rise at every step")
    return {
        "missing_codes": missing_codes(record.codes),
        "nonmonotonic_steps": nonmonotonic_steps(record.codes),
        "unfinished_conversions": int(np.count_nonzero(~record.done)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="missing codes and falling steps of a ramp")
    parser.add_argument("dumps", nargs="+", help="segment dumps in ramp order")
    args = parser.parse_args(argv)
    try:
        record = dumps.merge([dumps.read(path) for path in args.dumps])
        figures = check(record)
    except dumps.DumpError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
