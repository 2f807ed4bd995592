# ------------------------------------------------------------------------------
# trim.py      clamp-code search on the sleeping corner chip
# ------------------------------------------------------------------------------
"""Trim search of the corner chip from operating points of the sleeping array.

The corner's chip is the 256-cell array drawn once with mismatch seed
CHIP_SEED. One ngspice session solves the array and footer asleep, one
operating point per code, for the checkerboard and its inverse and for every
(temperature, supply) condition asked for. The search follows trimctl: from
code 7 downwards it stops at the first code that loses a bit, keeps the lowest
code above it, and adds the guard of GUARD_CODES, saturating at 7.

A cell keeps its bit when, at the operating point reached from the nodesets of
its stored value, v(q) - v(qb) has the stored sign and at least half of VRET.
A cell that has lost bistability has only one solution, which is either the
other state or a point near the middle of VRET.

The trimmed code of each corner chip is committed in madkeep/trim_table.toml,
which runs/vret/trim_table.py generates with the full search below.

    python3 -m madkeep.trim [--nominal] [--full]

prints `name = number` lines (trim_code, lowest_code, vret_mv, ...).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
COLUMNS = 16
CODES = tuple(range(8))
PATTERNS = ("checkerboard", "inverse")

# Chip seed
# ngspice keeps the first seed option of a deck, so the header's own seed,
# which is the sample's in a mismatch run, is taken out of the chip's copy.
CHIP_SEED = 1
TRIM_TEMP = 27
TRIM_VDD = 1.62

# Trim table of the corner chips, committed with its generator
TABLE = ROOT / "madkeep" / "trim_table.toml"

# Guard
# VRET at the trimmed code must exceed VRET at the lowest keeping code by
# GUARD_MV. The binary legs give uneven VRET steps, so trimctl holds the guard
# as a table of codes, one entry for each lowest keeping code, checked against
# the committed trim table. A guarded code above 7 clips and raises the flag.
GUARD_MV = 80
GUARD_CODES = (2, 2, 2, 2, 2, 2, 1, 1)

# Solution checks
KEEP_FRACTION = 0.5
RESIDUAL_LIMIT = 0.01

# Footer
# The starting guesses put VRET at the top of the code window. A low node
# guessed below VVSS still lands on its stored state, while one guessed above
# the metastable point of a skewed cell lands on the other state.
BLEED_DEVICE = "@m.xfoot.xme.msky130_fd_pr__pfet_01v8_hvt[id]"

# Fallback
# When Newton, gmin and source stepping all fail, ngspice takes the operating
# point from a transient and says so; such a point is no DC solution. Each op
# is followed by a marker line, so the log shows which point fell back.
SOLVED = "solved point"
FALLBACK = "Transient op started"
VRET_GUESS = 0.75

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
    array_residual_pa: float = 0.0
    lost: list = field(default_factory=list)
    fallback: bool = False

    @property
    def resolved(self):
        return (not self.fallback and self.footer_pa > 0
                and abs(self.residual_pa) < RESIDUAL_LIMIT * self.footer_pa)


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


def cell(row, column):
    return f"xarray.xc{row}_{column}"


def lost_count(pattern):
    """Control-block lines that count the cells of a pattern that lost their bit."""
    lines = ["let lost = 0", f"let half = {KEEP_FRACTION} * (v(vdd) - v(vvss))"]
    for row in range(ROWS):
        terms = []
        for column in range(COLUMNS):
            high, low = ("q", "qb") if stored(row, column, pattern) else ("qb", "q")
            name = cell(row, column)
            terms.append(f"((v({name}.{high}) - v({name}.{low})) lt half)")
        lines.append("let lost = lost + " + " + ".join(terms))
    return lines


def chip_lines(mismatch=True):
    """Lines that make the corner chip of a header stripped of its seed."""
    return [f".param MC_MM_SWITCH={int(bool(mismatch))}", f".option seed={CHIP_SEED}"]


def point_file(name, index, pattern, code):
    return f"{name}_{index}_{pattern}_{code}.dat"


def deck(header, netlist, conditions, codes, name="trim", mismatch=True, stop=True):
    """One session over the conditions, checkerboard first, codes from strong to weak.

    With stop set, each condition's codes stop at the first code that loses a
    bit, as trimctl does, and the inverse stops no lower than the checkerboard.
    """
    conditions = list(conditions)
    codes = sorted(codes, reverse=True)
    supplies = sorted({supply for _, supply in conditions}, key=[v for _, v in conditions].index)
    vdd = supplies[0]
    bitlines = " ".join("vdd" for _ in range(COLUMNS))
    rows = " ".join("vss vdd vss vdd vss" for _ in range(ROWS))
    lines = [
        "madkeep trim: sleeping array and footer of the corner chip",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/array.spice",
        "",
        "* Corner chip and first condition, after the header so that they win",
        *chip_lines(mismatch),
        f".temp {conditions[0][0]}",
        f".param vdd={vdd}",
        ".param flip=0",
        "",
        "* Junctions in sleep pass femtoamperes, so gmin and abstol sit far below",
        "* them. The iteration limit keeps Newton from handing a hard point to",
        "* gmin and source stepping, which take minutes on the whole array.",
        ".options gmin=1e-18 abstol=1e-16 itl1=500",
        "",
        "* Supplies",
        "* The nodesets follow vdd, so a new supply is set by alterparam and reset,",
        "* which parses the array again. From nodesets of another supply Newton",
        "* finds many cells in the wrong state.",
        "Vdd    vdd    0      {vdd}",
        "Vfdd   fdd    0      {vdd}",
        "Vss    vss    0      0",
        "Vfss   fss    0      0",
        "Vact   act    0      0",
        "",
        "* Mismatch draws follow the order in which instances are expanded. The",
        "* footer comes first, as in the top-level netlist, so that the footer alone",
        "* and the whole macro draw the same devices as this chip.",
        "Xfoot  vvss act trim0 trim1 trim2 fdd fss footer",
        "Xarray " + bitlines + " " + rows + " vdd vvssa vss array",
        "Varr   vvssa  vvss   0",
        "",
        "* Trim pins",
        "* One code source drives the three pins through their register's output",
        "* resistance, each pin at VDD or VSS.",
        f"Vcode  code   0      {codes[0]}",
    ]
    for bit in range(3):
        lines += [
            f"Bt{bit}    tsrc{bit}  0      V = V(vdd) * (floor((V(code) + 0.5) / {2 ** bit})"
            f" - 2 * floor((V(code) + 0.5) / {2 ** (bit + 1)}))",
            f"Vi{bit}    tsrc{bit}  tin{bit}   0",
            f"Rt{bit}    tin{bit}   trim{bit}  10k",
        ]

    # Nodesets
    lines += ["", f".nodeset v(vvss)={{vdd-{VRET_GUESS}}}"]
    lines += footer_nodesets(netlist)
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = stored(row, column, "checkerboard")
            high = f"{{vdd-{VRET_GUESS}*abs(flip-{1 - bit})}}"
            low = f"{{vdd-{VRET_GUESS}*abs(flip-{bit})}}"
            lines.append(f".nodeset v({cell(row, column)}.q)={high} v({cell(row, column)}.qx)={high}"
                         f" v({cell(row, column)}.qb)={low}")

    # Control block
    probes = ["v(vdd)", "v(vvss)", "i(Varr)", "i(Vfss)", "i(Vfdd)", "i(Vdd)", "i(Vss)", "i(Vact)",
              "i(Vcode)", "i(Vi0)", "i(Vi1)", "i(Vi2)"]
    nodes = " ".join(f"{cell(r, c)}.q {cell(r, c)}.qb" for r in range(ROWS) for c in range(COLUMNS))
    differences = [f"d{r}_{c}" for r in range(ROWS) for c in range(COLUMNS)]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "save " + " ".join(probes) + f" {BLEED_DEVICE} " + nodes]
    for index in range(len(conditions)):
        lines.append(f"let floor{index} = -1")
    for flip, pattern in enumerate(PATTERNS):
        if flip and stop:
            # The inverse needs a reset, which parses the array again, so it is
            # skipped when the checkerboard already loses at the strongest code
            # everywhere.
            lines.append("let need = 0")
            for index in range(len(conditions)):
                lines += [f"if floor{index} ne {codes[0]}", "let need = 1", "end"]
            lines.append("if need")
        for group, supply in enumerate(supplies):
            if flip or group:
                lines += [f"alterparam flip={flip}", f"alterparam vdd={supply}", "reset"]
            for index, (temp, level) in enumerate(conditions):
                if level != supply:
                    continue
                # An option command slows every later operating point tenfold, so
                # the first condition's temperature comes from .temp alone.
                lines += ["", f"* {pattern}, {temp} C, {supply} V"]
                if any(other != conditions[0][0] for other, _ in conditions):
                    lines.append(f"option temp={temp}")
                lines.append("let going = 1")
                for code in codes:
                    test = f"going * ({code} gt floor{index})" if flip else "going"
                    lines += [f"if {test}", f"alter Vcode dc={code}", "op",
                              f'echo "{SOLVED} {index} {pattern} {code}"']
                    lines += [f"let d{r}_{c} = v({cell(r, c)}.q) - v({cell(r, c)}.qb)"
                              for r in range(ROWS) for c in range(COLUMNS)]
                    lines += [f"let bleed = {BLEED_DEVICE}", f"let code = {code}",
                              f"wrdata {point_file(name, index, pattern, code)} code "
                              + " ".join(probes) + " bleed " + " ".join(differences)]
                    if stop:
                        lines += lost_count(pattern)
                        lines += ["if lost gt 0", "let going = 0"]
                        if not flip:
                            lines.append(f"let floor{index} = {code}")
                        lines.append("end")
                    lines.append("end")
        if flip and stop:
            lines.append("end")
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

    Newton steps from the rails on the inner nodes of a diode stack fail at
    these currents, so every inner node starts between its stack's ends, and
    the top of each enabled clamp leg (cbt, ...) at VVSS. The stack heights are
    read from the base legs (ba1, ba2, ... and ca1, ca2, ...). The trim
    inverters' outputs are driven and get no starting voltage.
    """
    nodes = footer_nodes(netlist)
    bleed = 1 + sum(1 for node in nodes if re.fullmatch(r"ba\d+", node))
    clamp = 1 + sum(1 for node in nodes if re.fullmatch(r"ca\d+", node))
    lines = []
    for node in nodes:
        inner_bleed = re.fullmatch(r"b[a-z](\d+)", node)
        inner_clamp = re.fullmatch(r"c[a-z](\d+)", node)
        if node.startswith("trimb"):
            continue
        if node.startswith("bt"):
            value = "vdd"
        elif re.fullmatch(r"c[a-z]t", node):
            value = f"vdd-{VRET_GUESS}"
        elif inner_bleed:
            value = f"vdd-{VRET_GUESS}*{inner_bleed.group(1)}/{bleed}"
        elif inner_clamp:
            value = f"(vdd-{VRET_GUESS})*(1-{inner_clamp.group(1)}/{clamp})"
        else:
            value = "0"
        lines.append(f".nodeset v(xfoot.{node})={{{value}}}")
    return lines


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Residuals
# Every current into ground passes a source, and a pin source's current is
# that of its series meter Vi, so these sum to zero at a true operating point.
# The footer has its own supply source, so its residual, which decides whether
# a point is resolved, is taken over the footer's own terminals. The array's
# VDD current carries a rounding error of a few pA, because VDD is the body
# terminal of about a thousand PMOS, each with the kit's 50 ohm body resistor
# network, so the current is a small difference of large terms. That error is
# kept apart as array_residual_pa, and the supply current is taken from the
# array's other terminals and the footer's own source.
GROUNDED = ("i(vdd)", "i(vfdd)", "i(vss)", "i(vfss)", "i(vact)", "i(vcode)")
FOOTER = ("i(vfdd)", "i(vfss)", "i(vact)")
PINS = ("i(vi0)", "i(vi1)", "i(vi2)")
NEEDED = ("code", "v(vdd)", "v(vvss)", "i(varr)", "bleed") + GROUNDED + PINS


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


def parse(table, pattern, code):
    """Point of one operating-point table, checked against its pattern and code."""
    missing = [name for name in NEEDED if name not in table]
    cells = {(r, c): table.get(f"d{r}_{c}") for r in range(ROWS) for c in range(COLUMNS)}
    if missing or any(value is None for value in cells.values()):
        raise TrimError(f"{pattern} code {code}: missing {', '.join(missing) or 'cell states'}")
    if round(float(table["code"][-1])) != code:
        raise TrimError(f"{pattern} code {code}: table holds code {table['code'][-1]:g}")
    values = {name: table[name][-1] for name in NEEDED}
    states = {key: value[-1] for key, value in cells.items()}
    return point(pattern, code, values, states)


def gather(read, conditions, codes, stop=True):
    """Points keyed by (temp, vdd, pattern, code) from the tables that read returns.

    read(index, pattern, code) gives a table or None where the session did not
    solve that point. Codes run from strong to weak without a gap; with stop
    set a run may end early only just below a code that lost a bit.
    """
    codes = sorted(codes, reverse=True)
    points = {}
    for index, (temp, vdd) in enumerate(conditions):
        first_loss = None
        for pattern in PATTERNS:
            solved = []
            for code in codes:
                table = read(index, pattern, code)
                if table is None:
                    break
                solved.append(parse(table, pattern, code))
            if not stop and len(solved) < len(codes):
                raise TrimError(f"{pattern} at {temp} C, {vdd} V: code {codes[len(solved)]} "
                                "was not solved")
            if stop and len(solved) < len(codes):
                last = solved[-1] if solved else None
                ended_at_loss = last is not None and last.lost
                ended_at_first = (pattern != PATTERNS[0] and first_loss is not None
                                  and codes[len(solved)] <= first_loss)
                if not (ended_at_loss or ended_at_first):
                    raise TrimError(f"{pattern} at {temp} C, {vdd} V stopped before code "
                                    f"{codes[len(solved)]} without a lost bit")
            if pattern == PATTERNS[0]:
                losing = [value.code for value in solved if value.lost]
                first_loss = losing[0] if losing else None
            for value in solved:
                points[(temp, vdd, pattern, value.code)] = value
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
        supply_pa=1e12 * (values["i(vss)"] + values["i(varr)"] - values["i(vfdd)"]),
        residual_pa=1e12 * (sum(values[name] for name in FOOTER)
                            - sum(values[name] for name in PINS) - values["i(varr)"]),
        array_residual_pa=1e12 * (values["i(vdd)"] + values["i(vss)"] + values["i(varr)"]),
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


def require_resolved(points):
    """Fail on the first point, keyed by (pattern, code), that is not resolved."""
    for (pattern, code), value in points.items():
        if not value.resolved:
            how = ("came from ngspice's transient fallback" if value.fallback else
                   f"residual {value.residual_pa:.3g} pA against footer {value.footer_pa:.3g} pA")
            raise TrimError(f"{pattern} code {code} is unresolved: {how}")


def decide(points, table=GUARD_CODES, strict=True):
    """Search result; an unresolved point fails unless strict is False."""
    codes = sorted({code for _, code in points})
    if strict:
        require_resolved(points)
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
          workdir=None, name="trim", mismatch=True, conditions=None, stop=False):
    """Operating points of the sleeping array and footer from one ngspice session.

    With conditions, a list of (temp, vdd), the points are keyed by
    (temp, vdd, pattern, code); otherwise temp and vdd give the one condition
    and the keys are (pattern, code). mismatch False solves the nominal chip.
    stop ends each condition at its first losing code, as trimctl does.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or ".").resolve()
    if not header or not netlist:
        raise TrimError("no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise TrimError(f"{path}: not found")
    keyed = conditions is not None
    conditions = [(float(t), float(v)) for t, v in (conditions if keyed else [(temp, vdd)])]
    if not conditions:
        raise TrimError("no condition to solve")

    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob(f"{name}_*_*.dat"):
        old.unlink()
    path = workdir / f"{name}.sp"
    chip = chip_header(header, workdir / f"{name}_header.spice")
    path.write_text(deck(chip, Path(netlist).resolve(), conditions, codes, name, mismatch, stop))
    output = ngspice(path, workdir, name)
    log = workdir / f"{name}.log"
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|doAnalyses|singular|timestep too small", line, re.I)]
    if errors:
        raise TrimError(f"ngspice reported: {errors[0]}, see {log}")
    if "end of run" not in output:
        raise TrimError(f"ngspice stopped before the end, see {log}")

    def read(index, pattern, code):
        table = workdir / point_file(name, index, pattern, code)
        return read_table(table) if table.exists() else None

    points = gather(read, conditions, codes, stop)
    for index, pattern, code in fallbacks(output):
        temp, level = conditions[index]
        if (temp, level, pattern, code) in points:
            points[(temp, level, pattern, code)].fallback = True
    if keyed:
        return points
    return {(pattern, code): value for (_, _, pattern, code), value in points.items()}


def ngspice(path, workdir, name):
    """ngspice on one deck in workdir; returns the merged output, also left in the log."""
    # ngspice writes its notes, the transient fallback's among them, to stderr
    # and the point markers to stdout: one unbuffered stream keeps their order.
    if shutil.which("stdbuf") is None:
        raise TrimError("stdbuf not found (coreutils)")
    try:
        run = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", str(path)],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             cwd=workdir)
    except FileNotFoundError:
        raise TrimError("ngspice not found") from None
    log = workdir / f"{name}.log"
    log.write_text(run.stdout)
    if run.returncode != 0:
        raise TrimError(f"ngspice failed ({run.returncode}), see {log}")
    return run.stdout


def fallbacks(log):
    """(index, pattern, code) of every point whose op came from the transient fallback."""
    found, fell = [], False
    for line in log.splitlines():
        if FALLBACK in line:
            fell = True
        elif line.startswith(SOLVED):
            words = line.split()
            if len(words) != 5:
                raise TrimError(f"unreadable marker line '{line}'")
            if fell:
                found.append((int(words[2]), words[3], int(words[4])))
            fell = False
    if fell:
        raise TrimError("a transient fallback was reported after the last point's marker")
    return found


def chip_header(header, path):
    """A copy of the header without its seed, so that the deck's CHIP_SEED holds."""
    lines = []
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".option", ".options"):
            kept = [word for word in words[1:] if not word.lower().startswith("seed")]
            if len(kept) < len(words) - 1:
                line = " ".join([words[0]] + kept) if kept else "*"
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path).resolve()


def footer_deck(header, netlist, temps, vdd, code, chip):
    """Footer alone asleep at one code, one operating point per temperature."""
    lines = [
        f"madkeep trim: footer alone asleep at code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        *(["* Corner chip, after the header so that it wins", *chip_lines()] if chip else []),
        f".temp {temps[0]}",
        f".param vdd={vdd}",
        ".options gmin=1e-18 abstol=1e-16 itl1=500",
        "",
        "* Supplies and trim pins as in the chip's session",
        "Vfdd   fdd    0      {vdd}",
        "Vfss   fss    0      0",
        "Vact   act    0      0",
    ]
    for bit in range(3):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"Vt{bit}    tsrc{bit}  0      {level}", f"Rt{bit}    tsrc{bit}  trim{bit}  10k"]
    lines += ["Xfoot  vvss act trim0 trim1 trim2 fdd fss footer", "",
              f".nodeset v(vvss)={{vdd-{VRET_GUESS}}}", *footer_nodesets(netlist), "",
              ".control", "set num_threads=1"]
    for index, temp in enumerate(temps):
        if index:
            lines.append(f"option temp={temp}")
        lines += ["op", f'echo "{SOLVED} {index} footer {code}"',
                  "let vret = v(fdd) - v(vvss)", f'echo "footer_vret_{index} = $&vret"']
    lines += ['echo "end of run"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def footer_vret(header=None, netlist=None, temps=(TRIM_TEMP,), vdd=TRIM_VDD, code=7,
                workdir=None, name="footer", chip=False):
    """VRET in V of the footer alone asleep at one code, keyed by temperature.

    With chip set the footer is the corner chip's (the header's seed replaced
    by CHIP_SEED, mismatch on); otherwise it is the header's own sample.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or ".").resolve()
    if not header or not netlist:
        raise TrimError("no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise TrimError(f"{path}: not found")
    temps = [float(temp) for temp in temps]
    workdir.mkdir(parents=True, exist_ok=True)
    if chip:
        header = chip_header(header, workdir / f"{name}_header.spice")
    path = workdir / f"{name}.sp"
    path.write_text(footer_deck(Path(header).resolve(), Path(netlist).resolve(), temps, vdd,
                                code, chip))
    output = ngspice(path, workdir, name)
    log = workdir / f"{name}.log"
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|doAnalyses|singular|timestep too small", line, re.I)]
    if errors:
        raise TrimError(f"ngspice reported: {errors[0]}, see {log}")
    if "end of run" not in output:
        raise TrimError(f"ngspice stopped before the end, see {log}")
    fell = fallbacks(output)
    if fell:
        raise TrimError(f"footer alone at {temps[fell[0][0]]:g} C came from ngspice's "
                        f"transient fallback, see {log}")
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"footer_vret_(\d+) = (\S+)", line.strip())
        if match:
            values[temps[int(match.group(1))]] = float(match.group(2))
    if sorted(values) != sorted(temps):
        raise TrimError(f"footer alone: no VRET for every temperature, see {log}")
    return values


# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------

@dataclass
class Entry:
    """One corner chip of the trim table; VRET in mV and bits lost, by code."""
    code: int
    lowest: int
    clipped: bool
    vret_mv: tuple
    lost: tuple


def read_trim_table(path=TABLE):
    """Corner chips of the committed trim table, checked for form."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path}: {error}") from None
    for key in ("generator", "commit"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise TrimError(f"{path}: no {key}")
    if data.get("changed"):
        raise TrimError(f"{path}: generated from uncommitted inputs {data['changed']}")
    chips = data.get("corner")
    if not isinstance(chips, dict) or not chips:
        raise TrimError(f"{path}: no corner table")
    entries = {}
    for corner, row in chips.items():
        try:
            entry = Entry(code=row["code"], lowest=row["lowest"], clipped=row["clipped"],
                          vret_mv=tuple(row["vret_mv"]), lost=tuple(row["lost"]))
        except (KeyError, TypeError) as error:
            raise TrimError(f"{path}: corner {corner}: missing or garbled {error}") from None
        numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool)
                      for value in entry.vret_mv)
        counts = all(isinstance(value, int) and not isinstance(value, bool) and value >= 0
                     for value in entry.lost)
        whole = [isinstance(value, int) and not isinstance(value, bool)
                 for value in (entry.code, entry.lowest)]
        if not (all(whole) and entry.code in CODES and 0 <= entry.lowest <= 8
                and isinstance(entry.clipped, bool)
                and len(entry.vret_mv) == len(CODES) and numbers
                and len(entry.lost) == len(CODES) and counts):
            raise TrimError(f"{path}: corner {corner}: garbled entry")
        entries[corner] = entry
    return entries


def table_entry(corner, path=TABLE):
    """The corner chip's entry of the trim table."""
    entries = read_trim_table(path)
    if corner not in entries:
        raise TrimError(f"{path}: no entry for corner '{corner}'")
    return entries[corner]


def search(header=None, netlist=None, workdir=None, mismatch=True, full=False):
    """The corner chip's trim as trimctl finds it, at 27 C and 1.62 V.

    With full set every code of both patterns is solved, so that VRET and the
    bits lost are known at every code.
    """
    return decide(solve(header, netlist, TRIM_TEMP, TRIM_VDD, CODES, workdir,
                        mismatch=mismatch, stop=not full))


def report(result):
    lines = [
        f"trim_code = {result.code}",
        f"lowest_code = {result.lowest}",
        f"trim_clipped = {int(result.clipped)}",
        f"code0_keeps = {int(result.zero_keeps)}",
        f"code7_loses = {int(result.seven_loses)}",
    ]
    trimmed = [result.points[(pattern, result.code)] for pattern in PATTERNS
               if (pattern, result.code) in result.points]
    lines.append(f"vret_mv = {1e3 * min(p.vret for p in trimmed):.1f}")
    for code in sorted({code for _, code in result.points}):
        both = [result.points[(pattern, code)] for pattern in PATTERNS
                if (pattern, code) in result.points]
        lines += [
            f"vret_c{code}_mv = {1e3 * min(p.vret for p in both):.2f}",
            f"lost_c{code} = {sum(len(p.lost) for p in both)}",
            f"footer_c{code}_pa = {max(p.footer_pa for p in both):.4g}",
            f"bleed_c{code}_pa = {max(p.bleed_pa for p in both):.4g}",
            f"array_c{code}_pa = {max(p.array_pa for p in both):.4g}",
        ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m madkeep.trim")
    parser.add_argument("--nominal", action="store_true", help="no mismatch")
    parser.add_argument("--full", action="store_true", help="every code of both patterns")
    options = parser.parse_args(arguments)
    try:
        result = search(mismatch=not options.nominal, full=options.full)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
