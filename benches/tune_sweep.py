"""Tuned cutoffs of the master testbench over temperature at the slow and fast processes and both supply
ends, the worst point of each band, and ten seeds at each worst point, written as a record."""
import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from benches.budget import good, read_run

CONFIG = "benches/tune_sweep.toml"
CORNERS = ("ss_cold", "ff_hot")
PROCESSES = {"ss_cold": "ss", "ff_hot": "ff"}
TEMPERATURES = (-40, -25, -10, 5, 20, 35, 50, 65, 80, 85)
SUPPLIES = (1.14, 1.26)
SAMPLES = 10
BANDS = {"wide": ("fc_master_wide_mhz", 10.0), "narrow": ("fc_master_narrow_mhz", 2.0)}
LIMIT_PCT = 4.0
NAMES = ["code", "fc_master_wide_mhz", "fc_master_narrow_mhz"]
FOLDER = re.compile(r"^(?P<corner>[a-z]+_[a-z]+)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)"
                    r"(?:_sample_(?P<sample>\d+))?$")


def point_name(corner, temp, vdd):
    return f"{PROCESSES[corner]}, {vdd:g} V, {temp:g} C"


def margin_pct(cutoff, band):
    """Distance of a cutoff to the nearer cutoff limit, in % of the target; negative outside the limits."""
    target = BANDS[band][1]
    return LIMIT_PCT - abs(cutoff - target) / target * 100


def runs(folder):
    """Figures of every run under folder/spec/master, keyed by (corner, temp, vdd, sample), sample 0 for a
    nominal run; a run without figures holds its reason."""
    found = {}
    bench = Path(folder) / "spec" / "master"
    if not bench.is_dir():
        raise ValueError(f"{bench} holds no runs")
    for run in sorted(bench.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            raise ValueError(f"run folder {run.name} does not parse")
        key = (match["corner"], float(match["temp"]), float(match["vdd"]), int(match["sample"] or 0))
        found[key] = read_run(run, NAMES)
    return found


def worst(found, band):
    """Key and cutoff of the run with the least margin in band, over the runs that gave figures."""
    name = BANDS[band][0]
    cutoffs = [(key, run[name]) for key, run in found.items() if good(run)]
    if not cutoffs:
        raise ValueError("no run gave a cutoff")
    return min(cutoffs, key=lambda item: margin_pct(item[1], band))


def signoff(arguments, log):
    """Run signoff sim, writing its output to log; a failed run still leaves its folders to be read."""
    with open(log, "w") as stream:
        result = subprocess.run(["signoff", "sim", CONFIG, "master", *arguments], stdout=stream,
                                stderr=subprocess.STDOUT)
    return result.returncode


PAGE = """\
# Tuning over temperature

The master testbench was run at every temperature from -40 to 85 C in 15 C steps and at 85 C, at the \
slow and the fast process with their worst-case and best-case passives, and at both ends of the supply \
range, so that the quantisation phase of the tuned code walks over more than one trim step. Each run \
picks the code that the search reaches from the master's 16 trials and runs the filter's AC at that \
code in both bands. Ten fixed mismatch seeds then run at the worst point of each band. The tuner cells \
are schematics and the filter holds the extracted integrator 1.

Written by benches/tune_sweep.py from `make tune-sweep` at commit {commit} on {date}.

## Worst points

| band | worst point | tuned cutoff | margin to the limit | seeds at that point, worst | margin with the seeds |
|---|---|---|---|---|---|
{worst}

The margin is the distance to the nearer of the specification's cutoff limits (4 % of the target), in \
% of the target.

## Sweep

| point | code | wide (MHz) | narrow (MHz) |
|---|---|---|---|
{sweep}

## Runs

{runs}
"""


def cell(run, name, digits=4):
    return f"{run[name]:.{digits}g}" if good(run) else "no figure"


def document(sweep, seeds, commands, commit, date):
    worst_rows = []
    for band in BANDS:
        key, cutoff = worst(sweep, band)
        corner, temp, vdd, _ = key
        at_point = seeds.get(band, {})
        seeded = [run[BANDS[band][0]] for run in at_point.values() if good(run)]
        failed = len(at_point) - len(seeded)
        if seeded:
            seed_cutoff = min(seeded, key=lambda value: margin_pct(value, band))
            seed_text = f"{seed_cutoff:.5g} MHz ({len(seeded)} of {SAMPLES} seeds"
            seed_text += f", {failed} without a figure)" if failed else ")"
            seed_margin = f"{min(margin_pct(seed_cutoff, band), margin_pct(cutoff, band)):.2f} %"
        else:
            seed_text, seed_margin = "no seed gave a figure", "not known"
        worst_rows.append(f"| {band} | {point_name(corner, temp, vdd)} | {cutoff:.5g} MHz | "
                          f"{margin_pct(cutoff, band):.2f} % | {seed_text} | {seed_margin} |")

    sweep_rows = []
    for (corner, temp, vdd, _), run in sorted(sweep.items(), key=lambda item: (item[0][0], item[0][2], item[0][1])):
        if good(run):
            sweep_rows.append(f"| {point_name(corner, temp, vdd)} | {int(run['code'])} | "
                              f"{cell(run, 'fc_master_wide_mhz')} | {cell(run, 'fc_master_narrow_mhz')} |")
        else:
            sweep_rows.append(f"| {point_name(corner, temp, vdd)} | no figure: {run} | | |")

    missing = len(CORNERS) * len(TEMPERATURES) * len(SUPPLIES) - len(sweep)
    run_lines = [f"- `{command}`" for command in commands]
    if missing:
        run_lines.append(f"- {missing} points of the sweep left no run folder.")
    return PAGE.format(commit=commit, date=date, worst="\n".join(worst_rows), sweep="\n".join(sweep_rows),
                       runs="\n".join(run_lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="folder for the runs, emptied by the make target")
    parser.add_argument("commit")
    parser.add_argument("document")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    temperatures = ",".join(str(temp) for temp in TEMPERATURES)
    supplies = ",".join(f"{vdd:g}" for vdd in SUPPLIES)
    sweep_arguments = ["--corner", ",".join(CORNERS), "--at", f"temp={temperatures}", "--at", f"vdd={supplies}",
                       "--samples", "0", "-j", "2", "--out", str(out / "sweep")]
    commands = [" ".join(["signoff sim", CONFIG, "master", *sweep_arguments])]
    signoff(sweep_arguments, out / "sweep.log")
    try:
        sweep = runs(out / "sweep")
    except ValueError as error:
        sys.exit(f"tune sweep: {error}")

    seeds = {}
    seeded_points = {}
    for band in BANDS:
        try:
            (corner, temp, vdd, _), _ = worst(sweep, band)
        except ValueError as error:
            sys.exit(f"tune sweep: {error}")
        if (corner, temp, vdd) in seeded_points:
            seeds[band] = seeds[seeded_points[corner, temp, vdd]]
            continue
        seeded_points[corner, temp, vdd] = band
        seed_arguments = ["--corner", corner, "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}",
                          "--samples", str(SAMPLES), "-j", "2", "--out", str(out / f"seeds_{band}")]
        commands.append(" ".join(["signoff sim", CONFIG, "master", *seed_arguments]))
        signoff(seed_arguments, out / f"seeds_{band}.log")
        try:
            seeds[band] = {key: run for key, run in runs(out / f"seeds_{band}").items() if key[3]}
        except ValueError:
            seeds[band] = {}

    text = document(sweep, seeds, commands, arguments.commit, datetime.date.today().isoformat())
    Path(arguments.document).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
