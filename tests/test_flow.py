import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError, figures, route_violations, slacks

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def run_folder(root, slow="flow_slack_slow.txt", fast="flow_slack_fast.txt"):
    """A finished run folder built from the written cases."""
    reports, logs = root / flow.REPORTS, root / flow.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_drc.txt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.txt", logs / "5_2_route.log")
    shutil.copy(CASES / slow, root / "reports/slack_slow.log")
    shutil.copy(CASES / fast, root / "reports/slack_fast.log")
    return root


def test_known_run_gives_its_figures(tmp_path):
    values = figures(run_folder(tmp_path))
    assert list(values) == [
        "route_violations",
        "setup_slack_slow_ns",
        "hold_slack_slow_ns",
        "setup_slack_fast_ns",
        "hold_slack_fast_ns",
    ]
    assert values["route_violations"] == 2
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.1234)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.27)
    assert values["setup_slack_fast_ns"] == pytest.approx(19.5733)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1146)


def test_clean_report_has_no_violations():
    assert route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_corners_are_not_swapped():
    with pytest.raises(FlowError, match="setup_slack_fast_ns"):
        slacks(case("flow_slack_slow.txt"), "fast")


@pytest.mark.parametrize("missing", ["reports/slack_fast.log", f"{flow.REPORTS}/5_route_drc.rpt", f"{flow.LOGS}/5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    run_folder(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(FlowError, match="does not exist"):
        figures(tmp_path)


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(FlowError, match="does not parse"):
        figures(run_folder(tmp_path, slow="flow_slack_garbled.txt"))


@pytest.mark.parametrize(
    "text",
    [
        "setup_slack_slow_ns = 1.0\nsetup_slack_slow_ns = 2.0\nhold_slack_slow_ns = 0.1\n",
        "hold_slack_slow_ns = 0.1\n",
        "setup_slack_slow_ns = 1e+30\nhold_slack_slow_ns = 0.1\n",
        "setup_slack_slow_ns = nan\nhold_slack_slow_ns = 0.1\n",
    ],
)
def test_doubled_missing_or_unbounded_slack_fails(text):
    with pytest.raises(FlowError):
        slacks(text, "slow")


def test_garbled_drc_line_fails():
    with pytest.raises(FlowError, match="line 2"):
        route_violations("violation type: Short\nShort at 61.44 40.32\n")


def test_report_and_log_must_agree():
    with pytest.raises(FlowError, match="2 violations, the routing log 7"):
        route_violations(case("flow_drc.txt"), "[INFO DRT-0199]   Number of violations = 7.\n")
    with pytest.raises(FlowError, match="no count"):
        route_violations(case("flow_drc.txt"), "")


def fake_root(root, script):
    (root / "flow").mkdir(parents=True)
    runner = root / "flow/run.sh"
    runner.write_text(script)
    runner.chmod(0o755)
    return root


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "ROOT", fake_root(tmp_path / "root", "#!/bin/sh\nexit 3\n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert "exited with 3" in capsys.readouterr().err


def test_flow_without_reports_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "ROOT", fake_root(tmp_path / "root", "#!/bin/sh\nexit 0\n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "does not exist" in captured.err
    assert "=" not in captured.out
