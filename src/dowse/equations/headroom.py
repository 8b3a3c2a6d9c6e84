"""Headroom of the core: VDD_MIN, the sink floors, the window of v(IP) and the DC rule of IP."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from dowse import kit
from dowse.equations import loops
from dowse.equations.core import CoreSizes, Sink, Stage, lookups, operating_point
from dowse.devices.lookup import Lookup
from dowse.devices.tables import TableError

PEAK_V = 0.2
FLAT_SHARE = 0.003
SATURATION_VDS = 0.2
VSB_TOP = 1.0
CORES = ("folded", "level_shift")


class HeadroomError(ValueError):
    pass


def vdd_min(vgs: float, vsat: float) -> float:
    """Least supply of the reference's core, VDD_MIN = VGS + 2 VSAT."""
    for name, value in (("VGS", vgs), ("VSAT", vsat)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise HeadroomError(f"{name} must be a non-negative voltage, not {value!r}")
    return vgs + 2 * vsat


def reference_vdd_min(sizes: CoreSizes, corner: kit.Corner) -> float:
    """VDD_MIN with the M1 unit's VGS and the IX device's VSDsat at their own currents."""
    look = lookups(corner)
    m1 = operating_point(look["nmos"], sizes.follower, 0.3)
    ix = operating_point(look["pmos"], sizes.ix, SATURATION_VDS)
    return vdd_min(m1.vgs, ix.vdsat)


def peak_current(sizes: CoreSizes, frequency: float = loops.THD_HZ, peak: float = PEAK_V) -> float:
    """Peak current of the base capacitor at the THD point."""
    return 2 * math.pi * frequency * sizes.base_f * peak


# Sink floors

def sink_conductance(look: Lookup, sink: Sink, v: float) -> float:
    """Output conductance of a regulated sink with its output at v."""
    bottom = operating_point(look, sink.bottom, sink.bottom_vds)
    cascode = operating_point(look, sink.cascode, v - sink.bottom_vds, sink.bottom_vds)
    return loops.cascode_conductance(bottom.gds, cascode.gds, cascode.gm, cascode.gmb, sink.gain)


@dataclass(frozen=True)
class Floor:
    flat: float
    share: float


def floor_from_curve(v: np.ndarray, g: np.ndarray, share: float, flat_current: float,
                     swing: float = 2 * PEAK_V) -> Floor:
    """Lowest bottoms of a swing on an output conductance curve g(v).

    flat is the lowest bottom from which the current moves by at most flat_current over the
    swing and the conductance at mid-swing meets share; share is the lowest from which the
    conductance meets share over the whole swing. A floor that the curve cannot show is inf.
    """
    v = np.asarray(v, dtype=float)
    g = np.asarray(g, dtype=float)
    if v.ndim != 1 or v.shape != g.shape or len(v) < 3:
        raise HeadroomError("conductance curve needs matching voltage and conductance points")
    if not np.all(np.diff(v) > 0):
        raise HeadroomError("conductance curve voltages must rise")
    if not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise HeadroomError("conductance curve must be positive and finite")
    if not share > 0 or not flat_current > 0:
        raise HeadroomError("share and flat current must be positive")

    # fine grid, conductance interpolated in its logarithm
    fine = np.arange(v[0], v[-1] + 1e-12, 1e-4)
    log_g = np.interp(fine, v, np.log(g))
    conductance = np.exp(log_g)
    current = np.concatenate(([0.0], np.cumsum((conductance[1:] + conductance[:-1]) / 2 * np.diff(fine))))
    steps = int(round(swing / 1e-4))
    half = steps // 2
    if len(fine) <= steps:
        return Floor(math.inf, math.inf)

    bottoms = fine[:-steps]
    moved = current[steps:] - current[:-steps]
    mid = conductance[half:len(fine) - steps + half]
    flat_ok = (moved <= flat_current) & (mid <= share)

    # the whole swing meets share where every point above the bottom does
    above_ok = np.flip(np.logical_and.accumulate(np.flip(conductance <= share)))
    share_ok = above_ok[:-steps]

    def lowest(ok):
        # lowest bottom from which every higher bottom is fine too
        tail = np.flip(np.logical_and.accumulate(np.flip(ok)))
        if not tail.any():
            return math.inf
        return float(bottoms[int(np.argmax(tail))])

    return Floor(lowest(flat_ok), lowest(share_ok))


def sink_floor(look: Lookup, sink: Sink, share: float, flat_current: float, top: float,
               step: float = 0.005) -> Floor:
    low = sink.bottom_vds + 0.05
    v = np.arange(low, top + 1e-9, step)
    g = np.array([sink_conductance(look, sink, float(level)) for level in v])
    return floor_from_curve(v, g, share, flat_current)


# Input stages

def stage_range(look: dict[str, Lookup], stage: Stage, vdd: float) -> tuple[float, float]:
    """Common-mode range of an input stage, with both pairs where it has both."""
    ranges = []
    if stage.has_pmos:
        pair = operating_point(look["pmos"], stage.pmos_pair, 0.3)
        tail = operating_point(look["pmos"], stage.pmos_tail, SATURATION_VDS)
        fold = operating_point(look["nmos"], stage.nmos_fold, SATURATION_VDS)
        ranges.append((fold.vdsat + pair.vdsat - pair.vgs, vdd - tail.vdsat - pair.vgs))
    if stage.has_nmos:
        tail = operating_point(look["nmos"], stage.nmos_tail, SATURATION_VDS)
        low = tail.vdsat + operating_point(look["nmos"], stage.nmos_pair, 0.3, tail.vdsat).vgs
        fold = operating_point(look["pmos"], stage.pmos_fold, SATURATION_VDS)
        high = vdd
        for _ in range(6):
            source = min(max(high - operating_point(look["nmos"], stage.nmos_pair, 0.3, 0.0).vgs, 0.0), VSB_TOP)
            pair = operating_point(look["nmos"], stage.nmos_pair, 0.3, source)
            high = vdd - fold.vdsat - pair.vdsat + pair.vgs
        ranges.append((low, high))

    if len(ranges) == 1:
        return ranges[0]
    (low_a, high_a), (low_b, high_b) = sorted(ranges)
    if low_b <= high_a:
        return low_a, max(high_a, high_b)
    return max(ranges, key=lambda r: r[1] - r[0])


# Window

@dataclass
class Window:
    case: str
    vdd: float
    floors: dict[str, float] = field(default_factory=dict)
    ceilings: dict[str, float] = field(default_factory=dict)

    @property
    def low(self) -> float:
        return max(self.floors.values())

    @property
    def high(self) -> float:
        return min(self.ceilings.values())

    @property
    def width(self) -> float:
        return self.high - self.low

    @property
    def low_limit(self) -> str:
        return max(self.floors, key=self.floors.get)

    @property
    def high_limit(self) -> str:
        return min(self.ceilings, key=self.ceilings.get)


def fixed_point(level, top: float) -> float:
    """The v at which a limit that depends on v through VSB equals v."""
    def gap(v):
        return level(v) - v

    low, high = 0.0, top
    if gap(low) <= 0:
        return low
    if gap(high) >= 0:
        return high
    return brentq(gap, low, high, xtol=1e-6)


def window(sizes: CoreSizes, corner: kit.Corner, core: str = "folded",
           stage_kind: str = "complementary", rule: str = "flat",
           floors: dict[str, Floor] | None = None) -> Window:
    """Window of v(IP) at one corner for one core and input stage."""
    if core not in CORES:
        raise HeadroomError(f"core is one of {CORES}, not {core!r}")
    if rule not in ("flat", "share"):
        raise HeadroomError(f"sink rule is 'flat' or 'share', not {rule!r}")
    if stage_kind not in sizes.stages:
        raise HeadroomError(f"no input stage {stage_kind!r} in the sizes")
    look = lookups(corner)
    nmos, pmos = look["nmos"], look["pmos"]
    vdd = corner.vdd
    top = min(vdd, VSB_TOP)
    result = Window(corner.name, vdd)

    def follower_vsb(v):
        return 0.0 if sizes.follower_well == "isolated" else min(max(v, 0.0), VSB_TOP)

    # floors
    if floors is None:
        floors = sink_floors(sizes, corner)
    result.floors["ip_sink"] = getattr(floors["ip_sink"], rule)
    result.floors["vc_sink"] = getattr(floors["vc_sink"], rule)
    stage_low, stage_high = stage_range(look, sizes.stages[stage_kind], vdd)
    result.floors["input_stage"] = stage_low

    # ceilings
    ix = operating_point(pmos, sizes.ix, SATURATION_VDS)
    buffer = operating_point(pmos, sizes.buffer, SATURATION_VDS)
    gate_top = vdd - buffer.vdsat
    result.ceilings["gate"] = fixed_point(
        lambda v: gate_top - operating_point(nmos, sizes.follower, 0.3, follower_vsb(v)).vgs, top)
    result.ceilings["input_stage"] = stage_high

    if core == "folded":
        x = vdd - 2 * ix.vdsat
        m3 = operating_point(pmos, sizes.m3, SATURATION_VDS, min(vdd - x, VSB_TOP))
        result.ceilings["m3_vsd"] = x - m3.vdsat
        result.ceilings["m1_vds"] = fixed_point(
            lambda v: x - operating_point(nmos, sizes.follower, SATURATION_VDS, follower_vsb(v)).vdsat, top)
    else:
        def shift(v):
            return operating_point(nmos, sizes.level_shift, 0.3, min(max(v, 0.0), VSB_TOP)).vgs

        result.ceilings["level_shift"] = fixed_point(lambda v: vdd - 2 * ix.vdsat - shift(v), top)

        # M1's VDS is VGS3, which grows with v through the body effect
        def m1_short(v):
            return shift(v) - operating_point(nmos, sizes.follower, SATURATION_VDS,
                                              follower_vsb(v)).vdsat
        if m1_short(0.0) >= 0:
            result.floors["m1_vds"] = 0.0
        elif m1_short(top) < 0:
            result.floors["m1_vds"] = math.inf
        else:
            result.floors["m1_vds"] = brentq(m1_short, 0.0, top, xtol=1e-6)
    return result


def sink_floors(sizes: CoreSizes, corner: kit.Corner) -> dict[str, Floor]:
    nmos = lookups(corner)["nmos"]
    peak = peak_current(sizes)
    m = sizes.m
    top = min(corner.vdd, 0.9)
    return {
        "ip_sink": sink_floor(nmos, sizes.ip_sink, loops.IP_SHARES["ip_sink"],
                              FLAT_SHARE * (m + 1) * peak, top),
        "vc_sink": sink_floor(nmos, sizes.vc_sink, loops.IP_SHARES["vc_sink"] / (m + 1),
                              FLAT_SHARE * peak, top),
    }


# DC rule of IP

@dataclass(frozen=True)
class DcRule:
    kind: str
    value: float
    margin: float
    margins: dict[str, float]

    def level(self, vdd: float) -> float:
        return self.value if self.kind == "level" else self.value * vdd

    def describe(self) -> str:
        rule = (f"v(IP) = {self.value:.4f} V" if self.kind == "level"
                else f"v(IP) = {self.value:.5f} VDD")
        word = "margin" if self.margin >= 0 else "shortfall"
        return f"{rule}, {word} {abs(self.margin) * 1e3:.1f} mV"


def _check_windows(windows) -> list[Window]:
    windows = list(windows)
    if not windows:
        raise HeadroomError("no window given")
    for w in windows:
        for name, value in {**w.floors, **w.ceilings}.items():
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise HeadroomError(f"{w.case}: limit {name} = {value!r} is not a voltage")
        if not w.floors or not w.ceilings:
            raise HeadroomError(f"{w.case}: a window needs a floor and a ceiling")
        if not w.vdd > 0:
            raise HeadroomError(f"{w.case}: VDD must be positive")
    return windows


def margins_at(windows, kind: str, value: float, peak: float = PEAK_V) -> dict[str, float]:
    """Room beyond the swing at each case, negative where the swing does not fit."""
    result = {}
    for w in _check_windows(windows):
        level = value if kind == "level" else value * w.vdd
        result[w.case] = min(level - peak - w.low, w.high - peak - level)
    return result


def choose_rule(windows, peak: float = PEAK_V) -> tuple[DcRule, DcRule]:
    """The best fixed level and the best fixed fraction of VDD, the better one first."""
    windows = _check_windows(windows)
    for w in windows:
        if not (math.isfinite(w.low) and math.isfinite(w.high)):
            raise HeadroomError(f"{w.case}: the window has no finite edge ({w.low}, {w.high})")

    # fixed level, at the middle of the common part, on a 0.1 mV grid
    low = max(w.low for w in windows)
    high = min(w.high for w in windows)
    level = round((low + high) / 2, 4)
    level_margins = margins_at(windows, "level", level, peak)
    by_level = DcRule("level", level, min(level_margins.values()), level_margins)

    # fixed fraction: the least margin is concave in the fraction, so its peak lies where two
    # of the lines a + b*k cross
    lines = []
    for w in windows:
        lines.append((-peak - w.low, w.vdd))
        lines.append((w.high - peak, -w.vdd))
    candidates = {0.0, 1.0}
    for i, (a1, b1) in enumerate(lines):
        for a2, b2 in lines[i + 1:]:
            if b1 != b2:
                k = (a2 - a1) / (b1 - b2)
                if 0 <= k <= 1:
                    candidates.add(k)

    def least(k):
        return min(a + b * k for a, b in lines)

    fraction = round(max(candidates, key=least), 5)
    fraction_margins = margins_at(windows, "fraction", fraction, peak)
    by_fraction = DcRule("fraction", fraction, min(fraction_margins.values()), fraction_margins)

    if by_fraction.margin > by_level.margin:
        return by_fraction, by_level
    return by_level, by_fraction


# Cases

def cases() -> dict[str, kit.Corner]:
    return {**kit.CORNERS, **kit.CROSSINGS}


def windows(sizes: CoreSizes, core: str = "folded", stage_kind: str = "complementary",
            rule: str = "flat", floors: dict[str, dict[str, Floor]] | None = None) -> list[Window]:
    result = []
    for name, corner in cases().items():
        try:
            per_case = None if floors is None else floors[name]
            result.append(window(sizes, corner, core, stage_kind, rule, per_case))
        except TableError as error:
            raise HeadroomError(f"{name}: {error}") from None
    return result


# The design's choice: the folded core, constant-gm input stages and the flatness rule
CHOSEN = ("folded", "constant_gm", "flat")


def all_floors(sizes: CoreSizes) -> dict[str, dict[str, Floor]]:
    return {name: sink_floors(sizes, corner) for name, corner in cases().items()}


def chosen_rule(sizes: CoreSizes, floors: dict[str, dict[str, Floor]] | None = None) -> DcRule:
    """The DC rule of IP for the design's core, input stage and sink rule."""
    best, _ = choose_rule(windows(sizes, *CHOSEN, all_floors(sizes) if floors is None else floors))
    return best
