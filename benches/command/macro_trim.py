#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# macro_trim.py    whole macro at the corner chip's trimmed code
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench, trim  # noqa: E402

DECK = bench.ROOT / "benches" / "macro.sp"
REQUIRED = ["errors", "unchecked_bits", "vvss_wake_a_mv", "vvss_wake_b_mv", "retained_mv",
            "vvss_first_edge_mv"]


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], settings["directory"]

    # Code of the corner chip, as trimctl finds it at 27 C and 1.62 V
    chip = trim.search(header, netlist, directory)

    # Sleeping operating point of the nominal array and footer at the row's
    # condition, the same devices as the macro deck
    points = trim.solve(header, netlist, settings["temp"], settings["vdd"], codes=(chip.code,),
                        workdir=directory, name="sleep_op", mismatch=False)
    vvss_op = {pattern: 1e3 * (settings["vdd"] - points[(pattern, chip.code)].vret)
               for pattern in trim.PATTERNS}

    # Write, sleep, wake and read at that code
    text = bench.render(DECK.read_text(), header, netlist, {"code": chip.code})
    values = bench.figures(bench.run(text, directory, "macro"), REQUIRED)
    gap = max(abs(values["vvss_wake_a_mv"] - vvss_op["checkerboard"]),
              abs(values["vvss_wake_b_mv"] - vvss_op["inverse"]))

    print(f"trim_code = {chip.code}")
    print(f"lowest_code = {chip.lowest}")
    print(f"vret_mv = {settings['vdd'] * 1e3 - max(vvss_op.values()):.1f}")
    print(f"errors = {values['errors']:g}")
    print(f"unchecked_bits = {values['unchecked_bits']:g}")
    print(f"vvss_gap_mv = {gap:.2f}")
    print(f"vvss_op_a_mv = {vvss_op['checkerboard']:.1f}")
    print(f"vvss_op_b_mv = {vvss_op['inverse']:.1f}")
    for name in ("vvss_wake_a_mv", "vvss_wake_b_mv", "retained_mv", "vvss_first_edge_mv"):
        print(f"{name} = {values[name]:.1f}")
    for name, value in values.items():
        if name.startswith("errors_"):
            print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, trim.TrimError) as error:
        print(f"macro_trim: {error}", file=sys.stderr)
        sys.exit(1)
