"""The tuning loop's comparator alone: its decision point against the sampled threshold, its delay and its supply current."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from secleap.spice import read_vectors, run

PERIOD = 25e-9
ZEROING = 16
WINDOW = 8
EDGE = 200e-12
LOGIC_OHMS = 50
BANK_FARADS = 33e-12
THRESHOLD = 95e-3

# A requested run drops rest as its first zeroing starts, so the comparator has only those
# 16 periods to wake.
REST_FALL = 100e-9
FALL = REST_FALL + ZEROING * PERIOD
STROBE = FALL + WINDOW * PERIOD
END = STROBE + PERIOD
STOP = END + 5e-9

# The held ramp stops long enough before the strobe for the gain stages to settle.
HOLD = 20e-9

# search
BRACKET = 2e-3
WIDE_BRACKET = 10e-3
RESOLUTION = 0.02e-3
OVERDRIVE = 1e-3

VECTORS = ("v(strobe)", "v(comp)", "v(mp)", "v(mn)", "v(th_p)", "v(th_n)", "i(vcell)")

DECK = """\
* comparator: one trial
.include {header}
.include {netlist}

* supply and reference
vsup vdd 0 {{vdd}}
vcell vdd cell_vdd 0
iref vdd iref 10u
rref vdd iref 10meg
xbias iref 0 vcm vbp vbpc vbn vbnc vdd 0 bias

* threshold divider, 95 mV about 0.5 V at 1.2 V
* Its centre is held, as the ladder's is by vcm, so both taps see near 28 kOhm.
vmid mid 0 0.5
xrtop vdd th_p 0 rppd w=0.5u l=752u
xrhp th_p mid 0 rppd w=0.5u l=54.7u
xrhn mid th_n 0 rppd w=0.5u l=54.7u
xrbot th_n 0 0 rppd w=0.5u l=522u

* bank model, charged from the window's start
cbp mp 0 {bank:g}
cbn mn 0 {bank:g}
rbp mp mid 1g
rbn mn mid 1g
ibp 0 mp pwl({charge})
ibn mn 0 pwl({charge})

* controls through the logic's output resistance
vzero zero_drive 0 pwl({zero})
rzero zero_drive zero {ohms}
vstrobe strobe_drive 0 pwl({strobe})
rstrobe strobe_drive strobe {ohms}
vrest rest_drive 0 pwl({rest})
rrest rest_drive rest {ohms}

xdut mp mn th_p th_n zero strobe rest comp vbp vbn cell_vdd 0 tuner_comparator

.control
save {saves}
tran 0.1n {stop:.12g} 0 0.2n
wrdata {name}.dat {saves}
.endc
.end
"""


def pwl(points):
    """PWL text from (time, level) pairs, levels as numbers or parameter names."""
    return " ".join(f"{time:.12g} {level if isinstance(level, str) else f'{level:.12g}'}" for time, level in points)


def logic(edges, initial):
    """Points of a logic waveform that starts at initial (0 or 1) and toggles at each edge with a ramp of EDGE."""
    points, state = [(0.0, initial)], initial
    for time in edges:
        points.append((time, state))
        state = 1 - state
        points.append((time + EDGE, state))
    return [(time, "{vdd}" if state else 0) for time, state in points]


def charge(vd, hold):
    """Points of each side's bank current that ramps the differential voltage to vd over the window.
    With hold the current reaches vd HOLD before the strobe and stops, otherwise it reaches vd at the strobe
    and runs on as the master's does."""
    reach = STROBE - HOLD if hold else STROBE
    current = BANK_FARADS * vd / 2 / (reach - FALL)
    stop = reach if hold else STOP
    return [(0.0, 0.0), (FALL, 0.0), (FALL + EDGE, current), (stop - EDGE, current), (stop, 0.0)]


def deck(header, netlist, vd, hold, name):
    return DECK.format(
        header=header, netlist=netlist, bank=BANK_FARADS, charge=pwl(charge(vd, hold)),
        zero=pwl(logic([FALL, END], 1)), strobe=pwl(logic([STROBE, END], 0)), rest=pwl(logic([REST_FALL], 1)),
        ohms=LOGIC_OHMS, saves=" ".join(VECTORS), stop=STOP, name=name)


# measurements

def crossing(time, signal, level, after=0.0):
    """First time after `after` at which signal crosses level upward, interpolated."""
    above = signal >= level
    for k in range(1, len(time)):
        if time[k] > after and above[k] and not above[k - 1]:
            fraction = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    raise ValueError(f"no upward crossing of {level:g} after {after:g} s")


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(moment, time, signal))


def mean_between(time, signal, start, stop):
    """Time average of signal from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{start:g} to {stop:g} s is not an interval inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def trial_figures(time, columns, supply):
    """Figures of one trial from its saved vectors, failing on a comparator output that is not a clean logic level."""
    strobe, comp = columns["v(strobe)"], columns["v(comp)"]
    vd = columns["v(mp)"] - columns["v(mn)"]
    threshold = columns["v(th_p)"] - columns["v(th_n)"]
    edge = crossing(time, strobe, supply / 2, after=STROBE - PERIOD)

    before = value_at(time, comp, edge)
    if before > 0.1 * supply:
        raise ValueError(f"comp is {before:.3f} V before the strobe, not low")
    sampled = value_at(time, comp, END)
    if 0.1 * supply < sampled < 0.9 * supply:
        raise ValueError(f"comp is {sampled:.3f} V when the strobe period ends, not a logic level")
    high = sampled >= 0.9 * supply

    # The threshold is read once the plates have left the taps, so the ladder's own settled
    # value is the reference and the comparator's load on it counts as its error.
    figures = {
        "vd": value_at(time, vd, edge),
        "kvr": value_at(time, threshold, edge),
        "high": high,
        "active": mean_between(time, columns["i(vcell)"], FALL - 4 * PERIOD, FALL - 1e-9),
        "rest": mean_between(time, columns["i(vcell)"], REST_FALL / 2, REST_FALL - 1e-9),
    }
    if high:
        figures["delay"] = crossing(time, comp, supply / 2, after=edge) - edge
    return figures


def decision_point(trials):
    """Differential voltage at which the comparator flips, from (vd, high) pairs: the midpoint of the highest
    low decision and the lowest high one. A high decision below a low one is a fault."""
    lows = [vd for vd, high in trials if not high]
    highs = [vd for vd, high in trials if high]
    if not lows or not highs:
        raise ValueError("the trials do not bracket the decision")
    if max(lows) >= min(highs):
        raise ValueError(f"a high decision at {min(highs) * 1e3:.4f} mV lies below a low one at {max(lows) * 1e3:.4f} mV")
    return (max(lows) + min(highs)) / 2, min(highs) - max(lows)


def search(attempt, centre):
    """Bisect the set ramp until the measured decision bracket is narrower than RESOLUTION.
    attempt(vd) runs one trial and returns its figures."""
    trials = []

    def record(vd):
        figures = attempt(vd)
        trials.append((figures["vd"], figures["high"]))
        return figures

    for width in (BRACKET, WIDE_BRACKET):
        low, high = centre - width, centre + width
        if not record(low)["high"] and record(high)["high"]:
            break
    else:
        raise ValueError(f"no decision within {WIDE_BRACKET * 1e3:g} mV of {centre * 1e3:.3f} mV")

    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if record(middle)["high"]:
            high = middle
        else:
            low = middle
    return decision_point(trials)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--residue-only", action="store_true", help="only the held ramp's decision point, one run at a time")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])

    def attempt(subfolder, hold):
        count = [0]

        def one(vd):
            name = f"trial{count[0]}"
            count[0] += 1
            run(deck(header, netlist, vd, hold, name), folder / subfolder, name)
            time, values = read_vectors(folder / subfolder / f"{name}.dat", len(VECTORS))
            return trial_figures(time, dict(zip(VECTORS, values.T)), supply)
        return one

    if arguments.residue_only:
        kvr = attempt("nominal", False)(THRESHOLD)["kvr"]
        static, static_span = search(attempt("held", True), kvr)
        print(f"kvr_mv = {kvr * 1e3:.6g}")
        print(f"residue_mv = {(static - kvr) * 1e3:.6g}")
        print(f"resolution_mv = {static_span * 1e3:.6g}")
        return

    # Two runs at a time: the nominal ramp and a still bank first, then the ramp that runs on
    # through the strobe beside the one held from before it.
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = pool.submit(attempt("nominal", False), THRESHOLD)
        still = pool.submit(attempt("still", False), 0.0)
        first, kick = nominal.result(), still.result()
        kvr = first["kvr"]
        running = pool.submit(search, attempt("running", False), kvr)
        held = pool.submit(search, attempt("held", True), kvr)
        decision, span = running.result()
        static, static_span = held.result()

    overdriven = attempt("overdrive", False)(decision + OVERDRIVE)
    if not overdriven["high"]:
        raise ValueError(f"comp stays low {OVERDRIVE * 1e3:g} mV above the decision")
    slope = decision / (WINDOW * PERIOD)

    print(f"kvr_mv = {kvr * 1e3:.6g}")
    print(f"residue_mv = {(static - kvr) * 1e3:.6g}")
    print(f"running_residue_mv = {(decision - kvr) * 1e3:.6g}")
    print(f"lag_ns = {(decision - static) / slope * 1e9:.6g}")
    print(f"resolution_mv = {max(span, static_span) * 1e3:.6g}")
    print(f"kick_mv = {kick['vd'] * 1e3:.6g}")
    print(f"delay_ns = {overdriven['delay'] * 1e9:.6g}")
    print(f"active_ua = {first['active'] * 1e6:.6g}")
    print(f"rest_na = {first['rest'] * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"comparator: {error}")
