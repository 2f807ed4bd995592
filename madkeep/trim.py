# ------------------------------------------------------------------------------
# trim.py      clamp-code search on the sleeping corner chip
# ------------------------------------------------------------------------------
"""Trim search of the corner chip from operating points of the sleeping array.

The corner's chip is the 256-cell array drawn once with mismatch seed
CHIP_SEED. One ngspice session solves the array and footer asleep at each code
for the checkerboard and its inverse. The search follows trimctl: from code 7
downwards, the lowest code that keeps both patterns, plus the guard of
GUARD_CODES, saturating at 7.

A cell keeps its bit when, at the operating point reached from the nodesets of
its stored value, v(q) - v(qb) has the stored sign and at least half of VRET.
A cell that is still bistable stays at its stored state with both nodes close
to the rails of VRET. A cell that has lost bistability has only one solution,
which is either the other state or a point near the middle of VRET.

    python3 -m madkeep.trim [--temp 27] [--vdd 1.62]

prints `name = number` lines (trim_code, lowest_code, vret_mv, ...).
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
COLUMNS = 16
CODES = tuple(range(8))
PATTERNS = ("checkerboard", "inverse")

CHIP_SEED = 7
TRIM_TEMP = 27
TRIM_VDD = 1.62

# Guard
# VRET at code 7 must exceed VRET at the lowest keeping code by GUARD_MV. The
# binary legs give uneven VRET steps, so trimctl holds the guard as a table of
# codes, one entry for each lowest keeping code, taken from the design run.
GUARD_MV = 80
GUARD_CODES = (2, 2, 2, 2, 2, 2, 1, 0)

# Solution checks
KEEP_FRACTION = 0.5
RESIDUAL_LIMIT = 0.01

# Footer
# The starting guesses follow the footer's stacks: three bleed diodes over five
# clamp diodes, with VRET near the middle of the code window.
BLEED_DEVICE = "@m.xfoot.xme.msky130_fd_pr__pfet_01v8_hvt[id]"
BLEED_DIODES = 3
CLAMP_DIODES = 5
VRET_GUESS = 0.33


class TrimError(Exception):
    pass


@dataclass
class Point:
    """Sleep operating point of one pattern at one code; currents in pA."""
    code: int
    pattern: str
    vret: float
    footer_pa: float
    bleed_pa: float
    array_pa: float
    supply_pa: float
    residual_pa: float
    lost: list = field(default_factory=list)

    @property
    def resolved(self):
        return abs(self.residual_pa) < RESIDUAL_LIMIT * abs(self.footer_pa)


@dataclass
class Result:
    code: int
    lowest: int
    clipped: bool
    zero_keeps: bool
    seven_loses: bool
    points: dict


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stored(row, column, pattern):
    """Stored bit of a cell: the checkerboard holds 1 where row + column is odd."""
    bit = (row + column) % 2
    return bit if pattern == "checkerboard" else 1 - bit


def deck(header, netlist, temp, vdd, codes):
    """Deck of the sleeping array and footer; the pattern flips by alterparam."""
    bitlines = " ".join("vdd" for _ in range(COLUMNS))
    rows = " ".join("vss vdd vss vdd vss" for _ in range(ROWS))
    lines = [
        "madkeep trim: sleeping array and footer of the corner chip",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/array.spice",
        "",
        "* Corner chip and trim condition, after the header so that they win",
        ".param MC_MM_SWITCH=1",
        f".option seed={CHIP_SEED}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".param flip=0",
        "",
        "* Junctions in sleep pass femtoamperes, so gmin and abstol sit far below",
        "* them. Newton needs about 200 steps from the nodesets, and the default",
        "* limit of 100 would hand the point to gmin and source stepping.",
        ".options gmin=1e-18 abstol=1e-16 itl1=500 itl2=200",
        "",
        "Vdd    vdd    0      {vdd}",
        "Vss    vss    0      0",
        "Vfss   fss    0      0",
        "Vact   act    0      0",
        "Xarray " + bitlines + " " + rows + " vdd vvssa vss array",
        "Varr   vvssa  vvss   0",
        "Xfoot  vvss act trim0 trim1 trim2 vdd fss footer",
        "",
        "* Trim pins",
        "* One swept code source drives the three pins through their register's",
        "* output resistance, so that each code starts from the previous solution.",
        "Vcode  code   0      7",
    ]
    for bit in range(3):
        lines += [
            f"Bt{bit}    tsrc{bit}  0      V = {{vdd}} * (floor((V(code) + 0.5) / {2 ** bit})"
            f" - 2 * floor((V(code) + 0.5) / {2 ** (bit + 1)}))",
            f"Vi{bit}    tsrc{bit}  tin{bit}   0",
            f"Rt{bit}    tin{bit}   trim{bit}  10k",
        ]
    lines += ["", f".nodeset v(vvss)={{vdd-{VRET_GUESS}}}"]
    lines += footer_nodesets(netlist)
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = stored(row, column, "checkerboard")
            high = f"{{vdd-{VRET_GUESS}*abs(flip-{1 - bit})}}"
            low = f"{{vdd-{VRET_GUESS}*abs(flip-{bit})}}"
            cell = f"xarray.xc{row}_{column}"
            lines.append(f".nodeset v({cell}.q)={high} v({cell}.qx)={high} v({cell}.qb)={low}")

    probes = ["v(vdd)", "v(vvss)", "i(Varr)", "i(Vfss)", "i(Vdd)", "i(Vss)", "i(Vact)", "i(Vcode)",
              "i(Vi0)", "i(Vi1)", "i(Vi2)"]
    save = ("save " + " ".join(probes) + f" {BLEED_DEVICE} "
            + " ".join(f"xarray.xc{r}_{c}.q xarray.xc{r}_{c}.qb"
                       for r in range(ROWS) for c in range(COLUMNS)))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8"]
    first, last = max(codes), min(codes)
    for flip, pattern in enumerate(PATTERNS):
        if flip:
            lines += ["alterparam flip=1", "reset"]
        lines += [save, f"dc Vcode {first} {last} -1"]
        differences = []
        for r in range(ROWS):
            for c in range(COLUMNS):
                lines.append(f"let d{r}_{c} = v(xarray.xc{r}_{c}.q) - v(xarray.xc{r}_{c}.qb)")
                differences.append(f"d{r}_{c}")
        lines += [f"let bleed = {BLEED_DEVICE}",
                  f"wrdata {pattern}.dat " + " ".join(probes) + " bleed " + " ".join(differences)]
    lines += ["echo \"end of run\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def footer_nodes(netlist):
    """Inner nodes of the footer subcircuit in the netlist, in order of use."""
    nodes, ports = [], None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "footer":
            ports = set(words[2:])
            continue
        if ports is not None and words[0].lower() == ".ends":
            break
        if ports is not None and words[0][0] in "xXmM":
            nodes += [node for node in words[1:5] if node not in ports and node not in nodes]
    if ports is None:
        raise TrimError(f"{netlist}: no footer subcircuit")
    return nodes


def footer_nodesets(netlist):
    """Starting voltages of the footer's inner nodes, spread evenly over each stack.

    Newton steps from 0 V on the inner nodes of a diode stack fail at these
    currents, and ngspice then falls back on stepping or a transient operating
    point, so every inner node starts between its stack's ends.
    """
    vvss = f"vdd-{VRET_GUESS}"
    lines = []
    for node in footer_nodes(netlist):
        bleed = re.fullmatch(r"b[a-z](\d)", node)
        clamp = re.fullmatch(r"c[a-z](\d)", node)
        if node.startswith("bt"):
            value = "vdd"
        elif bleed:
            value = f"{vvss}+{VRET_GUESS}*{BLEED_DIODES - int(bleed.group(1))}/{BLEED_DIODES}"
        elif clamp:
            value = f"({vvss})*{CLAMP_DIODES - int(clamp.group(1))}/{CLAMP_DIODES}"
        else:
            value = "0"
        lines.append(f".nodeset v(xfoot.{node})={{{value}}}")
    return lines


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

SOURCES = ("i(vdd)", "i(vss)", "i(vfss)", "i(vact)", "i(vcode)", "i(vi0)", "i(vi1)", "i(vi2)")
NEEDED = ("v(vdd)", "v(vvss)", "i(varr)", "bleed") + SOURCES


def read_table(path):
    """Columns of a wrdata file with vector names, keyed by lower-case name."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None
    if len(rows) < 2:
        raise TrimError(f"{path}: no data rows")
    names = [name.lower() for name in rows[0]]
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise TrimError(f"{path}: line {number}: {len(row)} columns, expected {len(names)}")
        try:
            data.append([float(word) for word in row])
        except ValueError:
            raise TrimError(f"{path}: line {number}: not a number") from None
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise TrimError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def parse(tables, codes):
    """Points keyed by (pattern, code) from the tables of each pattern."""
    points = {}
    for pattern in PATTERNS:
        table = tables[pattern]
        missing = [name for name in NEEDED if name not in table]
        cells = {(r, c): table.get(f"d{r}_{c}") for r in range(ROWS) for c in range(COLUMNS)}
        if missing or any(value is None for value in cells.values()):
            raise TrimError(f"{pattern}: missing {', '.join(missing) or 'cell states'}")
        scale = next(iter(table.values()))
        if len(scale) != len(codes) or sorted(np.rint(scale).astype(int)) != sorted(codes):
            raise TrimError(f"{pattern}: swept codes {list(scale)} are not {sorted(codes)}")
        for index, code in enumerate(np.rint(scale).astype(int)):
            values = {name: table[name][index] for name in NEEDED}
            states = {cell: value[index] for cell, value in cells.items()}
            points[(pattern, int(code))] = point(pattern, int(code), values, states)
    return points


def point(pattern, code, values, cells):
    vret = values["v(vdd)"] - values["v(vvss)"]
    return Point(
        code=code,
        pattern=pattern,
        vret=vret,
        footer_pa=1e12 * values["i(vfss)"],
        bleed_pa=1e12 * abs(values["bleed"]),
        array_pa=1e12 * values["i(varr)"],
        supply_pa=-1e12 * values["i(vdd)"],
        residual_pa=1e12 * sum(values[name] for name in SOURCES),
        lost=lost_cells(cells, pattern, vret),
    )


def lost_cells(cells, pattern, vret):
    """Cells whose q - qb lacks the stored sign or half of VRET, as (row, column)."""
    lost = []
    for (row, column), difference in sorted(cells.items()):
        sign = 1 if stored(row, column, pattern) else -1
        if sign * difference < KEEP_FRACTION * vret:
            lost.append((row, column))
    return lost


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def lowest_keeping(keeps):
    """Lowest code from which every stronger code keeps, stepping down from 7.

    keeps maps code to True or False. Returns 8 when code 7 itself loses.
    """
    lowest = 8
    for code in sorted(keeps, reverse=True):
        if not keeps[code]:
            break
        lowest = code
    if 7 not in keeps:
        raise TrimError("the search must start at code 7")
    return lowest


def guarded(lowest, table=GUARD_CODES):
    """Trimmed code and clip flag for the lowest keeping code."""
    if len(table) != 8 or any(step < 0 for step in table):
        raise TrimError("guard table needs eight entries of at least 0")
    if lowest > 7:
        return 7, False
    target = lowest + table[lowest]
    return min(target, 7), target > 7


def decide(points, table=GUARD_CODES, strict=True):
    """Search result; an unresolved point fails unless strict is False."""
    codes = sorted({code for _, code in points})
    for (pattern, code), value in points.items():
        if strict and not value.resolved:
            raise TrimError(f"{pattern} code {code} is unresolved: residual "
                            f"{value.residual_pa:.3g} pA against footer {value.footer_pa:.3g} pA")
    keeps = {code: all(not points[(pattern, code)].lost for pattern in PATTERNS
                       if (pattern, code) in points) for code in codes}
    lowest = lowest_keeping(keeps)
    code, clipped = guarded(lowest, table)
    return Result(code=code, lowest=lowest, clipped=clipped,
                  zero_keeps=keeps.get(0, False) and lowest == 0,
                  seven_loses=not keeps[7], points=points)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def solve(header=None, netlist=None, temp=TRIM_TEMP, vdd=TRIM_VDD, codes=CODES,
          workdir=None, name="trim"):
    """Run one session and return its points keyed by (pattern, code)."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or ".").resolve()
    if not header or not netlist:
        raise TrimError("no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise TrimError(f"{path}: not found")

    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck(Path(header).resolve(), Path(netlist).resolve(), temp, vdd, codes))
    try:
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                             cwd=workdir)
    except FileNotFoundError:
        raise TrimError("ngspice not found") from None
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TrimError(f"ngspice failed ({run.returncode}), see {workdir / (name + '.log')}")
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.search(r"\berror\b|doAnalyses|singular|timestep too small", line, re.I)]
    if errors:
        raise TrimError(f"ngspice reported: {errors[0]}")
    if "end of run" not in run.stdout:
        raise TrimError(f"ngspice stopped before the end, see {workdir / (name + '.log')}")
    return parse({pattern: read_table(workdir / f"{pattern}.dat") for pattern in PATTERNS}, codes)


def search(header=None, netlist=None, workdir=None):
    """The corner chip's trim as trimctl finds it, at 27 C and 1.62 V."""
    return decide(solve(header, netlist, TRIM_TEMP, TRIM_VDD, CODES, workdir))


def report(result):
    lines = [
        f"trim_code = {result.code}",
        f"lowest_code = {result.lowest}",
        f"trim_clipped = {int(result.clipped)}",
        f"code0_keeps = {int(result.zero_keeps)}",
        f"code7_loses = {int(result.seven_loses)}",
    ]
    trimmed = [result.points[(pattern, result.code)] for pattern in PATTERNS]
    lines.append(f"vret_mv = {1e3 * min(p.vret for p in trimmed):.1f}")
    for code in sorted({code for _, code in result.points}):
        both = [result.points[(pattern, code)] for pattern in PATTERNS]
        lines += [
            f"vret_c{code}_mv = {1e3 * min(p.vret for p in both):.1f}",
            f"lost_c{code} = {sum(len(p.lost) for p in both)}",
            f"footer_c{code}_pa = {max(p.footer_pa for p in both):.4g}",
            f"bleed_c{code}_pa = {max(p.bleed_pa for p in both):.4g}",
            f"array_c{code}_pa = {max(p.array_pa for p in both):.4g}",
        ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m madkeep.trim")
    parser.add_argument("--temp", type=float, default=TRIM_TEMP)
    parser.add_argument("--vdd", type=float, default=TRIM_VDD)
    options = parser.parse_args(arguments)
    try:
        result = decide(solve(temp=options.temp, vdd=options.vdd))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
