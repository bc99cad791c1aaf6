import csv
import functools
import math
from pathlib import Path

TABLES = Path(__file__).resolve().parent


@functools.lru_cache(maxsize=None)
def load(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.is_file():
        raise ValueError(f"no table {path.name} in {TABLES}")
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return tuple({name: float(value) for name, value in row.items()}
                 for row in csv.DictReader(lines))


def lookup(device, corner, length_um, column, at_column, value):
    """Interpolate column at at_column = value for one length of a table.

    Example: lookup("sg13_lv_pmos", "tt", 0.5, "vgs", "gm_id", 20).
    Where at_column is not monotonic (gm_id on its weak-inversion plateau),
    the crossing nearest the strong-inversion end is returned.
    """
    rows = load(device, corner)
    for name in (column, at_column):
        if name not in rows[0]:
            raise ValueError(f"no column {name}, the columns are {', '.join(rows[0])}")

    rows = [row for row in rows if math.isclose(row["l_um"], length_um, rel_tol=1e-6)]
    if not rows:
        lengths = sorted({row["l_um"] for row in load(device, corner)})
        raise ValueError(f"no rows at l_um = {length_um}, the lengths are {lengths}")

    for upper, lower in zip(reversed(rows), reversed(rows[:-1])):
        low, high = sorted((lower[at_column], upper[at_column]))
        if low <= value <= high:
            if high == low:
                return upper[column]
            fraction = (value - lower[at_column]) / (upper[at_column] - lower[at_column])
            return lower[column] + fraction * (upper[column] - lower[column])

    span = [row[at_column] for row in rows]
    raise ValueError(f"{at_column} = {value} is outside {min(span):.5g} to {max(span):.5g} "
                     f"for {device} {corner} at l_um = {length_um}")
