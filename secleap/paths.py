"""Nodes of a schematic that no resistor or conducting channel joins to a rail at an operating point."""
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# the kit's devices by model, as the schematics use them
KIT = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "rppd": "r", "rhigh": "r", "cap_cmim": "c", "cparasitic": "c"}


class PathError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: list


def subcircuits(paths):
    """Ports and instances (name, nets, model) of every .subckt in the files, parameters left out, names in
    lower case. A second definition of a name is ignored, as ngspice ignores it."""
    lines = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise PathError(f"{path} does not exist")
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = ([field for field in fields[2:] if "=" not in field], [])
            found.setdefault(fields[1], current)
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            plain = [field for field in fields if "=" not in field]
            current[1].append((plain[0], plain[1:-1], plain[-1]))
    return found


def flatten(cells, top, connections, prefix):
    """Kit devices of top with ngspice's hierarchical net names, its ports on the given nets."""
    if top not in cells:
        raise PathError(f"no subcircuit {top}")
    ports, _ = cells[top]
    if len(connections) != len(ports):
        raise PathError(f"{top} has {len(ports)} ports, given {len(connections)} nets")
    devices = []

    def walk(name, mapping, path):
        for instance, nets, model in cells[name][1]:
            local = [mapping.get(net, net if net == "0" else path + net) for net in nets]
            if model in KIT:
                devices.append(Device(path + instance, KIT[model], local))
            elif model in cells:
                sub_ports = cells[model][0]
                if len(sub_ports) != len(local):
                    raise PathError(f"{path + instance} gives {len(local)} nets to {model}, which has {len(sub_ports)} ports")
                walk(model, dict(zip(sub_ports, local)), f"{path}{instance}.")
            else:
                raise PathError(f"{path + instance} uses {model}, which is neither a kit device nor a subcircuit")

    walk(top, dict(zip(ports, connections)), prefix)
    return devices


def conducts(device, volts, threshold):
    """Whether a transistor's channel conducts: its gate beyond the nearer rail-side terminal by the threshold."""
    drain, gate, source = (volts[net] for net in device.nets[:3])
    if device.kind == "n":
        return gate - min(drain, source) > threshold
    return max(drain, source) - gate > threshold


def loose_nodes(devices, volts, driven, threshold=0.3):
    """Nodes with no path through resistors and conducting channels to a driven net, sorted."""
    joined = defaultdict(set)
    touched = set()
    for device in devices:
        touched.update(device.nets)
        if device.kind == "r":
            pair = device.nets[:2]
        elif device.kind in "np":
            missing = [net for net in device.nets[:3] if net not in volts]
            if missing:
                raise PathError(f"no voltage for {missing[0]} of {device.name}")
            pair = device.nets[0:3:2] if conducts(device, volts, threshold) else None
        else:
            pair = None
        if pair:
            joined[pair[0]].add(pair[1])
            joined[pair[1]].add(pair[0])
    reached = set(driven)
    todo = list(driven)
    while todo:
        for net in joined[todo.pop()]:
            if net not in reached:
                reached.add(net)
                todo.append(net)
    return sorted(touched - reached)


def raw_voltages(path):
    """Node voltages of an ascii raw file that holds one operating point."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise PathError(f"{path} is not an ascii raw file") from None
    names = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) < 3:
            raise PathError(f"{path}: cannot read variable line {line.strip()!r}")
        names.append((fields[1], fields[2]))
    numbers = " ".join(lines[end + 1:]).split()
    if not numbers:
        raise PathError(f"{path} holds no values")
    try:
        values = [float(item.split(",")[0]) for item in numbers[1:]]
    except ValueError:
        raise PathError(f"{path}: a value does not parse") from None
    if len(values) != len(names):
        raise PathError(f"{path} holds {len(values)} values for {len(names)} variables")
    volts = {}
    for (name, kind), value in zip(names, values):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            volts[name[2:-1]] = value
    volts["0"] = 0.0
    return volts
