"""Headroom of every signal-path device at the 15 uA peak swing, from node voltages."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.operating import LOAD, guesses_from
from secleap.spice import read_vectors, run

ROOT = Path.cwd()
FREQUENCIES = (1e6, 8.7e6, 11.4e6, 17.6e6)
START = 0.5e-6

# The slowest poles of the wide band (Q 1.31 at 10 MHz) decay with 42 ns, so half a microsecond
# settles the tone to a few parts per million, and three periods or half a microsecond hold its peaks.
SETTLE = 0.5e-6
WINDOW = 0.5e-6

# unit, instance path, output nets (p, n)
UNITS = (
    ("u1d", "xdut.xcore.xi1.xua", "inp", "inn"),
    ("u2b", "xdut.xcore.xi1.xub", "inp", "inn"),
    ("u1f", "xdut.xcore.xi2.xua", "xdut.xcore.n2p", "xdut.xcore.n2n"),
    ("u3b", "xdut.xcore.xi2.xub", "xdut.xcore.n2p", "xdut.xcore.n2n"),
    ("u2f", "xdut.xcore.xi3.xua", "xdut.xcore.n3p", "xdut.xcore.n3n"),
    ("u4b", "xdut.xcore.xi3.xub", "xdut.xcore.n3p", "xdut.xcore.n3n"),
    ("u3f", "xdut.xcore.xi4.xua", "xdut.xcore.n4p", "xdut.xcore.n4n"),
    ("u4o", "xdut.xcore.xuo", "outp", "outn"),
)

# The drawn integrator 1 is flat once extracted: its inner nets keep their schematic names with
# the instance joined by an underscore (xua/fp becomes xua_fp), and its devices are renumbered.
# Those nets are labelled in the layout, so a missing one means a wrong cell, never a skip.
DRAWN = "integrator1"
DRAWN_PATH = "xdut.xcore.xi1"
INNER_NETS = ("sp", "sn", "fp", "fn", "tp", "tn")

# device, reference device in the schematic unit, drain-source voltage from node voltages
# Each side of the unit: fold f, source s, top t, output o. The pair device on the
# n side (xm1) drives the p-side fold, as in cells/ota.spice. Saturation voltages come
# from a schematic ota beside the filter at the same bias and common mode, for the
# extracted units as well, whose devices carry no names that a probe could reach.
DEVICES = (
    ("tail", "xmtp.nsg13_lv_pmos", lambda v, s: v["vdd"] - v[f"s{s}"]),
    ("pair", "xm1.nsg13_lv_pmos", lambda v, s: v[f"s{s}"] - v[f"f{'n' if s == 'p' else 'p'}"]),
    ("sink", "xmsn.nsg13_lv_nmos", lambda v, s: v[f"f{s}"]),
    ("cmsink", "xmcn.nsg13_lv_nmos", lambda v, s: v[f"f{s}"]),
    ("cascode", "xmkn.nsg13_lv_nmos", lambda v, s: v[f"o{s}"] - v[f"f{s}"]),
    ("top", "xmpn.nsg13_lv_pmos", lambda v, s: v["vdd"] - v[f"t{s}"]),
    ("topcascode", "xmqn.nsg13_lv_pmos", lambda v, s: v[f"t{s}"] - v[f"o{s}"]),
)

DECK = """* headroom at {frequency:g} Hz
.include {header}
.include {netlist}
.include {root}/cells/integrator.spice
.include {root}/cells/secleap.spice

* supply and reference, from the operating point
vsup vdd 0 {{vdd}}
iref vdd iref 10u
rref vdd iref 10meg

* mixer source
iin inn inp sin(0 15u {frequency:g} {start:g})
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* wide band, code 6
xdut inp inn outp outn 0 0 vdd vdd 0 iref vdd 0 secleap_filter

* load
{load}

* schematic unit for saturation voltages, at the filter's common mode
iref2 vdd iref2 10u
rref2 vdd iref2 10meg
xrb iref2 0 vcmr vbpr vbpcr vbnr vbncr vdd 0 bias
xref vcmr vcmr refp refn cmcr vcmr vbpr vbpcr vbnr vbncr vdd 0 ota
xrlr refp refm 0 rppd w=2u l=17.5u
xrrr refn refm 0 rppd w=2u l=17.5u

{guesses}

.control
{control}
.endc
.end
"""

TRANSIENT = """\
save {saves}
tran {step:g} {stop:g} {begin:g} {step:g}
wrdata {name}.dat {vectors}"""


def subcircuit(text, name):
    """Lines of one subcircuit in a netlist, continuation lines joined and case folded."""
    joined = re.sub(r"\n\+", " ", text.lower())
    body, inside = [], False
    for line in joined.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return body
        elif inside and fields and not fields[0].startswith("*"):
            body.append(fields)
    raise RuntimeError(f"the netlist holds no subcircuit {name}")


def is_flat(body):
    """True when the drawn cell is the extraction, with no unit instances left in it."""
    return not any(fields[-1] == f"{DRAWN}_unit" for fields in body if fields[0].startswith("x"))


def drawn_nets(body, instance):
    """Inner nets of one unit in the extracted cell, by key, failing on any that is missing."""
    present = {token for fields in body for token in fields[1:] if "=" not in token}
    names = {net: f"{instance}_{net}" for net in INNER_NETS}
    missing = sorted(name for name in names.values() if name not in present)
    if missing:
        raise RuntimeError(f"extracted {DRAWN} lacks the labelled nets {', '.join(missing)}")
    return {net: f"{DRAWN_PATH}.{name}" for net, name in names.items()}


def drawn_cascode(body, instance, side):
    """Probes for the NMOS cascode fingers of one side of a unit in the extracted cell."""
    # The extraction may name either end of a finger its drain, and the model reports the
    # channel current in the direction it flows, so the fingers simply add.
    output, fold = side, f"{instance}_f{side}"
    probes = []
    for fields in body:
        if len(fields) < 6 or not fields[0].startswith("x") or fields[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = fields[1:4]
        if gate == "vbnc" and {drain, source} == {output, fold}:
            probes.append(f"@n.{DRAWN_PATH}.{fields[0]}.nsg13_lv_nmos[ids]")
    if not probes:
        raise RuntimeError(f"extracted {DRAWN} holds no cascode from {fold} to {output}")
    return probes


def unit_probes(text):
    """Node names and branch-current probes of every unit, for the schematic or the extracted cell."""
    body = subcircuit(text, DRAWN)
    flat = is_flat(body)
    table = {}
    for unit, path, out_p, out_n in UNITS:
        if flat and path.startswith(DRAWN_PATH + "."):
            instance = path.rsplit(".", 1)[1]
            inner = drawn_nets(body, instance)
            branch = {side: drawn_cascode(body, instance, side) for side in "pn"}
        else:
            inner = {net: f"{path}.{net}" for net in INNER_NETS}
            branch = {side: [f"@n.{path}.xmk{side}.nsg13_lv_nmos[ids]"] for side in "pn"}
        table[unit] = ({"vdd": "vdd", **inner, "op": out_p, "on": out_n}, branch)
    return table


def check_levels(column, frequency):
    """Fail on an operating point that ngspice left in a false state: bias lines off or a node far from vcm."""
    supply = column["v(vdd)"]
    for line in ("vbn", "vbp"):
        level = column[f"v(xdut.{line})"]
        if np.min(level) < 0.1 or np.max(level - supply) > 0:
            raise RuntimeError(f"{line} leaves 0.1 V to vdd at {frequency:g} Hz")
    for _, _, out_p, out_n in UNITS:
        common = (column[f"v({out_p})"] + column[f"v({out_n})"]) / 2
        error = np.max(np.abs(common - column["v(xdut.vcm)"]))
        if error > 0.06:
            raise RuntimeError(f"the common mode of {out_p} lies {error:.3f} V from vcm at {frequency:g} Hz")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    probes = unit_probes(Path(netlist).read_text())

    voltages = sorted({net for nets, _ in probes.values() for net in nets.values()})
    currents = sorted({probe for _, branch in probes.values() for side in branch.values() for probe in side})
    vdsat = [f"@n.xref.{device}[vdss]" for _, device, _ in DEVICES]
    levels = ["v(xdut.vcm)", "v(xdut.vbn)", "v(xdut.vbp)"]
    vectors = [f"v({net})" for net in voltages] + currents + vdsat + levels

    # The operating point takes about 30 s from zero, so it is found once and each transient starts from it.
    (folder / "headroom_op.txt").unlink(missing_ok=True)
    run(DECK.format(load=LOAD, frequency=0, start=START, header=header, netlist=netlist, root=ROOT, guesses="",
                    control="op\nprint all > headroom_op.txt"), folder, "headroom_op")
    guesses = guesses_from(folder / "headroom_op.txt", folder / "headroom_nodesets.spice")

    least = {}
    branch = {}
    for number, frequency in enumerate(FREQUENCIES):
        name = f"headroom{number}"
        step = 1 / frequency / 60
        stop = START + SETTLE + max(WINDOW, 3 / frequency)
        control = TRANSIENT.format(saves=" ".join(vectors), step=step, stop=stop, begin=START + SETTLE, name=name,
                                   vectors=" ".join(vectors))
        deck = DECK.format(load=LOAD, frequency=frequency, start=START, header=header, netlist=netlist, root=ROOT,
                           guesses=f".include {guesses}", control=control)
        run(deck, folder, name)
        _, table = read_vectors(folder / f"{name}.dat", len(vectors))
        column = dict(zip(vectors, table.T))
        saturation = {kind: abs(column[f"@n.xref.{device}[vdss]"][-1]) for kind, device, _ in DEVICES}
        check_levels(column, frequency)

        for unit, _, _, _ in UNITS:
            nets, branches = probes[unit]
            node = {key: column[f"v({net})"] for key, net in nets.items()}
            for kind, _, vds in DEVICES:
                for side in "pn":
                    margin = np.min(vds(node, side)) - saturation[kind]
                    key = (unit, kind)
                    least[key] = min(least.get(key, np.inf), margin)
            for side in "pn":
                current = np.min(sum(column[probe] for probe in branches[side]))
                branch[unit] = min(branch.get(unit, np.inf), current)

    worst = min(least, key=least.get)
    for kind, *_ in DEVICES:
        kind_margin = min(value for (_, name), value in least.items() if name == kind)
        print(f"margin_{kind}_mv = {1e3 * kind_margin:.1f}")
    for unit, *_ in UNITS:
        unit_margin = min(value for (name, _), value in least.items() if name == unit)
        print(f"margin_{unit}_mv = {1e3 * unit_margin:.1f}")
        print(f"branch_{unit}_ua = {1e6 * branch[unit]:.2f}")
    print(f"branch_least_ua = {1e6 * min(branch.values()):.2f}")
    print(f"worst device: {worst[0]} {worst[1]}", file=sys.stderr)
    print(f"margin_mv = {1e3 * least[worst]:.1f}")


if __name__ == "__main__":
    main()
