# ------------------------------------------------------------------------------
# test_retention.py    sleep SVNM of the retention testbench
# ------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from madkeep import ncurve  # noqa: E402

SPEC = importlib.util.spec_from_file_location("retention", ROOT / "benches" / "command" / "retention.py")
retention = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(retention)

LOW = 1.2
HIGH = 1.62


def write(path, voltage, current):
    lines = [" v-sweep         iin            "]
    lines += [f" {v: .8e} {i: .8e} " for v, i in zip(voltage, current)]
    path.write_text("\n".join(lines) + "\n")


def cubic(a, b, c, k=1e-6):
    voltage = np.round(np.arange(LOW, HIGH + 2.5e-4, 5e-4), 9)
    return voltage, k * (voltage - a) * (voltage - b) * (voltage - c)


def cell(directory, q, qb, settings=None):
    """Both sides' curves, the same from every solver setting unless given."""
    for setting in settings or retention.SETTINGS:
        write(directory / f"ncurve_q_{setting}.dat", *q)
        write(directory / f"ncurve_qb_{setting}.dat", *qb)


def worst(directory):
    return retention.sleep_svnm(directory)[0]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_bistable_cell_gives_the_worse_side(tmp_path):
    cell(tmp_path, cubic(LOW, 1.30, HIGH), cubic(LOW, 1.35, HIGH))
    assert worst(tmp_path) == pytest.approx(100.0, abs=0.5)


def test_worse_side_is_taken_in_both_orders(tmp_path):
    cell(tmp_path, cubic(LOW, 1.35, HIGH), cubic(LOW, 1.30, HIGH))
    assert worst(tmp_path) == pytest.approx(100.0, abs=0.5)


def test_doubled_current_keeps_the_margin(tmp_path):
    cell(tmp_path, cubic(LOW, 1.30, HIGH, 2e-6), cubic(LOW, 1.30, HIGH, 2e-6))
    assert worst(tmp_path) == pytest.approx(100.0, abs=0.5)


def test_monostable_cell_has_no_margin(tmp_path):
    voltage = np.round(np.arange(LOW, HIGH + 2.5e-4, 5e-4), 9)
    current = -1e-9 * (voltage - LOW)
    cell(tmp_path, (voltage, current), cubic(LOW, 1.30, HIGH))
    assert worst(tmp_path) == 0.0


def test_missing_curve_fails(tmp_path):
    for setting in retention.SETTINGS:
        write(tmp_path / f"ncurve_q_{setting}.dat", *cubic(LOW, 1.30, HIGH))
    with pytest.raises(ncurve.CurveError):
        retention.sleep_svnm(tmp_path)


def test_a_setting_with_a_false_point_gives_way(tmp_path):
    cell(tmp_path, cubic(LOW, 1.30, HIGH), cubic(LOW, 1.35, HIGH))
    voltage, current = cubic(LOW, 1.35, HIGH)
    current[np.argmin(np.abs(voltage - 1.50))] = 1e-7
    write(tmp_path / "ncurve_qb_direct.dat", voltage, current)
    margin, sides = retention.sleep_svnm(tmp_path)
    assert margin == pytest.approx(100.0, abs=0.5)
    assert sides["qb"][1] == ["stepping"]


def isolated_point_curve():
    """A fallback point just past the metastable crossing, a million times its
    neighbours: it adds no crossing but moves the others through the tolerance."""
    voltage, current = cubic(LOW, 1.30, HIGH)
    current[np.argmin(np.abs(voltage - 1.301))] *= 1e6
    return voltage, current


def test_a_setting_with_an_isolated_point_of_the_same_sign_gives_way(tmp_path):
    cell(tmp_path, cubic(LOW, 1.30, HIGH), cubic(LOW, 1.35, HIGH))
    write(tmp_path / "ncurve_q_stepping.dat", *isolated_point_curve())
    margin, sides = retention.sleep_svnm(tmp_path)
    assert margin == pytest.approx(100.0, abs=0.5)
    assert sides["q"][1] == ["direct"]


def test_isolated_points_in_every_setting_fail(tmp_path):
    cell(tmp_path, isolated_point_curve(), cubic(LOW, 1.35, HIGH))
    with pytest.raises(ncurve.CurveError, match="no solver setting"):
        retention.sleep_svnm(tmp_path)


def test_settings_that_disagree_fail(tmp_path):
    cell(tmp_path, cubic(LOW, 1.30, HIGH), cubic(LOW, 1.35, HIGH), ["stepping"])
    cell(tmp_path, cubic(LOW, 1.30, HIGH), cubic(LOW, 1.33, HIGH), ["direct"])
    with pytest.raises(ncurve.CurveError, match="disagree"):
        retention.sleep_svnm(tmp_path)


def test_no_setting_with_a_curve_fails(tmp_path):
    voltage, current = cubic(LOW, 1.30, HIGH)
    current[np.argmin(np.abs(voltage - 1.50))] = 1e-7
    cell(tmp_path, cubic(LOW, 1.30, HIGH), (voltage, current))
    with pytest.raises(ncurve.CurveError, match="no solver setting"):
        retention.sleep_svnm(tmp_path)


def test_truncated_sweep_fails(tmp_path):
    voltage, current = cubic(LOW, 1.30, HIGH)
    keep = voltage < 1.45
    cell(tmp_path, (voltage[keep], current[keep]), cubic(LOW, 1.30, HIGH))
    with pytest.raises(ncurve.CurveError):
        retention.sleep_svnm(tmp_path)
