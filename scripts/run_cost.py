#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cost.py      cost of each testbench from a signoff run folder
# ------------------------------------------------------------------------------
"""Seconds per run and runs per testbench, from the files of a signoff run.

    python3 scripts/run_cost.py [build/signoff/madkeep]

A run folder is a leaf folder of spec/BENCH/ (or faults/NAME/run/spec/BENCH/);
its time is the span from its first file to its last. Every run is one ngspice
thread at a time, so under a load of no more runs than cores this is close to
its processor time.
"""

import statistics
import sys
from pathlib import Path


def run_seconds(folder):
    # Change times, because a copy that keeps its source's modification time
    # (the flow's RTL) would stretch the span back to the checkout
    times = [path.stat().st_ctime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"{folder}: fewer than two files, no span")
    return max(times) - min(times)


def benches(root):
    """Seconds of every run, keyed by (where, bench)."""
    found = {}
    for spec in [root / "spec", *sorted(root.glob("faults/*/run/spec"))]:
        where = "CI" if spec.parent == root else f"fault {spec.parents[1].name}"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [path for path in bench.iterdir() if path.is_dir()]
            if runs:
                found[(where, bench.name)] = [run_seconds(run) for run in runs]
    if not found:
        raise SystemExit(f"{root}: no run folders under spec/")
    return found


def main(arguments):
    root = Path(arguments[0] if arguments else "build/signoff/madkeep")
    if not root.is_dir():
        raise SystemExit(f"{root}: not a folder")
    found = benches(root)
    print("| Run | Testbench | Runs | Seconds a run, median (range) | Core-minutes |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (where, bench), seconds in sorted(found.items()):
        minutes = sum(seconds) / 60
        total += minutes
        print(f"| {where} | {bench} | {len(seconds)} | {statistics.median(seconds):.0f} "
              f"({min(seconds):.0f} to {max(seconds):.0f}) | {minutes:.1f} |")
    print(f"| | all | {sum(len(s) for s in found.values())} | | {total:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
