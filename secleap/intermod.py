from dataclasses import dataclass

import numpy as np

from secleap.harmonics import line_amplitudes, waveform
from secleap.spice import read_table

ON_BASE = 1e-6


@dataclass(frozen=True)
class Intermod:
    """Amplitudes of the two tones (f1 < f2) and of the products 2f1-f2 and 2f2-f1."""

    tones: tuple
    products: tuple

    @property
    def products_dbc(self):
        """Each product against the smaller tone, in dB."""
        smaller = min(self.tones)
        if not smaller > 0:
            raise ValueError("a tone is missing from the output")
        return tuple(float(20 * np.log10(product / smaller)) for product in self.products)

    @property
    def im3_dbc(self):
        """The larger third-order product against the smaller tone, in dB."""
        return max(self.products_dbc)


def intermod(t, y, f1, f2, base, cycles=1):
    """Tones and third-order products over the last whole cycles of base, in a waveform with uneven time steps.
    f1 and f2 must be whole multiples of base, so that the window holds whole cycles of all four lines."""
    t, y = waveform(t, y)
    if not all(np.isfinite(value) and value > 0 for value in (f1, f2, base)):
        raise ValueError(f"tones and base must be positive, got {f1}, {f2} and {base}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)

    multiples = []
    for tone in (f1, f2):
        multiple = round(tone / base)
        if abs(tone / base - multiple) > ON_BASE * multiple:
            raise ValueError(f"{tone:.6g} Hz is not a whole multiple of the base {base:.6g} Hz")
        multiples.append(multiple)
    low, high = multiples
    if not 0 < 2 * low - high < low < high:
        raise ValueError(f"tones {f1:.6g} and {f2:.6g} Hz must satisfy 0 < 2 f1 - f2 < f1 < f2")

    lines = [float(a) for a in line_amplitudes(t, y, base, cycles, (low, high, 2 * low - high, 2 * high - low))]
    return Intermod(tones=tuple(lines[:2]), products=tuple(lines[2:]))


def read_intermod(path, f1, f2, base, cycles=1):
    """intermod of the one real vector in a wrdata file of a transient."""
    table = read_table(path, 2)
    return intermod(table[:, 0], table[:, 1], f1, f2, base, cycles)
