"""Test environment and operating-point helpers shared by the AC command testbenches."""
import re
from pathlib import Path

RAIL_MARGIN = 0.1
SOURCE = "iin inn inp dc 0 ac 1"

# control lines that set the trim pins to the bits of code_index, for a loop over the codes
CODE_PINS = """\
  let bit0 = code_index - 2*floor(code_index/2)
  let bit1 = floor(code_index/2) - 2*floor(code_index/4)
  let bit2 = floor(code_index/4) - 2*floor(code_index/8)
  let bit3 = floor(code_index/8) - 2*floor(code_index/16)
  alter etrim0 gain = $&bit0
  alter etrim1 gain = $&bit1
  alter etrim2 gain = $&bit2
  alter etrim3 gain = $&bit3"""

# next-stage input of the specification, current read in each half
LOAD = """\
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p"""

CIRCUIT = """\
* {title}
{includes}

* supply and reference
vsup vdd 0 {{vdd}}
iref vdd iref 10u
rref vdd iref 10meg

* differential source
{source}
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* band and trim pins
* Each pin follows vdd through a gain of 0 or 1, so alter sets a code without knowing the corner's supply.
eband band 0 vdd 0 0
etrim0 trim0 0 vdd 0 {bits[0]}
etrim1 trim1 0 vdd 0 {bits[1]}
etrim2 trim2 0 vdd 0 {bits[2]}
etrim3 trim3 0 vdd 0 {bits[3]}

xdut inp inn outp outn band trim0 trim1 trim2 trim3 iref vdd 0 {dut}

* load, current read in each half
{load}

{guesses}

.control
{control}
.endc
.end
"""


def circuit(title, control, header, netlist, root, guesses=None, code=0):
    """The whole filter in its test environment, wide band at a trim code, with a control block."""
    includes = "\n".join(f".include {path}" for path in
                         (header, netlist, f"{root}/cells/integrator.spice", f"{root}/cells/secleap.spice"))
    return _environment(title, control, includes, "secleap_filter", guesses, code)


def model_circuit(title, control, header, model, code=0, source=SOURCE):
    """The model filter (subckt secleap_model in the file model) in the same test environment.
    source holds the lines of the input current between inn and inp."""
    return _environment(title, control, f".include {header}\n.include {model}", "secleap_model", None, code, source)


def _environment(title, control, includes, dut, guesses, code, source=SOURCE):
    bits = [(code >> bit) & 1 for bit in range(4)]
    include = f".include {guesses}" if guesses else ""
    return CIRCUIT.format(load=LOAD, title=title, includes=includes, dut=dut, bits=bits, guesses=include, control=control,
                          source=source)


def node_levels(text):
    """Every node voltage in a `print all` of an operating point, leaving out branch currents."""
    levels = {}
    for line in text.splitlines():
        name, equals, value = line.rpartition(" = ")
        name = name.strip()
        if equals and re.fullmatch(r"[\w.]+", name):
            levels[name] = float(value)
    if "vdd" not in levels:
        raise ValueError("the operating point holds no vdd")
    return levels


def rail_faults(levels):
    """Nodes that lie outside the supply by more than RAIL_MARGIN, which no real solution of this circuit has."""
    supply = levels["vdd"]
    return [f"v({name}) = {value:.4g} V" for name, value in levels.items()
            if not -RAIL_MARGIN <= value <= supply + RAIL_MARGIN]


def nodesets(levels):
    return "\n".join(f".nodeset v({name})={value:.10g}" for name, value in levels.items())


def guesses_from(printout, path):
    """Write the nodesets of an operating point's `print all` to path, raising if any node lies off the rails."""
    levels = node_levels(Path(printout).read_text())
    faults = rail_faults(levels)
    if faults:
        raise RuntimeError(f"false operating point in {printout}, " + "; ".join(faults[:4]))
    Path(path).write_text(nodesets(levels) + "\n")
    return Path(path)
