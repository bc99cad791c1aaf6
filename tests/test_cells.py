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


def without_sizes(lines):
    return [fields[:-3] if fields[-1].startswith("ng=") else fields[:-2] for fields in lines]


def test_drawn_tuner_blocks_are_their_schematics_without_wire_loads():
    master = devices("tuner_analog.spice", "tuner_analog_master")
    schematic = devices("tuner_master.spice", "tuner_master")
    def nets(fields):
        return [field for field in fields if "=" not in field][:-1]

    drawn = {fields[0]: nets(fields) for fields in master if fields[0] in ("xunit", "xbank")}
    assert drawn == {fields[0]: nets(fields) for fields in schematic if fields[0] in ("xunit", "xbank")}
    assert [fields for fields in master if fields[0] not in ("xunit", "xbank")] == \
        [fields for fields in schematic if fields[0] not in ("xunit", "xbank")]
    ladder = [[field.replace("{lth}", "36.47u").replace("{lr}", "31u") for field in fields]
              for fields in devices("tuner_ladder.spice", "tuner_ladder")]
    assert devices("tuner_analog.spice", "tuner_analog_ladder") == ladder
    assert devices("tuner_analog.spice", "tuner_analog_comparator") == devices("tuner_comparator.spice", "tuner_comparator")
    assert devices("tuner_analog.spice", "tuner_analog_unit") == devices("ota.spice", "ota")
    assert without_sizes(devices("tuner_analog.spice", "tuner_analog_bank")) == without_sizes(devices("capbank.spice", "capbank"))


def test_drawn_tuner_joins_its_blocks_on_their_own_port_names():
    for fields in devices("tuner_analog.spice", "tuner_analog"):
        cell = fields[-1].replace("tuner_analog_", "tuner_")
        assert fields[1:-1] == ports(f"{cell}.spice", cell)
    inner = {"vr_p", "vr_n", "vr_c", "th_p", "th_n", "mp", "mn"}
    outer = set()
    for cell in ("tuner_master", "tuner_ladder", "tuner_comparator"):
        outer |= set(ports(f"{cell}.spice", cell))
    assert sorted(ports("tuner_analog.spice", "tuner_analog")) == sorted(outer - inner)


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


def power_down_ties(cell, gate="pd", rail="vss", device="sg13_lv_nmos"):
    return {fields[1] for fields in devices("secleap.spice", cell)
            if fields[2:6] == [gate, rail, rail, device]}


def test_every_node_pair_is_tied_in_power_down():
    pairs = set()
    for fields in devices("secleap.spice", "secleap_core"):
        cell = fields[-1] if "=" not in fields[-1] else [field for field in fields if "=" not in field][-1]
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        if cell in ("integrator", "integrator_single", "integrator1"):
            pins = ports("integrator1.spice" if cell == "integrator1" else "integrator.spice", cell)
            pairs |= {nets[pins.index("p")], nets[pins.index("n")]}
        elif cell == "ota":
            pins = ports("ota.spice", "ota")
            pairs |= {nets[pins.index("outp")], nets[pins.index("outn")]}
    assert len(pairs) == 10
    assert power_down_ties("secleap_core") == pairs
    assert power_down_ties("secleap") == {"mp", "mn"}


def test_common_mode_reference_is_tied_to_vdd_in_power_down():
    tree = devices("bias.spice", "bias")
    assert ["xmtv", "vcm", "pd_n", "vdd", "vdd", "sg13_lv_pmos"] in [fields[:6] for fields in tree]
