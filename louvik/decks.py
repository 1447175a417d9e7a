"""Project decks for command benches, with the sign-off header and netlist"""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
FAILURE = re.compile(r"^\s*(error|fatal)\b|Timestep too small|simulation\(s\) aborted|no such command", re.I)


class DeckError(RuntimeError):
    pass


def kit_cells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def subcircuits(path):
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}


def expand(path, provided, seen):
    """The lines of a project file with its includes written in.

    A file whose every subcircuit the sign-off netlist already holds is
    left out, with its own includes, so the netlist's cells stand.
    """
    path = path.resolve()
    if path in seen:
        raise DeckError(f"{path.relative_to(ROOT)} is included twice")
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = path.parent / match.group(1)
        if not target.is_file():
            raise DeckError(f"{path.name}: no file {match.group(1)}")
        names = subcircuits(target)
        if names and names <= provided:
            continue
        lines += expand(target, provided, seen)
    return lines


def assemble(bench, folder, header, netlist):
    """benches/BENCH.sp with the sign-off header, the netlist's cells and the kit's logic cells."""
    source = ROOT / "benches" / f"{bench}.sp"
    body = source.read_text().splitlines()
    provided = subcircuits(netlist)
    if not provided:
        raise DeckError(f"{netlist}: no subcircuits")
    lines = [body[0], f".include {header}", f".include {netlist}", f".include {kit_cells()}"]
    seen = {source.resolve()}
    for line in body[1:]:
        match = INCLUDE.match(line)
        if match:
            target = ROOT / match.group(1)
            if not target.is_file():
                raise DeckError(f"{bench}.sp: no file {match.group(1)}")
            if not subcircuits(target) <= provided:
                lines += expand(target, provided, seen)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    deck = Path(folder) / f"{bench}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def set_params(deck, values):
    """Set each named .param line of a written deck, which must hold exactly one line for each."""
    text = Path(deck).read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?im)^\.param\s+{re.escape(name)}\s*=.*$", f".param {name}={value}", text)
        if count != 1:
            raise DeckError(f"{Path(deck).name} has {count} lines .param {name}, not one")
    Path(deck).write_text(text)
    return deck


def start(deck, tool):
    """Start ngspice on the deck in its folder, with its log beside it."""
    log = deck.with_suffix(".log")
    print(f"{tool}: running {deck.name}", flush=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                   stderr=subprocess.STDOUT)
    return process, deck, log


def finish(run):
    """Wait for a started run; an error line or a non-zero exit fails it."""
    process, deck, log = run
    code = process.wait()
    bad = [line for line in log.read_text().splitlines() if FAILURE.search(line)]
    if code != 0 or bad:
        raise DeckError(f"{deck.name} failed: {(bad or [f'exit code {code}'])[0]}")
    return log


def finish_all(runs):
    """Wait for every started run, then fail with each run's error at once."""
    failures = []
    for run in runs:
        try:
            finish(run)
        except DeckError as error:
            failures.append(str(error))
    if failures:
        raise DeckError("; ".join(failures))


def run_all(decks, tool, jobs=2):
    """Run the decks, at most jobs at a time, then fail with each run's error at once."""
    waiting, running, failures = list(decks), [], []
    while waiting or running:
        while waiting and len(running) < jobs:
            running.append(start(waiting.pop(0), tool))
        done = next((run for run in running if run[0].poll() is not None), None)
        if done is None:
            time.sleep(1.0)
            continue
        running.remove(done)
        try:
            finish(done)
        except DeckError as error:
            failures.append(str(error))
    if failures:
        raise DeckError("; ".join(failures))


def simulate(deck, tool):
    """Run ngspice in the deck's folder; an error line or a non-zero exit fails the run."""
    return finish(start(deck, tool))
