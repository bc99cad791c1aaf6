from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def devices(path, name):
    """Instance lines of one subcircuit, comments and wire loads left out."""
    lines, inside = [], False
    for line in (CELLS / path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return lines
        elif inside and fields and fields[0][0] in "xX" and "cparasitic" not in fields:
            lines.append(fields)
    raise AssertionError(f"{name} not found in {path}")


def test_drawn_unit_is_ota_without_wire_loads():
    assert devices("integrator1.spice", "integrator1_unit") == devices("ota.spice", "ota")


def test_drawn_bank_has_every_device_of_capbank_on_the_same_nets():
    drawn = [fields[:-3] if fields[-1].startswith("ng=") else fields[:-2]
             for fields in devices("integrator1.spice", "integrator1_bank")]
    schematic = [fields[:-3] if fields[-1].startswith("ng=") else fields[:-2]
                 for fields in devices("capbank.spice", "capbank")]
    assert drawn == schematic


def test_drawn_integrator_joins_units_as_the_schematic_integrator():
    def nets(fields):
        return [field for field in fields[1:-1] if "=" not in field]

    drawn = [nets(fields) for fields in devices("integrator1.spice", "integrator1")]
    schematic = [nets([field for field in fields if "=" not in field])
                 for fields in devices("integrator.spice", "integrator")]
    assert drawn == schematic


def ports(path, name):
    for line in (CELLS / path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return [field for field in fields[2:] if "=" not in field]
    raise AssertionError(f"{name} not found in {path}")


def test_power_down_pin_reaches_the_bias_tree():
    assert "pd" in ports("bias.spice", "bias")
    assert "pd" in ports("secleap.spice", "secleap_core")
    assert "pd" in ports("secleap.spice", "secleap")
    tree = [fields for fields in devices("secleap.spice", "secleap_core") if fields[-1] == "bias"]
    assert len(tree) == 1
    assert tree[0][1:-1] == ["iref", "pd", "vcmb", "vbp", "vbpc", "vbn", "vbnc", "vdd", "vss"]


def test_filter_alone_ties_pd_low():
    assert "pd" not in ports("secleap.spice", "secleap_filter")
    core = devices("secleap.spice", "secleap_filter")[0]
    pins = ports("secleap.spice", "secleap_core")
    assert core[-1] == "secleap_core" and len(core) == len(pins) + 2
    assert core[1 + pins.index("pd")] == "vss"
