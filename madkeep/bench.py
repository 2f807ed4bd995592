# ------------------------------------------------------------------------------
# bench.py     decks and figures of the command testbenches
# ------------------------------------------------------------------------------
"""Runs a project deck under signoff's header and netlist and reads its figures.

A command testbench gets the corner's models in $SIGNOFF_HEADER and the cells in
$SIGNOFF_NETLIST. render() puts both after the deck's title line, fills in
$ROOT, and places parameter overrides ahead of the control block, where the
last definition of a parameter wins. figures() reads every `name = number`
line, and a required figure that is missing or garbled is an error.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"\berror\b|timestep too small|singular matrix|no convergence", re.I)


class BenchError(Exception):
    pass


def environment():
    """signoff's settings for this run, checked."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "directory": "SIGNOFF_DIR"}
    found = {key: os.environ.get(name) for key, name in names.items()}
    missing = [names[key] for key, value in found.items() if not value]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for key in ("header", "netlist"):
        if not Path(found[key]).is_file():
            raise BenchError(f"{found[key]}: not found")
    for key, name in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        text = os.environ.get(name)
        try:
            found[key] = float(text)
        except (TypeError, ValueError):
            raise BenchError(f"{name} is '{text}', not a number") from None
    found["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    return found


def render(deck, header, netlist, parameters=None):
    """Deck text with the header and netlist included and parameters set."""
    lines = deck.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise BenchError("a deck starts with its title line")
    body = lines[1:]
    overrides = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    if overrides:
        starts = [k for k, line in enumerate(body) if line.strip().lower() == ".control"]
        if len(starts) != 1:
            raise BenchError("a deck with parameters needs exactly one control block")
        body[starts[0]:starts[0]] = ["* Overrides of the command testbench", *overrides]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run(text, directory, name):
    """Runs one deck in batch mode and returns what it printed."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.sp"
    path.write_text(text)
    try:
        # Decks include further files by $ROOT, which ngspice reads from the
        # environment.
        result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True,
                                cwd=directory, env={**os.environ, "ROOT": str(ROOT)})
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    output = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{name}: {failures[0].strip()}")
    return output


def figures(text, required=()):
    """Every `name = number` line of an output; the last of a name wins.

    A required figure must be there, and any line that starts with its name
    and an equals sign must parse.
    """
    values = {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
            continue
        for name in required:
            if re.match(rf"{name}\s*=", line):
                raise BenchError(f"unparsed figure line '{line}'")
    missing = [name for name in required if name not in values]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return values
