"""Plots one look-ahead conversion from a settle bench's waveforms (doc/conversion.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lasar import firings  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms")
    parser.add_argument("output")
    parser.add_argument("--conversion", type=int, default=2)
    parser.add_argument("--skip", type=int, default=3)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    table = firings.read_table(args.waveforms)
    time = firings.vector(table, "time")
    half = float(table["v(vdd_src)"].max()) / 2
    start, end = firings.windows(table, half)[args.skip + args.conversion]
    shown = (time > start - 1e-9) & (time < end)
    t_ns = 1e9 * time[shown]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    for k in firings.SLICES:
        residue = (firings.vector(table, f"xcore.topp{k}")
                   - firings.vector(table, f"xcore.topn{k}"))[shown]
        top.plot(t_ns, 1e3 * residue, label=f"slice {k}")
        clock = firings.vector(table, f"xcore.ck{k}")[shown]
        bottom.plot(t_ns, clock + 2.0 * (4 - k), label=f"CK{k}")
    top.set_ylabel("residue (mV)")
    top.set_ylim(-450, 450)
    top.grid(alpha=0.3)
    top.legend(loc="upper right", fontsize=8, ncol=4)
    bottom.plot(t_ns, firings.vector(table, "clk")[shown] + 8.0, color="black", label="CLK")
    bottom.set_yticks([1 + 2.0 * (4 - k) for k in firings.SLICES] + [9])
    bottom.set_yticklabels([f"CK{k}" for k in firings.SLICES] + ["CLK"])
    bottom.set_xlabel("time (ns)")
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
