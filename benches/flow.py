"""Routing violations and worst slack of the tuning logic after the kit's stock OpenROAD flow."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
REPORTS = Path("reports/ihp-sg13g2/tuner/base")
LOGS = Path("logs/ihp-sg13g2/tuner/base")

# A corner without a constrained path reports an infinite slack, which must not pass as a large one.
SLACK_BOUND_NS = 1000.0

VIOLATION = re.compile(r"^violation type:")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def route_violations(report_text, log_text=None):
    """Violations in the detailed router's DRC report, checked against the router's last count when a log is given."""
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"DRC report line {number} does not parse: {line.strip()!r}")

    if log_text is not None:
        counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, log_text.splitlines()) if match]
        if not counts:
            raise FlowError("the routing log gives no count of violations")
        if counts[-1] != count:
            raise FlowError(f"the DRC report lists {count} violations, the routing log {counts[-1]}")
    return count


def slacks(text, corner):
    """Worst setup and hold slack in ns of one corner's timing log, each printed exactly once."""
    figures = {}
    for kind in ("setup", "hold"):
        name = f"{kind}_slack_{corner}_ns"
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
        if len(lines) != 1:
            raise FlowError(f"{name} is printed {len(lines)} times, expected once")
        match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", lines[0])
        if not match:
            raise FlowError(f"{name} does not parse: {lines[0].strip()!r}")
        value = float(match.group(1))
        if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
            raise FlowError(f"{name} = {value} means no constrained path")
        figures[name] = value
    return figures


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path.read_text(errors="replace")


def figures(folder):
    """The five figures of a finished run folder, in print order."""
    folder = Path(folder)
    result = {
        "route_violations": route_violations(
            read(folder / REPORTS / "5_route_drc.rpt"), read(folder / LOGS / "5_2_route.log")
        )
    }
    for corner in CORNERS:
        result.update(slacks(read(folder / f"reports/slack_{corner}.log"), corner))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow_work").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "flow.log"

    # the flow shares the machine with other benches
    environment = dict(os.environ, NUM_CORES="2")
    with open(log_path, "w") as log:
        result = subprocess.run(
            [str(ROOT / "flow/run.sh"), str(folder)], stdout=log, stderr=subprocess.STDOUT, env=environment
        )
    if result.returncode != 0:
        print(f"flow: the flow exited with {result.returncode}, see {log_path}", file=sys.stderr)
        return 1

    try:
        values = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if name == "route_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
