"""DNL and INL of a ramp, from its code transitions or from a code histogram.

Both methods fit the line through the first and last transitions and apply no trim. DNL
is given for codes 1 to 62, and INL at the 63 transitions, so the end codes, whose width
the ramp does not bound, are left out.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import dump as dumps
from . import ramp
from .slices import worst

CODES = ramp.CODES
LSB = 1.6 / CODES


class LinearityError(Exception):
    """Transitions or codes from which no DNL or INL can be given."""


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))


def from_transitions(levels):
    """DNL and INL in LSB from the transition levels k = 1 to 63 of a ramp."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise LinearityError(f"{levels.size} transitions are too few for DNL")
    unseen = np.flatnonzero(np.isnan(levels)) + 1
    if unseen.size:
        raise LinearityError(
            f"transitions {unseen[:8].tolist()} are not seen, so the ramp falls there "
            "or does not reach them")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise LinearityError("the last transition does not lie above the first")
    return Linearity(dnl=np.diff(levels) / lsb - 1,
                     inl=(levels - levels[0]) / lsb - np.arange(levels.size))


def from_histogram(codes, full_scale=CODES):
    """DNL and INL in LSB from the code histogram of a uniform ramp that overdrives both ends."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not codes.size:
        raise LinearityError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if np.any(np.isnan(codes.astype(float))) or np.any(codes != np.round(codes)):
            raise LinearityError("a code is not a whole number")
        codes = codes.astype(int)
    if np.any((codes < 0) | (codes >= full_scale)):
        raise LinearityError(f"a code lies outside 0 to {full_scale - 1}")
    counts = np.bincount(codes, minlength=full_scale)[1:-1].astype(float)
    if not counts.sum():
        raise LinearityError("no code between the end codes")
    dnl = counts / counts.mean() - 1
    return Linearity(dnl=dnl, inl=np.concatenate([[0.0], np.cumsum(dnl)]))


def worst_seed(figures):
    """The (seed, figure) pair of largest magnitude, ties to the lowest seed."""
    return worst(figures, "seed")


def transition_distance(first, second, lsb=LSB):
    """Largest distance in LSB between two ramps' transitions, where both have them."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise LinearityError(f"{first.size} transitions against {second.size}")
    alone = np.flatnonzero(np.isnan(first) != np.isnan(second)) + 1
    if alone.size:
        raise LinearityError(f"transitions {alone[:8].tolist()} are seen in one ramp only")
    both = ~np.isnan(first)
    if not np.any(both):
        raise LinearityError("no transition is seen in either ramp")
    return float(np.max(np.abs(first[both] - second[both]))) / lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst DNL and INL of a ramp")
    parser.add_argument("dumps", nargs="+", help="segment dumps in ramp order")
    parser.add_argument("--histogram", action="store_true",
                        help="from the code histogram rather than the transitions")
    args = parser.parse_args(argv)
    try:
        record = dumps.merge([dumps.read(path) for path in args.dumps])
        if args.histogram:
            figures = from_histogram(record.codes)
        else:
            ramp.check(record)
            figures = from_transitions(ramp.transitions(record.vin, record.codes))
    except (dumps.DumpError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2
    print(f"dnl_lsb = {figures.worst_dnl:.4f}")
    print(f"inl_lsb = {figures.worst_inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
