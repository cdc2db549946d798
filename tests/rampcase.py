import numpy as np

from lasar import dump

LSB = 0.025


def ideal_ramp(steps=128):
    """A full-scale ramp through an ideal 6-bit quantizer, mid-tread at code 32."""
    vin = np.linspace(-0.8, 0.8, steps, endpoint=False) + 0.8 / steps
    codes = np.clip(np.floor(vin / LSB) + 32, 0, 63).astype(int)
    return vin, codes


def dump_text(vin, codes, reverse_bits=False, count=None):
    if reverse_bits:
        codes = [int(f"{code:06b}"[::-1], 2) for code in codes]
    record = dump.Dump(vin=np.asarray(vin), codes=np.asarray(codes), done=np.ones(len(codes)))
    text = dump.text(record)
    if count is not None:
        text = text.replace(f"conversions {len(codes)}\n", f"conversions {count}\n")
    return text
