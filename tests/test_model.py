# ------------------------------------------------------------------------------
# test_model.py    retention model arithmetic on known cases
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from madkeep import model, trim  # noqa: E402
from madkeep.model import ModelError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
THERMAL = model.thermal_voltage(27.0)

# logiref, vt0, n0, sigma, k1, k2, nb, theta, logj
KNOWN = np.array([-30.0, 0.45, 1.35, 0.04, 0.25, -0.05, 0.06, 0.0, -42.0])
SPAN = (0.0, 1.0)


def device(parameters=KNOWN, polarity=1, span=SPAN):
    return model.Device("nfet_01v8_lvt", 1.0, 0.15, polarity, THERMAL, np.array(parameters),
                        span)


# ------------------------------------------------------------------------------
# Device form and fit
# ------------------------------------------------------------------------------

def test_subthreshold_slope_and_width_of_one_decade():
    # Well below threshold and with Vds >> Ut, one decade of current takes
    # n Ut ln 10 of gate voltage.
    ideal = device([-30.0, 0.9, 1.5, 0.0, 0.0, 0.0, 0.0, 0.0, -90.0])
    low, high = (ideal.channel(gate, 0.5, 0.0, 0.0) for gate in (0.1, 0.1 + 1.5 * THERMAL
                                                                  * math.log(10)))
    assert high / low == pytest.approx(10.0, rel=1e-3)
    assert low == pytest.approx(math.exp(-30.0 + 0.1 / (1.5 * THERMAL)), rel=1e-3)


def test_polarity_sets_the_direction_of_the_current():
    n = device(polarity=1)
    p = device(polarity=-1)
    assert n.channel(0.4, 0.3, 0.0, 0.0) > 0
    assert p.channel(1.22, 1.32, 1.62, 1.62) < 0
    assert p.channel(1.22, 1.32, 1.62, 1.62) == pytest.approx(-n.channel(0.4, 0.3, 0.0, 0.0))


def test_channel_is_odd_in_drain_and_source():
    n = device()
    forward = n.channel(0.5, 0.4, 0.1, 0.0)
    assert n.channel(0.5, 0.1, 0.4, 0.0) == pytest.approx(-forward)


def test_fit_recovers_a_known_device():
    gate, drain, source = np.meshgrid(np.linspace(-0.05, 0.7, 31), np.linspace(0.02, 0.6, 9),
                                      np.linspace(0.0, 1.0, 6), indexing="ij")
    gate, drain, source = gate.ravel() + source.ravel(), drain.ravel() + source.ravel(), \
        source.ravel()
    known = device()
    current = known.n_current(gate, drain, source)
    parameters, span, rms = model.fit_device(gate, drain, source, current,
                                             np.ones(gate.size), THERMAL)
    fitted = model.Device("x", 1.0, 0.15, 1, THERMAL, parameters, span)
    check = (np.array([0.2, 0.35, 0.6]), np.array([0.3, 0.5, 0.8]), np.array([0.0, 0.2, 0.3]))
    assert rms < 0.01
    assert fitted.n_current(*check) == pytest.approx(known.n_current(*check), rel=0.02)
    assert parameters[2] == pytest.approx(KNOWN[2], rel=0.02)
    assert parameters[4] == pytest.approx(KNOWN[4], abs=0.02)


def test_fit_fails_on_too_few_points():
    with pytest.raises(ModelError):
        model.fit_device(np.ones(5), np.ones(5), np.zeros(5), np.ones(5), np.ones(5), THERMAL)


# ------------------------------------------------------------------------------
# Solvers
# ------------------------------------------------------------------------------

def test_bisect_finds_each_root():
    roots = model.bisect(lambda x: x ** 3 - np.array([2.0, 27.0]), np.zeros(2), np.full(2, 5.0))
    assert roots == pytest.approx([2 ** (1 / 3), 3.0], rel=1e-9)


def test_stack_of_two_subthreshold_diodes():
    # With no body or DIBL terms each diode drops n Ut ln(I / Iref) well above Ut.
    ideal = device([-30.0, 1.2, 1.4, 0.0, 0.0, 0.0, 0.0, 0.0, -90.0])
    current = np.array([1e-10, 1e-8])
    node = np.zeros(2)
    for _ in range(2):
        node = model.upper_node(ideal, current, node, body=0.0)
    expected = 2 * 1.4 * THERMAL * (np.log(current) + 30.0)
    assert node == pytest.approx(expected, abs=1e-4)


def test_threshold_offsets_are_recovered():
    known = device()
    gate, drain, source = np.array([0.2, 0.3, 0.4]), np.full(3, 0.5), np.zeros(3)
    shifts = np.array([-0.02, 0.0, 0.013])
    copies = np.array([known.n_current(gate, drain, source, shift) for shift in shifts])
    found = model.threshold_offsets(known, gate, drain, source, copies)
    assert found == pytest.approx(shifts, abs=1e-6)


class Rise(model.Footer):
    """A footer whose net current falls linearly to zero at 1.2 V on 3 pF."""

    def __init__(self):
        self.final, self.conductance, self.farads = 1.2, 1e-9, 3e-12

    def balance(self, code, array=True):
        return self.final

    def currents(self, code, array=True):
        grid = np.linspace(0.0, 1.6, 161)
        return grid, self.conductance * (self.final - grid)

    def capacitance_at(self, vvss, code):
        return np.full(np.shape(vvss), self.farads)


def test_rise_of_a_linear_footer():
    # t(V) = (C / g) ln(Vf / (Vf - V))
    footer = Rise()
    final, volts, time = footer.rise(0)
    tau = footer.farads / footer.conductance
    settle = np.interp(final - 0.01, volts, time)
    assert settle == pytest.approx(tau * math.log(1.2 / 0.01), rel=2e-3)
    reached = np.interp(5 * tau, time, volts)
    assert reached == pytest.approx(1.2 * (1 - math.exp(-5)), abs=1e-4)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

class Sides(model.Cell):
    def __init__(self, margins):
        self.margins = margins

    def side_svnm(self, side, vret):
        return self.margins[side]

    def svnm_sigma(self, side, vret):
        return self.margins[side], {"q": 0.011, "qb": 0.017}[side]


@pytest.mark.parametrize("q, qb", [(0.05, 0.08), (0.08, 0.05)])
def test_worse_side_is_taken_in_both_orders(q, qb):
    cell = Sides({"q": q, "qb": qb})
    fitted = model.Model("tt", 1.62, {27.0: model.Condition(27.0, {}, {}, cell, None)})
    assert fitted.svnm(0.3) == 0.05
    assert fitted.sigma_svnm(0.3) == (0.011 if q < qb else 0.017)


class Stub(model.Model):
    def __init__(self, lost, settle):
        super().__init__("ss", trim.TRIM_VDD, {float(trim.TRIM_TEMP): None})
        self.lost, self.settle = lost, settle

    def expected_lost(self, code, temp=None):
        return self.lost[code]

    def vret_after(self, code, wait=model.SLEEP_WAIT, temp=None):
        return 0.1 + 0.08 * code

    def settle_time(self, code, temp=None):
        return self.settle[code]

    def at(self, temp):
        return model.Condition(float(trim.TRIM_TEMP), {}, {}, None, None)


def test_search_fails_a_code_at_one_expected_bit_of_either_pattern():
    lost = {code: (0.0, 0.0) for code in trim.CODES}
    lost[2] = (0.2, 1.0)
    lost[1] = (256.0, 256.0)
    lost[0] = (256.0, 256.0)
    result = Stub(lost, [1e-3] * 8).search()
    assert (result.lowest, result.code, result.clipped) == (3, 5, False)
    assert not result.zero_keeps and not result.seven_loses

    lost[2] = (0.99, 0.2)
    assert Stub(lost, [1e-3] * 8).search().lowest == 2


def test_search_clips_and_flags():
    lost = {code: (0.0, 0.0) for code in trim.CODES}
    assert Stub(lost, [1e-3] * 8).search().zero_keeps
    lost = {code: (1.0 if code < 7 else 0.0, 0.0) for code in trim.CODES}
    result = Stub(lost, [1e-3] * 8).search()
    assert (result.lowest, result.code, result.clipped) == (7, 7, True)
    lost[7] = (0.0, 3.0)
    result = Stub(lost, [1e-3] * 8).search()
    assert result.seven_loses and (result.lowest, result.code) == (8, 7)


def test_table_takes_the_slowest_code_and_whole_bits(tmp_path):
    lost = {code: (256.0, 255.6) if code == 0 else (1.999, 0.4) for code in trim.CODES}
    settle = [2e-3, 7.5e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 3e-3]
    Stub(lost, settle).write_table(tmp_path / "table")
    lines = (tmp_path / "table").read_text().splitlines()
    assert lines[0].startswith("# madkeep/model.py, corner ss")
    body = [line.split() for line in lines if not line.startswith("#")]
    assert body[0] == ["settle_ns", "7500000"]
    assert body[1] == ["0", "256", "255"]
    assert body[2:] == [[str(code), "1", "0"] for code in range(1, 8)]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_cell_and_footer_are_read_from_their_netlists():
    cell = model.cell_structure(model.read_subcircuit(ROOT / "spice" / "bitcell.spice", "bitcell"))
    assert cell["pulldown_b"].size == ("nfet_01v8_lvt", 0.42, 0.15)
    assert cell["access_p"].size == ("pfet_01v8_hvt", 0.42, 0.35)

    footer = model.footer_structure(model.read_subcircuit(ROOT / "spice" / "footer.spice",
                                                          "footer"))
    assert [len(leg.diodes) for leg in footer.bleed] == [4, 4, 4, 4]
    assert [len(leg.diodes) for leg in footer.clamp] == [6, 6, 6, 6]
    assert [leg.diodes[0].size[1] for leg in footer.bleed] == [96, 192, 384, 768]

    # Code 4: bleed legs on while their bit is low, clamp legs on while it is high
    bleed = [model.gate_level(footer, leg.enable.gate, 4, 1.62) for leg in footer.bleed[1:]]
    clamp = [model.gate_level(footer, leg.enable.gate, 4, 1.62) for leg in footer.clamp[1:]]
    assert bleed == [0.0, 0.0, 1.62]
    assert clamp == [1.62, 1.62, 0.0]


def test_array_cells_and_wiring():
    cells, wiring = model.array_wiring()
    assert cells == 256
    assert wiring == pytest.approx(20e-15)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sweep_garbled.dat", "sweep_short_row.dat", "sweep_nan.dat",
                                  "sweep_no_header.dat", "no_such_file.dat"])
def test_bad_sweep_file_fails(name):
    with pytest.raises(ModelError):
        model.read_wrdata(CASES / name)


def test_missing_sweep_step_fails(tmp_path):
    cell = model.cell_structure(model.read_subcircuit(ROOT / "spice" / "bitcell.spice", "bitcell"))
    footer = model.footer_structure(model.read_subcircuit(ROOT / "spice" / "footer.spice",
                                                          "footer"))
    found = model.roles(cell, footer)
    with pytest.raises(ModelError):
        model.sweep_points(tmp_path, found, 1.62, model.stack_heights(footer))


def test_garbled_capacitance_fails():
    levels = np.array([0.0])
    with pytest.raises(ModelError):
        model.read_capacitance((CASES / "capacitance_garbled.log").read_text(), levels)
