# ------------------------------------------------------------------------------
# icarus.py    trimctl's RTL compiled and run in Icarus
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "ctrl"
COMPILE_SECONDS = 60

# Icarus says "sorry" for a construct it skips and still exits 0
COMPILE_FAILURE = re.compile(r"\berror\b|\bsorry\b", re.I)


class IcarusError(Exception):
    pass


def execute(command, directory, log, seconds):
    """Runs one command in directory; returns its merged output, also left in log."""
    directory = Path(directory)
    try:
        result = subprocess.run(command, cwd=directory, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=seconds)
    except FileNotFoundError:
        raise IcarusError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        (directory / log).write_text(output if isinstance(output, str) else output.decode())
        raise IcarusError(f"{command[0]} timed out after {seconds} s, see {log}") from None
    (directory / log).write_text(result.stdout)
    if result.returncode != 0:
        raise IcarusError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(directory, top, files, plusargs, seconds, failure):
    """Compiles the RTL with the bench files under top, runs it, returns its output.

    A run whose output matches failure is an error.
    """
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise IcarusError(f"no SystemVerilog in {RTL}")
    sources += [str(BENCH / file) for file in files]
    image = f"{top}.vvp"
    output = execute(["iverilog", "-g2012", "-s", top, "-o", image, *sources], directory,
                     f"{top}_compile.log", COMPILE_SECONDS)
    if COMPILE_FAILURE.search(output):
        raise IcarusError(f"iverilog reported a problem, see {top}_compile.log")
    output = execute(["vvp", "-n", image, *plusargs], directory, f"{top}.log", seconds)
    if failure.search(output):
        raise IcarusError(f"vvp reported an error, see {top}.log")
    return output
