"""Transfer curve with DNL and INL, and the spectrum, of the model bench's mismatch seed with
the worst DNL."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lasar import dump, linearity, spectrum  # noqa: E402


def transfer(run, output, title):
    record = dump.read(Path(run) / "ramp" / "dump.txt")
    figures = linearity.from_histogram(record.codes)
    figure, (curve, dnl, inl) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=False)
    curve.step(1e3 * record.vin, record.codes, where="post", linewidth=0.8)
    curve.set_xlabel("differential input (mV)")
    curve.set_ylabel("code")
    curve.set_title(title, fontsize=9)
    codes = np.arange(1, 63)
    dnl.bar(codes, figures.dnl, width=0.8)
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_ylim(-1, 1)
    inl.plot(np.arange(1, 64), figures.inl, marker=".", linewidth=0.8)
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.set_ylim(-1, 1)
    for axis in (curve, dnl, inl):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def spectrum_plot(run, output, title, rate=40e6):
    record = dump.read(Path(run) / "sine" / "dump.txt")
    signal = spectrum.centred(record.codes)
    power = spectrum.powers(signal)
    cycles = int(np.argmax(power))
    sndr = spectrum.sndr_db(signal, cycles)
    frequency = np.arange(power.size) * rate / signal.size
    level = 10 * np.log10(np.maximum(power, 1e-12) / power[cycles])
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(1e-6 * frequency[1:], level[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-100, 5)
    axis.set_title(f"{title}, SNDR {sndr:.2f} dB", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def worst_seed(bench):
    """The run folder of the seed with the largest DNL, from every tt seed of the bench."""
    runs = {int(run.name.rsplit("_", 1)[1]): run for run in Path(bench).glob("tt_sample_*")}
    if not runs:
        raise SystemExit(f"{bench}: no mismatch seed of the model bench")
    figures = [(seed, linearity.from_histogram(dump.read(run / "ramp" / "dump.txt").codes)
                .worst_dnl) for seed, run in runs.items()]
    seed, _ = linearity.worst_seed(figures)
    return seed, runs[seed]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="the model bench's folder of a sign-off run")
    parser.add_argument("--transfer", default="doc/transfer.png")
    parser.add_argument("--spectrum", default="doc/spectrum.png")
    parser.add_argument("--title", default="model, tt")
    args = parser.parse_args(argv)
    seed, run = worst_seed(args.bench)
    title = f"{args.title}, seed {seed} (worst DNL)"
    transfer(run, args.transfer, title)
    spectrum_plot(run, args.spectrum, title)
    print(f"seed {seed}: {args.transfer}, {args.spectrum}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
