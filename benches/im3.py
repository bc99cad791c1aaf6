"""Two-tone in-band IM3 of the model filter at its own best code in each band, or of the transistor filter
against the model at the transistors' best wide-band code."""
import argparse
import os
from dataclasses import dataclass
from pathlib import Path

from benches import model, trim
from benches.operating import LOAD, model_circuit
from secleap.intermod import read_intermod
from secleap.model import compile_unit, filter_netlist, node_alters
from secleap.spice import run

AMPLITUDE = 7.5e-6
TONES_START = 5e-6


@dataclass(frozen=True)
class Plan:
    base: float
    f1: float
    f2: float
    settle: float
    step: float

    @property
    def window(self):
        return 1 / self.base


# f1, f2, 2f1-f2 and 2f2-f1 are whole multiples of the base, so one base cycle is a clean window
PLANS = {
    "wide": Plan(base=200e3, f1=2.0e6, f2=2.2e6, settle=5e-6, step=2e-9),
    "narrow": Plan(base=40e3, f1=0.40e6, f2=0.44e6, settle=25e-6, step=10e-9),
}

TONES = """\
iin1 inn inp dc 0 sin(0 {amplitude:.6g} {f1:.6g} {delay:.6g})
iin2 inn inp dc 0 sin(0 {amplitude:.6g} {f2:.6g} {delay:.6g})"""

TRANSIENT = """\
tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}
let iout = (i(vlp) - i(vln)) / 2
wrdata {name}.dat iout"""

MODEL = """\
{alters}
alter eband gain = {band}
{transient}
"""

TRANSISTOR = """\
* im3: two tones through the transistor filter, wide band, code {code}
.include {header}
.include {netlist}
.include {root}/cells/integrator.spice
.include {root}/cells/secleap.spice

* supply and reference
vsup vdd 0 pwl(0 0 1u {{vdd}})
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* mixer source, tones after start-up
{tones}
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

xdut inp inn outp outn 0 {pins} iref vdd 0 secleap_filter

* next-stage input, current read in each half
{load}

.control
{transient}
.endc
.end
"""


def tones(plan, delay=0.0):
    return TONES.format(amplitude=AMPLITUDE, f1=plan.f1, f2=plan.f2, delay=delay)


def transient(plan, name, delay=0.0):
    stop = delay + plan.settle + plan.window
    return TRANSIENT.format(step=plan.step, stop=stop, start=stop - 1.02 * plan.window, name=name)


def model_tones(folder, header, osdi, unit, nodes, band, code, name):
    """Tones and products of the model filter at one code of a band."""
    plan = PLANS[band]
    capacitance, node1_g = nodes[band, code]
    control = MODEL.format(alters="\n".join(node_alters(capacitance, node1_g)), band=model.BANDS[band],
                           transient=transient(plan, name))
    netlist = folder / "secleap_model.spice"
    netlist.write_text(filter_netlist(unit))
    run(model_circuit(f"im3: two tones through the model filter, {band} band, code {code}", control, header,
                      netlist, code, tones(plan)), folder, name, osdi=[osdi])
    return read_intermod(folder / f"{name}.dat", plan.f1, plan.f2, plan.base)


def transistor_tones(folder, header, netlist, root, code):
    """Tones and products of the transistor filter at one wide-band code, from a supply ramp."""
    plan = PLANS["wide"]
    pins = " ".join("vdd" if bit else "0" for bit in model.bits(code))
    deck = TRANSISTOR.format(load=LOAD, code=code, header=header, netlist=netlist, root=root, pins=pins,
                             tones=tones(plan, TONES_START), transient=transient(plan, "im3_transistor", TONES_START))
    run(deck, folder, "im3_transistor")
    return read_intermod(folder / "im3_transistor.dat", plan.f1, plan.f2, plan.base)


def levels(prefix, result):
    return {
        f"{prefix}_dbc": result.im3_dbc,
        f"{prefix}_tone1_ua": result.tones[0] * 1e6,
        f"{prefix}_tone2_ua": result.tones[1] * 1e6,
        f"{prefix}_lower_dbc": result.products_dbc[0],
        f"{prefix}_upper_dbc": result.products_dbc[1],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistor", action="store_true",
                        help="the transistor filter and the model at the transistors' best wide-band code")
    arguments = parser.parse_args()

    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    osdi = compile_unit(root / "model/ota.va", folder / "ota.osdi")
    figures = {}

    if arguments.transistor:
        unit, nodes = model.block_simulations(folder, header, netlist, root, ["wide"])
        cutoffs = model.transistor_filter(folder, header, netlist, root)
        code = trim.best_code(cutoffs, trim.TARGETS["wide"])
        transistor = transistor_tones(folder, header, netlist, root, code)
        modelled = model_tones(folder, header, osdi, unit, nodes, "wide", code, "im3_model_wide")
        figures["best_code_transistor"] = code
        figures["fc_transistor_mhz"] = cutoffs[code] / 1e6
        figures |= levels("im3_transistor", transistor)
        figures |= levels("im3_model", modelled)
        figures["im3_distance_db"] = transistor.im3_dbc - modelled.im3_dbc
    else:
        bands = list(model.BANDS)
        unit, nodes = model.block_simulations(folder, header, netlist, root, bands)
        cutoffs = model.model_filter(folder, header, root, osdi, unit, nodes, bands)
        for band in bands:
            code = trim.best_code(cutoffs[band], trim.TARGETS[band])
            figures[f"best_code_{band}"] = code
            figures[f"fc_model_{band}_mhz"] = cutoffs[band][code] / 1e6
            figures |= levels(f"im3_{band}", model_tones(folder, header, osdi, unit, nodes, band, code,
                                                         f"im3_{band}"))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
