import numpy as np
import pytest

from lasar import spectrum

SAMPLES = 1024
RATE = 40e6
LSB = 0.025


def quantized_sine(amplitude=0.8 * (1 - 1e-9), cycles=None):
    cycles = cycles or spectrum.coherent_cycles(SAMPLES, RATE, 19.5e6)
    phase = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + 0.3
    codes = np.clip(np.floor(amplitude * np.sin(phase) / LSB) + 32, 0, 63).astype(int)
    return codes, cycles


def test_coherent_cycles_near_nyquist():
    assert spectrum.coherent_cycles(SAMPLES, RATE, 19.5e6) == 499
    assert spectrum.coherent_cycles(SAMPLES, RATE, 40e6) == 509
    assert spectrum.coherent_cycles(1000, RATE, 2e6) == 47
    assert spectrum.coherent_frequency(SAMPLES, RATE, 19.5e6) == pytest.approx(19.4921875e6)


def test_ideal_quantizer_gives_its_sndr():
    codes, cycles = quantized_sine()
    assert spectrum.sndr_db(spectrum.centred(codes), cycles) == pytest.approx(
        6.02 * 6 + 1.76, abs=0.3)
    half, _ = quantized_sine(amplitude=0.4)
    assert spectrum.sndr_db(spectrum.centred(half), cycles) == pytest.approx(
        6.02 * 5 + 1.76, abs=0.3)


def test_doubled_noise_costs_three_db():
    codes, cycles = quantized_sine()
    signal = spectrum.centred(codes)
    ideal = np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + 0.3) * 32
    error = signal - ideal
    doubled = ideal + np.sqrt(2) * error
    assert spectrum.sndr_db(signal, cycles) - spectrum.sndr_db(doubled, cycles) == pytest.approx(
        3.01, abs=0.1)


def test_bad_records_fail():
    codes, cycles = quantized_sine()
    signal = spectrum.centred(codes)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.sndr_db(signal, cycles - 2)
    with pytest.raises(spectrum.SpectrumError, match="too short"):
        spectrum.sndr_db(signal[:32], 13)
    signal[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.sndr_db(signal, cycles)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.centred([0, 64])
