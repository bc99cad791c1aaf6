import pytest

from benches import crossings

NAMES = {"ff_hot_low": {}, "ss_bcs_cold": {}}
LOG = """\
ota ff_hot_low: g_us=200.8, cm_error_mv=6.6, phase_10mhz_deg=-0.6
ota ss_bcs_cold: ngspice: Error: timestep too small; see run.log
function ff_hot_low: gain_db=-0.265
ota tt: g_us=199.0, cm_error_mv=1.0, phase_10mhz_deg=0.1
row function, met on the schematic: -0.265 dB (at least -0.5, at most 0.5) at ff_hot_low
row cutoff_wide, missed on the schematic: 10.5 MHz (at least 9.6, at most 10.4) at ss_bcs_cold
row cutoff_wide_untrimmed, measured on the schematic: 11.2 MHz (no limit) at ff_hot_low
"""


def test_results_keep_figures_and_failures_of_the_crossings_only():
    runs = crossings.results(LOG, NAMES)
    assert runs["ota", "ff_hot_low"]["g_us"] == "200.8"
    assert runs["ota", "ss_bcs_cold"].startswith("ngspice: Error")
    assert ("ota", "tt") not in runs


def test_missing_and_failed_runs_are_listed_as_failures():
    table = crossings.rows(crossings.results(LOG, NAMES), NAMES)
    bad = crossings.failures(table, [])
    assert any("ota.all at ss_bcs_cold: failed" in line for line in bad)
    assert any("function.all at ss_bcs_cold: not run" in line for line in bad)
    assert not any("ota" in line and "ff_hot_low" in line for line in bad)


def test_only_rows_that_signoff_did_not_find_met_fail():
    lines = crossings.verdicts(LOG)
    assert len(lines) == 3
    assert crossings.failures([], lines) == [lines[1]]


def test_garbled_figures_count_as_a_failed_run():
    runs = crossings.results("function ff_hot_low: gain_db=-0.2, oops\n", NAMES)
    assert isinstance(runs["function", "ff_hot_low"], str)


def test_no_log_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "crossings.toml").write_text('[[corner]]\nname = "ff_hot_low"\nprocess = "ff"\n'
                                                         'res = "bcs"\nvdd = 1.14\ntemp = 85\n')
    with pytest.raises(SystemExit):
        crossings.main(tmp_path / "absent.log", "make crossings", tmp_path / "out.md")
