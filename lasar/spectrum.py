"""SNDR of a coherent sine record, by FFT without a window."""

import math

import numpy as np

MIN_SAMPLES = 64


class SpectrumError(Exception):
    """A record that is too short, holds a NaN or is not coherent."""


def is_prime(number):
    if number < 2:
        return False
    return all(number % factor for factor in range(2, math.isqrt(number) + 1))


def coherent_cycles(samples, rate, target):
    """The prime number of cycles below samples/2 whose frequency lies closest to target.

    Ties go to the lower count. A prime that divides the record length is skipped, because
    the record would then repeat itself within its length.
    """
    wanted = target * samples / rate
    candidates = [m for m in range(2, (samples + 1) // 2) if is_prime(m) and samples % m]
    if not candidates:
        raise SpectrumError(f"no prime number of cycles fits in {samples} samples")
    return min(candidates, key=lambda m: (abs(m - wanted), m))


def coherent_frequency(samples, rate, target):
    return coherent_cycles(samples, rate, target) * rate / samples


def centred(codes, bits=6):
    """Codes as a signal in LSB about the middle of the code range."""
    codes = np.asarray(codes, dtype=float)
    top = 2**bits - 1
    if np.any(~np.isfinite(codes)) or np.any((codes < 0) | (codes > top)):
        raise SpectrumError(f"a code lies outside 0 to {top} or is not a number")
    return codes - top / 2


def powers(signal):
    """One-sided power of every bin, DC set to zero."""
    record = np.asarray(signal, dtype=float)
    power = np.abs(np.fft.rfft(record))**2
    power[1:] *= 2
    if record.size % 2 == 0:
        # the Nyquist bin has no mirror image
        power[-1] /= 2
    power[0] = 0.0
    return power


def sndr_db(signal, cycles):
    """Signal bin over every other bin but DC, for a sine of `cycles` periods in the record."""
    record = np.asarray(signal, dtype=float)
    if record.ndim != 1 or record.size < MIN_SAMPLES:
        raise SpectrumError(f"a record of {record.size} samples is too short "
                            f"(at least {MIN_SAMPLES})")
    if np.any(np.isnan(record)):
        raise SpectrumError("the record holds a NaN")
    if not 0 < cycles < record.size / 2 or math.gcd(cycles, record.size) != 1:
        raise SpectrumError(f"{cycles} cycles in {record.size} samples is not a coherent record")

    power = powers(record)
    largest = int(np.argmax(power))
    if power[cycles] <= 0 or largest != cycles:
        raise SpectrumError(f"the largest bin is {largest}, not {cycles}, "
                            "so the record is not coherent")
    noise = float(power.sum() - power[cycles])
    if noise <= 0:
        return math.inf
    return 10 * math.log10(power[cycles] / noise)
