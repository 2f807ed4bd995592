# ------------------------------------------------------------------------------
# ncurve.py    SRAM cell margins from forced-node N-curves
# ------------------------------------------------------------------------------
"""Static margins of an SRAM cell from its N-curves.

I_in(V) is the current that a source forcing one storage node to V delivers
into that node, swept upward.  Its zero crossings are A (low stable), B
(metastable) and C (high stable), found by linear interpolation, and

    SVNM = V_B - V_A            SINM = peak of I_in between A and B
    WTV  = V_C - V_B            WTI  = -(lowest I_in between B and C)

A sample whose |I_in| is at most STABLE_TOLERANCE times the largest |I_in| of
the sweep counts as zero.  A sweep that starts or ends on such a sample has A
or C at that end, and inside the sweep a crossing is interpolated between the
samples either side of it.  The tolerance sits well above solver residue (gmin
times the node voltage) yet moves A or C by well under a millivolt.
"""

import os
import sys
from dataclasses import dataclass, fields

import numpy as np

SIDES = {"q": "ncurve_q.dat", "qb": "ncurve_qb.dat"}
STABLE_TOLERANCE = 1e-3

# Isolated points
# A sweep point that a solver fallback left off the curve lies orders of
# magnitude away from both neighbours; a smooth curve's middle point departs
# from its neighbours' mean by far less than their span.
ISOLATED_FACTOR = 100


class CurveError(Exception):
    pass


@dataclass
class Margins:
    svnm_mv: float
    sinm_ua: float
    wtv_mv: float
    wti_ua: float


# ------------------------------------------------------------------------------
# Reading ngspice wrdata output
# ------------------------------------------------------------------------------

def parse_number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not np.isfinite(value):
        raise CurveError(f"{path}: line {line}: '{text}' is not a finite number")
    return value


def read_curve(path):
    """Return (voltage in V, current in A) from a two-column wrdata file with a header."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file]
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CurveError(f"{path}: not a text file") from None

    numbered = [(index + 1, words) for index, words in enumerate(lines) if words]
    if len(numbered) < 2:
        raise CurveError(f"{path}: no data rows")

    line, header = numbered[0]
    if len(header) != 2 or header[0][0] in "+-.0123456789":
        raise CurveError(f"{path}: line {line}: expected a header of two vector names")

    rows = []
    for line, words in numbered[1:]:
        if len(words) != 2:
            raise CurveError(f"{path}: line {line}: expected 2 columns, found {len(words)}")
        rows.append([parse_number(word, path, line) for word in words])
    voltage, current = np.array(rows).T

    if np.any(np.diff(voltage) <= 0):
        raise CurveError(f"{path}: sweep voltage does not rise monotonically")
    return voltage, current


# ------------------------------------------------------------------------------
# Crossings and margins
# ------------------------------------------------------------------------------

def crossings(voltage, current, relative=STABLE_TOLERANCE):
    """Zero crossings as (voltage, sign of the lobe that follows).

    A sweep that runs past both stable points needs no stable ends and takes a
    far smaller relative tolerance: in sleep at ff one lobe can be a thousand
    times the other.
    """
    tolerance = relative * np.max(np.abs(current))
    significant = np.flatnonzero(np.abs(current) > tolerance)
    found = []

    # Stable start
    if significant[0] > 0:
        found.append((voltage[0], np.sign(current[significant[0]])))

    for left, right in zip(significant[:-1], significant[1:]):
        if np.sign(current[left]) != np.sign(current[right]):
            fraction = current[left] / (current[left] - current[right])
            position = voltage[left] + fraction * (voltage[right] - voltage[left])
            found.append((position, np.sign(current[right])))

    # Stable end
    if significant[-1] < len(current) - 1:
        found.append((voltage[-1], -np.sign(current[significant[-1]])))
    return found


def isolated_points(current, factor=ISOLATED_FACTOR):
    """Indices of inner samples far off the line through both neighbours."""
    current = np.asarray(current, dtype=float)
    left, middle, right = current[:-2], current[1:-1], current[2:]
    span = np.abs(right - left) + np.abs(left) + np.abs(right)
    departure = np.abs(middle - 0.5 * (left + right))
    return np.flatnonzero(departure > factor * span) + 1


def margins(voltage, current, relative=STABLE_TOLERANCE):
    if not np.any(current):
        raise CurveError("current is zero over the whole sweep")

    found = crossings(voltage, current, relative)
    if found and found[0][1] < 0:
        raise CurveError("first lobe is negative: I_in must be the current delivered into the node")
    if len(found) != 3:
        raise CurveError(f"found {len(found)} zero crossings, expected 3 "
                         f"(sweep {voltage[0]:g} V to {voltage[-1]:g} V truncated or cell not bistable)")

    (stable_low, _), (metastable, _), (stable_high, _) = found
    lower = (voltage >= stable_low) & (voltage <= metastable)
    upper = (voltage >= metastable) & (voltage <= stable_high)
    return Margins(
        svnm_mv=1e3 * (metastable - stable_low),
        sinm_ua=1e6 * np.max(current[lower]),
        wtv_mv=1e3 * (stable_high - metastable),
        wti_ua=-1e6 * np.min(current[upper]),
    )


def cell_margins(directory):
    """Margins of each side, keyed by side name, from one run folder."""
    result = {}
    for side, name in SIDES.items():
        path = os.path.join(directory, name)
        voltage, current = read_curve(path)
        try:
            result[side] = margins(voltage, current)
        except CurveError as error:
            raise CurveError(f"{path}: {error}") from None
    return result


def worst(sides):
    return Margins(*(min(getattr(side, field.name) for side in sides.values())
                     for field in fields(Margins)))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def format_value(name, value):
    if name.endswith("_mv"):
        return f"{value:.1f}"
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def report(sides):
    """Worst of both sides first, then each side (svnm_q_mv, svnm_qb_mv, ...)."""
    labelled = [("", worst(sides))] + [(f"_{side}", values) for side, values in sides.items()]
    lines = []
    for suffix, values in labelled:
        for field in fields(Margins):
            quantity, unit = field.name.split("_")
            name = f"{quantity}{suffix}_{unit}"
            lines.append(f"{name} = {format_value(name, getattr(values, field.name))}")
    return "\n".join(lines)


def main(arguments):
    directory = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if len(arguments) > 1 or not directory:
        print("usage: python3 -m madkeep.ncurve DIR (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        sides = cell_margins(directory)
    except CurveError as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1
    print(report(sides))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
