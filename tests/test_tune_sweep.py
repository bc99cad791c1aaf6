import pytest

from benches import tune_sweep


def make_run(root, name, wide, narrow, code=6):
    folder = root / "spec" / "master" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"code = {code}\nfc_master_wide_mhz = {wide}\nfc_master_narrow_mhz = {narrow}\n")


def test_margin_is_the_distance_to_the_nearer_limit():
    assert tune_sweep.margin_pct(10.323, "wide") == pytest.approx(0.77)
    assert tune_sweep.margin_pct(9.677, "wide") == pytest.approx(0.77)
    assert tune_sweep.margin_pct(2.0744, "narrow") == pytest.approx(0.28)
    assert tune_sweep.margin_pct(10.5, "wide") == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_is_found_in_either_order(tmp_path, order):
    names = ["ss_cold_temp_-40.0_vdd_1.26", "ff_hot_temp_85.0_vdd_1.14"]
    values = [(9.711, 2.03), (10.323, 1.959)]
    for index in order:
        make_run(tmp_path, names[index], *values[index])
    found = tune_sweep.runs(tmp_path)
    key, cutoff = tune_sweep.worst(found, "wide")
    assert key == ("ff_hot", 85.0, 1.14, 0) and cutoff == 10.323
    key, cutoff = tune_sweep.worst(found, "narrow")
    assert key == ("ff_hot", 85.0, 1.14, 0) and cutoff == 1.959


def test_seed_folders_carry_their_sample(tmp_path):
    make_run(tmp_path, "ss_cold_temp_50.0_vdd_1.26_sample_3", 10.0, 2.07)
    assert ("ss_cold", 50.0, 1.26, 3) in tune_sweep.runs(tmp_path)


def test_run_without_figures_is_kept_as_its_reason_and_skipped_by_worst(tmp_path):
    make_run(tmp_path, "ss_cold_temp_5.0_vdd_1.14", 10.1, 2.0)
    (tmp_path / "spec" / "master" / "ff_hot_temp_5.0_vdd_1.14").mkdir()
    found = tune_sweep.runs(tmp_path)
    assert isinstance(found["ff_hot", 5.0, 1.14, 0], str)
    assert tune_sweep.worst(found, "wide")[1] == 10.1


def test_garbled_folder_and_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no runs"):
        tune_sweep.runs(tmp_path)
    (tmp_path / "spec" / "master" / "ss_cold_at_minus_forty").mkdir(parents=True)
    with pytest.raises(ValueError, match="does not parse"):
        tune_sweep.runs(tmp_path)


def test_no_figure_at_all_fails(tmp_path):
    (tmp_path / "spec" / "master" / "ss_cold_temp_5.0_vdd_1.14").mkdir(parents=True)
    with pytest.raises(ValueError, match="no run gave"):
        tune_sweep.worst(tune_sweep.runs(tmp_path), "wide")


def test_document_names_the_worst_points_and_the_seeds(tmp_path):
    make_run(tmp_path, "ss_cold_temp_-40.0_vdd_1.26", 9.711, 2.03)
    make_run(tmp_path, "ff_hot_temp_85.0_vdd_1.14", 10.2, 2.0)
    sweep = tune_sweep.runs(tmp_path)
    seeds = {"wide": {("ss_cold", -40.0, 1.26, 1): {"fc_master_wide_mhz": 9.69, "fc_master_narrow_mhz": 2.0,
                                                   "code": 3}},
             "narrow": {}}
    text = tune_sweep.document(sweep, seeds, ["signoff sim ..."], "abc1234", "2026-12-23")
    assert "| wide | ss, 1.26 V, -40 C | 9.711 MHz | 1.11 % | 9.69 MHz (1 of 10 seeds) | 0.90 % |" in text
    assert "no seed gave a figure" in text
    assert "38 points of the sweep left no run folder" in text
