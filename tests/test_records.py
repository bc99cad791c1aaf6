from benches import records

WIDE = [12.2, 11.8, 11.4, 11.0, 10.7, 10.4, 10.05, 9.8, 9.5, 9.3, 9.0, 8.8, 8.6, 8.4, 8.2, 8.0]
NARROW = [value / 5 for value in WIDE]


def command_log(folder, corner, wide=WIDE, narrow=NARROW):
    path = folder / "spec" / "trim_sweep" / corner / "command.log"
    path.parent.mkdir(parents=True)
    lines = [f"fc_model_wide_{code}_mhz = {value}" for code, value in enumerate(wide)]
    lines += [f"fc_model_narrow_{code}_mhz = {value}" for code, value in enumerate(narrow)]
    path.write_text("\n".join(lines) + "\n")


def test_failed_corner_keeps_the_reason_that_signoff_gave(tmp_path):
    for corner in ("tt", "ss_hot", "ff_cold", "ff_hot"):
        command_log(tmp_path, corner)
    log = ("trim_sweep tt: fc_model_wide_0_mhz=12.2, fc_model_wide_1_mhz=11.8 and 30 more\n"
           "trim_sweep ss_cold: the command of bench trim_sweep exited with 1: false operating point\n")
    runs = records.corner_runs(tmp_path, "trim_sweep", log, records.trim_names())
    assert runs["ss_cold"].startswith("the command of bench trim_sweep exited with 1")
    assert runs["tt"]["fc_model_narrow_15_mhz"] == NARROW[15]

    table = records.trim_table(runs)
    assert "| wide | tt | " in table and "**10.05**" in table and "**2.010**" in table
    failed = [line for line in table.splitlines() if "ss_cold" in line]
    assert len(failed) == 2 and all("failed: the command" in line for line in failed)
    assert all(line.count("|") == records.CODES + 4 for line in table.splitlines())
    assert records.trim_summary(runs).startswith("1 of the five corners failed (ss_cold)")


def test_corner_without_a_code_within_the_limits_is_named(tmp_path):
    for corner in records.CORNERS:
        command_log(tmp_path, corner)
    runs = records.corner_runs(tmp_path, "trim_sweep", "", records.trim_names())
    assert "No code" not in records.trim_summary(runs)
    runs["ff_cold"] |= {f"fc_model_wide_{code}_mhz": 10.6 + code for code in range(records.CODES)}
    assert records.trim_summary(runs).endswith("at ff_cold in the wide band (code 0, 10.600 MHz).")


def test_a_missing_run_folder_counts_as_failed(tmp_path):
    runs = records.corner_runs(tmp_path, "im3", "", ["im3_wide_dbc"])
    assert all(runs[corner] == "not run, signoff left no output" for corner in records.CORNERS)


def test_sections_are_kept_by_heading():
    text = "# Title\n\nintro\n\n## Model at the locked corners\n\nmodel text\n\n## Transistor point\n\npoint\n"
    found = records.sections(text)
    assert found["Model at the locked corners"] == "## Model at the locked corners\n\nmodel text\n"
    assert found["Transistor point"] == "## Transistor point\n\npoint\n"
