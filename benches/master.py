"""The tuner's master, ladder and comparator alone, one trial at each code, the code the search picks,
and the filter's cutoff at that code in both bands."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import trim
from secleap.spice import read_vectors, run, values

CODES = 16
PERIOD = 25e-9
ZEROING = 16
WINDOW = 8
TRIAL = ZEROING + WINDOW + 1
EDGE = 200e-12
RAMP = 1e-6
WAKE = 1.1e-6
SETTLE = WAKE + 6e-6
LOGIC_OHMS = 50

DECK = """\
* master: one trial at each code
.include {header}
.include {netlist}

* supply and reference, ramped as at power-up
* The tree's operating point at ss_cold is hard to solve directly, so every run starts from zero and
* the first trial comes as long after the wake as the controller's wait.
vsup vdd 0 pwl(0 0 {ramp} {{vdd}})
iref vdd iref pwl(0 0 {ramp} 10u)
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* controls through the logic's output resistance
{sources}

xladder vr_p vr_n vr_c th_p th_n rest vcm vbp vbn vdd 0 tuner_ladder
xmaster vr_p vr_n vr_c mp mn code0 code1 code2 code3 reset chop strobe vcm vbp vbpc vbn vbnc vdd 0 tuner_master
{comparator}

.control
save mp mn vr_p vr_n th_p th_n comp strobe vcm
tran 2.5n {stop}
let vd = v(mp) - v(mn)
let vth = v(th_p) - v(th_n)
let vr = v(vr_p) - v(vr_n)
{measures}
rusage time
.endc
.end
"""

COMPARATOR = "xcomparator mp mn th_p th_n zero strobe rest comp vbp vbn vdd 0 tuner_comparator"
IDLE_COMP = "rcomp comp 0 1meg"


def trial_start(code):
    return SETTLE + code * TRIAL * PERIOD


def pwl(edges, level_low, level_high, initial, edge=EDGE):
    """PWL text of a logic waveform starting at initial (0 or 1) and toggling at each time in edges."""
    points, state = [(0.0, initial)], initial
    for time in edges:
        points.append((time, state))
        state = 1 - state
        points.append((time + edge, state))
    levels = {0: level_low, 1: level_high}
    return " ".join(f"{time:.12g} {{{levels[state]}}}" for time, state in points)


def control_edges(codes, swap_shift=0.0):
    """Toggle times of each control over one trial per entry of codes, and the strobe times.
    swap_shift moves the chopper's swap later by that time."""
    edges = {name: [] for name in ("reset", "zero", "chop", "strobe", "rest", "code0", "code1", "code2", "code3")}
    bits = [0, 0, 0, 0]
    strobes = []
    for index, code in enumerate(codes):
        start = trial_start(index)
        for bit in range(4):
            level = (code >> bit) & 1
            if level != bits[bit]:
                edges[f"code{bit}"].append(start + PERIOD / 2)
                bits[bit] = level
        fall = start + ZEROING * PERIOD
        edges["reset"] += [fall, fall + (WINDOW + 1) * PERIOD]
        edges["zero"] += [fall, fall + (WINDOW + 1) * PERIOD]
        edges["chop"] += [fall + WINDOW // 2 * PERIOD + swap_shift, fall + (WINDOW + 1) * PERIOD]
        edges["strobe"] += [fall + WINDOW * PERIOD, fall + (WINDOW + 1) * PERIOD]
        strobes.append(fall + WINDOW * PERIOD)
    edges["rest"] = [WAKE]
    return edges, strobes


def sources(codes, edge=EDGE, swap_shift=0.0):
    edges, strobes = control_edges(codes, swap_shift)
    initial = {"reset": 1, "zero": 1, "rest": 1}
    lines = []
    for name, times in edges.items():
        lines.append(f"v{name} {name}_drive 0 pwl({pwl(times, 0, 'vdd', initial.get(name, 0), edge)})")
        lines.append(f"r{name} {name}_drive {name} {LOGIC_OHMS}")
    return "\n".join(lines), strobes


def measures(strobes):
    lines = []
    for index, time in enumerate(strobes):
        lines.append(f"meas tran vd_{index} find vd at={time + PERIOD / 2:.12g}")
        lines.append(f"meas tran vth_{index} find vth at={time:.12g}")
        lines.append(f"meas tran vr_{index} find vr at={time:.12g}")
        lines.append(f"meas tran comp_{index} find v(comp) at={time + PERIOD * 0.9:.12g}")
    return "\n".join(lines)


def deck(header, netlist, codes, with_comparator=True, edge=EDGE, swap_shift=0.0):
    text, strobes = sources(codes, edge, swap_shift)
    stop = strobes[-1] + 2 * PERIOD
    return DECK.format(header=header, netlist=netlist, sources=text, ramp=RAMP, stop=f"{stop:.12g}",
                       comparator=COMPARATOR if with_comparator else IDLE_COMP, measures=measures(strobes))


def trial_codes(text):
    """Distinct trial codes from text such as '0,6,15', in the order given."""
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise ValueError(f"trial codes {text!r} are not integers with commas between them") from None
    if not codes or len(set(codes)) != len(codes) or not all(0 <= code < CODES for code in codes):
        raise ValueError(f"trial codes {text!r} must be distinct and from 0 to {CODES - 1}")
    return codes


def search(decisions):
    """Code that four successive-approximation trials reach, from the decision at each of the 16 codes
    (true keeps the trial bit)."""
    if len(decisions) != CODES:
        raise ValueError(f"expected {CODES} decisions, got {len(decisions)}")
    code = 0
    for bit in (8, 4, 2, 1):
        if decisions[code | bit]:
            code |= bit
    return code


def trials(folder, header, netlist, supply, codes=None, with_comparator=True, edge=EDGE, swap_shift=0.0):
    """One trial at each of codes (all 16 by default): the master's vd, the threshold and the ladder's Vr
    in volts, and the comparator's decisions (true keeps the trial bit)."""
    codes = list(range(CODES)) if codes is None else codes
    log = run(deck(header, netlist, codes, with_comparator, edge, swap_shift), folder, "trials")
    found = values(log)
    try:
        vd, vth, vr, comp = (np.array([found[f"{name}_{trial}"] for trial in range(len(codes))])
                             for name in ("vd", "vth", "vr", "comp"))
    except KeyError as missing:
        raise ValueError(f"trial measure {missing} missing from trials.log") from None
    return vd, vth, vr, comp > supply / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-comparator", action="store_true")
    parser.add_argument("--codes", help="trial codes with commas between them, without the comparator only")
    parser.add_argument("--edge", type=float, default=EDGE, help="rise and fall time of every control, in s")
    parser.add_argument("--swap-shift", type=float, default=0.0, help="delay of the chopper's swap, in s")
    arguments = parser.parse_args()
    try:
        codes = trial_codes(arguments.codes) if arguments.codes else list(range(CODES))
    except ValueError as error:
        parser.error(str(error))
    if len(codes) != CODES and not arguments.no_comparator:
        parser.error("the search needs all 16 trials, so --codes needs --no-comparator")

    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])

    try:
        vd, vth, vr, decisions = trials(folder, header, netlist, supply, codes, not arguments.no_comparator,
                                        arguments.edge, arguments.swap_shift)
    except ValueError as error:
        sys.exit(str(error))
    for trial, code in enumerate(codes):
        print(f"vd_mv_{code} = {vd[trial] * 1e3:.6g}")
    print(f"vth_mv = {np.mean(vth) * 1e3:.6g}")
    print(f"vr_mv = {np.mean(vr) * 1e3:.6g}")
    if arguments.no_comparator:
        return

    chosen = search(list(decisions))
    print(f"code = {chosen}")
    print(f"kept_bits = {int(''.join('1' if d else '0' for d in reversed(decisions)), 2)}")

    found = trim.cutoffs_at(chosen, folder, header, netlist, root)
    print(f"fc_master_wide_mhz = {found['wide'] / 1e6:.6g}")
    print(f"fc_master_narrow_mhz = {found['narrow'] / 1e6:.6g}")


if __name__ == "__main__":
    main()
