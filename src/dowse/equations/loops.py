"""Loop equations of the multiplier: NFL2, NFL1, the A2 term, the mirror and the conductance budget."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from dowse.equations.core import Device, operating_point
from dowse.margins import LoopError, Margin, margin
from dowse.devices.tables import TableError

TARGET_MARGIN_DEG = 45.0
PHASE_ROW_DEG = 10.0
THD_HZ = 10e3


def _positive(name: str, value: float, allow_infinite: bool = False) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        raise LoopError(f"{name} must be a number, not {value!r}")
    if value <= 0 or (math.isinf(value) and not allow_infinite):
        raise LoopError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def lag(frequency, pole_hz):
    """Phase lag in radians of a real pole, zero for a pole at infinity."""
    if math.isinf(pole_hz):
        return np.zeros_like(np.asarray(frequency, dtype=float))
    return np.arctan(np.asarray(frequency, dtype=float) / pole_hz)


def pole(frequency, pole_hz):
    if math.isinf(pole_hz):
        return np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
    return 1.0 / (1.0 + 1j * np.asarray(frequency, dtype=float) / pole_hz)


# NFL2 and NFL1

@dataclass(frozen=True)
class LoopModel:
    """A1, its compensation, the buffer, the follower and the terminal, in SI units.

    gm_a1 is the input-stage transconductance, ro_a1 the output resistance of A1 (inf for an
    ideal integrator), cg the capacitance left on the compensation node and f_buffer the pole of
    the buffer driving the follower gates, f_level that of a first buffer stage. gm1 and gmb1 are those of the M1 unit, c the
    capacitance at vc, f_x the pole of node x (gm3/Cx) and cp the terminal's own capacitance.
    crc is the capacitance on the node between Rc and Cc.
    """

    gm_a1: float
    cc: float
    rc: float
    cg: float
    gm1: float
    c: float
    m: int
    gmb1: float = 0.0
    ro_a1: float = math.inf
    f_fold: float = math.inf
    f_buffer: float = math.inf
    f_level: float = math.inf
    f_x: float = math.inf
    cp: float = 0.0
    cext: float = 10e-12
    crc: float = 0.0
    row: object = None

    def __post_init__(self):
        for name in ("gm_a1", "cc", "rc", "gm1", "c"):
            _positive(name, getattr(self, name))
        for name in ("ro_a1", "f_fold", "f_buffer", "f_level", "f_x"):
            _positive(name, getattr(self, name), allow_infinite=True)
        for name in ("cg", "gmb1", "cp", "cext", "crc"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or value < 0 or math.isinf(value):
                raise LoopError(f"{name} must be zero or positive, not {value!r}")
        if not isinstance(self.m, int) or self.m < 1:
            raise LoopError(f"m must be a positive integer, not {self.m!r}")
        if self.row is not None and not callable(self.row):
            raise LoopError(f"row must be the M2 row's current over ic as a function of frequency, "
                            f"not {self.row!r}")

    @property
    def follower_pole_hz(self) -> float:
        return (self.gm1 + self.gmb1) / (2 * math.pi * self.c)

    @property
    def fu_hz(self) -> float:
        """Unity-gain frequency of T2 taken as an integrator."""
        return self.gm_a1 * self.gm1 / ((self.gm1 + self.gmb1) * 2 * math.pi * self.cc)

    @property
    def rc_cg_pole_hz(self) -> float:
        return math.inf if self.cg == 0 else 1 / (2 * math.pi * self.rc * self.cg)

    @property
    def ratio(self) -> float:
        """(m+1)C/(Cp + Cext), the gain NFL1 has over NFL2."""
        return math.inf if self.cp + self.cext == 0 else (self.m + 1) * self.c / (self.cp + self.cext)


def rc_on_follower_pole(gm1: float, gmb1: float, c: float, cc: float) -> float:
    """The Rc that puts the Rc·Cc zero on the follower pole."""
    return c / ((gm1 + gmb1) * cc)


def output_impedance(model: LoopModel, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    # the node between Rc and Cc carries crc, in parallel with Rc
    branch = model.rc / (1.0 + s * model.rc * model.crc) + 1.0 / (s * model.cc)
    admittance = s * model.cg + 1.0 / branch
    if not math.isinf(model.ro_a1):
        admittance = admittance + 1.0 / model.ro_a1
    return 1.0 / admittance


def follower(model: LoopModel, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return model.gm1 / (model.gm1 + model.gmb1 + s * model.c)


def t2(model: LoopModel, frequency):
    """Loop gain of NFL2, IP voltage-driven, cut at the gate line."""
    return (model.gm_a1 * output_impedance(model, frequency) * pole(frequency, model.f_fold)
            * pole(frequency, model.f_buffer) * pole(frequency, model.f_level)
            * follower(model, frequency))


def t1(model: LoopModel, frequency):
    """Loop gain of NFL1, IP on Cp + Cext and a current source.

    The current the multiplier returns to IP passes node x, so the part of the loop through the
    terminal carries the x pole as well. The M2 row carries row(f)·ic beside M1's ic, so
    T1 = T2·(1 + C/(Cp + Cext)·(1 + row)). Without row A2 is ideal, the row carries m·ic and the
    factor is (m+1)·C/(Cp + Cext); row_held gives the plan's m·TA2/(1 + TA2) (design review, DR-22).
    """
    if model.cp + model.cext == 0:
        raise LoopError("NFL1 needs some capacitance at IP")
    if model.row is None:
        factor = model.ratio
    else:
        share = np.asarray(model.row(np.asarray(frequency, dtype=float)), dtype=complex)
        factor = model.c / (model.cp + model.cext) * (1 + share)
    return t2(model, frequency) * (1 + factor * pole(frequency, model.f_x))


def row_held(m: int, ta2):
    """The M2 row's current over ic when A2 holds s2 with loop gain TA2 and nothing else sits on
    s2: m·TA2/(1 + TA2)."""
    def share(frequency):
        loop = np.asarray(ta2(np.asarray(frequency, dtype=float)), dtype=complex)
        return m * loop / (1 + loop)
    return share


def closed(model: LoopModel, frequency):
    """H(s) = vc/v(IP) = T2/(1 + T2)."""
    loop = t2(model, frequency)
    return loop / (1 + loop)


def phase_error_deg(model: LoopModel, frequency: float = 100e3) -> float:
    """Lag of the IP admittance behind 90 degrees: H and the x pole."""
    error = -np.angle(closed(model, frequency) * pole(frequency, model.f_x), deg=True)
    return float(error)


# Margins

def t2_margin(model: LoopModel) -> Margin:
    return margin(lambda f: t2(model, f))


def t1_margin(model: LoopModel) -> Margin:
    return margin(lambda f: t1(model, f))


def lag_sum_deg(model: LoopModel, frequency: float) -> float:
    """Sum of the lags of every non-dominant pole at one frequency."""
    poles = (model.f_buffer, model.f_level, model.f_fold, model.f_x, model.rc_cg_pole_hz)
    return float(sum(math.degrees(float(lag(frequency, p))) for p in poles))


def least_cext(model: LoopModel, target_deg: float = TARGET_MARGIN_DEG,
               highest: float = 1e-6) -> float:
    """Least Cext for target_deg of margin in T1, found by bisection on a rising margin."""
    def excess(cext):
        return t1_margin(replace(model, cext=cext)).margin_deg - target_deg

    if t2_margin(model).margin_deg <= target_deg:
        raise LoopError(f"T2 has no more than {target_deg:g} degrees, so no Cext gives T1 that much")
    if excess(highest) < 0:
        raise LoopError(f"T1 stays below {target_deg:g} degrees up to Cext = {highest:g} F")
    if model.cp > 0 and excess(0.0) >= 0:
        return 0.0
    low = 1e-16
    if excess(low) >= 0:
        return low
    return float(brentq(excess, low, highest, xtol=1e-16, rtol=1e-6))


def least_fu(model: LoopModel, budget_deg: float, frequency: float = 100e3,
             other_deg: float = 0.0) -> float:
    """Least fu of T2 that keeps the phase error at frequency, plus other_deg, within budget_deg.

    fu is set through gm_a1 with every other part of the model held.
    """
    if other_deg >= budget_deg:
        raise LoopError(f"{other_deg:.2f} degrees of other lag leave nothing of {budget_deg:g}")

    def excess(log_fu):
        gm = math.exp(log_fu) / model.fu_hz * model.gm_a1
        return phase_error_deg(replace(model, gm_a1=gm), frequency) + other_deg - budget_deg

    low, high = math.log(frequency), math.log(1e4 * frequency)
    if excess(high) > 0:
        raise LoopError(f"no fu up to {1e4 * frequency:g} Hz keeps the error within {budget_deg:g} degrees")
    if excess(low) <= 0:
        return frequency
    return math.exp(brentq(excess, low, high, xtol=1e-9))


# A2, the m-ratio loop

def a2_admittance(m: int, gm1: float, gain_dc: float, pole_hz: float, frequency):
    """Admittance that finite A2 gain adds at IP, m·gm1/(1 + A2(jw))."""
    _positive("gm1", gm1)
    _positive("A2 gain", gain_dc)
    _positive("A2 pole", pole_hz)
    a2 = gain_dc * pole(frequency, pole_hz)
    return m * gm1 / (1 + a2)


def a2_terms(m: int, gm1: float, gain_dc: float, pole_hz: float, frequency: float,
             ceq: float) -> tuple[float, float]:
    """The A2 conductance (S) and the relative Ceq error it adds at one frequency."""
    _positive("Ceq", ceq)
    admittance = complex(a2_admittance(m, gm1, gain_dc, pole_hz, frequency))
    return admittance.real, admittance.imag / (2 * math.pi * frequency * ceq)


def a2_gain_needed(m: int, gm1: float, share: float) -> float:
    """Least |A2| for the A2 term to stay within its share of the IP conductance."""
    _positive("gm1", gm1)
    _positive("share", share)
    return m * gm1 / share


def db(ratio: float) -> float:
    return 20 * math.log10(ratio)


# Conductance budget

@dataclass(frozen=True)
class Budget:
    total: float
    usable: float
    shares: dict[str, float]

    @property
    def reserve(self) -> float:
        return self.usable - sum(self.shares.values())


# Shares of the usable half at IP and IN, in parts of the 4.75 nS that 86 pF allow
IP_SHARES = {"vc_sink": 1.5e-9, "ip_sink": 1.0e-9, "m3_drain": 1.0e-9, "a2": 1.0e-9}
IN_SHARES = {"vr_sink": 1.5e-9, "in_source": 1.0e-9, "m5_drain": 1.0e-9}


def phase_conductance(ceq: float, frequency: float, phase_deg: float = PHASE_ROW_DEG) -> float:
    """Parallel conductance that turns the phase of Ceq by phase_deg at frequency."""
    _positive("Ceq", ceq)
    _positive("frequency", frequency)
    return 2 * math.pi * frequency * ceq * math.tan(math.radians(phase_deg))


def budget(least_ceq: float, frequency: float, shares: dict[str, float],
           held_back: float = 0.5) -> Budget:
    total = phase_conductance(least_ceq, frequency)
    usable = total * (1 - held_back)
    result = Budget(total, usable, dict(shares))
    if result.reserve < 0:
        raise LoopError(f"the shares add up to {sum(shares.values()) * 1e9:.2f} nS, past the "
                        f"usable {usable * 1e9:.2f} nS")
    return result


@dataclass(frozen=True)
class BudgetCheck:
    parts: dict[str, float]
    over: dict[str, float]
    total: float
    usable: float

    @property
    def ok(self) -> bool:
        return not self.over and self.total <= self.usable


def check_budget(parts: dict[str, float], plan: Budget) -> BudgetCheck:
    """Each part against its share, and the sum against the usable half."""
    missing = set(plan.shares) - set(parts)
    unknown = set(parts) - set(plan.shares)
    if missing or unknown:
        raise LoopError(f"budget parts do not match the shares: missing {sorted(missing)}, "
                        f"unknown {sorted(unknown)}")
    for name, value in parts.items():
        if not isinstance(value, (int, float)) or math.isnan(value) or value < 0 or math.isinf(value):
            raise LoopError(f"{name} = {value!r} is not a conductance")
    over = {name: value - plan.shares[name] for name, value in parts.items()
            if value > plan.shares[name]}
    return BudgetCheck(dict(parts), over, sum(parts.values()), plan.usable)


def least_ceq(ceq_nominal: float, cap_factors, circuit_error: float = 0.045) -> float:
    """Least Ceq of any corner: the cmim corner times the circuit's own allowance."""
    factors = list(cap_factors)
    if not factors:
        raise LoopError("no capacitor corner given")
    return ceq_nominal * min(factors) * (1 - circuit_error)


def budgeted_gds(gds_model: float, gds_nmos: float, kind: str) -> float:
    """A PMOS output conductance is taken at the greater of the model's and the NMOS value
    at the same L and gm/ID, because the kit's lv PMOS model gives too little."""
    if kind not in ("nmos", "pmos"):
        raise LoopError(f"unknown device kind {kind!r}")
    for name, value in (("model gds", gds_model), ("NMOS gds", gds_nmos)):
        if not isinstance(value, (int, float)) or math.isnan(value) or value < 0 or math.isinf(value):
            raise LoopError(f"{name} = {value!r} is not a conductance")
    return max(gds_model, gds_nmos) if kind == "pmos" else gds_model


def device_gds(look: dict, device: Device, vds: float, vsb: float = 0.0) -> float:
    """Output conductance of a device as the budget takes it.

    A PMOS is read at the greater of its own gds and the NMOS gds per amp at the same L and
    gm/ID, because the kit's lv PMOS model gives too little.
    """
    point = operating_point(look[device.kind], device, vds, vsb)
    if device.kind == "nmos":
        return point.gds
    nmos = look["nmos"]
    gm_id = point.gm / device.current
    per_amp = (nmos("gds", device.l_um, vds=vds, vsb=vsb, gm_id=gm_id)
               / nmos("id", device.l_um, vds=vds, vsb=vsb, gm_id=gm_id))
    return budgeted_gds(point.gds, per_amp * device.current, "pmos")



def cascode_conductance(gds_bottom: float, gds_cascode: float, gm_cascode: float,
                        gmb_cascode: float = 0.0, gain: float = 0.0) -> float:
    """Output conductance of a cascode whose gate is boosted with gain (0 for a plain one)."""
    for name, value in (("gds_bottom", gds_bottom), ("gds_cascode", gds_cascode),
                        ("gm_cascode", gm_cascode)):
        _positive(name, value)
    resistance = (1 / gds_cascode + 1 / gds_bottom
                  + (gm_cascode * (1 + gain) + gmb_cascode) / (gds_cascode * gds_bottom))
    return 1 / resistance


def common_gate_conductance(g_source: float, gds: float, gm: float, gmb: float = 0.0) -> float:
    """Drain conductance of a common-gate device whose source sees g_source."""
    _positive("source conductance", g_source)
    return cascode_conductance(g_source, gds, gm, gmb, 0.0)


# The M4/M5 mirror

def mirror_pole_hz(gm4: float, cgg4: float, cdd4: float, m: int) -> float:
    """Pole of the diode M4 loaded by its own gate, M5's m+1 units and its drain."""
    _positive("gm4", gm4)
    _positive("cgg4", cgg4)
    if cdd4 < 0:
        raise LoopError(f"cdd4 must not be negative, not {cdd4!r}")
    return gm4 / (2 * math.pi * ((m + 2) * cgg4 + cdd4))


def ratio_error(delta_vds: float, gds: float, current: float) -> float:
    """Relative current error of the output device at delta_vds more VDS than the input."""
    _positive("current", current)
    if gds < 0 or math.isnan(gds) or math.isinf(gds):
        raise LoopError(f"gds = {gds!r} is not a conductance")
    return delta_vds * gds / current


# Input stages over the swing

def tail_current(look, tail, headroom: float) -> float:
    """Current of a tail device, biased for its nominal current in saturation, at headroom."""
    if headroom <= 0:
        return 0.0
    gate = operating_point(look, tail, 0.6).vgs
    lowest = 0.05
    per_um = look("id", tail.l_um, vgs=gate, vds=max(min(headroom, 1.32), lowest), vsb=0.0)
    scale = min(headroom / lowest, 1.0)
    return per_um * tail.w_um * scale


def pair_gm(look, pair, tail, vdd: float, v: float, kind: str, budget: float | None = None) -> float:
    """Transconductance of one pair at common mode v, its tail current set by the tail's headroom.

    budget, where given, caps the tail current (the share a current switch leaves the pair).
    """
    limit = tail.current if budget is None else budget

    def point(current):
        half = Device(pair.kind, pair.w_um, pair.l_um, current / 2)
        source = v - operating_point(look, half, 0.3, 0.0).vgs if kind == "nmos" else 0.0
        return operating_point(look, half, 0.3, min(max(source, 0.0), 1.0))

    # A pair below 1% of its tail current, or below the table's leakage floor, is taken as off.
    current = limit
    try:
        for _ in range(4):
            if current <= 0.01 * tail.current:
                return 0.0
            vgs = point(current).vgs
            headroom = (v - vgs) if kind == "nmos" else (vdd - v - vgs)
            current = min(tail_current(look, tail, headroom), limit)
        if current <= 0.01 * tail.current:
            return 0.0
        return point(current).gm
    except TableError:
        if current < 0.1 * tail.current:
            return 0.0
        raise


def stage_gm(look: dict, stage, vdd: float, v: float) -> float:
    """Transconductance of an input stage at common mode v.

    A constant-gm stage is taken as a current switch that hands the PMOS tail's lost current to
    the NMOS pair, so the two tails add up to one.
    """
    gm = 0.0
    if stage.kind in ("pmos", "complementary", "constant_gm"):
        gm_p = pair_gm(look["pmos"], stage.pmos_pair, stage.pmos_tail, vdd, v, "pmos")
        gm += gm_p
    if stage.kind in ("nmos", "complementary"):
        gm += pair_gm(look["nmos"], stage.nmos_pair, stage.nmos_tail, vdd, v, "nmos")
    if stage.kind == "constant_gm":
        headroom = vdd - v - operating_point(
            look["pmos"], Device("pmos", stage.pmos_pair.w_um, stage.pmos_pair.l_um,
                                 stage.pmos_tail.current / 2), 0.3).vgs
        left = stage.pmos_tail.current - min(tail_current(look["pmos"], stage.pmos_tail, headroom),
                                             stage.pmos_tail.current)
        if left > 0:
            gm += pair_gm(look["nmos"], stage.nmos_pair, stage.nmos_tail, vdd, v, "nmos", budget=left)
    return gm


def gm_range(look: dict, stage, vdd: float, low: float, high: float, points: int = 41) -> tuple[float, float]:
    """Least and greatest stage gm over a swing from low to high."""
    if not high > low:
        raise LoopError(f"swing from {low} to {high} V is empty")
    values = [stage_gm(look, stage, vdd, float(v)) for v in np.linspace(low, high, points)]
    if min(values) <= 0:
        raise LoopError(f"the input stage turns off inside the swing {low:.3f} to {high:.3f} V")
    return min(values), max(values)
