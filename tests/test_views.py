# Pins of the macro's views

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PINS = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "CLK", "PD", "READY", "AVDD", "DVDD", "VSS"]
# Metal, direction and use of each pin in the LEF, from the Ports table of the datasheet
SUPPLY = "TopMetal2"
SIGNAL = "Metal4"
LEF_PINS = {"INP": (SIGNAL, "INPUT", "ANALOG"), "INN": (SIGNAL, "INPUT", "ANALOG"),
            "OUTP": (SIGNAL, "OUTPUT", "ANALOG"), "OUTN": (SIGNAL, "OUTPUT", "ANALOG"),
            "IBIAS": (SIGNAL, "INPUT", "ANALOG"), "CLK": (SIGNAL, "INPUT", "SIGNAL"),
            "PD": (SIGNAL, "INPUT", "SIGNAL"), "READY": (SIGNAL, "OUTPUT", "SIGNAL"),
            "AVDD": (SUPPLY, "INOUT", "POWER"), "DVDD": (SUPPLY, "INOUT", "POWER"),
            "VSS": (SUPPLY, "INOUT", "GROUND")}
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


def test_lef_pins_have_their_metal_direction_and_use():
    lef = ROOT / "build" / "lef" / "louvik.lef"
    if not lef.is_file():
        pytest.fail("build/lef/louvik.lef is missing, run make layout")
    text = lef.read_text()
    assert re.search(r"MACRO louvik\b", text)
    found = {}
    for pin, body in re.findall(r"^  PIN (\w+)$(.*?)^  END \1$", text, re.S | re.M):
        found[pin] = (set(re.findall(r"LAYER (\w+)", body)), re.findall(r"DIRECTION (\w+) ;", body),
                      re.findall(r"USE (\w+) ;", body))
    assert sorted(found) == sorted(PINS)
    for pin in PINS:
        layer, direction, use = LEF_PINS[pin]
        assert found[pin] == ({layer}, [direction], [use]), \
            f"{pin} has layers {found[pin][0]}, DIRECTION {found[pin][1]} and USE {found[pin][2]}"
