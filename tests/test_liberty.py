from pathlib import Path

import pytest

from secleap import liberty
from secleap.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
TINY = CASES / "liberty_tiny.lib"
TWO_CELLS = CASES / "gates_two_cells.v"


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def write(tmp_path, text, name="edited.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_tiny_library_known_answer():
    library = liberty.read(TINY)
    assert library.voltage == near(1.0)
    assert library.cells["sg13g2_nand2_1"].leakage == near(0.5e-9)
    assert library.cells["sg13g2_nand2_1"].clock_energy == 0
    # default group: rise 10 at the shortest transition, fall 20 from its reversed index, in fF V^2
    assert library.cells["sg13g2_dfrbpq_1"].clock_energy == near(30e-15)


def test_netlist_currents_known_answer():
    counts = liberty.netlist_cells(TWO_CELLS)
    assert counts == {"sg13g2_nand2_1": 1, "sg13g2_dfrbpq_1": 1}
    leakage, clocked, count = liberty.currents(counts, liberty.read(TINY), 40e6)
    assert leakage == near(2.5e-9)
    assert clocked == near(30e-15 * 40e6)
    assert count == 1


def test_leakage_unit_is_applied(tmp_path):
    text = TINY.read_text().replace('"1nW"', '"1pW"')
    assert liberty.read(write(tmp_path, text)).cells["sg13g2_dfrbpq_1"].leakage == near(2e-12)


def test_supply_divides_the_currents(tmp_path):
    text = TINY.read_text().replace("nom_voltage : 1.0;", "nom_voltage : 2.0;")
    leakage, clocked, _ = liberty.currents(liberty.netlist_cells(TWO_CELLS), liberty.read(write(tmp_path, text)), 40e6)
    assert leakage == near(1.25e-9)
    assert clocked == near(0.6e-6)


def test_capacitance_unit_scales_the_energy(tmp_path):
    text = TINY.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);")
    assert liberty.read(write(tmp_path, text)).cells["sg13g2_dfrbpq_1"].clock_energy == near(30e-12)


@pytest.mark.parametrize("order, largest", [(("50, 60", "1, 2"), 50e-15), (("1, 2", "50, 60"), 60e-15)])
def test_without_a_default_state_the_largest_is_taken(tmp_path, order, largest):
    text = TINY.read_text()
    text = text.replace("""      internal_power () {
        rise_power (passive_POWER_2x1) {
          values ("10, 11");""", """      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive_POWER_2x1) {
          values ("10, 11");""")
    text = text.replace('values ("50, 60");', f'values ("{order[0]}");').replace('values ("21, 20");', f'values ("{order[1]}");')
    text = text.replace('index_1 ("0.5, 0.01");\n', "")
    energy = liberty.read(write(tmp_path, text)).cells["sg13g2_dfrbpq_1"].clock_energy
    assert energy == near(largest)


def test_wrong_unit_fails(tmp_path):
    with pytest.raises(LibertyError, match="not a multiple of W"):
        liberty.read(write(tmp_path, TINY.read_text().replace('"1nW"', '"1nJ"')))


def test_missing_leakage_fails(tmp_path):
    text = TINY.read_text().replace("    cell_leakage_power : 2;\n", "")
    with pytest.raises(LibertyError, match="cell_leakage_power"):
        liberty.read(write(tmp_path, text))


def test_cell_missing_from_the_library_fails(tmp_path):
    text = TINY.read_text().replace("sg13g2_nand2_1", "sg13g2_nor2_1")
    with pytest.raises(LibertyError, match="lacks sg13g2_nand2_1"):
        liberty.currents(liberty.netlist_cells(TWO_CELLS), liberty.read(write(tmp_path, text)), 40e6)


def test_truncated_file_fails(tmp_path):
    text = TINY.read_text()
    with pytest.raises(LibertyError, match="ends inside a group"):
        liberty.read(write(tmp_path, text[: len(text) // 2]))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(LibertyError, match="not a number"):
        liberty.read(write(tmp_path, TINY.read_text().replace('values ("10, 11");', 'values ("10, x1");')))


def test_missing_files_fail(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        liberty.read(tmp_path / "none.lib")
    with pytest.raises(LibertyError, match="does not exist"):
        liberty.netlist_cells(tmp_path / "none.v")


def test_command_prints_the_currents(capsys):
    assert liberty.main([str(TINY), str(TWO_CELLS)]) == 0
    printed = capsys.readouterr().out
    assert "i_leakage_ua = 0.0025" in printed
    assert "i_clock_ua = 1.2" in printed
    assert liberty.main([str(TINY), str(CASES / "gates_unknown_cell.v")]) == 1


def test_garbled_netlist_fails():
    with pytest.raises(LibertyError, match="line 16 does not parse"):
        liberty.netlist_cells(CASES / "gates_garbled.v")


def test_netlist_cut_inside_its_module_fails(tmp_path):
    text = TWO_CELLS.read_text()
    cut = tmp_path / "cut.v"
    cut.write_text(text[:text.index("endmodule")])
    with pytest.raises(LibertyError, match="ends inside a module"):
        liberty.netlist_cells(cut)
