from pathlib import Path

import pytest

from secleap import paths
from secleap.paths import PathError

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "paths_cells.spice"


def devices():
    return paths.flatten(paths.subcircuits([CELLS]), "top", ["out", "en", "vdd", "0"], "xdut.")


def test_flatten_names_nets_as_ngspice_does():
    found = {device.name: (device.kind, device.nets) for device in devices()}
    assert found["xdut.xleaf.xr1"] == ("r", ["vdd", "xdut.mid", "0"])
    assert found["xdut.xleaf.xsw"] == ("n", ["out", "en", "xdut.mid", "0"])
    assert found["xdut.xp"] == ("p", ["xdut.top_s", "en", "vdd", "vdd"])
    assert found["xdut.xw"] == ("c", ["xdut.top_s", "0"])


def test_switch_off_leaves_its_node_loose_and_the_pmos_joins_its_own():
    volts = {"vdd": 1.2, "0": 0.0, "en": 0.0, "xdut.mid": 0.6, "out": 0.1, "xdut.top_s": 0.9}
    assert paths.loose_nodes(devices(), volts, ["vdd", "0", "en"]) == ["out"]


def test_switch_on_joins_its_node_and_turns_the_pmos_off():
    volts = {"vdd": 1.2, "0": 0.0, "en": 1.2, "xdut.mid": 0.6, "out": 0.6, "xdut.top_s": 1.1}
    assert paths.loose_nodes(devices(), volts, ["vdd", "0", "en"]) == ["xdut.top_s"]


@pytest.mark.parametrize("gate, on", [(0.65, False), (0.95, True)])
def test_nmos_threshold_counts_from_the_lower_terminal(gate, on):
    device = paths.Device("x", "n", ["d", "g", "s", "0"])
    assert paths.conducts(device, {"d": 0.6, "g": gate, "s": 0.3}, 0.3) is (gate - 0.3 > 0.3)
    assert paths.conducts(device, {"d": 0.3, "g": gate, "s": 0.6}, 0.3) is (gate - 0.3 > 0.3)
    assert paths.conducts(device, {"d": 0.6, "g": gate, "s": 0.6}, 0.3) is on


@pytest.mark.parametrize("drain, source", [(0.9, 0.5), (0.5, 0.9)])
def test_pmos_threshold_counts_from_the_higher_terminal(drain, source):
    device = paths.Device("x", "p", ["d", "g", "s", "vdd"])
    assert paths.conducts(device, {"d": drain, "g": 0.7, "s": source}, 0.3) is False
    assert paths.conducts(device, {"d": drain, "g": 0.5, "s": source}, 0.3) is True


def test_missing_voltage_fails():
    with pytest.raises(PathError, match="no voltage for out"):
        paths.loose_nodes(devices(), {"vdd": 1.2, "0": 0.0, "en": 0.0, "xdut.mid": 0.6}, ["vdd", "0"])


def test_unknown_model_and_port_count_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt top a vss\nxq a vss vss sg13_hv_nmos w=1u l=0.45u\n.ends top\n")
    with pytest.raises(PathError, match="sg13_hv_nmos"):
        paths.flatten(paths.subcircuits([cells]), "top", ["a", "0"], "")
    with pytest.raises(PathError, match="has 2 ports"):
        paths.flatten(paths.subcircuits([cells]), "top", ["a"], "")
    with pytest.raises(PathError, match="does not exist"):
        paths.subcircuits([tmp_path / "none.spice"])


RAW = """Title: floating
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(xdut.mid)\tvoltage
\t1\tv(out)\tvoltage
\t2\tvsup#branch\tcurrent
Values:
 0\t6.000000e-01
\t1.000000e-01
\t-2.000000e-06
"""


def test_raw_voltages_known_answer(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert paths.raw_voltages(path) == {"xdut.mid": 0.6, "out": 0.1, "0": 0.0}


def test_raw_short_or_garbled_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.replace("\t-2.000000e-06\n", ""))
    with pytest.raises(PathError, match="2 values for 3 variables"):
        paths.raw_voltages(path)
    path.write_text(RAW.replace("1.000000e-01", "one"))
    with pytest.raises(PathError, match="does not parse"):
        paths.raw_voltages(path)
    path.write_text("Title: floating\n")
    with pytest.raises(PathError, match="not an ascii raw"):
        paths.raw_voltages(path)
