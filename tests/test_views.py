# Pins of the macro's views

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PINS = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "CLK", "PD", "READY", "AVDD", "DVDD", "VSS"]
# Direction and use of each pin in the LEF, from the Ports table of the datasheet
LEF_PINS = {"INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"), "OUTP": ("OUTPUT", "ANALOG"),
            "OUTN": ("OUTPUT", "ANALOG"), "IBIAS": ("INPUT", "ANALOG"), "CLK": ("INPUT", "SIGNAL"),
            "PD": ("INPUT", "SIGNAL"), "READY": ("OUTPUT", "SIGNAL"), "AVDD": ("INOUT", "POWER"),
            "DVDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return tokens[2:]
    raise AssertionError(f"{path.name} has no subcircuit {name}")


def test_spice_views_have_the_pins():
    print("views: the RTL and the transistor SPICE views")
    assert subckt_ports(ROOT / "circuits" / "louvik.sp", "louvik") == PINS
    assert subckt_ports(ROOT / "circuits" / "louvik_macro.sp", "louvik") == PINS


def test_verilog_view_has_the_pins():
    text = (ROOT / "rtl" / "louvik.sv").read_text()
    header = re.search(r"module\s+louvik\s*\((.*?)\);", text, re.S)
    assert header, "rtl/louvik.sv has no module louvik"
    ports = re.findall(r"(?:inout|input|output)\s+wire\s+(\w+)", header.group(1))
    assert ports == PINS


def test_verilog_view_compiles(tmp_path):
    sources = [ROOT / "rtl" / "louvik.sv", ROOT / "rtl" / "wake_sequencer.sv", ROOT / "rtl" / "wake_sequencer_core.sv",
               KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "louvik", "-o", str(tmp_path / "louvik.vvp"),
                             *map(str, sources)], capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    assert result.returncode == 0, "\n".join(errors)


def test_lef_has_the_pins_on_their_metals():
    lef = ROOT / "build" / "lef" / "louvik.lef"
    if not lef.is_file():
        pytest.fail("build/lef/louvik.lef is missing, run make layout")
    text = lef.read_text()
    assert re.search(r"MACRO louvik\b", text)
    layers = {}
    kinds = {}
    for pin, body in re.findall(r"^  PIN (\w+)$(.*?)^  END \1$", text, re.S | re.M):
        layers[pin] = set(re.findall(r"LAYER (\w+)", body))
        kinds[pin] = (re.findall(r"DIRECTION (\w+) ;", body), re.findall(r"USE (\w+) ;", body))
    assert sorted(layers) == sorted(PINS)
    for pin in ("AVDD", "DVDD", "VSS"):
        assert layers[pin] == {"TopMetal2"}, f"{pin} is on {layers[pin]}"
    for pin in set(PINS) - {"AVDD", "DVDD", "VSS"}:
        assert layers[pin] == {"Metal4"}, f"{pin} is on {layers[pin]}"
    for pin, (direction, use) in LEF_PINS.items():
        assert kinds[pin] == ([direction], [use]), f"{pin} has DIRECTION {kinds[pin][0]} and USE {kinds[pin][1]}"
