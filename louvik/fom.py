"""Figure of merit of the track-and-hold"""

import argparse
import math
import os
import sys

from louvik.model import CMIM_AREA, ModelError, net_capacitance
from louvik.netlist import NetlistError, flatten, read_subcircuits, spice_number
from louvik.post import check_finite

# Nets that the P input charges each cycle, in the schematic and in the extraction
INPUT_NETS = (("inp",), ("core.sp",), ("core.xswp.bot", "core.xswp_bot"))

# Gate oxide of the kit's hv devices, 7.43 nm
HV_OXIDE = 3.9 * 8.854e-12 / 7.4256e-9


def drive_power(supply, sample_rate, input_capacitance, amplitude):
    """Pdrive = 6 Vdd 2 pi (fs/2) Cin Vin."""
    return 6.0 * supply * 2.0 * math.pi * (sample_rate / 2.0) * input_capacitance * amplitude


def figure_of_merit(sample_rate, sndr_db, circuit_power, drive):
    """FOM = fs SNDR / (Pckt + Pdrive), with SNDR as a power ratio."""
    return sample_rate * 10.0 ** (sndr_db / 10.0) / (circuit_power + drive)


def input_capacitance(netlist, corner_cap="typ"):
    """Capacitance on the nets that one input charges, boost capacitor and bottom plate included."""
    subcircuits = read_subcircuits(netlist)
    if "louvik_core" not in subcircuits:
        raise ModelError(f"{netlist}: no louvik_core")
    devices = flatten(subcircuits, "louvik_core", "core", subcircuits["louvik_core"].ports)
    names = {net for device in devices for net in device.nets.values()}
    found = []
    for choices in INPUT_NETS:
        present = [net for net in choices if net in names]
        if not present:
            raise ModelError(f"{netlist}: none of the nets {', '.join(choices)}")
        found.append(present[0])

    # Count a capacitor between two of these nets once
    total = 0.0
    for index, net in enumerate(found):
        total += net_capacitance(devices, net, CMIM_AREA[corner_cap], skip=found[:index])

    # Add the whole oxide of every gate on them, the follower's among them
    for device in devices:
        if device.is_mos and device.nets["g"] in found:
            width, length = (spice_number(device.parameters[key]) for key in ("w", "l"))
            total += HV_OXIDE * width * length
    return total, found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="FOM of equations (1) and (2) of the reference paper")
    parser.add_argument("netlist", help="netlist that holds louvik_core")
    parser.add_argument("--sndr-db", type=float, required=True)
    parser.add_argument("--power-uw", type=float, required=True, help="circuit power from the supplies")
    parser.add_argument("--supply", type=float, default=3.3)
    parser.add_argument("--sample-rate", type=float, default=100e3)
    parser.add_argument("--amplitude", type=float, default=0.5, help="largest single-ended input amplitude")
    options = parser.parse_args(arguments)
    try:
        capacitance, nets = input_capacitance(options.netlist, os.environ.get("SIGNOFF_CAP", "typ"))
        drive = drive_power(options.supply, options.sample_rate, capacitance, options.amplitude)
        figures = check_finite({
            "input_capacitance_pf": capacitance * 1e12,
            "drive_power_uw": drive * 1e6,
            "fom": figure_of_merit(options.sample_rate, options.sndr_db, options.power_uw * 1e-6, drive),
        })
    except (ModelError, NetlistError, OSError, ValueError) as error:
        print(f"fom: {error}", file=sys.stderr)
        return 1
    print(f"fom: input nets {', '.join(nets)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
