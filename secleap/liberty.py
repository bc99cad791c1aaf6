"""Leakage and clock energy of a gate netlist from a Liberty library of the kit's standard cells."""
import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(
    r"(?P<space>\s+|\\\s*\n)"
    r"|(?P<comment>/\*.*?\*/|//[^\n]*)"
    r"|(?P<string>\"[^\"]*\")"
    r"|(?P<symbol>[(){}:;,])"
    r"|(?P<word>[^\s(){}:;,\"\\]+)",
    re.DOTALL,
)
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)(W|V|F|s)\s*$", re.IGNORECASE)

# libraries by process, as the flow uses them
LIBRARIES = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Cell:
    leakage: float
    clock_energy: float


@dataclass
class Library:
    name: str
    voltage: float
    cells: dict


def tokens(text):
    result, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group(0)
        if kind in ("word", "string", "symbol"):
            result.append((kind, value.strip('"') if kind == "string" else value, line))
        line += value.count("\n")
        position = match.end()
    return result


def parse(text):
    """The library group of a Liberty text, with its attributes and nested groups."""
    items = tokens(text)
    index = 0

    def peek():
        return items[index] if index < len(items) else ("end", "", items[-1][2] if items else 1)

    def take(kind=None, value=None):
        nonlocal index
        token = peek()
        if token[0] == "end":
            raise LibertyError(f"line {token[2]}: the file ends inside a group")
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            raise LibertyError(f"line {token[2]}: expected {value or kind}, found {token[1]!r}")
        index += 1
        return token

    def body(group):
        while peek()[1] != "}":
            name = take("word")[1]
            if peek()[1] == ":":
                take(value=":")
                kind, value, _ = peek()
                if kind not in ("word", "string"):
                    raise LibertyError(f"line {peek()[2]}: attribute {name} has no value")
                take()
                take(value=";")
                group.attributes[name] = value
                continue
            take(value="(")
            args = []
            while peek()[1] != ")":
                kind, value, line = take()
                if kind == "symbol" and value != ",":
                    raise LibertyError(f"line {line}: unexpected {value!r} in the arguments of {name}")
                if value != ",":
                    args.append(value)
            take(value=")")
            if peek()[1] == "{":
                take(value="{")
                child = Group(name, args)
                body(child)
                take(value="}")
                group.groups.append(child)
            else:
                take(value=";")
                group.attributes[name] = args

    top = Group("", [])
    take("word", "library")
    take(value="(")
    top.kind, top.args = "library", [take()[1]]
    take(value=")")
    take(value="{")
    body(top)
    take(value="}")
    if peek()[0] != "end":
        raise LibertyError(f"line {peek()[2]}: text after the library group")
    return top


def unit(text, base):
    """Value in SI units of a unit string such as 1pW, for the base letter W, V or s."""
    match = UNIT.match(text)
    if not match or match.group(3).lower() != base.lower():
        raise LibertyError(f"unit {text!r} is not a multiple of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def number(group, name):
    if name not in group.attributes:
        raise LibertyError(f"{group.kind} {' '.join(group.args)} has no {name}")
    try:
        return float(group.attributes[name])
    except (TypeError, ValueError):
        raise LibertyError(f"{name} of {group.kind} {' '.join(group.args)} is not a number") from None


def floats(text, what):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what} holds something that is not a number: {text!r}") from None


def corner_value(table, templates, what):
    """Table entry at the smallest index of each axis: the shortest transition and the lightest load."""
    rows = [floats(row, what) for row in table.attributes.get("values", [])]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise LibertyError(f"{what} has no values or ragged rows")
    if table.args and table.args[0] == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{what} is scalar but holds more than one value")
        return rows[0][0]
    template = templates.get(table.args[0] if table.args else None)
    indices = []
    for axis in ("index_1", "index_2"):
        given = table.attributes.get(axis) or (template.attributes.get(axis) if template else None)
        indices.append(floats(given[0], what) if given else None)
    if len(rows) == 1 and indices[1] is None:
        values = rows[0]
        first = indices[0] or [0.0] * len(values)
        if len(first) != len(values):
            raise LibertyError(f"{what} has {len(values)} values against {len(first)} indices")
        return values[first.index(min(first))]
    if indices[0] is None or indices[1] is None or len(indices[0]) != len(rows) or len(indices[1]) != len(rows[0]):
        raise LibertyError(f"{what} does not match its indices")
    return rows[indices[0].index(min(indices[0]))][indices[1].index(min(indices[1]))]


def clock_energy(cell, templates):
    """Internal energy of one clock period at the cell's clock pins, rise plus fall. The group without a
    when condition is the library's own default state; without one, the largest state is taken."""
    total = 0.0
    for pin in cell.children("pin"):
        if pin.attributes.get("clock") != "true":
            continue
        found = []
        for power in pin.children("internal_power"):
            what = f"internal_power of pin {pin.args[0]} of {cell.args[0]}"
            tables = {table.kind: table for table in power.groups}
            if "rise_power" not in tables or "fall_power" not in tables:
                raise LibertyError(f"{what} lacks rise_power or fall_power")
            energy = corner_value(tables["rise_power"], templates, what) + corner_value(tables["fall_power"], templates, what)
            found.append(("when" in power.attributes, energy))
        if not found:
            raise LibertyError(f"clock pin {pin.args[0]} of {cell.args[0]} has no internal_power")
        default = [energy for conditional, energy in found if not conditional]
        total += default[0] if default else max(energy for _, energy in found)
    return total


def read(path):
    """Supply voltage and, for every cell, its leakage power in W and its clock energy per period in J."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} does not exist")
    library = parse(path.read_text(errors="replace"))
    attributes = library.attributes
    for name in ("leakage_power_unit", "voltage_unit", "capacitive_load_unit"):
        if name not in attributes:
            raise LibertyError(f"{path} has no {name}")
    leakage_unit = unit(attributes["leakage_power_unit"], "W")
    volt = unit(attributes["voltage_unit"], "V")
    load = attributes["capacitive_load_unit"]
    if len(load) != 2 or load[1].lower() not in ("ff", "pf"):
        raise LibertyError(f"{path}: capacitive_load_unit {load} is not in ff or pf")
    farad = float(load[0]) * (1e-15 if load[1].lower() == "ff" else 1e-12)
    energy_unit = farad * volt * volt
    voltage = number(library, "nom_voltage") * volt
    templates = {group.args[0]: group for group in library.groups if group.kind.endswith("_template") and group.args}

    cells = {}
    for cell in library.children("cell"):
        name = cell.args[0]
        cells[name] = Cell(number(cell, "cell_leakage_power") * leakage_unit, clock_energy(cell, templates) * energy_unit)
    if not cells:
        raise LibertyError(f"{path} holds no cell")
    return Library(library.args[0], voltage, cells)


# gate netlists as Yosys writes them: one statement or connection a line
NETLIST_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.DOTALL)
INSTANCE = re.compile(r"^([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\($")
CONNECTION = re.compile(r"^\.[A-Za-z_]\w*\([^()]*\),?$")
DECLARATION = re.compile(r"^(input|output|inout|wire|assign)\b[^;]*;$")


def netlist_cells(path):
    """Count of each cell type instantiated in a gate netlist, raising on a line it cannot place."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} does not exist")
    lines = NETLIST_COMMENT.sub("", path.read_text()).splitlines()
    counts = Counter()
    state = "outside"
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        if state == "header":
            state = "body" if line.endswith(");") else "header"
        elif state == "instance":
            if line == ");":
                state = "body"
            elif not CONNECTION.match(line):
                raise LibertyError(f"{path} line {number} does not parse: {line!r}")
        elif line.startswith("module "):
            state = "body" if line.endswith(");") else "header"
        elif line == "endmodule":
            state = "outside"
        elif state == "body" and DECLARATION.match(line):
            continue
        elif state == "body" and INSTANCE.match(line):
            counts[INSTANCE.match(line).group(1)] += 1
            state = "instance"
        else:
            raise LibertyError(f"{path} line {number} does not parse: {line!r}")
    if state != "outside":
        raise LibertyError(f"{path} ends inside a module")
    if not counts:
        raise LibertyError(f"{path} holds no cell")
    return counts


def currents(counts, library, clock):
    """Leakage current and the clocked cells' current at the clock frequency, both in A from the library's supply."""
    missing = sorted(set(counts) - set(library.cells))
    if missing:
        raise LibertyError(f"{library.name} lacks {', '.join(missing)}")
    leakage = sum(count * library.cells[name].leakage for name, count in counts.items())
    energy = sum(count * library.cells[name].clock_energy for name, count in counts.items())
    clocked = sum(count for name, count in counts.items() if library.cells[name].clock_energy > 0)
    return leakage / library.voltage, energy * clock / library.voltage, clocked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("library", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--clock", type=float, default=40e6, help="clock frequency in Hz")
    arguments = parser.parse_args(argv)
    try:
        library = read(arguments.library)
        leakage, clocked, count = currents(netlist_cells(arguments.netlist), library, arguments.clock)
    except LibertyError as error:
        print(f"secleap.liberty: {error}", file=sys.stderr)
        return 1
    print(f"supply_v = {library.voltage:.6g}")
    print(f"clocked_cells = {count}")
    print(f"i_leakage_ua = {leakage * 1e6:.6g}")
    print(f"i_clock_ua = {clocked * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
