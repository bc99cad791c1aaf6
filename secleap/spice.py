import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERRORS = re.compile(
    r"^Error|^ERROR|error:|[Tt]imestep too small|simulation\(s\) aborted|Unable to open"
    r"|Could not find include file|no such command|is not a valid|Undefined parameter"
    r"|Too few parameters|Too many parameters|is not available or has zero length"
)
FALLBACK = "Transient op started"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


def run(deck_text, folder, name, osdi=(), fallback=True):
    """Run folder/name.sp in ngspice batch mode and return its log, raising on any failure.
    osdi lists compiled Verilog-A files, loaded before the deck is read. With fallback false, an
    operating point that ngspice found only by its transient fallback is a failure as well, for
    analyses that start from checked nodesets and so are never checked themselves."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)

    # A .spiceinit in the working folder hides the one in SPICE_USERINIT_DIR, which
    # loads the kit's OSDI models, so that one is copied in after the thread setting.
    lines = ["set num_threads=1"]
    user = os.environ.get("SPICE_USERINIT_DIR")
    if user and (Path(user) / ".spiceinit").is_file():
        lines.append((Path(user) / ".spiceinit").read_text())
    lines += [f"osdi '{Path(path).resolve()}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
    log_text = log_path.read_text(errors="replace")

    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {name}.sp, see {log_path}")
    faults = [line.strip() for line in log_text.splitlines() if ERRORS.search(line)]
    if faults:
        raise RuntimeError(f"ngspice reported '{faults[0]}' on {name}.sp, see {log_path}")
    if not fallback and FALLBACK in log_text:
        raise RuntimeError(f"an operating point of {name}.sp converged only by the transient fallback, see {log_path}")
    return log_text


def read_table(path, columns):
    """Numbers from a whitespace-separated file written by wrdata, every line exactly `columns` wide."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number} does not parse: {line.strip()!r}") from error
    if not rows:
        raise ValueError(f"{path} is empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} contains NaN or inf")
    return table


def read_vectors(path, vectors, complex_values=False):
    """Scale and values of a wrdata file, where each vector takes two columns (x, value) or three if complex (x, re, im)."""
    width = 3 if complex_values else 2
    table = read_table(path, width * vectors)
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(table[:, width * k], scale):
            raise ValueError(f"{path}: vector {k + 1} has a different scale from vector 1")
    values = table[:, 1::width]
    if complex_values:
        values = values + 1j * table[:, 2::width]
    return scale, values


def values(log_text):
    """Every `name = number` line of a log as a dict of floats, raising on a NaN or inf value."""
    found = {}
    for name, text in VALUE.findall(log_text):
        try:
            number = float(text)
        except ValueError:
            continue
        if not np.isfinite(number):
            raise ValueError(f"log gives {name} = {text}")
        found[name] = number
    return found
