#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# macro_trim.py    whole corner chip at its trimmed code
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench, trim  # noqa: E402

DECK = bench.ROOT / "benches" / "macro.sp"
REQUIRED = ["errors", "unchecked_bits", "vvss_wake_a_mv", "vvss_wake_b_mv", "retained_mv",
            "vvss_first_edge_mv"]


def chip_deck(header, netlist, directory, code):
    """The macro deck on the corner chip: the header without its seed, then CHIP_SEED."""
    chip = trim.chip_header(header, Path(directory) / "macro_header.spice")
    chip.write_text(chip.read_text() + "* Corner chip\n" + "\n".join(trim.chip_lines()) + "\n")
    text = bench.render(DECK.read_text(), chip, netlist, {"code": code})

    # ngspice keeps the first seed and the last mismatch switch it reads
    lines = chip.read_text().splitlines() + text.splitlines()
    seeds = [word.split("=", 1)[1] for line in lines if line.lower().startswith(".option")
             for word in line.split()[1:] if word.lower().startswith("seed=")]
    switches = [line.split("=", 1)[1].strip() for line in lines
                if re.match(r"\.param\s+mc_mm_switch\s*=", line, re.I)]
    if seeds[:1] != [str(trim.CHIP_SEED)] or switches[-1:] != ["1"]:
        raise bench.BenchError(f"macro deck is not the corner chip: seeds {seeds}, "
                               f"mismatch switch {switches}")
    return text


def main():
    settings = bench.environment()
    header, netlist, directory = settings["header"], settings["netlist"], settings["directory"]
    code = trim.table_entry(settings["corner"]).code

    # Sleeping operating point of the corner chip at the row's condition
    points = trim.solve(header, netlist, settings["temp"], settings["vdd"], codes=(code,),
                        workdir=directory, name="sleep_op")
    vvss_op = {pattern: 1e3 * (settings["vdd"] - points[(pattern, code)].vret)
               for pattern in trim.PATTERNS}

    # Write, sleep, wake and read the same chip at that code
    text = chip_deck(header, netlist, directory, code)
    values = bench.figures(bench.run(text, directory, "macro"), REQUIRED)
    gap = max(abs(values["vvss_wake_a_mv"] - vvss_op["checkerboard"]),
              abs(values["vvss_wake_b_mv"] - vvss_op["inverse"]))

    print(f"trim_code = {code}")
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
