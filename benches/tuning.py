"""One tuning run of the loop as transistors after a supply ramp and reset, then the filter's cutoff at
the code it chose, in both bands."""
import os
import sys
from pathlib import Path

import numpy as np

from benches import master, trim
from secleap.spice import read_vectors, run

PERIOD = 25e-9
EDGE = 200e-12
RAMP = 1e-6
CLOCK_START = 0.9e-6
RELEASE = 1.1e-6
STOP = 10.2e-6
LOGIC_OHMS = 50
CLOCK_OHMS = 50
STANDARD_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOGIC_NETLIST = "build/tuner/tuner.spice"

DECK = """\
* tuning: one run after a supply ramp and reset
.include {header}
.include {netlist}
.include {cells}
.include {logic}

* The run is judged by the code it ends on, which the master testbench checks at the tighter tolerance,
* so this transient takes a looser one to stay inside CI's time.
.options reltol=1e-3

* supply and reference
vsup vdd 0 pwl(0 0 {ramp} {{vdd}})
iref vdd iref pwl(0 0 {ramp} 10u)
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* reference clock through its source resistance and a kit clock buffer
* A source that drives the 41 flip-flops' clock pins straight had edges that the transient stepped
* across in one step, and flip-flops missed them; the buffer's own edges are resolved.
vclk clk_drive 0 pulse(0 {{vdd}} {clock_start} {edge} {edge} {high} {period})
rclk clk_drive clk_ref {clock_ohms}
xclkbuf clk clk_ref vdd 0 sg13g2_buf_4
cclk clk_ref 0 0.2p                       ; the reference line's wiring; the buffer without it stopped on a clock edge

* pins, through their drivers' resistance
vrst rst_drive 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rst_drive rst_n {logic_ohms}
vauto auto_drive 0 pwl(0 0 {ramp} {{vdd}})
rauto auto_drive auto {logic_ohms}
vtune tune 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

xladder vr_p vr_n vr_c th_p th_n rest vcm vbp vbn vdd 0 tuner_ladder
xmaster vr_p vr_n vr_c mp mn master_code0 master_code1 master_code2 master_code3 reset chop strobe vcm vbp vbpc vbn vbnc vdd 0 tuner_master
xcomparator mp mn th_p th_n zero strobe rest comp vbp vbn vdd 0 tuner_comparator
xlogic clk rst_n tune auto trim0 trim1 trim2 trim3 comp code0 code1 code2 code3 master_code0 master_code1 master_code2 master_code3 reset chop zero strobe rest done vdd 0 tuner

* next-stage load of the code pins, four banks' buffers
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cdone done 0 10f

.control
save code0 code1 code2 code3 done rst_n mp mn comp strobe
tran 5n {stop}
wrdata levels.dat v(done) v(code0) v(code1) v(code2) v(code3)
rusage time
.endc
.end
"""


def deck(header, netlist, cells, logic):
    return DECK.format(header=header, netlist=netlist, cells=cells, logic=logic, ramp=RAMP, clock_start=CLOCK_START,
                       edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD, clock_ohms=CLOCK_OHMS, release=RELEASE,
                       release_end=RELEASE + EDGE, logic_ohms=LOGIC_OHMS, stop=STOP)


def read_code(found):
    """Code and done at the transient's end from their measured levels, raising on a level between the rails."""
    supply = found["supply"]
    levels = {}
    for name in ("code0_v", "code1_v", "code2_v", "code3_v", "done_v"):
        level = found[name] / supply
        if 0.1 < level < 0.9:
            raise ValueError(f"{name} ends at {found[name]:.3f} V, between the rails")
        levels[name] = int(level >= 0.5)
    code = sum(levels[f"code{bit}_v"] << bit for bit in range(4))
    return code, levels["done_v"]


def final_levels(time, volts, stop):
    """done and the code pins at the transient's last point, which must be its stop time."""
    if abs(time[-1] - stop) > 1e-12:
        raise ValueError(f"the transient ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    names = ("done_v", "code0_v", "code1_v", "code2_v", "code3_v")
    if volts.shape[1] != len(names):
        raise ValueError(f"expected {len(names)} vectors, got {volts.shape[1]}")
    return {name: float(volts[-1, k]) for k, name in enumerate(names)}


def first_rise(time, volts, level, after):
    """Time at which volts first rises through level after the time `after`, interpolated, or None."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time and volts must be equal-length series with time rising")
    below = volts < level
    for k in np.flatnonzero(below[:-1] & ~below[1:]):
        if time[k + 1] <= after:
            continue
        t = time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])
        return max(t, after)
    return None


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / STANDARD_CELLS
    logic = root / LOGIC_NETLIST
    for path in (cells, logic):
        if not path.is_file():
            sys.exit(f"missing {path}; make logic writes the controller's netlist")

    run(deck(header, netlist, cells, logic), folder, "run")
    time, volts = read_vectors(folder / "levels.dat", 5)
    found = final_levels(time, volts, STOP)
    found["supply"] = float(os.environ["SIGNOFF_VDD"])
    code, done = read_code(found)
    done_at = first_rise(time, volts[:, 0], found["supply"] / 2, RELEASE)
    if not done or done_at is None:
        sys.exit(f"done never rose, code {code} at {STOP * 1e6:.3g} us")

    print(f"code = {code}")
    print(f"done = {done}")
    print(f"tune_us = {(done_at - RELEASE) * 1e6:.6g}")

    # the master testbench's trials at the same corner, which must reach the same code
    try:
        *_, decisions = master.trials(folder / "master", header, netlist, found["supply"])
    except ValueError as error:
        sys.exit(str(error))
    code_master = master.search(list(decisions))
    print(f"code_master = {code_master}")
    print(f"code_difference = {abs(code - code_master)}")

    # An ac analysis would solve the latches afresh, so the filter runs in a deck of its own with the
    # trim pins on the code read here.
    found = trim.cutoffs_at(code, folder, header, netlist, root)
    print(f"fc_tuned_wide_mhz = {found['wide'] / 1e6:.6g}")
    print(f"fc_tuned_narrow_mhz = {found['narrow'] / 1e6:.6g}")


if __name__ == "__main__":
    main()
