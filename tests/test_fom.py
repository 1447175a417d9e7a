"""Figure of merit"""

from pathlib import Path

import pytest

from louvik import fom
from louvik.model import ModelError

CASES = Path(__file__).parent / "cases"


def test_paper_table_figures():
    print("fom: the reference paper's simulated column, 23 pF at 1.8 V, 25 uW and 86.1 dB")
    drive = fom.drive_power(1.8, 100e3, 23e-12, 0.5)
    assert drive == pytest.approx(39e-6, rel=0.01)
    assert fom.figure_of_merit(100e3, 86.1, 25e-6, drive) == pytest.approx(6.4e17, rel=0.01)


def test_more_power_lowers_the_figure():
    print("fom: unequal powers in both orders")
    low = fom.figure_of_merit(100e3, 76.0, 20e-6, 5e-6)
    high = fom.figure_of_merit(100e3, 76.0, 40e-6, 5e-6)
    assert low > high
    assert fom.figure_of_merit(100e3, 76.0, 5e-6, 20e-6) == pytest.approx(low)


def test_input_capacitance_of_the_schematic():
    print("fom: the schematic's P input charges Cs and the boost capacitor")
    root = Path(__file__).parent.parent
    capacitance, nets = fom.input_capacitance(root / "circuits/louvik_core.sp")
    assert nets == ["inp", "core.sp", "core.xswp.bot"]
    assert 2.2e-12 < capacitance < 2.6e-12


@pytest.mark.parametrize("sndr", ["nan", "inf"])
def test_non_finite_sndr_is_refused(capsys, monkeypatch, sndr):
    print(f"fom: an SNDR of {sndr} prints no figure and fails")
    monkeypatch.delenv("SIGNOFF_CAP", raising=False)
    root = Path(__file__).parent.parent
    code = fom.main([str(root / "circuits/louvik_core.sp"), "--sndr-db", sndr, "--power-uw", "30"])
    captured = capsys.readouterr()
    assert code == 1
    assert " = " not in captured.out
    assert "fom is not finite" in captured.err

    # A finite SNDR still gives every figure
    assert fom.main([str(root / "circuits/louvik_core.sp"), "--sndr-db", "76", "--power-uw", "30"]) == 0
    assert "fom = " in capsys.readouterr().out


def test_core_without_a_boost_net_fails():
    print("fom: a core with no bottom-plate net")
    with pytest.raises(ModelError):
        fom.input_capacitance(CASES / "model_core.sp")
