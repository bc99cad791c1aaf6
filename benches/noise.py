"""Output noise of the whole filter at its best wide-band code, its dynamic range and each unit's share."""
import bisect
import math
import os
import sys
from pathlib import Path

import numpy as np

from secleap.cutoff import cutoff
from benches.operating import CODE_PINS, circuit, node_levels, nodesets, rail_faults
from secleap.spice import read_vectors, run

TARGET = 10e6
CODES = 16
PEAK = 15e-6
CM_LIMIT = 0.06
CM_NODES = ("xdut.xcore.n2p", "xdut.xcore.n2n", "xdut.xcore.n3p", "xdut.xcore.n4p", "inp", "outp")
UNITS = {
    "u1d": "xdut.xcore.xi1.xua.",
    "u2b": "xdut.xcore.xi1.xub.",
    "u1f": "xdut.xcore.xi2.xua.",
    "u3b": "xdut.xcore.xi2.xub.",
    "u2f": "xdut.xcore.xi3.xua.",
    "u4b": "xdut.xcore.xi3.xub.",
    "u3f": "xdut.xcore.xi4.xua.",
    "u4o": "xdut.xcore.xuo.",
    # the extracted integrator 1 is flat, so its units' devices land here
    "integrator1": "xdut.xcore.xi1.",
    "load": ("xrlp.", "xrln."),
}

SEARCH = """\
* the counter must live in the const plot, which stays in reach after each analysis makes its own
setplot const
let code_index = 0
while code_index < {codes}
{code_pins}
  ac dec 50 10k 40meg
  let iout = (i(vlp) - i(vln)) / 2
  wrdata search_{{$&code_index}}.dat iout
  let code_index = code_index + 1
end
"""

NOISE = """\
ac lin 1 1meg 1meg
let iout = (i(vlp) - i(vln)) / 2
let vout = v(outp) - v(outn)
wrdata gain.dat iout vout

* The last argument asks for each device's contribution. The sweep, and so the integral, ends on its
* last point below 20 MHz (19.95 MHz).
noise v(outp,outn) iin dec 20 1k 20meg 1
setplot noise2
print all > totals.txt
"""


def deck(title, code, analyses, header, netlist, root, guesses=None):
    names = ["ref", *(f"node{k}" for k in range(len(CM_NODES)))]
    nodes = ["xdut.vcm", *CM_NODES]
    levels = "\n".join(f"let cm_{name} = v({node})" for name, node in zip(names, nodes))
    echoes = " ".join(f"{{$&cm_{name}}}" for name in names)
    control = f"op\nprint all > op.txt\n{levels}\necho \"{echoes}\" > levels.txt\n\n{analyses}"
    return circuit(f"noise: {title}", control, header, netlist, root, guesses, code)








def checked_run(text, folder, name, fallback=True):
    """Run a deck, and exit with a message if its operating point is false."""
    (folder / "levels.txt").unlink(missing_ok=True)
    run(text, folder, name, fallback=fallback)
    faults = common_mode_faults((folder / "levels.txt").read_text())
    if faults:
        sys.exit(f"false operating point in {name}.sp, " + "; ".join(faults))


def common_mode_faults(text):
    """Messages for the node levels that stray from vcm by more than CM_LIMIT."""
    fields = text.split()
    if len(fields) != 1 + len(CM_NODES):
        raise ValueError(f"operating point does not parse: {text.strip()!r}")
    reference, levels = float(fields[0]), [float(field) for field in fields[1:]]
    return [f"v({node}) = {level:.4f} V against vcm = {reference:.4f} V"
            for node, level in zip(CM_NODES, levels) if not abs(level - reference) <= CM_LIMIT]


def best_code(cutoffs, target):
    """Code whose cutoff lies nearest the target, the lower code on a tie."""
    return int(np.argmin(np.abs(np.asarray(cutoffs, dtype=float) - target)))


def read_totals(text):
    """Integrated output noise (V rms) of the whole circuit and of each device, from `print all` in the noise2 plot.

    ngspice names a device's total onoise_total_<device> and each of its sources onoise_total_<device>_<source>,
    and some OSDI source names repeat, so a device is a name that others extend by an underscore.
    """
    entries = {}
    for line in text.splitlines():
        name, equals, value = line.rpartition(" = ")
        name = name.strip()
        if equals and name.startswith("onoise_total"):
            entries.setdefault(name, float(value))
    if "onoise_total" not in entries:
        raise ValueError("no onoise_total in the noise summary")
    total = entries.pop("onoise_total")
    names = sorted(name[len("onoise_total_"):] for name in entries)
    devices = {}
    for name in names:
        after = bisect.bisect_left(names, name + "_")
        if after < len(names) and names[after].startswith(name + "_"):
            devices[name] = entries["onoise_total_" + name]
    if not devices:
        raise ValueError("the noise summary holds no device contributions")

    # the sum of squares must give the total back, or the names were misread
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise ValueError(f"device contributions add to {summed:.6g} V, the total is {total:.6g} V")
    return total, devices


def instance_path(device):
    """Hierarchical path of an ngspice device name, without the leading type letter of a subcircuit device."""
    if len(device) > 2 and device[1] == "." and device[0].isalpha():
        return device[2:]
    return device


def shares_pct(total, devices):
    """Percent of the output noise power from each unit, the load and the rest."""
    power = {name: 0.0 for name in [*UNITS, "other"]}
    for device, value in devices.items():
        path = instance_path(device)
        owner = next((name for name, prefix in UNITS.items() if path.startswith(prefix)), "other")
        power[owner] += value ** 2
    return {name: 100 * value / total ** 2 for name, value in power.items()}


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # Every analysis solves its own operating point, which takes seconds from zero. One run finds it,
    # and the later runs start from it as nodesets, so each of them converges in a few iterations.
    # Source stepping alone can end on a solution far outside the rails, so the default homotopy is kept.
    (folder / "op.txt").unlink(missing_ok=True)
    checked_run(deck("operating point", 0, "", header, netlist, root), folder, "op")
    levels_at_op = node_levels((folder / "op.txt").read_text())
    faults = rail_faults(levels_at_op)
    if faults:
        sys.exit(f"operating point outside the rails at {len(faults)} nodes, " + "; ".join(faults[:4]))
    guesses = folder / "nodesets.spice"
    guesses.write_text(nodesets(levels_at_op) + "\n")

    # best wide-band code
    search = SEARCH.format(codes=CODES, code_pins=CODE_PINS)
    checked_run(deck("wide-band code search", 0, search, header, netlist, root, guesses), folder, "search",
                fallback=False)
    cutoffs = []
    for code in range(CODES):
        freq, gain = read_vectors(folder / f"search_{code}.dat", 1, complex_values=True)
        cutoffs.append(cutoff(freq, gain[:, 0]))
    code = best_code(cutoffs, TARGET)

    # noise at that code
    for stale in ("totals.txt", "gain.dat"):
        (folder / stale).unlink(missing_ok=True)
    checked_run(deck(f"output noise at code {code}", code, NOISE, header, netlist, root, guesses), folder, "noise",
                fallback=False)
    _, gains = read_vectors(folder / "gain.dat", 2, complex_values=True)
    current_gain, transimpedance = abs(gains[0, 0]), abs(gains[0, 1])
    total, devices = read_totals((folder / "totals.txt").read_text())

    # The noise is referred to the load current through H/Z at 1 MHz, which is the load admittance there,
    # so it compares directly with the 15 uA peak input.
    figures = {
        "dr_db": 20 * math.log10(PEAK / math.sqrt(2) * transimpedance / total),
        "noise_out_na": total * current_gain / transimpedance * 1e9,
        "best_code_noise": code,
    }
    for name, value in shares_pct(total, devices).items():
        figures[f"share_{name}_pct"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
