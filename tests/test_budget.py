import math

import pytest

from benches import budget

STEP = 1.038
RUNS = ("seeds", "ends", "corners", "offsets")


def wide_cutoffs(point):
    return [10.0 * STEP ** (point - code) for code in range(budget.CODES)]


def master_log(vth, point, codes=range(budget.CODES), code=6, wide=10.05, narrow=2.012, scale=1.0):
    lines = [f"vd_mv_{c} = {scale * vth * STEP ** (point - c):.6g}" for c in codes]
    lines += [f"vth_mv = {vth}", "vr_mv = 40", f"code = {code}", f"fc_master_wide_mhz = {wide}",
              f"fc_master_narrow_mhz = {narrow}"]
    return "\n".join(lines) + "\n"


def write(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def tree(root, seed_offset_mv=0.3):
    spec = root / "seeds" / "spec" / "master"
    for corner in budget.SEED_CORNERS:
        write(spec / corner, master_log(90.0, 6.75))
        for sample in range(1, budget.SAMPLES + 1):
            write(spec / f"{corner}_sample_{sample}", master_log(90.0 + 0.1 * sample, 6.75))
    for corner in ("ss_hot", "ff_cold"):
        write(root / "ends" / "spec" / "master" / corner, master_log(90.0, 6.75))
    for corner in budget.CORNERS:
        trim = [f"fc_wide_{code}_mhz = {value:.6g}" for code, value in enumerate(wide_cutoffs(6.25))]
        write(root / "corners" / "spec" / "trim_codes" / corner,
              "\n".join(trim + ["best_code_wide = 6", f"fc_wide_mhz = {wide_cutoffs(6.25)[6]:.6g}"]) + "\n")
        for bench, scale in (("master_alone", 1.0), ("master_slow_edges", 1.002), ("master_late_swap", 0.999)):
            write(root / "corners" / "spec" / bench / corner, master_log(90.0, 6.75, budget.SWEEP_CODES, scale=scale))
    for corner in budget.SEED_CORNERS:
        offsets = root / "offsets" / "spec"
        for sample in range(1, budget.SAMPLES + 1):
            vd = [f"vd_mv_{c} = {90.0 * STEP ** (6.75 - c) + seed_offset_mv:.6g}" for c in budget.SWEEP_CODES]
            vth = 90 * (1 + 0.001 * sample)
            write(offsets / "master_alone" / f"{corner}_sample_{sample}",
                  "\n".join(vd + [f"vth_mv = {vth:.6g}", "vr_mv = 40"]) + "\n")
            write(offsets / "comparator" / f"{corner}_sample_{sample}",
                  f"kvr_mv = 95\nresidue_mv = {0.02 * (-1) ** sample}\n")
    for name in RUNS:
        (root / f"{name}.commit").write_text("0b9f557 2026-12-23\n")
    (root / "corners" / "netlists").mkdir(parents=True)
    (root / "corners" / "netlists" / "integrator1.spice").write_text("* extracted\n")


def test_crossing_is_interpolated_between_codes():
    assert budget.crossing_code([12.0, 11.0, 10.0, 9.0], 10.5) == pytest.approx(1.5)
    assert budget.crossing_code([12.0, 11.0, 10.0, 9.0], 10.0) == pytest.approx(2.0)


def test_crossing_beyond_either_end_is_extrapolated():
    assert budget.crossing_code([9.9, 9.5, 9.1], 10.0) == pytest.approx(-0.25)
    assert budget.crossing_code([10.6, 10.4, 10.2], 10.0) == pytest.approx(3.0)


def test_crossing_needs_a_falling_finite_series():
    with pytest.raises(ValueError):
        budget.crossing_code([9.0, 10.0, 11.0], 10.0)
    with pytest.raises(ValueError):
        budget.crossing_code([12.0, math.nan, 10.0], 10.0)
    with pytest.raises(ValueError):
        budget.crossing_code([12.0], 10.0)


def test_local_step_is_taken_against_the_lower_cutoff():
    assert budget.local_step_pct([12.0, 11.0, 10.0, 9.0], 2.4) == pytest.approx(100 / 9)
    assert budget.local_step_pct([12.0, 11.0, 10.0, 9.0], -0.3) == pytest.approx(100 / 11)
    assert budget.local_step_pct([12.0, 11.0, 10.0, 9.0], 3.2) == pytest.approx(100 / 9)


def test_tracking_sign_follows_the_decision_point():
    assert budget.tracking_pct(6.5, 6.0, 4.0) == pytest.approx(0.0)
    assert budget.tracking_pct(6.6, 6.0, 4.0) == pytest.approx(-0.4)
    assert budget.tracking_pct(6.3, 6.0, 4.0) == pytest.approx(0.8)


def test_gain_and_offset_separate():
    nominal = [120.0, 95.0, 80.0]
    gain, offset = budget.gain_and_offset(nominal, [1.01 * v + 0.5 for v in nominal])
    assert gain == pytest.approx(1.01)
    assert offset == pytest.approx(0.5)


def test_gain_and_offset_need_matching_runs():
    with pytest.raises(ValueError):
        budget.gain_and_offset([120.0, 95.0], [120.0, 95.0, 80.0])
    with pytest.raises(ValueError):
        budget.gain_and_offset([95.0, 95.0], [95.0, 96.0])


def test_worst_is_the_largest_magnitude_in_either_order():
    assert budget.worst([0.5, -1.2]) == -1.2
    assert budget.worst([-1.2, 0.5]) == -1.2
    assert budget.worst([1.3, -1.2]) == 1.3
    with pytest.raises(ValueError):
        budget.worst([])


def test_budget_totals_match_its_table():
    linear, combined = budget.totals(budget.BUDGET)
    assert linear == pytest.approx(4.75)
    assert combined == pytest.approx(3.25 + math.sqrt(0.41))


def test_totals_need_every_term():
    terms = dict(budget.BUDGET)
    del terms["ladder"]
    with pytest.raises(ValueError):
        budget.totals(terms)


def test_garbled_or_missing_runs_give_a_reason(tmp_path):
    assert budget.read_run(tmp_path / "none", ["vth_mv"]) == "not run, signoff left no output"
    write(tmp_path / "garbled", "vth_mv = nan\n")
    assert "nan" in budget.read_run(tmp_path / "garbled", ["vth_mv"])
    write(tmp_path / "short", "vd_mv_0 = 100\nTraceback: stopped\n")
    assert budget.read_run(tmp_path / "short", ["vd_mv_0", "vth_mv"]).startswith("vth_mv not printed")


def test_full_tree_gives_every_term(tmp_path):
    tree(tmp_path)
    text, faults = budget.build(tmp_path, {name: f"run {name}" for name in RUNS})
    assert faults == []
    rows = {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}

    # trim's best code 6 sits a quarter step above 10 MHz
    assert f"| +{(STEP ** 0.25 - 1) * 100:.2f} |" in rows["quantisation, trim testbench's best code"]
    assert "+0.00" in rows["tracking"] or "-0.00" in rows["tracking"]
    assert "-0.20 (tt)" in rows["control edges at 1 ns"]
    assert "+0.10 (tt)" in rows["swap 200 ps late"]

    # 0.3 mV added at every code against 0.9 mV per percent lowers the cutoff by a third of a percent
    assert "-0.33 to -0.33" in rows["master offset after chopping"]
    assert "-0.02 to +0.02" in rows["comparator residue"]
    assert "+0.10 to +1.00" in rows["ladder ratio"]
    assert "0.00 to " in rows["master unit and bank matching, master side"]

    # Vr cancels, so a threshold that moves with Vd leaves the seeds run's pair unmoved
    assert "+0.00 to +0.00" in rows["master offset with the comparator's plates"]
    assert "0.00 to " in rows["ladder ratio and master matching together"]
    assert "extracted integrator 1" in rows["quantisation, trim testbench's best code"]
    assert "measured terms add to" in text


def test_a_failed_corner_is_named_and_fails(tmp_path):
    tree(tmp_path)
    (tmp_path / "corners" / "spec" / "trim_codes" / "ff_cold" / "command.log").write_text("false operating point\n")
    text, faults = budget.build(tmp_path, {name: f"run {name}" for name in RUNS})
    assert any(fault.startswith("ff_cold quantisation") for fault in faults)
    assert "failed: fc_wide_mhz not printed" in text or "failed: best_code_wide not printed" in text
    with pytest.raises(SystemExit):
        budget.main(tmp_path, tmp_path / "tuning.md", *[part for name in RUNS for part in (name, name)])


def test_a_run_without_its_commit_fails(tmp_path):
    tree(tmp_path)
    (tmp_path / "ends.commit").write_text("0b9f557\n")
    text, faults = budget.build(tmp_path, {name: f"run {name}" for name in RUNS})
    assert faults == [f"{tmp_path / 'ends.commit'} does not hold a commit and a date"]
    (tmp_path / "ends.commit").unlink()
    text, faults = budget.build(tmp_path, {name: f"run {name}" for name in RUNS})
    assert "| ends | not recorded | not recorded |" in text and len(faults) == 1


def test_a_garbled_series_fails_its_corner_alone(tmp_path):
    tree(tmp_path)
    log = tmp_path / "corners" / "spec" / "trim_codes" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("fc_wide_3_mhz = ", "fc_wide_3_mhz = 1"))
    text, faults = budget.build(tmp_path, {name: f"run {name}" for name in RUNS})
    assert faults == ["ss_hot tracking: series does not fall with the code at every step"]
    assert "failed: series does not fall" in text
