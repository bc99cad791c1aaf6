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


def test_cosim_cell_names_the_real_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tuner_cosim.spice").write_text('sim_args=["$ROOT/build/tuner/tuner_cosim.vvp"]\n')
    assert power_down.cosim_cell(tmp_path) == f'sim_args=["{tmp_path}/build/tuner/tuner_cosim.vvp"]\n'


def test_cosim_cell_of_the_project_loses_every_root():
    text = power_down.cosim_cell(ROOT)
    assert "$ROOT" not in text
    assert f"{ROOT}/build/tuner/tuner_cosim.vvp" in text


def test_cosim_cell_missing_or_without_root_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        power_down.cosim_cell(tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tuner_cosim.spice").write_text("* no model path\n")
    with pytest.raises(ValueError, match="no \\$ROOT"):
        power_down.cosim_cell(tmp_path)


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


def test_clock_runs_stops_and_runs_again():
    points = power_down.clock_points(0.0, 50e-9, 100e-9, 125e-9, period=25e-9, edge=1e-9).split()
    times = [float(value) for value in points[0::2]]
    rises = [time for time, level in zip(times, points[1::2]) if level == "{vdd}"][0::2]
    assert rises == pytest.approx([1e-9, 26e-9, 101e-9], rel=1e-9, abs=0)
    assert times == sorted(times)
    assert points[-1] == "0"


def test_code_at_takes_the_last_point_before_the_moment():
    time = np.array([0.0, 1e-6, 2e-6])
    levels = np.array([[0, 1.2, 1.2, 0], [1.2, 1.2, 1.2, 1.2], [1.2, 0, 0, 1.2]])
    assert power_down.code_at(time, levels, 1.5e-6, 1.2) == 15
    assert power_down.code_at(time, levels, 0.5e-6, 1.2) == 6
    assert power_down.code_at(time, levels, 2e-6, 1.2) == 9
    with pytest.raises(ValueError, match="no point"):
        power_down.code_at(time, levels, 3e-6, 1.2)


def test_hold_deck_stops_the_clock_while_pd_is_high():
    text = power_down.hold_deck("header.spice", "tuner_cosim.spice")
    clock = [line for line in text.splitlines() if line.startswith("vclk")][0]
    times = [float(value) for value in clock[len("vclk clk 0 pwl("):-1].split()[0::2]]
    inside = [time for time in times if power_down.CLOCK_STOP < time < power_down.CLOCK_RESTART]
    assert inside == []
    assert power_down.CLOCK_STOP > power_down.PD_RISE and power_down.CLOCK_RESTART < power_down.PD_FALL
    assert "vcomp comp 0 {vdd}" in text
