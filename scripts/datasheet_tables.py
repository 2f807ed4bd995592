#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py  datasheet tables from a sign-off run
# ------------------------------------------------------------------------------
"""Writes the tables that doc/datasheet.rst includes:

    python3 scripts/datasheet_tables.py RUN_FOLDER RUN_NAME

RUN_FOLDER is a signoff run folder holding spec/values.csv (for `make test`,
build/signoff/madkeep), and RUN_NAME says which run it was, for example
"CI at 1a2b3c4". The electrical and timing tables come from values.csv, the
sleep table from runs/sleep/sleep.md, and the trim and guard tables from
madkeep/trim_table.toml and madkeep/trim.py. Every row of a table must find its
values; a missing row stops the script.
"""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from madkeep import trim  # noqa: E402

DOC = ROOT / "doc"
CELL = "extracted cell"
MODEL = "model"
LOGIC = "RTL"

# ------------------------------------------------------------------------------
# Rows of each table
# ------------------------------------------------------------------------------
# row, parameter, conditions, trim state, source

ELECTRICAL = [
    ("function_typ", "Bits wrong, checkerboard and inverse through a sleep",
     "tt, 1.8 V, 27 C, nominal array", "before (code 7)", CELL),
    ("function", "Bits wrong, checkerboard and inverse through a sleep",
     "every corner, 1.62 and 1.98 V, 0 and 70 C, corner chip", "after", CELL),
    ("hold_svnm", "Active hold SVNM, 40 samples", "every corner, 1.62 V", "awake", CELL),
    ("retention_svnm", "Sleep hold SVNM at the trimmed code, worst of 0 and 70 C, 40 samples",
     "every corner, 1.62 V", "after", CELL),
    ("sleep_current", "Sleep supply current", "tt, 1.8 V, 27 C", "after", CELL),
    ("sleep_settled", "VVSS at wake against its sleeping operating point",
     "every corner, 1.62 and 1.98 V, 0 and 70 C", "after", CELL),
    ("wake_vvss", "VVSS at the first clock edge after wake",
     "every corner, 1.62 and 1.98 V, 0 and 70 C", "after", CELL),
    ("write_bump", "VVSS bump of a whole-row write", "ff, 1.98 V, 70 C", "awake", CELL),
    ("sleep_data_spread", "Settled VVSS over three stored patterns, largest difference",
     "tt and fs, code 7", "before (code 7)", CELL),
    ("read_swing", "Bitline swing past vref at sense enable, 40 samples",
     "ss and ff, 0 and 70 C", "awake", CELL),
    ("weakest_code", "Bits lost at code 0, corner chip", "every corner, 1.62 V, 27 C",
     "operating point", CELL),
    ("footer_alone", "VRET of the footer alone against the whole chip",
     "every corner, 1.62 V, 0, 27 and 70 C", "after", CELL),
    ("model_agreement", "Model sleep SVNM against transistor N-curves, largest error",
     "every corner, 1.62 V, 0 and 70 C", "any VRET", MODEL),
    ("model_footer", "Model VRET against the transistor footer alone, eight codes",
     "every corner, 1.62 V, 0 and 70 C", "every code", MODEL),
    ("model_vvss", "Model VRET against the corner chip, eight codes",
     "every corner, 1.62 V, 27 C", "every code", MODEL),
    ("trim_search", "trimctl's code and flags against the model's search",
     "every corner, 1.62 V, 27 C", "search", LOGIC),
]

TIMING = [
    ("read_access", "Read access from the rising clock edge", "ss, 1.62 V, 0 and 70 C", CELL),
    ("write_time", "Write complete after word-line rise, 40 samples", "ss, 1.62 V, 0 and 70 C",
     CELL),
]

FIXED_TIMING = [
    ("Clock period", "10", "ns", "at least; any slower clock is allowed"),
    ("Clock high and low phase", "5", "ns", "at least"),
    ("Input setup to the rising edge (a, d, we)", "5", "ns", "tested; inputs change at the "
     "falling edge"),
    ("Input hold after the rising edge", "5", "ns", "tested"),
    ("Clock and input edges", "0.2", "ns", "as tested; vref through 2 kOhm"),
    ("First rising edge after sleep falls (t_wake)", "20", "ns", "at least"),
    ("sleep changes", "", "", "only while clk is low and no access is in flight"),
]


def limits():
    """Every row's limit text and unit, from the locked and own rows."""
    found = {}
    for name in ("madkeep.limits.toml", "madkeep.toml"):
        data = tomllib.loads((ROOT / "signoff" / name).read_text())
        for row in data.get("spec", []):
            if "max" in row:
                text = f"at most {row['max']:g}"
            elif "min" in row:
                text = f"at least {row['min']:g}"
            else:
                text = ""
            found[row["name"]] = (text, row.get("unit", ""))
    return found


def read_values(folder):
    """Values of every row: name to a list of (where, value, unit)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: not found")
    rows = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"{path}: unparsed record {record}") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def spread(entries):
    """Least, typical (the median of the tt entries, if any) and greatest value of a row."""
    values = [value for _, value, _ in entries]
    typical = sorted(value for where, value, _ in entries if where.split()[0] == "tt")
    middle = typical[len(typical) // 2] if typical else None
    return (number(min(values)), number(middle) if typical else "", number(max(values)))


def table(header, rows, widths=None):
    """A reStructuredText grid-free simple table."""
    columns = list(zip(header, *rows))
    widths = widths or [max(len(str(cell)) for cell in column) for column in columns]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)), rule]
    for row in rows:
        lines.append(" ".join(f"{str(cell) or 'n/a':<{width}}" for cell, width in zip(row, widths)))
    lines.append(rule)
    return "\n".join(lines)


def electrical(values, bars, run):
    rows = []
    for name, parameter, condition, state, source in ELECTRICAL:
        if name not in values:
            raise SystemExit(f"row {name}: no values in the run")
        least, typical, greatest = spread(values[name])
        limit, unit = bars[name]
        rows.append((parameter, condition, least, typical, greatest, unit, limit, state, source))
    header = ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Trim", "Source")
    intro = (f"The table below gives every figure of the electrical rows from {run}. Min and "
             "max are the least and greatest value over the row's corners, supplies, "
             "temperatures and mismatch samples, and typ is the median of the typical "
             "corner's values where the row runs there.")
    return intro + "\n\n" + table(header, rows) + "\n"


def timing(values, bars, run):
    rows = []
    for parameter, value, unit, note in FIXED_TIMING:
        rows.append((parameter, value, unit, note, "operating limit"))
    for name, parameter, condition, source in TIMING:
        if name not in values:
            raise SystemExit(f"row {name}: no values in the run")
        least, _, greatest = spread(values[name])
        limit, unit = bars[name]
        rows.append((parameter, f"{least} to {greatest}", unit, f"{condition}, {limit}",
                     f"{source}, {run}"))
    header = ("Parameter", "Value", "Unit", "Conditions", "Source")
    intro = "The table below gives the clock and input timing and the measured delays."
    return intro + "\n\n" + table(header, rows) + "\n"


def sleep_table():
    path = ROOT / "runs" / "sleep" / "sleep.md"
    if not path.is_file():
        raise SystemExit(f"{path}: not found; run runs/sleep/run_sleep.py")
    text = path.read_text()
    commit = re.search(r"at commit (\w+)", text)
    rows = [line.strip("|").split("|") for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| Corner")]
    rows = [[cell.strip() for cell in row] for row in rows]
    if len(rows) != 20 or not commit:
        raise SystemExit(f"{path}: expected 20 rows and a commit")
    header = ("Corner", "Temp (C)", "VDD (V)", "Code", "Trim", "Current (nA)", "VRET (mV)")
    intro = (f"Extracted cell, sleep testbench, nominal devices, runs/sleep/sleep.md at commit "
             f"{commit.group(1)}.")
    return intro + "\n\n" + table(header, rows) + "\n"


def trim_tables():
    data = tomllib.loads(trim.TABLE.read_text())
    rows = []
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        entry = data["corner"][corner]
        vret = ", ".join(f"{value:.0f}" for value in entry["vret_mv"])
        rows.append((corner, entry["lowest"], entry["code"], "yes" if entry["clipped"] else "no",
                     vret))
    header = ("Corner", "Lowest passing", "Trimmed", "Clip", "VRET at codes 0 to 7 (mV)")
    intro = (f"Schematic footer and periphery, extracted cell, generated at commit "
             f"{data['commit'][:7]}.")
    trimmed = intro + "\n\n" + table(header, rows) + "\n"

    guard_rows = [(lowest, step, min(lowest + step, 7), "yes" if lowest + step > 7 else "no")
                  for lowest, step in enumerate(trim.GUARD_CODES)]
    header = ("Lowest passing code", "Guard (codes)", "Trimmed code", "Clip")
    guard = ("The guard table (madkeep/trim.py, GUARD_CODES, also held by trimctl) is given "
             "below.\n\n" + table(header, guard_rows) + "\n")
    return trimmed, guard


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, run = sys.argv[1], sys.argv[2]
    values = read_values(folder)
    bars = limits()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    trimmed, guard = trim_tables()
    outputs = {
        "electrical_values.rst": (electrical(values, bars, run), run),
        "timing_values.rst": (timing(values, bars, run), run),
        "sleep_values.rst": (sleep_table(), "runs/sleep/sleep.md"),
        "trim_values.rst": (trimmed, "madkeep/trim_table.toml"),
        "guard_values.rst": (guard, "madkeep/trim.py"),
    }
    for name, (text, source) in outputs.items():
        banner = (f".. Generated by scripts/datasheet_tables.py at commit {commit} from {source};"
                  " do not edit.\n\n")
        (DOC / name).write_text(banner + text)
        print(f"wrote doc/{name}")


if __name__ == "__main__":
    main()
