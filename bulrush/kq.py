"""Two-port kQ design of the input balun and its series match.

    python3 -m bulrush.kq analyse --geometry tests/cases/kq_geometry.json
    python3 -m bulrush.kq analyse --l1 2n --n 3 --k 0.75 --cc 60f
    python3 -m bulrush.kq gate [--run build/signoff/bulrush.sim.gate_load/spec/gate_load/tt --out circuits/detector_gate_load.txt]
    python3 -m bulrush.kq choose [--gate-capacitance 5f] [--keep-unmet] [--out circuits/frontend_values.spice]

The transformer follows section II of Y. Zhang et al., "A 76.5-92.6 GHz CMOS LNA Using
Two-Port kQ-Product Theory for Transformer Design" (IEEE MWCL, 2022), extended to a turns
ratio n with L2 = n^2 L1.
"""

import argparse
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
import skrf
from scipy import optimize

from .kit import KitError, kit_root, model_lines, run_ngspice
from .measure.log import scalars
from .measure.wrdata import MeasureError

CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
BAND_POINTS = 9
WINDING_Q = 10.0
SOURCE_OHM = 50.0
AVAILABLE_DBM = -38.0
MIM_DENSITY = 2e-15
MIM_GROW_UM = 0.15
# the smallest square the front end may draw; the kit's edge growth moves a smaller MIM capacitor more
MIM_SPREAD_SIDE_UM = 5.0
GATE_TOLERANCE = 0.10
COUPLINGS = (-0.05, 0.0, 0.05)
HALF_COUPLING = 0.95
BYPASS = 4e-12
S11_NOMINAL_DB = -10.0
S11_WORST_DB = -6.0
VGATE_NOMINAL = 40e-3
VGATE_WORST = 30e-3
MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

ROOT = Path(__file__).resolve().parent.parent
VALUES_FILE = ROOT / "circuits" / "frontend_values.spice"
GATE_FILE = ROOT / "circuits" / "detector_gate_load.txt"
GATE_FIGURES = ("shunt_ff", "shunt_us", "bridge_ff", "bridge_us")
GATE_COMMAND = "make gateload"

GEOMETRY_FIELDS = ("outer_diameter_um", "inner_diameter_um", "turns_primary", "turns_secondary",
                   "trace_width_um", "dielectric_um", "permittivity", "coupling")


class FrontEndError(ValueError):
    pass


def source_emf():
    """Peak open-circuit voltage of the 50 ohm source at the available power."""
    power = 1e-3 * 10 ** (AVAILABLE_DBM / 10)
    return 2 * math.sqrt(2 * power * SOURCE_OHM)


def winding_resistance(inductance):
    return 2 * math.pi * CENTRE * inductance / WINDING_Q


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FrontEndError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise FrontEndError(f"{name} = {value!r} must be a positive finite number")
    return number


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FrontEndError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise FrontEndError(f"{name} = {value!r} must be finite")
    return number


def _not_negative(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FrontEndError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or number < 0:
        raise FrontEndError(f"{name} = {value!r} must be zero or a positive finite number")
    return number


def _coupling(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FrontEndError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number) or abs(number) >= 1:
        raise FrontEndError(f"{name} = {value!r} must lie strictly between -1 and 1")
    return number


@dataclass(frozen=True)
class Transformer:
    l1: float
    n: float
    k: float
    cc: float

    def __post_init__(self):
        for name in ("l1", "n"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        object.__setattr__(self, "cc", _not_negative("cc", self.cc))
        object.__setattr__(self, "k", _coupling("k", self.k))

    @property
    def l2(self):
        return self.n ** 2 * self.l1

    @property
    def mutual(self):
        return self.k * self.n * self.l1


@dataclass(frozen=True)
class GateLoad:
    """The detector gates as a pi network: each gate to vss, and a bridge from gp to gn."""
    capacitance: float
    conductance: float = 0.0
    bridge: float = 0.0
    bridge_conductance: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "capacitance", _positive("capacitance", self.capacitance))
        for name in ("conductance", "bridge", "bridge_conductance"):
            object.__setattr__(self, name, _finite(name, getattr(self, name)))

    def describe(self):
        return (f"{self.capacitance * 1e15:.2f} fF and {self.conductance * 1e6:.3f} uS to vss, "
                f"{self.bridge * 1e15:.2f} fF and {self.bridge_conductance * 1e6:.3f} uS between the gates")


@dataclass(frozen=True)
class FrontEnd:
    lm: float
    cm: float
    transformer: Transformer
    gate: GateLoad
    bypass: float = BYPASS

    def __post_init__(self):
        for name in ("lm", "cm", "bypass"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        if not isinstance(self.gate, GateLoad):
            raise FrontEndError("the gate load must be a GateLoad")


def transformer_from_geometry(geometry):
    """L1, n, k and Cc of a stacked winding pair on one square footprint.

    L1 is the modified Wheeler formula for a square spiral from S. S. Mohan et al., "Simple
    Accurate Expressions for Planar Spiral Inductances" (IEEE JSSC, 1999). The secondary
    shares the footprint, so L2 = n^2 L1 with n the turns ratio. Cc is half of the
    plate capacitance under the primary trace, one half at each end of the windings.
    k comes from a field solve of the pair and is given, with its sign for the winding sense.
    """
    if not isinstance(geometry, dict):
        raise FrontEndError("a geometry is a table of named fields")
    if absent := [name for name in GEOMETRY_FIELDS if name not in geometry]:
        raise FrontEndError(f"geometry has no field {', '.join(absent)}")
    sizes = {name: _positive(name, geometry[name]) for name in GEOMETRY_FIELDS if name != "coupling"}
    k = _coupling("coupling", geometry["coupling"])
    outer, inner = sizes["outer_diameter_um"] * 1e-6, sizes["inner_diameter_um"] * 1e-6
    if inner >= outer:
        raise FrontEndError("inner_diameter_um must be smaller than outer_diameter_um")
    turns = sizes["turns_primary"]
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    l1 = 2.34 * MU0 * turns ** 2 * average / (1 + 2.75 * fill)
    area = 4 * average * turns * sizes["trace_width_um"] * 1e-6
    cc = EPSILON0 * sizes["permittivity"] * area / (sizes["dielectric_um"] * 1e-6) / 2
    return Transformer(l1=l1, n=sizes["turns_secondary"] / turns, k=k, cc=cc)


def transformer_z(transformer, frequency):
    """Z matrix of the transformer of Fig. 1, both ports referred to one ground.

    The lossless part is the inverse of the inductance matrix admittance plus the Cc
    admittance. With the cold ends of both windings on the same ground, the cold-end
    capacitor carries no current, so only the hot-end Cc appears. The winding resistances
    are added in series as in equations (3) and (4). This two-port sets kQ and f_peak only.
    S11 and the gate voltage come from response(), which solves the balun as it is wired,
    with the cold-end Cc from vss to gn and the centre tap bypassed.
    """
    omega = 2 * math.pi * numpy.atleast_1d(numpy.asarray(frequency, float))
    t = transformer
    inductance = numpy.array([[t.l1, t.mutual], [t.mutual, t.l2]])
    coupling = numpy.array([[1.0, -1.0], [-1.0, 1.0]])
    admittance = numpy.linalg.inv(1j * omega[:, None, None] * inductance) + 1j * omega[:, None, None] * t.cc * coupling
    z = numpy.linalg.inv(admittance)
    z = z + numpy.diag([winding_resistance(t.l1), winding_resistance(t.l2)])
    return z


def letter_z(inductance, k, cc, resistance, frequency):
    """Equations (3) and (4) of the letter for L1 = L2, with the leading 1 of (3) restored."""
    omega = 2 * math.pi * numpy.asarray(frequency, float)
    x = omega ** 2 * inductance * cc
    denominator = 1 - 2 * x * (1 - k)
    z11 = resistance + 1j * omega * inductance * (1 - x * (1 - k ** 2)) / denominator
    z21 = 1j * omega * inductance * (k - x * (1 - k ** 2)) / denominator
    return z11, z21


def esr(z):
    return numpy.sqrt(z[..., 0, 0].real * z[..., 1, 1].real - z[..., 0, 1].real * z[..., 1, 0].real)


def kq_product(z):
    return numpy.abs(z[..., 1, 0]) / esr(z)


def max_efficiency(kq):
    kq = numpy.asarray(kq, float)
    return kq ** 2 / (1 + numpy.sqrt(1 + kq ** 2)) ** 2


def two_port(transformer, frequency):
    """The transformer as a scikit-rf network in 50 ohm, for its S-parameters and maximum available gain."""
    frequency = numpy.atleast_1d(numpy.asarray(frequency, float))
    return skrf.Network.from_z(transformer_z(transformer, frequency), frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                               z0=SOURCE_OHM)


def peak_frequency(transformer):
    """Pole of the lossless Z matrix, 1/(2 pi sqrt((L1 + L2 - 2M) Cc)), which is (6) at n = 1."""
    t = transformer
    if t.cc == 0:
        return math.inf
    return 1 / (2 * math.pi * math.sqrt((t.l1 + t.l2 - 2 * t.mutual) * t.cc))


def interwinding_for_peak(l1, n, k, frequency=CENTRE):
    leakage = l1 * (1 + n ** 2 - 2 * k * n)
    return 1 / ((2 * math.pi * frequency) ** 2 * leakage)


def half_inductance(l2):
    """Self inductance of one half of the centre-tapped secondary."""
    return l2 / (2 * (1 + HALF_COUPLING))


def half_coupling(k):
    """Coupling of L1 to each half that gives k to the whole secondary."""
    return k * math.sqrt((1 + HALF_COUPLING) / 2)


def response(front, frequency, mim=1.0, gate=1.0, k_couple=0.0):
    """S11 at rf_in and the peak differential gate voltage, by a nodal solve of bw_match and bw_balun.

    The nets are those of the subcircuits: rf_in, the balun input, gp, gn and ct, with vss as
    ground. L2 is two halves about ct, coupled to each other by HALF_COUPLING and each to L1,
    so that the whole secondary has L2 and couples to L1 by k. Lm couples to L1 and to each
    half by k_couple. The case arguments may be arrays, which broadcast against the
    frequencies along a leading axis.
    """
    frequency = numpy.atleast_1d(numpy.asarray(frequency, float))
    mim, gate, k_couple = (numpy.asarray(value, float).reshape(-1, 1) for value in (mim, gate, k_couple))
    shape = numpy.broadcast_shapes(mim.shape, gate.shape, k_couple.shape, (1, len(frequency)))
    omega = numpy.broadcast_to(2 * math.pi * frequency, shape)
    mim, gate, k_couple = (numpy.broadcast_to(value, shape) for value in (mim, gate, k_couple))
    t = front.transformer
    rf, line, gp, gn, ct = range(5)
    half = half_inductance(t.l2)
    branches = [(rf, line, winding_resistance(front.lm)),
                (line, None, winding_resistance(t.l1)),
                (gp, ct, winding_resistance(t.l2) / 2),
                (ct, gn, winding_resistance(t.l2) / 2)]
    primary_half = half_coupling(t.k) * math.sqrt(t.l1 * half)
    inductance = numpy.zeros(shape + (4, 4))
    inductance[...] = [[front.lm, 0, 0, 0], [0, t.l1, primary_half, primary_half],
                       [0, primary_half, half, HALF_COUPLING * half], [0, primary_half, HALF_COUPLING * half, half]]
    match_primary = k_couple * math.sqrt(front.lm * t.l1)
    match_half = k_couple * math.sqrt(front.lm * half)
    for column, value in ((1, match_primary), (2, match_half), (3, match_half)):
        inductance[..., 0, column] = value
        inductance[..., column, 0] = value
    capacitors = [(line, None, front.cm * mim), (ct, None, front.bypass * mim),
                  (line, gp, t.cc), (gn, None, t.cc),
                  (gp, None, front.gate.capacitance * gate), (gn, None, front.gate.capacitance * gate),
                  (gp, gn, front.gate.bridge * gate)]
    nodes, size = 5, 5 + len(branches)
    matrix = numpy.zeros(shape + (size, size), complex)

    def stamp(a, b, value):
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                matrix[..., i, j] += sign * value

    stamp(rf, None, 1 / SOURCE_OHM)
    stamp(gp, None, front.gate.conductance)
    stamp(gn, None, front.gate.conductance)
    stamp(gp, gn, front.gate.bridge_conductance)
    for a, b, capacitance in capacitors:
        stamp(a, b, 1j * omega * capacitance)
    for index, (a, b, resistance) in enumerate(branches):
        row = nodes + index
        for node, sign in ((a, 1), (b, -1)):
            if node is not None:
                matrix[..., node, row] += sign
                matrix[..., row, node] += sign
        matrix[..., row, row] -= resistance
    matrix[..., nodes:, nodes:] -= 1j * omega[..., None, None] * inductance
    drive = numpy.zeros(shape + (size, 1), complex)
    drive[..., rf, 0] = source_emf() / SOURCE_OHM
    voltage = numpy.linalg.solve(matrix, drive)[..., 0]
    s11 = 2 * voltage[..., rf] / source_emf() - 1
    vgate = numpy.abs(voltage[..., gp] - voltage[..., gn])
    if shape[0] == 1:
        return s11[0], vgate[0]
    return s11, vgate


def mim_corner(name, side=MIM_SPREAD_SIDE_UM, kit="sky130A"):
    """A square cap_mim_m3_1 at the kit's low or high capacitor corner, as a factor on its nominal value.

    The corner moves both the area density and the edge growth, read from the kit's own corner parameters.
    """
    if name not in ("low", "high"):
        raise FrontEndError(f"no capacitor corner named {name}")
    try:
        path = kit_root(kit) / "continuous" / f"parameters_cap_{name}.spice"
    except KitError as error:
        raise FrontEndError(str(error)) from None
    if not path.is_file():
        raise FrontEndError(f"{path} is missing, so the MIM corner cannot be read")
    values = {}
    for parameter in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param {parameter} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", path.read_text(), re.M)
        if not found:
            raise FrontEndError(f"{path} has no readable {parameter}")
        values[parameter] = float(found[1]) + float(found[2])
    density, grow = values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6
    return density * (side + grow) ** 2 / (MIM_DENSITY * (side + MIM_GROW_UM) ** 2)


def worst_cases():
    """Every corner of the MIM and gate capacitance and of the match coupling, nominal first."""
    steps = (1.0, mim_corner("low"), mim_corner("high"))
    gates = (1.0, 1 - GATE_TOLERANCE, 1 + GATE_TOLERANCE)
    couplings = (0.0,) + tuple(value for value in COUPLINGS if value != 0.0)
    return [dict(mim=m, gate=g, k_couple=c) for m, g, c in itertools.product(steps, gates, couplings)]


def evaluate(front, cases=None):
    """Worst S11 (dB) and smallest gate voltage (V) over the band, at nominal and over every case."""
    cases = worst_cases() if cases is None else cases
    frequency = numpy.linspace(*BAND, BAND_POINTS)
    columns = {name: [case[name] for case in cases] for name in ("mim", "gate", "k_couple")}
    s11, vgate = response(front, frequency, **columns)
    s11, vgate = numpy.atleast_2d(s11), numpy.atleast_2d(vgate)
    s11_db = numpy.max(20 * numpy.log10(numpy.abs(s11)), axis=1)
    vgate = numpy.min(vgate, axis=1)
    if not (numpy.all(numpy.isfinite(s11_db)) and numpy.all(numpy.isfinite(vgate))):
        raise FrontEndError("the front end gives no finite response")
    return {"s11_nominal_db": float(s11_db[0]), "s11_worst_db": float(s11_db.max()),
            "vgate_nominal": float(vgate[0]), "vgate_worst": float(vgate.min()),
            "s11_db": s11_db.tolist(), "vgate": vgate.tolist()}


def misses(figures):
    found = []
    if not figures["s11_nominal_db"] <= S11_NOMINAL_DB:
        found.append(f"nominal s11 above {S11_NOMINAL_DB:g} dB")
    if not figures["s11_worst_db"] <= S11_WORST_DB:
        found.append(f"worst s11 above {S11_WORST_DB:g} dB")
    if not figures["vgate_nominal"] >= VGATE_NOMINAL:
        found.append(f"nominal vgate below {VGATE_NOMINAL * 1e3:g} mV")
    if not figures["vgate_worst"] >= VGATE_WORST:
        found.append(f"worst vgate below {VGATE_WORST * 1e3:g} mV")
    return found


def meets(figures):
    return not misses(figures)


def _front(x, sign, gate):
    l1, n, k, lm, cm = math.exp(x[0]), x[1], sign * x[2], math.exp(x[3]), math.exp(x[4])
    cc = interwinding_for_peak(l1, n, k)
    return FrontEnd(lm=lm, cm=cm, transformer=Transformer(l1=l1, n=n, k=k, cc=cc), gate=gate)


def choose(gate, margin_db=0.5, seed=1):
    """L1, k, n, Cc, Lm and Cm with f_peak at the band centre and the largest worst-case gate voltage.

    Cc follows from f_peak, so the search runs over L1, n, |k|, Lm and Cm for each sign of k.
    The S11 limits are held with margin_db to spare, for the gate load's own spread over the corners.
    """
    if not isinstance(gate, GateLoad):
        raise FrontEndError("the gate load must be a GateLoad")
    bounds = [(math.log(0.3e-9), math.log(10e-9)), (1.0, 5.0), (0.3, 0.85),
              (math.log(1e-9), math.log(30e-9)), (math.log(MIM_DENSITY * (MIM_SPREAD_SIDE_UM + MIM_GROW_UM) ** 2), math.log(5e-12))]

    def cost(x, sign):
        try:
            figures = evaluate(_front(x, sign, gate))
        except (FrontEndError, numpy.linalg.LinAlgError):
            return 1e3
        excess = (max(0.0, figures["s11_nominal_db"] - S11_NOMINAL_DB + margin_db)
                  + max(0.0, figures["s11_worst_db"] - S11_WORST_DB + margin_db))
        shortfall = max(0.0, VGATE_NOMINAL - figures["vgate_nominal"]) * 1e3
        return -figures["vgate_worst"] * 1e3 + 100 * excess + shortfall

    best = None
    for sign in (1.0, -1.0):
        found = optimize.differential_evolution(cost, bounds, args=(sign,), seed=seed, maxiter=80, popsize=10,
                                                tol=1e-7, polish=False)
        refined = optimize.minimize(cost, found.x, args=(sign,), method="Nelder-Mead", bounds=bounds,
                                    options=dict(maxiter=1500, xatol=1e-6, fatol=1e-7))
        x = refined.x if refined.fun < found.fun else found.x
        candidate = (min(refined.fun, found.fun), _front(x, sign, gate))
        if best is None or candidate[0] < best[0]:
            best = candidate
    return _rounded(best[1])


def mim_side(capacitance):
    """Side in um of a square cap_mim_m3_1, rounded to the 0.01 um grid, and its capacitance."""
    side = round(math.sqrt(capacitance / MIM_DENSITY) - MIM_GROW_UM, 2)
    if side < 1:
        raise FrontEndError(f"{capacitance:.3g} F is too small for a cap_mim_m3_1")
    return side, MIM_DENSITY * (side + MIM_GROW_UM) ** 2


def _rounded(front):
    """The written values: inductances to 1 pH, Cc to 0.01 fF, k to 1e-4, the MIM capacitors on grid."""
    t = front.transformer
    transformer = Transformer(l1=round(t.l1, 12), n=round(t.n, 4), k=round(t.k, 4), cc=round(t.cc, 17))
    return replace(front, lm=round(front.lm, 12), cm=mim_side(front.cm)[1], bypass=mim_side(front.bypass)[1],
                   transformer=transformer)


def spice_values(front, gate_source, figures, command="python3 -m bulrush.kq choose"):
    t = front.transformer
    cm_side, _ = mim_side(front.cm)
    bypass_side, _ = mim_side(front.bypass)
    lines = [
        f"* generated by bulrush.kq from the detector gate load; regenerate with '{command}'",
        f"* gate load {front.gate.describe()} ({gate_source})",
        f"* f_peak {peak_frequency(t) / 1e9:.4f} GHz, s11 {figures['s11_nominal_db']:.2f} dB nominal and "
        f"{figures['s11_worst_db']:.2f} dB worst, vgate {figures['vgate_nominal'] * 1e3:.2f} mV nominal and "
        f"{figures['vgate_worst'] * 1e3:.2f} mV worst",
    ]
    if not meets(figures):
        lines.append("* these values miss the front-end targets: " + ", ".join(misses(figures)))
    lines += [
        f".param lm_h = {front.lm:.6e}",
        f".param rm_ohm = {winding_resistance(front.lm):.6g}",
        f".param cm_w = {cm_side:.2f} cm_l = {cm_side:.2f}",
        f".param l1_h = {t.l1:.6e}",
        f".param r1_ohm = {winding_resistance(t.l1):.6g}",
        f".param l2_h = {t.l2:.6e}",
        f".param r2_ohm = {winding_resistance(t.l2):.6g}",
        f".param k_balun = {t.k:.4f}",
        f".param l2half_h = {half_inductance(t.l2):.6e}",
        f".param k_half = {HALF_COUPLING:.4f}",
        f".param k_primary_half = {half_coupling(t.k):.6f}",
        f".param cc_f = {t.cc:.6e}",
        f".param cb_w = {bypass_side:.2f} cb_l = {bypass_side:.2f}",
    ]
    return "\n".join(lines) + "\n"


def read_values(path=VALUES_FILE, gate=None):
    """The front end written in a values file. The gate load is read from its comment unless given."""
    path = Path(path)
    if not path.is_file():
        raise FrontEndError(f"{path}: no values file")
    text = path.read_text()
    params = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name] = value
    needed = ("lm_h", "cm_w", "l1_h", "l2_h", "k_balun", "cc_f", "cb_w")
    if absent := [name for name in needed if name not in params]:
        raise FrontEndError(f"{path}: no parameter {', '.join(absent)}")
    if gate is None:
        number = r"([-+0-9.eE]+)"
        found = re.search(rf"gate load {number} fF and {number} uS to vss, {number} fF and {number} uS between", text)
        if not found:
            raise FrontEndError(f"{path}: no gate load in its comment")
        gate = GateLoad(capacitance=float(found[1]) * 1e-15, conductance=float(found[2]) * 1e-6,
                        bridge=float(found[3]) * 1e-15, bridge_conductance=float(found[4]) * 1e-6)
    l1, l2 = _positive("l1_h", params["l1_h"]), _positive("l2_h", params["l2_h"])
    transformer = Transformer(l1=l1, n=math.sqrt(l2 / l1), k=params["k_balun"], cc=params["cc_f"])
    side = _positive("cm_w", params["cm_w"])
    bypass = _positive("cb_w", params["cb_w"])
    return FrontEnd(lm=params["lm_h"], cm=MIM_DENSITY * (side + MIM_GROW_UM) ** 2, transformer=transformer,
                    gate=gate, bypass=MIM_DENSITY * (bypass + MIM_GROW_UM) ** 2)


def gate_load(process="tt", temp=27, vdd=1.8, detector=None, bias=None, folder=None):
    """The detector gates at 2.44 GHz as a pi network, from an ngspice .ac run of bw_detector.

    The detector is biased from bw_bias, with the gates at vb as the balun centre tap holds
    them and vb held at ac ground as the centre-tap bypass holds it. Only gp is driven, so
    one run gives the self and the transfer admittance. Stage 1 is left off the outputs, so
    outp follows a common-mode drive and the load to ground reads low; the front end is
    tuned on the gate_load bench's run of the extracted detector with stage 1 instead.
    """
    detector = Path(detector or ROOT / "circuits" / "bw_detector.sp")
    bias = Path(bias or ROOT / "circuits" / "bw_bias.sp")
    for path in (detector, bias):
        if not path.is_file():
            raise FrontEndError(f"{path} is missing, so the gate load cannot be measured")
    deck = [f"detector gate load at {process}", *model_lines(process), f".temp {temp}",
            f".include {detector}", f".include {bias}",
            f"vdd vdd 0 {vdd}",
            "xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd 0 bw_bias",
            "xdut gp gn vb outp outn ib_det vdd 0 bw_detector",
            "rload1 ib_amp1 0 1meg", "rload2 ib_amp2 0 1meg", "rload3 ib_dac 0 1meg",
            "cvb vb 0 1n",
            "vp gp vb dc 0 ac 1", "vn gn vb dc 0 ac 0",
            ".control", f"ac lin 1 {CENTRE:.6g} {CENTRE:.6g}",
            "let omega = 2 * pi * real(frequency)",
            "let ground = -i(vp) - i(vn)",
            "let bridge = i(vn)",
            "let c_ground = imag(ground) / omega",
            "let g_ground = real(ground)",
            "let c_bridge = imag(bridge) / omega",
            "let g_bridge = real(bridge)",
            "print c_ground g_ground c_bridge g_bridge", ".endc", ".end"]
    try:
        log = run_ngspice("\n".join(deck) + "\n", folder)
    except KitError as error:
        raise FrontEndError(str(error)) from None
    values = {}
    for name in ("c_ground", "g_ground", "c_bridge", "g_bridge"):
        found = re.search(rf"^{name} = (\S+)", log, re.M)
        if not found:
            raise FrontEndError(f"the gate-load run printed no {name}")
        values[name] = float(found[1])
    return GateLoad(capacitance=values["c_ground"], conductance=values["g_ground"],
                    bridge=values["c_bridge"], bridge_conductance=values["g_bridge"])


def _gate_from_figures(values):
    return GateLoad(capacitance=values["shunt_ff"] * 1e-15, conductance=values["shunt_us"] * 1e-6,
                    bridge=values["bridge_ff"] * 1e-15, bridge_conductance=values["bridge_us"] * 1e-6)


def gate_load_from_run(run):
    """The gate load that the gate_load bench printed into one run's log."""
    try:
        values = scalars(Path(run) / "run.log", GATE_FIGURES)
    except MeasureError as error:
        raise FrontEndError(str(error)) from None
    return _gate_from_figures(values)


def write_gate_load(gate, path=GATE_FILE, source="the gate_load bench"):
    lines = [f"# generated by bulrush.kq from {source}; regenerate with '{GATE_COMMAND}'",
             f"shunt_ff = {gate.capacitance * 1e15:.4f}",
             f"shunt_us = {gate.conductance * 1e6:.4f}",
             f"bridge_ff = {gate.bridge * 1e15:.4f}",
             f"bridge_us = {gate.bridge_conductance * 1e6:.4f}"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_gate_load(path=GATE_FILE):
    """The committed gate load and the source named in its first line."""
    path = Path(path)
    if not path.is_file():
        raise FrontEndError(f"{path}: no gate-load file")
    first = path.read_text().splitlines()[:1]
    found = re.match(r"# generated by bulrush\.kq from (.+); regenerate with", first[0]) if first else None
    if not found:
        raise FrontEndError(f"{path}: its first line does not name the run it was generated from")
    try:
        values = scalars(path, GATE_FIGURES)
    except MeasureError as error:
        raise FrontEndError(str(error)) from None
    return _gate_from_figures(values), found[1]


def load_change(measured, committed):
    """Largest relative change, in percent, of the shunt and of the differential gate capacitance."""
    pairs = [(measured.capacitance, committed.capacitance),
             (measured.capacitance / 2 + measured.bridge, committed.capacitance / 2 + committed.bridge)]
    if any(not numpy.isfinite(value) or value <= 0 for pair in pairs for value in pair):
        raise FrontEndError("a gate capacitance is not a positive number")
    return max(100 * abs(new - old) / old for new, old in pairs)


def _quantity(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnum]?)\s*", str(text))
    if not found:
        raise FrontEndError(f"{text!r} is not a value")
    try:
        return float(found[1]) * scale.get(found[2], 1.0)
    except ValueError:
        raise FrontEndError(f"{text!r} is not a value") from None


def report(front):
    t = front.transformer
    figures = evaluate(front)
    edges = transformer_z(t, BAND)
    kq = kq_product(edges)
    lines = [f"Lm {front.lm * 1e9:.3f} nH  Cm {front.cm * 1e15:.1f} fF  L1 {t.l1 * 1e9:.3f} nH  n {t.n:.3f}  "
             f"L2 {t.l2 * 1e9:.3f} nH  k {t.k:+.4f}  Cc {t.cc * 1e15:.2f} fF  bypass {front.bypass * 1e12:.2f} pF",
             f"gate load {front.gate.describe()}",
             f"f_peak {peak_frequency(t) / 1e9:.4f} GHz  kQ {kq[0]:.1f} and {kq[1]:.1f} at the band edges  "
             f"eta_max {float(max_efficiency(kq.min())):.4f} or more",
             f"s11 nominal {figures['s11_nominal_db']:.2f} dB  worst {figures['s11_worst_db']:.2f} dB",
             f"vgate nominal {figures['vgate_nominal'] * 1e3:.2f} mV  worst {figures['vgate_worst'] * 1e3:.2f} mV"]
    return "\n".join(lines), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.kq")
    verbs = parser.add_subparsers(dest="verb", required=True)
    analyse = verbs.add_parser("analyse")
    analyse.add_argument("--geometry")
    for name in ("l1", "n", "k", "cc"):
        analyse.add_argument(f"--{name}")
    gate_verb = verbs.add_parser("gate")
    gate_verb.add_argument("--run", help="a gate_load bench run folder; the schematic detector's .ac if left out")
    gate_verb.add_argument("--out", help="the gate-load file to write from --run")
    gate_verb.add_argument("--against", help="a gate-load file to compare --run with")
    pick = verbs.add_parser("choose")
    pick.add_argument("--gate-capacitance", help="per gate, for example 5f; measured from bw_detector if left out")
    pick.add_argument("--out", default=str(VALUES_FILE))
    pick.add_argument("--keep-unmet", action="store_true", help="write the best values even when they miss a target")
    args = parser.parse_args(argv)
    try:
        if args.verb == "analyse":
            if args.geometry:
                path = Path(args.geometry)
                if not path.is_file():
                    raise FrontEndError(f"{path}: no geometry file")
                try:
                    geometry = json.loads(path.read_text())
                except json.JSONDecodeError as error:
                    raise FrontEndError(f"{path}: {error}") from None
                transformer = transformer_from_geometry(geometry)
            else:
                if absent := [name for name in ("l1", "n", "k", "cc") if getattr(args, name) is None]:
                    raise FrontEndError(f"give --geometry or all of --l1 --n --k --cc (missing {', '.join(absent)})")
                transformer = Transformer(l1=_quantity(args.l1), n=_quantity(args.n), k=_quantity(args.k),
                                          cc=_quantity(args.cc))
            z = transformer_z(transformer, CENTRE)[0]
            kq = float(kq_product(z))
            print(f"L1 {transformer.l1 * 1e9:.4g} nH  L2 {transformer.l2 * 1e9:.4g} nH  k {transformer.k:+.4f}  "
                  f"Cc {transformer.cc * 1e15:.4g} fF")
            print(f"at {CENTRE / 1e9:g} GHz: Z11 {z[0, 0]:.4g} ohm  Z21 {z[1, 0]:.4g} ohm  ESR {float(esr(z)):.4g} ohm")
            print(f"kQ {kq:.4g}  eta_max {float(max_efficiency(kq)):.4f}  f_peak {peak_frequency(transformer) / 1e9:.4g} GHz")
            network = two_port(transformer, CENTRE)
            print(f"in 50 ohm: S11 {20 * math.log10(abs(network.s[0, 0, 0])):.2f} dB  S21 {20 * math.log10(abs(network.s[0, 1, 0])):.2f} dB  "
                  f"maximum available gain {float(network.max_gain[0]):.4f}")
            return 0
        if args.verb == "gate":
            if args.run is None:
                if args.out:
                    raise FrontEndError("--out writes the load of a gate_load run, so it needs --run")
                print(f"gate load of the schematic at tt: {gate_load().describe()}")
                return 0
            gate = gate_load_from_run(args.run)
            print(f"gate load of {args.run}: {gate.describe()}")
            if args.against:
                print(f"load_change_pct = {load_change(gate, read_gate_load(args.against)[0]):.4g}")
            if args.out:
                write_gate_load(gate, args.out, "the gate_load bench on the extracted detector at tt")
                print(f"gate load in {args.out}")
            return 0
        command = "python3 -m bulrush.kq choose"
        if args.gate_capacitance:
            gate, source = GateLoad(capacitance=_quantity(args.gate_capacitance)), "estimate"
            command += f" --gate-capacitance {args.gate_capacitance}"
        else:
            gate, source = read_gate_load()
        if args.keep_unmet:
            command += " --keep-unmet"
        front = choose(gate)
        text, figures = report(front)
        print(text)
        if not meets(figures) and not args.keep_unmet:
            raise FrontEndError("no choice meets the front-end targets with this gate load: " + ", ".join(misses(figures)))
        Path(args.out).write_text(spice_values(front, source, figures, command))
        print(f"values in {args.out}")
        return 0 if meets(figures) else 1
    except FrontEndError as error:
        print(f"bulrush.kq: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
