from pathlib import Path

import numpy as np
import pytest

from benches import power_down

ROOT = Path(__file__).resolve().parent.parent


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def test_mean_current_over_the_window():
    time = np.linspace(0, 40e-6, 401)
    current = np.where(time < 38e-6, 5e-6, 0.1e-6)
    assert power_down.analog_current(time, current) == near(0.1e-6)


def test_mean_current_of_a_ramp_is_its_middle():
    time = np.linspace(0, 40e-6, 4001)
    current = 1e-7 * time / 40e-6
    assert power_down.analog_current(time, current) == near(0.975e-7)
    assert power_down.analog_current(time, -current) == near(-0.975e-7)


def test_transient_that_stopped_early_fails():
    time = np.linspace(0, 6.7e-6, 100)
    with pytest.raises(ValueError, match="ends at"):
        power_down.analog_current(time, np.ones_like(time))


def test_window_without_points_fails():
    time = np.array([0, 20e-6, 40e-6])
    with pytest.raises(ValueError, match="fewer than two points"):
        power_down.analog_current(time, np.ones_like(time))


def test_unequal_series_fail():
    with pytest.raises(ValueError, match="equal-length"):
        power_down.analog_current(np.linspace(0, 40e-6, 10), np.ones(9))


def test_code_bits_in_order():
    assert power_down.held_code([0.0, 1.2, 1.2, 0.0], 1.2) == 6
    assert power_down.held_code([1.2, 0.0, 0.0, 1.2], 1.2) == 9
    assert power_down.held_code([1.14, 0.01, 0.0, 0.0], 1.14) == 1


def test_code_between_the_rails_fails():
    with pytest.raises(ValueError, match="code2 ends at 0.600 V"):
        power_down.held_code([0.0, 1.2, 0.6, 0.0], 1.2)





def test_library_follows_the_process():
    assert power_down.library_for("tt", "/pdk").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert power_down.library_for("ss", "/pdk").name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert power_down.library_for("ff", "/pdk").name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(ValueError, match="sf"):
        power_down.library_for("sf", "/pdk")


def test_deck_holds_pd_high_and_the_clock_low_after_its_periods():
    text = power_down.deck("header.spice", "netlist.spice", ROOT, "tuner_cosim.spice")
    assert "vpd pd 0 pwl(0 0 1e-06 {vdd})" in text
    assert "vclk clk 0 pulse(0 {vdd} 1.2e-06 2e-10 2e-10 1.23e-08 2.5e-08 8)" in text
    assert ".include tuner_cosim.spice" in text
    assert "tran 200n 4e-05" in text
