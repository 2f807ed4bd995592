#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# count_devices.py  transistor count of each block and of the macro
# ------------------------------------------------------------------------------
"""From the project root: python3 scripts/count_devices.py"""

import sys
from pathlib import Path

FILES = ["bitcell", "predec", "rowdrv", "colper", "sa", "footer", "ctrl", "array", "madkeep"]
LIMIT = 4000


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        raw = raw.split(" $ ")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def read_subcircuits(paths):
    circuits, current = {}, None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = circuits.setdefault(words[1], {"devices": 0, "instances": []})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                model = names[-1]
                if model.startswith("sky130_fd_pr__") and "fet" in model:
                    current["devices"] += 1
                elif not model.startswith("sky130_fd_pr__"):
                    current["instances"].append(model)
    return circuits


def total(circuits, name):
    if name not in circuits:
        raise SystemExit(f"subcircuit {name} is not defined")
    circuit = circuits[name]
    return circuit["devices"] + sum(total(circuits, child) for child in circuit["instances"])


def main():
    circuits = read_subcircuits([Path("spice") / f"{name}.spice" for name in FILES])
    for name in circuits:
        print(f"{name:<10} {total(circuits, name):>5}")
    macro = total(circuits, "madkeep")
    print(f"madkeep transistors = {macro} (budget {LIMIT})")
    return 0 if macro < LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
