#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_vret.py      retained voltage per clamp code, array and footer
# ------------------------------------------------------------------------------
"""Design run of the footer. From the project root: python3 runs/vret/run_vret.py

Writes runs/vret/vret.md. Intermediate decks and logs go to build/vret.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import ncurve  # noqa: E402

ROWS = 16
COLS = 16
CODES = range(8)
VDD = 1.62
WORK = Path("build/vret")
CONFIG = WORK / "vret.toml"
COMMAND = "python3 runs/vret/run_vret.py"
CASES = [("tt", 27), ("tt", 70), ("ss", 27), ("ff", 27), ("sf", 27), ("fs", 27)]
GRID = [0.10, 0.14, 0.18, 0.22, 0.26, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.70]

PATTERNS = {
    "checkerboard": lambda r, c: (r + c) % 2,
    "ones": lambda r, c: 1,
    "zeros": lambda r, c: 0,
}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def array_deck(pattern, bitlines):
    """Array and footer asleep; every code solved in turn from one parse."""
    if bitlines == "held":
        lines_bl = " ".join("vdd" for _ in range(COLS))
    else:
        lines_bl = " ".join(f"bl{c}" for c in range(COLS))
    rows = " ".join("vss vdd vss vdd vss" for _ in range(ROWS))
    lines = [
        f"sleep operating point of the array and footer, {pattern}, bitlines {bitlines}",
        "* Junction leakage sets the floor of VVSS, so the default gmin of 1 pS",
        "* would swamp it, and currents are femtoamperes, so abstol follows.",
        ".options gmin=1e-18 abstol=1e-17",
        ".include $ROOT/spice/array.spice",
        "",
        "Vdd    vdd    0  {vdd}",
        "Vss    vss    0  0",
        "Vact   act    0  0",
        "Vt0    trim0  0  0",
        "Vt1    trim1  0  0",
        "Vt2    trim2  0  0",
        f"Xarray {lines_bl} {rows} vdd vvss vss array",
        "Vfoot  vvss   vvssf  0",
        "Xfoot  vvssf act trim0 trim1 trim2 vdd vss footer",
        "",
        ".nodeset v(vvss)=1.3",
    ]
    if bitlines != "held":
        lines.append(".nodeset " + " ".join(f"v(bl{c})=1.0" for c in range(COLS)))
    for r in range(ROWS):
        for c in range(COLS):
            bit = PATTERNS[pattern](r, c)
            one, zero = ("{vdd}", "1.3") if bit else ("1.3", "{vdd}")
            cell = f"xarray.xc{r}_{c}"
            lines.append(f".nodeset v({cell}.q)={one} v({cell}.qx)={one} v({cell}.qb)={zero}")
    lines += ["", ".control", "let vsup = 0"]
    for code in CODES:
        bits = [(code >> k) & 1 for k in range(3)]
        lines += [f"alter Vt{k} dc = {VDD * b}" for k, b in enumerate(bits)]
        lines += [
            "op",
            "let vsup = @vdd[dc]",
            f"let v = v(vvss)",
            f"echo \"vvss_c{code}_v = $&v\"",
            "let x = 1e12 * i(Vfoot)",
            f"echo \"footer_c{code}_pa = $&x\"",
            "let x = 1e12 * @m.xfoot.xm1.msky130_fd_pr__nfet_01v8[id]",
            f"echo \"switch_c{code}_pa = $&x\"",
            "let x = 1e12 * @m.xfoot.xb1.msky130_fd_pr__nfet_01v8[id]",
            f"echo \"base_c{code}_pa = $&x\"",
            "let x = -1e12 * i(Vdd)",
            f"echo \"supply_c{code}_pa = $&x\"",
            "let x = 1e12 * (i(Vdd) + i(Vss) + i(Vact) + i(Vt0) + i(Vt1) + i(Vt2))",
            f"echo \"residual_c{code}_pa = $&x\"",
            "let x = v(xarray.xc0_0.q) - v(xarray.xc0_0.qb)",
            f"echo \"state00_c{code}_v = $&x\"",
            "let x = v(xarray.xc0_1.q) - v(xarray.xc0_1.qb)",
            f"echo \"state01_c{code}_v = $&x\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def svnm_deck():
    """Sleep N-curves of a nominal cell on a forced VVSS, one pair per grid point."""
    lines = [
        "sleep N-curves of one cell against retained voltage",
        ".options gmin=1e-18",
        "Vdd  vdd    0  {vdd}",
        "Vns  vvssn  0  1.0",
        "Xq   vdd 0 vdd 0 vdd 0 vdd vvssn 0 bitcell",
        "Xqb  vdd 0 vdd 0 vdd 0 vdd vvssn 0 bitcell",
        "Vq   xq.q    0  0",
        "Vqb  xqb.qb  0  0",
        "",
        ".control",
        "save i(Vq) i(Vqb)",
        "set wr_singlescale",
        "set wr_vecnames",
        "let top = @vdd[dc]",
    ]
    for k, vret in enumerate(GRID):
        lines += [
            f"let vv = top - {vret}",
            "alter Vns dc = vv",
            "dc Vq $&vv $&top 0.25m",
            "let iin = -i(Vq)",
            f"wrdata sleep_q_{k}.dat iin",
            "dc Vqb $&vv $&top 0.25m",
            "let iin = -i(Vqb)",
            f"wrdata sleep_qb_{k}.dat iin",
        ]
    lines += ["echo \"done = 1\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def config(names):
    benches = "".join(f'[[bench]]\nname = "{name}"\ndeck = "{WORK}/{name}.sp"\n' for name in names)
    return ('include = "signoff/madkeep.limits.toml"\n'
            '[library]\ncells = ["bitcell", "footer"]\nschematic = "spice/{cell}.spice"\n'
            + benches + '[spice]\ninit = ["set skywaterpdk"]\noptions = "klu"\n')


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(benches, corner, temp):
    out = WORK / f"out_{corner}_{temp}"
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", corner, "--samples", "0",
               "--at", f"vdd={VDD}", "--at", f"temp={temp}", "-j", "6", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout, result.stderr, file=sys.stderr)
        raise SystemExit(f"signoff sim failed at {corner} {temp} C")
    folders = {}
    for bench in benches:
        runs = list((out / "spec" / bench).iterdir())
        if len(runs) != 1:
            raise SystemExit(f"expected one run folder for {bench} in {out}")
        folders[bench] = runs[0]
    return folders


def values(folder):
    found = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def svnm_table(folder):
    """Nominal sleep SVNM (mV) at each grid VRET; None where the cell is not bistable."""
    table = []
    for k, vret in enumerate(GRID):
        sides = []
        for side in ("q", "qb"):
            voltage, current = ncurve.read_curve(folder / f"sleep_{side}_{k}.dat")
            try:
                sides.append(ncurve.margins(voltage, current).svnm_mv)
            except ncurve.CurveError:
                sides.append(None)
        table.append((vret, None if None in sides else min(sides)))
    return table


def svnm_at(table, vret):
    """Linear interpolation on the resolved grid points; below them the cell is at its edge."""
    points = [(v, s) for v, s in table if s is not None]
    if not points or vret < points[0][0]:
        return None
    return float(np.interp(vret, [v for v, _ in points], [s for _, s in points]))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def resolved(run, code):
    return abs(run[f"residual_c{code}_pa"]) < 0.1 * abs(run[f"footer_c{code}_pa"])


def fmt(value, digits):
    return "edge" if value is None else f"{value:.{digits}f}"


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    names = ["svnm"]
    (WORK / "svnm.sp").write_text(svnm_deck())
    for pattern in PATTERNS:
        for bitlines in ("held", "floating"):
            name = f"{pattern}_{bitlines}"
            names.append(name)
            (WORK / f"{name}.sp").write_text(array_deck(pattern, bitlines))
    CONFIG.write_text(config(names))

    results = {}
    for corner, temp in CASES:
        benches = ["svnm", "checkerboard_held"]
        if (corner, temp) in (("tt", 27), ("fs", 27)):
            benches += [n for n in names if n not in benches]
        folders = simulate(benches, corner, temp)
        results[(corner, temp)] = {
            "svnm": svnm_table(folders["svnm"]),
            **{name: values(folder) for name, folder in folders.items() if name != "svnm"},
        }
    write_report(results)


def write_report(results):
    lines = [
        "# Retained voltage per clamp code",
        "",
        f"Generated by `{COMMAND}` from the project root. Do not edit by hand.",
        "All figures come from the schematic (spice/array.spice with spice/footer.spice).",
        "",
        "## 1. Retained voltage and footer currents",
        "",
        "Each row is the DC operating point of the 256-cell array with the footer at 1.62 V, act low,",
        "every row line in its hold state and every bitline held at VDD by the precharge, with the",
        "array holding a checkerboard. Currents are in pA. The switch ratio is the switch",
        "off-current over the base-leg current. SVNM is the sleep N-curve margin of a nominal cell",
        "at that VRET, interpolated on a grid of forced VVSS; 'edge' marks a VRET below the",
        "lowest grid point at which the nominal cell is still bistable.",
        "",
        "The residual is the sum of every source's current, which is zero in a solved circuit.",
        "Where it exceeds a tenth of the footer current the operating point is not resolved at",
        "femtoampere level, and VRET is shown in parentheses and must not be used.",
        "",
        "| Corner | Temp (C) | Code | VRET (V) | Switch (pA) | Base leg (pA) | Footer (pA) | Switch/base | Residual (pA) | Nominal SVNM (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, temp), result in results.items():
        run = result["checkerboard_held"]
        for code in CODES:
            vret = VDD - run[f"vvss_c{code}_v"]
            switch, base = run[f"switch_c{code}_pa"], run[f"base_c{code}_pa"]
            footer, residual = run[f"footer_c{code}_pa"], run[f"residual_c{code}_pa"]
            shown = f"{vret:.3f}" if resolved(run, code) else f"({vret:.3f})"
            lines.append(
                f"| {corner} | {temp} | {code} | {shown} | {switch:.4f} | {base:.4f} | "
                f"{footer:.3f} | {switch / base:.3f} | {residual:.3f} | "
                f"{fmt(svnm_at(result['svnm'], vret), 0)} |")
    lines += [
        "",
        "## 2. Nominal sleep SVNM against VRET",
        "",
        "The nominal cell's sleep SVNM at each forced VRET is listed below, in mV.",
        "",
        "| VRET (V) | " + " | ".join(f"{c} {t} C" for c, t in results) + " |",
        "|---|" + "---|" * len(results),
    ]
    for k, vret in enumerate(GRID):
        cells = [fmt(result["svnm"][k][1], 0) for result in results.values()]
        lines.append(f"| {vret:.2f} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## 3. Data and bitlines",
        "",
        "VVSS in V against the stored pattern, with the bitlines held at VDD in sleep (as built)",
        "and left floating, at codes 0 and 7. Parentheses mark unresolved points as above.",
        "",
        "| Corner | Temp (C) | Pattern | Bitlines | VVSS code 0 | VVSS code 7 |",
        "|---|---|---|---|---|---|",
    ]
    for (corner, temp), result in results.items():
        for pattern in PATTERNS:
            for bitlines in ("held", "floating"):
                run = result.get(f"{pattern}_{bitlines}")
                if run:
                    cells = [f"{run[f'vvss_c{code}_v']:.3f}" if resolved(run, code)
                             else f"({run[f'vvss_c{code}_v']:.3f})" for code in (0, 7)]
                    lines.append(f"| {corner} | {temp} | {pattern} | {bitlines} | "
                                 + " | ".join(cells) + " |")
    run = results[("tt", 27)]["checkerboard_held"]
    lines += [
        "",
        "Supply current of the array and footer alone at the typical corner, 27 C, 1.62 V, code 7:",
        f"{run['supply_c7_pa']:.1f} pA.",
        "",
    ]
    Path("runs/vret/vret.md").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
