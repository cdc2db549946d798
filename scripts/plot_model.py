"""Transfer curve with DNL and INL, and the spectrum, from the model bench's dumps."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder of one corner or seed")
    parser.add_argument("--transfer", default="doc/transfer.png")
    parser.add_argument("--spectrum", default="doc/spectrum.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    transfer(args.run, args.transfer, args.title)
    spectrum_plot(args.run, args.spectrum, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
