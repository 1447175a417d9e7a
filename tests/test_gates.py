"""Gate-level netlist to kit cell instances"""

from pathlib import Path

import pytest

from louvik.gates import GatesError, kit_cell_path, main, read_cell_pins, read_netlist, write_subcircuit

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "gates_cells.spice"
NETLIST = CASES / "gates_small.v"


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


def test_switched_supply_keeps_named_cells_on_the_main_supply(tmp_path):
    print("gates: every cell on the switched supply but the one named")
    output = tmp_path / "toggle.sp"
    assert main(["--cells", str(CELLS), "--switched", "VDDL", "--always-on", "_1_",
                 str(NETLIST), str(output)]) == 0
    assert output.read_text() == (CASES / "gates_small_switched.sp").read_text()


def test_switched_supply_with_an_unknown_instance_fails(tmp_path, capsys):
    print("gates: an always-on instance that the netlist does not have")
    assert main(["--cells", str(CELLS), "--switched", "VDDL", "--always-on", "nokeeper",
                 str(NETLIST), str(tmp_path / "toggle.sp")]) == 1
    assert "no instance nokeeper" in capsys.readouterr().err
    assert not (tmp_path / "toggle.sp").exists()
