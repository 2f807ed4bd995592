# ------------------------------------------------------------------------------
# test_ncurve.py    N-curve extractor against known curves
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# Plain pytest does not put the repository on the import path, so add it here.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from madkeep import ncurve  # noqa: E402

NGSPICE_CASE = ROOT / "tests" / "cases" / "ngspice"


# ------------------------------------------------------------------------------
# Cubic N-curves with exact margins
# ------------------------------------------------------------------------------

class Cubic:
    """I_in = k (V - a)(V - b)(V - c), positive between a and b, negative between b and c."""

    def __init__(self, a, b, c, k=80e-6):
        self.a, self.b, self.c, self.k = a, b, c, k

    def current(self, voltage):
        return self.k * (voltage - self.a) * (voltage - self.b) * (voltage - self.c)

    def expected(self):
        total = self.a + self.b + self.c
        pairs = self.a * self.b + self.b * self.c + self.c * self.a
        spread = math.sqrt(total * total - 3 * pairs)
        peak, trough = (total - spread) / 3, (total + spread) / 3
        return ncurve.Margins(
            svnm_mv=1e3 * (self.b - self.a),
            sinm_ua=1e6 * self.current(peak),
            wtv_mv=1e3 * (self.c - self.b),
            wti_ua=-1e6 * self.current(trough),
        )


def sweep(stop=1.8, step=0.005):
    return np.round(np.arange(0, stop + step / 2, step), 9)


def write_curve(path, voltage, current):
    """Same layout as ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = [" v-sweep         iin            "]
    lines += [f" {v: .8e} {i: .8e} " for v, i in zip(voltage, current)]
    path.write_text("\n".join(lines) + "\n")


def write_cell(directory, q_curve, qb_curve=None, scale=1.0, stop=1.8):
    voltage = sweep(stop)
    for name, curve in (("ncurve_q.dat", q_curve), ("ncurve_qb.dat", qb_curve or q_curve)):
        write_curve(directory / name, voltage, scale * curve.current(voltage))
    return directory


def run(directory, capsys):
    status = ncurve.main([str(directory)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def assert_margins(figures, expected, suffix=""):
    assert figures[f"svnm{suffix}_mv"] == pytest.approx(expected.svnm_mv, abs=0.5)
    assert figures[f"wtv{suffix}_mv"] == pytest.approx(expected.wtv_mv, abs=0.5)
    assert figures[f"sinm{suffix}_ua"] == pytest.approx(expected.sinm_ua, rel=0.005)
    assert figures[f"wti{suffix}_ua"] == pytest.approx(expected.wti_ua, rel=0.005)


def assert_fails(directory, capsys, message):
    status, figures, error = run(directory, capsys)
    assert status != 0
    assert figures == {}
    assert message in error
    assert error.count("\n") == 1


# off-grid crossings, current at both sweep ends outside the tolerance
KNOWN = Cubic(a=0.0371, b=0.6853, c=1.7634)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_known_curve(tmp_path, capsys):
    status, figures, _ = run(write_cell(tmp_path, KNOWN), capsys)
    assert status == 0
    for suffix in ("", "_q", "_qb"):
        assert_margins(figures, KNOWN.expected(), suffix)


def test_doubled_current(tmp_path, capsys):
    status, figures, _ = run(write_cell(tmp_path, KNOWN, scale=2.0), capsys)
    expected = KNOWN.expected()
    expected.sinm_ua *= 2
    expected.wti_ua *= 2
    assert status == 0
    assert_margins(figures, expected)


def test_stable_ends(tmp_path, capsys):
    """A curve that starts and ends on its stable points, with solver-sized residue there."""
    curve = Cubic(a=0.0, b=0.7, c=1.8)
    voltage = sweep()
    current = curve.current(voltage)
    current[0], current[-1] = 1.8e-12, -1.8e-12
    for name in ncurve.SIDES.values():
        write_curve(tmp_path / name, voltage, current)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert_margins(figures, curve.expected())


@pytest.mark.parametrize("worse", ["q", "qb"])
def test_unequal_margins(tmp_path, capsys, worse):
    narrow, wide = Cubic(a=0.0, b=0.55, c=1.8, k=60e-6), Cubic(a=0.0, b=0.75, c=1.8, k=90e-6)
    sides = {worse: narrow, ("qb" if worse == "q" else "q"): wide}
    status, figures, _ = run(write_cell(tmp_path, sides["q"], sides["qb"]), capsys)
    assert status == 0
    for side, curve in sides.items():
        assert_margins(figures, curve.expected(), f"_{side}")

    # every figure is the minimum of its own two sides
    low, high = narrow.expected(), wide.expected()
    assert figures["svnm_mv"] == pytest.approx(low.svnm_mv, abs=0.5)
    assert figures["wtv_mv"] == pytest.approx(high.wtv_mv, abs=0.5)
    for name in ("sinm_ua", "wti_ua"):
        assert figures[name] == pytest.approx(min(getattr(low, name), getattr(high, name)), rel=0.005)


def test_small_currents_print_without_exponent(tmp_path, capsys):
    write_cell(tmp_path, Cubic(a=0.0, b=0.1, c=0.3, k=1e-7), stop=0.3)
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert 0 < figures["sinm_ua"] < 1e-3

    ncurve.main([str(tmp_path)])
    values = [line.split(" = ")[1] for line in capsys.readouterr().out.splitlines()]
    assert not any("e" in value for value in values)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_reversed_sign(tmp_path, capsys):
    assert_fails(write_cell(tmp_path, KNOWN, scale=-1.0), capsys, "first lobe is negative")


@pytest.mark.parametrize("stop, found", [(1.2, 2), (0.4, 1)])
def test_truncated_sweep(tmp_path, capsys, stop, found):
    assert_fails(write_cell(tmp_path, KNOWN, stop=stop), capsys, f"found {found} zero crossings")


def test_extra_crossings(tmp_path, capsys):
    voltage = sweep()
    current = 1e-4 * np.prod([voltage - root for root in (0.0, 0.4, 0.8, 1.2, 1.6)], axis=0)
    for name in ncurve.SIDES.values():
        write_curve(tmp_path / name, voltage, current)
    assert_fails(tmp_path, capsys, "found 5 zero crossings")


GARBLED = {
    "non-numeric": (" v-sweep iin\n 0.0 1e-6\n 0.1 abc\n", "'abc' is not a finite number"),
    "not finite": (" v-sweep iin\n 0.0 1e-6\n 0.1 nan\n", "'nan' is not a finite number"),
    "three columns": (" v-sweep iin\n 0.0 1e-6 0\n", "expected 2 columns, found 3"),
    "no header": (" 0.0 0.0\n 0.1 1e-6\n 0.2 -1e-6\n", "expected a header"),
    "header only": (" v-sweep iin\n", "no data rows"),
    "empty": ("", "no data rows"),
    "not monotonic": (" v-sweep iin\n 0.0 0\n 0.2 1e-6\n 0.1 -1e-6\n", "does not rise monotonically"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file(tmp_path, capsys, case):
    text, message = GARBLED[case]
    write_cell(tmp_path, KNOWN)
    (tmp_path / "ncurve_qb.dat").write_text(text)
    assert_fails(tmp_path, capsys, message)


def test_missing_file(tmp_path, capsys):
    write_cell(tmp_path, KNOWN)
    (tmp_path / "ncurve_q.dat").unlink()
    assert_fails(tmp_path, capsys, "ncurve_q.dat: cannot read")


def test_directory_from_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_cell(tmp_path, KNOWN)))
    assert ncurve.main([]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert ncurve.main([]) != 0


# ------------------------------------------------------------------------------
# Real ngspice output
# ------------------------------------------------------------------------------

def test_ngspice_file_parses():
    voltage, current = ncurve.read_curve(NGSPICE_CASE / "ncurve_q.dat")
    assert len(voltage) == 181
    assert voltage[0] == 0 and voltage[-1] == pytest.approx(1.8)
    assert np.max(current) > 1e-6


def test_ngspice_latch_from_command_line():
    result = subprocess.run([sys.executable, "-m", "madkeep.ncurve", str(NGSPICE_CASE)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 12

    # the stronger pull-down on q gives that side the wider hold margin
    assert 0 < float(figures["svnm_qb_mv"]) < float(figures["svnm_q_mv"]) < 1800
    assert float(figures["svnm_mv"]) == float(figures["svnm_qb_mv"])


def test_lopsided_lobes_need_the_small_tolerance():
    # A sweep past both rests: a first lobe 2000 times the second, as in sleep at ff, cold
    voltage = np.linspace(-0.01, 0.39, 801)
    current = np.where(voltage < 0.1, 2e-9 * np.sin(np.pi * voltage / 0.1),
                       -1e-12 * np.sin(np.pi * (voltage - 0.1) / 0.28))
    current[voltage >= 0.38] = 1e-12 * (voltage[voltage >= 0.38] - 0.38) / 0.01
    with pytest.raises(ncurve.CurveError, match="found 2 zero crossings"):
        ncurve.margins(voltage, current)
    found = ncurve.margins(voltage, current, relative=1e-6)
    assert found.svnm_mv == pytest.approx(100.0, abs=2)
    assert found.wtv_mv == pytest.approx(280.0, abs=2)


def test_isolated_point_found_in_both_signs():
    voltage = np.linspace(0.0, 1.8, 361)
    current = 1e-6 * voltage * (voltage - 0.6) * (voltage - 1.8)
    assert ncurve.isolated_points(current).size == 0
    for spike in (1e-3, -1e-3):
        bent = current.copy()
        bent[100] = spike
        assert list(ncurve.isolated_points(bent)) == [100]
