#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chip_search.py   transistor trim search of the corner chip
# ------------------------------------------------------------------------------
# Every code of both patterns at 27 C, 1.62 V, held against the trim table; the
# footer alone against the whole chip at the table's code at 0, 27 and 70 C;
# and the model's VRET at every code against the chip's operating points.

import os
import sys
from pathlib import Path

# One thread for the model's fits, as for every ngspice run
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench, model, trim  # noqa: E402

TEMPERATURES = (0, 27, 70)


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], settings["directory"]
    entry = trim.table_entry(settings["corner"])

    # Every code of both patterns at 27 C, 1.62 V
    points = trim.solve(header, netlist, trim.TRIM_TEMP, trim.TRIM_VDD, trim.CODES,
                        workdir=directory, name="search", stop=False)
    result = trim.decide(points)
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

    # The model at 27 C, 1.62 V: VRET at every code against the chip, and its
    # own search against the transistor search
    fitted = model.fit(header, netlist, Path(directory) / "model", temp=trim.TRIM_TEMP,
                       vdd=trim.TRIM_VDD, corner=settings["corner"])
    model_vrets = {code: fitted.vret(code) for code in trim.CODES}
    vret_errors = {code: max(abs(model_vrets[code] - points[(pattern, code)].vret)
                             for pattern in trim.PATTERNS) for code in trim.CODES}
    search = fitted.search()

    print(trim.report(result))
    print(f"table_code = {entry.code}")
    print(f"table_lowest = {entry.lowest}")
    print(f"table_clipped = {int(entry.clipped)}")
    print(f"table_errors = {errors}")
    for temp in TEMPERATURES:
        lower = min(chip[(temp, pattern)] for pattern in trim.PATTERNS)
        print(f"vret_chip_{temp}c_mv = {1e3 * lower:.2f}")
        print(f"vret_footer_{temp}c_mv = {1e3 * alone[float(temp)]:.2f}")
    print(f"footer_gap_mv = {1e3 * max(gaps.values()):.3f}")
    for code in trim.CODES:
        print(f"model_vret_{code}_mv = {1e3 * model_vrets[code]:.2f}")
    print(f"model_vvss_error_mv = {1e3 * max(vret_errors.values()):.3f}")
    print(f"model_code = {search.code}")
    print(f"model_lowest = {search.lowest}")
    print(f"model_clipped = {int(search.clipped)}")
    print(f"model_code_difference = {search.code - result.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, trim.TrimError, model.ModelError) as error:
        print(f"chip_search: {error}", file=sys.stderr)
        sys.exit(1)
