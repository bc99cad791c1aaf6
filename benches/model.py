"""Verilog-A model filter from block simulations at this corner, against the transistor filter in wide band."""
import argparse
import math
import os
import sys
from pathlib import Path


from benches import trim
from benches.operating import guesses_from, model_circuit
from secleap.cutoff import cutoff
from secleap.model import (
    compile_unit, conductance_capacitance, excess_time, filter_netlist, fit_transconductance,
    node_alters, node_parameters, shunt_capacitance, wire_load,
)
from secleap.spice import read_vectors, run

BANDS = {"wide": 0, "narrow": 1}
TARGETS = trim.TARGETS
CODES = 16
NOMINAL = 6
SPAN = 0.15
STEP = 0.005
FIT_FREQ = 1e6
PHASE_FREQ = 10e6
SWEEP = "ac dec 100 10k 40meg"

BLOCKS = """\
* model: block simulations
.include {header}
.include {netlist}

* supply and reference
vsup vdd 0 {{vdd}}
iref vdd iref 10u
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* band and trim pins, set per code by alter
eband band 0 vdd 0 0
etrim0 trim0 0 vdd 0 0
etrim1 trim1 0 vdd 0 0
etrim2 trim2 0 vdd 0 0
etrim3 trim3 0 vdd 0 0

* unit transfer into a floating short, inputs about vcm
vid ip vcm 0 ac 0.5
eid in vcm ip vcm -1
xtransfer ip in top ton tcmc vcm vbp vbpc vbn vbnc vdd 0 ota
vtp top tm 0
vtn ton tm 0

* unit output admittance, inputs held at vcm
xoutput vcm vcm oop oon ocmc vcm vbp vbpc vbn vbnc vdd 0 ota
vop oop om 0 ac 0.5
von oon om 0 ac -0.5

* banks of nodes 2 to 4 about vcm
{banks}

* integrator 1 as drawn, inputs held at vcm, node driven across a floating common mode
xi1 vcm vcm vcm vcm p1 n1 vcm vbp vbpc vbn vbnc band trim0 trim1 trim2 trim3 vdd 0 integrator1
vp1 p1 m1 0 ac 0.5
vn1 n1 m1 0 ac -0.5

{guesses}

.control
{control}
.endc
.end
"""

MEASUREMENTS = """\
op
let cm = v(vcm)
echo "vcm = $&cm" > vcm.txt

* vid sets half of the differential input
dc vid -{half_span} {half_span} {half_step}
let io = (i(vtp) - i(vtn)) / 2
wrdata transfer.dat io

ac lin 1 {fit_freq} {fit_freq}
let y11 = -i(vid) / 0.5
let y22 = -i(vop) / 0.5
wrdata unit.dat y11 y22

ac lin 1 {phase_freq} {phase_freq}
let y21 = (i(vtp) - i(vtn)) / 2
wrdata transadmittance.dat y21

{codes}
"""

BANK = """\
xb{node} p{node} n{node} band trim0 trim1 trim2 trim3 vdd 0 capbank c0={c0} cpar={cpar}
vp{node} p{node} vcm 0 ac 0.5
vn{node} n{node} vcm 0 ac -0.5"""

SETTING = """\
alter eband gain = {band}
alter etrim0 gain = {bits[0]}
alter etrim1 gain = {bits[1]}
alter etrim2 gain = {bits[2]}
alter etrim3 gain = {bits[3]}"""

CODE = SETTING + """
ac lin 1 {fit_freq} {fit_freq}
let y1 = -i(vp1) / 0.5
let y2 = -i(vp2) / 0.5
let y3 = -i(vp3) / 0.5
let y4 = -i(vp4) / 0.5
wrdata nodes_{band}_{code}.dat y1 y2 y3 y4
"""

SEARCH = SETTING + """
{sweep}
let iout = (i(vlp) - i(vln)) / 2
wrdata {prefix}_{band}_{code}.dat iout
"""


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def block_simulations(folder, header, netlist, root, bands):
    """Unit parameters and every node's capacitance per side at each code, from one deck."""
    text = (root / "cells/secleap.spice").read_text()
    banks = "\n".join(BANK.format(node=node, c0=c0, cpar=cpar) for node, (c0, cpar) in node_parameters(text).items())
    codes = "\n".join(CODE.format(band=BANDS[band], code=code, bits=bits(code), fit_freq=FIT_FREQ)
                      for band in bands for code in range(CODES))
    measurements = MEASUREMENTS.format(half_span=SPAN / 2, half_step=STEP / 2, fit_freq=FIT_FREQ, phase_freq=PHASE_FREQ, codes=codes)

    # Each ac solves its own operating point, which takes seconds from zero with the extracted integrator 1,
    # so a first run finds it and the measurements start from it.
    (folder / "blocks_op.txt").unlink(missing_ok=True)
    run(BLOCKS.format(header=header, netlist=netlist, banks=banks, guesses="", control="op\nprint all > blocks_op.txt"),
        folder, "blocks_op")
    guesses = guesses_from(folder / "blocks_op.txt", folder / "blocks_nodesets.spice")
    run(BLOCKS.format(header=header, netlist=netlist, banks=banks, guesses=f".include {guesses}",
                      control=measurements), folder, "blocks", fallback=False)

    half, current = read_vectors(folder / "transfer.dat", 1)
    g, g3 = fit_transconductance(2 * half, current[:, 0], SPAN)
    y11, y22 = single_point(folder / "unit.dat", 2, FIT_FREQ)
    y21, = single_point(folder / "transadmittance.dat", 1, PHASE_FREQ)
    cin = shunt_capacitance(y11, FIT_FREQ)
    gout, cout = conductance_capacitance(y22, FIT_FREQ)
    vcm = read_value(folder / "vcm.txt", "vcm")
    unit = {"g": g, "g3": g3, "tau": excess_time(y21, PHASE_FREQ), "gout": gout, "cin": cin, "cout": cout,
            "vcm": vcm}

    # nodes 2 to 4 take their bank and the integrator's wire load, node 1 all that integrator 1 measures
    cells = (root / "cells/integrator.spice").read_text()
    wires = {2: wire_load(cells, "integrator"), 3: wire_load(cells, "integrator"),
             4: wire_load(cells, "integrator_single")}
    nodes = {}
    for band in bands:
        for code in range(CODES):
            values = single_point(folder / f"nodes_{BANDS[band]}_{code}.dat", 4, FIT_FREQ)
            node1_g, node1_c = conductance_capacitance(values[0], FIT_FREQ)
            capacitance = {1: node1_c}
            for node in (2, 3, 4):
                capacitance[node] = conductance_capacitance(values[node - 1], FIT_FREQ)[1] + wires[node]
            nodes[band, code] = (capacitance, node1_g)
    return unit, nodes


def single_point(path, vectors, freq):
    """The complex values of a one-point ac wrdata file, checked against its frequency."""
    scale, values = read_vectors(path, vectors, complex_values=True)
    if scale.shape != (1,) or not math.isclose(scale[0], freq, rel_tol=1e-6):
        raise ValueError(f"{path} holds frequencies {scale}, expected only {freq:.4g} Hz")
    return list(values[0])


def read_value(path, name):
    fields = Path(path).read_text().split()
    if len(fields) != 3 or fields[:2] != [name, "="]:
        raise ValueError(f"{path} does not hold '{name} = number'")
    return float(fields[2])


def model_filter(folder, header, root, osdi, unit, nodes, bands):
    """Cutoff of the model filter at every code of each band."""
    (folder / "secleap_model.spice").write_text(filter_netlist(unit))
    control = []
    for band in bands:
        for code in range(CODES):
            capacitance, node1_g = nodes[band, code]
            control += node_alters(capacitance, node1_g)
            control.append(SEARCH.format(band=BANDS[band], code=code, bits=bits(code), sweep=SWEEP,
                                         prefix="model"))
    run(model_circuit("model: filter at every code", "\n".join(control), header,
                      folder / "secleap_model.spice"), folder, "model_filter", osdi=[osdi])
    return {band: [response_cutoff(folder / f"model_{BANDS[band]}_{code}.dat") for code in range(CODES)]
            for band in bands}


def transistor_filter(folder, header, netlist, root):
    """Cutoff of the transistor filter at every wide-band code."""
    guesses = trim.starting_point(folder, header, netlist, root)["wide"]

    control = "\n".join(SEARCH.format(band=0, code=code, bits=bits(code), sweep=SWEEP, prefix="transistor")
                        for code in range(CODES))
    run(trim.deck("ac at every wide code", control, header, netlist, root, guesses), folder, "transistor",
        fallback=False)
    return [response_cutoff(folder / f"transistor_0_{code}.dat") for code in range(CODES)]


def response_cutoff(path):
    freq, gain = read_vectors(path, 1, complex_values=True)
    return cutoff(freq, gain[:, 0])


def agreement_pct(model, transistor, codes):
    """Largest cutoff error of the model against the transistors over the given codes, in percent."""
    return max(abs(model[code] / transistor[code] - 1) * 100 for code in codes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true", help="leave out the transistor filter")
    parser.add_argument("--bands", default="wide", help="comma-separated bands of the model filter")
    arguments = parser.parse_args()
    bands = arguments.bands.split(",")
    if "wide" not in bands or not set(bands) <= set(BANDS):
        sys.exit(f"bands must include wide and be among {', '.join(BANDS)}")

    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    osdi = compile_unit(root / "model/ota.va", folder / "ota.osdi")
    unit, nodes = block_simulations(folder, header, netlist, root, bands)
    model = model_filter(folder, header, root, osdi, unit, nodes, bands)
    model_best = trim.best_code(model["wide"], TARGETS["wide"])

    figures = {
        "g_us": unit["g"] * 1e6,
        "g3_ua_per_v3": unit["g3"] * 1e6,
        "phase_10mhz_deg": math.degrees(math.atan(2 * math.pi * PHASE_FREQ * unit["tau"])),
        "gout_us": unit["gout"] * 1e6,
        "cin_ff": unit["cin"] * 1e15,
        "cout_ff": unit["cout"] * 1e15,
        "fc_model_mhz": model["wide"][model_best] / 1e6,
        "best_code_model": model_best,
        "fc_model_untrimmed_mhz": model["wide"][NOMINAL] / 1e6,
    }
    for band in bands:
        if band != "wide":
            figures[f"fc_model_{band}_mhz"] = model[band][trim.best_code(model[band], TARGETS[band])] / 1e6
        for code in range(CODES):
            figures[f"fc_model_{band}_{code}_mhz"] = model[band][code] / 1e6

    if not arguments.model_only:
        transistor = transistor_filter(folder, header, netlist, root)
        best = trim.best_code(transistor, TARGETS["wide"])
        figures.update({
            "best_code_transistor": best,
            "fc_transistor_best_mhz": transistor[best] / 1e6,
            "fc_model_at_best_mhz": model["wide"][best] / 1e6,
            "fc_transistor_untrimmed_mhz": transistor[NOMINAL] / 1e6,
            "error_best_pct": agreement_pct(model["wide"], transistor, [best]),
            "error_untrimmed_pct": agreement_pct(model["wide"], transistor, [NOMINAL]),
            "fc_error_pct": agreement_pct(model["wide"], transistor, sorted({best, NOMINAL})),
        })

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
