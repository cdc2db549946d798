"""Model rows: block simulations at this corner and seed, then the real-number model.

SNDR comes from a coherent sine 0.5 dB below the converter's own full scale, near Nyquist.
DNL and INL come from the code histogram of a slow ramp that overdrives both ends.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import blocks as block_decks  # noqa: E402
from lasar import blocks, linearity, model, spectrum  # noqa: E402

RATE = 40e6
SINE_SAMPLES = 4096
SINE_TARGET = 19.9e6
SINE_BACKOFF_DB = 0.5
RAMP_HITS = 100
RAMP_OVERDRIVE = 1.05


def sine_record(parameters_path, values, folder, seed):
    cycles = spectrum.coherent_cycles(SINE_SAMPLES, RATE, SINE_TARGET)
    amplitude = blocks.full_scale(values) * 10**(-SINE_BACKOFF_DB / 20)
    record = model.run(parameters_path,
                       model.Sine(amplitude, cycles * RATE / SINE_SAMPLES, SINE_SAMPLES),
                       folder / "sine", seed=seed, period=1 / RATE)
    return spectrum.sndr_db(spectrum.centred(record.codes), cycles), cycles, amplitude


def ramp_record(parameters_path, values, folder, seed):
    top = RAMP_OVERDRIVE * blocks.full_scale(values)
    levels = np.linspace(-top, top, int(RAMP_HITS * 2**model.BITS * RAMP_OVERDRIVE))
    record = model.run(parameters_path, levels, folder / "ramp", seed=seed, period=1 / RATE)
    return linearity.from_histogram(record.codes)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    values, path = block_decks.write(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     folder, float(os.environ["SIGNOFF_TEMP"]))
    for name in ("offset1", "offset2", "offset3", "offset4"):
        print(f"{name}_mv = {1e3 * values[name]:.4f}")
    print(f"comparator_noise_mv = {1e3 * values['comparator_noise']:.4f}")
    print(f"delay_t0_ps = {1e12 * values['delay_t0']:.1f}")
    print(f"delay_tau_ps = {1e12 * values['delay_tau']:.2f}")
    print(f"droop_mv = {1e3 * values['droop']:.3f}")

    sndr, cycles, amplitude = sine_record(path, values, folder, seed)
    print(f"sine: {cycles} cycles in {SINE_SAMPLES} samples, {amplitude:.4f} V peak")
    print(f"sndr_db = {sndr:.3f}")
    figures = ramp_record(path, values, folder, seed)
    worst_dnl = int(np.argmax(np.abs(figures.dnl))) + 1
    worst_inl = int(np.argmax(np.abs(figures.inl))) + 1
    print(f"worst dnl at code {worst_dnl}, worst inl at transition {worst_inl}")
    print(f"dnl_lsb = {figures.worst_dnl:.4f}")
    print(f"inl_lsb = {figures.worst_inl:.4f}")


if __name__ == "__main__":
    main()
