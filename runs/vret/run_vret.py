#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_vret.py      footer design run over corners, supplies and codes
# ------------------------------------------------------------------------------
"""Design run of the sleep footer with the corner chip. From the project root:

    build/venv/bin/python runs/vret/run_vret.py           all phases, then the report
    build/venv/bin/python runs/vret/run_vret.py report    report from the records alone

Writes runs/vret/vret.md and doc/vret_code.png. Decks and logs go to build/vret.
Each phase at each corner is one `signoff sim` of a command bench, which calls
this file again as `run_vret.py chip PHASE` with the corner's header and netlist.
"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from madkeep import trim  # noqa: E402

COMMAND = "build/venv/bin/python runs/vret/run_vret.py"
WORK = Path("build/vret")
CONFIG = WORK / "vret.toml"
REPORT = Path("runs/vret/vret.md")
PLOT = Path("doc/vret_code.png")
LAYOUT = "build/layout/bitcell.gds"
INPUTS = ("spice/footer.spice", "spice/array.spice", "layout/bitcell.tcl", "madkeep/trim.py",
          "runs/vret/run_vret.py")

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 70)
SUPPLIES = (1.62, 1.98)
SLEEP_CURRENT = ("tt", 27, 1.8)
PERIPHERY_NA = 6.6
STRETCH_NA = 15
BLEED_RATIO = 10
SETTLE = (0, 1.62)
SETTLE_MS = 20
SETTLE_MV = 10
SETTLE_LIMIT_MS = 10
LANES = 6

# Phases
# Started in this order, so that a run cut short still has the trim and the
# sleep entry of every corner. The sleep-entry phases wait for the operating
# points they are checked against. The body phase repeats the cold point of
# the fast-NMOS corner with the kit's body resistors switched off.
PHASES = {
    "trim": [(27, 1.62)],
    "cold": [(0, 1.62)],
    "settle_trim": [],
    "settle_zero": [],
    "hot": [(70, 1.62)],
    "hot_high": [(70, 1.98)],
    "cold_high": [(0, 1.98)],
    "high": [(27, 1.98)],
    "body": [(0, 1.62)],
}
NEEDS = {"settle_trim": ("trim", "cold"), "settle_zero": ("cold",)}
BODY_CORNER = "fs"


def bench_name(phase):
    return f"vret_{phase}"


def phase_corners(phase):
    return (BODY_CORNER,) if phase == "body" else CORNERS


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
        "",
        "* The default gmin of 1 pS holds the sleeping array's VVSS hundreds of",
        "* millivolts low when cold, so it sits far below the junction currents.",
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

    The time is None when VVSS is still outside at the end of the run.
    """
    ngspice(settle_deck(header, netlist, temp, vdd, code), folder, "settle")
    table = trim.read_table(folder / "settle.dat")
    time, vvss = next(iter(table.values())), table["v(vvss)"]
    outside = [t for t, v in zip(time, vvss) if abs(v - reference) > SETTLE_MV * 1e-3]
    if outside and outside[-1] >= time[-1]:
        return None, float(vvss[-1])
    return (1e3 * outside[-1] if outside else 0.0), float(vvss[-1])


def body_header(header, folder):
    """Copy of the corner's header whose transistor models have no body resistors."""
    text = Path(header).read_text()
    found = re.search(r"^\.include\s+(\S*models_fet\.spice)\s*$", text, re.M)
    if found is None:
        raise SystemExit(f"{header}: no models_fet.spice include")
    models = folder / "models_fet_rbodymod0.spice"
    kit = Path(found.group(1)).read_text()
    changed, count = re.subn(r"rbodymod\s*=\s*1\b", "rbodymod = 0", kit)
    if count == 0:
        raise SystemExit(f"{found.group(1)}: no rbodymod = 1 to switch off")
    models.write_text(changed)
    copy = folder / "header_rbodymod0.spice"
    copy.write_text(text.replace(found.group(1), str(models.resolve())))
    return copy


# ------------------------------------------------------------------------------
# Chip bench, one corner
# ------------------------------------------------------------------------------

def record_of(point):
    """A point as plain numbers for the JSON record."""
    return {"code": int(point.code), "pattern": point.pattern, "vret": float(point.vret),
            "footer_pa": float(point.footer_pa), "bleed_pa": float(point.bleed_pa),
            "array_pa": float(point.array_pa), "supply_pa": float(point.supply_pa),
            "residual_pa": float(point.residual_pa),
            "array_residual_pa": float(point.array_residual_pa),
            "fallback": bool(point.fallback),
            "lost": [[int(row), int(column)] for row, column in point.lost],
            "resolved": bool(point.resolved)}


def record_path(phase, corner):
    found = sorted((WORK / f"{phase}_{corner}" / "spec" / bench_name(phase)).glob("*/chip.json"))
    return found[0] if found else None


def load(phase, corner):
    path = record_path(phase, corner)
    return json.loads(path.read_text()) if path else None


def trimmed_code(corner):
    """The corner chip's code from the record of the trim phase."""
    record = load("trim", corner)
    if record is None or "code" not in record:
        raise SystemExit(f"{corner}: the trim phase has no record")
    return record["code"]


def operating_vvss(corner, temp, vdd, code):
    """Checkerboard VVSS at the operating point of a condition and code, from the records."""
    for phase in PHASES:
        record = load(phase, corner) if phase != "body" else None
        points = record["points"] if record else {}
        if f"{temp}_{vdd}" in points:
            return vdd - points[f"{temp}_{vdd}"][f"checkerboard_{code}"]["vret"]
    raise SystemExit(f"{corner}: no operating point at {temp} C, {vdd} V")


def revision():
    """Short commit, and the inputs of the run that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT,
                            capture_output=True, text=True).stdout
    return {"commit": commit, "changed": sorted(line[3:] for line in status.splitlines())}


def chip(phase):
    """One phase of the corner's run; each phase leaves its own record."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    record = {"corner": corner, "phase": phase, "points": {}, **revision()}

    def save():
        (folder / "chip.json").write_text(json.dumps(record, indent=1))

    conditions = list(PHASES[phase])
    if phase == "trim" and corner == SLEEP_CURRENT[0]:
        conditions.append(SLEEP_CURRENT[1:])
    if phase == "body":
        header = body_header(header, folder)
    if conditions:
        # One session solves every code of the phase, so the array is parsed
        # once for each pattern.
        try:
            solved = trim.solve(header, netlist, codes=trim.CODES, workdir=folder,
                                name=f"chip_{phase}", conditions=conditions, stop=False)
        except trim.TrimError as error:
            raise SystemExit(f"{corner} {phase}: {error}")
    for temp, vdd in conditions:
        at = {(pattern, code): value for (t, v, pattern, code), value in solved.items()
              if (t, v) == (float(temp), float(vdd))}
        record["points"][f"{temp}_{vdd}"] = {f"{pattern}_{code}": record_of(value)
                                             for (pattern, code), value in at.items()}
        if phase == "trim" and (temp, vdd) == (trim.TRIM_TEMP, trim.TRIM_VDD):
            # Unresolved points are kept and marked in the report, so the
            # search here is not strict; the product search fails on them.
            result = trim.decide(at, strict=False)
            record["code"] = int(result.code)
            print(trim.report(result))
        save()

    if phase in NEEDS:
        code = trimmed_code(corner) if phase == "settle_trim" else 0
        temp, vdd = SETTLE
        reference = operating_vvss(corner, temp, vdd, code)
        settle, final = settling(folder, temp, vdd, code, header, netlist, reference)
        record["settle"] = {"code": code, "temp": temp, "vdd": vdd, "ms": settle,
                            "final_vvss": final, "operating_vvss": reference}
        save()
        print(f"vvss_final_mv = {1e3 * final:.2f}")
        print(f"vvss_gap_mv = {1e3 * (final - reference):.3f}")
        if settle is not None:
            print(f"settle_ms = {settle:.3f}")
    return 0


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def config():
    benches = "".join(
        f'[[bench]]\nname    = "{bench_name(phase)}"\ncell    = ["bitcell", "footer"]\n'
        f'command = "{COMMAND} chip {phase}"\nminutes = 60\n\n' for phase in PHASES)
    return (
        'include = "signoff/madkeep.limits.toml"\n\n'
        '[library]\ncells     = ["bitcell", "footer"]\nschematic = "spice/{cell}.spice"\n\n'
        f'[[cell]]\nname   = "bitcell"\nlayout = "{LAYOUT}"\n\n'
        + benches
        + '[spice]\ninit    = ["set skywaterpdk"]\noptions = "klu"\n'
    )


def command_of(phase, corner):
    return (f"signoff sim {CONFIG} {bench_name(phase)} --corner {corner} --samples 0 "
            f"--out {WORK}/{phase}_{corner}")


def simulate(phase, corner, needs=()):
    for need in needs:
        if need.exception():
            raise SystemExit(f"{phase} at {corner} not run: {need.exception()}")
    log = WORK / f"{phase}_{corner}.log"
    result = subprocess.run(command_of(phase, corner).split(), capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or record_path(phase, corner) is None:
        raise SystemExit(f"{phase} at {corner} failed, see {log}")


def main():
    if not Path(LAYOUT).is_file():
        raise SystemExit(f"{LAYOUT} is missing: run `make layout` first")
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(config())
    failures, runs = [], {}
    with ThreadPoolExecutor(LANES) as pool:
        for phase in PHASES:
            for corner in phase_corners(phase):
                needs = [runs[(need, corner)] for need in NEEDS.get(phase, ())]
                runs[(phase, corner)] = pool.submit(simulate, phase, corner, needs)
        failures = [str(run.exception()) for run in runs.values() if run.exception()]
    collect()
    if failures:
        raise SystemExit("\n".join(failures))


def collect():
    """Report and plot from the records that the runs left in build/vret."""
    chips, body = {}, None
    for corner in CORNERS:
        for phase in PHASES:
            record = load(phase, corner)
            if record is None:
                continue
            if phase == "body":
                body = record
                continue
            merged = chips.setdefault(corner, {"corner": corner, "points": {}, "phases": {}})
            merged["points"].update(record["points"])
            merged["phases"][phase] = record
            if "code" in record:
                merged["code"] = record["code"]
    write_report(chips, body)
    plot(chips)
    missing = [f"{phase} at {corner}" for phase in PHASES for corner in phase_corners(phase)
               if record_path(phase, corner) is None]
    if missing:
        raise SystemExit(f"incomplete run, no record of: {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def point_pair(chip, temp, vdd, code):
    """Both patterns' points, or None where the condition was not run."""
    condition = (chip or {}).get("points", {}).get(f"{temp}_{vdd}")
    if condition is None:
        return None
    return [condition[f"{pattern}_{code}"] for pattern in trim.PATTERNS]


def vret(chip, temp, vdd, code):
    pair = point_pair(chip, temp, vdd, code)
    return None if pair is None else min(point["vret"] for point in pair)


def balance_pa(point):
    """Residual of the footer's own terminals, as the trim search takes it."""
    return point["residual_pa"]


def balanced(point):
    """Resolved as the trim search judges it: no transient fallback, a positive footer
    current and the footer residual under 1% of it."""
    return point["resolved"]


def millivolts(value):
    return "not run" if value is None else f"{1e3 * value:.0f}"


def search_of(chip):
    """The trim result of a record, from its points at the trim condition."""
    condition = (chip or {}).get("points", {}).get(f"{trim.TRIM_TEMP}_{trim.TRIM_VDD}")
    if condition is None:
        return None
    names = [name for name in trim.Point.__dataclass_fields__]
    points = {(value["pattern"], value["code"]): trim.Point(**{n: value[n] for n in names})
              for value in condition.values()}
    return trim.decide(points, strict=False)


def conditions_of(corner):
    found = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
    if corner == SLEEP_CURRENT[0]:
        found.append(SLEEP_CURRENT[1:])
    return sorted(found)


def provenance(records):
    """Commit line for a set of phase records."""
    records = [record for record in records if record]
    if not records:
        return "not run"
    commits = sorted({record["commit"] for record in records})
    changed = sorted({name for record in records for name in record["changed"]})
    text = ("commit " if len(commits) == 1 else "commits ") + " and ".join(commits)
    return text + (f" with working-tree changes to {', '.join(changed)}" if changed else "")


def source(chips, phases, body=None):
    """Sentence naming where a table's figures come from."""
    records = [chip["phases"].get(phase) for chip in chips.values() for phase in phases]
    if body is not None:
        records.append(body)
        phases = [*phases, "body"]
    names = ", ".join(f"`{bench_name(phase)}`" for phase in phases)
    return (f"Schematic periphery with the extracted bitcell, bench {names} of "
            f"`signoff sim {CONFIG}` started by `{COMMAND}`, {provenance(records)}.")


def write_report(chips, body):
    codes = trim.CODES
    everything = [record for chip in chips.values() for record in chip["phases"].values()]
    lines = [
        "# Sleep footer design run",
        "",
        f"Generated by `{COMMAND}` from the project root. Do not edit by hand.",
        "",
        "The sleep footer holds VVSS above VSS while the array sleeps. A bleed of four",
        "diode-connected nfet_01v8_lvt devices feeds VVSS from VDD through legs enabled by the",
        "complement of the 3-bit trim code, and a clamp of six diode-connected nfet_01v8_lvt",
        "devices, binary-weighted by the code, carries it to VSS. The retained voltage VRET is",
        "VDD - VVSS. Every figure below is an operating point or transient of the sleeping",
        f"16 x 16 array and footer of the corner chip (mismatch seed {trim.CHIP_SEED}), simulated",
        "from the schematic periphery (spice/array.spice, spice/footer.spice) with the bitcell",
        f"extracted from its layout ({LAYOUT}), at {provenance(everything)}.",
        "Every row line is in its hold state and every bitline at VDD.",
        "",
        "## 1. Runs",
        "",
        "Each phase is one command bench at each corner, run by the command given. A phase",
        "without a record is listed as not run.",
        "",
        "| Phase | Conditions (C, V) | Command | Corners with a record |",
        "|---|---|---|---|",
    ]
    for phase in PHASES:
        conditions = ", ".join(f"{t} C {v} V" for t, v in PHASES[phase]) or (
            f"sleep entry at {SETTLE[0]} C {SETTLE[1]} V, "
            + ("trimmed code" if phase == "settle_trim" else "code 0"))
        if phase == "trim":
            conditions += f"; at {SLEEP_CURRENT[0]} also {SLEEP_CURRENT[1]} C {SLEEP_CURRENT[2]} V"
        if phase == "body":
            conditions += ", body resistors off"
        done = [corner for corner in phase_corners(phase) if record_path(phase, corner)]
        absent = [corner for corner in phase_corners(phase) if corner not in done]
        state = ", ".join(done) or "none"
        if absent:
            state += f" (not run: {', '.join(absent)})"
        lines.append(f"| {phase} | {conditions} | `{command_of(phase, 'CORNER')}` | {state} |")

    # Retained voltage
    lines += [
        "",
        "## 2. Retained voltage against code",
        "",
        "VRET (V) is the lower of the checkerboard and its inverse at the operating point. An",
        "asterisk marks a code at which a cell of the chip loses its bit in either pattern, and",
        "parentheses mark a point whose footer residual (section 3) is 1% of the footer current",
        "or more. " + source(chips, [p for p in PHASES if PHASES[p] and p != "body"]),
        "",
        "| Corner | Temp (C) | VDD (V) | " + " | ".join(f"Code {c}" for c in codes) + " |",
        "|---|---|---|" + "---|" * len(codes),
    ]
    for corner in CORNERS:
        for temp, vdd in conditions_of(corner):
            pairs = [point_pair(chips.get(corner), temp, vdd, code) for code in codes]
            if pairs[0] is None:
                lines.append(f"| {corner} | {temp} | {vdd} | " + " | ".join("not run" for _ in codes) + " |")
                continue
            cells = []
            for pair in pairs:
                text = f"{min(p['vret'] for p in pair):.3f}"
                if any(p["lost"] for p in pair):
                    text += "*"
                if not all(balanced(p) for p in pair):
                    text = f"({text})"
                cells.append(text)
            lines.append(f"| {corner} | {temp} | {vdd} | " + " | ".join(cells) + " |")

    # Residual
    all_points = [p for chip in chips.values() for condition in chip["points"].values()
                  for p in condition.values()]
    over_source = [p for p in all_points
                   if abs(p["array_residual_pa"]) >= trim.RESIDUAL_LIMIT * abs(p["footer_pa"])]
    over_balance = [p for p in all_points if not balanced(p)]
    lines += [
        "",
        "## 3. Operating-point residual",
        "",
        "The trim search (madkeep/trim.py) calls a point resolved when the currents at the",
        "footer's own terminals (its own supply source, its ground source, the trim pins and",
        "the meter on VVSS between array and footer) sum to less than 1% of the footer",
        "current. The array's VDD source is kept out of that sum, because its current carries",
        "a rounding error of a few picoamperes. VDD is the body terminal of about a thousand",
        "PMOS devices, and every transistor model of the kit has a network of 50 ohm body",
        "resistors (rbodymod = 1), so the VDD current is the small difference of terms of tens",
        "of milliamperes, formed from node voltages near 1.6 V that a double resolves to about",
        "2e-16 V. The array's own balance (VDD, VSS and the VVSS meter) shows that error. The",
        "body phase below solves one cold point again with rbodymod set to 0. Scratch runs at",
        "fs and 0 C, not kept in the project, left the error at 3.5 to 3.9 pA with gmin from",
        "1e-21 to 1e-15 S and without the HSPICE compatibility mode. With 256 cells on a fixed",
        "VVSS they left it unchanged with abstol down to 1e-20 A and reltol down to 1e-7, and",
        "it grew with the number of cells on VDD. The footer alone left 0.01 pA.",
        "",
        "The following table gives both checks over every point of the run (8 codes, 2",
        "patterns, every condition). " + source(chips, [p for p in PHASES if PHASES[p] and p != "body"]),
        "",
        "| Corner | Points | Array balance, worst (pA) | Worst over footer (%) "
        "| Points at 1% or more, array balance | Footer residual, worst (%) "
        "| Points at 1% or more, footer residual |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        points = [p for condition in chips.get(corner, {}).get("points", {}).values()
                  for p in condition.values()]
        if not points:
            lines.append(f"| {corner} | not run | | | | | |")
            continue
        worst = max(points, key=lambda p: abs(p["array_residual_pa"]))
        share = max(abs(p["array_residual_pa"]) / abs(p["footer_pa"]) for p in points)
        over = sum(abs(p["array_residual_pa"]) >= trim.RESIDUAL_LIMIT * abs(p["footer_pa"])
                   for p in points)
        worst_balance = max(abs(balance_pa(p)) / abs(p["footer_pa"]) for p in points)
        lines.append(
            f"| {corner} | {len(points)} | {worst['array_residual_pa']:.2f} | {100 * share:.2f} | "
            f"{over} | {100 * worst_balance:.3f} | {sum(not balanced(p) for p in points)} |")
    lines += [
        "",
        f"Over the run, {len(over_source)} of {len(all_points)} points reach 1% of the footer "
        f"current by the array balance and {len(over_balance)} by the footer residual.",
        "",
    ]
    lines += body_section(chips, body)

    # Trim
    lines += [
        "## 4. Trim of the corner chip",
        "",
        f"The search (trim.decide) runs at {trim.TRIM_TEMP} C and {trim.TRIM_VDD} V from code 7",
        "downwards, stops at the first code that loses a bit in either pattern, and adds the",
        f"guard table {list(trim.GUARD_CODES)} (codes, indexed by the lowest keeping code),",
        f"sized for {trim.GUARD_MV} mV of VRET. The guard check is VRET at code 7 less VRET at",
        f"the lowest keeping code, against {trim.GUARD_MV} mV, and the lift of the trimmed code",
        "over the lowest keeping code is given beside it. The columns of lost bits count",
        "the cells lost at the trimmed code over both patterns at each condition. The search here",
        "accepts unresolved points. " + source(chips, [p for p in PHASES if PHASES[p] and p != "body"]),
        "",
        "| Corner | Lowest keeping | Trim code | VRET trimmed (mV) | VRET trimmed - lowest (mV) "
        "| VRET 7 - lowest (mV) | Guard | Lost, 0 C 1.62 V | Lost, 70 C 1.62 V | Lost, 0 C 1.98 V | Lost, 27 C 1.98 V "
        "| Lost, 70 C 1.98 V |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        chip = chips.get(corner)
        result = search_of(chip)
        if result is None:
            lines.append(f"| {corner} | not run | | | | | | | | | | |")
            continue
        code, lowest = result.code, result.lowest
        if lowest <= 7:
            span = vret(chip, 27, 1.62, 7) - vret(chip, 27, 1.62, lowest)
            span_text = f"{1e3 * span:.0f}"
            guard = "met" if 1e3 * span >= trim.GUARD_MV else "not met"
            lift = f"{1e3 * (vret(chip, 27, 1.62, code) - vret(chip, 27, 1.62, lowest)):.0f}"
        else:
            span_text, guard, lift = "no code keeps", "not met", "no code keeps"
        kept = []
        for temp, vdd in ((0, 1.62), (70, 1.62), (0, 1.98), (27, 1.98), (70, 1.98)):
            pair = point_pair(chip, temp, vdd, code)
            kept.append("not run" if pair is None else str(sum(len(p["lost"]) for p in pair)))
        lines.append(f"| {corner} | {lowest} | {code} | {millivolts(vret(chip, 27, 1.62, code))} | "
                     f"{lift} | {span_text} | {guard} | " + " | ".join(kept) + " |")

    # Code 0
    lines += [
        "",
        "## 5. Code 0 and the worst bit",
        "",
        f"At {trim.TRIM_TEMP} C and {trim.TRIM_VDD} V, the table gives the bits that code 0 loses",
        "over both patterns and, where a code loses a bit, the worst bit's retention edge. The",
        "edge lies between VRET at the highest losing code and VRET at the code above it, the",
        "lower of both patterns at each. Cells are given as (row, column, pattern).",
        source(chips, ["trim"]),
        "",
        "| Corner | Lost at code 0 | Highest losing code | Worst bits | Retention edge (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        chip = chips.get(corner)
        if point_pair(chip, 27, 1.62, 0) is None:
            lines.append(f"| {corner} | not run | | | |")
            continue
        lost0 = sum(len(p["lost"]) for p in point_pair(chip, 27, 1.62, 0))
        losing = [code for code in codes
                  if any(p["lost"] for p in point_pair(chip, 27, 1.62, code))]
        if not losing:
            lines.append(f"| {corner} | 0 | none | none | below {millivolts(vret(chip, 27, 1.62, 0))}, "
                         "not reached by the codes |")
            continue
        top = max(losing)
        worst = [f"({r}, {c}, {p['pattern']})" for p in point_pair(chip, 27, 1.62, top)
                 for r, c in p["lost"]]
        shown = ", ".join(worst[:4]) + (f" and {len(worst) - 4} more" if len(worst) > 4 else "")
        above = ("above code 7" if top == 7 else
                 f"{millivolts(vret(chip, 27, 1.62, top))} to {millivolts(vret(chip, 27, 1.62, top + 1))}")
        lines.append(f"| {corner} | {lost0} | {top} | {shown} | {above} |")

    # Bleed against array
    lines += [
        "",
        "## 6. Bleed against array current at 70 C",
        "",
        "The ratio is the bleed's current into VVSS over the magnitude of the array's, lowest",
        "over the codes at which every cell keeps its bit in both patterns (a lost cell can sit",
        "near its metastable point and draw far more). Currents are in pA at the code of the",
        "lowest ratio, and a negative array current flows out of VVSS into the array. The target",
        f"is a ratio of at least {BLEED_RATIO}. " + source(chips, ["hot", "hot_high"]),
        "",
        "| Corner | VDD (V) | Code | Bleed (pA) | Array (pA) | Ratio | Target |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for vdd in SUPPLIES:
            pairs = [point_pair(chips.get(corner), 70, vdd, code) for code in codes]
            if pairs[0] is None:
                lines.append(f"| {corner} | {vdd} | not run | | | | |")
                continue
            kept = [p for pair in pairs if not any(q["lost"] for q in pair) for p in pair]
            if not kept:
                lines.append(f"| {corner} | {vdd} | no code keeps | | | | |")
                continue
            worst = min(kept, key=lambda p: p["bleed_pa"] / max(abs(p["array_pa"]), 1e-6))
            ratio = worst["bleed_pa"] / max(abs(worst["array_pa"]), 1e-6)
            lines.append(f"| {corner} | {vdd} | {worst['code']} | {worst['bleed_pa']:.0f} | "
                         f"{worst['array_pa']:.2f} | {ratio:.0f} | "
                         f"{'met' if ratio >= BLEED_RATIO else 'not met'} |")

    # Sleep entry
    lines += [
        "",
        "## 7. Sleep entry",
        "",
        "A transient of the sleeping array and footer starts at sleep entry (act low, VVSS at",
        f"ground, checkerboard stored) and runs {SETTLE_MS} ms at {SETTLE[0]} C and {SETTLE[1]} V,",
        "with gmin at 1e-18 S, abstol at 1e-16 A and Gear steps. The settling time is the last",
        f"time VVSS lies more than {SETTLE_MV} mV from the checkerboard's operating point at the",
        f"same condition and code (section 2), against a target of {SETTLE_LIMIT_MS} ms. The gap is",
        "the final VVSS of the transient less the operating point.",
        source(chips, ["settle_trim", "settle_zero"]),
        "",
        "| Corner | Code | Settling (ms) | Target | VVSS final (V) | VVSS operating point (V) | Gap (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for phase in ("settle_trim", "settle_zero"):
            record = chips.get(corner, {}).get("phases", {}).get(phase)
            settle = (record or {}).get("settle")
            if settle is None:
                which = "trimmed" if phase == "settle_trim" else "0"
                lines.append(f"| {corner} | {which} | not run | | | | |")
                continue
            if settle["ms"] is None:
                time, verdict = f"over {SETTLE_MS}", "not met"
            else:
                time = f"{settle['ms']:.2f}"
                verdict = "met" if settle["ms"] <= SETTLE_LIMIT_MS else "not met"
            gap = 1e3 * (settle["final_vvss"] - settle["operating_vvss"])
            lines.append(f"| {corner} | {settle['code']} | {time} | {verdict} | "
                         f"{settle['final_vvss']:.4f} | {settle['operating_vvss']:.4f} | {gap:.1f} |")

    # Sleep current
    lines += ["", "## 8. Sleep current", ""]
    temp, vdd = SLEEP_CURRENT[1:]
    tt = chips.get(SLEEP_CURRENT[0])
    result = search_of(tt)
    pair = point_pair(tt, temp, vdd, result.code) if result else None
    if pair:
        metered = max(p["supply_pa"] for p in pair) / 1e3
        total = metered + PERIPHERY_NA
        lines += [
            "The table gives the supply current of the sleeping array and footer at",
            f"{SLEEP_CURRENT[0]}, {temp} C, {vdd} V and the trimmed code {result.code}, the higher of both",
            "patterns, taken from the footer's own supply source and the array's VSS and VVSS",
            "currents (section 3). The periphery's figure is not from this run: it is the periphery's",
            f"sleep current stated from the first build. The stretch goal is {STRETCH_NA} nA.",
            source(chips, ["trim"]),
            "",
            "| Item | Current (nA) |",
            "|---|---|",
            f"| Array and footer | {metered:.3f} |",
            f"| Periphery, stated | {PERIPHERY_NA} |",
            f"| Total | {total:.2f} ({'meets' if total <= STRETCH_NA else 'misses'} the stretch goal) |",
            "",
        ]
    else:
        lines += [f"The sleep current at {SLEEP_CURRENT[0]}, {temp} C, {vdd} V was not run.", ""]
    REPORT.write_text("\n".join(lines))


def body_section(chips, body):
    """Rows of the body-resistor check, the cold point of one corner solved twice."""
    lines = [
        f"The body phase solves the cold point of {BODY_CORNER} ({PHASES['body'][0][0]} C, "
        f"{PHASES['body'][0][1]} V) again with",
        "a copy of the kit's transistor models in which rbodymod is 0, everything else equal.",
        "The table gives the checkerboard at each code, with the kit's models first.",
        source({BODY_CORNER: chips.get(BODY_CORNER, {"phases": {}})}, ["cold"], body),
        "",
        "| Code | VRET, kit (V) | VRET, no body resistors (V) | Array balance, kit (pA) "
        "| Array balance, no body resistors (pA) | Footer (pA) |",
        "|---|---|---|---|---|---|",
    ]
    temp, vdd = PHASES["body"][0]
    kit = (chips.get(BODY_CORNER) or {}).get("points", {}).get(f"{temp}_{vdd}")
    bare = (body or {}).get("points", {}).get(f"{temp}_{vdd}")
    if not kit or not bare:
        return lines[:4] + ["", "The body phase was not run.", ""]
    for code in trim.CODES:
        a, b = kit[f"checkerboard_{code}"], bare[f"checkerboard_{code}"]
        lines.append(f"| {code} | {a['vret']:.4f} | {b['vret']:.4f} | "
                     f"{a['array_residual_pa']:.3f} | {b['array_residual_pa']:.3f} | "
                     f"{a['footer_pa']:.1f} |")
    return lines + [""]


def plot(chips):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(4, 3), dpi=110)
    for corner in CORNERS:
        chip = chips.get(corner)
        if point_pair(chip, 27, 1.62, 0) is None:
            continue
        values = [1e3 * vret(chip, 27, 1.62, code) for code in trim.CODES]
        line, = axes.plot(trim.CODES, values, marker="o", markersize=3, linewidth=1, label=corner)
        lost = [code for code in trim.CODES
                if any(p["lost"] for p in point_pair(chip, 27, 1.62, code))]
        axes.plot(lost, [values[code] for code in lost], linestyle="none", marker="x",
                  markersize=6, color=line.get_color())
    axes.set_xlabel("Trim code", fontsize=8)
    axes.set_ylabel("VRET (mV)", fontsize=8)
    axes.set_title("VRET against code, 27 C, 1.62 V (x: a bit lost)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    records = [chip["phases"].get("trim") for chip in chips.values()]
    commits = sorted({record["commit"] + (" with working-tree changes" if record["changed"] else "")
                      for record in records if record}) or ["not run"]
    figure.text(0.01, 0.01, "Schematic periphery, extracted bitcell\n"
                f"{COMMAND}, commit {', '.join(commits)}", fontsize=5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(PLOT)
    pyplot.close(figure)


if __name__ == "__main__":
    if sys.argv[1:2] == ["chip"] and len(sys.argv) == 3:
        sys.exit(chip(sys.argv[2]))
    if sys.argv[1:] == ["report"]:
        sys.exit(collect())
    main()
