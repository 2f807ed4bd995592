# ------------------------------------------------------------------------------
# test_macro_trim.py    corner chip of the whole-macro deck
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from madkeep import bench, trim

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "command" / "macro_trim.py"
spec = importlib.util.spec_from_file_location("macro_trim", SCRIPT)
macro_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_trim)


def test_macro_deck_takes_the_chip_seed_and_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param MC_MM_SWITCH=1\n.option seed=17 klu\n.temp 0\n")
    text = macro_trim.chip_deck(header, tmp_path / "cells.spice", tmp_path, 5)
    chip = (tmp_path / "macro_header.spice").read_text()
    assert "seed=17" not in chip and ".option klu" in chip
    assert chip.rstrip().endswith(f".param MC_MM_SWITCH=1\n.option seed={trim.CHIP_SEED}")
    assert f".include {tmp_path / 'macro_header.spice'}" in text
    assert ".param code=5" in text


def test_macro_deck_that_sets_its_own_seed_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    deck = tmp_path / "macro.sp"
    deck.write_text("madkeep macro\n.param MC_MM_SWITCH=0\n.control\n.endc\n.end\n")
    monkeypatch.setattr(macro_trim, "DECK", deck)
    with pytest.raises(bench.BenchError, match="not the corner chip"):
        macro_trim.chip_deck(header, tmp_path / "cells.spice", tmp_path, 5)
