"""Supply current of the top cell with pd high, the controller co-simulated and holding its registers,
with the controller's leakage and clocked current from the kit's Liberty files."""
import os
import sys
from pathlib import Path

import numpy as np

from benches import tuning
from secleap import liberty
from secleap.spice import read_vectors, run

RAMP = 1e-6
RELEASE = 1.1e-6
EDGE = 200e-12
# Nodes that only leakage holds settle with a time constant near 10 us after the ramp, so the current
# is read late, within about 2 % of its value at 60 us (tt).
STOP = 40e-6
WINDOW = (38e-6, 40e-6)
CLOCK = 40e6
PERIOD = 1 / CLOCK
CLOCK_START = 1.2e-6
PERIODS = 8
LOGIC_NETLIST = "build/tuner/tuner.v"
LIBERTY = "libs.ref/sg13g2_stdcell/lib"
DEFAULT_CODE = 6

DECK = """\
* power_down: supply current of the top cell with pd high, controller co-simulated
.include {header}
.include {netlist}
.include {root}/cells/integrator.spice
.include {root}/cells/secleap.spice
.include {cosim}

* supply and reference, ramped as at power-up
vsup vdd 0 pwl(0 0 {ramp} {{vdd}})
iref vdd iref pwl(0 0 {ramp} 10u)
rref vdd iref 10meg

* idle source
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* pd high from the ramp on, loop in auto, trim pins low
* A few clock periods after rst_n let the controller leave reset and set its registers as it does
* while pd is high, and the clock is then held low. The banks must then hold the controller's own
* code, which the trim pins cannot give.
vpd pd 0 pwl(0 0 {ramp} {{vdd}})
vclk clk 0 pulse(0 {{vdd}} {clock_start} {edge} {edge} {high} {period} {periods})
vrst rst_n 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
vtune tune 0 0
vauto auto 0 pwl(0 0 {ramp} {{vdd}})

xdut inp inn outp outn 0 0 0 0 0 iref pd clk rst_n tune auto done vdd 0 secleap
cdone done 0 10f

* load
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
save vsup#branch xdut.code0 xdut.code1 xdut.code2 xdut.code3 xdut.rest
tran 200n {stop}
let isup = -vsup#branch
wrdata supply.dat isup v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.rest)
rusage time
.endc
.end
"""


def deck(header, netlist, root, cosim):
    return DECK.format(header=header, netlist=netlist, root=root, cosim=cosim, ramp=RAMP, release=RELEASE,
                       release_end=RELEASE + EDGE, clock_start=CLOCK_START, edge=EDGE, high=PERIOD / 2 - EDGE,
                       period=PERIOD, periods=PERIODS, stop=STOP)


def analog_current(time, current, window=WINDOW, stop=STOP):
    """Mean supply current over the window, by the trapezoidal rule on the transient's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time and current must be equal-length series with time rising")
    if abs(time[-1] - stop) > 1e-12:
        raise ValueError(f"the transient ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points lie from {window[0]:.3g} to {window[1]:.3g} s")
    t, i = time[inside], current[inside]
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def held_code(levels, supply):
    """Code on the banks' pins at the transient's end, raising on a level between the rails."""
    code = 0
    for bit, level in enumerate(levels):
        fraction = level / supply
        if 0.1 < fraction < 0.9:
            raise ValueError(f"code{bit} ends at {level:.3f} V, between the rails")
        code |= int(fraction >= 0.5) << bit
    return code


def library_for(process, pdk_root):
    if process not in liberty.LIBRARIES:
        raise ValueError(f"no standard-cell library is named for process {process!r}")
    return Path(pdk_root) / "ihp-sg13g2" / LIBERTY / liberty.LIBRARIES[process]


def main():
    root, folder, header, netlist, supply = tuning.environment()
    if not (root / LOGIC_NETLIST).is_file():
        sys.exit(f"missing {root / LOGIC_NETLIST}; make logic writes the controller's netlist")

    # controller from the Liberty file of the corner's process
    try:
        library = liberty.read(library_for(os.environ["SIGNOFF_PROCESS"], os.environ["PDK_ROOT"]))
        leakage, clocked, count = liberty.currents(liberty.netlist_cells(root / LOGIC_NETLIST), library, CLOCK)
    except (liberty.LibertyError, ValueError, KeyError) as error:
        sys.exit(f"controller currents: {error}")

    # analog supply from the transient
    try:
        cosim = tuning.controller(root, folder)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(str(error))
    run(deck(header, netlist, root, cosim), folder, "run")
    time, columns = read_vectors(folder / "supply.dat", 6)
    try:
        analog = analog_current(time, columns[:, 0])
        code = held_code(columns[-1, 1:5], supply)
    except ValueError as error:
        sys.exit(str(error))
    if code != DEFAULT_CODE:
        sys.exit(f"the banks hold code {code} at the end, not the controller's default {DEFAULT_CODE}")
    if columns[-1, 5] < 0.9 * supply:
        sys.exit(f"rest ends at {columns[-1, 5]:.3f} V, so the tuner's analog cells are not resting")

    print(f"code = {code}")
    print(f"i_analog_ua = {analog * 1e6:.6g}")
    print(f"liberty_v = {library.voltage:.6g}")
    print(f"clocked_cells = {count}")
    print(f"i_leakage_ua = {leakage * 1e6:.6g}")
    print(f"i_pd_ua = {(analog + leakage) * 1e6:.6g}")
    print(f"i_clock_ua = {clocked * 1e6:.6g}")
    print(f"i_pd_clocked_ua = {(analog + leakage + clocked) * 1e6:.6g}")


if __name__ == "__main__":
    main()
