import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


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


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(SystemExit) as exit_info:
        logic.main()
    assert exit_info.value.code != 0


def test_real_bench_passes(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "benches.logic"], cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
    )
    assert result.returncode == 0, result.stderr
    assert logic.figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
