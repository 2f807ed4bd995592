#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ctrl.py          trimctl testbench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ctrl"

# Runs: top, figure, files after the RTL, time-out in seconds
RUNS = (
    ("tb_trimctl", "failures", ("macro_model.sv", "tb_trimctl.sv"), 240),
    ("tb_reset", "unknown_outputs", ("tb_reset.sv",), 60),
)
COMPILE_SECONDS = 60

# Icarus says "sorry" for a construct it skips and still exits 0
COMPILE_FAILURE = re.compile(r"\berror\b|\bsorry\b", re.I)
RUN_FAILURE = re.compile(r"^(FATAL|ERROR|VVP error)|internal error|Unable to open", re.I | re.M)


class CtrlError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def execute(command, directory, log, seconds):
    """Runs one command in directory; returns its merged output, also left in log."""
    try:
        result = subprocess.run(command, cwd=directory, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=seconds)
    except FileNotFoundError:
        raise CtrlError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        (directory / log).write_text(output if isinstance(output, str) else output.decode())
        raise CtrlError(f"{command[0]} timed out after {seconds} s, see {log}") from None
    (directory / log).write_text(result.stdout)
    if result.returncode != 0:
        raise CtrlError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(output, name, log):
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise CtrlError(f"{len(found)} lines '{name} = N' in {log}, expected one")
    return int(found[0])


def simulate(directory, top, name, files, seconds):
    """Compiles and runs one top; returns its figure and the CPU seconds of the run."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CtrlError("no RTL under rtl/")
    sources += [str(BENCH / file) for file in files]
    image = f"{top}.vvp"
    output = execute(["iverilog", "-g2012", "-s", top, "-o", image, *sources], directory,
                     f"{top}_compile.log", COMPILE_SECONDS)
    if COMPILE_FAILURE.search(output):
        raise CtrlError(f"iverilog reported a problem, see {top}_compile.log")

    before = cpu_seconds()
    output = execute(["vvp", "-n", image, f"+tables={BENCH / 'tables'}"], directory,
                     f"{top}.log", seconds)
    spent = cpu_seconds() - before
    if RUN_FAILURE.search(output):
        raise CtrlError(f"vvp reported an error, see {top}.log")
    return figure(output, name, f"{top}.log"), spent


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise CtrlError("SIGNOFF_DIR is not set")
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    failed = False
    for top, name, files, seconds in RUNS:
        try:
            value, spent = simulate(directory, top, name, files, seconds)
        except CtrlError as error:
            print(f"ctrl: {top}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value}")
        print(f"ctrl: {top} took {spent:.2f} s of CPU", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CtrlError as error:
        print(f"ctrl: {error}", file=sys.stderr)
        sys.exit(1)
