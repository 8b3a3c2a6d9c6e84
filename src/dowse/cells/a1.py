"""A1, its Rc·Cc network and the gate-line buffer, sized from the gm/ID tables.

A1 is a folded cascode with a PMOS and an NMOS input pair. A PMOS switch on the PMOS tail hands
the tail current to the NMOS pair as the common mode rises, so the stage's gm stays close to
constant. Rc is an NMOS in triode whose gate sits on a diode that carries a copy of IB at M1's
current density, so its conductance tracks gm1 over temperature. The buffer is an NMOS follower
into a PMOS follower, so g can rise to one VSDsat below VDD while A1's output stays inside its
own range at the bottom of the swing.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from dowse import kit, margins, spec
from dowse.equations import headroom, loops
from dowse.equations.core import (CoreError, Device, Stage, first_sizes, lookups, operating_point, sized)
from dowse.devices.tables import TableError
from dowse.cells.common import (CMIM_F_PER_UM2, GRID_UM, VIEWS, CellError, Part, Row, check_positive, dc_rule,
                                find_part, merged, print_rows, read_runs, scaled, transistor_lines, um,
                                wiring)
from dowse.simulation import extracted

CELL = "capmult_a1"
PORTS = ("inp", "inn", "g", "ibias", "VDD", "VSS")
RC_COUNT_MAX = 8
RC_TOLERANCE = 0.1

# Phase budget at the top of the band, and the share the mirror takes of it at IN
PHASE_BUDGET_DEG = loops.PHASE_ROW_DEG / 2
BAND_TOP_HZ = 100e3
CEXT = 10e-12


# Nets of the drawn cell behind each node of the model. The model's fold node stands for both
# NMOS fold nodes and takes the worse of them.
NODES = {"a": ("a",), "rc": ("rc",), "fold": ("fa", "fb"), "level": ("y",), "gate": ("g",)}

# Wiring between the plates of Cc adds to Cc and loads neither node.
ACROSS = (("a", "rc"),)


class AmplifierError(CellError):
    pass


@dataclass(frozen=True)
class Plan:
    """The free choices of A1 and its buffer."""

    i_ref: float = 0.5e-6
    i_tail: float = 2.0e-6
    i_fold: float = 1.5e-6
    i_branch: float = 0.25e-6
    i_level: float = 1.0e-6
    i_buffer: float = 3.0e-6
    cc: float = 2.5e-12
    pair_gm_id: float = 24.0
    pair_l: float = 0.5
    mirror_gm_id: float = 12.0
    mirror_l: float = 2.0
    cascode_gm_id: float = 20.0
    cascode_l: float = 0.5
    load_l: float = 1.0
    level_gm_id: float = 25.0
    buffer_gm_id: float = 25.0
    buffer_l: float = 0.5
    bias_gm_id: float = 6.0
    bias_l: float = 8.0
    rc_w: float = 0.5
    rc_l: float = 0.5
    rc_parallel: int = 0
    rc_series: int = 0
    switch_gm_id: float = 8.0

    def __post_init__(self):
        for name in ("rc_parallel", "rc_series"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= RC_COUNT_MAX:
                raise AmplifierError(f"{name} is a count from 0 (chosen by the sizing) to "
                                     f"{RC_COUNT_MAX}, not {value!r}")
        check_positive(vars(self), AmplifierError, skip=("rc_parallel", "rc_series"))
        if self.i_fold <= self.i_tail / 2:
            raise AmplifierError(f"each folding sink must carry more than half the tail: "
                                 f"{self.i_fold:g} A against {self.i_tail / 2:g} A")


@dataclass(frozen=True)
class A1Sizes:
    plan: Plan
    parts: tuple[Part, ...]
    cc_side_um: float
    follower: Device
    ib: float

    def part(self, name: str) -> Part:
        return find_part(self.parts, name, CELL, AmplifierError)

    @property
    def cc(self) -> float:
        return self.cc_side_um ** 2 * CMIM_F_PER_UM2

    @property
    def stage(self) -> Stage:
        """The input stage as the loop equations take it."""
        return Stage("constant_gm",
                     nmos_pair=Device("nmos", 2 * self.part("MNA_1").width, self.plan.pair_l,
                                      self.plan.i_tail / 2),
                     pmos_pair=Device("pmos", 2 * self.part("MPA_1").width, self.plan.pair_l,
                                      self.plan.i_tail / 2),
                     nmos_tail=Device("nmos", self.part("MNT").width, self.plan.mirror_l, self.plan.i_tail),
                     pmos_tail=Device("pmos", self.part("MPT").width, self.plan.mirror_l, self.plan.i_tail),
                     nmos_fold=Device("nmos", self.part("MN3").width, self.plan.mirror_l, self.plan.i_fold),
                     pmos_fold=Device("pmos", self.part("MP3").width, self.plan.load_l, self.plan.i_fold))


def size(plan: Plan, follower: Device, ib: float, base_f: float) -> A1Sizes:
    """Every device of A1 and its buffer from the plan, at tt and 27 C."""
    if not ib > 0 or not base_f > 0:
        raise AmplifierError(f"IB and C must be positive, not {ib!r} and {base_f!r}")
    try:
        n_ref = sized("nmos", plan.i_ref, plan.mirror_gm_id, plan.mirror_l)
        p_ref = sized("pmos", plan.i_ref, plan.mirror_gm_id, plan.mirror_l)
        n_pair = sized("nmos", plan.i_tail / 2, plan.pair_gm_id, plan.pair_l)
        p_pair = sized("pmos", plan.i_tail / 2, plan.pair_gm_id, plan.pair_l)
        p_switch = sized("pmos", plan.i_tail, plan.pair_gm_id, plan.pair_l)
        n_cascode = sized("nmos", plan.i_fold, plan.cascode_gm_id, plan.cascode_l)
        p_cascode = sized("pmos", plan.i_fold, plan.cascode_gm_id, plan.cascode_l)
        p_load = sized("pmos", plan.i_fold, plan.mirror_gm_id, plan.load_l)
        n_bias = sized("nmos", plan.i_branch, plan.bias_gm_id, plan.bias_l)
        p_bias = sized("pmos", plan.i_branch, plan.bias_gm_id, plan.bias_l)
        n_switch = sized("nmos", plan.i_branch, plan.switch_gm_id, plan.mirror_l)
        level = sized("nmos", plan.i_level, plan.level_gm_id, plan.buffer_l)
        buffer = sized("pmos", plan.i_buffer, plan.buffer_gm_id, plan.buffer_l)
    except CoreError as error:
        raise AmplifierError(str(error)) from None

    cc_side = round(math.sqrt(plan.cc / CMIM_F_PER_UM2) / GRID_UM) * GRID_UM
    cc = cc_side ** 2 * CMIM_F_PER_UM2

    # Rc is rc_series unit devices in series, and its diode rc_parallel of the same units in
    # parallel, all of one width and length, so a narrow-width shift of the threshold cancels.
    # The counts put the Rc·Cc zero closest to gm1/C at tt.
    look = lookups(kit.CORNERS["tt"])["nmos"]
    target = operating_point(look, follower, 0.3).gm * cc / base_f
    best = None
    for parallel in [plan.rc_parallel] if plan.rc_parallel else range(1, RC_COUNT_MAX + 1):
        diode = operating_point(look, Device("nmos", parallel * plan.rc_w, plan.rc_l, plan.i_ref), 0.3)
        conductance = rc_conductance(look, plan.rc_l, diode.vgs, plan.i_ref / parallel)
        for series in [plan.rc_series] if plan.rc_series else range(1, RC_COUNT_MAX + 1):
            error = abs(math.log(conductance / series / target))
            if best is None or error < best[0]:
                best = (error, parallel, series)
    _, parallel, series = best
    if not (plan.rc_parallel and plan.rc_series) and best[0] > math.log(1 + RC_TOLERANCE):
        raise AmplifierError(f"no count of {plan.rc_w:g}/{plan.rc_l:g} um units puts Rc within "
                             f"{RC_TOLERANCE:.0%} of {1 / target / 1e3:.0f} kOhm")
    rc_ref = Device("nmos", parallel * plan.rc_w, plan.rc_l, plan.i_ref)
    rc = Device("nmos", plan.rc_w, plan.rc_l, plan.i_ref)
    rc_nets = ["rc"] + [f"r{unit}" for unit in range(1, series)] + ["VSS"]

    parts = [
        # bias from the reference current into ibias
        Part("MB1", n_ref, ("ibias", "ibias", "VSS", "VSS")),
        Part("MB2", n_ref, ("vbp", "ibias", "VSS", "VSS")),
        Part("MB3", p_ref, ("vbp", "vbp", "VDD", "VDD")),
        Part("MB4", scaled(p_ref, plan.i_branch), ("vcn", "vbp", "VDD", "VDD")),
        Part("MB5", n_bias, ("vcn", "vcn", "VSS", "VSS")),
        Part("MB6", scaled(n_ref, plan.i_branch), ("vcp", "ibias", "VSS", "VSS")),
        Part("MB7", p_bias, ("vcp", "vcp", "VDD", "VDD")),
        Part("MB8", scaled(p_ref, plan.i_branch), ("vsw", "vbp", "VDD", "VDD")),
        Part("MB9", n_switch, ("vsw", "vsw", "VSS", "VSS")),
        Part("MB10", scaled(p_ref, plan.i_ref), ("vrc", "vbp", "VDD", "VDD")),
        Part("MB11", rc_ref, ("vrc", "vrc", "VSS", "VSS"), parallel),
        # input pairs, each device in two halves for a common centroid
        Part("MPT", scaled(p_ref, plan.i_tail), ("tp", "vbp", "VDD", "VDD")),
        Part("MPA_1", scaled(p_pair, plan.i_tail / 4), ("fa", "inp", "tp", "tp")),
        Part("MPA_2", scaled(p_pair, plan.i_tail / 4), ("fa", "inp", "tp", "tp")),
        Part("MPB_1", scaled(p_pair, plan.i_tail / 4), ("fb", "inn", "tp", "tp")),
        Part("MPB_2", scaled(p_pair, plan.i_tail / 4), ("fb", "inn", "tp", "tp")),
        Part("MSW", p_switch, ("nsw", "vsw", "tp", "tp")),
        Part("MSD", scaled(n_ref, plan.i_tail), ("nsw", "nsw", "VSS", "VSS")),
        Part("MNT", scaled(n_ref, plan.i_tail), ("tn", "nsw", "VSS", "VSS")),
        Part("MNA_1", scaled(n_pair, plan.i_tail / 4), ("pa", "inp", "tn", "VSS")),
        Part("MNA_2", scaled(n_pair, plan.i_tail / 4), ("pa", "inp", "tn", "VSS")),
        Part("MNB_1", scaled(n_pair, plan.i_tail / 4), ("pb", "inn", "tn", "VSS")),
        Part("MNB_2", scaled(n_pair, plan.i_tail / 4), ("pb", "inn", "tn", "VSS")),
        # folding stage and output
        Part("MN3", scaled(n_ref, plan.i_fold), ("fa", "ibias", "VSS", "VSS")),
        Part("MN4", scaled(n_ref, plan.i_fold), ("fb", "ibias", "VSS", "VSS")),
        Part("MN5", n_cascode, ("oa", "vcn", "fa", "VSS")),
        Part("MN6", n_cascode, ("a", "vcn", "fb", "VSS")),
        Part("MP3", p_load, ("pa", "oa", "VDD", "VDD")),
        Part("MP4", p_load, ("pb", "oa", "VDD", "VDD")),
        Part("MP5", p_cascode, ("oa", "vcp", "pa", "VDD")),
        Part("MP6", p_cascode, ("a", "vcp", "pb", "VDD")),
        # Rc of the compensation
        *(Part(f"MRC_{unit + 1}", rc, (rc_nets[unit], "vrc", rc_nets[unit + 1], "VSS"))
          for unit in range(series)),
        # buffer: NMOS follower, then a PMOS follower in its own well onto g
        Part("MBN", level, ("VDD", "a", "y", "VSS")),
        Part("MBNS", scaled(n_ref, plan.i_level), ("y", "ibias", "VSS", "VSS")),
        Part("MBP", buffer, ("VSS", "y", "g", "g")),
        Part("MBPS", scaled(p_ref, plan.i_buffer), ("g", "vbp", "VDD", "VDD")),
    ]
    return A1Sizes(plan, tuple(parts), cc_side, follower, ib)


def design_sizes(design: spec.DesignSpec, plan: Plan | None = None) -> A1Sizes:
    core = first_sizes(design)
    return size(plan or Plan(), core.follower, core.ib, core.base_f)


# Netlist

def netlist(sizes: A1Sizes, source: str) -> str:
    lines = [f"* {CELL}: written by dowse.cells.a1 from {source}, do not edit",
             f".subckt {CELL} {' '.join(PORTS)}", *transistor_lines(sizes.parts)]
    side = um(sizes.cc_side_um)
    lines.append(f"XCC a rc cap_cmim w={side} l={side}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# Predictions

@dataclass(frozen=True)
class Figures:
    corner: str
    gm_least: float
    gm_greatest: float
    buffer_gain: float
    fu_least: float
    fu_greatest: float
    phase_error_deg: float
    t2: loops.Margin
    t1: loops.Margin
    rc_ohm: float
    rc_zero_hz: float
    follower_pole_hz: float
    f_buffer: float
    f_level: float
    f_fold: float
    rc_cg_hz: float
    g_low: float
    g_high: float
    a_low: float
    a_high: float
    gain_db: float
    slow: loops.LoopModel


def rc_conductance(look, length: float, vgs: float, unit_current: float) -> float:
    """Channel conductance at VDS = 0 of one Rc unit at the gate voltage of the diode.

    The unit is the diode's own unit, so the tables give the conductance per amp of the diode's
    current, which holds at any width. They start at VDS = 50 mV, so the current at 50 and
    100 mV is fitted to I = I0 (1 - q^(VDS / 50 mV)), the weak-inversion form, and the slope at
    zero taken.
    """
    low = look("id", length, vgs=vgs, vds=0.05, vsb=0.0)
    high = look("id", length, vgs=vgs, vds=0.1, vsb=0.0)
    q = high / low - 1
    if not 0 < q < 1:
        raise AmplifierError(f"no triode fit at VGS {vgs:.3f} V (q = {q:.3f})")

    # per amp of the diode's own current, which it carries at VDS = VGS
    diode = look("id", length, vgs=vgs, vds=vgs, vsb=0.0)
    return unit_current * low / (1 - q) * -math.log(q) / 0.05 / diode


def figures(sizes: A1Sizes, corner_name: str, level: float, m: int, base_f: float,
            cext: float = CEXT, swing: float = headroom.PEAK_V, loads: dict[str, float] | None = None
            ) -> Figures:
    """The model's figures at one corner, from the tables alone or with the wiring capacitance
    of the extracted cell on each node of NODES (loads, in farads)."""
    loads = wiring(loads, NODES, AmplifierError)
    corner = kit.CORNERS[corner_name]
    look = lookups(corner)
    nmos, pmos = look["nmos"], look["pmos"]
    plan = sizes.plan
    c = base_f * kit.CAP_FACTOR[corner.cap]
    gm_least, gm_greatest = loops.gm_range(look, sizes.stage, corner.vdd, level - swing, level + swing)

    # follower unit and Rc, read at this corner
    m1 = operating_point(nmos, sizes.follower, 0.3)
    rc_ref = operating_point(nmos, sizes.part("MB11").device, 0.3)
    series = sum(1 for part in sizes.parts if part.name.startswith("MRC_"))
    diode = sizes.part("MB11")
    rc = series / rc_conductance(nmos, diode.device.l_um, rc_ref.vgs, plan.i_ref / diode.fingers)

    # buffer: gains and poles of both followers
    level_point = operating_point(nmos, sizes.part("MBN").device, 0.5, 0.3)
    level_sink = operating_point(nmos, sizes.part("MBNS").device, 0.3)
    out = operating_point(pmos, sizes.part("MBP").device, 0.3)
    out_source = operating_point(pmos, sizes.part("MBPS").device, 0.3)
    level_gain = level_point.gm / (level_point.gm + level_point.gmb + level_point.gds + level_sink.gds)
    out_gain = out.gm / (out.gm + out.gds + out_source.gds)
    buffer_gain = level_gain * out_gain
    gates = (m + 2) * m1.cgg + out_source.cdd + out.cdd + loads["gate"]
    f_buffer = out.gm / (2 * math.pi * gates)
    # g is held by the follower gates at these frequencies, so MBP's gate is a full load on y
    y_load = out.cgg + level_sink.cdd + loads["level"]
    f_level = level_point.gm / (2 * math.pi * y_load)

    # folding node, and the load on the compensation node
    sink = operating_point(nmos, sizes.part("MN3").device, 0.2)
    cascode = operating_point(nmos, sizes.part("MN5").device, 0.3)
    pair = operating_point(pmos, Device("pmos", 2 * sizes.part("MPA_1").width, plan.pair_l,
                                        plan.i_tail / 2), 0.3)
    f_fold = cascode.gm / (2 * math.pi * (sink.cdd + pair.cdd + cascode.cgg + loads["fold"]))
    p_cascode = operating_point(pmos, sizes.part("MP6").device, 0.3)

    # the follower's input: its gate-drain part, and the rest bootstrapped by its gain
    level_device = sizes.part("MBN").device
    level_cgd = level_device.w_um * nmos("cgd", level_device.l_um, vgs=level_point.vgs, vds=0.5, vsb=0.3)
    cg = (cascode.cdd + p_cascode.cdd + level_cgd + (level_point.cgg - level_cgd) * (1 - level_gain)
          + loads["a"])

    # open-loop gain from the output conductance of both cascodes, the PMOS pair carrying the tail
    n_sink = operating_point(nmos, sizes.part("MN4").device, 0.2)
    n_cascode = operating_point(nmos, sizes.part("MN6").device, 0.3, 0.2)
    p_load = operating_point(pmos, sizes.part("MP4").device, 0.2)
    p_cascode_low = operating_point(pmos, sizes.part("MP6").device, 0.3, 0.2)
    g_out = (loops.cascode_conductance(n_sink.gds + pair.gds, n_cascode.gds, n_cascode.gm, n_cascode.gmb)
             + loops.cascode_conductance(p_load.gds, p_cascode_low.gds, p_cascode_low.gm, p_cascode_low.gmb))
    gain_db = loops.db(gm_least * buffer_gain / g_out)

    def model(gm):
        return loops.LoopModel(gm_a1=gm * buffer_gain, cc=sizes.cc, rc=rc, cg=cg, gm1=m1.gm, c=c, m=m,
                               f_fold=f_fold, f_buffer=f_buffer, f_level=f_level, cext=cext, crc=loads["rc"])

    slow, fast = model(gm_least), model(gm_greatest)

    # ranges: g from the swing and M1's VGS, A1's output from g through the buffer
    g_low = level - swing + m1.vgs
    g_high = level + swing + m1.vgs
    out_low = operating_point(pmos, sizes.part("MBP").device, 0.3, 0.0)
    level_low = operating_point(nmos, sizes.part("MBN").device, 0.5, max(g_low - out_low.vgs, 0.0))
    level_high = operating_point(nmos, sizes.part("MBN").device, 0.5, g_high - out_low.vgs)
    a_low = g_low - out_low.vgs + level_low.vgs
    a_high = g_high - out_low.vgs + level_high.vgs

    return Figures(
        corner=corner_name, gm_least=gm_least, gm_greatest=gm_greatest, buffer_gain=buffer_gain,
        fu_least=loops.t2_margin(slow).crossover_hz, fu_greatest=loops.t2_margin(fast).crossover_hz,
        phase_error_deg=loops.phase_error_deg(slow, BAND_TOP_HZ),
        t2=loops.t2_margin(fast), t1=loops.t1_margin(fast), rc_ohm=rc,
        rc_zero_hz=1 / (2 * math.pi * rc * sizes.cc), follower_pole_hz=m1.gm / (2 * math.pi * c),
        f_buffer=f_buffer, f_level=f_level, f_fold=f_fold, rc_cg_hz=fast.rc_cg_pole_hz,
        g_low=g_low, g_high=g_high, a_low=a_low, a_high=a_high, gain_db=gain_db, slow=slow)


def budget_cc(f: Figures, budget_deg: float = PHASE_BUDGET_DEG) -> float:
    """The largest Cc that keeps the phase error at 100 kHz within budget_deg at the least gm.

    fu of T2 goes as 1/Cc, so Cc scales from the model's own by its fu over the least fu needed.
    """
    needed = loops.least_fu(f.slow, budget_deg, BAND_TOP_HZ)
    return f.slow.cc * f.slow.fu_hz / needed


@lru_cache(maxsize=None)
def report(design: spec.DesignSpec, out=None) -> int:
    out = out or sys.stdout
    sizes = design_sizes(design)
    rule = dc_rule(design)
    core = first_sizes(design)
    print(f"A1 with Cc = {sizes.cc * 1e12:.2f} pF, tail {sizes.plan.i_tail * 1e6:.1f} uA, "
          f"buffer {sizes.plan.i_level * 1e6:.1f} + {sizes.plan.i_buffer * 1e6:.1f} uA, "
          f"DC level {rule.describe()}", file=out)
    print(f"{'corner':13s} {'gm A1 uS':>13s} {'fu MHz':>11s} {'err100k':>7s} {'T2 deg':>6s} {'T1 deg':>6s} "
          f"{'T1 MHz':>6s} {'Rc kOhm':>7s} {'zero/fol':>8s} {'buf MHz':>7s} {'lvl MHz':>7s} "
          f"{'RcCg MHz':>8s} {'g V':>11s} {'a V':>11s}", file=out)
    largest = []
    notes = []
    for name, corner in kit.CORNERS.items():
        f = figures(sizes, name, rule.level(corner.vdd), core.m, core.base_f)
        notes += margins.notes(name, {"T2": f.t2, "T1": f.t1})
        print(f"{name:13s} {f.gm_least * 1e6:6.2f}-{f.gm_greatest * 1e6:<6.2f} "
              f"{f.fu_least / 1e6:5.2f}-{f.fu_greatest / 1e6:<5.2f} {f.phase_error_deg:7.2f} "
              f"{f.t2.margin_deg:6.1f} {f.t1.margin_deg:6.1f} {f.t1.crossover_hz / 1e6:6.2f} "
              f"{f.rc_ohm / 1e3:7.0f} {f.rc_zero_hz / f.follower_pole_hz:8.2f} {f.f_buffer / 1e6:7.1f} "
              f"{f.f_level / 1e6:7.1f} {f.rc_cg_hz / 1e6:8.1f} {f.g_low:5.3f}-{f.g_high:5.3f} "
              f"{f.a_low:5.3f}-{f.a_high:5.3f}", file=out)
        largest.append((budget_cc(f), name))
    for note in notes:
        print(note, file=out)
    cc, corner_name = min(largest)
    print(f"Largest Cc for {PHASE_BUDGET_DEG:g} degrees of phase error at 100 kHz: {cc * 1e12:.2f} pF "
          f"({corner_name}); Cc is {sizes.cc * 1e12:.2f} pF", file=out)
    return 0


# Comparison with the cell bench

MARGIN_TOLERANCE_DEG = 5.0
FU_TOLERANCE = 0.10
GAIN_TOLERANCE_DB = 3.0
SIM_LINE = re.compile(r"^(a1|a1loop) (\w+): (.*)$")


def compare(sizes: A1Sizes, rule: headroom.DcRule, runs, m: int, base_f: float,
            loads: dict[str, float] | None = None, view: str = "schematic") -> list[Row]:
    """Rows of the bench against the prediction from the tables, and against the one with the
    extracted wiring where loads are given. The view names the prediction each row is held to."""
    tables = _rows(sizes, rule, runs, m, base_f, None)
    extracted = None if loads is None else _rows(sizes, rule, runs, m, base_f, loads)
    return merged(tables, extracted, view)


def _rows(sizes: A1Sizes, rule: headroom.DcRule, runs, m: int, base_f: float,
          loads: dict[str, float] | None) -> list[Row]:
    rows = []
    for name, corner in kit.CORNERS.items():
        level = rule.level(corner.vdd)
        f = figures(sizes, name, level, m, base_f, loads=loads)
        sim = runs[name]
        for failure in sim.get("failed", []):
            rows.append(Row(name, "run", "", failure, False))

        def band(key):
            return sim.get(key)

        gain = band("a1_gain_db")
        if gain:
            rows.append(Row(name, "open-loop gain v(g)/v(vc) at 100 Hz, dB", f"{f.gain_db:.1f}",
                            f"{gain[0]:.1f}", abs(gain[0] - f.gain_db) <= GAIN_TOLERANCE_DB))
        fu = band("a1_fu_hz")
        if fu:
            holds = f.fu_least * (1 - FU_TOLERANCE) <= fu[0] <= f.fu_greatest * (1 + FU_TOLERANCE)
            rows.append(Row(name, "fu at the DC level, MHz", f"{f.fu_least / 1e6:.2f}-{f.fu_greatest / 1e6:.2f}",
                            f"{fu[0] / 1e6:.2f}", holds))
        for loop, margin in (("t2", f.t2), ("t1", f.t1)):
            value = band(f"{loop}_pm_deg")
            if value:
                rows.append(Row(name, f"{loop.upper()} margin, least over the swing, deg",
                                f"{margin.margin_deg:.1f}", f"{value[0]:.1f}",
                                abs(value[0] - margin.margin_deg) <= MARGIN_TOLERANCE_DEG))
        low, high = band("a1_cm_low_v"), band("a1_cm_high_v")
        if low and high:
            rows.append(Row(name, "input range covers the swing, V",
                            f"{level - headroom.PEAK_V:.3f}-{level + headroom.PEAK_V:.3f}",
                            f"{low[0]:.3f}-{high[0]:.3f}",
                            low[0] <= level - headroom.PEAK_V and high[0] >= level + headroom.PEAK_V))
        low, high = band("a1_out_low_v"), band("a1_out_high_v")
        if low and high:
            rows.append(Row(name, "output range covers g, V", f"{f.g_low:.3f}-{f.g_high:.3f}",
                            f"{low[0]:.3f}-{high[0]:.3f}", low[0] <= f.g_low and high[0] >= f.g_high))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse amplifiers", description=__doc__.splitlines()[0])
    parser.add_argument("design", type=Path)
    parser.add_argument("--netlist", type=Path, help="write the cell's netlist into this folder")
    parser.add_argument("--compare", type=Path, help="hold the predictions against this bench printout")
    parser.add_argument("--extracted", type=Path, help="the extracted cell netlist, for the second prediction")
    parser.add_argument("--view", choices=VIEWS, default="schematic",
                        help="the view the bench ran on, which names the prediction it is held to")
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.design)
        if args.netlist:
            args.netlist.mkdir(parents=True, exist_ok=True)
            (args.netlist / f"{CELL}.spice").write_text(netlist(design_sizes(design), args.design.as_posix()))
            return 0
        if args.compare:
            core = first_sizes(design)
            try:
                text = args.compare.read_text()
            except OSError as error:
                raise AmplifierError(str(error)) from None
            loads = None
            if args.extracted:
                loads = extracted.node_loads(extracted.capacitances(args.extracted, CELL, ACROSS), NODES)
            print_rows(compare(design_sizes(design), dc_rule(design), read_runs(text, SIM_LINE), core.m,
                               core.base_f, loads, args.view))
            return 0
        return report(design)
    except (spec.SpecError, CellError, headroom.HeadroomError, loops.LoopError, kit.KitError,
            TableError, extracted.ExtractedError) as error:
        print(f"dowse amplifiers: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
