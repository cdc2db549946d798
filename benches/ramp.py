"""128-step full-scale ramp on lasar_core in eight parallel segments."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion import Conversion, deck, run_decks  # noqa: E402
from lasar import dump, ramp  # noqa: E402

STEPS = 128
SEGMENTS = 8
FULL_SCALE = 1.6


def levels():
    step = FULL_SCALE / STEPS
    return [-FULL_SCALE / 2 + (i + 0.5) * step for i in range(STEPS)]


def segment_decks(header, netlist, root):
    ramp_levels = levels()
    per_segment = STEPS // SEGMENTS
    decks = {}
    for segment in range(SEGMENTS):
        first = segment * per_segment
        warm_up = ramp_levels[max(first - 1, 0)]
        conversions = [Conversion(warm_up)] + [
            Conversion(level) for level in ramp_levels[first:first + per_segment]]
        decks[f"segment{segment}"] = deck(
            f"lasar ramp segment {segment}", conversions, header=header, netlist=netlist,
            root=root, code_error=False, power=False)
    return decks


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    logs = run_decks(segment_decks(os.environ["SIGNOFF_HEADER"],
                                   os.environ["SIGNOFF_NETLIST"], os.getcwd()), folder)
    whole = dump.merge([dump.drop_first(dump.parse(logs[name], source=name))
                        for name in sorted(logs)])
    (folder / "ramp_codes.txt").write_text(dump.text(whole))
    for name, value in ramp.check(whole).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
