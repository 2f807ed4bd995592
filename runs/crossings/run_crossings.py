#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_crossings.py      block testbenches at the crossing corners
# ------------------------------------------------------------------------------
"""From the project root:

    python3 runs/crossings/run_crossings.py           every run, then the report
    python3 runs/crossings/run_crossings.py report    the report from the last runs

Exits 1 when a run fails, prints no figure or misses a limit.
"""

import csv
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

COMMAND = "python3 runs/crossings/run_crossings.py"
CONFIG = Path("runs/crossings/crossings.toml")
REPORT = Path("runs/crossings/crossings.md")
WORK = Path("build/crossings")
RECORD = WORK / "runs.json"
LIMIT_FILES = {
    Path("signoff/madkeep.limits.toml"): "specification",
    Path("signoff/madkeep.toml"): "own row",
}
LANES = 2

BENCHES = ["ncurve", "write", "readpath", "access", "sa_unit", "colper_unit"]

# Longest first, so that the two lanes finish together
RUN_ORDER = ["access", "sa_unit", "write", "readpath", "ncurve", "colper_unit"]

TITLES = {
    "ncurve": "Bitcell",
    "write": "Write path",
    "readpath": "Read path",
    "access": "Read access",
    "sa_unit": "Sense amplifier",
    "colper_unit": "Column periphery",
}

DESCRIPTIONS = {
    "ncurve": "The N-curve testbench forces each storage node of one bitcell in hold.",
    "write": "The write testbench writes 0 over 1 and then 1 over 0 into a whole row "
             "through its row driver, column drivers and the awake footer.",
    "readpath": "The read path testbench reads 0 and 1 on two columns through the "
                "controller's replica timing and the StrongARM, at nominal vref and "
                "at both ends of its window.",
    "access": "The access testbench is the whole macro, reading row 15 and then row 0 "
              "on every column after writing them.",
    "sa_unit": "The sense amplifier testbench drives one StrongARM from a stepped and "
               "ramped bitline, then puts it to sleep.",
    "colper_unit": "The column periphery testbench writes both levels into a 40 fF "
                   "bitline, precharges it and overlaps precharge with a write of 0.",
}

# Own checks of the testbenches, for figures that no row judges
CHECKS = {
    "access.read_errors": (None, 0, "testbench"),
    "write.vvss_bump_mv": (None, 150, "write budget"),
    "sa_unit.decision_p50": (1, None, "testbench"),
    "sa_unit.decision_m50": (1, None, "testbench"),
}


# ------------------------------------------------------------------------------
# Configuration and limits
# ------------------------------------------------------------------------------

def load(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def corners():
    return load(CONFIG)["corner"]


def recorded_rows():
    """Return {bench: [(row name, figure, unit, about)]} in file order."""
    rows = {bench: [] for bench in BENCHES}
    for row in load(CONFIG)["spec"]:
        bench, _ = row["figure"].split(".", 1)
        rows[bench].append((row["name"], row["figure"], row.get("unit", ""), row["about"]))
    return rows


def limits():
    """Return {figure: (min, max, source)} from the locked and own rows, then own checks."""
    found = {}
    for path, source in LIMIT_FILES.items():
        for row in load(path).get("spec", []):
            if row.get("stretch"):
                continue
            found.setdefault(row["figure"], (row.get("min"), row.get("max"), source))
    for figure, limit in CHECKS.items():
        found.setdefault(figure, limit)
    return found


def describe(limit):
    low, high, source = limit
    if low is not None and high is not None:
        text = f"{low} to {high}"
    elif low is not None:
        text = f"at least {low}"
    else:
        text = f"at most {high}"
    return f"{text} ({source})"


def meets(value, limit):
    low, high, _ = limit
    return (low is None or value >= low) and (high is None or value <= high)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def out_folder(bench, corner):
    return WORK / f"{bench}_{corner}"


def command(bench, corner):
    return ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
            "--out", str(out_folder(bench, corner))]


def run(bench, corner):
    folder = out_folder(bench, corner)
    if folder.exists():
        shutil.rmtree(folder)
    start = time.monotonic()
    result = subprocess.run(command(bench, corner), capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (WORK / f"{bench}_{corner}.log").write_text(output)
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    print(f"{bench} {corner}: exit {result.returncode}, {seconds:.0f} s", flush=True)
    return {"bench": bench, "corner": corner, "exit": result.returncode,
            "seconds": round(seconds, 1), "last_line": lines[-1] if lines else ""}


def working_tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", "benches", "spice",
                             "madkeep", "layout", "scripts"], capture_output=True, text=True)
    changed = [line[3:] for line in status.stdout.splitlines()]
    return {"head": head or "unknown", "changed": changed}


def run_all():
    WORK.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner["name"]) for bench in RUN_ORDER for corner in corners()]
    record = {"tree": working_tree(), "runs": []}
    with ThreadPoolExecutor(max_workers=LANES) as pool:
        record["runs"] = list(pool.map(lambda job: run(*job), jobs))
    RECORD.write_text(json.dumps(record, indent=1))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_values(bench, corner):
    """Return {row: value} from one run's values.csv, empty if it has none."""
    path = out_folder(bench, corner) / "spec" / "values.csv"
    if not path.exists():
        return {}
    with open(path, newline="") as file:
        return {line["row"]: float(line["value"])
                for line in csv.DictReader(file) if line["where"] == corner}


def netlists_of(bench, corner):
    """Return (extracted cells, schematic cells, kit passives) of one run."""
    folder = out_folder(bench, corner)
    extracted, schematic = [], []
    for path in sorted((folder / "netlists").glob("*.spice")):
        name, _, kind = path.name.partition(".")
        (schematic if kind == "schematic.spice" else extracted).append(name)
    passives = set()
    for path in (folder / "spec" / bench / corner).glob("*.sp*"):
        passives.update(re.findall(r"sky130_fd_pr__(?:res|cap)\w*", path.read_text()))
    return extracted, schematic, sorted(passives)


def number(value):
    return f"{value:.4g}"


def evaluate():
    """Return the cell text of every figure and the list of failures."""
    record = json.loads(RECORD.read_text())
    runs = {(entry["bench"], entry["corner"]): entry for entry in record["runs"]}
    rows = recorded_rows()
    bounds = limits()
    names = [corner["name"] for corner in corners()]
    cells, failures, netlists = {}, [], {}

    for bench in BENCHES:
        for corner in names:
            entry = runs.get((bench, corner))
            values = read_values(bench, corner) if entry else {}
            if entry is None:
                failures.append(f"{bench} at {corner} was not run.")
            elif entry["exit"] != 0:
                failures.append(f"{bench} at {corner} exited with {entry['exit']} "
                                f"(last line: {entry['last_line']}).")
            netlists[(bench, corner)] = netlists_of(bench, corner)
            crashed = entry is not None and entry["exit"] != 0
            missed = []
            for name, figure, unit, _ in rows[bench]:
                value = values.get(name, math.nan)
                limit = bounds.get(figure)
                if not math.isfinite(value):
                    cells[(figure, corner)] = "no figure (fails)"
                    missed.append(figure.split(".", 1)[1])
                elif crashed:
                    cells[(figure, corner)] = f"{number(value)} (run failed)"
                elif limit is None or meets(value, limit):
                    cells[(figure, corner)] = number(value)
                else:
                    cells[(figure, corner)] = f"**{number(value)}** (fails)"
                    measured = f"{number(value)} {unit}".strip()
                    failures.append(f"{figure} is {measured} at {corner}, where the limit "
                                    f"is {describe(limit)}.")
            if missed and entry is not None and not crashed:
                failures.append(f"{bench} at {corner} printed no {', '.join(missed)}.")
    return record, cells, failures, netlists


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def report():
    record, cells, failures, netlists = evaluate()
    rows = recorded_rows()
    bounds = limits()
    corner_list = corners()
    names = [corner["name"] for corner in corner_list]
    example = " ".join(command("BENCH", "CORNER"))

    text = [
        "# Crossing corners of the block testbenches",
        "",
        f"Generated by `{COMMAND}` from the project root. Do not edit by hand.",
        "",
        "The locked slow corner of the madkeep macro is cold with slow passives (res and cap "
        "high), and the locked fast corner is hot at 1.98 V with fast passives. The supply "
        "and temperature ranges of the specification also allow crossings of these, in which "
        "the passives run against the transistors and the fast process meets the low supply. "
        "The shortest testbench of each block is run once at each crossing, without mismatch, "
        "to show whether a block stops working or misses a limit there. These runs are "
        "made outside CI and gate nothing.",
        "",
        "## 1. Corners",
        "",
        "The four crossing corners are defined in the run's own configuration.",
        "",
    ]
    text += table(["Corner", "Process", "VDD (V)", "Temp (C)", "Res", "Cap"],
                  [[c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "typical"),
                    c.get("cap", "typical")] for c in corner_list])
    text += ["", "Note that the res and cap settings reach only the kit's own resistors and "
             "capacitors. The wire loads of the testbenches and the extracted capacitance of "
             "the bitcell are plain capacitors and keep their values at every corner."]

    section = 2
    for bench in BENCHES:
        text += ["", f"## {section}. {TITLES[bench]}", "",
                 DESCRIPTIONS[bench] + " Its figures at each crossing are given below.", ""]
        body = []
        for _, figure, unit, about in rows[bench]:
            name = figure.split(".", 1)[1]
            limit = bounds.get(figure)
            body.append([f"{about} ({name})", unit, describe(limit) if limit else "none"]
                        + [cells[(figure, corner)] for corner in names])
        text += table(["Figure", "Unit", "Limit"] + names, body)
        section += 1

    text += ["", f"## {section}. Failures", ""]
    if failures:
        text += ["The following cases fail at the crossings.", ""]
        text += [f"- {failure}" for failure in failures]
    else:
        text += ["No run failed, and every figure met its limit."]
    section += 1

    tree = record["tree"]
    text += [
        "", f"## {section}. Runs", "",
        f"Every run is `{example}` on the working tree at commit {tree['head']}. "
        "A run that exits non-zero or leaves a figure out of spec/values.csv is counted as "
        "failing. The footer, the sleep testbenches and the whole-macro testbenches "
        "(macro, macro_trim, sleep_trim, retention, sleep_pattern) were not run, "
        "because the footer and its trim search have their own design run over all corners. "
        "The awake footer still appears as a load in the write and access testbenches. "
        "Mismatch was not sampled.",
        "",
    ]
    if tree["changed"]:
        text += ["These inputs differed from that commit when the runs were made: "
                 + ", ".join(tree["changed"]) + ".", ""]
    text += ["The runs are listed below with the netlists that each one simulated. The "
             "bitcell is the netlist extracted from its drawn layout (capacitance only), and "
             "the other blocks are schematics. The last column names the kit's resistors and "
             "capacitors in the run, the only devices that the res and cap settings move.", ""]
    body = []
    for entry in record["runs"]:
        extracted, schematic, passives = netlists[(entry["bench"], entry["corner"])]
        body.append([entry["bench"], entry["corner"], entry["exit"], entry["seconds"],
                     ", ".join(extracted) or "none", ", ".join(schematic) or "none",
                     ", ".join(passives) or "none"])
    text += table(["Testbench", "Corner", "Exit status", "Wall time (s)", "Extracted layout",
                   "Schematic", "Kit passives"], body)

    REPORT.write_text("\n".join(text) + "\n")
    return failures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if arguments not in ([], ["report"]):
        print(__doc__, file=sys.stderr)
        return 2
    if not arguments:
        run_all()
    elif not RECORD.exists():
        print(f"{RECORD} is missing: run without arguments first", file=sys.stderr)
        return 1
    failures = report()
    for failure in failures:
        print(failure)
    print(f"{len(failures)} failures, report in {REPORT}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
