import numpy as np

LSB = 0.025


def ideal_ramp(steps=128):
    """A full-scale ramp through an ideal 6-bit quantizer, mid-tread at code 32."""
    vin = np.linspace(-0.8, 0.8, steps, endpoint=False) + 0.8 / steps
    codes = np.clip(np.floor(vin / LSB) + 32, 0, 63).astype(int)
    return vin, codes


def dump_text(vin, codes, reverse_bits=False, count=None):
    lines = []
    for index, (level, code) in enumerate(zip(vin, codes)):
        bits = [(code >> shift) & 1 for shift in range(5, -1, -1)]
        if reverse_bits:
            bits.reverse()
        lines.append(
            f"conversion {index} vin {level:.6f} bits {' '.join(map(str, bits))} done 1"
        )
    lines.append(f"conversions {len(codes) if count is None else count}")
    return "\n".join(lines) + "\n"
