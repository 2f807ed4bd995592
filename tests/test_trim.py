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

def test_tables_give_vret_currents_and_lost_cells():
    tables = {pattern: trim.read_table(CASES / "search" / f"{pattern}.dat") for pattern in PATTERNS}
    chip = trim.parse(tables, trim.CODES)
    point = chip[("checkerboard", 2)]
    assert point.vret == pytest.approx(0.25)
    assert point.footer_pa == pytest.approx(200.0)
    assert point.array_pa == pytest.approx(20.0)
    assert point.bleed_pa == pytest.approx(180.0)
    assert point.lost == [(3, 5)]
    assert chip[("inverse", 3)].lost == [(10, 2)]
    assert chip[("inverse", 4)].lost == []
    result = trim.decide(chip)
    assert result.lowest == 4
    assert result.code == min(4 + trim.GUARD_CODES[4], 7)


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
    table = trim.read_table(CASES / "search" / "checkerboard.dat")
    del table["d7_7"]
    with pytest.raises(TrimError, match="cell states"):
        trim.parse({"checkerboard": table, "inverse": table}, trim.CODES)


def test_missing_header_fails(tmp_path):
    with pytest.raises(TrimError, match="not found"):
        trim.solve(tmp_path / "header.spice", tmp_path / "cells.spice", workdir=tmp_path)
