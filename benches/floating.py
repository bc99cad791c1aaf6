"""Nodes of the powered-down top cell that no resistor or conducting channel joins to a rail, from an
operating point of the schematic with pd high."""
import os
import sys
from pathlib import Path

from secleap import paths
from secleap.spice import run

LEVELS = ["cells/integrator.spice", "cells/secleap.spice"]
THRESHOLD = 0.3

# the deck's nets on the top cell's pins, in their order
CONNECTIONS = "inp inn outp outn 0 0 0 0 0 iref pd 0 rst_n 0 auto done vdd 0".split()
DRIVEN = ["0", "vdd", "pd", "rst_n", "auto"]

# The controller's outputs are held at the levels it keeps while pd is high, so the operating point
# needs no co-simulation. Each drives through a cell's output resistance.
HELD = {"code0": 0, "code1": 1, "code2": 1, "code3": 0, "master_code0": 0, "master_code1": 0, "master_code2": 0,
        "master_code3": 0, "reset": 1, "chop": 0, "zero": 1, "strobe": 0, "rest": 1, "done": 0}

DECK = """\
* floating: operating point of the top cell with pd high
.include {header}
.include {netlist}
{includes}
* A shunt of 1 TOhm on every node lets the operating point converge with the nodes that only
* leakage holds, and moves a node with a real path by far less than a millivolt.
.option rshunt=1e12
.include {stub}

vsup vdd 0 {{vdd}}
iref vdd iref 10u
rref vdd iref 10meg
vpd pd 0 {{vdd}}
vrst rst_n 0 {{vdd}}
vauto auto 0 {{vdd}}
xdut {connections} secleap

.control
set filetype=ascii
op
write op.raw all
.endc
.end
"""


STUB = """\
.subckt tuner clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp code0 code1 code2 code3
+ master_code0 master_code1 master_code2 master_code3 reset chop zero strobe rest done vdd vss
{held}
.ends tuner
"""


def stub():
    return STUB.format(held="\n".join(f"r{pin} {pin} {'vdd' if level else 'vss'} 1k" for pin, level in HELD.items()))


def deck(header, netlist, root, stub_path):
    includes = "\n".join(f".include {root}/{level}" for level in LEVELS)
    return DECK.format(header=header, netlist=netlist, includes=includes, stub=stub_path,
                       connections=" ".join(CONNECTIONS))


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    held = folder / "tuner_held.spice"
    held.write_text(stub())
    run(deck(header, netlist, root, held), folder, "op")
    try:
        cells = paths.subcircuits([netlist, *(root / level for level in LEVELS), held])
        devices = paths.flatten(cells, "secleap", CONNECTIONS, "xdut.")
        volts = paths.raw_voltages(folder / "op.raw")
        driven = DRIVEN + [f"xdut.{pin}" for pin in HELD]
        loose = paths.loose_nodes(devices, volts, driven, THRESHOLD)
    except paths.PathError as error:
        sys.exit(str(error))
    (folder / "floating.txt").write_text("".join(f"{node} {volts.get(node, float('nan')):.4f}\n" for node in loose))
    for node in loose:
        print(f"floating: {node} at {volts.get(node, float('nan')):.4f} V")
    print(f"floating_nodes = {len(loose)}")
    print(f"node_pairs_floating = {sum(node in loose for node in power_down_nodes())}")


def power_down_nodes():
    """The node pairs, the master bank and the common-mode reference, which the power-down ties hold."""
    return ["inp", "inn", "outp", "outn", "xdut.mp", "xdut.mn", "xdut.vcm",
            *(f"xdut.xcore.n{node}{side}" for node in (2, 3, 4) for side in "pn")]


if __name__ == "__main__":
    main()
