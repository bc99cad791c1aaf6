import numpy as np
import pytest

from secleap.harmonics import harmonics

F0 = 1e6
AMPLITUDE = 15e-6


def uneven_time(cycles, per_cycle=200, seed=11):
    """Time points with steps between 0.3 and 1.7 of nominal, ending exactly on the last cycle."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(cycles * per_cycle * 1.2))
    t = np.concatenate([[0], np.cumsum(steps)]) / (per_cycle * F0)
    stop = cycles / F0
    return np.append(t[t < stop * (1 - 1e-6)], stop)


def tone(t, levels_dbc, phases=None, offset=2e-6):
    """Fundamental of AMPLITUDE plus harmonics given in dBc, with a start-up tail that dies within two cycles."""
    phases = phases or {}
    y = offset + AMPLITUDE * np.sin(2 * np.pi * F0 * t) + 40e-6 * np.exp(-t * F0 / 0.15)
    for n, level in levels_dbc.items():
        y += AMPLITUDE * 10 ** (level / 20) * np.sin(2 * np.pi * n * F0 * t + phases.get(n, 0))
    return y


def test_third_harmonic_on_uneven_grid():
    t = uneven_time(12)
    result = harmonics(t, tone(t, {3: -46}, {3: 0.7}), F0, 10)
    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-3)
    assert result.hd_dbc(3) == pytest.approx(-46, abs=0.2)
    assert result.hd_dbc(2) < -80


@pytest.mark.parametrize("hd2, hd3", [(-50, -43), (-43, -50)])
def test_second_and_third_kept_apart(hd2, hd3):
    t = uneven_time(12, seed=5)
    result = harmonics(t, tone(t, {2: hd2, 3: hd3}, {2: 1.1, 3: -0.4}), F0, 10, count=5)
    assert result.hd_dbc(2) == pytest.approx(hd2, abs=0.2)
    assert result.hd_dbc(3) == pytest.approx(hd3, abs=0.2)
    assert result.hd_dbc(5) < -80


def test_fundamental_amplitude():
    t = uneven_time(8, seed=3)
    for amplitude in (15e-6, 37e-3):
        y = amplitude * np.cos(2 * np.pi * F0 * t + 0.3)
        assert harmonics(t, y, F0, 5).fundamental == pytest.approx(amplitude, rel=1e-3)


def test_window_is_the_last_cycles():
    # the start-up tail spoils the first cycles, so a window taken from the start fails here
    t = uneven_time(12)
    y = tone(t, {}) + 5e-6 * np.exp(-t * F0 / 2)
    late = harmonics(t, y, F0, 4)
    assert late.fundamental == pytest.approx(AMPLITUDE, rel=1e-3)
    assert harmonics(t, y, F0, 12).fundamental != pytest.approx(AMPLITUDE, rel=1e-3)


def test_levels_outside_the_measured_range_raise():
    t = uneven_time(6)
    result = harmonics(t, tone(t, {3: -46}), F0, 5, count=3)
    for n in (1, 4):
        with pytest.raises(ValueError):
            result.hd_dbc(n)


def test_short_record_raises():
    t = uneven_time(10)
    t = t[t <= 9.5 / F0]
    with pytest.raises(ValueError, match="cycles"):
        harmonics(t, tone(t, {3: -46}), F0, 10)


def garbled_records():
    t = uneven_time(12)
    y = tone(t, {3: -46})
    nan_y = y.copy()
    nan_y[100] = np.nan
    repeated = t.copy()
    repeated[50] = repeated[49]
    return {
        "empty": ([], [], F0, 10, 5),
        "nan": (t, nan_y, F0, 10, 5),
        "length mismatch": (t, y[:-1], F0, 10, 5),
        "decreasing time": (t[::-1], y[::-1], F0, 10, 5),
        "repeated time": (repeated, y, F0, 10, 5),
        "count below 3": (t, y, F0, 10, 2),
        "zero f0": (t, y, 0.0, 10, 5),
        "negative f0": (t, y, -F0, 10, 5),
        "fractional cycles": (t, y, F0, 2.5, 5),
        "zero cycles": (t, y, F0, 0, 5),
    }


@pytest.mark.parametrize("name", list(garbled_records()))
def test_garbled_record_raises(name):
    with pytest.raises(ValueError):
        harmonics(*garbled_records()[name])
