#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py          weakest code of the corner chip, and trimctl on the model
# ------------------------------------------------------------------------------
# The bits that the corner chip loses at code 0 (27 C, 1.62 V, both patterns),
# and trimctl in Icarus driven by the table of the model fitted to the corner,
# against the model's own search. The transistor search of all eight codes is
# chip_search, so that a planted circuit fault aimed at this short testbench
# reruns two operating points and a fit rather than the whole search.

import os
import re
import sys
from pathlib import Path

# One thread for the model's fits, as for every ngspice run
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench, icarus, model, trim  # noqa: E402

WEAKEST = 0

# trimctl in Icarus against the behavioural macro, at the full sleep wait
CTRL_FILES = ("macro_model.sv", "trim_run.sv")
CTRL_FIGURES = ("ctl_code", "ctl_lowest", "ctl_clip", "ctl_zero_keeps", "ctl_seven_loses")
CTRL_FAILURE = re.compile(r"\berror\b|\bsorry\b", re.I)
ICARUS_SECONDS = 120


def controller(table, directory):
    """trimctl's code and flags from one search against the model's table."""
    output = icarus.simulate(directory, "trim_run", CTRL_FILES, [f"+table={table}"],
                             ICARUS_SECONDS, CTRL_FAILURE)
    values = bench.figures(output, CTRL_FIGURES)
    return {name: int(values[name]) for name in CTRL_FIGURES}


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], settings["directory"]
    entry = trim.table_entry(settings["corner"])

    # The weakest code, both patterns, at 27 C, 1.62 V
    points = trim.solve(header, netlist, trim.TRIM_TEMP, trim.TRIM_VDD, (WEAKEST,),
                        workdir=directory, name="weakest", stop=False)
    trim.require_resolved(points)
    weakest = sum(len(points[(pattern, WEAKEST)].lost) for pattern in trim.PATTERNS)

    # The model at 27 C, 1.62 V: its own search, and trimctl driven by its table
    fitted = model.fit(header, netlist, Path(directory) / "model", temp=trim.TRIM_TEMP,
                       vdd=trim.TRIM_VDD, corner=settings["corner"])
    search = fitted.search()
    table = Path(directory) / "model_table.txt"
    fitted.write_table(table)
    ctl = controller(table, Path(directory))
    mismatches = sum((ctl["ctl_code"] != search.code, ctl["ctl_lowest"] != search.lowest,
                      ctl["ctl_clip"] != int(search.clipped),
                      ctl["ctl_zero_keeps"] != int(search.zero_keeps),
                      ctl["ctl_seven_loses"] != int(search.seven_loses)))

    for pattern in trim.PATTERNS:
        value = points[(pattern, WEAKEST)]
        print(f"vret_{pattern}_mv = {1e3 * value.vret:.2f}")
        print(f"lost_{pattern} = {len(value.lost)}")
    print(f"weakest_fails = {weakest}")
    print(f"model_code = {search.code}")
    print(f"model_lowest = {search.lowest}")
    print(f"model_clipped = {int(search.clipped)}")
    print(f"table_code = {entry.code}")
    for name, value in ctl.items():
        print(f"{name} = {value}")
    print(f"mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, icarus.IcarusError, trim.TrimError, model.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
