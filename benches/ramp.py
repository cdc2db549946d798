"""128-step full-scale ramp on lasar_core in eight parallel segments, then the same ramp on the
model with parameters from this corner's block decks, which run beside the segments."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks as block_decks  # noqa: E402
from conversion import Conversion, deck, run_decks  # noqa: E402
from lasar import blocks, dump, linearity, model, ramp  # noqa: E402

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
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    segments = segment_decks(header, netlist, os.getcwd())
    logs = run_decks({**segments, **block_decks.parameter_decks(header, netlist, folder)}, folder)
    whole = dump.merge([dump.drop_first(dump.parse(logs[name], source=name))
                        for name in sorted(segments)])
    (folder / "ramp_codes.txt").write_text(dump.text(whole))
    for name, value in ramp.check(whole).items():
        print(f"{name} = {value}")

    values = blocks.parameters({name.removeprefix("blocks_"): logs[name] for name in logs
                                if name not in segments},
                               block_decks.reference_span(), float(os.environ["SIGNOFF_TEMP"]))
    path = folder / "parameters.txt"
    model.write_parameters(values, path)
    modelled = model.run(path, whole.vin, folder / "model")
    (folder / "model_codes.txt").write_text(dump.text(modelled))
    error = linearity.transition_distance(ramp.transitions(whole.vin, whole.codes),
                                          ramp.transitions(modelled.vin, modelled.codes))
    print(f"transition_error_lsb = {error:.3f}")


if __name__ == "__main__":
    main()
