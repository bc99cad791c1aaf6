"""Operating-point helpers shared by the Python command testbenches."""
import re

RAIL_MARGIN = 0.1


def node_levels(text):
    """Every node voltage in a `print all` of an operating point, leaving out branch currents."""
    levels = {}
    for line in text.splitlines():
        name, equals, value = line.rpartition(" = ")
        name = name.strip()
        if equals and re.fullmatch(r"[\w.]+", name):
            levels[name] = float(value)
    if "vdd" not in levels:
        raise ValueError("the operating point holds no vdd")
    return levels


def rail_faults(levels):
    """Nodes that lie outside the supply by more than RAIL_MARGIN, which no real solution of this circuit has."""
    supply = levels["vdd"]
    return [f"v({name}) = {value:.4g} V" for name, value in levels.items()
            if not -RAIL_MARGIN <= value <= supply + RAIL_MARGIN]


def nodesets(levels):
    return "\n".join(f".nodeset v({name})={value:.10g}" for name, value in levels.items())
