#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sleep_trim.py    sleep current at the corner chip's trimmed code
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench, trim  # noqa: E402

DECK = bench.ROOT / "benches" / "sleep.sp"
REQUIRED = ["current_na", "vvss_drift_mv", "retained_mv"]


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], settings["directory"]

    code = trim.table_entry(settings["corner"]).code

    # Settled sleep of the whole macro at the corner chip's code
    text = bench.render(DECK.read_text(), header, netlist, {"code": code})
    values = bench.figures(bench.run(text, directory, "sleep"), REQUIRED)

    print(f"trim_code = {code}")
    for name in REQUIRED:
        print(f"{name} = {values[name]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, trim.TrimError) as error:
        print(f"sleep_trim: {error}", file=sys.stderr)
        sys.exit(1)
