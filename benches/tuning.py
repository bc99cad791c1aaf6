"""One run of the tuning loop after a supply ramp and reset, with the controller's gate netlist co-simulated,
then the filter's cutoff at the code it chose, in both bands."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

from benches import master, trim
from secleap.spice import read_vectors, run

PERIOD = 25e-9
EDGE = 200e-12
RAMP = 1e-6
CLOCK_START = 0.9e-6
# rst_n rises between clock edges, so the first edge it meets does not depend on the corner's delays
RELEASE = 1.11e-6
STOP = 10.2e-6
LOGIC_OHMS = 50
CLOCK_OHMS = 50
CONTROLLER = "benches/tuner_cosim.spice"
COMPILED = "build/tuner/tuner_cosim.vvp"
LEVELS = ("done_v", "code0_v", "code1_v", "code2_v", "code3_v")

# sg13g2_dfrbpq_1's Q pin, read from the slow (sg13g2_stdcell_slow_1p08V_125C) and fast
# (sg13g2_stdcell_fast_1p32V_m40C) libraries as the subcircuit's typical defaults are read
DRIVES = {
    "tt": "",
    "ss": "rise=26.51p fall=23.34p delay=241.3p rout=3.85k",
    "ff": "rise=11.58p fall=10.05p delay=105.9p rout=1.59k",
}

DECK = """\
* {title}
.include {header}
.include {netlist}
.include {controller}
{options}
* supply and reference
vsup vdd 0 pwl(0 0 {ramp} {{vdd}})
iref vdd iref pwl(0 0 {ramp} 10u)
rref vdd iref 10meg
xbias iref pd vcm vbp vbpc vbn vbnc vdd 0 bias

* reference clock through its source resistance and the line's wiring
vclk clk_drive 0 pwl({clock})
rclk clk_drive clk {clock_ohms}
cclk clk 0 0.2p

* pins, through their drivers' resistance
vrst rst_drive 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rst_drive rst_n {logic_ohms}
vauto auto_drive 0 pwl(0 0 {ramp} {{vdd}})
rauto auto_drive auto {logic_ohms}
vpd pd_drive 0 pwl({pd})
rpd pd_drive pd {logic_ohms}
vtune tune 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

xladder vr_p vr_n vr_c th_p th_n rest vcm vbp vbn vdd 0 tuner_ladder
xmaster vr_p vr_n vr_c mp mn master_code0 master_code1 master_code2 master_code3 reset chop strobe vcm vbp vbpc vbn vbnc vdd 0 tuner_master
xcomparator mp mn th_p th_n zero strobe rest comp vbp vbn vdd 0 tuner_comparator
xlogic clk rst_n tune auto pd trim0 trim1 trim2 trim3 comp code0 code1 code2 code3 master_code0 master_code1 master_code2 master_code3 reset chop zero strobe rest done vdd 0 tuner {drive}

* next-stage load of the code pins, four banks' buffers
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cdone done 0 10f

.control
save code0 code1 code2 code3 done
tran 5n {stop}
wrdata levels.dat v(done) v(code0) v(code1) v(code2) v(code3)
.endc
.end
"""

# The run is judged by the code it ends on, which the master testbench checks at the tighter tolerance,
# so this transient takes a looser one to stay inside CI's time.
OPTIONS = ".options reltol=1e-3\n"


def controller(root, folder):
    """The tuner subcircuit with the compiled netlist's path filled in, written into folder."""
    compiled = Path(root) / COMPILED
    if not compiled.is_file():
        raise FileNotFoundError(f"missing {compiled}; make logic compiles the controller's gate netlist")
    text = (Path(root) / CONTROLLER).read_text()
    if "$ROOT" not in text:
        raise ValueError(f"{CONTROLLER} names no $ROOT path for the compiled netlist")
    path = Path(folder) / "tuner.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("$ROOT", str(Path(root).resolve())))
    return path


def drive(process):
    """Subcircuit parameters of the controller's output bridges for a process corner."""
    try:
        return DRIVES[process]
    except KeyError:
        raise ValueError(f"no liberty drive for process {process!r}") from None


def clock(runs, stop):
    """PWL text of the clock, running from each start to each end of runs and held low elsewhere."""
    points = [(0.0, 0)]
    for start, end in runs:
        count = int((min(end, stop) - start - PERIOD / 2 - EDGE) / PERIOD + 1e-6) + 1
        for period in range(max(count, 0)):
            time = start + period * PERIOD
            points += [(time, 0), (time + EDGE, 1), (time + PERIOD / 2, 1), (time + PERIOD / 2 + EDGE, 0)]
    return " ".join(f"{time:.12g} {'{vdd}' if level else '0'}" for time, level in points)


def level(edges, initial):
    """PWL text of a pin that starts at initial (0 or 1, high following the supply ramp) and toggles at each of edges."""
    points = [(0.0, 0), (RAMP, initial)]
    state = initial
    for time in edges:
        points.append((time, state))
        state = 1 - state
        points.append((time + EDGE, state))
    return " ".join(f"{time:.12g} {'{vdd}' if state else '0'}" for time, state in points)


def deck(title, header, netlist, controller_path, parameters, stop=STOP, clock_runs=None, pd_high=(),
         options=OPTIONS):
    """A tuning run: supply ramp, rst_n released at RELEASE, auto high. pd_high lists the (start, end)
    intervals in which pd is high, a start of 0 meaning from power-up."""
    clock_runs = [(CLOCK_START, stop)] if clock_runs is None else clock_runs
    initial = int(bool(pd_high) and pd_high[0][0] == 0)
    edges = [time for start, end in pd_high for time in (start, end) if time > 0]
    return DECK.format(title=title, header=header, netlist=netlist, controller=controller_path, options=options,
                       ramp=RAMP, clock=clock(clock_runs, stop), clock_ohms=CLOCK_OHMS, release=RELEASE,
                       release_end=RELEASE + EDGE, logic_ohms=LOGIC_OHMS, pd=level(edges, initial),
                       drive=parameters, stop=stop)


def read_code(found):
    """Code and done at the transient's end from their measured levels, raising on a level between the rails."""
    supply = found["supply"]
    levels = {}
    for name in LEVELS:
        fraction = found[name] / supply
        if 0.1 < fraction < 0.9:
            raise ValueError(f"{name} ends at {found[name]:.3f} V, between the rails")
        levels[name] = int(fraction >= 0.5)
    code = sum(levels[f"code{bit}_v"] << bit for bit in range(4))
    return code, levels["done_v"]


def final_levels(time, volts, stop):
    """done and the code pins at the transient's last point, which must be its stop time."""
    if abs(time[-1] - stop) > 1e-12:
        raise ValueError(f"the transient ends at {time[-1]:.6g} s, not at {stop:.6g} s")
    if volts.shape[1] != len(LEVELS):
        raise ValueError(f"expected {len(LEVELS)} vectors, got {volts.shape[1]}")
    return {name: float(volts[-1, k]) for k, name in enumerate(LEVELS)}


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


def crossings(time, volts, level, after):
    """Number of times each column of volts passes through level after the time `after`."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 2 or volts.shape[0] != time.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("volts must hold one column for each pin and one row for each time, with time rising")
    if after >= time[-1]:
        raise ValueError(f"the transient ends at {time[-1]:.6g} s, before {after:.6g} s")
    inside = volts[time >= after] >= level
    return [int(np.count_nonzero(column[1:] != column[:-1])) for column in inside.T]


def transient(root, folder, header, netlist, title, **sequence):
    """Run one co-simulated transient and return its time, its levels (done, code0 to code3) and the
    CPU seconds that ngspice and Icarus took."""
    folder = Path(folder)
    path = controller(root, folder)
    parameters = drive(os.environ["SIGNOFF_PROCESS"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(deck(title, header, netlist, path, parameters, **sequence), folder, "run")
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = spent.ru_utime + spent.ru_stime - used.ru_utime - used.ru_stime
    time, volts = read_vectors(folder / "levels.dat", len(LEVELS))
    return time, volts, seconds


def outcome(time, volts, supply, stop, after):
    """Code, done and the time at which done first rose after `after`, from a finished transient."""
    found = final_levels(time, volts, stop)
    found["supply"] = supply
    code, done = read_code(found)
    done_at = first_rise(time, volts[:, 0], supply / 2, after)
    if not done or done_at is None:
        raise ValueError(f"done never rose after {after * 1e6:.3g} us, code {code} at {stop * 1e6:.3g} us")
    return code, done, done_at


def environment():
    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])
    return root, folder, header, netlist, supply


def main():
    root, folder, header, netlist, supply = environment()
    try:
        time, volts, seconds = transient(root, folder, header, netlist, "tuning: one run after a supply ramp and reset")
        code, done, done_at = outcome(time, volts, supply, STOP, RELEASE)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(str(error))

    print(f"code = {code}")
    print(f"done = {done}")
    print(f"tune_us = {(done_at - RELEASE) * 1e6:.6g}")
    print(f"cosim_seconds = {seconds:.4g}")

    # the master testbench's trials at the same corner, which must reach the same code
    # tuning_master_agreement holds no samples, so a mismatch sample skips the 16 trials to save CI time.
    if int(os.environ.get("SIGNOFF_SEED") or 0) == 0:
        try:
            *_, decisions = master.trials(folder / "master", header, netlist, supply)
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
