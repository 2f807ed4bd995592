#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py          transistor trim search of the corner chip
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench, trim  # noqa: E402

TEMPERATURES = (0, 27, 70)


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], settings["directory"]
    entry = trim.table_entry(settings["corner"])

    # Every code of both patterns at 27 C, 1.62 V
    points = trim.solve(header, netlist, trim.TRIM_TEMP, trim.TRIM_VDD, trim.CODES,
                        workdir=directory, name="search", stop=False)
    result = trim.decide(points)
    weakest = sum(len(points[(pattern, 0)].lost) for pattern in trim.PATTERNS)
    errors = sum((result.code != entry.code, result.lowest != entry.lowest,
                  result.clipped != entry.clipped))

    # The chip at the table's code at the other temperatures
    others = trim.solve(header, netlist, codes=(entry.code,), workdir=directory, name="chip",
                        conditions=[(temp, trim.TRIM_VDD) for temp in TEMPERATURES
                                    if temp != trim.TRIM_TEMP], stop=False)
    chip = {}
    for temp in TEMPERATURES:
        for pattern in trim.PATTERNS:
            if temp == trim.TRIM_TEMP:
                value = points[(pattern, entry.code)]
            else:
                value = others[(float(temp), trim.TRIM_VDD, pattern, entry.code)]
            chip[(temp, pattern)] = value.vret

    # Footer alone of the same chip at that code
    alone = trim.footer_vret(header, netlist, TEMPERATURES, trim.TRIM_VDD, entry.code,
                             workdir=directory, name="footer", chip=True)
    gaps = {temp: max(abs(alone[float(temp)] - chip[(temp, pattern)]) for pattern in trim.PATTERNS)
            for temp in TEMPERATURES}

    print(trim.report(result))
    print(f"weakest_fails = {weakest}")
    print(f"table_code = {entry.code}")
    print(f"table_lowest = {entry.lowest}")
    print(f"table_clipped = {int(entry.clipped)}")
    print(f"table_errors = {errors}")
    for temp in TEMPERATURES:
        lower = min(chip[(temp, pattern)] for pattern in trim.PATTERNS)
        print(f"vret_chip_{temp}c_mv = {1e3 * lower:.2f}")
        print(f"vret_footer_{temp}c_mv = {1e3 * alone[float(temp)]:.2f}")
    print(f"footer_gap_mv = {1e3 * max(gaps.values()):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, trim.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
