# ------------------------------------------------------------------------------
# test_trim.py    trim search arithmetic and output reading
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from madkeep import trim
from madkeep.trim import PATTERNS, Point, TrimError

CASES = Path(__file__).parent / "cases" / "trim"


def sample(code, pattern, vret=0.3, lost=(), footer=200.0, residual=0.0):
    return Point(code=code, pattern=pattern, vret=vret, footer_pa=footer, bleed_pa=180.0,
                 array_pa=20.0, supply_pa=300.0, residual_pa=residual, lost=list(lost))


def points(losing):
    """Points of every code; losing maps a pattern to the highest code it loses."""
    return {(pattern, code): sample(code, pattern, lost=[(0, 0)] if code <= losing[pattern] else [])
            for pattern in PATTERNS for code in range(8)}


# Cell decision

def test_cell_keeps_only_with_its_sign_and_half_of_vret():
    vret = 0.4
    cells = {(0, 0): -0.21, (0, 1): 0.19, (1, 0): -0.4, (1, 1): 0.21}
    # (0, 0) and (1, 1) store 0 in the checkerboard, (0, 1) and (1, 0) store 1.
    assert trim.lost_cells(cells, "checkerboard", vret) == [(0, 1), (1, 0), (1, 1)]
    assert trim.lost_cells(cells, "inverse", vret) == [(0, 0), (0, 1)]


# Search

def test_lowest_keeping_stops_at_the_first_loss_from_7():
    assert trim.lowest_keeping({7: True, 6: True, 5: False, 4: True, 3: True}) == 6
    assert trim.lowest_keeping({code: True for code in range(8)}) == 0
    assert trim.lowest_keeping({7: False, 6: True}) == 8


def test_search_must_start_at_7():
    with pytest.raises(TrimError, match="code 7"):
        trim.lowest_keeping({6: True, 5: False})


def test_worse_pattern_sets_the_code_in_both_orders():
    first = trim.decide(points({"checkerboard": 2, "inverse": 4}))
    second = trim.decide(points({"checkerboard": 4, "inverse": 2}))
    assert first.lowest == second.lowest == 5


def test_guard_adds_its_table_entry_and_saturates():
    table = (3, 3, 2, 2, 2, 2, 2, 1)
    assert trim.guarded(0, table) == (3, False)
    assert trim.guarded(3, table) == (5, False)
    assert trim.guarded(6, table) == (7, True)
    assert trim.guarded(8, table) == (7, False)


def test_flags_for_no_failing_code_and_a_failing_code_7():
    keeps_all = trim.decide(points({"checkerboard": -1, "inverse": -1}))
    assert keeps_all.zero_keeps and not keeps_all.seven_loses
    loses_all = trim.decide(points({"checkerboard": 7, "inverse": 3}))
    assert loses_all.seven_loses and not loses_all.zero_keeps
    assert loses_all.code == 7


def test_unresolved_point_fails():
    chip = points({"checkerboard": 2, "inverse": 2})
    chip[("inverse", 5)] = sample(5, "inverse", residual=2.5, footer=200.0)
    with pytest.raises(TrimError, match="unresolved"):
        trim.decide(chip)
    chip[("inverse", 5)] = sample(5, "inverse", residual=-1.9, footer=200.0)
    assert trim.decide(chip).lowest == 3


# Reading ngspice tables

def table(pattern, code):
    return trim.read_table(CASES / "search" / trim.point_file("trim", 0, pattern, code))


def reader(stops=None, shift=None):
    """Tables of the case, cut below each pattern's stop code, VVSS moved by shift[index]."""
    def read(index, pattern, code):
        if stops and code < stops[pattern]:
            return None
        values = dict(table(pattern, code))
        if shift:
            values["v(vvss)"] = values["v(vvss)"] + shift[index]
        return values
    return read


def test_table_gives_vret_currents_and_lost_cells():
    point = trim.parse(table("checkerboard", 2), "checkerboard", 2)
    assert point.vret == pytest.approx(0.25)
    assert point.footer_pa == pytest.approx(200.0)
    assert point.array_pa == pytest.approx(20.0)
    assert point.bleed_pa == pytest.approx(180.0)
    assert point.supply_pa == pytest.approx(300.0)
    assert point.residual_pa == pytest.approx(0.0, abs=1e-9)
    assert point.array_residual_pa == pytest.approx(0.0, abs=1e-9)
    assert point.lost == [(3, 5)]
    assert trim.parse(table("inverse", 3), "inverse", 3).lost == [(10, 2)]
    assert trim.parse(table("inverse", 4), "inverse", 4).lost == []


def test_residual_sums_the_footer_terminals():
    values = dict(table("checkerboard", 5))
    values["i(vfdd)"] = values["i(vfdd)"] - 5e-12
    assert trim.parse(values, "checkerboard", 5).residual_pa == pytest.approx(-5.0)
    values = dict(table("checkerboard", 5))
    values["i(vi1)"] = values["i(vi1)"] + 3e-12
    assert trim.parse(values, "checkerboard", 5).residual_pa == pytest.approx(-3.0)
    values = dict(table("checkerboard", 5))
    values["i(varr)"] = values["i(varr)"] + 4e-12
    point = trim.parse(values, "checkerboard", 5)
    assert point.residual_pa == pytest.approx(-4.0)
    assert point.array_residual_pa == pytest.approx(4.0)


def test_array_residual_stays_apart_from_the_footer():
    values = dict(table("checkerboard", 5))
    values["i(vdd)"] = values["i(vdd)"] - 6e-12
    point = trim.parse(values, "checkerboard", 5)
    assert point.residual_pa == pytest.approx(0.0, abs=1e-9)
    assert point.array_residual_pa == pytest.approx(-6.0)
    assert point.supply_pa == pytest.approx(300.0)


def test_every_code_solved_gives_the_search():
    chip = trim.gather(reader(), [(27, 1.62)], trim.CODES, stop=False)
    assert len(chip) == 16
    result = trim.decide({(pattern, code): value for (_, _, pattern, code), value in chip.items()})
    assert result.lowest == 4
    assert result.code == min(4 + trim.GUARD_CODES[4], 7)


def test_search_stopped_at_the_first_loss_gives_the_same_code():
    stops = {"checkerboard": 2, "inverse": 3}
    chip = trim.gather(reader(stops), [(27, 1.62)], trim.CODES, stop=True)
    assert sorted(code for (_, _, pattern, code) in chip if pattern == "inverse") == [3, 4, 5, 6, 7]
    result = trim.decide({(pattern, code): value for (_, _, pattern, code), value in chip.items()})
    assert result.lowest == 4


def test_inverse_may_stop_where_the_checkerboard_lost():
    # Here the inverse keeps at 3 and the checkerboard loses at 2, so the
    # session never solves the inverse at 2.
    def read(index, pattern, code):
        if pattern == "inverse" and code == 3:
            values = dict(table("inverse", 4))
            values["code"] = values["code"] * 0 + 3
            return values
        return reader({"checkerboard": 2, "inverse": 3})(index, pattern, code)

    chip = trim.gather(read, [(27, 1.62)], trim.CODES, stop=True)
    solved = {(pattern, code) for (_, _, pattern, code) in chip}
    assert ("checkerboard", 2) in solved and ("inverse", 2) not in solved
    assert not chip[(27, 1.62, "inverse", 3)].lost
    result = trim.decide({(pattern, code): value for (_, _, pattern, code), value in chip.items()})
    assert result.lowest == 3


def test_run_that_stops_without_a_loss_fails():
    with pytest.raises(TrimError, match="without a lost bit"):
        trim.gather(reader({"checkerboard": 5, "inverse": 5}), [(27, 1.62)], trim.CODES, True)


def test_run_that_misses_a_code_fails_when_every_code_is_asked():
    with pytest.raises(TrimError, match="not solved"):
        trim.gather(reader({"checkerboard": 1, "inverse": 0}), [(27, 1.62)], trim.CODES, False)


@pytest.mark.parametrize("conditions", [[(0, 1.62), (70, 1.98)], [(70, 1.98), (0, 1.62)]])
def test_conditions_keep_their_own_points(conditions):
    shift = [0.01 * index for index in range(len(conditions))]
    chip = trim.gather(reader(shift=shift), conditions, trim.CODES, stop=False)
    assert len(chip) == 32
    first, second = conditions
    low = chip[first + ("checkerboard", 2)].vret
    high = chip[second + ("checkerboard", 2)].vret
    assert low == pytest.approx(0.25)
    assert high == pytest.approx(0.24)


def test_table_of_another_code_fails():
    with pytest.raises(TrimError, match="holds code 3"):
        trim.parse(table("checkerboard", 3), "checkerboard", 4)


def test_missing_table_fails():
    with pytest.raises(TrimError, match="cannot read"):
        trim.read_table(CASES / "absent.dat")


@pytest.mark.parametrize("name, message", [
    ("short_row.dat", "columns"),
    ("nan_value.dat", "not finite"),
    ("header_only.dat", "no data"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(TrimError, match=message):
        trim.read_table(CASES / name)


def test_table_without_cell_states_fails():
    values = dict(table("checkerboard", 7))
    del values["d7_7"]
    with pytest.raises(TrimError, match="cell states"):
        trim.parse(values, "checkerboard", 7)


def test_table_without_a_current_fails():
    values = dict(table("checkerboard", 7))
    del values["i(vfss)"]
    with pytest.raises(TrimError, match="i\\(vfss\\)"):
        trim.parse(values, "checkerboard", 7)


# Deck

FOOTER = Path(__file__).parents[1] / "spice" / "footer.spice"


def session(**options):
    return trim.deck("header.spice", FOOTER, options.pop("conditions", [(27, 1.62)]),
                     trim.CODES, **options)


def test_deck_switches_mismatch():
    assert ".param MC_MM_SWITCH=1" in session(mismatch=True)
    assert ".param MC_MM_SWITCH=0" in session(mismatch=False)


def test_deck_changes_temperature_in_place_and_supply_by_reset():
    text = session(conditions=[(0, 1.62), (70, 1.62)])
    assert text.count("option temp=70") == 2 and text.splitlines().count("reset") == 1
    text = session(conditions=[(27, 1.62), (70, 1.98), (0, 1.62)])
    assert text.count("option temp=70") == 2 and text.count("alterparam vdd=1.98") == 2
    assert text.splitlines().count("reset") == 3
    # Both 1.62 V conditions come before the supply changes.
    assert text.index("option temp=0") < text.index("alterparam vdd=1.98")


def test_deck_stops_at_the_first_loss_only_when_asked():
    stopping = session(stop=True)
    assert "if lost gt 0" in stopping and "if going * (7 gt floor0)" in stopping
    assert "if floor0 ne 7\nlet need = 1" in stopping
    solving = session(stop=False)
    assert "if lost gt 0" not in solving and "if need" not in solving
    for text in (stopping, solving):
        lines = text.splitlines()
        assert sum(line.startswith("if ") for line in lines) == sum(line == "end" for line in lines)


def test_lost_count_takes_each_cell_with_its_stored_sign():
    lines = "\n".join(trim.lost_count("checkerboard"))
    # (0, 0) stores 0 and (0, 1) stores 1 in the checkerboard.
    assert "((v(xarray.xc0_0.qb) - v(xarray.xc0_0.q)) lt half)" in lines
    assert "((v(xarray.xc0_1.q) - v(xarray.xc0_1.qb)) lt half)" in lines
    inverse = "\n".join(trim.lost_count("inverse"))
    assert "((v(xarray.xc0_0.q) - v(xarray.xc0_0.qb)) lt half)" in inverse


def test_footer_nodesets_spread_over_each_stack():
    lines = trim.footer_nodesets(FOOTER)
    bleed = sum(1 for line in lines if "xfoot.ba" in line) + 1
    clamp = sum(1 for line in lines if "xfoot.ca" in line) + 1
    assert f".nodeset v(xfoot.ba1)={{vdd-{trim.VRET_GUESS}*1/{bleed}}}" in lines
    assert f".nodeset v(xfoot.ca1)={{(vdd-{trim.VRET_GUESS})*(1-1/{clamp})}}" in lines


def test_missing_header_fails(tmp_path):
    with pytest.raises(TrimError, match="not found"):
        trim.solve(tmp_path / "header.spice", tmp_path / "cells.spice", workdir=tmp_path)


# Chip header

def test_chip_header_drops_only_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=1\n.option seed=12 klu\n.options seed=3\n.temp 27\n")
    copy = trim.chip_header(header, tmp_path / "chip.spice").read_text().splitlines()
    assert copy == ["* tt", ".param MC_MM_SWITCH=1", ".option klu", "*", ".temp 27"]


def test_chip_header_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        trim.chip_header(tmp_path / "none.spice", tmp_path / "chip.spice")


# Transient fallback

def test_fallback_marks_only_the_point_that_follows_it():
    log = "\n".join(["Note: Starting source stepping", "solved point 0 checkerboard 7",
                     "Warning: source stepping failed", "Note: Transient op started",
                     "Note: Transient op finished successfully", "solved point 0 checkerboard 6",
                     "solved point 1 inverse 5"])
    assert trim.fallbacks(log) == [(0, "checkerboard", 6)]


def test_fallback_after_the_last_marker_fails():
    with pytest.raises(TrimError, match="after the last"):
        trim.fallbacks("solved point 0 checkerboard 7\nNote: Transient op started")


def test_garbled_marker_fails():
    with pytest.raises(TrimError, match="marker"):
        trim.fallbacks("Note: Transient op started\nsolved point 0 checkerboard")


def test_fallback_or_negative_footer_is_unresolved():
    point = sample(3, "checkerboard")
    assert point.resolved
    point.fallback = True
    assert not point.resolved
    chip = points({"checkerboard": 2, "inverse": 2})
    chip[("checkerboard", 4)].fallback = True
    with pytest.raises(TrimError, match="fallback"):
        trim.decide(chip)
    assert not sample(3, "inverse", footer=-200.0).resolved


# Trim table

TABLE_TEXT = """\
generator = "runs/vret/trim_table.py"
commit    = "0123456789abcdef0123456789abcdef01234567"
changed   = []

[corner.tt]
code    = 4
lowest  = 2
clipped = false
vret_mv = [90.0, 230.0, 310.0, 370.0, 430.0, 480.0, 560.0, 690.0]
lost    = [40, 3, 0, 0, 0, 0, 0, 0]
"""


def test_table_gives_the_corner_entry(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE_TEXT)
    entry = trim.table_entry("tt", path)
    assert (entry.code, entry.lowest, entry.clipped) == (4, 2, False)
    assert entry.vret_mv[7] == 690.0 and entry.lost[0] == 40


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        trim.read_trim_table(tmp_path / "none.toml")


def test_table_without_the_corner_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE_TEXT)
    with pytest.raises(TrimError, match="no entry for corner 'sf'"):
        trim.table_entry("sf", path)


@pytest.mark.parametrize("old, new, message", [
    ("code    = 4", "code    = 4.5", "garbled"),
    ("code    = 4", "code    = 9", "garbled"),
    ("code    = 4", "code    = true", "garbled"),
    ("lowest  = 2\n", "lowest  = true\n", "garbled"),
    ("clipped = false", "clipped = 0", "garbled"),
    ("lost    = [40, 3, 0, 0, 0, 0, 0, 0]", "lost    = [40, 3, 0]", "garbled"),
    ("690.0]", '"690"]', "garbled"),
    ("lowest  = 2\n", "", "missing or garbled"),
    ("changed   = []", 'changed   = ["spice/footer.spice"]', "uncommitted"),
    ('commit    = "0123456789abcdef0123456789abcdef01234567"\n', "", "no commit"),
    ("[corner.tt]", "[corner.tt", "line"),
])
def test_garbled_trim_table_fails(tmp_path, old, new, message):
    path = tmp_path / "table.toml"
    assert old in TABLE_TEXT
    path.write_text(TABLE_TEXT.replace(old, new))
    with pytest.raises(TrimError, match=message):
        trim.read_trim_table(path)


# Committed table

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def test_committed_table_covers_every_corner():
    assert sorted(trim.read_trim_table()) == sorted(CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_guard_meets_its_margin_or_clips(corner):
    vret = trim.table_entry(corner).vret_mv
    for lowest, step in enumerate(trim.GUARD_CODES):
        target = lowest + step
        assert target > 7 or vret[target] - vret[lowest] >= trim.GUARD_MV, (
            f"{corner}: lowest keeping code {lowest} guarded to {target} gains "
            f"{vret[target] - vret[lowest]:.1f} mV")


def test_lowest_keeping_code_7_clips():
    assert trim.guarded(7) == (7, True)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_codes_follow_the_lost_bits_and_the_guard(corner):
    entry = trim.table_entry(corner)
    keeps = {code: entry.lost[code] == 0 for code in trim.CODES}
    assert entry.lowest == trim.lowest_keeping(keeps)
    assert (entry.code, entry.clipped) == trim.guarded(entry.lowest)


# Footer alone

def test_footer_deck_draws_the_chip_only_when_asked(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt footer vvss act trim0 trim1 trim2 vdd vss\n"
                       "Xa vvss bt1 ba1 vss sky130_fd_pr__nfet_01v8_lvt\n.ends footer\n")
    chip = trim.footer_deck("h.spice", netlist, [0.0, 70.0], 1.62, 5, chip=True)
    sample = trim.footer_deck("h.spice", netlist, [0.0, 70.0], 1.62, 5, chip=False)
    assert f".option seed={trim.CHIP_SEED}" in chip and ".param MC_MM_SWITCH=1" in chip
    assert "seed" not in sample and "MC_MM_SWITCH" not in sample
    assert "Vt0    tsrc0  0      {vdd}" in chip and "Vt1    tsrc1  0      0" in chip
    assert chip.count("\nop\n") == 2 and "option temp=70.0" in chip


def test_chip_deck_expands_the_footer_before_the_array(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt footer vvss act trim0 trim1 trim2 vdd vss\n.ends footer\n")
    text = trim.deck("h.spice", netlist, [(27, 1.62)], trim.CODES)
    instances = [line.split()[0] for line in text.splitlines() if line.startswith(("X", "x"))]
    assert instances == ["Xfoot", "Xarray"]
