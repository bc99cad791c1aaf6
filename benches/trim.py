"""Cutoff of the whole filter at every trim code in both bands, and the trimmed wide-band response."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from secleap.cutoff import cutoff, gain_at
from benches.operating import CODE_PINS, circuit, node_levels, nodesets, rail_faults
from secleap.spice import read_vectors, run
from secleap.synthesis import butterworth_db

BANDS = {"wide": 0, "narrow": 1}
TARGETS = {"wide": 10e6, "narrow": 2e6}
CODES = 16
LIMIT_PCT = 4
NOMINAL = 6
PASSBAND_EDGE = 7e6
STOPBAND = 20e6
CM_LIMIT = 0.06
GAIN_LIMIT_DB = 1.0
CM_NODES = ("xdut.xcore.n2p", "xdut.xcore.n2n", "xdut.xcore.n3p", "xdut.xcore.n4p", "inp", "outp")

OPERATING_POINT = """\
op
print all > op_wide.txt
{levels}
echo "0 {{$&cm_ref}}{echoes}" > levels.txt

alter eband gain = 1
op
print all > op_narrow.txt
{levels}
echo "1 {{$&cm_ref}}{echoes}" >> levels.txt
"""

SWEEPS = """\
* loop names must not be node names, or v(band) is read in their place
alter eband gain = {band}
let code_index = 0
while code_index < {codes}
{code_pins}
  ac dec 100 10k 100meg
  let iout = (i(vlp) - i(vln)) / 2
  wrdata trim_{band}_{{$&code_index}}.dat iout
  let code_index = code_index + 1
end
"""


def sweeps(band):
    """Control lines of the ac sweeps at every code of one band (0 wide, 1 narrow)."""
    return SWEEPS.format(band=band, codes=CODES, code_pins=CODE_PINS)


def deck(title, control, header, netlist, root, guesses=None, code=0):
    return circuit(f"trim: {title}", control, header, netlist, root, guesses, code)


def operating_point():
    names = ["ref", *(f"node{k}" for k in range(len(CM_NODES)))]
    nodes = ["xdut.vcm", *CM_NODES]
    levels = "\n".join(f"let cm_{name} = v({node})" for name, node in zip(names, nodes))
    echoes = "".join(f" {{$&cm_{name}}}" for name in names[1:])
    return OPERATING_POINT.format(levels=levels, echoes=echoes)


def common_mode_faults(text):
    """Messages for each band whose node levels stray from vcm by more than CM_LIMIT."""
    faults, seen = [], 0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 + len(CM_NODES):
            raise ValueError(f"operating point line does not parse: {line.strip()!r}")
        seen += 1
        band, reference = int(float(fields[0])), float(fields[1])
        for node, text_level in zip(CM_NODES, fields[2:]):
            level = float(text_level)
            if not abs(level - reference) <= CM_LIMIT:
                faults.append(f"band {band}: v({node}) = {level:.4f} V against vcm = {reference:.4f} V")
    if seen != len(BANDS):
        raise ValueError(f"found {seen} operating points, expected {len(BANDS)}")
    return faults


def gain_faults(low_gains):
    """Band and code of every sweep whose low-frequency gain strays from unity by more than GAIN_LIMIT_DB,
    which a filter in a false operating point shows."""
    faults = []
    for (band, code), gain in sorted(low_gains.items()):
        level = 20 * np.log10(abs(gain)) if abs(gain) > 0 else -np.inf
        if not abs(level) <= GAIN_LIMIT_DB:
            faults.append(f"{band} band, code {code}: {level:.2f} dB at the lowest frequency")
    return faults


def best_code(cutoffs, target):
    """Code whose cutoff lies nearest the target, the lower code on a tie."""
    return int(np.argmin(np.abs(np.asarray(cutoffs, dtype=float) - target)))


def step_max_pct(cutoffs):
    """Largest cutoff change between adjacent codes, in percent of the lower of the two."""
    cutoffs = np.asarray(cutoffs, dtype=float)
    lower = np.minimum(cutoffs[:-1], cutoffs[1:])
    return float(np.max(np.abs(np.diff(cutoffs)) / lower) * 100)


def end_margin_pct(cutoff_hz, target):
    """Distance of a cutoff to the nearer limit of the cutoff rows, in percent of the target."""
    return (LIMIT_PCT - abs(cutoff_hz - target) / target * 100)


def passband_deviation_db(freq, gain, fc, edge):
    """Largest distance up to edge from a fourth-order Butterworth at fc, both taken relative to the first point."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(gain)
    inside = freq <= edge
    if inside.sum() < 2:
        raise ValueError(f"sweep holds fewer than two points up to {edge:.4g} Hz")
    measured = 20 * np.log10(magnitude[inside] / magnitude[0])
    ideal = butterworth_db(freq[inside], fc) - butterworth_db(freq[0], fc)
    return float(np.max(np.abs(measured - ideal)))


def starting_point(folder, header, netlist, root, code=0):
    """Nodesets of the filter's operating point in each band at a trim code, both checked."""
    # Every ac analysis solves its own operating point, which takes seconds from zero. One run finds it in
    # both bands, and the sweeps start from it as nodesets, so most of them converge in a few iterations.
    # Source stepping alone can end on a solution far outside the rails, so the default homotopy is kept.
    for stale in ("op_wide.txt", "op_narrow.txt", "levels.txt"):
        (folder / stale).unlink(missing_ok=True)
    run(deck("operating point in both bands", operating_point(), header, netlist, root, code=code), folder, "op")
    faults = common_mode_faults((folder / "levels.txt").read_text())
    wide = node_levels((folder / "op_wide.txt").read_text())
    narrow = node_levels((folder / "op_narrow.txt").read_text())
    faults += rail_faults(wide) + rail_faults(narrow)
    if faults:
        sys.exit("false operating point, " + "; ".join(faults[:4]))

    # Each band starts from its own operating point. From the other band's, some mismatch seeds fail
    # gmin and source stepping at the high codes and take a minute for each ac.
    guesses = {}
    for band, levels in (("wide", wide), ("narrow", narrow)):
        guesses[band] = folder / f"nodesets_{band}.spice"
        guesses[band].write_text(nodesets(levels) + "\n")
    return guesses


def code_sweeps():
    """Control lines of one ac sweep at the deck's own code."""
    return ("ac dec 100 10k 100meg\n"
            "let iout = (i(vlp) - i(vln)) / 2\n"
            "wrdata code_sweep.dat iout\n")


def cutoffs_at(code, folder, header, netlist, root):
    """Cutoff of the filter in each band with its trim pins on code, from checked operating points."""
    # The operating points are solved at code 0, as for the trim sweep. On some mismatch seeds the narrow
    # band's operating point with trim bits set fails gmin and source stepping when solved directly, while
    # an ac at that code converges from code 0's nodes, and its gain at the lowest frequency is checked.
    folder = Path(folder)
    guesses = starting_point(folder, header, netlist, root)
    found = {}
    for band, index in BANDS.items():
        control = f"alter eband gain = {index}\n" + code_sweeps()
        (folder / "code_sweep.dat").unlink(missing_ok=True)
        run(deck(f"ac at code {code}, {band} band", control, header, netlist, root, guesses[band], code),
            folder, f"code_{band}")
        freq, gain = read_vectors(folder / "code_sweep.dat", 1, complex_values=True)
        faults = gain_faults({(band, code): gain[0, 0]})
        if faults:
            raise RuntimeError("false operating point suspected, " + "; ".join(faults))
        found[band] = cutoff(freq, gain[:, 0])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--every-code", action="store_true", help="print the cutoff at every code of both bands")
    arguments = parser.parse_args()

    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    guesses = starting_point(folder, header, netlist, root)

    # On some mismatch seeds the narrow band's operating point at codes with trim bits set converges only
    # by ngspice's transient fallback. Those points are checked by their low-frequency gain below.
    for band, index in BANDS.items():
        run(deck(f"ac at every code, {band} band", sweeps(index), header, netlist, root,
                 guesses[band]), folder, f"trim_{band}", fallback=band == "narrow")

    responses, cutoffs = {}, {}
    for band, index in BANDS.items():
        for code in range(CODES):
            freq, gain = read_vectors(folder / f"trim_{index}_{code}.dat", 1, complex_values=True)
            responses[band, code] = (freq, gain[:, 0])
        cutoffs[band] = [cutoff(*responses[band, code]) for code in range(CODES)]

    faults = gain_faults({key: gain[0] for key, (_, gain) in responses.items()})
    if faults:
        sys.exit("false operating point suspected, " + "; ".join(faults[:4]))

    best = {band: best_code(cutoffs[band], TARGETS[band]) for band in BANDS}
    freq, gain = responses["wide", best["wide"]]
    fc_wide = cutoffs["wide"][best["wide"]]
    low = abs(gain[0])

    figures = {
        "fc_wide_mhz": fc_wide / 1e6,
        "fc_narrow_mhz": cutoffs["narrow"][best["narrow"]] / 1e6,
        "fc_wide_untrimmed_mhz": cutoffs["wide"][NOMINAL] / 1e6,
        "fc_narrow_untrimmed_mhz": cutoffs["narrow"][NOMINAL] / 1e6,
        "best_code_wide": best["wide"],
        "best_code_narrow": best["narrow"],
        "step_max_pct": max(step_max_pct(cutoffs[band]) for band in BANDS),
        "end_margin_wide_pct": end_margin_pct(fc_wide, TARGETS["wide"]),
        "end_margin_narrow_pct": end_margin_pct(cutoffs["narrow"][best["narrow"]], TARGETS["narrow"]),
        "passband_dev_db": passband_deviation_db(freq, gain, fc_wide, PASSBAND_EDGE),
        "atten_20mhz_db": 20 * np.log10(low / gain_at(freq, gain, STOPBAND)),
        "dc_gain_db": 20 * np.log10(low),
    }
    figures["end_margin_pct"] = min(figures["end_margin_wide_pct"], figures["end_margin_narrow_pct"])
    if arguments.every_code:
        for band in BANDS:
            figures.update({f"fc_{band}_{code}_mhz": value / 1e6 for code, value in enumerate(cutoffs[band])})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
