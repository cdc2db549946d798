"""CPU seconds of an ngspice run, from the line that benches/cputime.sh adds to its log."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def cpu_seconds(log):
    """The last CPU total in a log."""
    found = LINE.findall(log)
    if not found:
        raise ValueError("no CPU total in the log")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of a run, and per conversion")
    parser.add_argument("log")
    parser.add_argument("--conversions", type=int, required=True)
    args = parser.parse_args(argv)
    path = Path(args.log)
    try:
        seconds = cpu_seconds(path.read_text())
    except (OSError, ValueError) as error:
        print(f"cputime: {path}: {error}", file=sys.stderr)
        return 2
    print(f"cpu_per_conversion_s = {seconds / args.conversions:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
