"""Parameters of the Verilog-A unit from block simulations, and the model filter that uses them."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

SPAN = 0.15
MIN_POINTS = 11
NEAR_POINTS = 7
SPAN_TOLERANCE = 0.01
UNIT_PARAMETERS = ("g", "g3", "tau", "gout", "cin", "cout", "vcm")


def fit_transconductance(vd, current, span=SPAN):
    """G and the cubic coefficient of a differential sweep to +-span.

    G is the slope at zero, from a cubic through the few points nearest zero, so that the
    small-signal cutoff is right. The cubic term then takes the rest of the sweep's curvature:
    with G held, offset, square and cubic terms are fitted to the whole sweep, and the offset and
    square terms are dropped because the model unit is odd.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape:
        raise ValueError(f"sweep and current must be 1-D of equal length, got {vd.shape} and {current.shape}")
    if vd.size < MIN_POINTS:
        raise ValueError(f"sweep holds {vd.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ValueError("sweep contains NaN or inf")
    if np.any(np.diff(vd) <= 0):
        raise ValueError("sweep voltages must increase strictly")
    reach = span * (1 - SPAN_TOLERANCE)
    if vd[0] > -reach or vd[-1] < reach:
        raise ValueError(f"sweep runs from {vd[0]:.4g} to {vd[-1]:.4g} V, short of +-{span:.4g} V")

    near = np.argsort(np.abs(vd))[:NEAR_POINTS]
    g = float(np.polynomial.polynomial.polyfit(vd[near], current[near], 3)[1])
    if g <= 0:
        raise ValueError(f"slope at zero is {g:.4g} S, the sweep's current runs the wrong way")

    basis = np.column_stack([np.ones_like(vd), vd ** 2, vd ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, current - g * vd, rcond=None)
    return g, float(coefficients[2])


def excess_time(transadmittance, freq):
    """Time constant of a first-order lead (positive) or lag (negative) with the transadmittance's phase at freq."""
    transadmittance = complex(transadmittance)
    if not (math.isfinite(transadmittance.real) and math.isfinite(transadmittance.imag)):
        raise ValueError(f"transadmittance {transadmittance} is not finite")
    if transadmittance.real <= 0:
        raise ValueError(f"transadmittance {transadmittance:.4g} has no positive real part")
    return math.tan(np.angle(transadmittance)) / (2 * math.pi * freq)


def shunt_capacitance(admittance, freq):
    """Capacitance of a shunt admittance at freq, whatever its small real part."""
    admittance = complex(admittance)
    capacitance = admittance.imag / (2 * math.pi * freq)
    if not (math.isfinite(admittance.real) and math.isfinite(capacitance)) or capacitance <= 0:
        raise ValueError(f"admittance {admittance:.4g} at {freq:.4g} Hz is not capacitive")
    return capacitance


def conductance_capacitance(admittance, freq):
    """Conductance and capacitance of a shunt admittance per side at freq."""
    admittance = complex(admittance)
    conductance, capacitance = admittance.real, admittance.imag / (2 * math.pi * freq)
    if not (math.isfinite(conductance) and math.isfinite(capacitance)):
        raise ValueError(f"admittance {admittance} is not finite")
    if conductance < 0 or capacitance <= 0:
        raise ValueError(f"admittance {admittance:.4g} at {freq:.4g} Hz is not a lossy capacitor")
    return conductance, capacitance


def compile_unit(source, output):
    """Compile the Verilog-A unit with OpenVAF, raising if it fails or writes nothing."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(output)], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
    return output


def wire_load(text, subckt):
    """Estimated wire load on a node of subckt in a netlist, from its cparasitic on port p."""
    body = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"no subckt {subckt}")
    load = re.search(r"^x\w+\s+p\s+vss\s+cparasitic\s+c=(\S+)", body.group(1), re.MULTILINE | re.IGNORECASE)
    if not load:
        raise ValueError(f"subckt {subckt} has no wire load on p")
    return spice_number(load.group(1))


def node_parameters(text):
    """c0 and cpar of the banks of nodes 2 to 4, from the filter's netlist."""
    found = {}
    for node in (2, 3, 4):
        line = re.search(rf"^xi{node}\s.*\bc0=(\S+)\s+cpar=(\S+)", text, re.MULTILINE)
        if not line:
            raise ValueError(f"no bank values for node {node}")
        found[node] = (line.group(1), line.group(2))
    return found


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


def model_card(name, unit, **overrides):
    values = {**unit, **overrides}
    missing = [key for key in UNIT_PARAMETERS if key not in values]
    if missing:
        raise ValueError(f"unit parameters missing: {', '.join(missing)}")
    fields = " ".join(f"{key}={values[key]:.8g}" for key in UNIT_PARAMETERS)
    return f".model {name} ota_model {fields}"


FILTER = """\
{unit_card}
{node1_card}

.subckt secleap_model inp inn outp outn band trim0 trim1 trim2 trim3 iref vdd vss

* reference pin, near the level of the bias diode
rref iref vss 60k

* node 1: U1d and U2b, with integrator 1's own node admittance
nu1d inn inp inp inn ota_node1
nu2b n2n n2p inp inn ota_node1
c1p inp vss 1p
c1n inn vss 1p
r1 inp inn 1meg

* node 2: U1f and U3b
nu1f inp inn n2p n2n ota_unit
nu3b n3n n3p n2p n2n ota_unit
c2p n2p vss 1p
c2n n2n vss 1p

* node 3: U2f and U4b
nu2f n2p n2n n3p n3n ota_unit
nu4b n4n n4p n3p n3n ota_unit
c3p n3p vss 1p
c3n n3n vss 1p

* node 4: U3f
nu3f n3p n3n n4p n4n ota_unit
c4p n4p vss 1p
c4n n4n vss 1p

* output stage U4o
nu4o n4p n4n outp outn ota_unit
.ends secleap_model
"""


def filter_netlist(unit):
    """The model filter as a subckt with the leap-frog's wiring. Its node elements are set per code by alter."""
    unit_card = model_card("ota_unit", unit)
    # integrator 1's units bring their output admittance in the node-1 measurement already
    node1_card = model_card("ota_node1", unit, gout=0.0, cout=0.0)
    return FILTER.format(unit_card=unit_card, node1_card=node1_card)


def node_alters(node_c, node1_g):
    """alter lines that set every node's capacitance per side, and node 1's loss, for one code.
    node_c maps node number to farads per side, node1_g is node 1's conductance per side."""
    lines = []
    for node in (1, 2, 3, 4):
        for side in "pn":
            lines.append(f"alter c.xdut.c{node}{side} = {node_c[node]:.8g}")
    # a resistor across the pair of 2/g gives g per side, and leaves the common mode alone
    lines.append(f"alter r.xdut.r1 = {2 / node1_g:.8g}" if node1_g > 0 else "alter r.xdut.r1 = 1e12")
    return lines
