"""The model's trim sweep and two-tone IM3 records, as documents and pictures, from the run folders of signoff sim."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import trim
from benches.crossings import netlists
from benches.im3 import AMPLITUDE, PLANS, TONES_START
from secleap.spice import read_table, values

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BANDS = ["wide", "narrow"]
LIMITS = {"wide": (9.6, 10.4), "narrow": (1.92, 2.08)}
CODES = 16
FIGURE_SIZE = (800 / 90, 350 / 90)
DPI = 90

TRIM_SWEEP = """\
# Trim sweep of the model

This page is written by benches/records.py from the output of `make trim-sweep`.

The model filter is the leap-frog of eight Verilog-A units, each with the transconductance, cubic term, \
excess phase, output conductance and capacitances that block simulations of the unit give at the corner. \
Every node takes the capacitance per side that the same block simulations measure on its bank at each code, \
with the estimated wire load, and node 1 takes the admittance that integrator 1 shows in them. The sweep runs \
the model filter at all 16 trim codes in both bands at the five locked corners. The cutoff is the -3 dB \
frequency of the current gain in the test environment of the trim testbench (ac, 10 kHz to 40 MHz, 100 \
points per decade). The best code of a corner is the one whose cutoff lies nearest the target (10 MHz wide, \
2 MHz narrow), the lower code on a tie.

## Results

Run on {date} with `make trim-sweep`, which executes the command below. Every figure comes from the model, \
whose parameters are taken from block simulations of the {netlists}

    {command}

{summary}

Cutoffs in MHz, best code of each corner in bold.

| band | corner | {codes} | best code |
|---|---|{rules}---|
{table}

![Cutoff of the model against trim code at every corner, with the cutoff limits](trim_sweep.png)
"""

IM3 = """\
# Two-tone intermodulation

This page is written by benches/records.py from the output of `make im3` and `make im3-transistor`.

The input current source of the filter carries two tones of {amplitude:g} uA peak each, in the test \
environment of the trim testbench (the mixer source of 200 kOhm and 0.2 pF a side, and the next-stage load \
at the output). Each band has its own pair of tones on a common base frequency, so that one base cycle \
holds whole cycles of both tones and of the third-order products 2f1-f2 and 2f2-f1.

| band | f1 (MHz) | f2 (MHz) | 2f1-f2 (MHz) | 2f2-f1 (MHz) | base (kHz) | settling (us) | window (us) |
|---|---|---|---|---|---|---|---|
{plans}

The window is the last base cycle of the transient, after the settling time. IM3 is the larger of the two \
products relative to the smaller of the two output tones, extracted by secleap/intermod.py. The model runs \
at its own best code in each band at each corner.

{sections}
"""

MODEL_SECTION = """\
## Model at the locked corners

Run on {date} with `make im3`, which executes the command below. Every figure comes from the model, whose \
parameters are taken from block simulations of the {netlists}

    {command}

{summary}

| corner | band | code | cutoff (MHz) | tone 1 (uA) | tone 2 (uA) | 2f1-f2 (dBc) | 2f2-f1 (dBc) | IM3 (dBc) |
|---|---|---|---|---|---|---|---|---|
{table}

![IM3 of the model at every corner, and the output spectrum at tt in the wide band](im3.png)
"""

TRANSISTOR_SECTION = """\
## Transistor point

Run on {date} with `make im3-transistor`, which executes the command below. The point is taken in the \
wide band at tt only, and the narrow band and the other corners are not run on the transistors. The \
transistor filter is ramped up from a zero supply over 1 us, and the tones start at {start:g} us, after \
start-up. Its code is the transistor filter's best wide-band code, which the same run finds from the ac \
response at every code. The model runs at the same code in the same run, from block simulations of the same \
netlists. {netlists}

    {command}

{summary}
"""

TRANSISTOR_NOT_RUN = """\
## Transistor point

The transistor point has not been run. `make im3-transistor` runs it.
"""

HEADING = re.compile(r"^## (.+)$", re.MULTILINE)


def corner_runs(out, bench, log_text, names):
    """The figures of every corner whose command printed all of names, or the reason it has none."""
    runs = {}
    for corner in CORNERS:
        command_log = Path(out) / "spec" / bench / corner / "command.log"
        found = values(command_log.read_text(errors="replace")) if command_log.is_file() else {}
        if all(name in found for name in names):
            runs[corner] = found
        else:
            runs[corner] = failure(log_text, bench, corner, command_log)
    return runs


def failure(log_text, bench, corner, command_log):
    """The line in which signoff gave the reason of a failed run, or the last line the command printed."""
    for line in log_text.splitlines():
        if line.startswith(f"{bench} {corner}: ") and "=" not in line.split(": ", 1)[1].split(",")[0]:
            return line.split(": ", 1)[1].strip()
    if command_log.is_file():
        lines = [line.strip() for line in command_log.read_text(errors="replace").splitlines() if line.strip()]
        if lines:
            return lines[-1]
    return "not run, signoff left no output"


def cutoffs(figures, band):
    return [figures[f"fc_model_{band}_{code}_mhz"] for code in range(CODES)]


def trim_names():
    return [f"fc_model_{band}_{code}_mhz" for band in BANDS for code in range(CODES)]


def failed_text(reason):
    return "failed: " + reason.replace("|", "/")


def trim_table(runs):
    lines = []
    for band in BANDS:
        digits = 2 if band == "wide" else 3
        for corner in CORNERS:
            run = runs[corner]
            if isinstance(run, str):
                lines.append(f"| {band} | {corner} | {failed_text(run)} |" + " |" * CODES)
                continue
            values_mhz = cutoffs(run, band)
            best = trim.best_code(values_mhz, trim.TARGETS[band] / 1e6)
            cells = [f"**{value:.{digits}f}**" if code == best else f"{value:.{digits}f}"
                     for code, value in enumerate(values_mhz)]
            lines.append(f"| {band} | {corner} | " + " | ".join(cells) + f" | {best} |")
    return "\n".join(lines)


def trim_summary(runs):
    failed = [corner for corner in CORNERS if isinstance(runs[corner], str)]
    sentences = [f"{len(failed)} of the five corners failed ({', '.join(failed)}), and each is listed with the "
                 "reason that signoff gave." if failed else "Every corner ran."]
    outside = []
    for corner in CORNERS:
        if corner in failed:
            continue
        for band in BANDS:
            values_mhz = cutoffs(runs[corner], band)
            best = trim.best_code(values_mhz, trim.TARGETS[band] / 1e6)
            low, high = LIMITS[band]
            if not low <= values_mhz[best] <= high:
                outside.append(f"{corner} in the {band} band (code {best}, {values_mhz[best]:.3f} MHz)")
    if outside:
        sentences.append("No code brings the cutoff within the limits (9.6 to 10.4 MHz wide, 1.92 to 2.08 MHz "
                         "narrow) at " + ", ".join(outside) + ".")
    elif len(failed) < len(CORNERS):
        sentences.append("At every corner that ran, the best code of each band lies within the limits "
                         "(9.6 to 10.4 MHz wide, 1.92 to 2.08 MHz narrow).")
    return " ".join(sentences)


def trim_picture(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    codes = np.arange(CODES)
    for axis, band in zip(axes, BANDS):
        low, high = LIMITS[band]
        axis.axhspan(low, high, color="0.5", alpha=0.15)
        for limit in (low, high):
            axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
        for corner in CORNERS:
            run = runs[corner]
            if isinstance(run, str):
                continue
            values_mhz = cutoffs(run, band)
            best = trim.best_code(values_mhz, trim.TARGETS[band] / 1e6)
            line, = axis.plot(codes, values_mhz, marker=".", linewidth=1, label=corner)
            axis.plot(best, values_mhz[best], "o", color=line.get_color(), markersize=7, fillstyle="none")
        axis.set(xlabel="trim code", ylabel="cutoff (MHz)", title=f"{band} band, best code circled",
                 xticks=codes[::3])
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "generated by benches/records.py (make trim-sweep)"})
    plt.close(figure)


def write_trim_sweep(out, command, date, output):
    out, output = Path(out), Path(output)
    log_text = relative(Path(f"{out}.log"))
    runs = corner_runs(out, "trim_sweep", log_text, trim_names())
    output.write_text(TRIM_SWEEP.format(
        date=date, netlists=used(log_text), command=command, summary=trim_summary(runs),
        codes=" | ".join(str(code) for code in range(CODES)), rules="---|" * CODES, table=trim_table(runs)))
    trim_picture(runs, output.with_suffix(".png"))
    return [corner for corner in CORNERS if isinstance(runs[corner], str)]


def relative(log):
    text = log.read_text(errors="replace") if log.is_file() else ""
    return text.replace(f"{Path.cwd().resolve()}/", "")


def used(log_text):
    """The netlists as a sentence ending that follows 'block simulations of the'."""
    sentence = netlists(log_text)
    if sentence.startswith("Netlists used: "):
        return sentence[len("Netlists used: "):]
    return "netlists that signoff chose, which its output does not name."


def im3_names(prefix):
    return [f"{prefix}_dbc", f"{prefix}_tone1_ua", f"{prefix}_tone2_ua", f"{prefix}_lower_dbc", f"{prefix}_upper_dbc"]


def model_rows(runs):
    lines = []
    for corner in CORNERS:
        run = runs[corner]
        if isinstance(run, str):
            lines.append(f"| {corner} | both | {failed_text(run)} |" + " |" * 6)
            continue
        for band in BANDS:
            prefix = f"im3_{band}"
            lines.append(f"| {corner} | {band} | {run[f'best_code_{band}']:.0f} | {run[f'fc_model_{band}_mhz']:.3f} | "
                         f"{run[prefix + '_tone1_ua']:.3f} | {run[prefix + '_tone2_ua']:.3f} | "
                         f"{run[prefix + '_lower_dbc']:.1f} | {run[prefix + '_upper_dbc']:.1f} | "
                         f"{run[prefix + '_dbc']:.1f} |")
    return "\n".join(lines)


def model_summary(runs):
    good = [corner for corner in CORNERS if not isinstance(runs[corner], str)]
    failed = [corner for corner in CORNERS if corner not in good]
    sentences = [f"{len(failed)} of the five corners failed ({', '.join(failed)}), and each is listed with the "
                 "reason that signoff gave." if failed else "Every corner ran."]
    for band in BANDS:
        if good:
            worst = max(good, key=lambda corner: runs[corner][f"im3_{band}_dbc"])
            sentences.append(f"The worst IM3 in the {band} band is {runs[worst][f'im3_{band}_dbc']:.1f} dBc, "
                             f"at {worst}.")
    return " ".join(sentences)


def spectrum(path, base, top):
    """Line amplitudes at the multiples of base up to top over the last base cycle, by linear resampling."""
    table = read_table(path, 2)
    t, y = table[:, 0], table[:, 1]
    points = 4096
    grid = t[-1] - (1 / base) * (1 - np.arange(points) / points)
    amplitudes = 2 * np.abs(np.fft.rfft(np.interp(grid, t, y))) / points
    count = int(round(top / base))
    return base * np.arange(1, count + 1), amplitudes[1:count + 1]


def im3_picture(runs, out, path):
    figure, (levels, lines) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    good = [corner for corner in CORNERS if not isinstance(runs[corner], str)]
    for band, marker in zip(BANDS, ("o", "s")):
        levels.plot([CORNERS.index(corner) for corner in good], [runs[corner][f"im3_{band}_dbc"] for corner in good],
                    marker, label=f"{band} band")
    levels.set(xticks=range(len(CORNERS)), xticklabels=CORNERS, ylabel="IM3 (dBc)",
               title="model at its best code per corner")
    levels.grid(True, alpha=0.3)
    levels.legend(fontsize=8)

    plan = PLANS["wide"]
    waveform = Path(out) / "spec" / "im3" / "tt" / "im3_wide.dat"
    if "tt" in good and waveform.is_file():
        freq, amplitude = spectrum(waveform, plan.base, 2 * (2 * plan.f2 - plan.f1))
        reference = min(amplitude[freq == plan.f1][0], amplitude[freq == plan.f2][0])
        level = 20 * np.log10(np.maximum(amplitude, 1e-30) / reference)
        lines.vlines(freq / 1e6, -120, level, color="tab:blue")
        lines.set(ylim=(-120, 10))
    else:
        lines.text(0.5, 0.5, "no waveform at tt", ha="center", transform=lines.transAxes)
    lines.set(xlabel="frequency (MHz)", ylabel="dB against the smaller tone", title="output spectrum, tt, wide band")
    lines.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "generated by benches/records.py (make im3)"})
    plt.close(figure)


def transistor_summary(run):
    if isinstance(run, str):
        return f"The run failed: {run}"
    rows = ["| filter | code | tone 1 (uA) | tone 2 (uA) | 2f1-f2 (dBc) | 2f2-f1 (dBc) | IM3 (dBc) |",
            "|---|---|---|---|---|---|---|"]
    for name, prefix in (("transistors", "im3_transistor"), ("model", "im3_model")):
        rows.append(f"| {name} | {run['best_code_transistor']:.0f} | {run[prefix + '_tone1_ua']:.3f} | "
                    f"{run[prefix + '_tone2_ua']:.3f} | {run[prefix + '_lower_dbc']:.1f} | "
                    f"{run[prefix + '_upper_dbc']:.1f} | {run[prefix + '_dbc']:.1f} |")
    distance = run["im3_distance_db"]
    side = "above" if distance > 0 else "below"
    rows.append("")
    rows.append(f"The transistor filter's cutoff at code {run['best_code_transistor']:.0f} is "
                f"{run['fc_transistor_mhz']:.3f} MHz. Its IM3 lies {abs(distance):.1f} dB {side} the model's "
                "at the same corner and code.")
    return "\n".join(rows)


def sections(text):
    """The level-two sections of a document, by heading."""
    found = {}
    marks = list(HEADING.finditer(text))
    for mark, following in zip(marks, marks[1:] + [None]):
        found[mark[1]] = text[mark.start():following.start() if following else len(text)].strip() + "\n"
    return found


def write_im3(kind, out, command, date, output):
    """Rewrite the section of kind (model or transistor) in the IM3 document, keeping the other one."""
    out, output = Path(out), Path(output)
    log_text = relative(Path(f"{out}.log"))
    kept = sections(output.read_text()) if output.is_file() else {}
    model = kept.get("Model at the locked corners", "## Model at the locked corners\n\n"
                                                    "The model's record has not been run. `make im3` runs it.\n")
    transistor = kept.get("Transistor point", TRANSISTOR_NOT_RUN)

    if kind == "model":
        names = [name for band in BANDS for name in (f"best_code_{band}", f"fc_model_{band}_mhz",
                                                     *im3_names(f"im3_{band}"))]
        runs = corner_runs(out, "im3", log_text, names)
        model = MODEL_SECTION.format(date=date, netlists=used(log_text), command=command,
                                     summary=model_summary(runs), table=model_rows(runs))
        im3_picture(runs, out, output.with_suffix(".png"))
        failed = [corner for corner in CORNERS if isinstance(runs[corner], str)]
    else:
        names = ["best_code_transistor", "fc_transistor_mhz", "im3_distance_db",
                 *im3_names("im3_transistor"), *im3_names("im3_model")]
        run = corner_runs(out, "im3_transistor", log_text, names)["tt"]
        transistor = TRANSISTOR_SECTION.format(date=date, start=TONES_START * 1e6, netlists=netlists(log_text),
                                               command=command, summary=transistor_summary(run))
        failed = ["tt"] if isinstance(run, str) else []

    plans = "\n".join(f"| {band} | {plan.f1 / 1e6:g} | {plan.f2 / 1e6:g} | {(2 * plan.f1 - plan.f2) / 1e6:g} | "
                      f"{(2 * plan.f2 - plan.f1) / 1e6:g} | {plan.base / 1e3:g} | {plan.settle * 1e6:g} | "
                      f"{plan.window * 1e6:g} |" for band, plan in PLANS.items())
    output.write_text(IM3.format(amplitude=AMPLITUDE * 1e6, plans=plans,
                                 sections=model.strip() + "\n\n" + transistor.strip()).rstrip() + "\n")
    return failed


def main(kind, out, command, date, output):
    if kind == "trim-sweep":
        failed = write_trim_sweep(out, command, date, output)
    elif kind in ("im3", "im3-transistor"):
        failed = write_im3("model" if kind == "im3" else "transistor", out, command, date, output)
    else:
        sys.exit(f"unknown record {kind}, expected trim-sweep, im3 or im3-transistor")
    print(f"{kind} written to {output}" + (f", failed at {', '.join(failed)}" if failed else ""))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main(*sys.argv[1:6])
