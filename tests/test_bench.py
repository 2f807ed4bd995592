# ------------------------------------------------------------------------------
# test_bench.py    deck rendering and figure reading
# ------------------------------------------------------------------------------

import pytest

from madkeep.bench import BenchError, figures, render

DECK = """madkeep test deck
.include $ROOT/spice/madkeep.spice
.param code=7
.control
echo "x = 1"
.endc
.end
"""


def test_figures_read_values_and_exponents():
    text = "noise line\nerrors = 3\nvvss_gap_mv = 4.5e-1\nretained_mv=-12\n"
    assert figures(text) == {"errors": 3.0, "vvss_gap_mv": 0.45, "retained_mv": -12.0}


def test_last_value_of_a_name_wins_in_both_orders():
    assert figures("a = 1\na = 2\n")["a"] == 2.0
    assert figures("a = 2\na = 1\n")["a"] == 1.0


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="missing"):
        figures("errors = 0\n", required=["errors", "vvss_wake_a_mv"])


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="unparsed"):
        figures("errors = nan\n", required=["errors"])
    with pytest.raises(BenchError, match="unparsed"):
        figures("errors = 1.2.3\n", required=["errors"])


def test_render_puts_includes_after_title_and_overrides_before_control():
    text = render(DECK, "/h.spice", "/n.spice", {"code": 3})
    lines = text.splitlines()
    assert lines[0] == "madkeep test deck"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "$ROOT" not in text
    assert lines.index(".param code=3") > lines.index(".param code=7")
    assert lines.index(".param code=3") < lines.index(".control")


def test_render_refuses_a_deck_without_title():
    with pytest.raises(BenchError, match="title"):
        render(".param a=1\n.end\n", "/h", "/n")
