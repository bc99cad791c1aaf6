"""The tuning loop's error budget, term by term, from the run folders of `make budget`."""
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches.records import failed_text
from secleap.spice import values

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SEED_CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 10
CODES = 16
TARGETS = {"wide": 10.0, "narrow": 2.0}
LIMIT_PCT = 4.0
SWEEP_CODES = (0, 6, 15)
EDGE_CODE = 6

# The threshold is set half a step below the ratio that hits the target, so the master decides half
# a code above the filter's own point when the two track.
HALF_STEP = 0.5

BUDGET = {
    "quantisation": 1.9,
    "tracking": 1.35,
    "master_offset": 0.2,
    "comparator": 0.3,
    "ladder": 0.1,
    "edges": 0.3,
    "one_code": 0.3,
    "matching": 0.3,
}
LINEAR_TERMS = ("quantisation", "tracking")

MASTER = ["code", "fc_master_wide_mhz", "fc_master_narrow_mhz", "vth_mv", *(f"vd_mv_{code}" for code in range(CODES))]
TRIM = ["best_code_wide", "fc_wide_mhz", *(f"fc_wide_{code}_mhz" for code in range(CODES))]
SWEEP = ["vth_mv", "vr_mv", *(f"vd_mv_{code}" for code in SWEEP_CODES)]
COMPARATOR = ["kvr_mv", "residue_mv"]

EXTRACTED = "extracted integrator 1"
SCHEMATIC = "schematic"
NOT_RUN = "not run, signoff left no output"


# measurements

def crossing_code(series, level):
    """Fractional code at which a series that falls with the code crosses level, linear between codes
    and extrapolated from the end pair beyond either end."""
    series = np.asarray(series, dtype=float)
    if series.ndim != 1 or series.size < 2:
        raise ValueError("need a value at two codes at least")
    if not np.all(np.isfinite(series)):
        raise ValueError("series holds NaN or inf")
    if not np.all(np.diff(series) < 0):
        raise ValueError("series does not fall with the code at every step")
    below = np.nonzero(series < level)[0]
    segment = min(max(int(below[0]) - 1, 0), series.size - 2) if below.size else series.size - 2
    upper, lower = series[segment], series[segment + 1]
    return segment + (upper - level) / (upper - lower)


def local_step_pct(cutoffs, point):
    """Step of the code segment that holds point, in percent of the lower of its two cutoffs."""
    cutoffs = np.asarray(cutoffs, dtype=float)
    segment = min(max(int(math.floor(point)), 0), cutoffs.size - 2)
    upper, lower = cutoffs[segment], cutoffs[segment + 1]
    return float((upper - lower) / lower * 100)


def tracking_pct(master_point, filter_point, step_pct):
    """Cutoff error that the master's decision point makes against the filter's point, both in code.
    A decision above the designed half code keeps too many bits and lowers the cutoff."""
    return -(master_point - filter_point - HALF_STEP) * step_pct


def gain_and_offset(nominal, sample):
    """Least-squares gain and offset (mV) of a seed's bank voltages against the nominal run's, code by code.
    The chopper's residue and any injected charge add the same voltage at every code, while the master's
    G and bank matching scale it."""
    nominal = np.asarray(nominal, dtype=float)
    sample = np.asarray(sample, dtype=float)
    if nominal.shape != sample.shape or nominal.size < 2:
        raise ValueError("need the same two codes at least in both runs")
    if not (np.all(np.isfinite(nominal)) and np.all(np.isfinite(sample))):
        raise ValueError("bank voltages hold NaN or inf")
    if np.ptp(nominal) == 0:
        raise ValueError("nominal bank voltages do not change with the code")
    gain, offset = np.polyfit(nominal, sample, 1)
    return float(gain), float(offset)


def worst(figures):
    """Signed figure of the largest magnitude, the first one on a tie."""
    figures = list(figures)
    if not figures:
        raise ValueError("no figure to judge")
    return max(figures, key=abs)


def totals(terms):
    """Linear sum of the magnitudes, and the budget's combination: quantisation and tracking added
    linearly, the rest as a root sum of squares."""
    missing = [name for name in BUDGET if name not in terms]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    linear = sum(abs(terms[name]) for name in BUDGET)
    rest = math.sqrt(sum(terms[name] ** 2 for name in BUDGET if name not in LINEAR_TERMS))
    return linear, sum(abs(terms[name]) for name in LINEAR_TERMS) + rest


# run folders

def read_run(folder, names):
    """Figures of one run from its command.log, or the reason it has none."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return NOT_RUN
    text = log.read_text(errors="replace")
    try:
        found = values(text)
    except ValueError as error:
        return str(error)
    missing = [name for name in names if name not in found]
    if missing:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        return f"{missing[0]} not printed" + (f", last line: {lines[-1]}" if lines else "")
    return found


def locate(out, runs, bench, where):
    """Name and folder of the first run that holds bench at where (a corner or a seed's folder)."""
    for name in runs:
        folder = Path(out) / name / "spec" / bench / where
        if folder.is_dir():
            return name, folder
    return None, Path(out) / "spec" / bench / where


def corner_runs(out, runs, bench, names, corners=CORNERS):
    return {corner: read_run(locate(out, runs, bench, corner)[1], names) for corner in corners}


def seed_runs(out, runs, bench, names, corners=SEED_CORNERS):
    """Figures of every seed at each corner, as {corner: [run or reason, ...]}."""
    return {corner: [read_run(locate(out, runs, bench, f"{corner}_sample_{sample}")[1], names)
                     for sample in range(1, SAMPLES + 1)] for corner in corners}


def used(out, runs, bench, corners, seeds=False):
    """Names of the runs that give bench at corners, in the order of runs."""
    wheres = [f"{corner}_sample_{sample}" for corner in corners for sample in range(1, SAMPLES + 1)] if seeds \
        else corners
    found = {locate(out, runs, bench, where)[0] for where in wheres}
    return [name for name in runs if name in found]


def good(run):
    return not isinstance(run, str)


def source(out):
    """Netlist of the filter in a run, from the netlists that signoff wrote."""
    folder = Path(out) / "netlists"
    if (folder / "integrator1.spice").is_file():
        return EXTRACTED
    if (folder / "integrator1.schematic.spice").is_file():
        return SCHEMATIC
    return "unknown netlist"


# terms

def corner_terms(master, trim, alone, slow, late):
    """Each term that the nominal runs give at one corner, in percent of the wide cutoff, or the reason it is missing."""
    terms = {"quantisation": trim, "chosen": master, "one_code": master, "against_best": master,
             "tracking": master, "points": master, "edges": alone, "swap": alone}
    if good(trim):
        terms["quantisation"] = (trim["fc_wide_mhz"] / TARGETS["wide"] - 1) * 100
    if good(master):
        terms["chosen"] = (master["fc_master_wide_mhz"] / TARGETS["wide"] - 1) * 100
        terms["one_code"] = (master["fc_master_narrow_mhz"] / TARGETS["narrow"]
                             - master["fc_master_wide_mhz"] / TARGETS["wide"]) * 100
        if not good(trim):
            terms["against_best"] = terms["tracking"] = terms["points"] = trim
    if good(master) and good(trim):
        terms["against_best"] = (master["fc_master_wide_mhz"] / trim["fc_wide_mhz"] - 1) * 100
        cutoffs = [trim[f"fc_wide_{code}_mhz"] for code in range(CODES)]
        try:
            master_point = crossing_code([master[f"vd_mv_{code}"] for code in range(CODES)], master["vth_mv"])
            filter_point = crossing_code(cutoffs, TARGETS["wide"])
        except ValueError as error:
            terms["points"] = terms["tracking"] = str(error)
        else:
            step = local_step_pct(cutoffs, filter_point)
            terms["points"] = (master_point, filter_point, step)
            terms["tracking"] = tracking_pct(master_point, filter_point, step)
    for name, moved in (("edges", slow), ("swap", late)):
        if good(alone) and not good(moved):
            terms[name] = moved
        elif good(alone):
            key = f"vd_mv_{EDGE_CODE}"
            terms[name] = -((moved[key] / moved["vth_mv"]) / (alone[key] / alone["vth_mv"]) - 1) * 100
    return terms


def seed_terms(nominal, seeds, codes):
    """Offset and matching terms of every seed at one corner from its bank voltages at codes, in percent
    of the wide cutoff, with the failed seeds. Vr scales Vd and kVr alike, so the bank voltage is taken
    against the seed's own threshold, and against Vr where the run prints it."""
    terms = {"offset": [], "together": [], "net": [], "matching": [], "ladder": [], "one_code": [], "failed": []}
    if not good(nominal):
        terms["failed"].append(f"nominal run: {nominal}")
        return terms
    for sample, run in enumerate(seeds, 1):
        if not good(run):
            terms["failed"].append(f"seed {sample}: {run}")
            continue
        try:
            gain, offset = gain_and_offset([nominal[f"vd_mv_{code}"] / nominal["vth_mv"] for code in codes],
                                           [run[f"vd_mv_{code}"] / run["vth_mv"] for code in codes])
        except ValueError as error:
            terms["failed"].append(f"seed {sample}: {error}")
            continue
        terms["offset"].append(-offset * 100)
        terms["together"].append(-(gain - 1) * 100)
        terms["net"].append(-(gain + offset - 1) * 100)
        if "vr_mv" in nominal and "vr_mv" in run:
            gain, _ = gain_and_offset([nominal[f"vd_mv_{code}"] / nominal["vr_mv"] for code in codes],
                                      [run[f"vd_mv_{code}"] / run["vr_mv"] for code in codes])
            terms["matching"].append(-(gain - 1) * 100)
            terms["ladder"].append(((run["vth_mv"] / run["vr_mv"]) / (nominal["vth_mv"] / nominal["vr_mv"]) - 1) * 100)
        if "fc_master_narrow_mhz" in run and "fc_master_wide_mhz" in run:
            terms["one_code"].append((run["fc_master_narrow_mhz"] / TARGETS["narrow"]
                                      - run["fc_master_wide_mhz"] / TARGETS["wide"]) * 100)
    return terms


def comparator_terms(seeds, slope):
    """Each seed's held residue through the master's slope (mV per percent), with the failed seeds.
    A comparator that needs more than kVr keeps fewer bits and so raises the cutoff."""
    terms = {"comparator": [], "failed": []}
    for sample, run in enumerate(seeds, 1):
        if good(run):
            terms["comparator"].append(run["residue_mv"] / slope)
        else:
            terms["failed"].append(f"seed {sample}: {run}")
    return terms


# document

PAGE = """\
# Tuning loop error budget

This page is written by benches/budget.py and is committed with its generator. `make budget` makes the \
runs and writes the page, and the runs behind the figures below are listed under Runs.

The master decides each trial by the bank voltage Vd that its unit integrates in eight clock periods \
against the ladder's threshold kVr, and the search lands on the code just below the master's decision \
point in code. k is set so that this point lies half a code above the point where the filter's wide \
cutoff crosses 10 MHz, which makes the search pick the nearest code. Every term below is given as the \
error it makes in the tuned wide cutoff, in percent and with its sign, so a positive figure raises the \
cutoff.

## Terms

| term | measurement |
|---|---|
| quantisation | cutoff of the trim testbench's best code against 10 MHz |
| tracking | the master's decision point in code (vd_mv crossing vth_mv, linear between codes) against the filter's point (wide cutoff crossing 10 MHz), less half a code, times the local step |
| master offset after chopping | offset of the least-squares line of a seed's Vd / kVr against the nominal run's at the same codes |
| comparator residue | decision point less the sampled threshold with the ramp held 20 ns before the strobe, through the slope of Vd at the target |
| ladder ratio | a seed's kVr / Vr against the nominal run's |
| window edges and the chopper's swap | change of Vd / kVr at code {edge_code} when every control edge goes from 200 ps to 1 ns, and when the swap comes 200 ps late |
| one code for both bands | narrow cutoff error less wide cutoff error at the master's code |
| master and filter unit matching | gain of the least-squares line of a seed's Vd / Vr against the nominal run's, on the master's side only |

Vd is proportional to the master's G over C and so to the cutoff that it stands for, so 1 % of cutoff \
moves Vd / kVr by 0.01 at the target and Vd by vth_mv / 100. Vr scales Vd and kVr together, so a seed \
is judged by those ratios. The master's offset is read twice. Without the comparator the master_alone \
testbench gives Vd, kVr and Vr at codes {codes}. With it, the master testbench's own seeds give Vd and kVr \
at all 16 codes, and the offset then includes the charge of the comparator's plates on the bank, while the \
ladder ratio and the master's matching can only be read together. The offset and the gain of one line \
trade against each other where a seed's bank bits do not match, so the net shift of the master's decision \
(the line's value at the target) is given as well. A decision point outside codes 0 to 15 is extrapolated \
from the end pair, where the corner needs an end code.

## Results

{summary}

| term | budget (%) | {corner_heads} | worst (%) | run | netlist |
|---|---|{corner_rules}---|---|---|
{table}

Seed rows give the least and greatest figure of the ten seeds at a corner. {totals}

| corner | master's point (code) | filter's point (code) | local step (%) | slope (mV per %) |
|---|---|---|---|---|
{points}

## Mismatch seeds

{seeds_summary}

| corner | codes picked | wide cutoff (MHz) | narrow cutoff (MHz) | failed seeds |
|---|---|---|---|---|
{seeds_table}

## Runs

The trials of the master and the comparator run on the schematics of the tuner's cells and the bias \
tree, and the filter's cutoffs on the netlist that each row gives.

| run | commit | date | command |
|---|---|---|---|
{runs}
"""

def reason_text(reason):
    return "not run" if reason == NOT_RUN else failed_text(reason)


def cell(value, digits=2):
    if isinstance(value, str):
        return reason_text(value)
    return f"{value:+.{digits}f}"


def extreme_of(pairs):
    """The (figure, corner) pair of the largest magnitude, the first one on a tie, or (None, None)."""
    return max(pairs, key=lambda pair: abs(pair[0])) if pairs else (None, None)


def corner_row(name, budget, by_corner, run, netlist):
    cells = [cell(by_corner[corner]) if corner in by_corner else "not run" for corner in CORNERS]
    extreme, where = extreme_of([(by_corner[corner], corner) for corner in CORNERS
                                 if corner in by_corner and good(by_corner[corner])])
    worst_cell = f"{extreme:+.2f} ({where})" if extreme is not None else "none"
    budget_cell = "" if budget is None else f"{budget:g}"
    return f"| {name} | {budget_cell} | " + " | ".join(cells) + f" | {worst_cell} | {run} | {netlist} |", extreme


def seed_row(name, budget, by_corner, key, run, netlist=SCHEMATIC):
    cells, pairs = [], []
    for corner in CORNERS:
        if corner not in by_corner:
            cells.append("not run")
            continue
        figures = by_corner[corner][key]
        if not figures:
            failed = by_corner[corner]["failed"]
            cells.append(reason_text(failed[0].split(": ", 1)[-1]) if failed else "not run")
            continue
        cells.append(f"{min(figures):+.2f} to {max(figures):+.2f}")
        pairs.append((worst(figures), corner))
    extreme, where = extreme_of(pairs)
    worst_cell = f"{extreme:+.2f} ({where})" if extreme is not None else "none"
    budget_cell = "" if budget is None else f"{budget:g}"
    return f"| {name} | {budget_cell} | " + " | ".join(cells) + f" | {worst_cell} | {run} | {netlist} |", extreme


def build(out, commands):
    out = Path(out)
    runs = list(commands)

    master = corner_runs(out, runs, "master", MASTER)
    trim = corner_runs(out, runs, "trim_codes", TRIM)
    alone = corner_runs(out, runs, "master_alone", SWEEP)
    slow = corner_runs(out, runs, "master_slow_edges", SWEEP)
    late = corner_runs(out, runs, "master_late_swap", SWEEP)
    nominal = {corner: corner_terms(master[corner], trim[corner], alone[corner], slow[corner], late[corner])
               for corner in CORNERS}

    master_seeds = seed_runs(out, runs, "master", MASTER)
    with_comparator = {corner: seed_terms(master[corner], master_seeds[corner], range(CODES))
                       for corner in SEED_CORNERS}

    # The nominal reference comes from the run that holds the seeds where it has one, because a seeded
    # signoff sim runs no nominal case of a bench whose rows all carry samples.
    offsets_corners = [corner for corner in SEED_CORNERS
                       if any(locate(out, runs, bench, f"{corner}_sample_1")[0] for bench in ("master_alone", "comparator"))]
    alone_nominal = {}
    for corner in offsets_corners:
        holder = locate(out, runs, "master_alone", f"{corner}_sample_1")[0]
        name, folder = locate(out, [holder] if holder else [], "master_alone", corner)
        alone_nominal[corner] = read_run(folder if name else locate(out, runs, "master_alone", corner)[1], SWEEP)
    alone_seeds = seed_runs(out, runs, "master_alone", SWEEP, offsets_corners)
    comparator_seeds = seed_runs(out, runs, "comparator", COMPARATOR, offsets_corners)
    without = {corner: seed_terms(alone_nominal[corner], alone_seeds[corner], SWEEP_CODES)
               for corner in offsets_corners}
    comparator = {}
    for corner in offsets_corners:
        run = alone_nominal[corner]
        if good(run):
            comparator[corner] = comparator_terms(comparator_seeds[corner], run["vth_mv"] / 100)
        else:
            comparator[corner] = {"comparator": [], "failed": [f"master_alone nominal: {run}"]}

    def names(*pairs):
        found = []
        for bench, corners, seeds in pairs:
            found += [name for name in used(out, runs, bench, corners, seeds) if name not in found]
        return ", ".join(name for name in runs if name in found) or "none"

    def netlist(bench):
        for name in used(out, runs, bench, CORNERS):
            if name:
                return source(out / name)
        return "unknown netlist"

    filter_net, master_net = netlist("trim_codes"), netlist("master")
    trim_runs = names(("trim_codes", CORNERS, False))
    master_runs = names(("master", CORNERS, False))
    tracking_runs = names(("master", CORNERS, False), ("trim_codes", CORNERS, False))
    edge_runs = names(("master_alone", CORNERS, False), ("master_slow_edges", CORNERS, False))
    swap_runs = names(("master_alone", CORNERS, False), ("master_late_swap", CORNERS, False))
    alone_runs = names(("master_alone", offsets_corners, True))
    comparator_runs = names(("comparator", offsets_corners, True), ("master_alone", offsets_corners, False))
    seeds_runs = names(("master", SEED_CORNERS, True), ("master", SEED_CORNERS, False))
    lines, extremes = [], {}

    def add(line_and_extreme, key=None):
        line, extreme = line_and_extreme
        lines.append(line)
        if key:
            extremes.setdefault(key, []).append(extreme)

    def pick(name):
        return {corner: nominal[corner][name] for corner in CORNERS}

    add(corner_row("quantisation, trim testbench's best code", BUDGET["quantisation"], pick("quantisation"),
                   trim_runs, filter_net), "quantisation")
    add(corner_row("master's code against 10 MHz", None, pick("chosen"), master_runs, master_net))
    add(corner_row("master's code against the best code", None, pick("against_best"), tracking_runs, filter_net))
    add(corner_row("tracking", BUDGET["tracking"], pick("tracking"), tracking_runs,
                   f"{SCHEMATIC} master, {filter_net} filter"), "tracking")
    add(seed_row("master offset after chopping", BUDGET["master_offset"], without, "offset", alone_runs),
        "master_offset")
    add(seed_row("master offset with the comparator's plates", None, with_comparator, "offset", seeds_runs),
        "master_offset")
    add(seed_row("comparator residue", BUDGET["comparator"], comparator, "comparator", comparator_runs),
        "comparator")
    add(seed_row("ladder ratio", BUDGET["ladder"], without, "ladder", alone_runs), "ladder")
    add(corner_row("control edges at 1 ns", BUDGET["edges"], pick("edges"), edge_runs, SCHEMATIC))
    add(corner_row("swap 200 ps late", None, pick("swap"), swap_runs, SCHEMATIC))
    edge_figures = [abs(nominal[c]["edges"]) + abs(nominal[c]["swap"]) for c in CORNERS
                    if good(nominal[c]["edges"]) and good(nominal[c]["swap"])]
    extremes["edges"] = [max(edge_figures) if edge_figures else None]
    add(corner_row("one code for both bands", BUDGET["one_code"], pick("one_code"), master_runs, master_net),
        "one_code")
    add(seed_row("one code for both bands, seeds", None, with_comparator, "one_code", seeds_runs, master_net),
        "one_code")
    add(seed_row("master unit and bank matching, master side", BUDGET["matching"], without, "matching",
                 alone_runs), "matching")
    add(seed_row("ladder ratio and master matching together", None, with_comparator, "together", seeds_runs))
    add(seed_row("master's decision point on the seeds, net", None, with_comparator, "net", seeds_runs))

    faults = []
    for corner in CORNERS:
        for name in ("quantisation", "chosen", "tracking", "edges", "swap"):
            if not good(nominal[corner][name]):
                faults.append(f"{corner} {name}: {nominal[corner][name]}")
    for label, group in (("master seeds", with_comparator), ("master_alone seeds", without),
                         ("comparator seeds", comparator)):
        faults += [f"{label} {corner} {failure}" for corner in group for failure in group[corner]["failed"]]
    missing_runs = [corner for corner in SEED_CORNERS if corner not in offsets_corners]
    if missing_runs:
        faults.append(f"offsets not run at {', '.join(missing_runs)}")

    measured = {}
    for name in BUDGET:
        found = [value for value in extremes.get(name, []) if value is not None]
        if found:
            measured[name] = worst(found)
    budget_linear, budget_combined = totals(BUDGET)
    missing_terms = [name for name in BUDGET if name not in measured]
    if missing_terms:
        total_text = (f"The budget adds to {budget_linear:.2f} % linearly and {budget_combined:.2f} % as it is "
                      f"combined. No measured total is given, because {', '.join(missing_terms)} "
                      f"{'has' if len(missing_terms) == 1 else 'have'} no figure.")
    else:
        linear, combined = totals(measured)
        total_text = (f"With each term at its worst, the measured terms add to {linear:.2f} % linearly and to "
                      f"{combined:.2f} % with quantisation and tracking added and the rest as a root sum of "
                      f"squares, against {budget_linear:.2f} % and {budget_combined:.2f} % in the budget and the "
                      f"{LIMIT_PCT:g} % of the cutoff limits. The edge term adds the edge and swap figures, and the "
                      "master offset takes the larger of its two readings.")
    outcome = tuned_errors(master, master_seeds)
    if outcome:
        total_text += " " + outcome

    points = []
    for corner in CORNERS:
        found = nominal[corner]["points"]
        slope = f"{alone[corner]['vth_mv'] / 100:.3f}" if good(alone[corner]) else reason_text(alone[corner])
        if isinstance(found, str):
            points.append(f"| {corner} | {reason_text(found)} | | | {slope} |")
            continue
        master_point, filter_point, step = found
        points.append(f"| {corner} | {master_point:.3f} | {filter_point:.3f} | {step:.2f} | {slope} |")

    seeds_lines, outside = [], []
    for corner in SEED_CORNERS:
        found_seeds = master_seeds[corner]
        ran = [run for run in found_seeds if good(run)]
        failed = [str(sample) for sample, run in enumerate(found_seeds, 1) if not good(run)]
        if not ran:
            seeds_lines.append(f"| {corner} | none ran | | | {', '.join(failed)} |")
            continue
        codes = sorted({int(run["code"]) for run in ran})
        wide = [run["fc_master_wide_mhz"] for run in ran]
        narrow = [run["fc_master_narrow_mhz"] for run in ran]
        for sample, run in enumerate(found_seeds, 1):
            if good(run) and not (9.6 <= run["fc_master_wide_mhz"] <= 10.4
                                  and 1.92 <= run["fc_master_narrow_mhz"] <= 2.08):
                outside.append(f"{corner} seed {sample}")
        seeds_lines.append(f"| {corner} | {', '.join(str(code) for code in codes)} | {min(wide):.3f} to "
                           f"{max(wide):.3f} | {min(narrow):.4f} to {max(narrow):.4f} | {', '.join(failed) or 'none'} |")
    ran_count = sum(good(run) for found_seeds in master_seeds.values() for run in found_seeds)
    seeds_summary = (f"The master testbench ran {ran_count} of its {SAMPLES * len(SEED_CORNERS)} seeds (run "
                     f"{names(('master', SEED_CORNERS, True))}), and its cutoffs come from the {master_net} netlist. ")
    if outside:
        seeds_summary += (f"The cutoffs of {', '.join(outside)} lie outside the limits (9.6 to 10.4 MHz wide, "
                          "1.92 to 2.08 MHz narrow).")
        faults += [f"seed outside the limits: {name}" for name in outside]
    elif ran_count:
        seeds_summary += ("Every seed that ran tuned both bands within the limits (9.6 to 10.4 MHz wide, "
                          "1.92 to 2.08 MHz narrow).")

    stamps = {}
    for name in runs:
        try:
            stamps[name] = read_stamp(out / f"{name}.commit")
        except ValueError as error:
            stamps[name] = ("not recorded", "not recorded")
            faults.append(str(error))

    summary = ("Every run that the table needs finished." if not faults else
               f"{len(faults)} runs or figures are missing or failed, and each cell names the reason.")
    listing = "\n".join(f"| {name} | {stamps[name][0]} | {stamps[name][1]} | `{commands[name]}` |" for name in runs)
    text = PAGE.format(
        codes=", ".join(str(code) for code in SWEEP_CODES), edge_code=EDGE_CODE, summary=summary,
        corner_heads=" | ".join(f"{corner} (%)" for corner in CORNERS), corner_rules="---|" * len(CORNERS),
        table="\n".join(lines), totals=total_text, points="\n".join(points), seeds_summary=seeds_summary,
        seeds_table="\n".join(seeds_lines), runs=listing)
    return text, faults


def tuned_errors(master, master_seeds):
    """Sentence on the worst tuned cutoff error of each band over the nominal corners and the seeds."""
    cases = [(corner, run) for corner, run in master.items() if good(run)]
    cases += [(f"{corner} seed {sample}", run) for corner, runs in master_seeds.items()
              for sample, run in enumerate(runs, 1) if good(run)]
    if not cases:
        return ""
    parts = []
    for band in ("wide", "narrow"):
        errors = [((run[f"fc_master_{band}_mhz"] / TARGETS[band] - 1) * 100, where) for where, run in cases]
        error, where = extreme_of(errors)
        parts.append(f"{error:+.2f} % in the {band} band ({where})")
    return (f"The tuned cutoffs themselves, over {len(cases)} master runs at the corners and on the seeds, err by "
            f"at most {parts[0]} and {parts[1]}, because the worst cases of the terms do not meet in one part "
            "and one code for both bands moves only the narrow band.")


def read_stamp(path):
    """Commit and date that the make target wrote before a run, as 'commit date'."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist, so the run's commit is not known")
    fields = path.read_text().split()
    if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", fields[0]) \
            or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", fields[1]):
        raise ValueError(f"{path} does not hold a commit and a date")
    return fields[0], fields[1]


def main(out, output, *pairs):
    if not pairs or len(pairs) % 2:
        sys.exit("usage: python3 -m benches.budget OUT OUTPUT RUN COMMAND [RUN COMMAND ...]")
    text, faults = build(out, dict(zip(pairs[::2], pairs[1::2])))
    Path(output).write_text(text)
    print(f"budget written to {output}" + (f", {len(faults)} missing or failed" if faults else ""))
    for fault in faults[:10]:
        print(f"  {fault}")
    if faults:
        sys.exit(1)


if __name__ == "__main__":
    main(*sys.argv[1:])
