"""Gate-level Verilog from Yosys written as a SPICE subcircuit of the kit's standard cells."""
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
RESERVED = {"vdd", "vss", "0", "gnd"}

TOKEN = re.compile(
    r"(?P<space>\s+)"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]{}:;,.=#])"
)


class NetlistError(ValueError):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's standard-cell SPICE cannot be found")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_library(path):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"standard-cell library {path} does not exist")

    # join continuation lines first
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


def tokens(text):
    """(kind, value, line) for every token of a Verilog netlist, without comments."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    result, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group(0)
        if kind == "escaped":
            result.append(("name", value[1:], line))
        elif kind != "space":
            result.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return result


class Parser:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        if self.index >= len(self.items):
            return ("end", "", self.items[-1][2] if self.items else 1)
        return self.items[self.index]

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"line {token[2]}: netlist ends early")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = repr(value) if value is not None else kind
            raise NetlistError(f"line {token[2]}: expected {wanted}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def reference(self):
        """A net reference: a name, a name with one bit index, or a constant (returned as such)."""
        kind, value, line = self.peek()
        if kind == "constant":
            self.index += 1
            return ("constant", value, line)
        if kind != "name":
            raise NetlistError(f"line {line}: expected a net, found {value!r}")
        self.index += 1
        if self.accept("["):
            bit = int(self.take(kind="number")[1])
            if self.peek()[1] == ":":
                raise NetlistError(f"line {line}: a part select of {value} is not a single bit")
            self.take("]")
            return ("bit", (value, bit), line)
        return ("net", value, line)


def parse(text):
    """Module name, ports in header order, declared widths, instances and assigns of a flat netlist."""
    parser = Parser(text)
    module = None
    ports, widths, instances, assigns = [], {}, [], []

    while parser.peek()[0] != "end":
        kind, word, line = parser.take()
        if kind != "name":
            raise NetlistError(f"line {line}: unexpected {word!r}")

        if word == "module":
            if module is not None:
                raise NetlistError(f"line {line}: a second module, but the netlist must be flat")
            module = parser.take(kind="name")[1]
            if parser.accept("("):
                if not parser.accept(")"):
                    ports.append(parser.take(kind="name")[1])
                    while parser.accept(","):
                        ports.append(parser.take(kind="name")[1])
                    parser.take(")")
            parser.take(";")

        elif word in ("input", "output", "inout", "wire"):
            bits = None
            if parser.accept("["):
                high = int(parser.take(kind="number")[1])
                parser.take(":")
                low = int(parser.take(kind="number")[1])
                parser.take("]")
                bits = (min(high, low), max(high, low))
            names = [parser.take(kind="name")[1]]
            while parser.accept(","):
                names.append(parser.take(kind="name")[1])
            parser.take(";")
            for name in names:
                if name in widths and widths[name] != bits:
                    raise NetlistError(f"line {line}: {name} is declared with two widths")
                widths[name] = bits

        elif word == "assign":
            target = parser.reference()
            parser.take("=")
            source = parser.reference()
            parser.take(";")
            assigns.append((target, source, line))

        elif word == "endmodule":
            if module is None:
                raise NetlistError(f"line {line}: endmodule without module")
            if parser.peek()[0] != "end":
                raise NetlistError(f"line {parser.peek()[2]}: text after endmodule")
            break

        else:
            if module is None:
                raise NetlistError(f"line {line}: {word!r} outside a module")
            name = parser.take(kind="name")[1]
            pins = {}
            parser.take("(")
            if not parser.accept(")"):
                while True:
                    parser.take(".")
                    _, pin, pin_line = parser.take(kind="name")
                    parser.take("(")
                    net = None if parser.peek()[1] == ")" else parser.reference()
                    parser.take(")")
                    if pin in pins:
                        raise NetlistError(f"line {pin_line}: pin {pin} of {name} is connected twice")
                    pins[pin] = net
                    if not parser.accept(","):
                        break
                parser.take(")")
            parser.take(";")
            instances.append((word, name, pins, line))
    else:
        raise NetlistError("netlist has no endmodule" if module else "netlist has no module")

    return module, ports, widths, instances, assigns


def bit_name(reference, widths):
    """Verilog name of the single bit that a reference denotes."""
    kind, value, line = reference
    if kind == "constant":
        raise NetlistError(f"line {line}: constant {value} is not tied by a tie cell")
    if kind == "net":
        if value not in widths:
            raise NetlistError(f"line {line}: net {value} is not declared")
        if widths[value] is not None and widths[value][0] != widths[value][1]:
            raise NetlistError(f"line {line}: vector {value} is used where one bit belongs")
        return value if widths[value] is None else f"{value}[{widths[value][0]}]"
    name, bit = value
    if name not in widths or widths[name] is None:
        raise NetlistError(f"line {line}: {name}[{bit}] selects a bit of an undeclared or scalar net")
    low, high = widths[name]
    if not low <= bit <= high:
        raise NetlistError(f"line {line}: bit {bit} lies outside {name}[{high}:{low}]")
    return f"{name}[{bit}]"


def safe_name(name):
    """SPICE node name for a Verilog bit: code[2] becomes code2, other symbols become underscores."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def port_bits(ports, widths):
    bits = []
    for port in ports:
        if port not in widths:
            raise NetlistError(f"port {port} has no declaration")
        if widths[port] is None:
            bits.append(port)
        else:
            low, high = widths[port]
            bits += [f"{port}[{bit}]" for bit in range(low, high + 1)]
    return bits


class Nets:
    """Union of the nets that assigns join, with the SPICE name of each group."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def root(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, target, source, line):
        a, b = self.root(target), self.root(source)
        if a == b:
            return
        if a in self.ports and b in self.ports:
            raise NetlistError(f"line {line}: assign joins ports {a} and {b}, which one subcircuit node cannot carry")
        if b in self.ports:
            a, b = b, a
        self.parent[b] = a


def convert(text, library, top_ports=None, source="netlist"):
    """SPICE text of the netlist, one X line for each cell, pins in the kit's order.
    top_ports gives the subcircuit's pins (SPICE names, without vdd and vss) in the order wanted,
    and must name exactly the module's port bits."""
    module, ports, widths, instances, assigns = parse(text)
    bits = port_bits(ports, widths)
    nets = Nets(bits)
    for target, source_net, line in assigns:
        nets.join(bit_name(target, widths), bit_name(source_net, widths), line)

    # port names
    spice = {}
    taken = {}
    for bit in bits:
        name = safe_name(bit)
        if name in RESERVED or name in taken:
            raise NetlistError(f"port {bit} becomes {name}, which is taken")
        spice[bit] = name
        taken[name] = bit

    if top_ports is None:
        order = [spice[bit] for bit in bits]
    else:
        order = [name.lower() for name in top_ports]
        if sorted(order) != sorted(spice.values()):
            missing = sorted(set(spice.values()) - set(order))
            extra = sorted(set(order) - set(spice.values()))
            raise NetlistError(f"port list differs from the module's ports (missing {missing}, unknown {extra})")

    def node(bit):
        group = nets.root(bit)
        if group not in spice:
            base = safe_name(group)
            name, count = base, 1
            while name in RESERVED or name in taken:
                name = f"{base}_{count}"
                count += 1
            spice[group] = name
            taken[name] = group
        return spice[group]

    # cells
    lines = [f".subckt {module} {' '.join(order)} vdd vss"]
    instance_names = set()
    for cell, name, pins, line in instances:
        if cell not in library:
            raise NetlistError(f"line {line}: cell {cell} of {name} is not in the kit's standard-cell library")
        known = set(library[cell])
        for pin in pins:
            if pin not in known:
                raise NetlistError(f"line {line}: {cell} has no pin {pin} ({name})")
            if pin in SUPPLIES:
                raise NetlistError(f"line {line}: supply pin {pin} of {name} is connected in the netlist")
        nodes = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                raise NetlistError(f"line {line}: pin {pin} of {name} ({cell}) is left unconnected")
            else:
                nodes.append(node(bit_name(pins[pin], widths)))
        instance = "x" + safe_name(name)
        if instance in instance_names:
            raise NetlistError(f"line {line}: instance {name} becomes {instance}, which is taken")
        instance_names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module}")

    header = f"* {module} as the kit's standard cells, written by secleap.gates from {source}"
    return "\n".join([header, *lines]) + "\n", len(instances)


def device_count(spice_text, library_path):
    """Transistors in a converted netlist, counted from the kit's subcircuits."""
    per_cell, cell = {}, None
    for line in Path(library_path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1]
            per_cell[cell] = 0
        elif fields[0].lower() == ".ends":
            cell = None
        elif cell and fields[0][0] in "XxMm":
            per_cell[cell] += 1
    count = 0
    for line in spice_text.splitlines():
        if line.startswith("x"):
            count += per_cell[line.split()[-1]]
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--library", type=Path, help="the kit's standard-cell SPICE, from PDK_ROOT by default")
    parser.add_argument("--ports", help="subcircuit pins in order, without vdd and vss")
    arguments = parser.parse_args(argv)

    try:
        library_path = arguments.library or default_library()
        library = read_library(library_path)
        if not arguments.netlist.is_file():
            raise NetlistError(f"{arguments.netlist} does not exist")
        ports = arguments.ports.split() if arguments.ports else None
        text, cells = convert(arguments.netlist.read_text(), library, ports, source=str(arguments.netlist))
        devices = device_count(text, library_path)
    except NetlistError as error:
        print(f"secleap.gates: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{arguments.output}: {cells} cells, {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
