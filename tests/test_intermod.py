import numpy as np
import pytest

from secleap.intermod import intermod, read_intermod

BASE = 200e3
F1 = 2.0e6
F2 = 2.2e6
LOW = 2 * F1 - F2
HIGH = 2 * F2 - F1


def uneven_time(stop, per_cycle=400, seed=7):
    """Time points with steps between 0.3 and 1.7 of nominal, ending exactly at stop."""
    step = 1 / (per_cycle * F2)
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / step * 1.2))
    t = np.concatenate([[0], np.cumsum(steps)]) * step
    return np.append(t[t < stop * (1 - 1e-6)], stop)


def two_tones(t, first, second, low_dbc, high_dbc, offset=1e-6):
    """Tones of the given amplitudes and products in dB against the smaller tone, with a tail that dies early."""
    smaller = min(first, second)
    y = offset + 30e-6 * np.exp(-t / 0.3e-6)
    y += first * np.sin(2 * np.pi * F1 * t + 0.2) + second * np.sin(2 * np.pi * F2 * t - 1.0)
    y += smaller * 10 ** (low_dbc / 20) * np.sin(2 * np.pi * LOW * t + 0.9)
    y += smaller * 10 ** (high_dbc / 20) * np.sin(2 * np.pi * HIGH * t - 2.1)
    return y


def test_known_levels():
    t = uneven_time(10e-6)
    result = intermod(t, two_tones(t, 7.5e-6, 6.0e-6, -52.0, -61.0), F1, F2, BASE)
    assert result.tones == pytest.approx((7.5e-6, 6.0e-6), rel=1e-3)
    assert result.products[0] == pytest.approx(6.0e-6 * 10 ** (-52 / 20), rel=1e-2)
    assert result.products_dbc == pytest.approx((-52.0, -61.0), abs=0.1)
    assert result.im3_dbc == pytest.approx(-52.0, abs=0.1)


@pytest.mark.parametrize("low_dbc, high_dbc", [(-48.0, -57.0), (-57.0, -48.0)])
def test_worse_product_is_taken_in_either_order(low_dbc, high_dbc):
    t = uneven_time(10e-6, seed=3)
    result = intermod(t, two_tones(t, 6.0e-6, 7.5e-6, low_dbc, high_dbc), F1, F2, BASE)
    assert result.im3_dbc == pytest.approx(-48.0, abs=0.1)
    assert (result.products[0] > result.products[1]) == (low_dbc > high_dbc)


def test_window_holds_whole_cycles_of_the_base():
    # two base cycles need 10 us, so the start-up tail falls inside a window of three
    t = uneven_time(15e-6, seed=5)
    y = two_tones(t, 7.5e-6, 7.5e-6, -50.0, -50.0) + 5e-6 * np.exp(-t / 0.6e-6)
    assert intermod(t, y, F1, F2, BASE, cycles=2).im3_dbc == pytest.approx(-50.0, abs=0.1)
    assert intermod(t, y, F1, F2, BASE, cycles=3).im3_dbc != pytest.approx(-50.0, abs=0.1)


def test_tones_off_the_base_raise():
    t = uneven_time(10e-6)
    y = two_tones(t, 7.5e-6, 7.5e-6, -50.0, -50.0)
    for f1, f2 in ((2.05e6, 2.2e6), (2.2e6, 2.0e6), (1.0e6, 2.2e6)):
        with pytest.raises(ValueError):
            intermod(t, y, f1, f2, BASE)


def test_short_record_raises():
    t = uneven_time(4.9e-6)
    with pytest.raises(ValueError, match="cycles"):
        intermod(t, two_tones(t, 7.5e-6, 7.5e-6, -50.0, -50.0), F1, F2, BASE)


def garbled_records():
    t = uneven_time(10e-6)
    y = two_tones(t, 7.5e-6, 7.5e-6, -50.0, -50.0)
    nan_y = y.copy()
    nan_y[200] = np.nan
    repeated = t.copy()
    repeated[80] = repeated[79]
    return {
        "empty": ([], [], F1, F2, BASE, 1),
        "nan": (t, nan_y, F1, F2, BASE, 1),
        "length mismatch": (t, y[:-1], F1, F2, BASE, 1),
        "decreasing time": (t[::-1], y[::-1], F1, F2, BASE, 1),
        "repeated time": (repeated, y, F1, F2, BASE, 1),
        "zero base": (t, y, F1, F2, 0.0, 1),
        "fractional cycles": (t, y, F1, F2, BASE, 1.5),
    }


@pytest.mark.parametrize("name", list(garbled_records()))
def test_garbled_record_raises(name):
    with pytest.raises(ValueError):
        intermod(*garbled_records()[name])


def test_waveform_file(tmp_path):
    t = uneven_time(10e-6)
    y = two_tones(t, 7.5e-6, 7.5e-6, -55.0, -60.0)
    path = tmp_path / "im3.dat"
    path.write_text("".join(f" {a:.12e}  {b:.12e}\n" for a, b in zip(t, y)))
    assert read_intermod(path, F1, F2, BASE).im3_dbc == pytest.approx(-55.0, abs=0.1)

    with pytest.raises(ValueError):
        read_intermod(tmp_path / "absent.dat", F1, F2, BASE)
    path.write_text(path.read_text().replace("e-06", "x-06", 1))
    with pytest.raises(ValueError):
        read_intermod(path, F1, F2, BASE)
    path.write_text("".join(f" {a:.12e}  {b:.12e}\n" for a, b in zip(t, y) if a < 4e-6))
    with pytest.raises(ValueError):
        read_intermod(path, F1, F2, BASE)
