import numpy as np
import pytest

from secleap import synthesis

EXPECTED_TAUS = [0.3827, 1.0824, 1.5772, 1.5307]


def test_taus_match_design():
    assert np.round(synthesis.taus(), 4) == pytest.approx(EXPECTED_TAUS, abs=1e-12)


def test_polynomial_round_trip():
    assert synthesis.polynomial(synthesis.taus()) == pytest.approx(synthesis.BUTTERWORTH4, rel=1e-9)


def test_scaled_polynomial_gives_same_taus():
    scaled = [2.5 * a for a in synthesis.BUTTERWORTH4]
    assert synthesis.taus(scaled) == pytest.approx(synthesis.taus(), rel=1e-12)


def test_swapped_coefficients_give_other_taus():
    a4, a3, a2, a1, a0 = synthesis.BUTTERWORTH4
    swapped = synthesis.taus((a4, a2, a3, a1, a0))
    assert np.all(swapped > 0)
    assert np.max(np.abs(swapped - EXPECTED_TAUS)) > 0.1
    assert synthesis.polynomial(swapped) == pytest.approx((a4, a2, a3, a1, a0), rel=1e-9)


def test_transfer_is_half_power_at_cutoff():
    taus = synthesis.taus()
    assert 20 * np.log10(abs(synthesis.transfer(taus, 1j))) == pytest.approx(-3.01, abs=0.005)
    assert abs(synthesis.transfer(taus, 0)) == pytest.approx(1)


def test_transfer_matches_ideal_magnitude():
    taus = synthesis.taus()
    w = np.array([0.1, 0.5, 0.9, 1.3, 2.0, 4.0])
    measured = 20 * np.log10(np.abs(synthesis.transfer(taus, 1j * w)))
    assert measured == pytest.approx(synthesis.butterworth_db(w, 1.0), abs=2e-4)


def test_butterworth_db():
    assert synthesis.butterworth_db(0, 10e6) == pytest.approx(0)
    assert synthesis.butterworth_db(10e6, 10e6) == pytest.approx(-3.0103, abs=1e-4)
    assert synthesis.butterworth_db(20e6, 10e6) == pytest.approx(-24.10, abs=0.01)
    assert synthesis.butterworth_db(20e6, 10e6, order=2) == pytest.approx(-12.30, abs=0.01)


def test_capacitances():
    picofarads = synthesis.capacitances(200e-6, 10e6, synthesis.taus()) * 1e12
    assert picofarads == pytest.approx([2.436, 6.891, 10.04, 9.745], rel=0.005)


def test_bank_node_one():
    values = synthesis.bank(2.436e-12)
    assert all(type(value) is float for value in values.values())
    assert values["c0"] == pytest.approx(1.965e-12, rel=1e-3)
    assert values["dc"] == pytest.approx(76.6e-15, rel=1e-3)
    assert values["band"] == pytest.approx(4 * 1.965e-12 * (1 + 15 * 0.039), rel=1e-3)
    assert values["band_point"] == pytest.approx(9.744e-12, rel=1e-3)


@pytest.mark.parametrize(
    "coefficients",
    [
        (1, 2.61313, np.nan, 2.61313, 1),
        (1, 2.61313, 3.41421, 2.61313),
        (1, 2.61313, 3.41421, 2.61313, 1, 0),
        (0, 2.61313, 3.41421, 2.61313, 1),
        (1, 2.61313, 3.41421, 2.61313, 1.1),
        (1, 2.61313, 3.41421, np.inf, 1),
        (1, -2.61313, 3.41421, 2.61313, 1),
        (1, 2.61313, 0.5, 2.61313, 1),
        (1, 2.61313, 3.41421, 0.5, 1),
        ("a", 2.61313, 3.41421, 2.61313, 1),
    ],
)
def test_garbled_coefficients_raise(coefficients):
    with pytest.raises(ValueError):
        synthesis.taus(coefficients)
