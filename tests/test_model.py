import math
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from secleap import model
from secleap.spice import read_vectors, run

ROOT = Path(__file__).resolve().parent.parent


def sweep(g, g3, offset=0.0, square=0.0, points=61, span=0.15):
    vd = np.linspace(-span, span, points)
    return vd, offset + g * vd + square * vd ** 2 + g3 * vd ** 3


# transconductance fit

def test_fit_recovers_g_and_cubic():
    g, g3 = model.fit_transconductance(*sweep(200e-6, -470e-6, offset=0.3e-6, square=40e-6))
    assert g == pytest.approx(200e-6, rel=0.01)
    assert g3 == pytest.approx(-470e-6, rel=0.01)


def test_fit_takes_g_at_zero_whatever_the_fifth_order():
    vd, current = sweep(230e-6, -800e-6)
    g, _ = model.fit_transconductance(vd, current - 76e-3 * vd ** 5)
    assert g == pytest.approx(230e-6, rel=0.01)


def test_fit_keeps_the_sign_of_the_cubic():
    _, expanding = model.fit_transconductance(*sweep(150e-6, 900e-6))
    _, compressing = model.fit_transconductance(*sweep(150e-6, -900e-6))
    assert expanding == pytest.approx(900e-6, rel=0.01)
    assert compressing == pytest.approx(-900e-6, rel=0.01)


def test_fit_rejects_a_reversed_current():
    with pytest.raises(ValueError, match="wrong way"):
        model.fit_transconductance(*sweep(-200e-6, 0.0))


def test_fit_rejects_a_missing_sweep():
    with pytest.raises(ValueError, match="points"):
        model.fit_transconductance([], [])


def test_fit_rejects_a_garbled_sweep():
    vd, current = sweep(200e-6, -470e-6)
    garbled = current.copy()
    garbled[20] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        model.fit_transconductance(vd, garbled)
    with pytest.raises(ValueError, match="increase"):
        model.fit_transconductance(vd[::-1], current[::-1])
    with pytest.raises(ValueError, match="equal length"):
        model.fit_transconductance(vd, current[:-1])


def test_fit_rejects_a_truncated_sweep():
    vd, current = sweep(200e-6, -470e-6)
    with pytest.raises(ValueError, match="short of"):
        model.fit_transconductance(vd[:45], current[:45])


# phase and admittances

def test_excess_time_of_a_lead_and_a_lag():
    freq = 10e6
    lead = 200e-6 * np.exp(1j * math.radians(1.0))
    lag = 200e-6 * np.exp(-1j * math.radians(0.5))
    assert model.excess_time(lead, freq) == pytest.approx(math.tan(math.radians(1.0)) / (2 * math.pi * freq))
    assert model.excess_time(lag, freq) == pytest.approx(-math.tan(math.radians(0.5)) / (2 * math.pi * freq))


def test_excess_time_rejects_an_inverted_unit():
    with pytest.raises(ValueError, match="positive real"):
        model.excess_time(-200e-6 + 1e-6j, 10e6)


def test_conductance_and_capacitance_per_side():
    freq = 1e6
    conductance, capacitance = model.conductance_capacitance(2.7e-6 + 1j * 2 * math.pi * freq * 0.45e-12, freq)
    assert conductance == pytest.approx(2.7e-6, rel=1e-6, abs=0)
    assert capacitance == pytest.approx(0.45e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.conductance_capacitance(-1e-6 + 1e-6j, freq)
    with pytest.raises(ValueError):
        model.conductance_capacitance(1e-6 - 1e-6j, freq)
    with pytest.raises(ValueError):
        model.shunt_capacitance(complex(np.nan, 1e-6), freq)


# netlist values

def test_wire_loads_and_bank_values_of_the_netlists():
    cells = (ROOT / "cells/integrator.spice").read_text()
    assert model.wire_load(cells, "integrator") == pytest.approx(30e-15, rel=1e-6, abs=0)
    assert model.wire_load(cells, "integrator_single") == pytest.approx(30e-15, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.wire_load(cells, "integrator_double")
    banks = model.node_parameters((ROOT / "cells/secleap.spice").read_text())
    assert sorted(banks) == [2, 3, 4]
    assert model.spice_number(banks[2][0]) == pytest.approx(4.893e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        model.node_parameters("xi2 a b c0=1p\n")


def test_spice_numbers():
    assert model.spice_number("30f") == pytest.approx(30e-15, rel=1e-6, abs=0)
    assert model.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model.spice_number("2e-3") == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        model.spice_number("thirty")


def test_model_card_needs_every_parameter():
    unit = {"g": 2e-4, "g3": -4e-4, "tau": 1e-11, "gout": 2.7e-6, "cin": 0.2e-12, "cout": 0.45e-12, "vcm": 0.8}
    assert "gout=0 " in model.model_card("node1", unit, gout=0.0)
    del unit["cin"]
    with pytest.raises(ValueError, match="cin"):
        model.model_card("unit", unit)


def test_agreement_takes_the_worse_code_in_either_order():
    transistor = [10.0, 9.6, 9.2]
    assert bench.agreement_pct([10.1, 9.6, 9.0], transistor, [0, 2]) == pytest.approx(0.2 / 9.2 * 100)
    assert bench.agreement_pct([10.3, 9.6, 9.2], transistor, [0, 2]) == pytest.approx(3.0)


# the compiled unit against its own parameters

def test_compiled_unit_gives_back_its_parameters(tmp_path):
    osdi = model.compile_unit(ROOT / "model/ota.va", tmp_path / "ota.osdi")
    unit = {"g": 180e-6, "g3": -600e-6, "tau": 8e-12, "gout": 3e-6, "cin": 0.2e-12, "cout": 0.4e-12, "vcm": 0.7}
    deck = f"""unit model against its parameters
{model.model_card("unit", unit)}
vid ip cm 0 ac 0.5
eid in cm ip cm -1
vcm cm 0 0.7
n1 ip in op on unit
vop op m 0
von on m 0
.control
dc vid -0.075 0.075 0.0025
let io = (i(vop) - i(von)) / 2
wrdata transfer.dat io
ac lin 1 10meg 10meg
let y21 = (i(vop) - i(von)) / 2
wrdata transadmittance.dat y21
.endc
.end
"""
    run(deck, tmp_path, "unit", osdi=[osdi])
    half, current = read_vectors(tmp_path / "transfer.dat", 1)
    g, g3 = model.fit_transconductance(2 * half, current[:, 0])
    y21, = bench.single_point(tmp_path / "transadmittance.dat", 1, 10e6)
    assert g == pytest.approx(unit["g"], rel=1e-3)
    assert g3 == pytest.approx(unit["g3"], rel=1e-3)
    assert model.excess_time(y21, 10e6) == pytest.approx(unit["tau"], rel=1e-3)
