#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ctrl.py          trimctl testbench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import icarus  # noqa: E402

# Runs: top, figure, files after the RTL, time-out in seconds
RUNS = (
    ("tb_trimctl", "failures", ("macro_model.sv", "tb_trimctl.sv"), 240),
    ("tb_reset", "unknown_outputs", ("tb_reset.sv",), 60),
)
RUN_FAILURE = re.compile(r"^(FATAL|ERROR|VVP error)|internal error|Unable to open", re.I | re.M)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(output, name, log):
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise icarus.IcarusError(f"{len(found)} lines '{name} = N' in {log}, expected one")
    return int(found[0])


def simulate(directory, top, name, files, seconds):
    """Compiles and runs one top; returns its figure and the CPU seconds of the run."""
    before = cpu_seconds()
    output = icarus.simulate(directory, top, files, [f"+tables={icarus.BENCH / 'tables'}"],
                             seconds, RUN_FAILURE)
    spent = cpu_seconds() - before
    return figure(output, name, f"{top}.log"), spent


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise icarus.IcarusError("SIGNOFF_DIR is not set")
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    failed = False
    for top, name, files, seconds in RUNS:
        try:
            value, spent = simulate(directory, top, name, files, seconds)
        except icarus.IcarusError as error:
            print(f"ctrl: {top}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value}")
        print(f"ctrl: {top} took {spent:.2f} s of CPU", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except icarus.IcarusError as error:
        print(f"ctrl: {error}", file=sys.stderr)
        sys.exit(1)
