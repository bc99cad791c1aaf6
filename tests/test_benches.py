import math
from pathlib import Path

import numpy as np
import pytest

from benches import headroom, noise, operating, trim
from secleap.synthesis import butterworth_db


def levels_line(band, reference, offset=0.0):
    levels = [reference + offset] * len(trim.CM_NODES)
    return " ".join(str(value) for value in [band, reference, *levels])


# trim helpers

def test_gain_faults_name_a_stray_sweep_either_way():
    gains = {("wide", 0): 0.98, ("narrow", 3): 1.3, ("narrow", 4): 0.8, ("wide", 1): float("nan")}
    faults = trim.gain_faults(gains)
    assert len(faults) == 3
    assert faults[0].startswith("narrow band, code 3: 2.28 dB")
    assert faults[1].startswith("narrow band, code 4: -1.94 dB")
    assert faults[2].startswith("wide band, code 1")
    assert trim.gain_faults({("wide", 0): 0.95, ("narrow", 0): 1.05}) == []


def test_best_code_is_nearest_to_target():
    cutoffs = [10.8e6, 10.4e6, 10.05e6, 9.7e6]
    assert trim.best_code(cutoffs, 10e6) == 2


def test_best_code_takes_lower_code_on_tie():
    assert trim.best_code([10.5e6, 9.5e6], 10e6) == 0


def test_step_is_taken_against_lower_cutoff():
    assert trim.step_max_pct([10.0, 9.6, 9.5]) == pytest.approx(0.4 / 9.6 * 100)
    assert trim.step_max_pct([9.5, 9.6, 10.0]) == pytest.approx(0.4 / 9.6 * 100)


def test_end_margin_is_taken_to_nearer_limit():
    assert trim.end_margin_pct(9.9e6, 10e6) == pytest.approx(3.0)
    assert trim.end_margin_pct(10.3e6, 10e6) == pytest.approx(1.0)
    assert trim.end_margin_pct(2.06e6, 2e6) == pytest.approx(1.0)
    assert trim.end_margin_pct(10.5e6, 10e6) < 0


def test_ideal_butterworth_has_no_passband_deviation():
    freq = np.logspace(4, 8, 401)
    gain = 0.9 * 10 ** (butterworth_db(freq, 10e6) / 20)
    assert trim.passband_deviation_db(freq, gain, 10e6, 7e6) == pytest.approx(0, abs=1e-9)


def test_passband_deviation_stops_at_edge():
    freq = np.logspace(4, 8, 401)
    gain = 10 ** (butterworth_db(freq, 10e6) / 20)
    gain[freq > 7e6] *= 2
    gain[(freq > 1e6) & (freq <= 7e6)] *= 10 ** (0.3 / 20)
    assert trim.passband_deviation_db(freq, gain, 10e6, 7e6) == pytest.approx(0.3, abs=1e-9)


def test_passband_deviation_needs_points_below_edge():
    freq = np.logspace(7, 8, 11)
    with pytest.raises(ValueError):
        trim.passband_deviation_db(freq, np.ones(11), 10e6, 7e6)


def test_levels_within_limit_pass():
    text = "\n".join(levels_line(band, 0.486, 0.02) for band in range(2))
    assert trim.common_mode_faults(text) == []


def test_level_beyond_limit_is_reported():
    text = "\n".join([levels_line(0, 0.486), levels_line(1, 0.486, -0.3)])
    faults = trim.common_mode_faults(text)
    assert len(faults) == len(trim.CM_NODES)
    assert faults[0].startswith("band 1: v(xdut.xcore.n2p)")


def test_missing_operating_points_raise():
    with pytest.raises(ValueError):
        trim.common_mode_faults(levels_line(0, 0.486))


def test_trim_decks_hold_paths_and_codes():
    control = trim.sweeps(1)
    text = trim.deck("sweeps", control, "/a/header.spice", "/a/cells.spice", "/root", "/a/nodesets.spice")
    assert "alter eband gain = 1" in text
    assert "wrdata trim_1_{$&code_index}.dat iout" in text
    assert "alter etrim3 gain = $&bit3" in text
    assert ".include /a/header.spice" in text
    assert ".include /root/cells/secleap.spice" in text
    assert ".include /a/nodesets.spice" in text
    assert "while code_index < 16" in text
    assert "{vdd}" in text
    assert "{$&code_index}" in text
    point = trim.deck("op", trim.operating_point(), "/a/header.spice", "/a/cells.spice", "/root")
    assert "nodeset" not in point
    assert point.count("let cm_node5 = v(outp)") == 2


OPERATING_POINT = """\
band = 0.0000000000e+00
eband#branch = 6.5385926105e-11
vdd = 1.2000000000e+00
xdut.xcore.xbias.g = 4.0278457640e-01
"""


def test_node_levels_leave_out_branch_currents():
    assert operating.node_levels(OPERATING_POINT) == {"band": 0.0, "vdd": 1.2, "xdut.xcore.xbias.g": 0.4027845764}


def test_node_levels_need_vdd():
    with pytest.raises(ValueError):
        operating.node_levels("vlp#branch = 1.0e-06\n")


def test_nodesets_hold_every_node():
    text = operating.nodesets(operating.node_levels(OPERATING_POINT))
    assert text.splitlines() == [".nodeset v(band)=0", ".nodeset v(vdd)=1.2", ".nodeset v(xdut.xcore.xbias.g)=0.4027845764"]


def test_levels_outside_rails_are_reported():
    levels = {"vdd": 1.2, "good": 1.25, "low": -9.0, "high": 1.5}
    assert operating.rail_faults(levels) == ["v(low) = -9 V", "v(high) = 1.5 V"]


# noise helpers

SUMMARY = """\
inoise_total = 1.0e-09
inoise_total_n.xdut.xcore.xi1.xua.xm1.nsg13_lv_pmos = 5.0e-10
onoise_total = 5.0e-04
onoise_total_n.xdut.xcore.xi1.xua.xm1.nsg13_lv_pmos = 3.0e-04
onoise_total_n.xdut.xcore.xi1.xua.xm1.nsg13_lv_pmos_flicker = 0.0e+00
onoise_total_n.xdut.xcore.xi1.xua.xm1.nsg13_lv_pmos_flicker = 2.0e-04
onoise_total_n.xdut.xcore.xi1.xua.xm1.nsg13_lv_pmos_idid = 2.2360679775e-04
onoise_total_n.xdut.xcore.xuo.xrd.nr1 = 4.0e-04
onoise_total_n.xdut.xcore.xuo.xrd.nr1_body thermal noise = 4.0e-04
onoise_total_n.xrlp.nr1 = 0.0e+00
onoise_total_n.xrlp.nr1_body thermal noise = 0.0e+00
onoise_total_rsp = 0.0e+00
onoise_total_rsp_thermal = 0.0e+00
"""


def test_totals_pick_devices_not_sources():
    total, devices = noise.read_totals(SUMMARY)
    assert total == pytest.approx(5e-4)
    assert set(devices) == {
        "n.xdut.xcore.xi1.xua.xm1.nsg13_lv_pmos", "n.xdut.xcore.xuo.xrd.nr1", "n.xrlp.nr1", "rsp",
    }


def test_totals_must_add_up():
    with pytest.raises(ValueError):
        noise.read_totals(SUMMARY.replace("onoise_total = 5.0e-04", "onoise_total = 6.0e-04"))


def test_totals_need_onoise_total():
    with pytest.raises(ValueError):
        noise.read_totals("inoise_total = 1.0e-09\n")


def test_instance_path_drops_type_letter():
    assert noise.instance_path("n.xdut.xcore.xuo.xm1.nsg13_lv_pmos") == "xdut.xcore.xuo.xm1.nsg13_lv_pmos"
    assert noise.instance_path("r.xdut.xcore.xbias.xcv.r1") == "xdut.xcore.xbias.xcv.r1"
    assert noise.instance_path("rsp") == "rsp"


def test_shares_cover_every_unit_and_add_to_hundred():
    devices = {
        "n.xdut.xcore.xi1.xua.xm1.nsg13_lv_pmos": 3e-4,
        "n.xdut.xcore.xuo.xrd.nr1": 2e-4,
        "n.xrlp.nr1": 1e-4,
        "n.xrln.nr1": 1e-4,
        "n.xdut.xcore.xbias.xm1.nsg13_lv_nmos": 1e-4,
    }
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    shares = noise.shares_pct(total, devices)
    assert set(shares) == {*noise.UNITS, "other"}
    assert sum(shares.values()) == pytest.approx(100)
    assert shares["u1d"] == pytest.approx(100 * 9 / 16)
    assert shares["u4o"] == pytest.approx(100 * 4 / 16)
    assert shares["load"] == pytest.approx(100 * 2 / 16)
    assert shares["other"] == pytest.approx(100 * 1 / 16)
    assert shares["u2b"] == 0


def test_noise_levels_check():
    good = " ".join(["0.486"] * (1 + len(noise.CM_NODES)))
    assert noise.common_mode_faults(good) == []
    bad = " ".join(["0.486", "1.1"] + ["0.486"] * (len(noise.CM_NODES) - 1))
    assert len(noise.common_mode_faults(bad)) == 1
    with pytest.raises(ValueError):
        noise.common_mode_faults("0.486 0.486")


def test_noise_nodesets_skip_branch_currents():
    text = "inp = 4.9e-01\nvdd = 1.2\nvlp#branch = 1.0e-06\n"
    assert noise.nodesets(noise.node_levels(text)) == ".nodeset v(inp)=0.49\n.nodeset v(vdd)=1.2"


def test_noise_deck_sets_code_bits():
    text = noise.deck("title", 11, "", "/a/h.spice", "/a/c.spice", "/root", "/a/nodesets.spice")
    assert ".include /a/nodesets.spice" in text
    assert "etrim0 trim0 0 vdd 0 1" in text
    assert "etrim1 trim1 0 vdd 0 1" in text
    assert "etrim2 trim2 0 vdd 0 0" in text
    assert "etrim3 trim3 0 vdd 0 1" in text


# headroom probes on the drawn integrator 1

EXTRACTED = (Path(__file__).parent / "cases" / "integrator1_extracted.spice").read_text()


def test_schematic_units_keep_device_probes():
    text = ".subckt integrator1 a b\nxua a b p n integrator1_unit\nxub a b p n integrator1_unit\n.ends\n"
    nets, branch = headroom.unit_probes(text)["u1d"]
    assert nets["fp"] == "xdut.xcore.xi1.xua.fp"
    assert branch["n"] == ["@n.xdut.xcore.xi1.xua.xmkn.nsg13_lv_nmos[ids]"]


def test_extracted_units_read_labelled_nets_and_summed_cascodes():
    probes = headroom.unit_probes(EXTRACTED)
    nets, branch = probes["u1d"]
    assert nets["fp"] == "xdut.xcore.xi1.xua_fp" and nets["tn"] == "xdut.xcore.xi1.xua_tn"
    assert branch["p"] == ["@n.xdut.xcore.xi1.x17.nsg13_lv_nmos[ids]", "@n.xdut.xcore.xi1.x18.nsg13_lv_nmos[ids]"]
    assert branch["n"] == ["@n.xdut.xcore.xi1.x19.nsg13_lv_nmos[ids]"]
    assert probes["u2b"][1]["n"] == ["@n.xdut.xcore.xi1.x21.nsg13_lv_nmos[ids]"]
    assert probes["u1f"][0]["fp"] == "xdut.xcore.xi2.xua.fp"


def test_extracted_unit_missing_a_labelled_net_fails():
    with pytest.raises(RuntimeError, match="xua_sp"):
        headroom.unit_probes(EXTRACTED.replace("xua_sp", "net7"))


def test_extracted_unit_without_its_cascode_fails():
    with pytest.raises(RuntimeError, match="cascode"):
        headroom.unit_probes(EXTRACTED.replace("x20 p vbnc", "x20 p vbn"))


def test_netlist_without_the_drawn_cell_fails():
    with pytest.raises(RuntimeError, match="integrator1"):
        headroom.unit_probes(".subckt ota a b\n.ends\n")


# tuner testbenches

def test_code_deck_carries_the_code_read_from_the_transient():
    from benches import trim, tuning

    levels = {"supply": 1.2, "code0_v": 0.0, "code1_v": 1.19, "code2_v": 1.2, "code3_v": 0.01, "done_v": 1.2}
    code, done = tuning.read_code(levels)
    assert (code, done) == (6, 1)
    deck = trim.deck("ac", "op", "h.spice", "n.spice", "/root", code=code)
    gains = {pin: line.split()[-1] for line in deck.splitlines() for pin in ("etrim0", "etrim1", "etrim2", "etrim3")
             if line.startswith(pin + " ")}
    assert gains == {"etrim0": "0", "etrim1": "1", "etrim2": "1", "etrim3": "0"}


def test_code_read_fails_between_the_rails():
    from benches import tuning

    levels = {"supply": 1.2, "code0_v": 0.6, "code1_v": 0.0, "code2_v": 0.0, "code3_v": 0.0, "done_v": 1.2}
    with pytest.raises(ValueError):
        tuning.read_code(levels)


def test_code_read_fails_on_a_missing_level():
    from benches import tuning

    with pytest.raises(KeyError):
        tuning.read_code({"supply": 1.2, "code0_v": 0.0})


def test_search_follows_the_decisions():
    from benches import master

    # a threshold between codes 6 and 7 keeps the bit on codes 0 to 6
    assert master.search([code <= 6 for code in range(16)]) == 6
    assert master.search([code <= 9 for code in range(16)]) == 9
    assert master.search([True] * 16) == 15
    assert master.search([False] * 16) == 0


def test_search_reads_only_the_trial_codes():
    from benches import master

    # codes off the search path do not count: 8 kept, 12 dropped, 10 kept, 11 dropped
    decisions = [False] * 16
    for code in (8, 10):
        decisions[code] = True
    assert master.search(decisions) == 10


def test_search_fails_on_a_short_list():
    from benches import master

    with pytest.raises(ValueError):
        master.search([True] * 15)


def test_done_rise_is_interpolated_after_the_release():
    from benches import tuning

    time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    volts = [0.0, 1.2, 0.0, 0.0, 0.4, 1.2]
    # the glitch before the release does not count, the rise through 0.6 V lands at 4.25 us
    assert tuning.first_rise(time, volts, 0.6, 1.5e-6) == pytest.approx(4.25e-6, rel=1e-9)
    assert tuning.first_rise(time, volts, 0.6, 0.0) == pytest.approx(0.5e-6, rel=1e-9)


def test_done_that_never_rises_gives_none():
    from benches import tuning

    assert tuning.first_rise([0.0, 1e-6, 2e-6], [0.0, 0.1, 0.0], 0.6, 0.0) is None
    # a fall is not a rise
    assert tuning.first_rise([0.0, 1e-6, 2e-6], [1.2, 1.2, 0.0], 0.6, 0.0) is None


def test_done_series_garbled_fails():
    from benches import tuning

    with pytest.raises(ValueError):
        tuning.first_rise([0.0, 1e-6], [0.0, 1.2, 0.0], 0.6, 0.0)
    with pytest.raises(ValueError):
        tuning.first_rise([2e-6, 1e-6], [0.0, 1.2], 0.6, 0.0)


def test_final_levels_read_the_last_point():
    from benches import tuning

    time = np.array([0.0, 5e-6, 10.2e-6])
    volts = np.array([[0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 1.2, 0.0, 0.0, 0.0], [1.2, 0.0, 1.2, 1.2, 0.0]])
    levels = tuning.final_levels(time, volts, 10.2e-6)
    levels["supply"] = 1.2
    assert tuning.read_code(levels) == (6, 1)


def test_final_levels_of_a_stopped_transient_fail():
    from benches import tuning

    volts = np.zeros((2, 5))
    with pytest.raises(ValueError):
        tuning.final_levels(np.array([0.0, 6.55e-6]), volts, 10.2e-6)
    with pytest.raises(ValueError):
        tuning.final_levels(np.array([0.0, 10.2e-6]), np.zeros((2, 4)), 10.2e-6)


def test_crossings_count_each_pin_after_the_start():
    from benches import tuning

    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([[0.0, 1.2], [1.2, 1.2], [1.2, 0.0], [0.0, 0.0], [1.2, 0.0], [1.2, 1.2]])
    # the first pin toggles at 1, 3 and 4, the second at 2 and 5
    assert tuning.crossings(time, volts, 0.6, 0.0) == [3, 2]
    assert tuning.crossings(time, volts, 0.6, 2.5) == [1, 1]
    assert tuning.crossings(time, volts[:, ::-1], 0.6, 2.5) == [1, 1]
    assert tuning.crossings(time, volts, 0.6, 4.5) == [0, 0]


def test_crossings_of_a_garbled_series_fail():
    from benches import tuning

    with pytest.raises(ValueError):
        tuning.crossings([0.0, 1.0], np.zeros((3, 2)), 0.6, 0.0)
    with pytest.raises(ValueError):
        tuning.crossings([1.0, 0.0], np.zeros((2, 2)), 0.6, 0.0)
    with pytest.raises(ValueError, match="before"):
        tuning.crossings([0.0, 1.0], np.zeros((2, 2)), 0.6, 2.0)


def test_clock_stops_low_and_restarts():
    from benches import tuning

    text = tuning.clock([(1e-6, 1.1e-6), (2e-6, 2.05e-6)], 3e-6).split()
    points = [(float(time), level) for time, level in zip(text[::2], text[1::2])]
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    assert rises == pytest.approx([1e-6 + k * 25e-9 + 200e-12 for k in range(4)]
                                  + [2e-6 + k * 25e-9 + 200e-12 for k in range(2)])
    assert points[-1][1] == "0"


def test_drive_follows_the_process():
    from benches import tuning

    assert tuning.drive("tt") == ""
    assert "rout=3.85k" in tuning.drive("ss") and "rout=1.59k" in tuning.drive("ff")
    with pytest.raises(ValueError, match="sf"):
        tuning.drive("sf")


def test_tone_amplitude_of_a_known_sine():
    from benches import tune_tone
    time = np.linspace(0, 4e-6, 4001)
    current = 15e-6 * np.sin(2 * np.pi * 1e6 * time + 0.3) + 2e-6
    current[time >= 2e-6] *= 0.5
    found = tune_tone.tone_amplitudes(time, current, 0.0, 4e-6)
    assert [begin for begin, _ in found] == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    assert [amplitude for _, amplitude in found] == pytest.approx([15e-6, 15e-6, 7.5e-6, 7.5e-6], rel=1e-3)


def test_tone_amplitude_needs_covered_periods():
    from benches import tune_tone
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError, match="cover"):
        tune_tone.tone_amplitudes(time, np.zeros_like(time), 0.0, 3e-6)
    with pytest.raises(ValueError, match="equal-length"):
        tune_tone.tone_amplitudes(time, np.zeros(10), 0.0, 1e-6)


def test_largest_tone_change_keeps_its_sign_in_both_orders():
    from benches import tune_tone
    rising = [(0.0, 10.0), (1.0, 10.0), (2.0, 10.2), (3.0, 9.7)]
    falling = [(0.0, 10.0), (1.0, 10.0), (2.0, 9.7), (3.0, 10.2)]
    assert tune_tone.largest_change_pct(rising, 2.0) == (pytest.approx(-3.0), pytest.approx(10.0))
    assert tune_tone.largest_change_pct(falling, 2.0) == (pytest.approx(-3.0), pytest.approx(10.0))
    assert tune_tone.largest_change_pct([(0.0, 10.0), (2.0, 10.4), (3.0, 9.9)], 2.0)[0] == pytest.approx(4.0)
    with pytest.raises(ValueError):
        tune_tone.largest_change_pct(rising, 5.0)


def test_common_mode_drift_of_each_node():
    from benches import tune_tone
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    levels = {"a": (np.array([0.5, 0.5, 0.51, 0.48, 0.5]), np.array([0.5, 0.5, 0.51, 0.48, 0.5])),
              "b": (np.array([0.6, 0.6, 0.6, 0.6, 0.61]), np.array([0.6, 0.6, 0.6, 0.6, 0.61]))}
    drift = tune_tone.common_mode_drift(time, levels, 0.0, 2.0)
    assert drift["a"] == (pytest.approx(-0.020), 3.0)
    assert drift["b"] == (pytest.approx(0.010), 4.0)
    with pytest.raises(ValueError):
        tune_tone.common_mode_drift(time, levels, 0.0, 10.0)


def test_tone_record_without_figures_says_so_and_fails(tmp_path):
    from benches import tune_tone
    folder = tmp_path / "spec" / "tune_tone" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("RuntimeError: ngspice exited with 1 on run.sp\n")
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.4e-06\n")
    output = tmp_path / "tone.md"
    with pytest.raises(SystemExit):
        tune_tone.record(tmp_path, "make tune-tone", "2026-12-23", "abc1234", output)
    assert "Timestep too small; time = 2.4e-06" in output.read_text()
    with pytest.raises(SystemExit):
        tune_tone.record(tmp_path / "none", "make tune-tone", "2026-12-23", "abc1234", output)


def test_tone_record_gives_each_departure_with_its_time(tmp_path):
    from benches import tune_tone
    folder = tmp_path / "spec" / "tune_tone" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "done_first_us = 8.5762\ndone_request_us = 2.5512\ndone_first_at_us = 9.6762\ndone_request_at_us = 12.8012\n"
        "tone_ua = 14.731\ntone_change_pct = -0.018141\ntone_ua_4us = 14.73\ntone_ua_10us = 14.729\n"
        "cm_drift_mv_node1 = -25.659\ncm_drift_mv_output = 3.5\ncm_drift_at_us_node1 = 10.02\ncm_drift_at_us_output = 13.4\n")
    output = tmp_path / "tone.md"
    tune_tone.record(tmp_path, "make tune-tone", "2026-12-23", "abc1234", output)
    text = output.read_text()
    assert "| node1 | -25.7 mV | 10 us |" in text
    assert "| output | +3.5 mV | 13.4 us |" in text
    assert "done rose at 9.676 and 12.8 us" in text
    assert "-0.0181 %" in text
    assert text.index("| 4 us |") < text.index("| 10 us |")


def test_common_mode_drift_gives_the_largest_departure_and_its_time():
    from benches import tune_tone
    time = np.linspace(9.0e-6, 12.0e-6, 301)
    dip = np.where((time > 10.3e-6) & (time < 10.5e-6), -0.018, 0.0)
    rise = np.where((time > 11.0e-6) & (time < 11.2e-6), 0.005, 0.0)
    levels = {"node 1": (0.52 + dip + rise, 0.52 + dip + rise), "node 2": (0.50 - dip, 0.50 + dip)}
    drift = tune_tone.common_mode_drift(time, levels, 9.9e-6, 10.25e-6)
    value, moment = drift["node 1"]
    assert value == pytest.approx(-0.018, abs=1e-9)
    assert 10.3e-6 < moment < 10.5e-6
    assert drift["node 2"][0] == pytest.approx(0.0, abs=1e-12)
    flipped = {"node 1": (0.52 - dip - rise, 0.52 - dip - rise)}
    assert tune_tone.common_mode_drift(time, flipped, 9.9e-6, 10.25e-6)["node 1"][0] == pytest.approx(0.018, abs=1e-9)


def test_common_mode_drift_needs_both_windows():
    from benches import tune_tone
    time = np.linspace(9.0e-6, 10.0e-6, 11)
    with pytest.raises(ValueError, match="before and after"):
        tune_tone.common_mode_drift(time, {"node 1": (time, time)}, 9.9e-6, 10.25e-6)
