import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import comparator

SUPPLY = 1.2


def trial_vectors(delay=1.5e-9, comp_high=True, comp_before=0.0, vd_at_strobe=95.3e-3, kvr=95.1e-3,
                  active=43e-6, rest=4e-9):
    """Vectors of a made-up trial: a strobe edge at STROBE, comp rising delay later when high,
    a ramp that reaches vd_at_strobe at the strobe's midpoint, and supply currents by interval."""
    time = np.linspace(0, comparator.STOP, 20001)
    strobe = np.interp(time, [0, comparator.STROBE, comparator.STROBE + comparator.EDGE, comparator.END,
                              comparator.END + comparator.EDGE, comparator.STOP], [0, 0, SUPPLY, SUPPLY, 0, 0])
    midpoint = comparator.STROBE + comparator.EDGE / 2
    comp = np.full_like(time, comp_before)
    if comp_high:
        rise = midpoint + delay
        comp = np.clip(comp_before + (time - (rise - 50e-12)) / 100e-12 * SUPPLY, comp_before, SUPPLY)
        comp[time > comparator.END + 1e-9] = 0.0
    slope = vd_at_strobe / (midpoint - comparator.FALL)
    vd = np.clip((time - comparator.FALL) * slope, 0, None)
    current = np.where(time < comparator.REST_FALL, rest, active)
    return time, {
        "v(strobe)": strobe, "v(comp)": comp, "v(mp)": 0.5 + vd / 2, "v(mn)": 0.5 - vd / 2,
        "v(th_p)": np.full_like(time, 0.5 + kvr / 2), "v(th_n)": np.full_like(time, 0.5 - kvr / 2),
        "i(vcell)": current,
    }


# trial figures

def test_trial_figures_known_trial():
    time, columns = trial_vectors()
    figures = comparator.trial_figures(time, columns, SUPPLY)
    assert figures["high"]
    assert figures["delay"] == pytest.approx(1.5e-9, abs=5e-12)
    assert figures["vd"] == pytest.approx(95.3e-3, abs=1e-6)
    assert figures["kvr"] == pytest.approx(95.1e-3, abs=1e-9)
    assert figures["active"] == pytest.approx(43e-6, rel=1e-6)
    assert figures["rest"] == pytest.approx(4e-9, rel=1e-6)


def test_trial_figures_keep_active_and_rest_apart():
    time, columns = trial_vectors(active=2e-9, rest=50e-6)
    figures = comparator.trial_figures(time, columns, SUPPLY)
    assert figures["active"] == pytest.approx(2e-9, rel=1e-6)
    assert figures["rest"] == pytest.approx(50e-6, rel=1e-6)


def test_trial_figures_low_decision_has_no_delay():
    time, columns = trial_vectors(comp_high=False)
    figures = comparator.trial_figures(time, columns, SUPPLY)
    assert not figures["high"]
    assert "delay" not in figures


def test_comp_high_before_strobe_fails():
    time, columns = trial_vectors(comp_before=SUPPLY)
    with pytest.raises(ValueError, match="before the strobe"):
        comparator.trial_figures(time, columns, SUPPLY)


def test_comp_between_levels_at_sampling_fails():
    time, columns = trial_vectors(comp_high=False)
    columns["v(comp)"] = np.where(time > comparator.STROBE + 1e-9, SUPPLY / 2, 0.0)
    with pytest.raises(ValueError, match="not a logic level"):
        comparator.trial_figures(time, columns, SUPPLY)


def test_missing_strobe_edge_fails():
    time, columns = trial_vectors()
    columns["v(strobe)"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="no upward crossing"):
        comparator.trial_figures(time, columns, SUPPLY)


def test_missing_vector_fails():
    time, columns = trial_vectors()
    del columns["v(th_n)"]
    with pytest.raises(KeyError):
        comparator.trial_figures(time, columns, SUPPLY)


# measurement helpers

def test_crossing_interpolates_and_skips_earlier_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    signal = np.array([0.0, 1.0, 0.0, 0.0, 2.0, 2.0])
    assert comparator.crossing(time, signal, 0.5) == pytest.approx(0.5)
    assert comparator.crossing(time, signal, 0.5, after=2.0) == pytest.approx(3.25)


def test_crossing_ignores_falling_edges():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        comparator.crossing(time, np.array([1.0, 0.0, 0.0]), 0.5)


def test_mean_between_known_ramp():
    time = np.linspace(0.0, 10.0, 11)
    assert comparator.mean_between(time, 3.0 * time, 2.0, 6.0) == pytest.approx(12.0)
    assert comparator.mean_between(time, 3.0 * time, 2.5, 2.75) == pytest.approx(7.875)


def test_mean_between_outside_run_fails():
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError):
        comparator.mean_between(time, time, 5.0, 11.0)
    with pytest.raises(ValueError):
        comparator.mean_between(time, time, 6.0, 5.0)


def test_value_at_outside_run_fails():
    with pytest.raises(ValueError):
        comparator.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# waveforms

def test_bank_current_sets_the_ramp():
    points = comparator.charge(95e-3, hold=False)
    current = max(level for _, level in points)
    window = comparator.WINDOW * comparator.PERIOD
    assert current == pytest.approx(33e-12 * 95e-3 / 2 / window)
    assert points[-1] == (comparator.STOP, 0.0)


def test_held_ramp_reaches_its_value_before_the_strobe():
    points = comparator.charge(95e-3, hold=True)
    current = max(level for _, level in points)
    reach = comparator.STROBE - comparator.HOLD
    assert current * 2 * (reach - comparator.FALL) / 33e-12 == pytest.approx(95e-3)
    assert points[-1] == (reach, 0.0)


def test_logic_toggles_with_edges():
    points = comparator.logic([10e-9, 20e-9], 1)
    assert points == [(0.0, "{vdd}"), (10e-9, "{vdd}"), (10e-9 + comparator.EDGE, 0),
                      (20e-9, 0), (20e-9 + comparator.EDGE, "{vdd}")]


def test_deck_names_the_cell_ports_in_order():
    text = comparator.deck("header.spice", "cells.spice", 95e-3, False, "trial0")
    assert "xdut mp mn th_p th_n zero strobe rest comp vbp vbn cell_vdd 0 tuner_comparator" in text
    assert "wrdata trial0.dat" in text


# decision point and search

def test_decision_point_is_the_bracket_midpoint_in_any_order():
    trials = [(95.0e-3, False), (95.4e-3, True), (95.2e-3, False), (96.0e-3, True)]
    for order in (trials, trials[::-1]):
        point, span = comparator.decision_point(order)
        assert point == pytest.approx(95.3e-3)
        assert span == pytest.approx(0.2e-3)


def test_decision_point_fails_on_crossed_decisions():
    with pytest.raises(ValueError, match="lies below"):
        comparator.decision_point([(95.0e-3, True), (95.2e-3, False)])


def test_decision_point_fails_without_a_bracket():
    with pytest.raises(ValueError):
        comparator.decision_point([(95.0e-3, False), (96.0e-3, False)])


@pytest.mark.parametrize("offset", [0.25e-3, -0.4e-3])
def test_search_finds_an_ideal_comparator(offset):
    kvr = 95.2e-3

    def attempt(vd):
        measured = 0.98 * vd
        return {"vd": measured, "high": measured > kvr + offset}

    point, span = comparator.search(attempt, kvr)
    assert point == pytest.approx(kvr + offset, abs=comparator.RESOLUTION)
    assert span < comparator.RESOLUTION


def test_search_widens_its_bracket_once():
    def attempt(vd):
        return {"vd": vd, "high": vd > 101e-3}

    point, _ = comparator.search(attempt, 95e-3)
    assert point == pytest.approx(101e-3, abs=comparator.RESOLUTION)


def test_search_fails_when_comp_never_rises():
    with pytest.raises(ValueError, match="no decision"):
        comparator.search(lambda vd: {"vd": vd, "high": False}, 95e-3)


def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "benches.comparator"], env=environment,
                            cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True)
    assert result.returncode != 0
    assert "comparator: 'SIGNOFF_DIR'" in result.stderr
