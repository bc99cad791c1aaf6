"""Figures of each block's shortest testbench at the crossings of the ranges, as a table in a document."""
import datetime
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings.toml")

BENCHES = {
    "ota": ("ota", ["g_us", "cm_error_mv", "phase_10mhz_deg"]),
    "capbank": ("capbank", ["c_wide_code0_pf", "c_narrow_code0_pf", "ratio_narrow_wide", "trim_span",
                            "step_max_pct", "lead_deg_narrow", "c1_wide_code0_pf"]),
    "startup": ("bias", ["settle_us", "end_cm_offset_mv", "supply_error_pct"]),
    "function": ("filter", ["gain_db"]),
    "trim": ("filter", ["fc_wide_mhz", "fc_narrow_mhz", "best_code_wide", "best_code_narrow",
                        "fc_wide_untrimmed_mhz", "step_max_pct", "end_margin_pct", "passband_dev_db",
                        "atten_20mhz_db"]),
}

RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
VERDICT = re.compile(r"^row \w+, ")
VERDICT_OK = re.compile(r"^row \w+, (met|measured) ")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?);", re.MULTILINE)
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")

DOCUMENT = """\
# Crossings

The locked corners pair slow devices with a low supply and worst-case passives, and fast devices with \
a high supply and best-case passives. The ranges of the specification allow other combinations, and \
each block's shortest testbench is run once at every one of them before the corners count as closed. \
Slow and cold (ss_cold) is already judged in CI and is not repeated here. This page is written by \
benches/crossings.py from the output of `make crossings`.

## Corners

| crossing | process | passives | vdd (V) | temperature (C) |
|---|---|---|---|---|
{crossings}

The passives (res, cap and hbt) take bcs or wcs together. Where the passives are swapped against the \
devices, the supply stays at the one that the locked corner of the same process has.

## Testbenches

| block | testbench | figures |
|---|---|---|
| ota | ota | port transconductance at 1 MHz, output common mode against vcm, phase at 10 MHz |
| capbank | capbank | bank capacitances, band ratio, trim span, largest step, lead at 2 MHz |
| bias | startup | settling after the supply ramp, end state against vcm and against the supply current of the power testbench |
| filter | function | current gain at 1 MHz, wide band, code 6 |
| filter | trim | cutoffs at the best code, code 6 in the wide band, step, passband and attenuation |

The start-up testbench prints settle_us only when the common mode of every node ends within 60 mV \
of vcm and the supply current within 20 % of the one that the power testbench's setup draws at the \
same corner. Otherwise it prints the reason, and settle_us is listed as missing.

Each row of the specification is judged by signoff over all six crossings at once, and its line \
names the worst crossing. A figure that a run did not print is listed as missing, and a run that \
failed is listed with the reason that signoff gave.

## Results

Run on {date} with `make crossings`, which executes the command below. {netlists}

    {command}

{summary}

### Rows

{verdicts}

### Figures

| block | testbench | crossing | figure | value |
|---|---|---|---|---|
{table}
"""


def crossings(path=CONFIG):
    """Corners that the crossings configuration adds to the locked ones, by name."""
    return {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}


def results(text, names):
    """Figures or the failure of every bench and corner from the output of signoff sim."""
    runs = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match[1] not in BENCHES or match[2] not in names:
            continue
        body = match[3]
        pairs = PAIR.findall(body)
        if pairs and ", ".join(f"{name}={value}" for name, value in pairs) == body.strip():
            runs[match[1], match[2]] = dict(pairs)
        else:
            runs[match[1], match[2]] = body.strip()
    return runs


def rows(runs, names):
    """Table rows of every figure, in the order of the benches and the crossings."""
    table = []
    for bench, (block, figures) in BENCHES.items():
        for crossing in names:
            run = runs.get((bench, crossing))
            if run is None:
                table.append((block, bench, crossing, "all", "not run"))
            elif isinstance(run, str):
                table.append((block, bench, crossing, "all", "failed: " + run.replace("|", "/")))
            else:
                for figure in figures:
                    table.append((block, bench, crossing, figure, run.get(figure, "missing")))
    return table


def verdicts(text):
    """The row lines that signoff prints over the crossings, which judge each figure against its limit."""
    return [line.strip() for line in text.splitlines() if VERDICT.match(line.strip())]


def failures(table, lines):
    """Runs that failed, figures that are missing and rows that signoff did not find met."""
    bad = [f"{row[1]}.{row[3]} at {row[2]}: {row[4]}" for row in table
           if row[4] in ("not run", "missing") or row[4].startswith("failed")]
    bad += [line for line in lines if not VERDICT_OK.match(line)]
    return bad


def netlists(text):
    match = NETLISTS.search(text)
    if not match:
        return "signoff named no netlists."
    return (f"Netlists used: {match[1][0].lower()}{match[1][1:]}, and the extraction of every drawn cell "
            "(integrator1).")


def document(corners, table, lines, command, date, note):
    listing = "\n".join(f"| {name} | {corner['process']} | {corner['res']} | {corner['vdd']:g} | {corner['temp']:g} |"
                        for name, corner in corners.items())
    figures = "\n".join("| " + " | ".join(row) + " |" for row in table)
    bad = failures(table, lines)
    summary = (f"{len(bad)} runs, figures or rows failed or were missed." if bad
               else "Every run finished, every figure was printed and signoff found every row met.")
    return DOCUMENT.format(crossings=listing, date=date, command=command, netlists=note, summary=summary,
                           verdicts="\n".join(f"    {line}" for line in lines) or "    (none printed)",
                           table=figures)


def main(log, command, output):
    corners = crossings()
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    text = text.replace(f"{Path.cwd().resolve()}/", "")
    table = rows(results(text, corners), corners)
    lines = verdicts(text)
    Path(output).write_text(document(corners, table, lines, command, datetime.date.today().isoformat(), netlists(text)))
    bad = failures(table, lines)
    print(f"{len(table)} figures, {len(lines)} rows, {len(bad)} failed or missed, written to {output}")
    if bad or not lines:
        sys.exit(1)


if __name__ == "__main__":
    main(*sys.argv[1:4])
