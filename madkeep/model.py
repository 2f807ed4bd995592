# ------------------------------------------------------------------------------
# model.py     retention model of the sleeping cell and footer
# ------------------------------------------------------------------------------
"""Retention model of the sleeping array and footer, fitted to the kit's devices.

Every device kind and size of the cell and the footer is swept in DC through
the corner's header and netlist, over the biases that sleep gives it, and its
drain current is fitted in log current with a compact EKV form (voltages in
the n-channel sense, referred to the source that is the lower terminal):

    I    = I0 [F(x) - F(x - Vds/Ut)] / (1 + theta sqrt(F(x)))  +  Ij (1 - exp(-Vdb/Ut))
    F(x) = ln^2(1 + exp(x/2)),      x = (Vgs - VT) / (n Ut)
    VT   = VT0 + k1 u + k2 u^2 - sigma Vds,     n = n0 + nb u,     u = Vsb - Vc

with Vc the middle of the source-to-body span that the sweep covers. The
cell's sleep N-curves follow from these currents by Kirchhoff's law at the
storage nodes, and madkeep.ncurve extracts SVNM from them as from a transistor
curve. A Pelgrom coefficient per device kind comes from mismatch copies in one
deck (the chip's switch and seed), and the model's own sensitivities carry it
to SVNM and to the retention edge, the VRET at which a side's SVNM reaches
zero. A bit is lost when VRET falls below its own cell's edge, so

    P(lost) = Q((VRET - edge) / sigma_edge),  one edge for each stored value.

VVSS is the root of the footer's current balance, bleed plus array leakage
against clamp plus switch leakage. Its rise from ground after sleep entry
follows C(V) dV/dt = I_net(V), with C(V) the quasi-static capacitance of the
footer and the array from low-frequency AC analyses, so

    t(V) = integral from 0 to V of C(v) / I_net(v) dv.

Use, with volts, seconds and amperes throughout:

    model = fit(header, netlist, directory, temp=27, vdd=1.62, corner="tt")
    model.vret(code)              VRET of the footer's balance, array included
    model.settle_time(code)       sleep entry to within 10 mV of the final VVSS
    model.vret_after(code)        VRET when the trim's 20 ms sleep wait ends
    model.svnm(vret)              SVNM of the nominal cell, worse side
    model.sigma_svnm(vret)        spread of that side's SVNM from mismatch
    model.fail_probability(vret)  probability that a stored bit is lost
    model.worst_svnm(vret)        median SVNM of the worst of a pattern's 256 bits
    model.expected_lost(code)     bits lost of (checkerboard, inverse) after the wait
    model.search()                trimctl's search on the model at 27 C, 1.62 V
    model.write_table(path)       table of the controller's behavioural macro

temp may be a list, in which case the methods take temp= to choose one.
fit() raises ModelError on a failed simulation, a garbled output or a fit
that does not converge.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.stats import norm

from madkeep import bench, ncurve, trim

ROOT = Path(__file__).resolve().parents[1]
ARRAY = ROOT / "spice" / "array.spice"

BOLTZMANN = 8.617333262e-5
KELVIN    = 273.15

# ------------------------------------------------------------------------------
# Sleep conditions
# ------------------------------------------------------------------------------

VRET_LOW      = 0.02
VRET_HIGH     = 0.8
SETTLE_BAND   = 0.01
SLEEP_WAIT    = 20e-3
CAP_FREQUENCY = 1.0
CAP_STEP      = 0.1
PATTERN_BITS  = 256

# Model N-curve, swept as the retention testbench sweeps its cell but from
# further below VVSS: far under its edge a cell's low node rests tens of
# millivolts under VVSS (ss, 0 C, VRET 0.1 V)
CURVE_STEP     = 0.5e-3
CURVE_BELOW    = 0.05
CURVE_ABOVE    = 0.01
CURVE_RELATIVE = 1e-6

# Currents under a few attoamperes count as zero on a curve. The retention
# deck forces its node through 1 kOhm, whose current at 1.5 V is resolved to
# about 2e-19 A, and far under the edge the cell's whole curve lies within
# tens of attoamperes.
CURVE_FLOOR = 3e-18

# Retention edge, searched downwards in these steps
EDGE_SCAN = 0.04

# Mismatch copies, and the threshold step of the sensitivities
COPIES        = 48
MISMATCH_STEP = 0.001

# Footer tables
CURRENT_GRID = np.logspace(-19, -3, 257)
VVSS_STEP    = 0.01
BISECTIONS   = 44


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def si_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-z]*",
                         text.lower())
    if not match:
        raise ModelError(f"'{text}' is not a value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    values: tuple

    @property
    def kind(self):
        return self.model.lower().removeprefix("sky130_fd_pr__")

    @property
    def polarity(self):
        return 1 if self.kind.startswith("nfet") else -1

    @property
    def size(self):
        parameters = dict(self.values)
        return (self.kind, parameters["w"], parameters["l"])

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    def card(self, name, nodes):
        values = " ".join(f"{key}={value:g}" for key, value in self.values)
        return f"X{name} {' '.join(nodes)} {self.model} {values}"


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list
    capacitors: list
    cells: list


def read_subcircuit(path, name):
    """Kit transistors, capacitors and subcircuit instances of one .subckt."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = Subcircuit(name, tuple(word.lower() for word in words[2:]), [], [], [])
            continue
        if inside is None:
            continue
        if words[0].lower() == ".ends":
            return inside
        head = words[0][0].lower()
        if head == "c" and len(words) >= 4:
            inside.capacitors.append((words[1].lower(), words[2].lower(), si_value(words[3])))
        elif head == "x":
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = plain[-1].lower()
            if model.startswith("sky130_fd_pr__") and len(plain) == 5:
                numbers = tuple((key, si_value(value)) for key, value in values.items())
                inside.devices.append(Instance(words[0], tuple(n.lower() for n in plain[:4]),
                                               model, numbers))
            else:
                inside.cells.append((words[0], model))
    raise ModelError(f"{path}: no subcircuit '{name}'")


# ------------------------------------------------------------------------------
# Structure of the cell and the footer
# ------------------------------------------------------------------------------

# Cell devices: polarity, gate, the two channel nets. The read stack (M9, M10)
# touches neither storage node in DC and is left out.
CELL = {
    "pullup_b":   (-1, "q",    {"qb", "vdd"}),
    "pulldown_b": (1,  "q",    {"qb", "vvss"}),
    "pullup_x":   (-1, "qb",   {"qx", "vdd"}),
    "pulldown_x": (1,  "qb",   {"qx", "vvss"}),
    "loop_n":     (1,  "wasb", {"qx", "q"}),
    "loop_p":     (-1, "was",  {"qx", "q"}),
    "access_n":   (1,  "wl",   {"bl", "q"}),
    "access_p":   (-1, "wlb",  {"bl", "q"}),
}

# Sweeps of each cell device. An access device is swept off, as it sleeps,
# with its drain at a storage node. The pass devices also get a sweep with
# drain and source together, which carries their junctions alone: at 70 C
# each diffusion on Q leaks tens of femtoamperes, a good part of what the
# weak pull-up holds against near the edge, and an always-on loop gate's own
# sweep cannot tell that leakage from its channel.
CELL_USE = {"pullup_b": ("pullup",), "pullup_x": ("pullup",), "pulldown_b": ("pulldown",),
            "pulldown_x": ("pulldown",), "loop_n": ("loop_n", "junction_n"),
            "loop_p": ("loop_p", "junction_p"), "access_n": ("access_n", "junction_n"),
            "access_p": ("access_p",)}


def cell_structure(subcircuit):
    found = {}
    for name, (polarity, gate, channel) in CELL.items():
        matches = [device for device in subcircuit.devices
                   if device.polarity == polarity and device.gate == gate
                   and {device.drain, device.source} == channel]
        if len(matches) != 1:
            raise ModelError(f"bitcell: {len(matches)} devices for {name} "
                             f"(gate {gate}, channel {' '.join(sorted(channel))})")
        found[name] = matches[0]
    return found


@dataclass
class Leg:
    top: str
    diodes: list
    enable: Instance = None


@dataclass
class FooterStructure:
    sleep: Instance
    switch: Instance
    bleed: list
    clamp: list
    inverters: dict


def diode_chain(devices, top, bottom):
    """Diode-connected NMOS from top to bottom, in order."""
    chain, node = [], top
    while node != bottom:
        steps = [d for d in devices if d.polarity > 0 and d.drain == node and d.gate == node]
        if len(steps) != 1:
            raise ModelError(f"footer: no single diode below {node}")
        chain.append(steps[0])
        node = steps[0].source
        if len(chain) > 20:
            raise ModelError(f"footer: diode chain from {top} does not reach {bottom}")
    return chain


def footer_structure(subcircuit):
    devices = subcircuit.devices

    def single(what, test):
        matches = [device for device in devices if test(device)]
        if len(matches) != 1:
            raise ModelError(f"footer: {len(matches)} devices for the {what}")
        return matches[0]

    sleep = single("sleep enable", lambda d: d.polarity < 0 and d.gate == "act"
                   and d.source == "vdd")
    switch = single("switch", lambda d: d.polarity > 0 and d.gate == "act"
                    and {d.drain, d.source} == {"vvss", "vss"})
    top = sleep.drain

    # Bleed legs hang from the sleep enable, directly or through a leg enable
    bleed = [Leg(top, diode_chain(devices, top, "vvss"))]
    for device in devices:
        if device.polarity < 0 and device.source == top and device is not sleep:
            bleed.append(Leg(device.drain, diode_chain(devices, device.drain, "vvss"), device))

    # Clamp legs hang from VVSS, directly or through a leg enable
    clamp = [Leg("vvss", diode_chain(devices, "vvss", "vss"))]
    for device in devices:
        if device.polarity < 0 and device.source == "vvss":
            clamp.append(Leg(device.drain, diode_chain(devices, device.drain, "vss"), device))

    # Trim inverters: output net to the pin that drives it
    inverters = {}
    for device in devices:
        if device.polarity > 0 and device.source == "vss" and device.gate.startswith("trim"):
            inverters[device.drain] = device.gate
    return FooterStructure(sleep, switch, bleed, clamp, inverters)


def gate_level(structure, net, code, vdd):
    """Voltage of a footer gate net in sleep at a trim code."""
    if net == "act":
        return 0.0
    pin = structure.inverters.get(net, net)
    match = re.fullmatch(r"trim(\d)", pin)
    if not match:
        raise ModelError(f"footer: gate net {net} is neither a trim pin nor its inverse")
    bit = code >> int(match.group(1)) & 1
    if pin != net:
        bit = 1 - bit
    return vdd * bit


# ------------------------------------------------------------------------------
# Device model
# ------------------------------------------------------------------------------

# Parameters, ln I0 carried as logiref (below), logj the ln of the junction's
# reverse current
PARAMETERS = ("logiref", "vt0", "n0", "sigma", "k1", "k2", "nb", "theta", "logj")
BODY_TERMS = ("k1", "k2", "nb")
LOWER      = np.array([-150.0, -0.5, 1.0, -0.3,  -2.0, -2.0, -2.0,   0.0, -90.0])
UPPER      = np.array([   0.0, 2.0, 3.0,  0.5,   2.0,  2.0,  2.0, 100.0, -15.0])
SCALES     = np.array([   1.0, 0.1, 0.1,  0.01,  0.1,  0.1,  0.1,   0.1,   1.0])

# Fit
START_VT        = (0.3, 0.6, 0.9)
LOG_FLOOR       = 1e-21
SPAN_MARGIN     = 0.05
FIT_EVALUATIONS = 300
FIT_LIMIT       = 0.7
FIT_POINTS      = 1500
OUTER_WEIGHT    = 0.2


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN)


def spread(x):
    return np.logaddexp(0.0, 0.5 * x) ** 2


def n_channel(p, span, thermal, gate, drain, source, shift=0.0):
    """Channel current of the n-sense device, body-referred terminal voltages.

    I0 is carried as the subthreshold current extrapolated to Vgs = 0, which
    subthreshold data fix on their own. The body terms hold their values past
    the ends of the swept source span, where a polynomial would run away.
    """
    logiref, vt0, n0, sigma, k1, k2, nb, theta, _ = p
    swap = drain < source
    high = np.where(swap, source, drain)
    low = np.where(swap, drain, source)
    vgs, vds = gate - low, high - low
    body = np.clip(low, span[0] - SPAN_MARGIN, span[1] + SPAN_MARGIN) - 0.5 * (span[0] + span[1])
    vt = vt0 + shift + k1 * body + k2 * body * body - sigma * vds
    slope = np.maximum(n0 + nb * body, 0.5) * thermal
    x = (vgs - vt) / slope
    forward = spread(x)
    scale = np.exp(logiref + vt0 / (n0 * thermal))
    current = scale * (forward - spread(x - vds / thermal)) / (1.0 + theta * np.sqrt(forward))
    return np.where(swap, -current, current)


def n_junction(p, thermal, terminal):
    """Reverse current of a diffusion held terminal volts above the body."""
    return np.exp(p[-1]) * (1.0 - np.exp(-np.maximum(terminal, -0.3) / thermal))


@dataclass
class Device:
    """One fitted device kind and size at one temperature."""
    kind: str
    width: float
    length: float
    polarity: int
    thermal: float
    parameters: np.ndarray
    span: tuple
    rms: float = 0.0

    def n_current(self, gate, drain, source, shift=0.0):
        return (n_channel(self.parameters, self.span, self.thermal, gate, drain, source, shift)
                + n_junction(self.parameters, self.thermal, drain))

    def channel(self, gate, drain, source, body, shift=0.0):
        """Channel current from drain to source in A."""
        p = self.polarity
        return p * n_channel(self.parameters, self.span, self.thermal, p * (gate - body),
                             p * (drain - body), p * (source - body), shift)

    def junction(self, terminal, body):
        """Current into a diffusion from its node, towards the body."""
        p = self.polarity
        return p * n_junction(self.parameters, self.thermal, p * (terminal - body))


def signed_log(current):
    return np.arcsinh(np.asarray(current) / LOG_FLOOR)


def fit_device(gate, drain, source, current, weight, thermal):
    """Fit of the n-sense form to one device's sweep: parameters, source span, rms error in ln I.

    The body terms are left out of a sweep whose source spans under 0.1 V.
    Points with the drain below the source carry no weight: their channel is
    that of their mirror images, and against the drain junction their current
    changes sign, where a log error means nothing. Nor do points within 3 mV
    above Vds = 0; at Vds = 0 itself the junction alone flows.
    The evaluations are limited by count; a fit fails on its rms error over the
    fully weighted points, FIT_LIMIT in ln I (a factor of two).
    """
    gate, drain, source, current, weight = (np.asarray(a, dtype=float) for a in
                                            (gate, drain, source, current, weight))
    if gate.size < 20:
        raise ModelError(f"only {gate.size} sweep points to fit")
    if gate.size > FIT_POINTS:
        keep = np.linspace(0, gate.size - 1, FIT_POINTS).round().astype(int)
        gate, drain, source, current, weight = (a[keep] for a in
                                                (gate, drain, source, current, weight))
    weight = np.where((drain < source) | ((drain > source) & (drain - source < 0.003)), 0.0,
                      weight)
    target = signed_log(current)
    low = np.minimum(drain, source)
    span = (float(low.min()), float(low.max()))
    free = [name for name in PARAMETERS if not (name in BODY_TERMS and np.ptp(low) < 0.1)]
    index = [PARAMETERS.index(name) for name in free]

    # Starts at three thresholds, the best kept; the subthreshold slope and
    # current from a straight line through the subthreshold points, and the
    # junction from the points that carry it alone
    start = np.array([0.0, 0.0, 1.3, 0.02, 0.2, 0.0, 0.0, 0.0, -40.0])
    weak = (np.abs(current) > 1e-14) & (np.abs(current) < 1e-8) & (np.abs(drain - source) > 0.05)
    if weak.sum() > 5 and np.ptp(gate[weak] - low[weak]) > 0.05:
        slope, intercept = np.polyfit(gate[weak] - low[weak], np.log(np.abs(current[weak])), 1)
        start[2] = np.clip(1 / (slope * thermal), 1.05, 2.5) if slope > 0 else 1.3
        start[0] = intercept
    else:
        peak = np.argmax(np.abs(current))
        start[0] = np.log(abs(current[peak]) + 1e-30) - (gate[peak] - low[peak]) / (1.3 * thermal)
    alone = (drain == source) & (drain > 3 * thermal) & (current > 0)
    if alone.any():
        start[-1] = np.median(np.log(current[alone] / (1 - np.exp(-drain[alone] / thermal))))
    start = np.clip(start, LOWER + 1e-6, UPPER - 1e-6)
    best = None
    for vt in START_VT:
        start[1] = vt
        trial = start.copy()

        def residual(values):
            trial[index] = values
            return weight * (signed_log(n_channel(trial, span, thermal, gate, drain, source)
                                        + n_junction(trial, thermal, drain)) - target)

        result = least_squares(residual, start[index], bounds=(LOWER[index], UPPER[index]),
                               x_scale=SCALES[index], max_nfev=FIT_EVALUATIONS)
        if best is None or result.cost < best.cost:
            best, parameters = result, start.copy()
            parameters[index] = result.x
    rms = float(np.sqrt(np.mean(best.fun[weight == 1.0] ** 2)))
    if best.status < 0 or not rms <= FIT_LIMIT:
        raise ModelError(f"device fit failed, rms error {rms:.3f} in ln I ({best.message})")
    return parameters, span, rms


# ------------------------------------------------------------------------------
# Device sweeps
# ------------------------------------------------------------------------------

# Axes of every sweep: x and y by the nested DC sweep, z by the control loop,
# each from 0 to 1. R is the VRET that the z step stands for.
X_STEP  = 0.025
Y_STEP  = 0.0625
Z_STEPS = 8


def uses(vdd, heights):
    """Bias maps in the n-channel sense, body at 0 V: gate, drain, source."""
    r = f"({VRET_LOW}+{VRET_HIGH - VRET_LOW}*V(z))"
    x, y = "V(x)", "V(y)"
    low = f"({vdd}-{r})"
    bleed, clamp = ((height - 1) / height * vdd for height in (heights["bleed"], heights["clamp"]))
    return {
        # Source and body at VDD, gate and drain between VVSS and VDD
        "pullup": (f"-0.03+({r}+0.04)*{x}", f"-0.02+({r}+0.03)*{y}", "0"),
        "access_p": ("0", f"-0.02+({r}+0.03)*{x}", "0"),
        "access_n": ("0", f"{low}-0.02+({r}+0.03)*{x}", f"{vdd}"),
        "junction_n": ("0", f"{low}-0.02+({r}+0.03)*{x}", f"{low}-0.02+({r}+0.03)*{x}"),
        "junction_p": ("0", f"-0.01+({r}+0.03)*{x}", f"-0.01+({r}+0.03)*{x}"),
        # Source at VVSS, body at VSS
        "pulldown": (f"{low}-0.03+({r}+0.04)*{x}", f"{low}-0.02+({r}+0.03)*{y}", low),
        # Pass devices between two storage nodes, gates at the rails
        "loop_n": (f"{vdd}", f"{low}-0.02+({r}+0.03)*{x}", f"{low}-0.02+({r}+0.03)*{y}"),
        "loop_p": (f"{vdd}", f"-0.01+({r}+0.03)*{x}", f"-0.01+({r}+0.03)*{y}"),
        # Footer diodes over the whole rise from VVSS at ground
        "bleed": (f"{bleed:.6f}*{y}+0.002+{vdd - bleed + 0.05:.6f}*{x}*{x}", None,
                  f"{bleed:.6f}*{y}"),
        "clamp": (f"{clamp:.6f}*{y}+0.002+{vdd - clamp + 0.05:.6f}*{x}*{x}", None,
                  f"{clamp:.6f}*{y}"),
        # Enables, PMOS with the body at VDD: on with the source up to the
        # highest VRET below the body (a clamp enable's source is VVSS), off
        # with the source just below the body (a bleed enable's is the sleep
        # enable's drain)
        "enable_on": (f"{vdd}", f"{VRET_HIGH + 0.1}*{y}+0.0005+0.5*{x}*{x}",
                      f"{VRET_HIGH + 0.1}*{y}"),
        "enable_off": ("0", f"0.1*{y}+({vdd}-0.1*{y})*{x}", f"0.1*{y}"),
        "switch": ("0", f"0.002+{vdd - 0.002}*{x}", "0"),
    }


def core(use, vdd, heights, gate, drain, source):
    """Points of a sweep near the settled sleep bias, which weigh fully in the fit.

    A footer diode's sweep also covers the start of the rise, where the bleed
    carries microamperes for microseconds; there it only has to be about right.
    So does an enable that is off: a disabled leg leaks femtoamperes beside the
    nanoamperes of the enabled ones.
    """
    if use == "enable_off":
        return np.zeros(gate.shape, dtype=bool)
    if use not in heights:
        return np.ones(gate.shape, dtype=bool)
    height, volts = heights[use], gate - source
    stacked = source <= (height - 1) * volts + 0.05
    if use == "bleed":
        return stacked & (volts <= VRET_HIGH / height + 0.03)
    return stacked & (volts >= (vdd - VRET_HIGH) / height - 0.03)


def stack_heights(footer):
    return {"bleed": max(len(leg.diodes) for leg in footer.bleed),
            "clamp": max(len(leg.diodes) for leg in footer.clamp)}


def roles(cell, footer):
    """Device sizes used, each with a sample instance and the uses it has."""
    found = {}

    def add(instance, use):
        role = found.setdefault(instance.size, {"instance": instance, "uses": set()})
        role["uses"].add(use)

    for name, instance in cell.items():
        for use in CELL_USE[name]:
            add(instance, use)
    for leg in footer.bleed:
        for diode in leg.diodes:
            add(diode, "bleed")
        if leg.enable:
            add(leg.enable, "enable_on")
            add(leg.enable, "enable_off")
    for leg in footer.clamp:
        for diode in leg.diodes:
            add(diode, "clamp")
        if leg.enable:
            add(leg.enable, "enable_on")
            add(leg.enable, "enable_off")
    add(footer.sleep, "enable_on")
    add(footer.switch, "switch")
    return found


def role_name(size):
    kind, width, length = size
    return f"{kind}_w{width:g}_l{length:g}".replace(".", "p")


def sweep_deck(found, vdd, heights, temp):
    maps = uses(vdd, heights)
    lines = [f"madkeep model: DC sweeps of every device size at {temp:g} C",
             f".temp {temp:g}",
             "",
             "* Femtoampere leakage must stand well above gmin and abstol",
             ".options gmin=1e-18 abstol=1e-18",
             "",
             "* Sweep axes",
             "Vx x 0 0", "Vy y 0 0", "Vz z 0 0", ""]
    saves = []
    for size, role in found.items():
        base = role_name(size)
        for use in sorted(role["uses"]):
            name = f"{base}_{use}"
            gate, drain, source = maps[use]
            sign = "" if role["instance"].polarity > 0 else "-"
            lines.append(f"Bg_{name} g_{name} 0 V = {sign}({gate})")
            lines.append(f"Bs_{name} s_{name} 0 V = {sign}({source})")
            if drain is None:
                lines.append(f"Vm_{name} g_{name} d_{name} 0")
            else:
                lines.append(f"Bd_{name} dd_{name} 0 V = {sign}({drain})")
                lines.append(f"Vm_{name} dd_{name} d_{name} 0")
            lines.append(role["instance"].card(name, (f"d_{name}", f"g_{name}", f"s_{name}", "0")))
            saves += [f"i(Vm_{name})", f"v(d_{name})", f"v(g_{name})", f"v(s_{name})"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "save " + " ".join(saves)]
    for step in range(Z_STEPS):
        lines += [f"alter Vz dc={step / (Z_STEPS - 1):.6f}",
                  f"dc Vx 0 1 {X_STEP} Vy 0 1 {Y_STEP}",
                  f"wrdata sweep_{step}.dat " + " ".join(saves)]
    lines += ['echo "end of sweeps"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path, names=None):
    """Columns of a wrdata file keyed by lower-case vector name, every value finite."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None
    if len(rows) < 2:
        raise ModelError(f"{path}: no data rows")
    header = [name.lower() for name in rows[0]]
    if any(name[0] in "+-.0123456789" for name in header):
        raise ModelError(f"{path}: line 1: expected vector names")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ModelError(f"{path}: line {number}: {len(row)} columns, expected {len(header)}")
        try:
            data.append([float(word) for word in row])
        except ValueError:
            raise ModelError(f"{path}: line {number}: not a number") from None
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in (names or ()) if name.lower() not in table]
    if missing:
        raise ModelError(f"{path}: no column {missing[0]}")
    return table


def sweep_points(directory, found, vdd, heights):
    """Sweep points of each size, n-sense, duplicates removed: gate, drain, source,
    current and the point's weight in the fit."""
    tables = [read_wrdata(Path(directory) / f"sweep_{step}.dat") for step in range(Z_STEPS)]
    points = {}
    for size, role in found.items():
        sign = role["instance"].polarity
        gathered = []
        for use in sorted(role["uses"]):
            name = f"{role_name(size)}_{use}".lower()
            columns = [f"v(g_{name})", f"v(d_{name})", f"v(s_{name})", f"i(vm_{name})"]
            for table in tables:
                missing = [column for column in columns if column not in table]
                if missing:
                    raise ModelError(f"{directory}: sweep has no column {missing[0]}")
                gate, drain, source, current = (sign * table[column] for column in columns)
                weight = np.where(core(use, vdd, heights, gate, drain, source), 1.0, OUTER_WEIGHT)
                gathered.append(np.column_stack([gate, drain, source, current, weight]))

        # Repeated points once, at their highest weight
        rows = np.vstack(gathered)
        rows = rows[np.argsort(-rows[:, 4], kind="stable")]
        _, first = np.unique(np.round(rows[:, :3], 9), axis=0, return_index=True)
        points[size] = tuple(rows[np.sort(first)].T)
    return points


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def mismatch_bias(use, vdd):
    """Gate, drain and source of the copies in the n-channel sense, body at 0 V, near
    the sleeping latch's own bias."""
    x = "V(x)"
    return {
        "pullup": (f"0.1+0.2*{x}", "0.3", "0"),
        "access_p": (f"0.1+0.2*{x}", "0.3", "0"),
        "pulldown": (f"{vdd - 0.2}+0.2*{x}", f"{vdd}", f"{vdd - 0.3}"),
        "loop_n": (f"{vdd}", f"{vdd - 0.4}-0.1*{x}", f"{vdd - 0.5}-0.1*{x}"),
        "loop_p": (f"{vdd}", f"0.3+0.1*{x}", f"0.2+0.1*{x}"),
    }[use]


def mismatch_deck(found, cell, vdd, temp):
    lines = [f"madkeep model: mismatch copies of the cell devices at {temp:g} C",
             "* Corner chip's mismatch switch and seed, after the header so that they win",
             *trim.chip_lines(mismatch=True),
             f".temp {temp:g}",
             ".options gmin=1e-18 abstol=1e-18",
             "Vx x 0 0"]
    saves = []
    for kind, (size, use) in mismatch_sizes(cell).items():
        instance = found[size]["instance"]
        sign = "" if instance.polarity > 0 else "-"
        gate, drain, source = mismatch_bias(use, vdd)
        tag = role_name(size)
        lines += [f"Bg_{tag} g_{tag} 0 V = {sign}({gate})",
                  f"Bs_{tag} s_{tag} 0 V = {sign}({source})",
                  f"Bd_{tag} dd_{tag} 0 V = {sign}({drain})"]
        for copy in range(COPIES):
            name = f"{tag}_{copy}"
            lines.append(f"Vm_{name} dd_{tag} d_{name} 0")
            lines.append(instance.card(name, (f"d_{name}", f"g_{tag}", f"s_{tag}", "0")))
            saves.append(f"i(Vm_{name})")
        saves += [f"v(g_{tag})", f"v(dd_{tag})", f"v(s_{tag})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10", "save " + " ".join(saves),
              "dc Vx 0 1 0.5", "wrdata mismatch.dat " + " ".join(saves),
              'echo "end of mismatch"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_sizes(cell):
    """Size and sweep of each cell device kind, from its first device in the cell."""
    kinds = {}
    for name, instance in cell.items():
        kinds.setdefault(instance.kind, (instance.size, CELL_USE[name][0]))
    return kinds


def threshold_offsets(device, gate, drain, source, currents):
    """Threshold offset of each copy that explains its currents, median over the biases."""
    offsets = []
    for copy in currents:
        target = np.log(np.abs(copy))

        def excess(shift):
            return np.log(np.abs(device.n_current(gate, drain, source, shift))) - target

        shift = bisect(lambda s: -excess(s), np.full(gate.shape, -0.3), np.full(gate.shape, 0.3))
        offsets.append(np.median(shift))
    return np.array(offsets)


def pelgrom(directory, found, cell, devices):
    """Pelgrom coefficient in V um of each cell device kind, and the offsets behind it."""
    table = read_wrdata(Path(directory) / "mismatch.dat")
    coefficients = {}
    for kind, (size, _) in mismatch_sizes(cell).items():
        tag = role_name(size).lower()
        sign = found[size]["instance"].polarity
        needed = [f"v(g_{tag})", f"v(dd_{tag})", f"v(s_{tag})"]
        needed += [f"i(vm_{tag}_{copy})" for copy in range(COPIES)]
        missing = [name for name in needed if name not in table]
        if missing:
            raise ModelError(f"{directory}: mismatch.dat has no column {missing[0]}")
        gate, drain, source = (sign * table[name] for name in needed[:3])
        currents = np.array([sign * table[name] for name in needed[3:]])
        if np.any(currents <= 0):
            raise ModelError(f"{directory}: a mismatch copy of {kind} carries no current")
        offsets = threshold_offsets(devices[size], gate, drain, source, currents)
        _, width, length = size
        coefficients[kind] = float(np.std(offsets, ddof=1) * math.sqrt(width * length))
    return coefficients


# ------------------------------------------------------------------------------
# Solvers
# ------------------------------------------------------------------------------

def curve_relative(current):
    """Relative zero tolerance of an N-curve for madkeep.ncurve."""
    return max(CURVE_RELATIVE, CURVE_FLOOR / max(float(np.max(np.abs(current))), 1e-30))


def bisect(function, low, high, steps=BISECTIONS):
    """Elementwise root of an increasing function between low and high."""
    low, high = np.broadcast_arrays(np.asarray(low, float), np.asarray(high, float))
    low, high = low.copy(), high.copy()
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

SIDES = ("q", "qb")


@dataclass
class Cell:
    """The sleeping cell: bitline at VDD, WL, WAS and RAS low, WLB and WASB high."""
    devices: dict
    vdd: float
    sigmas: dict = field(default_factory=dict)

    def current(self, name, gate, drain, source, body, shifts):
        return self.devices[name].channel(gate, drain, source, body, shifts.get(name, 0.0))

    def leaving(self, name, node, rail, gate, body, shifts):
        """Current out of a node into a device whose other end is on a rail."""
        return (self.current(name, gate, node, rail, body, shifts)
                + self.devices[name].junction(node, body))

    def inverter(self, gate_net, output, vvss, shifts, pullup, pulldown):
        vdd = self.vdd
        return (self.leaving(pullup, output, vdd, gate_net, vdd, shifts)
                + self.leaving(pulldown, output, vvss, gate_net, 0.0, shifts))

    def loop(self, node, other, shifts):
        """Channel current of the loop gate from node to other."""
        vdd = self.vdd
        return (self.current("loop_n", vdd, node, other, 0.0, shifts)
                + self.current("loop_p", 0.0, node, other, vdd, shifts))

    def diffusions(self, node):
        """Junction current out of a node into the loop gate's diffusions there."""
        return (self.devices["loop_n"].junction(node, 0.0)
                + self.devices["loop_p"].junction(node, self.vdd))

    def access(self, q, shifts):
        vdd = self.vdd
        return (self.leaving("access_n", q, vdd, 0.0, 0.0, shifts)
                + self.leaving("access_p", q, vdd, vdd, vdd, shifts))

    def solve(self, side, voltage, vret, shifts=None):
        """Current that a source forcing one storage node delivers into it, and the
        other storage node."""
        shifts = shifts or {}
        vdd, vvss = self.vdd, self.vdd - vret
        voltage = np.asarray(voltage, dtype=float)
        low, high = np.full(voltage.shape, vvss - 0.2), np.full(voltage.shape, vdd + 0.2)
        if side == "q":
            qb = bisect(lambda v: self.inverter(voltage, v, vvss, shifts, "pullup_b",
                                                "pulldown_b"), low, high)
            def at_qx(qx):
                return (self.inverter(qb, qx, vvss, shifts, "pullup_x", "pulldown_x")
                        + self.diffusions(qx))

            qx = bisect(lambda v: at_qx(v) + self.loop(v, voltage, shifts), low, high)

            # The loop gate's current is taken from what it feeds at QX:
            # through the loop gate's own conductance the last bit of QX would
            # show as attoamperes of noise on the curve.
            current = at_qx(qx) + self.diffusions(voltage) + self.access(voltage, shifts)
            return current, qb

        # Forced QB: T1 joins QX and Q, which only the access gate and the
        # diffusions load, so Q is QX corrected by one Newton step on the loop
        # gate.
        def at_q(q, qx):
            return self.loop(q, qx, shifts) + self.diffusions(q) + self.access(q, shifts)

        def q_of(qx):
            step = 1e-4
            residual = at_q(qx, qx)
            slope = (at_q(qx + step, qx) - residual) / step
            return qx - residual / np.where(slope > 0, slope, np.inf)

        def at_qx(qx):
            return (self.inverter(voltage, qx, vvss, shifts, "pullup_x", "pulldown_x")
                    + self.diffusions(qx) + self.loop(qx, q_of(qx), shifts))

        q = q_of(bisect(at_qx, low, high))
        return self.inverter(q, voltage, vvss, shifts, "pullup_b", "pulldown_b"), q

    def forced(self, side, voltage, vret, shifts=None):
        return self.solve(side, voltage, vret, shifts)[0]

    def curve(self, side, vret, shifts=None):
        vvss = self.vdd - vret
        count = int(round((vret + CURVE_BELOW + CURVE_ABOVE) / CURVE_STEP)) + 1
        voltage = vvss - CURVE_BELOW + CURVE_STEP * np.arange(count)
        return voltage, self.forced(side, voltage, vret, shifts)

    def crossings(self, side, vret, shifts=None):
        voltage, current = self.curve(side, vret, shifts)
        return voltage, current, ncurve.crossings(voltage, current, curve_relative(current))

    def side_svnm(self, side, vret):
        """SVNM in V of one side by madkeep.ncurve, zero for a side with one state."""
        voltage, current, found = self.crossings(side, vret)
        if len(found) == 1:
            return 0.0
        if len(found) != 3:
            raise ModelError(f"model N-curve of side {side} at VRET {vret:.3f} V has "
                             f"{len(found)} zero crossings")
        return 1e-3 * ncurve.margins(voltage, current, curve_relative(current)).svnm_mv

    def svnm(self, vret):
        return min(self.side_svnm(side, vret) for side in SIDES)

    # Mismatch
    # Each device's threshold is moved by MISMATCH_STEP either way, and a
    # crossing moves by dV/dp = -(dI/dp) / (dI/dV) at the crossing itself.

    def svnm_sigma(self, side, vret):
        """Nominal SVNM of a side and its sigma from the devices' threshold spread."""
        voltage, current, found = self.crossings(side, vret)
        if len(found) != 3:
            return 0.0, 0.0
        stable, metastable = found[0][0], found[1][0]
        shifts = self.crossing_shifts(side, vret, np.array([metastable, stable]))
        total = sum(((shifts[name][0] - shifts[name][1]) * self.sigmas.get(name, 0.0)) ** 2
                    for name in self.devices)
        return metastable - stable, math.sqrt(total)

    def crossing_shifts(self, side, vret, points):
        """Shift of each crossing per volt of each device's threshold, in one solve."""
        step = 2e-4
        names = list(self.devices)
        count = points.size
        voltage = np.concatenate([points - step, points + step, np.tile(points, 2 * len(names))])
        shifts = {}
        for index, name in enumerate(names):
            shift = np.zeros(voltage.size)
            start = 2 * count + 2 * index * count
            shift[start:start + count] = MISMATCH_STEP
            shift[start + count:start + 2 * count] = -MISMATCH_STEP
            shifts[name] = shift
        current = self.forced(side, voltage, vret, shifts)
        slope = (current[count:2 * count] - current[:count]) / (2 * step)
        result = {}
        for index, name in enumerate(names):
            start = 2 * count + 2 * index * count
            moved = current[start:start + count] - current[start + count:start + 2 * count]
            result[name] = np.where(slope != 0, -moved / (2 * MISMATCH_STEP) / slope, 0.0)
        return result

    # Retention edge
    # The trim search finds a stored value from nodesets of that value, so it
    # reads the state with the side's node low while that state exists and
    # the cell's only state once it is gone. A bit is kept when the other node
    # stands at least KEEP_FRACTION of VRET above the forced one there.

    def state(self, side, vret, shifts=None):
        """Lowest stable point of a side's curve and its keep margin in V.

        The model's curve has no solver noise, so its crossings are taken
        without the floor that a transistor curve needs.
        """
        voltage, current = self.curve(side, vret, shifts)
        found = ncurve.crossings(voltage, current, CURVE_RELATIVE)
        rising = [point for point, sign in found if sign > 0]

        # Far under the edge at 70 C the junctions can hold the node past
        # either end of the sweep; the end it lies beyond stands in for it.
        if rising:
            point = rising[0]
        else:
            point = voltage[0] if current[0] > 0 else voltage[-1]
        other = self.solve(side, np.array([point]), vret, shifts)[1][0]
        return point, other - point - trim.KEEP_FRACTION * vret

    def edge(self, side):
        """VRET below which a side's stored value is lost, and its sigma.

        A side that keeps its bit down to VRET_LOW, as the junctions of Q can
        keep a 0 when hot, gets an edge of zero and no spread.
        """
        def margin(vret):
            return self.state(side, vret)[1]

        # From the top down to the first VRET that loses the bit: far under the
        # edge the leakage can leave a spurious margin of a few millivolts.
        high = VRET_HIGH
        if margin(high) <= 0:
            raise ModelError(f"side {side} loses its bit even at VRET {VRET_HIGH} V")
        low = high - EDGE_SCAN
        while margin(low) > 0:
            high, low = low, low - EDGE_SCAN
            if low < VRET_LOW:
                if margin(VRET_LOW) > 0:
                    return 0.0, 0.0
                low = VRET_LOW
        edge = brentq(margin, low, high, xtol=1e-4)
        step = 1e-3
        above, below = self.state(side, edge + step), self.state(side, edge - step)

        # A state that stays reads a margin that falls through zero, and one
        # that vanishes a lobe whose peak does. By the envelope theorem the
        # peak moves with VRET and the thresholds as the current at its place.
        if abs(above[0] - below[0]) < 0.05:
            slope = (above[1] - below[1]) / (2 * step)

            def moved(name, sign):
                return self.state(side, edge, {name: sign * MISMATCH_STEP})[1]
        else:
            voltage, current = self.curve(side, edge + step)
            inside = (voltage > above[0]) & (voltage < above[0] + 0.1)
            place = np.array([voltage[inside][np.argmax(current[inside])]])
            slope = (self.forced(side, place, edge + step)[0]
                     - self.forced(side, place, edge - step)[0]) / (2 * step)

            def moved(name, sign):
                return self.forced(side, place, edge, {name: sign * MISMATCH_STEP})[0]

        total = 0.0
        for name in self.devices:
            sensitivity = -(moved(name, 1.0) - moved(name, -1.0)) / (2 * MISMATCH_STEP) / slope
            total += (sensitivity * self.sigmas.get(name, 0.0)) ** 2
        return edge, math.sqrt(total)

    def leakage(self, vret):
        """Current into VVSS of one cell storing 1 and one storing 0, nodes at the rails."""
        vdd = self.vdd
        vvss = vdd - vret
        none = {}
        stored_one = (-self.current("pullup_b", vdd, vvss, vdd, vdd, none)
                      + self.current("pulldown_x", vvss, vdd, vvss, 0.0, none))
        stored_zero = (-self.current("pullup_x", vdd, vvss, vdd, vdd, none)
                       + self.current("pulldown_b", vvss, vdd, vvss, 0.0, none)
                       - self.current("access_p", vdd, vvss, vdd, vdd, none))
        return stored_one, stored_zero


# ------------------------------------------------------------------------------
# Footer
# ------------------------------------------------------------------------------

def upper_node(device, current, lower, gate=None, body=None, high=None):
    """Upper terminal voltage at which a device above lower carries a channel current down.

    gate None makes the device diode-connected; a PMOS has its source on top.
    Where the current needs more than high, the answer is high.
    """
    def carried(upper):
        g = upper if gate is None else gate
        if device.polarity > 0:
            return device.channel(g, upper, lower, body) - current
        return -device.channel(g, lower, upper, body) - current

    return bisect(carried, lower, lower + 2.5 if high is None else high)


def climb(elements, bottom, current, high=None):
    """Top voltage of a chain of devices and the current it draws there, from the bottom up.

    elements are (device, gate, body) from the bottom, gate None for a diode;
    current is the lowest device's channel current. Each node between two
    devices also feeds the junctions of both diffusions on it, which at 70 C
    carry a tenth of the bleed.
    """
    node, drawn = bottom, None
    for device, gate, body in elements:
        channel = current if drawn is None else drawn + device.junction(node, body)
        node = upper_node(device, channel, node, gate, body, high if gate is not None else None)
        drawn = channel + device.junction(node, body)
    return node, drawn


@dataclass
class Footer:
    """The sleeping footer and the array's leakage into VVSS at one temperature."""
    structure: FooterStructure
    devices: dict
    cell: Cell
    vdd: float
    cells: int
    wiring: float
    capacitance: dict
    tables: dict = field(default_factory=dict)

    def device(self, instance):
        return self.devices[instance.size]

    def remember(self, key, make):
        if key not in self.tables:
            self.tables[key] = make()
        return self.tables[key]

    @property
    def grid(self):
        return np.arange(0.0, self.vdd - VVSS_STEP / 2, VVSS_STEP)

    def chain(self, leg, level, body):
        """A leg's devices from the bottom up: its diodes, then its enable."""
        elements = [(self.device(diode), None, body) for diode in reversed(leg.diodes)]
        if leg.enable:
            elements.append((self.device(leg.enable), level, self.vdd))
        return elements

    def level(self, leg, code):
        return gate_level(self.structure, leg.enable.gate, code, self.vdd) if leg.enable else None

    # Clamp: from VSS up with the bodies at VSS, then the leg enable up to VVSS

    def clamp_leg(self, leg, level):
        def make():
            top, drawn = climb(self.chain(leg, level, 0.0), np.zeros_like(CURRENT_GRID),
                               CURRENT_GRID, high=self.vdd + 0.05)
            keep = (np.concatenate([[True], np.diff(top) > 1e-12])
                    & np.concatenate([[True], np.diff(drawn) > 0]) & (drawn > 0))
            return top[keep], np.log(drawn[keep])

        return self.remember(("clamp", leg.top, level), make)

    def clamp(self, vvss, code):
        total = 0.0
        for leg in self.structure.clamp:
            top, logs = self.clamp_leg(leg, self.level(leg, code))
            total = total + np.exp(np.interp(vvss, top, logs, left=-np.inf))
        return total

    # Bleed: each leg's diodes from VVSS up, their bodies at VVSS, so that the
    # stack does not depend on VVSS; then the leg enable, whose gate and body
    # sit at fixed levels, up to the sleep enable's drain. The tables hold
    # that node and the leg's current there against the lowest diode's
    # current and VVSS.

    def bleed_leg(self, leg, level):
        def make():
            stack = [(self.device(diode), None, 0.0) for diode in reversed(leg.diodes)]
            rise, drawn = climb(stack, np.zeros_like(CURRENT_GRID), CURRENT_GRID)
            node = self.grid[None, :] + rise[:, None]
            drawn = np.broadcast_to(drawn[:, None], node.shape)
            if leg.enable:
                enable = self.device(leg.enable)
                channel = drawn + enable.junction(node, self.vdd)
                node = upper_node(enable, channel, node, level, self.vdd, self.vdd + 0.05)
                drawn = channel + enable.junction(node, self.vdd)
            return (np.maximum.accumulate(node, axis=0),
                    np.log(np.maximum.accumulate(np.maximum(drawn, 1e-30), axis=0)))

        return self.remember(("bleed", leg.top, level), make)

    def bleed(self, code):
        """Bleed current into VVSS at each grid voltage."""
        vdd, grid = self.vdd, self.grid
        tables = [self.bleed_leg(leg, self.level(leg, code)) for leg in self.structure.bleed]
        columns = np.arange(grid.size)
        sleep = self.device(self.structure.sleep)

        def legs(top):
            total = 0.0
            for nodes, logs in tables:
                below = np.clip((nodes <= top[None, :]).sum(axis=0) - 1, 0, nodes.shape[0] - 2)
                left, right = nodes[below, columns], nodes[below + 1, columns]
                fraction = np.clip((top - left) / np.maximum(right - left, 1e-15), 0.0, 1.0)
                inside = logs[below, columns] + fraction * (logs[below + 1, columns]
                                                            - logs[below, columns])
                total = total + np.where(top <= nodes[0], 0.0, np.exp(inside))
            return total

        def supplied(top):
            return -sleep.channel(0.0, top, vdd, vdd) - sleep.junction(top, vdd)

        top = bisect(lambda v: legs(v) - supplied(v), grid, np.full(grid.shape, vdd))
        return supplied(top)

    def switch(self, vvss):
        device = self.device(self.structure.switch)
        return device.channel(0.0, vvss, 0.0, 0.0) + device.junction(vvss, 0.0)

    def array(self, vvss):
        one, zero = self.cell.leakage(self.vdd - vvss)
        return 0.5 * self.cells * (one + zero)

    def currents(self, code, array=True):
        """Net current into VVSS on a grid from ground to just below VDD."""
        def make():
            grid = self.grid
            net = self.bleed(code) - self.clamp(grid, code) - self.switch(grid)
            if array:
                net = net + self.array(grid)
            return grid, net

        return self.remember(("net", code, array), make)

    def balance(self, code, array=True):
        """Settled VVSS of a code."""
        grid, net = self.currents(code, array)
        falling = np.flatnonzero((net[:-1] > 0) & (net[1:] <= 0))
        if net[0] <= 0 or falling.size != 1 or np.any(net[falling[0] + 1:] > 0):
            raise ModelError(f"code {code}: the footer's current balance has no single root")
        index = falling[0]
        return brentq(lambda v: np.interp(v, grid, net), grid[index], grid[index + 1], xtol=1e-7)

    # Rise after sleep entry

    def capacitance_at(self, vvss, code):
        grid, footer, cell = self.capacitance[code]
        return (np.interp(vvss, grid, footer) + self.cells * np.interp(vvss, grid, cell)
                + self.wiring)

    def rise(self, code):
        """Settled VVSS, and time against VVSS from sleep entry at ground up to it."""
        final = self.balance(code)
        grid, net = self.currents(code)
        far = np.linspace(0.0, final - 0.02, 800)
        near = final - np.logspace(math.log10(0.02), -7, 400)
        volts = np.concatenate([far, near[1:]])
        current = np.interp(volts, grid, net)
        if np.any(current <= 0):
            raise ModelError(f"code {code}: VVSS would stop below its settled value")
        rate = self.capacitance_at(volts, code) / current
        time = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(volts))])
        return final, volts, time


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def capacitance_deck(footer_ports, vdd, temp):
    # Every CAP_STEP over the settled range and twice that below, where the
    # bleed carries microamperes and VVSS passes in microseconds
    levels = np.concatenate([np.arange(0.0, vdd - VRET_HIGH - 0.01, 2 * CAP_STEP),
                             np.arange(vdd - VRET_HIGH, vdd - 0.01, CAP_STEP)])
    ports = {"vvss": "vvss", "act": "0", "vdd": "vdd", "vss": "0"}
    nodes = " ".join(ports.get(port, port) for port in footer_ports)
    lines = [f"madkeep model: quasi-static VVSS capacitance at {temp:g} C",
             f".temp {temp:g}",
             ".options gmin=1e-18 abstol=1e-18",
             f"Vdd vdd 0 {vdd}",
             "Vt0 trim0 0 0", "Vt1 trim1 0 0", "Vt2 trim2 0 0",
             "Vv vvss 0 dc 0 ac 1",
             f"Xfoot {nodes} footer",
             "",
             "* One cell storing 1 and one storing 0, in sleep",
             "Vc vvssc 0 dc 0 ac 1",
             "Xone vdd 0 vdd 0 vdd 0 vdd vvssc 0 bitcell",
             "Xzero vdd 0 vdd 0 vdd 0 vdd vvssc 0 bitcell",
             f".nodeset v(xone.q)={vdd} v(xone.qx)={vdd} v(xone.qb)=0",
             f".nodeset v(xzero.q)=0 v(xzero.qx)=0 v(xzero.qb)={vdd}",
             "",
             ".control", "set num_threads=1", "option numdgt=10"]
    for code in trim.CODES:
        lines += [f"alter Vt{bit} dc={vdd * (code >> bit & 1)}" for bit in range(3)]
        for level in levels:
            lines += [f"alter Vv dc={level:.4f}", f"alter Vc dc={level:.4f}",
                      f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
                      f"let cf = imag(-i(Vv)) / (2 * pi * {CAP_FREQUENCY})",
                      f"let cc = imag(-i(Vc)) / (2 * pi * {CAP_FREQUENCY})",
                      f'echo "cap {code} {level:.4f} $&cf $&cc"']
    lines += ['echo "end of capacitance"', ".endc", ".end"]
    return "\n".join(lines) + "\n", levels


def read_capacitance(output, levels):
    """Footer capacitance of each code and one cell's, against VVSS, from the echoed lines."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["cap"]:
            if len(words) != 5:
                raise ModelError(f"capacitance line '{line.strip()}' is garbled")
            try:
                code, level, footer, cell = int(words[1]), float(words[2]), float(words[3]), \
                    float(words[4])
            except ValueError:
                raise ModelError(f"capacitance line '{line.strip()}' is garbled") from None
            values[(code, round(level, 4))] = (footer, cell)
    result = {}
    for code in trim.CODES:
        try:
            pairs = np.array([values[(code, round(level, 4))] for level in levels])
        except KeyError:
            raise ModelError(f"capacitance of code {code} is missing") from None
        if not np.all(np.isfinite(pairs)) or np.any(pairs <= 0):
            raise ModelError(f"capacitance of code {code} is not positive")
        result[code] = (levels, pairs[:, 0], 0.5 * pairs[:, 1])
    return result


def array_wiring(path=ARRAY):
    """Cells of the array and the capacitance its own wiring hangs on VVSS."""
    array = read_subcircuit(path, "array")
    cells = sum(1 for _, model in array.cells if model == "bitcell")
    wiring = sum(value for a, b, value in array.capacitors if "vvss" in (a, b))
    if cells == 0:
        raise ModelError(f"{path}: no bitcell in the array")
    return cells, wiring


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

@dataclass
class Condition:
    temp: float
    devices: dict
    pelgrom: dict
    cell: Cell
    footer: Footer
    edges: dict = field(default_factory=dict)


@dataclass
class Search:
    code: int
    lowest: int
    clipped: bool
    zero_keeps: bool
    seven_loses: bool
    lost: dict
    vret: dict


class Model:
    """Fitted retention model of one corner at one supply and its temperatures."""

    def __init__(self, corner, vdd, conditions):
        self.corner = corner
        self.vdd = vdd
        self.conditions = conditions
        self.cache = {}

    def at(self, temp):
        if temp is None:
            return next(iter(self.conditions.values()))
        if float(temp) not in self.conditions:
            raise ModelError(f"the model was not fitted at {temp} C")
        return self.conditions[float(temp)]

    @property
    def temps(self):
        return tuple(self.conditions)

    def remember(self, key, make):
        if key not in self.cache:
            self.cache[key] = make()
        return self.cache[key]

    # Cell

    def svnm(self, vret, temp=None):
        return self.at(temp).cell.svnm(vret)

    def side_sigmas(self, vret, temp=None):
        cell = self.at(temp).cell
        return {side: cell.svnm_sigma(side, vret) for side in SIDES}

    def sigma_svnm(self, vret, temp=None):
        """Sigma of the worse side's SVNM; zero where that side keeps no state."""
        sides = self.side_sigmas(vret, temp)
        return min(sides.values())[1]

    def edges(self, temp=None):
        condition = self.at(temp)
        return self.remember(("edges", condition.temp),
                             lambda: {side: condition.cell.edge(side) for side in SIDES})

    def side_fail(self, vret, temp=None):
        return {side: float(norm.sf((vret - edge) / sigma)) if sigma > 0 else float(vret < edge)
                for side, (edge, sigma) in self.edges(temp).items()}

    def fail_probability(self, vret, temp=None):
        """Probability that one stored bit is lost, stored 0 and 1 alike."""
        return float(np.mean(list(self.side_fail(vret, temp).values())))

    def worst_svnm(self, vret, temp=None):
        """SVNM that the worst of a pattern's 256 bits falls below with probability 1/2."""
        sides = self.side_sigmas(vret, temp)
        each = PATTERN_BITS // 2

        def below_half(x):
            keep = sum(each * norm.logsf((x - mean) / sigma) if sigma > 0 else
                       (0.0 if x < mean else -np.inf) for mean, sigma in sides.values())
            return keep - math.log(0.5)

        top = min(mean for mean, _ in sides.values())
        if top <= 0:
            return 0.0
        bottom = top - 10 * max(sigma for _, sigma in sides.values()) - 1e-3
        return max(0.0, brentq(below_half, bottom, top))

    # Footer

    def balance(self, code, temp=None, array=True):
        condition = self.at(temp)
        return self.remember(("balance", condition.temp, code, array),
                             lambda: condition.footer.balance(code, array))

    def vret(self, code, temp=None, array=True):
        return self.vdd - self.balance(code, temp, array)

    def rise(self, code, temp=None):
        condition = self.at(temp)
        return self.remember(("rise", condition.temp, code),
                             lambda: condition.footer.rise(code))

    def settle_time(self, code, temp=None):
        final, volts, time = self.rise(code, temp)
        return float(np.interp(final - SETTLE_BAND, volts, time))

    def vret_after(self, code, wait=SLEEP_WAIT, temp=None):
        final, volts, time = self.rise(code, temp)
        return self.vdd - float(np.interp(wait, time, volts))

    def capacitance(self, code, temp=None):
        """VVSS capacitance at the settled VVSS of a code."""
        condition = self.at(temp)
        return float(condition.footer.capacitance_at(self.balance(code, temp), code))

    # Trim

    def expected_lost(self, code, temp=None):
        """Expected bits lost of the checkerboard and of its inverse after the sleep wait.

        Both patterns store 128 zeros and 128 ones, so the model expects the same of each.
        """
        failing = self.side_fail(self.vret_after(code, temp=temp), temp)
        lost = sum(PATTERN_BITS // 2 * value for value in failing.values())
        return lost, lost

    def search(self):
        """trimctl's search at 27 C and 1.62 V: a code loses when either pattern is
        expected to lose at least one bit."""
        if not math.isclose(self.vdd, trim.TRIM_VDD):
            raise ModelError(f"the search needs the model at {trim.TRIM_VDD} V, not {self.vdd} V")
        temp = float(trim.TRIM_TEMP)
        self.at(temp)
        lost = {code: self.expected_lost(code, temp) for code in trim.CODES}
        keeps = {code: max(lost[code]) < 1.0 for code in trim.CODES}
        lowest = trim.lowest_keeping(keeps)
        code, clipped = trim.guarded(lowest, trim.GUARD_CODES)
        return Search(code=code, lowest=lowest, clipped=clipped,
                      zero_keeps=keeps[0] and lowest == 0, seven_loses=not keeps[7],
                      lost=lost, vret={c: self.vret_after(c, temp=temp) for c in trim.CODES})

    def write_table(self, path, temp=None):
        """Table of the controller's behavioural macro at one fitted temperature.

        settle_ns is the slowest settling of the eight codes, rounded up, and
        each count is the whole number of bits expected lost, rounded down, so
        a code shows a lost bit exactly when the search fails it.
        """
        condition = self.at(temp)
        settle = max(self.settle_time(code, condition.temp) for code in trim.CODES)
        lines = [f"# madkeep/model.py, corner {self.corner}, {condition.temp:g} C, {self.vdd:g} V",
                 f"# bits lost of each pattern at the VVSS reached {SLEEP_WAIT * 1e3:g} ms "
                 "after sleep entry",
                 f"settle_ns {math.ceil(settle * 1e9)}"]
        for code in trim.CODES:
            counts = [min(PATTERN_BITS, max(0, math.floor(value + 1e-9)))
                      for value in self.expected_lost(code, condition.temp)]
            lines.append(f"{code} {counts[0]} {counts[1]}")
        Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------

def simulate(text, header, netlist, directory, name, marker):
    try:
        output = bench.run(bench.render(text, header, netlist), directory, name)
    except bench.BenchError as error:
        raise ModelError(str(error)) from None
    if marker not in output:
        raise ModelError(f"{name}: ngspice stopped before '{marker}', see {directory}/{name}.log")
    return output


def fit(header, netlist, directory, temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD, corner="",
        array=ARRAY):
    """Fitted model of one corner from sweeps made in directory."""
    directory = Path(directory)
    bitcell = cell_structure(read_subcircuit(netlist, "bitcell"))
    footer = read_subcircuit(netlist, "footer")
    structure = footer_structure(footer)
    cells, wiring = array_wiring(array)
    found = roles(bitcell, structure)
    heights = stack_heights(structure)
    temps = [float(value) for value in np.atleast_1d(temp)]

    conditions = {}
    for value in temps:
        folder = directory / f"model_{value:g}c"
        thermal = thermal_voltage(value)

        # Device sweeps and fits
        simulate(sweep_deck(found, vdd, heights, value), header, netlist, folder, "sweep",
                 "end of sweeps")
        devices = {}
        for size, points in sweep_points(folder, found, vdd, heights).items():
            try:
                parameters, span, rms = fit_device(*points, thermal)
            except ModelError as error:
                raise ModelError(f"{role_name(size)} at {value:g} C: {error}") from None
            kind, width, length = size
            devices[size] = Device(kind, width, length, found[size]["instance"].polarity,
                                   thermal, parameters, span, rms)

        # Mismatch copies on the chip's switch and seed
        chip = trim.chip_header(header, folder / "chip_header.spice")
        simulate(mismatch_deck(found, bitcell, vdd, value), chip, netlist, folder, "mismatch",
                 "end of mismatch")
        coefficients = pelgrom(folder, found, bitcell, devices)

        # Capacitance
        text, levels = capacitance_deck(footer.ports, vdd, value)
        output = simulate(text, header, netlist, folder, "capacitance", "end of capacitance")
        capacitance = read_capacitance(output, levels)

        cell = Cell({name: devices[instance.size] for name, instance in bitcell.items()}, vdd)
        cell.sigmas = {name: coefficients[instance.kind] / math.sqrt(instance.size[1]
                                                                     * instance.size[2])
                       for name, instance in bitcell.items()}
        conditions[value] = Condition(
            temp=value, devices=devices, pelgrom=coefficients, cell=cell,
            footer=Footer(structure, devices, cell, vdd, cells, wiring, capacitance))
    return Model(corner, vdd, conditions)
