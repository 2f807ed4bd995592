#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_vret.py      footer design run over corners, supplies and codes
# ------------------------------------------------------------------------------
"""Design run of the sleep footer. From the project root:

    build/venv/bin/python runs/vret/run_vret.py           all phases, then the report
    build/venv/bin/python runs/vret/run_vret.py report    report from the records alone

Writes runs/vret/vret.md and doc/vret_code.png. Decks and logs go to build/vret.
Each phase at each corner is one `signoff sim` of a command bench, which calls
this file again as `run_vret.py chip PHASE` with the corner's header and netlist.
"""

import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from madkeep import ncurve, trim  # noqa: E402

COMMAND = "build/venv/bin/python runs/vret/run_vret.py"
WORK = Path("build/vret")
CONFIG = WORK / "vret.toml"
REPORT = Path("runs/vret/vret.md")
PLOT = Path("doc/vret_code.png")

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.98)
SLEEP_CURRENT = ("tt", 27, 1.8)
PERIPHERY_NA = 6.6
SETTLE_TEMP = 0
SETTLE_MS = 20
SETTLE_MV = 10
LANES = 2

# The phases run corner by corner in this order, so that a run cut short
# still has the trim and the hot corner of every process corner. The
# transient phase takes its reference points from the trim and cold phases.
PHASES = {
    "trim": [(27, 1.62)],
    "hot": [(70, 1.98)],
    "cold": [(70, 1.62), (0, 1.62), (0, 1.98), (27, 1.98)],
    "transient": [],
    "margin": [],
}


# ------------------------------------------------------------------------------
# Decks of the chip bench
# ------------------------------------------------------------------------------

def settle_deck(header, netlist, temp, vdd, code):
    """Sleep entry of the corner chip from VVSS = 0, checkerboard stored."""
    bitlines = " ".join("vdd" for _ in range(trim.COLUMNS))
    rows = " ".join("vss vdd vss vdd vss" for _ in range(trim.ROWS))
    lines = [
        "madkeep vret: sleep entry of the array and footer",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/array.spice",
        ".param MC_MM_SWITCH=1",
        f".option seed={trim.CHIP_SEED}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".options gmin=1e-18 abstol=1e-16 method=gear",
        "Vdd    vdd    0      {vdd}",
        "Vss    vss    0      0",
        "Vact   act    0      0",
    ]
    for bit in range(3):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"Vt{bit}    tsrc{bit}  0  {level}", f"Rt{bit}    tsrc{bit}  trim{bit}  10k"]
    lines += [
        f"Xarray {bitlines} {rows} vdd vvss vss array",
        "Xfoot  vvss act trim0 trim1 trim2 vdd vss footer",
        "",
        "* The switch has just opened: VVSS and the bleed start at ground.",
        ".ic v(vvss)=0",
    ]
    for row in range(trim.ROWS):
        for column in range(trim.COLUMNS):
            bit = trim.stored(row, column, "checkerboard")
            cell = f"xarray.xc{row}_{column}"
            high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
            lines.append(f".ic v({cell}.q)={high} v({cell}.qx)={high} v({cell}.qb)={low}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vvss)",
        f"tran 10u {SETTLE_MS}m 0 20u uic",
        "wrdata settle.dat v(vvss)",
        "echo \"end of run\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def svnm_deck(header, netlist, temp, vdd, vret):
    """Sleep N-curves of a nominal cell on VVSS forced to vdd - vret."""
    lines = [
        "madkeep vret: sleep N-curves of a nominal cell",
        f".include {header}",
        f".include {netlist}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".options gmin=1e-18",
        "Vdd  vdd    0  {vdd}",
        f"Vns  vvssn  0  {{vdd-{vret:.4f}}}",
        "Xq   vdd 0 vdd 0 vdd 0 vdd vvssn 0 bitcell",
        "Xqb  vdd 0 vdd 0 vdd 0 vdd vvssn 0 bitcell",
        "Vq   xq.q    0  0",
        "Vqb  xqb.qb  0  0",
        ".control",
        "set num_threads=1",
        "save i(Vq) i(Vqb)",
        "set wr_singlescale",
        "set wr_vecnames",
        "let top = @vdd[dc]",
        f"let bottom = top - {vret:.4f}",
        "dc Vq $&bottom $&top 0.25m",
        "let iin = -i(Vq)",
        "wrdata ncurve_q.dat iin",
        "dc Vqb $&bottom $&top 0.25m",
        "let iin = -i(Vqb)",
        "wrdata ncurve_qb.dat iin",
        "echo \"end of run\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = (folder / f"{name}.sp").resolve()
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "end of run" not in run.stdout:
        raise SystemExit(f"ngspice failed on {path}")


def settling(folder, temp, vdd, code, header, netlist, reference):
    """Time (ms) after which VVSS stays within SETTLE_MV of the reference, and the final VVSS.

    The reference is the operating point of the same condition and code. The
    time is None when VVSS is still outside at the end of the run.
    """
    ngspice(settle_deck(header, netlist, temp, vdd, code), folder, "settle")
    table = trim.read_table(folder / "settle.dat")
    time, vvss = next(iter(table.values())), table["v(vvss)"]
    outside = [t for t, v in zip(time, vvss) if abs(v - reference) > SETTLE_MV * 1e-3]
    if outside and outside[-1] >= time[-1]:
        return None, float(vvss[-1])
    return (1e3 * outside[-1] if outside else 0.0), float(vvss[-1])


def operating_vvss(corner, temp, vdd, code):
    """Checkerboard VVSS at the operating point of a condition and code, from the records."""
    for phase in PHASES:
        path = record_path(phase, corner)
        points = json.loads(path.read_text())["points"] if path else {}
        if f"{temp}_{vdd}" in points:
            return vdd - points[f"{temp}_{vdd}"][f"checkerboard_{code}"]["vret"]
    raise SystemExit(f"{corner}: no operating point at {temp} C, {vdd} V")


def nominal_svnm(folder, temp, vdd, vret, header, netlist):
    ngspice(svnm_deck(header, netlist, temp, vdd, vret), folder, "svnm")
    try:
        return min(margin.svnm_mv for margin in ncurve.cell_margins(folder).values())
    except ncurve.CurveError as error:
        print(f"{folder}: {error}", file=sys.stderr)
        return None


# ------------------------------------------------------------------------------
# Chip bench, one corner
# ------------------------------------------------------------------------------

def record_of(point):
    """A point as plain numbers for the JSON record."""
    return {"code": int(point.code), "pattern": point.pattern, "vret": float(point.vret),
            "footer_pa": float(point.footer_pa), "bleed_pa": float(point.bleed_pa),
            "array_pa": float(point.array_pa), "supply_pa": float(point.supply_pa),
            "residual_pa": float(point.residual_pa),
            "lost": [[int(row), int(column)] for row, column in point.lost],
            "resolved": bool(point.resolved)}


def record_path(phase, corner):
    found = sorted((WORK / f"{phase}_{corner}" / "spec" / phase).glob("*/chip.json"))
    return found[0] if found else None


def trimmed_code(corner):
    """The corner chip's code from the record of the trim phase."""
    path = record_path("trim", corner)
    if path is None:
        raise SystemExit(f"{corner}: the trim phase has no record")
    return json.loads(path.read_text())["code"]


def chip(phase):
    """One phase of the corner's run; each phase leaves its own record."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = {"corner": corner, "points": {}}

    def save():
        (folder / "chip.json").write_text(json.dumps(record, indent=1))

    conditions = PHASES[phase]
    if phase == "trim" and corner == SLEEP_CURRENT[0]:
        conditions = conditions + [SLEEP_CURRENT[1:]]
    if conditions:
        # One session solves every code at every condition of the phase, so
        # the array is parsed once.
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            solved = trim.solve(header, netlist, codes=trim.CODES, workdir=folder,
                                name=f"chip_{phase}", conditions=conditions, stop=False)
        except trim.TrimError as error:
            raise SystemExit(f"{corner} {phase}: {error}")
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        record["session_cpu_s"] = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    for temp, vdd in conditions:
        at = {(pattern, code): value for (t, v, pattern, code), value in solved.items()
              if (t, v) == (float(temp), float(vdd))}
        record["points"][f"{temp}_{vdd}"] = {f"{pattern}_{code}": record_of(value)
                                             for (pattern, code), value in at.items()}
        if (temp, vdd) == (trim.TRIM_TEMP, trim.TRIM_VDD):
            # Unresolved points are kept and marked in the report, so the
            # search here is not strict; the product search fails on them.
            result = trim.decide(at, strict=False)
            record["code"] = int(result.code)
            print(trim.report(result))
        save()

    if phase == "transient":
        code = trimmed_code(corner)
        settle, _ = settling(folder / "settle_cold", SETTLE_TEMP, trim.TRIM_VDD, 0, header,
                             netlist, operating_vvss(corner, SETTLE_TEMP, trim.TRIM_VDD, 0))
        record["settle_ms"] = settle
        save()
        settle, final = settling(folder / "settle_trim", trim.TRIM_TEMP, trim.TRIM_VDD, code,
                                 header, netlist,
                                 operating_vvss(corner, trim.TRIM_TEMP, trim.TRIM_VDD, code))
        record["settle_trim_ms"] = settle
        record["transient_vvss"] = float(final)
        save()
        print(f"settle_ms = {SETTLE_MS if record['settle_ms'] is None else record['settle_ms']:.3f}")

    if phase == "margin":
        code = trimmed_code(corner)
        record["svnm"] = {}
        for temp, vdd in ((0, 1.62), (70, 1.62), (0, 1.98), (70, 1.98)):
            points = {}
            for other in PHASES:
                path = record_path(other, corner)
                if path and f"{temp}_{vdd}" in json.loads(path.read_text())["points"]:
                    points = json.loads(path.read_text())["points"][f"{temp}_{vdd}"]
            if not points:
                continue
            lowest = min(points[f"{pattern}_{code}"]["vret"] for pattern in trim.PATTERNS)
            record["svnm"][f"{temp}_{vdd}"] = nominal_svnm(
                folder / f"svnm_{temp}_{vdd}", temp, vdd, lowest, header, netlist)
            save()
    return 0


# ------------------------------------------------------------------------------
# Switch bench, whole-row write and wake
# ------------------------------------------------------------------------------

def switch_deck():
    """Wake from the sleep VVSS, then row 0 written with the inverse of the checkerboard."""
    bitlines = " ".join(f"bl{c}" for c in range(trim.COLUMNS))
    rows = ["wl0 wlb0 was0 wasb0 vss"] + ["vss vdd vss vdd vss"] * (trim.ROWS - 1)
    lines = [
        "madkeep vret: footer switch, wake and row-write bump",
        ".include $ROOT/spice/array.spice",
        "",
        "* Row lines and bitlines come through 200 ohm, about the output",
        "* resistance of the row drivers and write drivers, with 100 ps edges.",
        "Vdd    vdd    0      {vdd}",
        "Vss    vss    0      0",
        "Vact   actsrc 0      pwl(0 0 20n 0 20.1n {vdd})",
        "Ract   actsrc act    200",
        "Vtrim  trim   0      {vdd}",
        "Vwl    wlsrc  0      pwl(0 0 50n 0 50.1n {vdd} 54n {vdd} 54.1n 0)",
        "Vwlb   wlbsrc 0      pwl(0 {vdd} 50n {vdd} 50.1n 0 54n 0 54.1n {vdd})",
        "Vwas   wassrc 0      pwl(0 0 50n 0 50.1n {vdd} 53n {vdd} 53.1n 0)",
        "Vwasb  wasbsrc 0     pwl(0 {vdd} 50n {vdd} 50.1n 0 53n 0 53.1n {vdd})",
        "Rwl    wlsrc  wl0    200",
        "Rwlb   wlbsrc wlb0   200",
        "Rwas   wassrc was0   200",
        "Rwasb  wasbsrc wasb0 200",
    ]
    for column in range(trim.COLUMNS):
        new = "0" if trim.stored(0, column, "checkerboard") else "{vdd}"
        lines += [f"Vbl{column}  blsrc{column} 0  pwl(0 {{vdd}} 49n {{vdd}} 49.1n {new} 55n {new} 55.1n {{vdd}})",
                  f"Rbl{column}  blsrc{column} bl{column}  200"]
    lines += [
        f"Xarray {bitlines} {' '.join(rows)} vdd vvss vss array",
        "Xfoot  vvss act trim trim trim vdd vss footer",
        "",
        "* Asleep at the start, VVSS near its code-7 operating point",
        ".ic v(vvss)={vdd-0.5}",
    ]
    for row in range(trim.ROWS):
        for column in range(trim.COLUMNS):
            bit = trim.stored(row, column, "checkerboard")
            high, low = ("{vdd}", "{vdd-0.5}") if bit else ("{vdd-0.5}", "{vdd}")
            cell = f"xarray.xc{row}_{column}"
            lines.append(f".ic v({cell}.q)={high} v({cell}.qx)={high} v({cell}.qb)={low}")
    lines += [
        "",
        ".control",
        "save v(vvss) i(Vdd)",
        "tran 10p 80n",
        "meas tran woken find v(vvss) at=40.05n",
        "meas tran bump max v(vvss) from=49n to=70n",
        "meas tran iawake avg i(Vdd) from=70n to=80n",
        "let bump_mv = bump * 1000",
        "let wake_mv = woken * 1000",
        "let awake_ua = -iawake * 1e6",
        "echo \"wake_mv = $&wake_mv\"",
        "echo \"bump_mv = $&bump_mv\"",
        "echo \"awake_ua = $&awake_ua\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def config():
    return (
        'include = "signoff/madkeep.limits.toml"\n'
        '[library]\ncells = ["bitcell", "footer"]\nschematic = "spice/{cell}.spice"\n'
        + "".join(f'[[bench]]\nname = "{phase}"\ncell = ["bitcell", "footer"]\n'
                  f'command = "{COMMAND} chip {phase}"\nminutes = 60\n' for phase in PHASES)
        +         f'[[bench]]\nname = "switch"\ndeck = "{WORK}/switch.sp"\nminutes = 10\n'
        '[spice]\ninit = ["set skywaterpdk"]\noptions = "klu"\n'
    )


def simulate(bench, corner, extra=()):
    out = WORK / f"{bench}_{corner}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
               *extra, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (WORK / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"signoff sim {bench} failed at {corner}, see {WORK}/{bench}_{corner}.log")
    runs = list((out / "spec" / bench).iterdir())
    if len(runs) != 1:
        raise SystemExit(f"expected one run folder in {out}/spec/{bench}")
    return runs[0]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(config())
    (WORK / "switch.sp").write_text(switch_deck())
    failures = []
    with ThreadPoolExecutor(LANES) as pool:
        switch = None
        if not list((WORK / "switch_ff" / "spec" / "switch").glob("*/run.log")):
            switch = pool.submit(simulate, "switch", "ff", ("--at", "vdd=1.98", "--at", "temp=70"))
        for phase in PHASES:
            runs = [pool.submit(simulate, phase, corner) for corner in CORNERS]
            failures += [str(run.exception()) for run in runs if run.exception()]
        if switch and switch.exception():
            failures.append(str(switch.exception()))
    collect()
    if failures:
        raise SystemExit("\n".join(failures))


def collect():
    """Report and plot from the records that the runs left in build/vret."""
    chips = {}
    for corner in CORNERS:
        for phase in PHASES:
            path = record_path(phase, corner)
            if path is None:
                continue
            record = json.loads(path.read_text())
            merged = chips.setdefault(corner, {"corner": corner, "points": {}})
            merged["points"].update(record.pop("points"))
            merged.update(record)
    logs = sorted((WORK / "switch_ff" / "spec" / "switch").glob("*/run.log"))
    bench = figures(logs[0].read_text()) if logs else {}
    write_report(chips, bench)
    plot(chips)
    missing = [corner for corner in CORNERS if corner not in chips]
    if missing or not bench:
        raise SystemExit(f"incomplete run: no record for {', '.join(missing) or 'the switch bench'}")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def point_pair(chip, temp, vdd, code):
    """Both patterns' points, or None where the condition was not run."""
    condition = chip["points"].get(f"{temp}_{vdd}")
    if condition is None:
        return None
    return [condition[f"{pattern}_{code}"] for pattern in trim.PATTERNS]


def vret(chip, temp, vdd, code):
    pair = point_pair(chip, temp, vdd, code)
    return None if pair is None else min(point["vret"] for point in pair)


def millivolts(value):
    return "not run" if value is None else f"{1e3 * value:.0f}"


def search_of(chip):
    """The trim result of a record, from its points at the trim condition."""
    condition = chip["points"].get(f"{trim.TRIM_TEMP}_{trim.TRIM_VDD}")
    if condition is None:
        return None
    names = [field for field in trim.Point.__dataclass_fields__]
    points = {(value["pattern"], value["code"]): trim.Point(**{n: value[n] for n in names})
              for value in condition.values()}
    return trim.decide(points, strict=False)


def write_report(chips, bench):
    codes = trim.CODES
    lines = [
        "# Sleep footer design run",
        "",
        f"Generated by `{COMMAND}` from the project root. Do not edit by hand.",
        "Every figure comes from the schematic (spice/array.spice, spice/bitcell.spice and",
        f"spice/footer.spice) with the corner chip's mismatch (seed {trim.CHIP_SEED}).",
        "A condition or corner that the run did not reach is listed as not run.",
        "",
        "## 1. Retained voltage against code",
        "",
        "VRET (V) is the lower of the checkerboard and its inverse at the DC operating point of",
        "the sleeping array and footer, every row line in its hold state and every bitline at",
        "VDD. Points in parentheses are unresolved (source currents sum to 1% of the footer",
        "current or more). An asterisk marks a code at which a cell of the chip loses its bit.",
        "",
        "| Corner | Temp (C) | VDD (V) | " + " | ".join(f"Code {c}" for c in codes) + " |",
        "|---|---|---|" + "---|" * len(codes),
    ]
    for corner in CORNERS:
        if corner not in chips:
            lines.append(f"| {corner} | not run | | " + " | ".join("" for _ in codes) + " |")
            continue
        for key in sorted(chips[corner]["points"], key=lambda k: (float(k.split("_")[0]), float(k.split("_")[1]))):
            temp, vdd = key.split("_")
            cells = []
            for code in codes:
                pair = point_pair(chips[corner], temp, vdd, code)
                text = f"{min(p['vret'] for p in pair):.3f}"
                if any(p["lost"] for p in pair):
                    text += "*"
                if not all(p["resolved"] for p in pair):
                    text = f"({text})"
                cells.append(text)
            lines.append(f"| {corner} | {temp} | {vdd} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## 2. Trim of the corner chip",
        "",
        f"The search runs at {trim.TRIM_TEMP} C and {trim.TRIM_VDD} V from code 7 downwards and adds the",
        f"guard table {list(trim.GUARD_CODES)} (codes, by lowest keeping code), sized for",
        f"{trim.GUARD_MV} mV of VRET. Lost bits are counted over both patterns. The nominal",
        "sleep SVNM is that of a nominal cell (no mismatch) at the trimmed code's VRET of each",
        "condition (supply 1.62 V unless stated). The search here accepts unresolved points and",
        "the product search does not.",
        "",
        "| Corner | Lost at code 0 | Lowest keeping | Trim code | VRET (mV) | VRET 7 - lowest (mV) "
        "| VRET 0 C (mV) | VRET 70 C (mV) | VRET 1.98 V, worst (mV) | SVNM 0 C (mV) "
        "| SVNM 70 C (mV) | SVNM 0 C, 1.98 V (mV) | SVNM 70 C, 1.98 V (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        chip = chips.get(corner)
        result = search_of(chip) if chip else None
        if result is None:
            lines.append(f"| {corner} | not run | | | | | | | | | | | |")
            continue
        code, lowest = result.code, result.lowest
        lost0 = sum(len(p.lost) for (pattern, c), p in result.points.items() if c == 0)
        span = (f"{1e3 * (vret(chip, 27, 1.62, 7) - vret(chip, 27, 1.62, lowest)):.0f}"
                if lowest <= 7 else "none keeps")
        high = [vret(chip, t, 1.98, code) for t in (0, 70)]
        high = None if None in high else min(high)
        svnm = chip.get("svnm") or {}

        def worst(names):
            if any(name not in svnm for name in names):
                return "not run"
            values = [svnm[name] for name in names]
            return "no three crossings" if None in values else f"{min(values):.0f}"

        lines.append(
            f"| {corner} | {lost0} | {lowest} | {code} | {millivolts(vret(chip, 27, 1.62, code))} | "
            f"{span} | {millivolts(vret(chip, 0, 1.62, code))} | {millivolts(vret(chip, 70, 1.62, code))} | "
            f"{millivolts(high)} | {worst(['0_1.62'])} | {worst(['70_1.62'])} | {worst(['0_1.98'])} | "
            f"{worst(['70_1.98'])} |")

    lines += [
        "",
        "## 3. Bleed against array current at 70 C",
        "",
        "The ratio is the bleed's current into VVSS over the magnitude of the array's, lowest",
        "over the codes at which every cell keeps its bit in both patterns (a lost cell can sit",
        "near its metastable point and draw microamperes). Currents are in pA at the code of",
        "the lowest ratio. A negative array current flows out of VVSS into the array.",
        "",
        "| Corner | VDD (V) | Code | Bleed (pA) | Array (pA) | Ratio |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for vdd in SUPPLIES:
            pairs = [] if corner not in chips else [
                pair for code in codes for pair in [point_pair(chips[corner], 70, vdd, code)]
                if pair is not None]
            if not pairs:
                lines.append(f"| {corner} | {vdd} | not run | | | |")
                continue
            pairs = [p for pair in pairs if not any(q["lost"] for q in pair) for p in pair]
            if not pairs:
                lines.append(f"| {corner} | {vdd} | no code keeps | | | |")
                continue
            worst = min(pairs, key=lambda p: p["bleed_pa"] / max(abs(p["array_pa"]), 1e-6))
            ratio = worst["bleed_pa"] / max(abs(worst["array_pa"]), 1e-6)
            lines.append(f"| {corner} | {vdd} | {worst['code']} | {worst['bleed_pa']:.0f} | "
                         f"{worst['array_pa']:.1f} | {ratio:.1f} |")

    lines += [
        "",
        "## 4. Settling and transient check",
        "",
        "A transient of the sleeping array and footer starts at sleep entry with VVSS at ground",
        f"and runs {SETTLE_MS} ms. The settling time is the last time VVSS lies more than",
        f"{SETTLE_MV} mV from its operating point of section 1 at the same condition and code.",
        f"The cold run is at {SETTLE_TEMP} C, 1.62 V and code 0, the",
        "slowest code. The check run is at 27 C, 1.62 V and the trimmed code, and its final VVSS",
        "is set against the checkerboard's operating point of section 1.",
        "",
        "| Corner | Settling, cold, code 0 (ms) | Settling, trimmed (ms) | VVSS transient (V) | VVSS operating point (V) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        chip = chips.get(corner, {})
        result = search_of(chip) if chip else None

        def shown(name, digits):
            if name not in chip:
                return "not run"
            value = chip[name]
            return f"over {SETTLE_MS}" if value is None else f"{value:.{digits}f}"

        operating = "not run"
        if result is not None:
            operating = f"{1.62 - result.points[('checkerboard', result.code)].vret:.4f}"
        lines.append(f"| {corner} | {shown('settle_ms', 2)} | {shown('settle_trim_ms', 2)} | "
                     f"{shown('transient_vvss', 4)} | {operating} |")

    lines += ["", "## 5. Sleep current and switch", ""]
    tt = chips.get("tt")
    temp, vdd = SLEEP_CURRENT[1:]
    result = search_of(tt) if tt else None
    pair = point_pair(tt, temp, vdd, result.code) if result else None
    if pair:
        sleep = max(p["supply_pa"] for p in pair) / 1e3
        lines += [
            f"The supply current of the sleeping array and footer at tt, {temp} C, {vdd} V and the",
            f"trimmed code {result.code} is {sleep:.3f} nA, or {sleep + PERIPHERY_NA:.2f} nA with the",
            f"periphery's {PERIPHERY_NA} nA from the first build.",
            "",
        ]
    else:
        lines += ["The sleep current was not run.", ""]
    lines += [
        "The switch bench starts asleep with VVSS 0.5 V below VDD, wakes at 20 ns, and writes",
        "row 0 with the inverse of the checkerboard at 50 ns, at ff, 70 C, 1.98 V. Row lines and",
        "bitlines come through 200 ohm with 100 ps edges, and every other row holds. The flip",
        "current of the 16 cells is that of the cells themselves. Its figures follow.",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    for name, label in (("bump_mv", "VVSS peak during the row write (mV)"),
                        ("wake_mv", "VVSS 20 ns after act rises (mV)"),
                        ("awake_ua", "Supply current awake, bleed off (uA)")):
        value = bench.get(name)
        lines.append(f"| {label} | {'not run' if value is None else f'{value:.3f}'} |")
    lines.append("")
    REPORT.write_text("\n".join(lines))


def plot(chips):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=120)
    for corner, chip in chips.items():
        if vret(chip, 27, 1.62, 0) is not None:
            axes.plot(trim.CODES, [1e3 * vret(chip, 27, 1.62, code) for code in trim.CODES],
                      marker="o", label=corner)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VRET (mV)")
    axes.set_title("VRET against code, 27 C, 1.62 V (schematic)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, COMMAND, fontsize=6)
    figure.tight_layout()
    figure.savefig(PLOT)


if __name__ == "__main__":
    if sys.argv[1:2] == ["chip"] and len(sys.argv) == 3:
        sys.exit(chip(sys.argv[2]))
    if sys.argv[1:] == ["report"]:
        sys.exit(collect())
    main()
