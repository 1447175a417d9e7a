"""PD rising near a rising clock edge, with the sequencer as kit cells

Runs benches/pd_edge.sp once for each lead of PD ahead of the clock edge,
each in its own folder with one ngspice thread, JOBS at a time, then up to
ROUNDS rounds of JOBS more leads inside the bracket where the gated clock
first passes a pulse. It prints what the gated clock did at each lead: no
pulse, a whole pulse that ends with CLK, or a shortened one, and the same at
the level shifter's output.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from louvik.decks import DeckError, assemble, finish_all, start
from louvik.post import crossings
from louvik.waves import read_wave

# Leads of the PD source ahead of the clock source, in ps; PD's own buffer
# adds about 22 ps at fast. The clock gate's latch closes about 0.42 ns
# before the edge at fast, so the steps are finest there.
LEADS = (3000, 1000, 500, 460, 450, 440, 430, 400, 300, 200, 100, 0, -100)
# Rounds of refinement inside the bracket where the pulse first passes, and the
# closest spacing of leads worth running: ngspice resolves about 10 ps here
ROUNDS = 3
RESOLUTION = 10
EDGE = 50e-6
WINDOW = 0.1e-6
# A whole pulse ends with CLK's falling edge, the level shifter's output up
# to about 20 ns later at fast; a pulse that PD cut would end microseconds early
END_TOLERANCE = 0.2e-6
NONE, WHOLE, SHORTENED = 0, 1, 2
RUNT = 0.1


def pulse(time, wave, name, clock_rise, clock_fall):
    """What a gated node did after the clock edge: its kind and start delay."""
    values = wave[name]
    swing = float(np.max(values))
    threshold = 0.5 * swing
    rises = crossings(time, values, threshold, +1)
    rises = rises[(rises > clock_rise - WINDOW) & (rises < clock_fall)]
    if len(rises) == 0:
        # A runt that stays under half the swing still counts as a shortened pulse
        inside = (time > clock_rise - WINDOW) & (time < clock_fall)
        return (SHORTENED if np.max(values[inside]) > RUNT * swing else NONE), 0.0
    falls = crossings(time, values, threshold, -1)
    falls = falls[falls > rises[0]]
    if len(rises) > 1 or len(falls) == 0 or abs(falls[0] - clock_fall) > END_TOLERANCE:
        return SHORTENED, (rises[0] - clock_rise)
    return WHOLE, (rises[0] - clock_rise)


def edge_figures(folder):
    wave = read_wave(folder / "edge.txt", ["time", "clk", "pd_a", "clk_gated_a", "clkh_a", "vddl_a"])
    time = wave["time"]
    threshold = 0.5 * float(np.max(wave["clk"]))
    rise = crossings(time, wave["clk"], threshold, +1)
    rise = rise[np.abs(rise - EDGE) < WINDOW]
    fall = crossings(time, wave["clk"], threshold, -1)
    if len(rise) != 1:
        raise ValueError(f"{folder.name}: no single clock edge at {EDGE * 1e6:.0f} us")
    fall = fall[fall > rise[0]][0]
    entry = crossings(time, wave["pd_a"], threshold, +1)
    entry = entry[entry > EDGE - 10e-9]
    if len(entry) == 0:
        raise ValueError(f"{folder.name}: PD does not rise near the edge")
    gated, gated_delay = pulse(time, wave, "clk_gated_a", rise[0], fall)
    shifted, shifted_delay = pulse(time, wave, "clkh_a", rise[0], fall)
    if wave["vddl_a"][-1] > 0.05:
        raise ValueError(f"{folder.name}: VDDL is not parked at the end")
    return {"pd_to_clock_ps": (entry[0] - rise[0]) * 1e12, "gated_pulse": gated, "gated_delay_ps": gated_delay * 1e12,
            "shifted_pulse": shifted, "shifted_delay_ps": shifted_delay * 1e12}


def lead_name(lead):
    return f"lead_{lead}" if lead >= 0 else f"lag_{-lead}"


def inner_leads(early, late, count):
    """Up to count leads evenly inside the bracket between early (no pulse) and late (a pulse),
    in whole ps and at least RESOLUTION apart."""
    count = min(count, (early - late) // RESOLUTION - 1)
    if count < 1:
        return []
    step = (early - late) / (count + 1)
    return [round(early - step * k) for k in range(1, count + 1)]


def bracket(results):
    """The two neighbouring leads where the gated clock goes from no pulse to a pulse, or None."""
    leads = sorted(results, reverse=True)
    for early, late in zip(leads, leads[1:]):
        if results[early]["gated_pulse"] == NONE and results[late]["gated_pulse"] != NONE:
            return early, late
    return None


def run_leads(folder, header, netlist, leads, jobs):
    """Each lead's figures, from one deck a lead in its own folder, JOBS at a time."""
    decks = []
    for lead in leads:
        own = folder / lead_name(lead)
        own.mkdir(exist_ok=True)
        deck = assemble("pd_edge", own, header, netlist)
        text, count = re.subn(r"(?m)^\.param pd_lead=0$", f".param pd_lead={lead}p", deck.read_text())
        if count != 1:
            raise DeckError("pd_edge.sp has no line .param pd_lead=0")
        deck.write_text(text)
        decks.append(deck)
    for first in range(0, len(decks), jobs):
        finish_all([start(deck, "pd_edge") for deck in decks[first:first + jobs]])
    return {lead: edge_figures(folder / lead_name(lead)) for lead in leads}


def bench(folder, jobs):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    results = run_leads(folder, header, netlist, LEADS, jobs)
    # Then ROUNDS rounds of JOBS leads inside the bracket where the pulse first passes,
    # which is where a shortened pulse would show
    for _ in range(ROUNDS):
        edges = bracket(results)
        if edges is None:
            raise DeckError("no lead tried gives no pulse next to one that gives a pulse")
        leads = inner_leads(*edges, jobs)
        if not leads:
            break
        results.update(run_leads(folder, header, netlist, leads, jobs))
    early, late = bracket(results)

    figures = {}
    for lead in sorted(results, reverse=True):
        for name, value in results[lead].items():
            figures[f"{lead_name(lead)}_{name}"] = value
    kinds = [result[f"{node}_pulse"] for result in results.values() for node in ("gated", "shifted")]
    figures["leads_tried"] = len(results)
    figures["shortened_pulses"] = kinds.count(SHORTENED)
    whole = [result["gated_delay_ps"] for result in results.values() if result["gated_pulse"] == WHOLE]
    figures["latest_gated_start_ps"] = max(whole) if whole else 0.0
    figures["last_lead_without_pulse_ps"] = early
    figures["first_lead_with_pulse_ps"] = late
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        print("usage: python3 -m louvik.pd_edge (JOBS from the environment, 4 by default)", file=sys.stderr)
        return 2
    try:
        jobs = int(os.environ.get("JOBS", "4"))
        if jobs < 1:
            raise ValueError("JOBS must be at least 1")
        figures = bench(Path(os.environ.get("SIGNOFF_DIR", ".")), jobs)
    except (DeckError, ValueError, OSError, KeyError) as error:
        print(f"pd_edge: {error}", file=sys.stderr)
        return 1
    print("pd_edge: pulse kinds are 0 for none, 1 for a whole pulse that ends with CLK, 2 for a shortened one")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
