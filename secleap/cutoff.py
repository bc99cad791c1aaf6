import numpy as np

HALF_POWER_DB = -10 * np.log10(2)


def _sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if not np.issubdtype(values.dtype, np.number):
        raise ValueError(f"gain is not numeric ({values.dtype})")
    if freq.ndim != 1 or values.shape != freq.shape:
        raise ValueError(f"frequency and gain must be 1-D of equal length, got {freq.shape} and {values.shape}")
    if freq.size < 3:
        raise ValueError(f"need at least 3 points, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("sweep contains NaN or inf")
    if freq[0] <= 0:
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must increase strictly")
    return freq, values


def cutoff_db(freq, gain_db):
    """-3 dB frequency relative to the first point, from a gain already in dB."""
    freq, gain_db = _sweep(freq, gain_db)
    if np.iscomplexobj(gain_db):
        raise ValueError("gain in dB must be real")
    relative = gain_db.astype(float) - gain_db[0]
    below = np.nonzero(relative <= HALF_POWER_DB)[0]
    if below.size == 0:
        raise ValueError(f"sweep ends at {freq[-1]:.4g} Hz before falling 3 dB")
    k = below[0]

    # linear in dB against log f across the straddling pair
    # at 20 points per decade a fourth-order corner can read 0.6% low, so sweep at 100 or more
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = relative[k - 1], relative[k]
    return float(10 ** (x0 + (HALF_POWER_DB - y0) * (x1 - x0) / (y1 - y0)))


def cutoff(freq, gain):
    """-3 dB frequency relative to the first point, from a linear gain (complex or magnitude)."""
    freq, gain = _sweep(freq, gain)
    magnitude = np.abs(gain)
    if magnitude[0] == 0:
        raise ValueError("low-frequency gain is zero")
    # clip exact nulls so that log10 stays finite
    gain_db = 20 * np.log10(np.maximum(magnitude, np.finfo(float).tiny))
    return cutoff_db(freq, gain_db)


def gain_at(freq, gain, f):
    """Linear magnitude at f, interpolated against log f."""
    freq, gain = _sweep(freq, gain)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(np.log10(f), np.log10(freq), np.abs(gain)))

