from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


@dataclass(frozen=True)
class Harmonics:
    """Amplitudes of the fundamental (index 0) and harmonics 2 to count."""

    amplitudes: np.ndarray

    @property
    def fundamental(self):
        return float(self.amplitudes[0])

    def hd_dbc(self, n):
        """Level of harmonic n in dB relative to the fundamental."""
        if not 2 <= n <= len(self.amplitudes):
            raise ValueError(f"harmonic {n} was not measured (2 to {len(self.amplitudes)})")
        if self.amplitudes[0] == 0:
            raise ValueError("fundamental is zero")
        return float(20 * np.log10(self.amplitudes[n - 1] / self.amplitudes[0]))


def waveform(t, y):
    """Time and value arrays of a transient, checked for shape, finite values and rising time."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape or t.size < 4:
        raise ValueError(f"need matching 1-D time and value arrays of 4 points or more, got {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("waveform contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, y


def line_amplitudes(t, y, base, cycles, multiples):
    """Amplitudes of the lines at whole multiples of base, over the last whole cycles of base,
    in a waveform with uneven time steps (checked by waveform)."""
    span = cycles / base
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        held = (t[-1] - t[0]) * base
        raise ValueError(f"record holds {held:.3f} cycles of {base:.6g} Hz, {cycles} asked")

    # spline over the window only, uniform grid of 64 points per cycle of the highest line
    first = max(int(np.searchsorted(t, start)) - 3, 0)
    points = max(1024, 64 * max(multiples) * cycles)
    grid = start + span * np.arange(points) / points
    uniform = CubicSpline(t[first:], y[first:])(np.clip(grid, t[0], t[-1]))
    uniform -= uniform.mean()

    phase = 2j * np.pi * np.arange(points) / points
    return np.array([
        2 * abs(np.dot(uniform, np.exp(-phase * n * cycles))) / points
        for n in multiples
    ])


def harmonics(t, y, f0, cycles, count=5):
    """Harmonic amplitudes over the last whole cycles of f0 in a waveform with uneven time steps."""
    t, y = waveform(t, y)
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"f0 must be positive, got {f0}")
    if count < 3:
        raise ValueError(f"count must be at least 3, got {count}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles}")
    cycles = int(cycles)
    return Harmonics(line_amplitudes(t, y, f0, cycles, range(1, count + 1)))
