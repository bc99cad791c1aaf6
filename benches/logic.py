"""Self-checking Icarus bench of the tuning controller and its reset test."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ("rtl/tuner.sv", "benches/tuner_tb.sv")
TOP = "tuner_tb"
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


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on the path")
    return path


def simulate(root, folder):
    """Compile and run the bench in folder and return what it printed, raising when either step fails."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tuner_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), *(str(root / source) for source in SOURCES)],
        capture_output=True, text=True,
    )
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog exited with {compiled.returncode}, see {folder / 'compile.log'}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "logic.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode}, see {folder / 'logic.log'}")
    return ran.stdout


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / DEFAULT_FOLDER).resolve()
    try:
        output = simulate(root, folder)
        counts = figures(output)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"logic bench: {error}")

    for line in output.splitlines():
        if line.startswith(("fail", "unknown after reset")):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
