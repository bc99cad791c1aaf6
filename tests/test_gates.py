from pathlib import Path

import pytest

from secleap import gates
from secleap.gates import NetlistError, convert, default_library, read_library

CASES = Path(__file__).parent / "cases"
TWO_CELLS = (CASES / "gates_two_cells.v").read_text()

# the kit's pin orders: nand2_1 is Y A B, dfrbpq_1 is Q CLK D RESET_B
EXPECTED = [
    ".subckt pair clk rst_n d0 d1 q vdd vss",
    "x_1_ _0_ d0 d1 vdd vss sg13g2_nand2_1",
    "xreg0 q clk _0_ rst_n vdd vss sg13g2_dfrbpq_1",
    ".ends pair",
]


@pytest.fixture(scope="module")
def library():
    return read_library(default_library())


def spice_lines(text, library, ports=None):
    spice, _ = convert(text, library, ports)
    return [line for line in spice.splitlines() if not line.startswith("*")]


def test_two_cells_in_the_kit_pin_order(library):
    assert spice_lines(TWO_CELLS, library) == EXPECTED


def test_port_order_is_taken_as_given(library):
    lines = spice_lines(TWO_CELLS, library, ["q", "d1", "d0", "rst_n", "clk"])
    assert lines[0] == ".subckt pair q d1 d0 rst_n clk vdd vss"
    assert lines[1:] == EXPECTED[1:]


def test_port_list_must_match_the_module(library):
    with pytest.raises(NetlistError, match=r"missing \['rst_n'\], unknown \['reset'\]"):
        convert(TWO_CELLS, library, ["clk", "reset", "d0", "d1", "q"])


def test_inner_net_gives_way_to_a_port(library):
    text = TWO_CELLS.replace("wire _0_;", "wire d0;").replace("_0_)", "d0)")
    lines = spice_lines(text, library)
    assert lines[1] == "x_1_ d0_1 d0 d1 vdd vss sg13g2_nand2_1"
    assert lines[2] == "xreg0 q clk d0_1 rst_n vdd vss sg13g2_dfrbpq_1"


def test_escaped_name_is_made_safe(library):
    text = TWO_CELLS.replace("wire _0_;", "wire \\u1/n$2 ;").replace("_0_)", "\\u1/n$2 )")
    lines = spice_lines(text, library)
    assert lines[1] == "x_1_ u1_n_2 d0 d1 vdd vss sg13g2_nand2_1"


def test_cell_missing_from_the_kit_fails(library):
    with pytest.raises(NetlistError, match="sg13g2_nand5_1 of _1_ is not in the kit"):
        convert((CASES / "gates_unknown_cell.v").read_text(), library)


def test_garbled_line_fails(library):
    with pytest.raises(NetlistError, match=r"line 16: expected '\)', found '\.'"):
        convert((CASES / "gates_garbled.v").read_text(), library)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("    .B(d[1]),\n", "", "pin B of _1_ .* is left unconnected"),
        (".B(d[1])", ".B()", "pin B of _1_ .* is left unconnected"),
        (".B(d[1])", ".E(d[1])", "has no pin E"),
        (".B(d[1])", ".B(1'b0)", "constant 1'b0 is not tied"),
        (".B(d[1])", ".B(d[2])", "bit 2 lies outside d"),
        (".B(d[1])", ".B(d)", "vector d is used where one bit belongs"),
        (".B(d[1])", ".B(spare)", "net spare is not declared"),
        ("assign q = \\state[0] ;", "assign q = clk;", "joins ports q and clk"),
        ("assign q = \\state[0] ;", "assign q = 1'b1;", "constant 1'b1 is not tied"),
        (".Y(_0_)", ".Y(_0_),\n    .VDD(clk)", "supply pin VDD"),
        ("endmodule", "endmodule\nmodule other();\nendmodule", "text after endmodule"),
        ("endmodule", "", "no endmodule"),
    ],
)
def test_faults_fail_loudly(library, old, new, message):
    assert old in TWO_CELLS
    with pytest.raises(NetlistError, match=message):
        convert(TWO_CELLS.replace(old, new), library)


def test_command_fails_with_a_message(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert gates.main([str(CASES / "gates_unknown_cell.v"), str(output)]) == 1
    assert "not in the kit" in capsys.readouterr().err
    assert not output.exists()


def test_command_writes_the_netlist(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert gates.main([str(CASES / "gates_two_cells.v"), str(output)]) == 0
    assert output.read_text().splitlines()[1:] == EXPECTED
    assert "2 cells, 36 transistors" in capsys.readouterr().out


def test_missing_library_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_library(tmp_path / "nokit.spice")
