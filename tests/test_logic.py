import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def project_copy(folder):
    """The controller's RTL, its synthesis script and its bench in a folder of their own, without a build."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "benches").mkdir()
    shutil.copy(ROOT / logic.BENCH, folder / logic.BENCH)
    return folder


def run_bench(folder, **environment):
    return subprocess.run(
        [sys.executable, "-m", "benches.logic"], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder / "work"), **environment},
    )


def test_known_output_parses_to_its_counts():
    text = (CASES / "logic_output.txt").read_text()
    assert logic.figures(text) == {"failures": 2, "unknown_outputs": 3}


def test_counts_are_not_swapped():
    text = "unknown_outputs = 0\nfailures = 7\n"
    assert logic.figures(text) == {"failures": 7, "unknown_outputs": 0}


def test_missing_line_fails():
    with pytest.raises(ValueError, match="unknown_outputs"):
        logic.figures("fail at 10.0 ns: strobe outside a run\nfailures = 1\n")
    with pytest.raises(ValueError, match="failures"):
        logic.figures("unknown_outputs = 0\n")


@pytest.mark.parametrize("value", ["many", "-1", "2.5", "", "3 4"])
def test_garbled_line_fails(value):
    with pytest.raises(ValueError, match="does not parse"):
        logic.figures(f"failures = {value}\nunknown_outputs = 0\n")


def test_line_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        logic.figures("failures = 0\nunknown_outputs = 0\nfailures = 0\n")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    folder = project_copy(tmp_path)
    (folder / "build/tuner").mkdir(parents=True)
    shutil.copy(CASES / "gates_two_cells.v", folder / logic.NETLIST)
    monkeypatch.chdir(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit) as exit_info:
        logic.main()
    assert exit_info.value.code == "logic bench: iverilog is not on the path"
    assert "failures =" not in capsys.readouterr().out


def test_runs_are_summed_figure_by_figure():
    counts = {"rtl": {"failures": 2, "unknown_outputs": 0}, "gates": {"failures": 0, "unknown_outputs": 5}}
    assert logic.total(counts) == {"failures": 2, "unknown_outputs": 5}
    counts = {"rtl": {"failures": 0, "unknown_outputs": 5}, "gates": {"failures": 2, "unknown_outputs": 0}}
    assert logic.total(counts) == {"failures": 2, "unknown_outputs": 5}


def test_failure_lines_name_their_run():
    text = (CASES / "logic_output.txt").read_text()
    assert logic.reports("gates", text) == [
        "gates: unknown after reset: done",
        "gates: unknown after reset: code[0]",
        "gates: unknown after reset: code[3]",
        "gates: fail at 200.0 ns: code moved from 2 to 6 during a run",
        "gates: fail at 2835100.0 ns: done fell while resting",
    ]


def test_missing_gate_netlist_fails(tmp_path):
    result = run_bench(project_copy(tmp_path))
    assert result.returncode != 0
    assert "gate netlist build/tuner/tuner.v is missing" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_cell_model_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "build/tuner").mkdir(parents=True)
    shutil.copy(CASES / "gates_two_cells.v", folder / logic.NETLIST)
    result = run_bench(folder, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "cell model" in result.stderr and "sg13g2_stdcell.v is missing" in result.stderr
    assert "failures =" not in result.stdout


def test_garbled_gate_netlist_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "build/tuner").mkdir(parents=True)
    (folder / logic.NETLIST).write_text("module tuner(clk, reset, rst_n, tune,\n  input clk;\n")
    result = run_bench(folder)
    assert result.returncode != 0
    assert "gates: iverilog exited" in result.stderr
    assert "failures =" not in result.stdout


# The netlist is synthesised here from the present RTL, as make logic does, so the test never reads a stale one.
def test_real_bench_passes_on_the_rtl_and_the_gate_netlist(tmp_path):
    folder = project_copy(tmp_path)
    synthesis = subprocess.run(
        [shutil.which("yosys") or "yosys", "-q", "-c", "rtl/synth.tcl"], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "TMPDIR": "/tmp"},
    )
    assert synthesis.returncode == 0, synthesis.stderr
    result = run_bench(folder)
    assert result.returncode == 0, result.stderr
    assert logic.figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
    assert "rtl: failures 0, unknown_outputs 0" in result.stderr
    assert "gates: failures 0, unknown_outputs 0" in result.stderr
