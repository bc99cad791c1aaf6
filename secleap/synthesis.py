import numpy as np

BUTTERWORTH4 = (1, 2.61313, 3.41421, 2.61313, 1)


def _coefficients(coefficients):
    try:
        values = np.asarray(coefficients, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"coefficients are not numbers: {coefficients!r}") from error
    if values.shape != (5,) or not np.all(np.isfinite(values)):
        raise ValueError(f"need five finite coefficients, got {coefficients!r}")
    if values[0] == 0:
        raise ValueError("the s^4 coefficient is zero")
    values = values / values[0]
    if abs(values[4] - 1) > 1e-6:
        raise ValueError(f"the s^0 term must equal the s^4 term, ratio is {values[4]:.9g}")
    return values


def taus(coefficients=BUTTERWORTH4):
    """Time constants in 1/omega_c for coefficients from s^4 down, scaled to a unit s^4 term whose s^0 term must then be 1 within 1e-6."""
    _, a3, a2, a1, _ = _coefficients(coefficients)
    with np.errstate(divide="ignore", invalid="ignore"):
        tau1 = 1 / a3
        tau34 = a2 - a1 / a3
        tau2 = a3 / tau34
        tau4 = a1 - tau2
        tau3 = tau34 / tau4
    result = np.array([tau1, tau2, tau3, tau4])
    if not np.all(np.isfinite(result)) or np.any(result <= 0):
        raise ValueError(f"coefficients {coefficients!r} give time constants {result}")
    return result


def polynomial(taus):
    """Denominator coefficients from s^4 down for damping on node 1 and unit loop gains."""
    t1, t2, t3, t4 = np.asarray(taus, dtype=float)
    return np.array([t1 * t2 * t3 * t4, t2 * t3 * t4, t1 * t2 + t1 * t4 + t3 * t4, t2 + t4, 1.0])


def capacitances(g_siemens, fc_hz, taus):
    """Capacitance per side of each node, C = 2 G tau / (2 pi fc), for a balanced node."""
    return 2 * g_siemens * np.asarray(taus, dtype=float) / (2 * np.pi * fc_hz)


def bank(c_side, point=1.24, step=0.039):
    """Bank per side of one node at point times C0, where band counts every trim bit and band_point the design point only."""
    c0 = c_side / point
    dc = step * c0
    return {
        "c0": float(c0),
        "dc": float(dc),
        "band": float(4 * (c0 + 15 * dc)),
        "band_point": float(4 * c_side),
    }


def butterworth_db(f, fc, order=4):
    """Ideal Butterworth magnitude in dB, 0 dB at DC."""
    ratio = np.asarray(f, dtype=float) / fc
    return -10 * np.log10(1 + ratio ** (2 * order))


def transfer(taus, s):
    """Current gain 1/den(s) of the leap-frog filter with s normalised to the cutoff."""
    return 1 / np.polyval(polynomial(taus), s)
