"""A1, its Rc·Cc network and the gate-line buffer, sized from the gm/ID tables.

A1 is a folded cascode with one PMOS input pair whose n-well sits a resistor's drop below its
tail, so that the pair covers the whole swing at 1.08 V without a second pair and its gm stays
put over the swing. The compensation is a series Rc·Cc from A1's output to ground with its zero
at a few times the follower pole. Rc is a triode NMOS whose gate sits on a diode that runs at
the follower unit M1's current density, so its conductance follows gm1 over the corners. The
buffer is an NMOS follower into a PMOS follower, so g can rise to one VSDsat below VDD while
A1's output stays inside its own range at the bottom of the swing.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from dowse import kit, margins, spec
from dowse.equations import headroom, loops
from dowse.equations.core import (CoreError, CoreSizes, Device, first_sizes, lookups, operating_point, sized)
from dowse.devices.tables import TableError
from dowse.cells import a1thd, a2
from dowse.cells.a2 import Capacitor, Resistor, capacitor_line, cmim, forward_vgs, resistor_line, rppd
from dowse.cells.common import (VIEWS, WIDTH_MIN_UM, CellError, Part, Row, check_positive, dc_rule, find_part, merged,
                                print_rows, read_runs, scaled, transistor_lines, wiring)
from dowse.simulation import extracted

CELL = "capmult_a1"
PORTS = ("inp", "inn", "g", "ibias", "VDD", "VSS")
RC_COUNT_MAX = 8
RC_TOLERANCE = 0.1

# Phase budget at the top of the band (architecture, NFL2: 5.5 degrees from H)
H_BUDGET_DEG = 5.5
BAND_TOP_HZ = 100e3
CEXT = 10e-12
X_DROP = 0.2  # x sits this far below VDD in the cell benches
SUPPLY_BUDGET = 8e-6

# The choices that `dowse amplifiers` searches: the zero over the follower pole, and the
# crossover of T2 at tt
RATIOS = (3.0, 3.5, 4.0, 4.5, 5.0)
CROSSOVERS_HZ = (0.5e6, 0.6e6, 0.7e6, 0.8e6, 0.9e6, 1.0e6)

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
    i_pbias: float = 0.25e-6
    i_tail: float = 1.8e-6
    i_well: float = 0.25e-6
    forward_v: float = 0.275
    i_fold: float = 1.4e-6
    i_cascode_bias: float = 0.1e-6
    i_level: float = 0.75e-6
    i_buffer: float = 1.7e-6
    ratio: float = 4.5
    crossover_hz: float = 0.6e6
    pair_gm_id: float = 24.0
    pair_l: float = 0.5
    mirror_gm_id: float = 12.0
    mirror_l: float = 8.0
    pmos_mirror_gm_id: float = 16.0
    pmos_mirror_l: float = 2.0
    cascode_gm_id: float = 20.0
    cascode_l: float = 1.0
    pmos_cascode_l: float = 0.5
    load_gm_id: float = 18.0
    load_l: float = 1.0
    stack_gm_id: float = 20.0
    stack_l: float = 4.0
    level_gm_id: float = 23.0
    buffer_gm_id: float = 25.0
    buffer_l: float = 0.5
    bias_gm_id: float = 8.0
    bias_l: float = 16.0
    rc_w: float = 0.5
    rc_fingers: int = 0
    rc_series: int = 0
    # PTAT core: its branch current at tt, its resistor, and the copies of its PMOS unit in the
    # tail (the same current comes off both sinks)
    i_ptat: float = 0.1e-6
    ptat_ohms: float = 760e3
    ptat_units: int = 5
    # Rc's diode: its feed from vbp and the PTAT current taken off it, both over its current
    rc_feed: float = 1.4
    rc_ptat: float = 0.4
    # MBN in an isolated p-well with its bulk on y
    level_well: bool = True

    def __post_init__(self):
        for name in ("rc_fingers", "rc_series"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= RC_COUNT_MAX:
                raise AmplifierError(f"{name} is a count from 0 (chosen by the sizing) to "
                                     f"{RC_COUNT_MAX}, not {value!r}")
        check_positive(vars(self), AmplifierError,
                       skip=("rc_fingers", "rc_series", "ptat_units", "rc_ptat", "level_well"))
        if not isinstance(self.ptat_units, int) or isinstance(self.ptat_units, bool) or self.ptat_units < 0:
            raise AmplifierError(f"ptat_units is a count of the core's unit, not {self.ptat_units!r}")
        if not isinstance(self.rc_ptat, (int, float)) or isinstance(self.rc_ptat, bool) or not self.rc_ptat >= 0:
            raise AmplifierError(f"rc_ptat must be zero or more, not {self.rc_ptat!r}")
        if not isinstance(self.level_well, bool):
            raise AmplifierError(f"level_well must be true or false, not {self.level_well!r}")
        if self.ptat_units * self.i_ptat >= self.i_tail:
            raise AmplifierError(f"the PTAT share of {self.ptat_units * self.i_ptat:g} A leaves nothing "
                                 f"fixed in a tail of {self.i_tail:g} A")
        if self.rc_feed <= self.rc_ptat:
            raise AmplifierError(f"Rc's diode needs a feed above the PTAT current taken off it, "
                                 f"not {self.rc_feed:g} and {self.rc_ptat:g}")
        if self.i_fold <= self.i_tail / 2:
            raise AmplifierError(f"each folding sink must carry more than half the tail: "
                                 f"{self.i_fold:g} A against {self.i_tail / 2:g} A")
        if not 0.2 <= self.forward_v <= 0.35:
            raise AmplifierError(f"a forward bias of {self.forward_v:g} V on the well is outside 0.2 V to 0.35 V")

    @property
    def branch(self) -> float:
        """Current of each cascode branch: what a sink carries beside its half of the tail."""
        return self.i_fold - self.i_tail / 2

    @property
    def has_core(self) -> bool:
        """Whether any part takes a PTAT current."""
        return self.ptat_units > 0 or self.rc_ptat > 0

    @property
    def tail_ptat(self) -> float:
        return self.ptat_units * self.i_ptat

    @property
    def supply(self) -> float:
        """The cell's current from VDD by design at tt, its reference into ibias included, without
        Rc's feed. The PTAT core takes two branches and the feed of the sinks' PTAT line one more."""
        core = (3 if self.ptat_units else 2) * self.i_ptat if self.has_core else 0.0
        return (self.i_ref + self.i_pbias + self.i_tail + self.i_well + 2 * self.branch
                + 2 * self.i_cascode_bias + self.i_level + self.i_buffer + core)


@dataclass(frozen=True)
class A1Sizes:
    plan: Plan
    parts: tuple[Part, ...]
    cc_cap: Capacitor
    well: Resistor
    follower: Device
    ib: float
    base_f: float
    ptat_resistor: Resistor | None = None

    def part(self, name: str) -> Part:
        return find_part(self.parts, name, CELL, AmplifierError)

    @property
    def cc(self) -> float:
        return self.cc_cap.farads

    @property
    def cc_side_um(self) -> float:
        return self.cc_cap.side_um

    @property
    def rc_series(self) -> int:
        return sum(1 for part in self.parts if part.name.startswith("MRC_"))

    @property
    def rc_fingers(self) -> int:
        return self.part("MRC_1").fingers

    @property
    def rc_current(self) -> float:
        """Current of the Rc diode: one Rc finger at M1's current density."""
        return self.part("MB11").device.current

    @property
    def supply(self) -> float:
        return self.plan.supply + self.rc_current * self.plan.rc_feed

    @property
    def pair_side(self) -> Device:
        """One side of the pair, both of its halves together, at half the tail."""
        unit = self.part("MPA_1")
        return Device("pmos", 2 * unit.width, unit.device.l_um, self.plan.i_tail / 2)


def rc_diode(follower: Device, plan: Plan, scale: float = 1.0) -> Device:
    """One Rc finger as a diode at the follower unit's current density and length at tt, its
    current times scale at another corner."""
    return Device("nmos", plan.rc_w, follower.l_um, scale * follower.current * plan.rc_w / follower.w_um)


def diode_vgs(look, device: Device) -> float:
    vgs = operating_point(look, device, 0.4).vgs
    return operating_point(look, device, vgs).vgs


def unit_conductance(look, follower: Device, plan: Plan, scale: float = 1.0) -> float:
    """Channel conductance at VDS = 0 of one Rc finger, its gate on the diode."""
    diode = rc_diode(follower, plan, scale)
    return rc_conductance(look, diode.l_um, diode_vgs(look, diode), diode.current)


def follower_gm(look, follower: Device, vdd: float, level: float) -> float:
    """gm of the M1 unit, its bulk on its source as the isolated well has it."""
    return operating_point(look, follower, max(vdd - X_DROP - level, 0.1), 0.0).gm


def size(plan: Plan, follower: Device, ib: float, base_f: float) -> A1Sizes:
    """Every device of A1 and its buffer from the plan, at tt and 27 C.

    Cc comes from the crossover of T2 that the plan asks at tt, gm(A1)/(2π·ratio·Cc), and Rc
    from the ratio, C/(ratio·gm1·Cc). Rc is a count of fingers in parallel and of devices in
    series, so Cc is then set again for the ratio with the Rc that the counts give.
    """
    if not ib > 0 or not base_f > 0:
        raise AmplifierError(f"IB and C must be positive, not {ib!r} and {base_f!r}")
    try:
        n_ref = sized("nmos", plan.i_ref, plan.mirror_gm_id, plan.mirror_l)
        p_ref = sized("pmos", plan.i_pbias, plan.pmos_mirror_gm_id, plan.pmos_mirror_l)
        pair = sized("pmos", plan.i_tail / 2, plan.pair_gm_id, plan.pair_l)
        n_cascode = sized("nmos", plan.branch, plan.cascode_gm_id, plan.cascode_l)
        p_cascode = sized("pmos", plan.branch, plan.cascode_gm_id, plan.pmos_cascode_l)
        stack = sized("nmos", plan.i_cascode_bias, plan.stack_gm_id, plan.stack_l)
        p_load = sized("pmos", plan.branch, plan.load_gm_id, plan.load_l)
        p_bias = sized("pmos", plan.i_cascode_bias, plan.bias_gm_id, plan.bias_l)
        level = sized("nmos", plan.i_level, plan.level_gm_id, plan.buffer_l)
        buffer = sized("pmos", plan.i_buffer, plan.buffer_gm_id, plan.buffer_l)
    except CoreError as error:
        raise AmplifierError(str(error)) from None

    # Cc for the crossover, from the pair's gm at tt and the buffer's gain taken as one
    look = lookups(kit.CORNERS["tt"])
    gm_a1 = operating_point(look["pmos"], Device("pmos", pair.w_um, pair.l_um, plan.i_tail / 2), 0.3).gm
    cc_first = gm_a1 / (2 * math.pi * plan.ratio * plan.crossover_hz)
    gm1 = follower_gm(look["nmos"], follower, 1.2, 0.4)
    target = plan.ratio * gm1 * cc_first / base_f  # the conductance Rc should have
    unit = unit_conductance(look["nmos"], follower, plan)
    # the fewest units within RC_TOLERANCE of the target, for the least gate along Rc
    found = []
    for fingers in [plan.rc_fingers] if plan.rc_fingers else range(1, RC_COUNT_MAX + 1):
        for series in [plan.rc_series] if plan.rc_series else range(1, RC_COUNT_MAX + 1):
            error = abs(math.log(unit * fingers / series / target))
            found.append((error > math.log(1 + RC_TOLERANCE), fingers * series, error, fingers, series))
    *_, fingers, series = min(found)
    rc = series / (unit * fingers)
    cc_cap = cmim("XCC", ("a", "rc"), base_f / (plan.ratio * gm1 * rc))

    diode = rc_diode(follower, plan)
    finger = Device("nmos", plan.rc_w * fingers, diode.l_um, diode.current * fingers)
    rc_nets = ["rc"] + [f"r{index}" for index in range(1, series)] + ["VSS"]
    quarter = plan.i_tail / 4
    well = rppd("XRW", ("tp", "nw", "VSS"), plan.forward_v / plan.i_well, 0.5)

    parts = [
        # bias from the reference current into ibias
        Part("MB1", n_ref, ("ibias", "ibias", "VSS", "VSS")),
        Part("MB2", scaled(n_ref, plan.i_pbias), ("vbp", "ibias", "VSS", "VSS")),
        Part("MB3", p_ref, ("vbp", "vbp", "VDD", "VDD")),
        # vcn: a diode at the NMOS cascode's density on a diode that sets the sinks' VDS
        Part("MB4", scaled(p_ref, plan.i_cascode_bias), ("vcn", "vbp", "VDD", "VDD")),
        Part("MB5", scaled(n_cascode, plan.i_cascode_bias), ("vcn", "vcn", "vs", "VSS")),
        Part("MB12", stack, ("vs", "vs", "VSS", "VSS")),
        Part("MB6", scaled(n_ref, plan.i_cascode_bias), ("vcp", "ibias", "VSS", "VSS")),
        Part("MB7", p_bias, ("vcp", "vcp", "VDD", "VDD")),
        Part("MB10", scaled(p_ref, diode.current * plan.rc_feed), ("vrc", "vbp", "VDD", "VDD")),
        Part("MB11", diode, ("vrc", "vrc", "VSS", "VSS")),
        # the input pair in its own n-well, each device in two halves for a common centroid;
        # the tail also carries the well resistor's current, which a sink takes to ground
        Part("MPT", scaled(p_ref, plan.i_tail - plan.tail_ptat + plan.i_well), ("tp", "vbp", "VDD", "VDD")),
        Part("MPA_1", scaled(pair, quarter), ("fa", "inp", "tp", "nw")),
        Part("MPA_2", scaled(pair, quarter), ("fa", "inp", "tp", "nw")),
        Part("MPB_1", scaled(pair, quarter), ("fb", "inn", "tp", "nw")),
        Part("MPB_2", scaled(pair, quarter), ("fb", "inn", "tp", "nw")),
        Part("MW", scaled(n_ref, plan.i_well), ("nw", "ibias", "VSS", "VSS")),
        # folding stage and output
        Part("MN3", scaled(n_ref, plan.i_fold - plan.tail_ptat / 2), ("fa", "ibias", "VSS", "VSS")),
        Part("MN4", scaled(n_ref, plan.i_fold - plan.tail_ptat / 2), ("fb", "ibias", "VSS", "VSS")),
        Part("MN5", n_cascode, ("oa", "vcn", "fa", "VSS")),
        Part("MN6", n_cascode, ("a", "vcn", "fb", "VSS")),
        Part("MP3", p_load, ("pa", "oa", "VDD", "VDD")),
        Part("MP4", p_load, ("pb", "oa", "VDD", "VDD")),
        Part("MP5", p_cascode, ("oa", "vcp", "pa", "VDD")),
        Part("MP6", p_cascode, ("a", "vcp", "pb", "VDD")),
        # Rc of the compensation: fingers of the diode's unit in parallel, devices in series
        *(Part(f"MRC_{index + 1}", finger, (rc_nets[index], "vrc", rc_nets[index + 1], "VSS"), fingers)
          for index in range(series)),
        # buffer: NMOS follower, then a PMOS follower onto g whose well sits on its gate, so its
        # VSG is low enough at ff and 125 C for the bottom of the swing
        Part("MBN", level, ("VDD", "a", "y", "y" if plan.level_well else "VSS")),
        Part("MBNS", scaled(n_ref, plan.i_level), ("y", "ibias", "VSS", "VSS")),
        Part("MBP", buffer, ("VSS", "y", "g", "y")),
        Part("MBPS", scaled(p_ref, plan.i_buffer), ("g", "vbp", "VDD", "VDD")),
        *ptat_parts(plan, diode.current),
    ]
    for part in parts:
        if part.device.w_um / part.fingers < WIDTH_MIN_UM - 1e-9:
            raise AmplifierError(f"{part.name} would need {part.device.w_um:.3f} um at its gm/ID and length, "
                                 f"under the least width of {WIDTH_MIN_UM} um")
    core = rppd("XRQ", ("rs", "VSS", "VSS"), plan.ptat_ohms, 0.5) if plan.has_core else None
    return A1Sizes(plan, tuple(parts), cc_cap, well, follower, ib, base_f, core)


# The PTAT core: an NMOS pair in weak inversion at 1 to 8 with the resistor under the wide side,
# so the resistor carries n·VT·ln(8) and the branch current follows temperature
PTAT_RATIO = 8
PTAT_PMOS = (1.0, 4.0)
PTAT_NMOS = (2.0, 8.0)
# the start-up: a small source from vbp into ns, pulled down by the core's vn once it runs
START_SOURCE = (0.15, 16.0)
START_SENSE = (1.0, 1.0)
START_PULL = (0.15, 8.0)
# the sinks' PTAT line: a diode at this density, fed by one unit of the core's PMOS
SINK_LINE = (0.5, 8.0)


def ptat_parts(plan: Plan, rc_current: float) -> list[Part]:
    """The core with its start-up, and its copies into the tail, the sinks and Rc's diode."""
    if not plan.has_core:
        return []
    unit_p = Device("pmos", PTAT_PMOS[0], PTAT_PMOS[1], plan.i_ptat)
    unit_n = Device("nmos", PTAT_NMOS[0], PTAT_NMOS[1], plan.i_ptat)
    parts = [
        Part("MQP1", unit_p, ("vn", "vp", "VDD", "VDD")),
        Part("MQP2", unit_p, ("vp", "vp", "VDD", "VDD")),
        Part("MQN1", unit_n, ("vn", "vn", "VSS", "VSS")),
        *(Part(f"MQN2_{index + 1}", unit_n, ("vp", "vn", "rs", "VSS")) for index in range(PTAT_RATIO)),
        Part("MQS3", Device("pmos", *START_SOURCE, 5e-9), ("ns", "vbp", "VDD", "VDD")),
        Part("MQS2", Device("nmos", *START_SENSE, 5e-9), ("ns", "vn", "VSS", "VSS")),
        Part("MQS1", Device("nmos", *START_PULL, 1e-12), ("vp", "ns", "VSS", "VSS")),
    ]
    if plan.ptat_units:
        # copies of the PMOS unit finger for finger, so the ratio holds at every corner
        line = Device("nmos", SINK_LINE[0], SINK_LINE[1], plan.i_ptat)
        parts += [
            Part("MPTQ", scaled(unit_p, plan.tail_ptat), ("tp", "vp", "VDD", "VDD"), plan.ptat_units),
            Part("MQDP", unit_p, ("vsp", "vp", "VDD", "VDD")),
            Part("MQD", line, ("vsp", "vsp", "VSS", "VSS")),
            Part("MQSA", scaled(line, plan.tail_ptat / 2), ("fa", "vsp", "VSS", "VSS")),
            Part("MQSB", scaled(line, plan.tail_ptat / 2), ("fb", "vsp", "VSS", "VSS")),
        ]
    if plan.rc_ptat:
        parts.append(Part("MQR", scaled(unit_n, rc_current * plan.rc_ptat), ("vrc", "vn", "VSS", "VSS")))
    return parts


def design_sizes(design: spec.DesignSpec, plan: Plan | None = None) -> A1Sizes:
    core = first_sizes(design)
    return size(plan or Plan(), core.follower, core.ib, core.base_f)


# Netlist

def netlist(sizes: A1Sizes, source: str) -> str:
    lines = [f"* {CELL}: written by dowse.cells.a1 from {source}, do not edit",
             f".subckt {CELL} {' '.join(PORTS)}", *transistor_lines(sizes.parts),
             resistor_line(sizes.well),
             *([resistor_line(sizes.ptat_resistor)] if sizes.ptat_resistor else []),
             capacitor_line(sizes.cc_cap), f".ends {CELL}"]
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
    h_error_deg: float
    h_peak: float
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
    g_ceiling: float
    a_low: float
    a_high: float
    gain_db: float
    slow: loops.LoopModel

    @property
    def ratio(self) -> float:
        """The Rc·Cc zero over the follower pole at this corner."""
        return self.rc_zero_hz / self.follower_pole_hz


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


# rppd's first-order temperature coefficient in the kit's model, per kelvin
RPPD_TC1 = 170e-6


def ptat_factor(corner_name: str) -> float:
    """The PTAT core's current at this corner over its current at tt.

    The core's resistor carries n·VT·ln(8), so the current goes with the absolute temperature over
    the resistor at the corner's rppd case and temperature; n is taken as constant.
    """
    corner, typical = kit.CORNERS[corner_name], kit.CORNERS["tt"]
    kelvin = (corner.temp + 273.15) / (typical.temp + 273.15)
    resistance = (a2.RPPD_SHEET[corner.res] / a2.RPPD_SHEET[typical.res]
                  * (1 + RPPD_TC1 * (corner.temp - typical.temp)))
    return kelvin / resistance


def rc_scale(plan: Plan, corner_name: str) -> float:
    """Rc's diode current at this corner over its current at tt: the fixed feed less the PTAT part."""
    return (plan.rc_feed - plan.rc_ptat * ptat_factor(corner_name)) / (plan.rc_feed - plan.rc_ptat)


def pair_current(sizes: A1Sizes, corner_name: str, level: float) -> float:
    """The pair's share of the tail at this common-mode level: the fixed tail's current at its
    headroom above the forward-biased pair, less the well resistor's, and the PTAT copy."""
    corner = kit.CORNERS[corner_name]
    pmos = lookups(corner)["pmos"]
    plan = sizes.plan
    vsg = forward_vgs(pmos, sizes.pair_side, 0.3, plan.forward_v)
    tail = sizes.part("MPT").device
    headroom = corner.vdd - level - vsg
    fixed = min(loops.tail_current(pmos, tail, headroom) - plan.i_well, plan.i_tail - plan.tail_ptat)
    ptat = plan.tail_ptat * ptat_factor(corner_name) * min(max(headroom, 0.0) / 0.05, 1.0)
    return fixed + ptat


def pair_gm(sizes: A1Sizes, corner_name: str, level: float) -> float:
    """Transconductance of one side of the pair at this common-mode level."""
    return a2.side_gm(sizes, corner_name, pair_current(sizes, corner_name, level))


def gm_range(sizes: A1Sizes, corner_name: str, low: float, high: float, points: int = 21) -> tuple[float, float]:
    return a2.swing_range(lambda level: pair_gm(sizes, corner_name, level), corner_name, low, high,
                          AmplifierError, points)


def row_share(p: a2.Point, m: int, c: float):
    """The M2 row's current over ic with A2 and whatever else sits on s2, from A2's model.

    With e = v(s2) - v(vc), the row carries m·ic - g_row·e. At s2 that current leaves through
    MO, G·e with G the rest of A2's loop, and through Y, the RC, MO's drain and the node's own
    capacitance, Y·(v(vc) + e) with v(vc) = ic/(sC). So with TA2 = G/(g_row + Y),
    row = m - g_row·(m - Y/(sC)) / ((g_row + Y)·(1 + TA2)),
    which is the plan's m·TA2/(1 + TA2) where Y is nothing.
    """
    def share(frequency):
        f = np.asarray(frequency, dtype=float)
        s = 2j * math.pi * f
        y = p.g_s2 - p.g_row + s * p.c_s2 + p.rc(f)
        return m - p.g_row * (m - y / (s * c)) / ((p.g_row + y) * (1 + p.loop(f)))
    return share


def a2_point(design: spec.DesignSpec, corner_name: str, level: float) -> a2.Point:
    """A2 in its loop with the M2 row and the RC on s2, as dowse a2 models it at this level."""
    key = (design, corner_name, level)
    if key not in _A2_POINTS:
        core = first_sizes(design)
        sizes = a2.design_sizes(design)
        gm = a2.pair_gm(sizes, corner_name, level)
        _A2_POINTS[key] = a2.point(sizes, core, corner_name, level, gm)
    return _A2_POINTS[key]


_A2_POINTS: dict[tuple, a2.Point] = {}


def figures(sizes: A1Sizes, corner_name: str, level: float, m: int, base_f: float,
            cext: float = CEXT, swing: float = headroom.PEAK_V, loads: dict[str, float] | None = None,
            a2_at=None, plan_row: bool = False) -> Figures:
    """The model's figures at one corner, from the tables alone or with the wiring capacitance
    of the extracted cell on each node of NODES (loads, in farads). a2_at, where given, is A2 in
    its loop (an a2.Point), whose hold on s2 T1 carries through the M2 row; without it A2 is
    ideal. plan_row takes the row as the plan's m·TA2/(1 + TA2), which leaves out the current
    that the RC on s2 carries (finding A1-1 of the design review)."""
    loads = wiring(loads, NODES, AmplifierError)
    corner = kit.CORNERS[corner_name]
    look = lookups(corner)
    nmos, pmos = look["nmos"], look["pmos"]
    plan = sizes.plan
    cap = kit.CAP_FACTOR[corner.cap]
    c = base_f * cap
    cc = sizes.cc * cap
    gm_least, gm_greatest = gm_range(sizes, corner_name, level - swing, level + swing)

    # follower unit and Rc, read at this corner
    m1 = operating_point(nmos, sizes.follower, max(corner.vdd - X_DROP - level, 0.1), 0.0)
    rc = sizes.rc_series / (sizes.rc_fingers * unit_conductance(nmos, sizes.follower, plan,
                                                                rc_scale(plan, corner_name)))

    # buffer: gains and poles of both followers; MBN in its own well has no body effect
    level_vsb = 0.0 if plan.level_well else 0.3
    level_point = operating_point(nmos, sizes.part("MBN").device, 0.5, level_vsb)
    level_sink = operating_point(nmos, sizes.part("MBNS").device, 0.3)
    out = operating_point(pmos, sizes.part("MBP").device, 0.3)
    out_source = operating_point(pmos, sizes.part("MBPS").device, 0.3)
    body = 0.0 if plan.level_well else level_point.gmb
    level_gain = level_point.gm / (level_point.gm + body + level_point.gds + level_sink.gds)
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
    pair = operating_point(pmos, sizes.pair_side, 0.3)
    f_fold = cascode.gm / (2 * math.pi * (sink.cdd + pair.cdd + cascode.cgg + loads["fold"]))
    p_cascode = operating_point(pmos, sizes.part("MP6").device, 0.3)

    # the follower's input: its gate-drain part, and the rest bootstrapped by its gain
    level_device = sizes.part("MBN").device
    level_cgd = level_device.w_um * nmos("cgd", level_device.l_um, vgs=level_point.vgs, vds=0.5, vsb=0.3)
    cg = (cascode.cdd + p_cascode.cdd + level_cgd + (level_point.cgg - level_cgd) * (1 - level_gain)
          + loads["a"])

    # open-loop gain from the output conductance of both cascodes
    n_sink = operating_point(nmos, sizes.part("MN4").device, 0.2)
    n_cascode = operating_point(nmos, sizes.part("MN6").device, 0.3, 0.2)
    p_load = operating_point(pmos, sizes.part("MP4").device, 0.2)
    p_cascode_low = operating_point(pmos, sizes.part("MP6").device, 0.3, 0.2)
    g_out = (loops.cascode_conductance(n_sink.gds + pair.gds, n_cascode.gds, n_cascode.gm, n_cascode.gmb)
             + loops.cascode_conductance(p_load.gds, p_cascode_low.gds, p_cascode_low.gm, p_cascode_low.gmb))
    gain_db = loops.db(gm_least * buffer_gain / g_out)

    def model(gm):
        return loops.LoopModel(gm_a1=gm * buffer_gain, cc=cc, rc=rc, cg=cg, gm1=m1.gm, c=c, m=m,
                               f_fold=f_fold, f_buffer=f_buffer, f_level=f_level, cext=cext, crc=loads["rc"],
                               row=None if a2_at is None else
                               loops.row_held(m, a2_at.loop) if plan_row else row_share(a2_at, m, c))

    slow, fast = model(gm_least), model(gm_greatest)
    band = np.logspace(3, 8, 501)

    # ranges: g from the swing and M1's VGS, A1's output from g through the buffer
    g_low = level - swing + m1.vgs
    g_high = level + swing + m1.vgs
    out_low = operating_point(pmos, sizes.part("MBP").device, 0.3, 0.0)
    level_low = operating_point(nmos, sizes.part("MBN").device, 0.5,
                                0.0 if plan.level_well else max(g_low - out_low.vgs, 0.0))
    level_high = operating_point(nmos, sizes.part("MBN").device, 0.5,
                                 0.0 if plan.level_well else g_high - out_low.vgs)
    a_low = g_low - out_low.vgs + level_low.vgs
    a_high = g_high - out_low.vgs + level_high.vgs

    t2_slow, t2_fast = loops.t2_margin(slow), loops.t2_margin(fast)
    worst_t2 = min((t2_slow, t2_fast), key=lambda item: item.margin_deg)
    worst_t1 = min((loops.t1_margin(slow), loops.t1_margin(fast)), key=lambda item: item.margin_deg)
    return Figures(
        corner=corner_name, gm_least=gm_least, gm_greatest=gm_greatest, buffer_gain=buffer_gain,
        fu_least=t2_slow.crossover_hz, fu_greatest=t2_fast.crossover_hz,
        h_error_deg=loops.phase_error_deg(slow, BAND_TOP_HZ),
        h_peak=float(max(np.max(np.abs(loops.closed(slow, band))), np.max(np.abs(loops.closed(fast, band))))),
        t2=worst_t2, t1=worst_t1, rc_ohm=rc,
        rc_zero_hz=1 / (2 * math.pi * rc * cc), follower_pole_hz=m1.gm / (2 * math.pi * c),
        f_buffer=f_buffer, f_level=f_level, f_fold=f_fold, rc_cg_hz=fast.rc_cg_pole_hz,
        g_low=g_low, g_high=g_high, g_ceiling=g_ceiling(sizes, corner_name), a_low=a_low, a_high=a_high,
        gain_db=gain_db, slow=slow)


def g_ceiling(sizes: A1Sizes, corner_name: str) -> float:
    """The top of g that A1 can drive: a one VDSsat of the load mirror and of its cascode below
    VDD, less MBN's VGS, plus MBP's VSG."""
    corner = kit.CORNERS[corner_name]
    look = lookups(corner)
    nmos, pmos = look["nmos"], look["pmos"]
    plan = sizes.plan
    load = operating_point(pmos, sizes.part("MP4").device, 0.1)
    cascode = operating_point(pmos, sizes.part("MP6").device, 0.1)
    a_top = corner.vdd - load.vdsat - cascode.vdsat
    level = sizes.part("MBN").device
    vgs = operating_point(nmos, level, corner.vdd - a_top + 0.3, 0.0).vgs
    if not plan.level_well:
        # the bulk sits on VSS, so the body effect grows with y; two passes settle it
        for _ in range(2):
            vgs = operating_point(nmos, level, corner.vdd - a_top + vgs, max(a_top - vgs, 0.0)).vgs
    out = operating_point(pmos, sizes.part("MBP").device, 0.3, 0.0)
    return a_top - vgs + out.vgs


# The choices weighed in the A1 repair (design review DR-35, DR-37 and DR-38): the A1 that landed
# before it, each of the three changes alone, and the three together, which is the plan
LANDED = dict(i_tail=2.0e-6, i_fold=1.5e-6, i_buffer=2.0e-6, level_gm_id=25.0, ptat_units=0, rc_ptat=0.0,
              rc_feed=1.0, level_well=False)
CHOICES = {
    "landed": LANDED,
    "Rc follows gm1": dict(LANDED, rc_ptat=0.4, rc_feed=1.4),
    "PTAT share": dict(LANDED, i_tail=1.8e-6, i_fold=1.4e-6, ptat_units=5),
    "MBN own well": dict(LANDED, level_gm_id=23.0, level_well=True),
    "all three": {},
}


def weigh(design: spec.DesignSpec, loads: dict[str, float] | None = None, out=None) -> dict[str, dict]:
    """Figures of each choice at every corner, printed as a table."""
    out = out or sys.stdout
    rule = dc_rule(design)
    found = {}
    print(f"{'choice':15s} {'corner':13s} {'fu MHz':>6s} {'ratio':>5s} {'T2 deg':>6s} {'T1 deg':>6s} "
          f"{'errH':>5s} {'g top V':>7s} {'M1 needs':>8s} {'uA':>5s}", file=out)
    for name, change in CHOICES.items():
        plan = replace(Plan(), **change)
        sizes = design_sizes(design, plan)
        by_corner = corner_figures(design, sizes, loads)
        tt = by_corner["tt"].ratio
        for corner_name, f in by_corner.items():
            level = rule.level(kit.CORNERS[corner_name].vdd)
            print(f"{name:15s} {corner_name:13s} {f.fu_least / 1e6:6.2f} {f.ratio:5.2f} {f.t2.margin_deg:6.1f} "
                  f"{f.t1.margin_deg:6.1f} {f.h_error_deg:5.2f} {f.g_ceiling:7.3f} {f.g_high:8.3f} "
                  f"{sizes.supply * 1e6:5.2f}", file=out)
        found[name] = {"sizes": sizes, "figures": by_corner, "ratio_departure": ratio_departure(by_corner)}
        print(f"{name:15s} the ratio departs from tt by {ratio_departure(by_corner):.0%} at most", file=out)
    return found


# The search of the zero's ratio and the crossover

@dataclass(frozen=True)
class Choice:
    ratio: float
    crossover_hz: float
    cc: float
    rc_ohm: float
    error_deg: float
    t2_deg: float
    t1_deg: float
    peak: float
    ratio_departure: float

    @property
    def holds(self) -> bool:
        return self.error_deg <= H_BUDGET_DEG and min(self.t1_deg, self.t2_deg) >= loops.TARGET_MARGIN_DEG


def corner_figures(design: spec.DesignSpec, sizes: A1Sizes, loads: dict[str, float] | None = None
                   ) -> dict[str, Figures]:
    """The figures at every corner at the DC level, with A2's loop in T1."""
    core = first_sizes(design)
    rule = dc_rule(design)
    found = {}
    for name, corner in kit.CORNERS.items():
        level = rule.level(corner.vdd)
        found[name] = figures(sizes, name, level, core.m, core.base_f, loads=loads,
                              a2_at=a2_point(design, name, level))
    return found


def choice(design: spec.DesignSpec, plan: Plan, loads: dict[str, float] | None = None) -> Choice:
    sizes = design_sizes(design, plan)
    by_corner = corner_figures(design, sizes, loads)
    found = by_corner.values()
    return Choice(plan.ratio, plan.crossover_hz, sizes.cc, by_corner["tt"].rc_ohm,
                  max(f.h_error_deg for f in found), min(f.t2.margin_deg for f in found),
                  min(f.t1.margin_deg for f in found), max(f.h_peak for f in found),
                  ratio_departure(by_corner))


def ratio_departure(by_corner: dict[str, Figures]) -> float:
    """The greatest departure of the zero's ratio from its value at tt, as a fraction."""
    tt = by_corner["tt"].ratio
    return max(abs(f.ratio / tt - 1) for f in by_corner.values())


@dataclass(frozen=True)
class Paths:
    """T1's least margin at one corner as modelled, with A2 ideal, with the plan's row
    m·TA2/(1 + TA2), and with each node's wiring gone."""

    corner: str
    t1_deg: float
    a2_ideal_deg: float
    plan_row_deg: float
    without: dict[str, float]


def paths(design: spec.DesignSpec, sizes: A1Sizes, loads: dict[str, float]) -> list[Paths]:
    """What sets T1 after extraction: the M2 row's path through A2, and each node's wiring."""
    core = first_sizes(design)
    rule = dc_rule(design)
    found = []
    for name, corner in kit.CORNERS.items():
        level = rule.level(corner.vdd)
        at = a2_point(design, name, level)

        def t1(wiring, with_a2=True, plan_row=False):
            return figures(sizes, name, level, core.m, core.base_f, loads=wiring,
                           a2_at=at if with_a2 else None, plan_row=plan_row).t1.margin_deg

        found.append(Paths(name, t1(loads), t1(loads, False), t1(loads, plan_row=True),
                           {node: t1(dict(loads, **{node: 0.0})) for node in NODES}))
    return found


def search(design: spec.DesignSpec, plan: Plan, loads: dict[str, float] | None = None,
           ratios=RATIOS, crossovers=CROSSOVERS_HZ) -> list[Choice]:
    return [choice(design, replace(plan, ratio=ratio, crossover_hz=crossover), loads)
            for ratio in ratios for crossover in crossovers]


def best(choices: list[Choice]) -> Choice | None:
    """The choice with the most T1 margin among those that hold the error and both margins."""
    holding = [item for item in choices if item.holds]
    return max(holding, key=lambda item: item.t1_deg) if holding else None


def report(design: spec.DesignSpec, out=None, loads: dict[str, float] | None = None,
           searched: bool = True) -> int:
    out = out or sys.stdout
    sizes = design_sizes(design)
    plan = sizes.plan
    rule = dc_rule(design)
    wired = "with the extracted wiring" if loads else "from the tables alone"
    print(f"A1 with a PMOS pair on a {plan.i_tail * 1e6:.2f} uA tail, its well {plan.forward_v * 1e3:.0f} mV "
          f"below the tail ({sizes.well.ohms() / 1e6:.2f} MOhm at {plan.i_well * 1e6:.2f} uA), "
          f"Cc = {sizes.cc * 1e12:.3f} pF, Rc of {sizes.rc_series} x {sizes.rc_fingers} fingers, "
          f"buffer {plan.i_level * 1e6:.2f} + {plan.i_buffer * 1e6:.2f} uA, "
          f"{sizes.supply * 1e6:.2f} uA by design against {SUPPLY_BUDGET * 1e6:.0f} uA; "
          f"DC level {rule.describe()}; model {wired}", file=out)
    print(f"{'corner':13s} {'gm A1 uS':>13s} {'fu MHz':>11s} {'ratio':>5s} {'errH100k':>8s} {'|H|pk':>5s} "
          f"{'T2 deg':>6s} {'T1 deg':>6s} {'T1 MHz':>6s} {'Rc kOhm':>7s} {'buf MHz':>7s} {'lvl MHz':>7s} "
          f"{'fold MHz':>8s} {'RcCg MHz':>8s} {'g V':>11s} {'a V':>11s}", file=out)
    notes = []
    by_corner = corner_figures(design, sizes, loads)
    for name, f in by_corner.items():
        notes += margins.notes(name, {"T2": f.t2, "T1": f.t1})
        print(f"{name:13s} {f.gm_least * 1e6:6.2f}-{f.gm_greatest * 1e6:<6.2f} "
              f"{f.fu_least / 1e6:5.2f}-{f.fu_greatest / 1e6:<5.2f} {f.ratio:5.2f} {f.h_error_deg:8.2f} "
              f"{f.h_peak:5.2f} {f.t2.margin_deg:6.1f} {f.t1.margin_deg:6.1f} {f.t1.crossover_hz / 1e6:6.2f} "
              f"{f.rc_ohm / 1e3:7.0f} {f.f_buffer / 1e6:7.1f} {f.f_level / 1e6:7.1f} {f.f_fold / 1e6:8.1f} "
              f"{f.rc_cg_hz / 1e6:8.1f} {f.g_low:5.3f}-{f.g_high:5.3f} {f.a_low:5.3f}-{f.a_high:5.3f}", file=out)
    for note in notes:
        print(note, file=out)
    print(f"The ratio departs from its value at tt by {ratio_departure(by_corner):.0%} at most", file=out)
    if loads:
        print("T1 in the model at each corner: as it stands, with A2 ideal (the M2 row carrying m·ic), "
              "with the plan's row m·TA2/(1 + TA2) that leaves out the RC's current, "
              "and with the wiring of one node removed", file=out)
        print(f"{'corner':13s} {'T1':>6s} {'A2 id':>6s} {'plan':>6s} " + " ".join(f"{node:>6s}" for node in NODES),
              file=out)
        for item in paths(design, sizes, loads):
            print(f"{item.corner:13s} {item.t1_deg:6.1f} {item.a2_ideal_deg:6.1f} {item.plan_row_deg:6.1f} "
                  + " ".join(f"{item.without[node]:6.1f}" for node in NODES), file=out)
    print("The choices weighed in the repair of A1 at the corners, at the DC level, "
          f"{wired}: A1's fu, the zero's ratio, both margins, the error of H at 100 kHz, the top of g "
          "that A1 can drive against what M1 needs at the top of the swing, and the supply by design",
          file=out)
    weigh(design, loads, out)
    if not searched:
        return 0
    print(f"Search of the zero's ratio and T2's crossover at tt, {wired}: the worst corner's error of H "
          f"at 100 kHz (at most {H_BUDGET_DEG:g} deg), least margins, greatest peak of |H|, and the "
          f"ratio's greatest departure from tt over the corners; fc is the target at tt that sets Cc",
          file=out)
    print(f"{'ratio':>5s} {'fc MHz':>6s} {'Cc pF':>6s} {'Rc kOhm':>7s} {'errH':>5s} {'T2 deg':>6s} "
          f"{'T1 deg':>6s} {'|H|pk':>5s} {'ratio':>6s}", file=out)
    choices = search(design, plan, loads)
    for item in choices:
        mark = " chosen" if (item.ratio, item.crossover_hz) == (plan.ratio, plan.crossover_hz) else ""
        mark += "" if item.holds else " misses"
        print(f"{item.ratio:5.1f} {item.crossover_hz / 1e6:6.2f} {item.cc * 1e12:6.3f} {item.rc_ohm / 1e3:7.0f} "
              f"{item.error_deg:5.2f} {item.t2_deg:6.1f} {item.t1_deg:6.1f} {item.peak:5.2f} "
              f"{item.ratio_departure:6.0%}{mark}", file=out)
    top = best(choices)
    if top is None:
        print("No choice holds the error of H and both margins at every corner", file=out)
    else:
        print(f"Most T1 margin among the choices that hold: ratio {top.ratio:g}, crossover "
              f"{top.crossover_hz / 1e6:g} MHz ({top.t1_deg:.1f} deg)", file=out)
    return 0


# Comparison with the cell bench

MARGIN_TOLERANCE_DEG = 5.0
FU_TOLERANCE = 0.10
GAIN_TOLERANCE_DB = 3.0
PHASE_TOLERANCE_DEG = 2.0
SUPPLY_TOLERANCE = 0.05
# After the supply ramp every node of A1 must come back to its operating point within this
START_TOLERANCE_MV = 1.0
SIM_LINE = re.compile(r"^(a1|a1loop|a1thd|a1start) (\w+): (.*)$")


def compare(design: spec.DesignSpec, sizes: A1Sizes, runs, loads: dict[str, float] | None = None,
            view: str = "schematic") -> list[Row]:
    """Rows of the bench against the prediction from the tables, and against the one with the
    extracted wiring where loads are given. The view names the prediction each row is held to."""
    tables = _rows(design, sizes, runs, None) + a1thd.rows(runs)
    extracted_rows = None if loads is None else _rows(design, sizes, runs, loads) + a1thd.rows(runs)
    return merged(tables, extracted_rows, view)


def _rows(design: spec.DesignSpec, sizes: A1Sizes, runs, loads: dict[str, float] | None) -> list[Row]:
    rows = []
    rule = dc_rule(design)
    for name, f in corner_figures(design, sizes, loads).items():
        level = rule.level(kit.CORNERS[name].vdd)
        sim = runs[name]
        for failure in sim.get("failed", []):
            rows.append(Row(name, "run", "", failure, False))

        def band(key):
            return sim.get(key)

        supply = band("a1_supply_ua")
        if supply:
            rows.append(Row(name, "supply, uA", f"{sizes.supply * 1e6:.2f}", f"{supply[0]:.2f}",
                            abs(supply[0] * 1e-6 - sizes.supply) <= SUPPLY_TOLERANCE * sizes.supply,
                            key="dowse:predict:a1_supply"))
            rows.append(Row(name, "supply within its budget, uA", f"{SUPPLY_BUDGET * 1e6:.2f}",
                            f"{supply[0]:.2f}", supply[0] * 1e-6 <= SUPPLY_BUDGET, key="dowse:sizing:a1_supply"))
        gain = band("a1_gain_db")
        if gain:
            rows.append(Row(name, "open-loop gain v(g)/v(vc) at 100 Hz, dB", f"{f.gain_db:.1f}",
                            f"{gain[0]:.1f}", abs(gain[0] - f.gain_db) <= GAIN_TOLERANCE_DB,
                            key="dowse:predict:a1_gain"))
        fu = band("a1_fu_hz")
        if fu:
            holds = f.fu_least * (1 - FU_TOLERANCE) <= fu[0] <= f.fu_greatest * (1 + FU_TOLERANCE)
            rows.append(Row(name, "fu at the DC level, MHz", f"{f.fu_least / 1e6:.2f}-{f.fu_greatest / 1e6:.2f}",
                            f"{fu[0] / 1e6:.2f}", holds, key="dowse:predict:a1_fu"))
        for loop, margin in (("t2", f.t2), ("t1", f.t1)):
            value = band(f"{loop}_pm_deg")
            if value:
                rows.append(Row(name, f"{loop.upper()} margin, least over the swing, deg",
                                f"{margin.margin_deg:.1f}", f"{value[0]:.1f}",
                                abs(value[0] - margin.margin_deg) <= MARGIN_TOLERANCE_DEG,
                                key=f"dowse:predict:a1_{loop}_margin"))
        error = band("t2_h_error_dc_deg")
        if error:
            rows.append(Row(name, "error of H at 100 kHz at the DC level, deg", f"{f.h_error_deg:.2f}",
                            f"{error[0]:.2f}", abs(error[0] - f.h_error_deg) <= PHASE_TOLERANCE_DEG,
                            key="dowse:predict:a1_h_error"))
            rows.append(Row(name, "error of H at the DC level within its budget, deg", f"{H_BUDGET_DEG:.2f}",
                            f"{error[0]:.2f}", error[0] <= H_BUDGET_DEG, key="dowse:sizing:a1_phase_budget"))
        low, high = band("a1_cm_low_v"), band("a1_cm_high_v")
        if low and high:
            rows.append(Row(name, "input range covers the swing, V",
                            f"{level - headroom.PEAK_V:.3f}-{level + headroom.PEAK_V:.3f}",
                            f"{low[0]:.3f}-{high[0]:.3f}",
                            low[0] <= level - headroom.PEAK_V and high[0] >= level + headroom.PEAK_V,
                            key="dowse:sizing:a1_input_range"))
        parked, worst = band("a1start_rail_nodes"), band("a1start_worst_node_mv")
        if parked and worst:
            rows.append(Row(name, "start-up: nodes parked at a rail", "0", f"{parked[1]:.0f}",
                            parked[1] == 0, key="dowse:sizing:a1_start"))
            rows.append(Row(name, "start-up: worst node off its operating point, mV", f"{START_TOLERANCE_MV:g}",
                            f"{worst[1]:.4f}", worst[1] <= START_TOLERANCE_MV, key="dowse:sizing:a1_start"))
        low, high = band("a1_out_low_v"), band("a1_out_high_v")
        if low and high:
            rows.append(Row(name, "output range covers g, V", f"{f.g_low:.3f}-{f.g_high:.3f}",
                            f"{low[0]:.3f}-{high[0]:.3f}", low[0] <= f.g_low and high[0] >= f.g_high,
                            key="dowse:sizing:a1_output_range"))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse amplifiers", description=__doc__.splitlines()[0])
    parser.add_argument("design", type=Path)
    parser.add_argument("--netlist", type=Path, help="write the cell's netlist into this folder")
    parser.add_argument("--compare", type=Path, help="hold the predictions against this bench printout")
    parser.add_argument("--extracted", type=Path, help="the extracted cell netlist, for the second prediction")
    parser.add_argument("--view", choices=VIEWS, default="schematic",
                        help="the view the bench ran on, which names the prediction it is held to")
    parser.add_argument("--no-search", action="store_true", help="print the corners without the search")
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.design)
        if args.netlist:
            args.netlist.mkdir(parents=True, exist_ok=True)
            (args.netlist / f"{CELL}.spice").write_text(netlist(design_sizes(design), args.design.as_posix()))
            return 0
        loads = None
        if args.extracted:
            loads = extracted.node_loads(extracted.capacitances(args.extracted, CELL, ACROSS), NODES)
        if args.compare:
            try:
                text = args.compare.read_text()
            except OSError as error:
                raise AmplifierError(str(error)) from None
            print_rows(compare(design, design_sizes(design), read_runs(text, SIM_LINE), loads, args.view))
            return 0
        return report(design, loads=loads, searched=not args.no_search)
    except (spec.SpecError, CellError, headroom.HeadroomError, loops.LoopError, kit.KitError,
            TableError, extracted.ExtractedError, a2.A2Error) as error:
        print(f"dowse amplifiers: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
