#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# retention.py     sleep SVNM of one sample at the chip's code
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench, ncurve, trim  # noqa: E402

TEMPERATURES = (0, 70)
STEP_MV = 0.5
BELOW_V = 0.005  # sweep start below VVSS: at ss, 70 C the low node rests under it
ABOVE_V = 0.01   # sweep end above VDD, so that the high rest is crossed, never an end
RELATIVE = 1e-6  # zero tolerance of the crossings; at ff, 0 C the lobes differ 2000 times
AGREE_MV = 1.0   # largest difference of the two settings where both give a curve

# Two solver settings for the steps that fail Newton near the metastable point.
# In the kit's compatibility mode (hsa) ngspice's own sequence, gmin and source
# stepping and then the transient continuation, left points that were no
# solution at ss, 0 C, and the transient continuation alone left them at sf,
# 0 C and fs, 70 C; either gave smooth curves elsewhere and agreed within 1 mV
# where both did (design note 26). A side takes every setting whose curve has
# no isolated point and one or three crossings, and fails if none has or if
# they disagree (design note 35).
SETTINGS = {"stepping": "", "direct": "gminsteps=0 srcsteps=0"}

DECK = """madkeep retention: sleep N-curves of one cell at {temp} C, VRET {vret:.4f} V
.temp {temp}

* Femtoampere junctions at a raised VVSS would be swamped by the default gmin
.options gmin=1e-18 abstol=1e-18 itl2=500 {stepping}

* Sleep state: bitline held at VDD, every row line in hold
Vdd     vdd   0  {{vdd}}
Vvss    vvss  0  {{vdd-{vret:.6f}}}
Vbl     bl    0  {{vdd}}
Vwl     wl    0  0
Vwlb    wlb   0  {{vdd}}
Vwas    was   0  0
Vwasb   wasb  0  {{vdd}}
Vras    ras   0  0

Xcell bl wl wlb was wasb ras vdd vvss 0 bitcell

* Forcing source on one storage node through 1 kOhm, which drops under a
* nanovolt at these currents. One deck a side: a second source switched off by
* a large resistor would leak femtoamperes, and a milliohm switch leaves the
* current to rounding.
V{side}  force  0  0
R{side}  force  xcell.{side}  1k

.control
save i(V{side})
set wr_singlescale
set wr_vecnames
* From below VVSS (at ss, 70 C the low node rests under it) to above VDD
let top = @vdd[dc] + {above}
let low = @vdd[dc] - {vret:.6f} - {below}
dc V{side} $&low $&top {step}
let iin = -i(V{side})
wrdata ncurve_{side}_{setting}.dat iin
.endc
.end
"""


def sweep(header, netlist, folder, temp, vret, below=BELOW_V):
    """Sleep N-curves of both sides with both solver settings, into folder."""
    for side in ncurve.SIDES:
        for setting, stepping in SETTINGS.items():
            text = DECK.format(temp=temp, vret=vret, step=f"{STEP_MV}m", side=side,
                               below=below, above=ABOVE_V, setting=setting, stepping=stepping)
            bench.run(bench.render(text, header, netlist), folder, f"ncurve_{side}_{setting}")


def side_svnm(directory, side, relative=lambda current: RELATIVE):
    """SVNM of one side in mV from both solver settings.

    A setting whose curve has an isolated point, or does not cross zero once or
    three times, failed; where both succeed they must agree. relative gives
    the zero tolerance of a curve from its currents.
    """
    found = {}
    for setting in SETTINGS:
        voltage, current = ncurve.read_curve(Path(directory) / f"ncurve_{side}_{setting}.dat")
        isolated = ncurve.isolated_points(current)
        if isolated.size:
            print(f"# side {side}, {setting}: no solution at {voltage[isolated[0]]:.5f} V, "
                  "curve dropped")
            continue
        tolerance = relative(current)
        count = len(ncurve.crossings(voltage, current, tolerance))
        if count == 1:
            found[setting] = 0.0
        elif count == 3:
            found[setting] = ncurve.margins(voltage, current, tolerance).svnm_mv
    if not found:
        raise ncurve.CurveError(f"{directory}: side {side}: no solver setting gave a curve with "
                                "one or three zero crossings")
    if max(found.values()) - min(found.values()) > AGREE_MV:
        raise ncurve.CurveError(f"{directory}: side {side}: settings disagree: {found}")
    return min(found.values()), sorted(found)


def sleep_svnm(directory):
    """Worst SVNM of both sides in mV, and the settings that gave each side."""
    margins = {side: side_svnm(directory, side) for side in ncurve.SIDES}
    return min(margin for margin, _ in margins.values()), margins


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], Path(settings["directory"])

    # The corner chip's code, never re-trimmed for the sample
    code = trim.table_entry(settings["corner"]).code
    print(f"trim_code = {code}")

    # VRET of the sample's own footer alone at that code
    vrets = trim.footer_vret(header, netlist, TEMPERATURES, settings["vdd"], code,
                             workdir=directory, name="footer")

    results = {}
    for temp in TEMPERATURES:
        vret = vrets[float(temp)]
        folder = directory / f"ncurve_{temp}c"
        sweep(header, netlist, folder, temp, vret)
        results[temp], sides = sleep_svnm(folder)
        for side, (margin, used) in sides.items():
            print(f"# {temp} C, side {side}: {margin:.1f} mV from {' and '.join(used)}")
        print(f"vret_{temp}c_mv = {1e3 * vret:.1f}")
        print(f"svnm_{temp}c_mv = {results[temp]:.1f}")

    print(f"svnm_mv = {min(results.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, trim.TrimError, ncurve.CurveError) as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
