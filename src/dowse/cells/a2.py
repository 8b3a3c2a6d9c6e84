"""A2, the amplifier that holds M2's source s2 on vc, sized from the gm/ID tables.

A2 has an NMOS and a PMOS input pair folded into one cascode stage, each of whose four
cascodes has a one-transistor booster of its own, and a common-source NMOS output MO that sinks
the M2 row's current from s2.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dowse import kit, spec
from dowse.cells import common
from dowse.devices import mismatch
from dowse.equations import headroom, loops
from dowse.simulation import extracted, spice
from dowse.cells.common import CMIM_F_PER_UM2, GRID_UM, Part, scaled, um
from dowse.equations.core import (CoreError, CoreSizes, Device, Stage, first_sizes, lookups,
                        operating_point, sized)
from dowse.devices.tables import TableError

CELL = "capmult_a2"
PORTS = ("inp", "inn", "out", "ibias", "VDD", "VSS")
TERM_HZ = 100.0


class A2Error(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """The free choices of A2."""

    i_ref: float = 0.25e-6
    i_tail: float = 0.5e-6
    i_sink: float = 0.5e-6
    i_booster: float = 0.1e-6
    cc: float = 0.1e-12
    pair_gm_id: float = 24.0
    nmos_pair_gm_id: float = 26.0
    pair_l: float = 2.0
    mirror_gm_id: float = 22.0
    pmos_mirror_gm_id: float = 12.0
    mirror_l: float = 8.0
    load_gm_id: float = 10.0
    load_l: float = 2.0
    cascode_gm_id: float = 20.0
    cascode_l: float = 1.0
    booster_gm_id: float = 20.0
    booster_l: float = 2.0
    out_gm_id: float = 10.0
    out_l: float = 1.0

    def __post_init__(self):
        common.check_positive(vars(self), A2Error)
        if self.i_sink <= self.i_tail / 2:
            raise A2Error(f"each folding sink must carry more than half the tail: "
                          f"{self.i_sink:g} A against {self.i_tail / 2:g} A")


@dataclass(frozen=True)
class A2Sizes:
    plan: Plan
    parts: tuple[Part, ...]
    cc_side_um: float
    out_current: float

    def part(self, name: str) -> Part:
        return common.find_part(self.parts, name, CELL, A2Error)

    @property
    def cc(self) -> float:
        return self.cc_side_um ** 2 * CMIM_F_PER_UM2


def size(plan: Plan, core: CoreSizes) -> A2Sizes:
    """Every device of A2 from the plan at tt and 27 C, with MO at the M2 row's current."""
    out_current = core.m * core.ib
    try:
        n_ref = sized("nmos", plan.i_ref, plan.mirror_gm_id, plan.mirror_l)
        p_ref = sized("pmos", plan.i_ref, plan.pmos_mirror_gm_id, plan.mirror_l)
        p_load = sized("pmos", plan.i_sink, plan.load_gm_id, plan.load_l)
        n_pair = sized("nmos", plan.i_tail / 2, plan.nmos_pair_gm_id, plan.pair_l)
        p_pair = sized("pmos", plan.i_tail / 2, plan.pair_gm_id, plan.pair_l)
        branch = plan.i_sink - plan.i_tail / 2
        n_cascode = sized("nmos", branch, plan.cascode_gm_id, plan.cascode_l)
        p_cascode = sized("pmos", branch, plan.cascode_gm_id, plan.cascode_l)
        n_booster = sized("nmos", plan.i_booster, plan.booster_gm_id, plan.booster_l)
        p_booster = sized("pmos", plan.i_booster, plan.booster_gm_id, plan.booster_l)
        out = sized("nmos", out_current, plan.out_gm_id, plan.out_l)
    except CoreError as error:
        raise A2Error(str(error)) from None
    cc_side = round(math.sqrt(plan.cc / CMIM_F_PER_UM2) / GRID_UM) * GRID_UM
    quarter = plan.i_tail / 4

    parts = [
        # bias from the reference current into ibias
        Part("MB1", n_ref, ("ibias", "ibias", "VSS", "VSS")),
        Part("MB2", n_ref, ("vbp", "ibias", "VSS", "VSS")),
        Part("MB3", p_ref, ("vbp", "vbp", "VDD", "VDD")),
        # input pairs, each device in two halves for a common centroid; the B side takes inp
        Part("MPT", scaled(p_ref, plan.i_tail), ("tp", "vbp", "VDD", "VDD")),
        Part("MPA_1", scaled(p_pair, quarter), ("fa", "inn", "tp", "tp")),
        Part("MPA_2", scaled(p_pair, quarter), ("fa", "inn", "tp", "tp")),
        Part("MPB_1", scaled(p_pair, quarter), ("fb", "inp", "tp", "tp")),
        Part("MPB_2", scaled(p_pair, quarter), ("fb", "inp", "tp", "tp")),
        Part("MNT", scaled(n_ref, plan.i_tail), ("tn", "ibias", "VSS", "VSS")),
        Part("MNA_1", scaled(n_pair, quarter), ("pa", "inn", "tn", "VSS")),
        Part("MNA_2", scaled(n_pair, quarter), ("pa", "inn", "tn", "VSS")),
        Part("MNB_1", scaled(n_pair, quarter), ("pb", "inp", "tn", "VSS")),
        Part("MNB_2", scaled(n_pair, quarter), ("pb", "inp", "tn", "VSS")),
        # folding stage with a cascoded PMOS mirror, every cascode regulated by its own booster
        Part("MN3", scaled(n_ref, plan.i_sink), ("fa", "ibias", "VSS", "VSS")),
        Part("MN4", scaled(n_ref, plan.i_sink), ("fb", "ibias", "VSS", "VSS")),
        Part("MN5", n_cascode, ("oa", "gna", "fa", "VSS")),
        Part("MN6", n_cascode, ("h", "gnb", "fb", "VSS")),
        Part("MP3", p_load, ("pa", "oa", "VDD", "VDD")),
        Part("MP4", p_load, ("pb", "oa", "VDD", "VDD")),
        Part("MP5", p_cascode, ("oa", "gpa", "pa", "VDD")),
        Part("MP6", p_cascode, ("h", "gpb", "pb", "VDD")),
        Part("MGNA", n_booster, ("gna", "fa", "VSS", "VSS")),
        Part("MGNB", n_booster, ("gnb", "fb", "VSS", "VSS")),
        Part("MGNA_L", scaled(p_ref, plan.i_booster), ("gna", "vbp", "VDD", "VDD")),
        Part("MGNB_L", scaled(p_ref, plan.i_booster), ("gnb", "vbp", "VDD", "VDD")),
        Part("MGPA", p_booster, ("gpa", "pa", "VDD", "VDD")),
        Part("MGPB", p_booster, ("gpb", "pb", "VDD", "VDD")),
        Part("MGPA_L", scaled(n_ref, plan.i_booster), ("gpa", "ibias", "VSS", "VSS")),
        Part("MGPB_L", scaled(n_ref, plan.i_booster), ("gpb", "ibias", "VSS", "VSS")),
        # common-source output into the M2 row's sources
        Part("MO", out, ("out", "h", "VSS", "VSS")),
    ]
    return A2Sizes(plan, tuple(parts), cc_side, out_current)


def design_sizes(design: spec.DesignSpec, plan: Plan | None = None) -> A2Sizes:
    return size(plan or Plan(), first_sizes(design))


# Netlist

def netlist(sizes: A2Sizes, source: str) -> str:
    lines = [f"* {CELL}: written by dowse.cells.a2 from {source}, do not edit",
             f".subckt {CELL} {' '.join(PORTS)}", *common.transistor_lines(sizes.parts)]
    side = um(sizes.cc_side_um)
    lines.append(f"XCC h VSS cap_cmim w={side} l={side}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# Predictions

X_DROP = 0.2  # x sits this far below VDD in the cell benches
SOLVE_STEPS = 4
# Nets of the drawn cell behind each node of the model. Where the model has one node for a
# matched pair of nets, it takes the worse of the two.
NODES = {"h": ("h",), "s2": ("out",), "fold_n": ("fa", "fb"), "fold_p": ("pa", "pb"),
         "booster_n": ("gna", "gnb"), "booster_p": ("gpa", "gpb"), "mirror": ("oa",)}

MARGIN_TOLERANCE_DEG = 5.0
GAIN_TOLERANCE_DB = 3.0
FU_TOLERANCE = 0.10
OFFSET_TOLERANCE = 0.3
TERM_FACTOR = 2.0


@dataclass(frozen=True)
class Point:
    """A2 in its loop with the M2 row at one common-mode level."""

    level: float
    gm_in: float
    k: float
    r_h: float
    c_h: float
    t0: float
    pole_hz: float
    fu_hz: float
    f_s2: float
    f_fold_n: float
    f_fold_p: float
    f_mirror: float
    margin_deg: float
    h: float
    fb: float
    pb: float
    stack_n: float
    stack_p: float
    gds_out: float
    gm1_total: float

    def loop(self, frequency: float) -> complex:
        """Loop gain below the non-dominant poles."""
        return self.t0 / complex(1, frequency / self.pole_hz)

    def gain_db(self, frequency: float = TERM_HZ) -> float:
        return loops.db(abs(self.loop(frequency)))


def stage(sizes: A2Sizes) -> Stage:
    plan = sizes.plan
    return Stage("complementary",
                 nmos_pair=Device("nmos", 2 * sizes.part("MNA_1").width, plan.pair_l, plan.i_tail / 2),
                 pmos_pair=Device("pmos", 2 * sizes.part("MPA_1").width, plan.pair_l, plan.i_tail / 2),
                 nmos_tail=sizes.part("MNT").device, pmos_tail=sizes.part("MPT").device,
                 nmos_fold=sizes.part("MN3").device, pmos_fold=sizes.part("MP3").device)


def mirrored(look, device: Device, reference: Device, vds: float) -> float:
    """Current of a device whose gate sits on a diode that carries the reference's current."""
    vgs = operating_point(look, reference, 0.4).vgs
    vgs = operating_point(look, reference, vgs).vgs
    return look("id", device.l_um, vgs=vgs, vds=vds, vsb=0.0) * device.w_um


def _gds(look, device: Device, vds: float, vsb: float, budgeted: bool) -> float:
    if budgeted:
        return loops.device_gds(look, device, vds, vsb)
    return operating_point(look[device.kind], device, vds, vsb).gds


def point(sizes: A2Sizes, core: CoreSizes, corner_name: str, level: float, gm_in: float,
          budgeted: bool = False, loads: dict[str, float] | None = None) -> Point:
    """A2's loop at common mode level, with the input stage's gm given.

    budgeted takes every PMOS output conductance at the NMOS value where that is greater, and
    loads adds the extracted wiring capacitance on each node of NODES.
    """
    loads = common.wiring(loads, NODES, A2Error)
    corner = kit.CORNERS[corner_name]
    look = lookups(corner)
    nmos, pmos = look["nmos"], look["pmos"]
    vdd = corner.vdd
    m = core.m

    def part(name: str, current: float | None = None) -> Device:
        """A device as drawn, at its design current or the one given."""
        item = sizes.part(name)
        return Device(item.device.kind, item.width, item.device.l_um, current or item.device.current)

    # the M2 row's sources, each unit at M1's current with its bulk on vc
    unit = operating_point(nmos, core.follower, vdd - X_DROP - level)
    out = operating_point(nmos, part("MO"), level)
    gds_out = _gds(look, part("MO"), level, 0.0, budgeted)
    g_s2 = m * (unit.gm + unit.gmb + unit.gds) + gds_out
    k = out.gm / g_s2
    h = out.vgs

    # both cascodes carry what the sinks leave of the PMOS pair's tail at this level
    pair_p = Device("pmos", 2 * sizes.part("MPB_1").width, sizes.plan.pair_l, sizes.plan.i_tail / 2)
    pair_p_point = operating_point(pmos, pair_p, 0.3)
    tail_p = min(loops.tail_current(pmos, part("MPT"), vdd - level - pair_p_point.vgs), sizes.plan.i_tail)
    pair_n = Device("nmos", 2 * sizes.part("MNB_1").width, sizes.plan.pair_l, sizes.plan.i_tail / 2)
    pair_n_point = operating_point(nmos, pair_n, 0.3)
    tail_n = max(level - pair_n_point.vgs, 0.0)

    # NMOS side: the booster's VGS sets fb and MN6 sits between fb and h. The booster's current
    # is its load's at the level that the booster leaves on gnb, so the three are solved together.
    booster_current = sizes.plan.i_booster
    gnb = vdd / 2
    for _ in range(SOLVE_STEPS):
        fb = operating_point(nmos, part("MGNB", booster_current), gnb).vgs
        sink_current = mirrored(nmos, part("MN4"), part("MB1"), fb)
        branch = max(sink_current - tail_p / 2, 0.02 * sink_current)
        point_n = operating_point(nmos, part("MN6", branch), max(h - fb, 0.05), fb)
        gnb = fb + point_n.vgs
        booster_current = mirrored(pmos, part("MGNB_L"), part("MB3"), max(vdd - gnb, 0.05))
    booster_n = part("MGNB", booster_current)
    booster_point = operating_point(nmos, booster_n, gnb)
    gain_n = booster_point.gm / (booster_point.gds
                                 + _gds(look, part("MGNB_L", booster_current), vdd - gnb, 0.0, budgeted))
    sink_n = part("MN4", sink_current)
    bottom_n = (_gds(look, sink_n, fb, 0.0, False)
                + _gds(look, Device("pmos", pair_p.w_um, pair_p.l_um, max(tail_p, 1e-9) / 2),
                       max(level + pair_p_point.vgs - fb, 0.05), 0.0, budgeted))
    g_n = loops.cascode_conductance(bottom_n, point_n.gds, point_n.gm, point_n.gmb, gain_n)

    # PMOS side: the same about pb
    booster_current = sizes.plan.i_booster
    gpb = vdd / 2
    for _ in range(SOLVE_STEPS):
        pb = vdd - operating_point(pmos, part("MGPB", booster_current), max(vdd - gpb, 0.05)).vgs
        point_p = operating_point(pmos, part("MP6", branch), max(pb - h, 0.05), vdd - pb)
        gpb = pb - point_p.vgs
        booster_current = mirrored(nmos, part("MGPB_L"), part("MB1"), max(gpb, 0.05))
    booster_p = part("MGPB", booster_current)
    booster_p_point = operating_point(pmos, booster_p, vdd - gpb)
    gain_p = booster_p_point.gm / (_gds(look, booster_p, vdd - gpb, 0.0, budgeted)
                                   + _gds(look, part("MGPB_L", booster_current), max(gpb, 0.05), 0.0, False))
    load_p = part("MP4", branch + sizes.plan.i_tail / 2)
    bottom_p = (_gds(look, load_p, vdd - pb, 0.0, budgeted)
                + _gds(look, pair_n, max(pb - tail_n, 0.05), tail_n, False))
    gds_cascode_p = _gds(look, part("MP6", branch), max(pb - h, 0.05), vdd - pb, budgeted)
    g_p = loops.cascode_conductance(bottom_p, gds_cascode_p, point_p.gm, point_p.gmb, gain_p)

    # the dominant pole at h
    r_h = 1 / (g_n + g_p)
    c_h = sizes.cc * kit.CAP_FACTOR[corner.cap] + out.cgg + point_n.cdd + point_p.cdd + loads["h"]
    t0 = gm_in * r_h * k
    pole_hz = 1 / (2 * math.pi * r_h * c_h)
    fu_hz = gm_in * k / (2 * math.pi * c_h)

    # The other poles: s2, the mirror (a doublet with its zero at twice the pole) and both fold
    # nodes. Each fold node's conductance is its cascode's gm times one plus its booster's gain,
    # which at fu is the booster's unity-gain frequency over fu.
    c_s2 = m * unit.cgg + out.cdd + pair_n_point.cgg / 2 + pair_p_point.cgg / 2 + loads["s2"]
    f_s2 = g_s2 / (2 * math.pi * c_s2)
    load_n = operating_point(pmos, part("MGNB_L", booster_n.current), vdd - gnb)
    boost_n = booster_point.gm / (2 * math.pi * (point_n.cgg + booster_point.cdd + load_n.cdd
                                                 + loads["booster_n"]))
    sink_point = operating_point(nmos, sink_n, fb)
    f_fold_n = (point_n.gm * (1 + boost_n / fu_hz)
                / (2 * math.pi * (sink_point.cdd + pair_p_point.cdd / 2 + point_n.cgg + booster_point.cgg
                                  + loads["fold_n"])))
    load_b = operating_point(nmos, part("MGPB_L", booster_p.current), max(gpb, 0.05))
    boost_p = booster_p_point.gm / (2 * math.pi * (point_p.cgg + booster_p_point.cdd + load_b.cdd
                                                   + loads["booster_p"]))
    load_point = operating_point(pmos, load_p, vdd - pb)
    f_fold_p = (point_p.gm * (1 + boost_p / fu_hz)
                / (2 * math.pi * (load_point.cdd + pair_n_point.cdd / 2 + point_p.cgg + booster_p_point.cgg
                                  + loads["fold_p"])))
    f_mirror = load_point.gm / (2 * math.pi * (2 * load_point.cgg + point_n.cdd + point_p.cdd + loads["mirror"]))

    def lag(pole):
        return math.degrees(math.atan(fu_hz / pole))

    margin = (90 - lag(f_s2) - lag(f_fold_n) - lag(f_fold_p)
              - (lag(f_mirror) - lag(2 * f_mirror)))
    return Point(level=level, gm_in=gm_in, k=k, r_h=r_h, c_h=c_h, t0=t0, pole_hz=pole_hz, fu_hz=fu_hz,
                 f_s2=f_s2, f_fold_n=f_fold_n, f_fold_p=f_fold_p, f_mirror=f_mirror, margin_deg=margin,
                 h=h, fb=fb, pb=pb, stack_n=h - fb - point_n.vdsat, stack_p=pb - h - point_p.vdsat,
                 gds_out=gds_out, gm1_total=m * unit.gm)


def term(p: Point, m: int, base_f: float, frequency: float = TERM_HZ) -> complex:
    """Admittance that A2 adds at IP: the current MO must sink, over one plus the loop gain.

    MO sees v(s2) across its own drain conductance, and carries m times the base capacitor's
    current, so the error on s2 is driven by those two currents and not by v(vc).
    """
    omega = 2 * math.pi * frequency
    return complex(p.gds_out, -omega * m * base_f) / (1 + p.loop(frequency))


def plan_term(p: Point, frequency: float = TERM_HZ) -> float:
    """The plan's estimate of the same term, m·gm1/|A2|, which holds for an A2 with a voltage output."""
    return p.gm1_total / abs(p.loop(frequency))


@dataclass(frozen=True)
class Figures:
    corner: str
    level: float
    points: tuple[Point, ...]
    least: Point
    greatest: Point
    term_ns: float
    term_budgeted_ns: float
    plan_term_ns: float
    phase_100k_deg: float
    offset_mv: float


def offset_sigma(sizes: A2Sizes, corner_name: str, level: float, gm_n: float, gm_p: float) -> float:
    """Input offset sigma from the pairs, the sinks and the mirror, by Pelgrom's rule."""
    avt = {device: coefficient for device, (coefficient, _) in mismatch.load().items()}
    look = lookups(kit.CORNERS[corner_name])
    plan = sizes.plan
    gm_in = gm_n + gm_p
    if gm_in <= 0:
        raise A2Error(f"no input pair conducts at {level:.3f} V")

    def spread(part: str, sides: int = 1) -> float:
        device = sizes.part(part)
        area = device.width * sides * device.device.l_um
        return avt[device.device.kind] * math.sqrt(2 / area)

    sink = operating_point(look["nmos"], sizes.part("MN3").device, 0.2).gm
    load = operating_point(look["pmos"], sizes.part("MP3").device, 0.3).gm
    terms = [gm_n * spread("MNA_1", 2), gm_p * spread("MPA_1", 2), sink * spread("MN3"), load * spread("MP3")]
    return math.sqrt(sum(value ** 2 for value in terms)) / gm_in


def figures(sizes: A2Sizes, core: CoreSizes, corner_name: str, level: float,
            swing: float = headroom.PEAK_V, loads: dict[str, float] | None = None) -> Figures:
    loads = common.wiring(loads, NODES, A2Error)
    key = (sizes, core.m, core.ib, core.base_f, core.follower, corner_name, level, swing,
           tuple(sorted(loads.items())))
    if key not in _FIGURES:
        _FIGURES[key] = _figures(sizes, core, corner_name, level, swing, loads)
    return _FIGURES[key]


# The comparison and the report read the same corners more than once, and each takes seconds.
_FIGURES: dict[tuple, Figures] = {}


def _figures(sizes: A2Sizes, core: CoreSizes, corner_name: str, level: float, swing: float,
             loads: dict[str, float]) -> Figures:
    corner = kit.CORNERS[corner_name]
    look = lookups(corner)
    base_f = core.base_f * kit.CAP_FACTOR[corner.cap]
    cell_stage = stage(sizes)
    least_gm, greatest_gm = loops.gm_range(look, cell_stage, corner.vdd, level - swing, level + swing)
    points = tuple(point(sizes, core, corner_name, v, loops.stage_gm(look, cell_stage, corner.vdd, v),
                         loads=loads)
                   for v in (level - swing, level, level + swing))
    least = point(sizes, core, corner_name, level, least_gm, loads=loads)
    greatest = point(sizes, core, corner_name, level, greatest_gm, loads=loads)
    budgeted = point(sizes, core, corner_name, level, least_gm, budgeted=True, loads=loads)

    # the A2 term and its phase at the top of the band, at the least gm
    band_top = 100e3
    ceq = (core.m + 1) * base_f
    top = term(least, core.m, base_f, band_top)
    phase = math.degrees(math.atan2(top.real, 2 * math.pi * band_top * ceq))

    gm_n = loops.pair_gm(look["nmos"], cell_stage.nmos_pair, cell_stage.nmos_tail, corner.vdd, level, "nmos")
    gm_p = loops.pair_gm(look["pmos"], cell_stage.pmos_pair, cell_stage.pmos_tail, corner.vdd, level, "pmos")
    return Figures(corner=corner_name, level=level, points=points, least=least, greatest=greatest,
                   term_ns=term(least, core.m, base_f).real * 1e9,
                   term_budgeted_ns=term(budgeted, core.m, base_f).real * 1e9,
                   plan_term_ns=plan_term(least) * 1e9, phase_100k_deg=phase,
                   offset_mv=offset_sigma(sizes, corner_name, level, gm_n, gm_p) * 1e3)


# Second simulation of the A2 term

TERM_BENCH = Path(__file__).resolve().parents[3] / "benches" / "a2_term.sp"
TERM_FIGURES = ("a2_term_ns", "a2_term_ratio_pct", "a2_term_100k_us")


def term_deck(corner_name: str, cells: list[Path], bench: Path = TERM_BENCH) -> str:
    """The signoff bench for the A2 term as a plain deck, with the models and cells it is given."""
    corner = kit.CORNERS[corner_name]
    title, _, body = bench.read_text().partition("\n")
    lines = [title, *kit.model_lines(corner), f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    return "\n".join(lines) + "\n" + body


def simulate_term(corner_name: str, cells: list[Path], folder: Path) -> dict[str, float]:
    return spice.run(term_deck(corner_name, cells), folder, TERM_FIGURES)


def supply(sizes: A2Sizes) -> float:
    """The cell's current from VDD by design, its reference included."""
    plan = sizes.plan
    return 2 * plan.i_ref + plan.i_tail + 2 * plan.i_sink + 4 * plan.i_booster


def report(design: spec.DesignSpec, out=None) -> int:
    out = out or sys.stdout
    core = first_sizes(design)
    sizes = design_sizes(design)
    rule = common.dc_rule(design)
    share = loops.IP_SHARES["a2"]
    print(f"A2 with tails of {sizes.plan.i_tail * 1e6:.2f} uA, sinks of {sizes.plan.i_sink * 1e6:.2f} uA, "
          f"boosters of {sizes.plan.i_booster * 1e6:.2f} uA, Cc = {sizes.cc * 1e15:.0f} fF, "
          f"MO at {sizes.out_current * 1e6:.2f} uA; {supply(sizes) * 1e6:.2f} uA by design; "
          f"DC level {rule.describe()}", file=out)
    print(f"{'corner':13s} {'gm uS':>11s} {'dB@100':>13s} {'fu MHz':>10s} {'PM deg':>6s} {'s2 MHz':>6s} "
          f"{'h V':>5s} {'stack mV':>9s} {'term nS':>7s} {'budg nS':>7s} {'plan nS':>7s} {'100k deg':>8s} "
          f"{'Vos mV':>6s}", file=out)
    misses = []
    for name, corner in kit.CORNERS.items():
        f = figures(sizes, core, name, rule.level(corner.vdd))
        gains = [p.gain_db() for p in f.points]
        print(f"{name:13s} {f.least.gm_in * 1e6:5.2f}-{f.greatest.gm_in * 1e6:<5.2f} "
              f"{min(gains):5.1f}-{max(gains):<5.1f}   {f.least.fu_hz / 1e6:4.1f}-{f.greatest.fu_hz / 1e6:<4.1f} "
              f"{f.greatest.margin_deg:6.1f} {f.greatest.f_s2 / 1e6:6.0f} {f.least.h:5.3f} "
              f"{f.least.stack_n * 1e3:4.0f} {f.least.stack_p * 1e3:4.0f} {f.term_ns:7.3f} "
              f"{f.term_budgeted_ns:7.3f} {f.plan_term_ns:7.2f} {f.phase_100k_deg:8.2f} {f.offset_mv:6.2f}",
              file=out)
        if f.term_budgeted_ns * 1e-9 > share:
            misses.append(name)
    verdict = "holds at every corner" if not misses else f"is missed at {', '.join(misses)}"
    print(f"The A2 term at 100 Hz, least gm, PMOS budgeted, against its {share * 1e9:g} nS share: {verdict}",
          file=out)
    return 0


# Comparison with the cell bench

SIM_LINE = re.compile(r"^(a2|a2term) (\w+): (.*)$")


def compare(sizes: A2Sizes, core: CoreSizes, rule: headroom.DcRule, runs, offsets: list[float] | None = None,
            loads: dict[str, float] | None = None, view: str = "schematic") -> list[common.Row]:
    """Rows of the bench against the prediction from the tables, and against the one with the
    extracted wiring where loads are given. The view names the prediction each row is held to."""
    tables = _rows(sizes, core, rule, runs, offsets, None)
    extracted_rows = None if loads is None else _rows(sizes, core, rule, runs, offsets, loads)
    return common.merged(tables, extracted_rows, view)


def _rows(sizes: A2Sizes, core: CoreSizes, rule: headroom.DcRule, runs, offsets: list[float] | None,
          loads: dict[str, float] | None) -> list[common.Row]:
    Row = common.Row
    rows = []
    for name, corner in kit.CORNERS.items():
        level = rule.level(corner.vdd)
        f = figures(sizes, core, name, level, loads=loads)
        sim = runs[name]
        for failure in sim.get("failed", []):
            rows.append(Row(name, "run", "", failure, False))
        for p, side in zip(f.points, ("low", "mid", "high")):
            gain = sim.get(f"a2_gain_{side}_db")
            if gain:
                rows.append(Row(name, f"loop gain at 100 Hz, {p.level:.3f} V, dB", f"{p.gain_db():.1f}",
                                f"{gain[0]:.1f}", abs(gain[0] - p.gain_db()) <= GAIN_TOLERANCE_DB))
            fu = sim.get(f"a2_fu_{side}_hz")
            if fu:
                rows.append(Row(name, f"unity-gain frequency, {p.level:.3f} V, MHz", f"{p.fu_hz / 1e6:.2f}",
                                f"{fu[0] / 1e6:.2f}", abs(fu[0] / p.fu_hz - 1) <= FU_TOLERANCE))
            margin = sim.get(f"a2_pm_{side}_deg")
            if margin:
                rows.append(Row(name, f"phase margin, {p.level:.3f} V, deg", f"{p.margin_deg:.1f}",
                                f"{margin[0]:.1f}", abs(margin[0] - p.margin_deg) <= MARGIN_TOLERANCE_DEG))
        value = sim.get("a2_term_ns")
        if value:
            # the bench holds IP at the DC level, where the middle point of the figures sits
            predicted = term(f.points[1], core.m, core.base_f * kit.CAP_FACTOR[corner.cap]).real * 1e9
            rows.append(Row(name, "A2 term at 100 Hz, nS", f"{predicted:.4f}", f"{value[0]:.4f}",
                            within_factor(value[0], predicted, TERM_FACTOR)))
    if offsets is not None:
        if len(offsets) < 2:
            raise A2Error(f"the offset needs at least two Monte Carlo samples, not {len(offsets)}")
        mean = sum(offsets) / len(offsets)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
        tt = kit.CORNERS["tt"]
        predicted = figures(sizes, core, "tt", rule.level(tt.vdd), loads=loads).offset_mv
        rows.append(Row("tt", f"offset sigma over {len(offsets)} samples, mV", f"{predicted:.2f}",
                        f"{sigma:.2f}", abs(sigma / predicted - 1) <= OFFSET_TOLERANCE))
    return rows


def within_factor(simulated: float, predicted: float, factor: float) -> bool:
    """True when both are positive and neither is more than factor times the other."""
    if not simulated > 0 or not predicted > 0:
        return False
    return 1 / factor <= simulated / predicted <= factor


def read_offsets(text: str) -> list[float]:
    """Offsets in mV, one from each line 'a2 tt: ... a2_offset_mv=VALUE' of a Monte Carlo printout."""
    values = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.search(r"a2_offset_mv=([^,\s]+)", line)
        if not match:
            raise A2Error(f"no offset in the Monte Carlo line: {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise A2Error(f"offset is not a number: {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise A2Error(f"offset is not a number: {match.group(1)!r}")
        values.append(value)
    return values


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse a2", description=__doc__.splitlines()[0])
    parser.add_argument("design", type=Path)
    parser.add_argument("--netlist", type=Path, help="write the cell's netlist into this folder")
    parser.add_argument("--compare", type=Path, help="hold the predictions against this bench printout")
    parser.add_argument("--offsets", type=Path, help="and the offset against this Monte Carlo printout")
    parser.add_argument("--extracted", type=Path, help="the extracted cell netlist, for the second prediction")
    parser.add_argument("--view", choices=common.VIEWS, default="schematic",
                        help="the view the bench ran on, which names the prediction it is held to")
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.design)
        if args.netlist:
            args.netlist.mkdir(parents=True, exist_ok=True)
            (args.netlist / f"{CELL}.spice").write_text(netlist(design_sizes(design), args.design.as_posix()))
            return 0
        if args.compare:
            try:
                text = args.compare.read_text()
                offsets = read_offsets(args.offsets.read_text()) if args.offsets else None
            except OSError as error:
                raise A2Error(str(error)) from None
            runs = common.read_runs(text, SIM_LINE)
            loads = None
            if args.extracted:
                loads = extracted.node_loads(extracted.capacitances(args.extracted, CELL), NODES)
            rows = compare(design_sizes(design), first_sizes(design), common.dc_rule(design), runs, offsets,
                           loads, args.view)
            common.print_rows(rows)
            return 0
        return report(design)
    except (spec.SpecError, A2Error, common.CellError, headroom.HeadroomError, loops.LoopError,
            kit.KitError, CoreError, TableError, extracted.ExtractedError) as error:
        print(f"dowse a2: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
