"""Gate-level netlist to kit cell instances"""

from pathlib import Path

import pytest

from louvik.gates import GatesError, kit_cell_path, main, read_cell_pins, read_cells, read_netlist, write_subcircuit

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "gates_cells.spice"
NETLIST = CASES / "gates_small.v"
ROUTED = CASES / "gates_routed.v"


def convert(text, tmp_path):
    path = tmp_path / "netlist.v"
    path.write_text(text)
    return write_subcircuit(read_netlist(path), read_cell_pins(CELLS), "toggle_gates", ("DVDD", "VSS"), path)


def small_with(old, new):
    text = NETLIST.read_text()
    assert old in text
    return text.replace(old, new)


def test_small_netlist_gives_known_subcircuit(tmp_path):
    print("gates: four cells, an assign and an escaped name")
    output = tmp_path / "toggle.sp"
    assert main(["--cells", str(CELLS), str(NETLIST), str(output)]) == 0
    assert output.read_text() == (CASES / "gates_small.sp").read_text()


def test_pins_follow_the_cell_header(tmp_path):
    print("gates: connections in another order than the header")
    text = small_with(".CLK(CLK),\n    .D(_0_),", ".D(_0_),\n    .CLK(CLK),")
    assert "X_3_ Q CLK _0_ reset_n DVDD VSS sg13g2_dfrbpq_1" in convert(text, tmp_path)


def test_unknown_cell_fails(tmp_path):
    print("gates: a cell that the kit does not have")
    with pytest.raises(GatesError, match="unknown cell sg13g2_nand2_9"):
        convert(small_with("sg13g2_nand2_1", "sg13g2_nand2_9"), tmp_path)


def test_unconnected_pin_fails(tmp_path):
    print("gates: a cell pin left open")
    with pytest.raises(GatesError, match="pin B of sg13g2_nand2_1 is unconnected"):
        convert(small_with(".B(\\reset.n )", ".B()"), tmp_path)


def test_missing_pin_fails(tmp_path):
    print("gates: a cell pin left out")
    with pytest.raises(GatesError, match="pin RESET_B of sg13g2_dfrbpq_1 is unconnected"):
        convert(small_with(",\n    .RESET_B(\\reset.n )", ""), tmp_path)


def test_unconnected_port_fails(tmp_path):
    print("gates: a module port that no cell reaches")
    with pytest.raises(GatesError, match="port QB is unconnected"):
        convert(small_with(".Y(QB)", ".Y(_5_)").replace("wire _0_;", "wire _0_;\n  wire _5_;"), tmp_path)


def test_net_with_one_pin_fails(tmp_path):
    print("gates: an input driven by nothing")
    text = small_with(".A(state[0]),\n    .B", ".A(state[1]),\n    .B")
    with pytest.raises(GatesError, match="net state_1 reaches only _4_.A"):
        convert(text, tmp_path)


def test_constant_on_a_pin_fails(tmp_path):
    print("gates: a constant where a tie cell belongs")
    with pytest.raises(GatesError, match="constant 1'h1"):
        convert(small_with(".A(PD)", ".A(1'h1)"), tmp_path)


def test_joined_ports_fail(tmp_path):
    print("gates: two ports joined by an assign")
    with pytest.raises(GatesError, match="ports"):
        convert(small_with("assign state[0] = Q;", "assign state[0] = Q;\n  assign QB = PD;"), tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    print("gates: no netlist")
    assert main(["--cells", str(CELLS), str(tmp_path / "none.v"), str(tmp_path / "none.sp")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "none.sp").exists()


def test_kit_headers_give_the_flip_flop_pins():
    print("gates: pin order from the kit's SPICE file")
    cells = read_cell_pins(kit_cell_path())
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]


def test_routed_netlist_gives_known_subcircuit(tmp_path):
    print("gates: a routed netlist with a clock buffer, an antenna diode, a tie cell, a decap and fill")
    output = tmp_path / "toggle.sp"
    assert main(["--cells", str(CELLS), "--supplies", "VDDL", "VSS", "--subckt", "toggle",
                 str(ROUTED), str(output)]) == 0
    assert output.read_text() == (CASES / "gates_routed.sp").read_text()


def test_fill_cell_with_a_connection_fails(tmp_path):
    print("gates: a fill cell wired to a net")
    path = tmp_path / "netlist.v"
    path.write_text(ROUTED.read_text().replace("sg13g2_fill_1 FILLER_0_4 ();", "sg13g2_fill_1 FILLER_0_4 (.A(net1));"))
    cells, fill = read_cells(CELLS)
    with pytest.raises(GatesError, match="FILLER_0_4: sg13g2_fill_1 has no signal pin A"):
        write_subcircuit(read_netlist(path), cells, "toggle", ("VDDL", "VSS"), path, fill)


def test_kit_fill_cells_are_the_empty_ones():
    print("gates: the kit's fill cells hold no devices, its decap and tie cells do")
    _, fill = read_cells(kit_cell_path())
    assert {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"} <= fill
    assert not fill & {"sg13g2_decap_4", "sg13g2_tiehi", "sg13g2_antennanp"}
