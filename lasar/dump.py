"""Code dumps written by the transistor benches.

A bench prints one record per conversion and closes the dump with a count,
so that a run cut short is told apart from a short ramp:

    conversion 0 vin -0.787500 bits 0 0 0 0 0 0 done 1
    ...
    conversions 128

Bits are listed MSB first (D5 to D0) as logic levels.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RECORD = re.compile(
    r"^conversion\s+(\d+)\s+vin\s+(\S+)\s+bits\s+([01](?:\s+[01]){5})\s+done\s+([01])\s*$"
)
CLOSING = re.compile(r"^conversions\s+(\d+)\s*$")


class DumpError(Exception):
    """A dump that is missing, cut short or garbled."""


@dataclass
class Dump:
    vin: np.ndarray
    codes: np.ndarray
    done: np.ndarray

    def __len__(self):
        return len(self.codes)


def code_from_bits(bits):
    code = 0
    for bit in bits:
        code = 2 * code + int(bit)
    return code


def parse(text, source="dump"):
    records = {}
    closing = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("conversion"):
            continue
        if closing is not None:
            raise DumpError(f"{source}:{number}: record after the closing count")
        match = CLOSING.match(line)
        if match:
            closing = int(match.group(1))
            continue
        match = RECORD.match(line)
        if not match:
            raise DumpError(f"{source}:{number}: unreadable record: {line!r}")
        index = int(match.group(1))
        if index in records:
            raise DumpError(f"{source}:{number}: conversion {index} appears twice")
        try:
            vin = float(match.group(2))
        except ValueError:
            raise DumpError(f"{source}:{number}: unreadable input {match.group(2)!r}") from None
        bits = match.group(3).split()
        records[index] = (vin, code_from_bits(bits), int(match.group(4)))

    if closing is None:
        raise DumpError(f"{source}: no closing count, so the run was cut short")
    if sorted(records) != list(range(closing)):
        missing = sorted(set(range(closing)) - set(records))
        extra = sorted(set(records) - set(range(closing)))
        raise DumpError(
            f"{source}: {closing} conversions announced, "
            f"missing {missing[:8]}, unexpected {extra[:8]}"
        )
    if closing == 0:
        raise DumpError(f"{source}: the dump holds no conversion")

    rows = [records[index] for index in range(closing)]
    return Dump(
        vin=np.array([row[0] for row in rows]),
        codes=np.array([row[1] for row in rows], dtype=int),
        done=np.array([row[2] for row in rows], dtype=bool),
    )


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DumpError(f"{path}: no such dump")
    return parse(path.read_text(errors="replace"), source=str(path))


def merge(dumps):
    """Joins the dumps of parallel segments, in the order given."""
    if not dumps:
        raise DumpError("no segment to merge")
    return Dump(
        vin=np.concatenate([dump.vin for dump in dumps]),
        codes=np.concatenate([dump.codes for dump in dumps]),
        done=np.concatenate([dump.done for dump in dumps]),
    )


def text(record):
    lines = []
    for index, (vin, code, done) in enumerate(zip(record.vin, record.codes, record.done)):
        bits = " ".join(str((int(code) >> shift) & 1) for shift in range(5, -1, -1))
        lines.append(f"conversion {index} vin {vin:.6f} bits {bits} done {int(done)}")
    lines.append(f"conversions {len(lines)}")
    return "\n".join(lines) + "\n"


def drop_first(record):
    """The record without its first conversion, the warm-up of a segment."""
    return Dump(vin=record.vin[1:], codes=record.codes[1:], done=record.done[1:])


def main(argv=None):
    # imported here because lasar.model reads its runs' dumps with this module
    from .model import ideal_code

    parser = argparse.ArgumentParser(description="one line per conversion of a bench's dump")
    parser.add_argument("log", help="run.log of a conversion bench")
    args = parser.parse_args(argv)
    try:
        record = read(args.log)
    except DumpError as error:
        print(f"dump: {error}", file=sys.stderr)
        return 2
    print(f"{'input (mV)':>11} {'code':>5} {'ideal':>6}  done")
    for vin, code, done in zip(record.vin, record.codes, record.done):
        print(f"{1e3 * vin:11.1f} {code:5d} {ideal_code(vin):6d}  {'yes' if done else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
