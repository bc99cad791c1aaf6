"""Self-checking Icarus bench of the tuning controller and its reset test, on the RTL and on the gate netlist."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = "benches/tuner_tb.sv"
RTL = "rtl/tuner.sv"
NETLIST = "build/tuner/tuner.v"
CELL_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TOP = "tuner_tb"
RUNS = ("rtl", "gates")
FIGURES = ("failures", "unknown_outputs")
DEFAULT_FOLDER = "build/logic_work"
LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


def figures(text):
    """Counts printed by the bench, each exactly once as 'name = N' with N a whole number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} does not parse: {line.strip()!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return found


def total(counts):
    """Sum of each figure over the runs."""
    return {name: sum(run[name] for run in counts.values()) for name in FIGURES}


def reports(run, text):
    """The bench's failure and unknown-output lines, each labelled with its run."""
    return [f"{run}: {line}" for line in text.splitlines() if line.startswith(("fail at ", "unknown after reset"))]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on the path")
    return path


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    paths = [Path(kit) / CELL_FOLDER / name for name in CELL_MODELS]
    for path in paths:
        if not path.is_file():
            raise RuntimeError(f"the cell model {path} is missing")
    return paths


def sources(root, run):
    """Files to compile for one run. The bench comes first, because its timescale must cover the netlist."""
    if run == "rtl":
        return [root / BENCH, root / RTL]
    netlist = root / NETLIST
    if not netlist.is_file():
        raise RuntimeError(f"the gate netlist {NETLIST} is missing, 'make logic' writes it")
    return [root / BENCH, netlist, *cell_models()]


def stale(root):
    """True when the gate netlist is older than the RTL or the synthesis script that make logic builds it from."""
    netlist = (root / NETLIST).stat().st_mtime
    return any((root / name).stat().st_mtime > netlist for name in (RTL, "rtl/synth.tcl"))


def simulate(folder, run, files):
    """Compile and run one version of the design in its own folder and return what the bench printed."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tuner_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), *map(str, files)],
        capture_output=True, text=True,
    )
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{run}: iverilog exited with {compiled.returncode}, see {folder / 'compile.log'}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "logic.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"{run}: vvp exited with {ran.returncode}, see {folder / 'logic.log'}")
    return ran.stdout


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / DEFAULT_FOLDER).resolve()
    counts = {}
    lines = []
    try:
        files = {run: sources(root, run) for run in RUNS}
        old_netlist = stale(root)
        for run in RUNS:
            output = simulate(folder / run, run, files[run])
            try:
                counts[run] = figures(output)
            except ValueError as error:
                raise ValueError(f"{run}: {error}") from None
            lines += reports(run, output)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"logic bench: {error}")

    if old_netlist:
        print(f"note: {NETLIST} is older than {RTL} or rtl/synth.tcl, run 'make logic'", file=sys.stderr)
    for line in lines:
        print(line, file=sys.stderr)
    for run in RUNS:
        print(f"{run}: " + ", ".join(f"{name} {counts[run][name]}" for name in FIGURES), file=sys.stderr)
    for name, value in total(counts).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
