"""The filter's output tone and node common modes across the power-up run and one requested run of the
tuning loop, with the top cell as transistors and its controller co-simulated, and the record written from
that run."""
import argparse
import sys
from pathlib import Path

import numpy as np

from benches import tuning
from secleap.spice import read_vectors, run, values

TONE = 1e6
TONE_START = 3e-6
REFERENCE = (4e-6, 7e-6)
REQUEST = 10.25e-6
# the common modes are compared with their level between the two runs, after start-up has settled
RESTING = (9.9e-6, REQUEST)
STOP = 13.5e-6
NODES = {
    "node 1": ("inp", "inn"),
    "node 2": ("xdut.xcore.n2p", "xdut.xcore.n2n"),
    "node 3": ("xdut.xcore.n3p", "xdut.xcore.n3n"),
    "node 4": ("xdut.xcore.n4p", "xdut.xcore.n4n"),
    "output": ("outp", "outn"),
}

DECK = """\
* tune_tone: a 1 MHz tone through the filter across two runs of the tuning loop
.include {header}
.include {netlist}
.include {controller}
.include {root}/cells/integrator.spice
.include {root}/cells/secleap.spice

* The record judges a change of about a percent, so this transient takes the tuning run's options.
.options reltol=1e-3

* supply and reference
vsup vdd 0 pwl(0 0 {ramp} {{vdd}})
iref vdd iref pwl(0 0 {ramp} 10u)
rref vdd iref 10meg

* mixer source, 15 uA peak
iin inn inp sin(0 15u {tone} {tone_start})
rsp inp 0 200k
rsn inn 0 200k
csp inp 0 0.2p
csn inn 0 0.2p

* reference clock and pins, as in the tuning run
vclk clk_drive 0 pwl({clock})
rclk clk_drive clk {clock_ohms}
cclk clk 0 0.2p
vrst rst_drive 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rst_drive rst_n {logic_ohms}
vauto auto_drive 0 pwl(0 0 {ramp} {{vdd}})
rauto auto_drive auto {logic_ohms}
vtune tune_drive 0 pwl(0 0 {request} 0 {request_end} {{vdd}})
rtune tune_drive tune {logic_ohms}

* wide band, trim pins at 0, so the banks take the tuned code
xdut inp inn outp outn 0 0 0 0 0 iref 0 clk rst_n tune auto done vdd 0 secleap
cdone done 0 10f

* next-stage input, current read in each half
vlp outp lp 0
vln outn ln 0
xrlp lp lm 0 rppd w=2u l=17.5u
xrln ln lm 0 rppd w=2u l=17.5u
clp outp 0 0.2p
cln outn 0 0.2p

.control
save {saved}
tran 5n {stop}
let iout = (i(vlp) - i(vln)) / 2
wrdata tone.dat iout v(done) {levels}
rusage time
.endc
.end
"""


def deck(header, netlist, controller, root):
    pins = [pin for pair in NODES.values() for pin in pair]
    levels = " ".join(f"v({pin})" for pin in pins)
    saved = " ".join(["vlp#branch", "vln#branch", "done", *pins])
    return DECK.format(header=header, netlist=netlist, controller=controller, root=root, ramp=tuning.RAMP,
                       tone=TONE, tone_start=TONE_START, clock=tuning.clock([(tuning.CLOCK_START, STOP)], STOP),
                       clock_ohms=tuning.CLOCK_OHMS,
                       release=tuning.RELEASE, release_end=tuning.RELEASE + tuning.EDGE,
                       logic_ohms=tuning.LOGIC_OHMS, request=REQUEST, request_end=REQUEST + tuning.EDGE,
                       saved=saved, stop=STOP, levels=levels)


def tone_amplitudes(time, current, start, stop, frequency=TONE):
    """Start time and amplitude of the tone in each whole period from start to stop, by a least-squares fit
    of a sine, a cosine and an offset to the samples of that period."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time and current must be equal-length series with time rising")
    period = 1 / frequency
    count = int(round((stop - start) / period))
    if count < 1 or start < time[0] or start + count * period > time[-1] * (1 + 1e-9):
        raise ValueError(f"the samples do not cover {start:.3g} to {stop:.3g} s")
    found = []
    for k in range(count):
        begin = start + k * period
        inside = (time >= begin) & (time < begin + period)
        if np.count_nonzero(inside) < 16:
            raise ValueError(f"the period from {begin:.3g} s holds too few samples for a fit")
        t = time[inside]
        basis = np.column_stack([np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t), np.ones_like(t)])
        weights = np.linalg.lstsq(basis, current[inside], rcond=None)[0]
        found.append((begin, float(np.hypot(weights[0], weights[1]))))
    return found


def largest_change_pct(amplitudes, reference_stop):
    """Largest change of a period's amplitude after reference_stop against the mean of the periods before it,
    in percent, with its sign, and the reference amplitude."""
    before = [amplitude for begin, amplitude in amplitudes if begin < reference_stop]
    after = [amplitude for begin, amplitude in amplitudes if begin >= reference_stop]
    if not before or not after:
        raise ValueError("the record needs periods both before and after the reference's end")
    reference = float(np.mean(before))
    changes = [100 * (amplitude / reference - 1) for amplitude in after]
    return max(changes, key=abs), reference


def common_mode_drift(time, levels, start, stop):
    """For each node, the largest departure of its common mode after stop from its mean over start to stop,
    in V with its sign, and the time at which it occurs."""
    time = np.asarray(time, dtype=float)
    before = (time >= start) & (time < stop)
    after = time >= stop
    if not before.any() or not after.any():
        raise ValueError("the record needs samples both before and after the reference's end")
    drift = {}
    for name, (positive, negative) in levels.items():
        common = (np.asarray(positive) + np.asarray(negative)) / 2
        departure = common[after] - np.mean(common[before])
        largest = int(np.argmax(np.abs(departure)))
        drift[name] = (float(departure[largest]), float(time[after][largest]))
    return drift


def main():
    root, folder, header, netlist, supply = tuning.environment()
    try:
        controller = tuning.controller(root, folder)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(str(error))

    run(deck(header, netlist, controller, root), folder, "run")
    time, columns = read_vectors(folder / "tone.dat", 2 + 2 * len(NODES))
    if abs(time[-1] - STOP) > 1e-12:
        sys.exit(f"the transient ends at {time[-1]:.6g} s, not at {STOP:.6g} s")
    rises = []
    after = tuning.RELEASE
    while (rise := tuning.first_rise(time, columns[:, 1], supply / 2, after)) is not None:
        rises.append(rise)
        after = rise + 0.1e-6
    if len(rises) < 2:
        sys.exit(f"done rose {len(rises)} times, and the record needs the power-up run and the requested one")

    amplitudes = tone_amplitudes(time, columns[:, 0], REFERENCE[0], STOP - 0.5e-6)
    change, reference = largest_change_pct(amplitudes, REFERENCE[1])
    levels = {name: (columns[:, 2 + 2 * k], columns[:, 3 + 2 * k]) for k, name in enumerate(NODES)}
    drift = common_mode_drift(time, levels, *RESTING)

    print(f"done_first_us = {(rises[0] - tuning.RELEASE) * 1e6:.6g}")
    print(f"done_request_us = {(rises[1] - REQUEST) * 1e6:.6g}")
    print(f"done_first_at_us = {rises[0] * 1e6:.6g}")
    print(f"done_request_at_us = {rises[1] * 1e6:.6g}")
    print(f"tone_ua = {reference * 1e6:.6g}")
    print(f"tone_change_pct = {change:.6g}")
    for begin, amplitude in amplitudes:
        print(f"tone_ua_{begin * 1e6:.0f}us = {amplitude * 1e6:.6g}")
    for name, (value, moment) in drift.items():
        print(f"cm_drift_mv_{name.replace(' ', '')} = {value * 1e3:.6g}")
        print(f"cm_drift_at_us_{name.replace(' ', '')} = {moment * 1e6:.6g}")


FAILED = """\
# Tone across a tuning run

This page is written by benches/tune_tone.py from the output of `make tune-tone`.

The top cell runs at tt, as transistors with its controller co-simulated, with a 1 MHz tone of 15 uA peak from 3 us, through the power-up \
run of the tuning loop and one requested run.

## Results

Run on {date} at commit {commit} with `make tune-tone`, which executes the command below.

    {command}

The run gave no figures. It stopped with:

    {reason}
"""


def record(out, command, date, commit, output):
    """The record page from the run folder's command log."""
    log = Path(out) / "spec" / "tune_tone" / "tt" / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} does not exist, so the run gave no figures")
    found = values(log.read_text())
    needed = ["done_first_us", "done_request_us", "tone_ua", "tone_change_pct"]
    missing = [name for name in needed if name not in found]
    if missing:
        spice_log = log.parent / "run.log"
        spice = spice_log.read_text(errors="replace").splitlines() if spice_log.is_file() else []
        lines = [line.strip() for line in spice if "Timestep too small" in line or line.startswith("Error")]
        lines += [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        Path(output).write_text(FAILED.format(date=date, commit=commit, command=command,
                                              reason=lines[0] if lines else "the command printed nothing"))
        raise SystemExit(f"{log} lacks {', '.join(missing)}, and the record says so")
    periods = sorted((name, value) for name, value in found.items() if name.startswith("tone_ua_"))
    drifts = [(name, value) for name, value in found.items() if name.startswith("cm_drift_mv_")]
    rows = "\n".join(f"| {name[8:-2]} us | {value:.4g} uA |" for name, value in
                     sorted(periods, key=lambda item: float(item[0][8:-2])))
    def moment(node):
        value = found.get(f"cm_drift_at_us_{node}")
        return "not recorded" if value is None else f"{value:.3g} us"

    drift_rows = "\n".join(f"| {name[12:]} | {value:+.3g} mV | {moment(name[12:])} |" for name, value in drifts)
    ends = ""
    if "done_first_at_us" in found and "done_request_at_us" in found:
        ends = f" (done rose at {found['done_first_at_us']:.4g} and {found['done_request_at_us']:.4g} us)"
    text = f"""# Tone across a tuning run

This page is written by benches/tune_tone.py from the output of `make tune-tone`.

The top cell runs at tt: the filter in the wide band with the schematic cells and the extracted \
integrator 1, the tree and the tuner's analog cells as schematics, and the controller's gate netlist in Icarus \
through ngspice's d_cosim. A 1 MHz tone of 15 uA peak enters at 3 us. After the supply ramp and rst_n the power-up run \
sets the code, and a tune edge at {REQUEST * 1e6:.2f} us requests a second run. The output tone's amplitude is \
fitted in every period, and the common mode of every node is read over the whole run.

## Results

Run on {date} at commit {commit} with `make tune-tone`, which executes the command below.

    {command}

The power-up run ended {found['done_first_us']:.3g} us after rst_n and the requested run \
{found['done_request_us']:.3g} us after the tune edge{ends}. The tone's amplitude over the reference periods \
(4 to 7 us, before the power-up run's trials) is {found['tone_ua']:.4g} uA, and the largest change of any \
later period against it is {found['tone_change_pct']:+.3g} %.

| period from | tone amplitude |
|---|---|
{rows}

Largest departure of each node's common mode after the tune edge from its mean between the two runs \
({RESTING[0] * 1e6:.3g} to {RESTING[1] * 1e6:.3g} us, after the power-up run's done):

| node | departure | at |
|---|---|---|
{drift_rows}
"""
    Path(output).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--record":
        parser = argparse.ArgumentParser()
        parser.add_argument("--record", nargs=5, metavar=("OUT", "COMMAND", "DATE", "COMMIT", "OUTPUT"))
        record(*parser.parse_args().record)
    else:
        main()
