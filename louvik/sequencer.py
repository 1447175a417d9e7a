"""Sequencer bench in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/wake_sequencer.sv", "rtl/wake_sequencer_core.sv"]
KIT_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
KIT_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TESTBENCHES = [
    ("failures", "wake_sequencer_tb", "tests/sequencer/wake_sequencer_tb.sv"),
    ("reset_unknowns", "wake_sequencer_reset_tb", "tests/sequencer/wake_sequencer_reset_tb.sv"),
]
TIMEOUT = 600


class BenchError(Exception):
    pass


def final_count(log, name):
    """The count on the log's last line, which must read 'name = N'."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{name}: the log is empty")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if match is None:
        raise BenchError(f"{name}: the log ends with {lines[-1]!r}, not '{name} = N'")
    return int(match.group(1))


def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_FOLDER
    return [str(folder / name) for name in KIT_MODELS]


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    return result


def run_testbench(name, top, testbench, folder, sources=SOURCES):
    """Compile and run one testbench, and return the count on its last line."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"

    # Compile from the sources
    print(f"sequencer: compiling {top}", flush=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), str(testbench), *sources, *kit_models()]
    compiled = run(command, folder / f"{top}.compile.log")
    if compiled.returncode != 0:
        # The kit's models draw many "sorry: ifnone" warnings
        messages = [line for line in compiled.stderr.splitlines() if "sorry: ifnone" not in line]
        raise BenchError(f"{top}: iverilog failed\n" + "\n".join(messages))

    # Run and echo the testbench's own lines
    print(f"sequencer: running {top}", flush=True)
    result = run(["vvp", "-n", str(image)], folder / f"{top}.log")
    for line in result.stdout.splitlines()[:-1]:
        print(f"{top}: {line}")
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {result.returncode}\n{result.stderr}")
    return final_count(result.stdout, name)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if len(arguments) > 1 or not folder:
        print("usage: python3 -m louvik.sequencer [FOLDER], or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    Path(folder).mkdir(parents=True, exist_ok=True)

    # Run both testbenches before printing any figure
    try:
        figures = {name: run_testbench(name, top, testbench, folder) for name, top, testbench in TESTBENCHES}
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
