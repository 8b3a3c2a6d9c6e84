"""A2, the amplifier that holds M2's source s2 on vc, sized from the gm/ID tables.

A2 has one PMOS input pair whose n-well sits a little below its tail, folded into NMOS cascodes
over a cascoded PMOS mirror, each cascode with a one-transistor booster of its own, and a
common-source NMOS output MO that sinks the M2 row's current from s2. A series RC on s2, the cell
capmult_rc, lets the row carry its current above A2's bandwidth: a poly resistor into the gates of
lv PMOS devices whose drains, sources and well sit on VDD.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dowse import kit, margins, spec
from dowse.cells import common
from dowse.devices import mismatch
from dowse.equations import headroom, loops
from dowse.simulation import extracted, spice
from dowse.cells.common import CMIM_F_PER_UM2, GRID_UM, Part, scaled, um
from dowse.equations.core import (CoreError, CoreSizes, Device, first_sizes, lookups,
                                  operating_point, sized)
from dowse.devices.tables import TableError

CELL = "capmult_a2"
RC_CELL = "capmult_rc"
PORTS = ("inp", "inn", "out", "ibias", "VDD", "VSS")
RC_PORTS = ("s2", "VDD", "VSS")
TERM_HZ = 100.0


class A2Error(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """The free choices of A2 and of the RC on s2."""

    i_ref: float = 0.25e-6
    i_tail: float = 0.6e-6
    i_sink: float = 0.55e-6
    i_booster: float = 0.1e-6
    i_well: float = 0.25e-6
    i_replica: float = 0.3e-6
    forward_v: float = 0.275
    cc: float = 25e-15
    c_booster: float = 20e-15
    c_booster_n: float = 10e-15
    rc_c: float = 33e-12
    rc_r: float = 3.5e3
    rc_l: float = 8.0
    rc_finger_w: float = 10.0
    rc_fingers: int = 4
    pair_gm_id: float = 25.0
    pair_l: float = 2.0
    mirror_gm_id: float = 10.0
    pmos_mirror_gm_id: float = 19.3
    mirror_l: float = 16.0
    pmos_mirror_l: float = 8.0
    load_gm_id: float = 13.0
    load_l: float = 1.5
    cascode_gm_id: float = 20.0
    pmos_cascode_gm_id: float = 26.5
    cascode_l: float = 0.5
    booster_gm_id: float = 13.0
    booster_l: float = 8.0
    pmos_booster_gm_id: float = 26.5
    pmos_booster_l: float = 2.0
    out_gm_id: float = 7.6
    out_l: float = 2.0

    def __post_init__(self):
        common.check_positive(vars(self), A2Error)
        if self.i_sink <= self.i_tail / 2:
            raise A2Error(f"each folding sink must carry more than half the tail: "
                          f"{self.i_sink:g} A against {self.i_tail / 2:g} A")
        if self.i_replica <= self.i_well:
            raise A2Error(f"the replica source must carry more than the well resistor: "
                          f"{self.i_replica:g} A against {self.i_well:g} A")
        if not 0.2 <= self.forward_v <= 0.35:
            raise A2Error(f"a forward bias of {self.forward_v:g} V on the well is outside 0.2 V to 0.35 V")
        if self.rc_l > RC_LONGEST_UM:
            raise A2Error(f"the capacitor's fingers are {self.rc_l:g} um long, past {RC_LONGEST_UM:g} um, "
                          f"where the channel's resistance eats the capacitance at A2's crossover")
        if not isinstance(self.rc_fingers, int):
            raise A2Error(f"rc_fingers must be a whole number, not {self.rc_fingers!r}")

    @property
    def branch(self) -> float:
        """Current of each cascode branch: what a sink carries beside its half of the tail."""
        return self.i_sink - self.i_tail / 2


# The kit's rppd: sheet resistance at each resistor corner, and the model's geometry
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_KAPPA = 1.85
RPPD_SPACE_UM = 0.18
RPPD_WIDEN_UM = 0.012  # the model's weff and its xw each add 6 nm
RPPD_END_OHM_UM = 35.0
RPPD_LEG_UM = 40.0
RPPD_LEAST_UM = 0.5


@dataclass(frozen=True)
class Resistor:
    """A kit rppd from a to b, its body on the substrate, folded into bends + 1 legs."""

    name: str
    nets: tuple[str, str, str]
    w_um: float
    l_um: float
    bends: int = 0

    @property
    def length_um(self) -> float:
        """Effective length of all legs and bends, as the model counts it."""
        turn = 2 / RPPD_KAPPA * (self.w_um + 0.006) + RPPD_SPACE_UM
        return (self.bends + 1) * self.l_um + turn * self.bends

    def ohms(self, case: str = "typ") -> float:
        if case not in RPPD_SHEET:
            raise A2Error(f"unknown resistor corner {case!r}")
        return (RPPD_SHEET[case] * self.length_um / (self.w_um + RPPD_WIDEN_UM)
                + 2 * RPPD_END_OHM_UM / self.w_um)


def rppd(name: str, nets: tuple[str, str, str], ohms: float, w_um: float,
         leg_um: float = RPPD_LEG_UM) -> Resistor:
    """An rppd of the given typical value, in legs no longer than leg_um."""
    length = (ohms - 2 * RPPD_END_OHM_UM / w_um) * (w_um + RPPD_WIDEN_UM) / RPPD_SHEET["typ"]
    if length <= 0:
        raise A2Error(f"{name}: {ohms:g} Ohm is below the contacts' own resistance")
    turn = 2 / RPPD_KAPPA * (w_um + 0.006) + RPPD_SPACE_UM
    bends = max(0, math.ceil(length / leg_um - 1e-9) - 1)
    leg = round((length - turn * bends) / (bends + 1) / GRID_UM) * GRID_UM
    if leg < RPPD_LEAST_UM:
        raise A2Error(f"{name}: {ohms:g} Ohm needs a leg of {leg:.3f} um, under the kit's least length of {RPPD_LEAST_UM} um")
    return Resistor(name, nets, w_um, round(leg, 3), bends)


@dataclass(frozen=True)
class Capacitor:
    """A cmim with its top plate first."""

    name: str
    nets: tuple[str, str]
    side_um: float

    @property
    def farads(self) -> float:
        return self.side_um ** 2 * CMIM_F_PER_UM2


def cmim(name: str, nets: tuple[str, str], farads: float) -> Capacitor:
    side = round(math.sqrt(farads / CMIM_F_PER_UM2) / GRID_UM) * GRID_UM
    return Capacitor(name, nets, round(side, 3))


# The gate capacitor's fingers stay at or under 8 um, because the channel's resistance, which the
# quasi-static models leave out, takes a third of a 32 um finger's capacitance at 3 MHz (DR-40).
RC_LONGEST_UM = 8.0
# The tables' least VDS stands in for the capacitor's VDS of zero
GATE_VDS = 0.05
# A channel contacted at both ends acts as a twelfth of its resistance in series with the gate
CHANNEL_SHARE = 1 / 12


@dataclass(frozen=True)
class GateCapacitor:
    """lv PMOS devices used as a capacitor: gates on one net, drain, source and well on VDD."""

    name: str
    gate: str
    devices: int
    fingers: int
    finger_w_um: float
    l_um: float

    @property
    def w_um(self) -> float:
        """Width of all fingers of one device."""
        return round(self.fingers * self.finger_w_um, 3)

    @property
    def area_um2(self) -> float:
        return self.devices * self.w_um * self.l_um

    def farads(self, corner_name: str, level: float) -> float:
        """Gate capacitance with the gate at level, from the tables at that corner."""
        corner = kit.CORNERS[corner_name]
        pmos = lookups(corner)["pmos"]
        return self.devices * self.w_um * pmos("cgg", self.l_um, vgs=corner.vdd - level, vds=GATE_VDS)

    def channel_ohms(self, corner_name: str, level: float) -> float:
        """Series resistance of the channels, all fingers in parallel, each fed from both ends.

        The channel's conductance at VDS = 0 is 2·ID/VDS - gds at the tables' least VDS, which is
        exact for a square-law device in triode.
        """
        corner = kit.CORNERS[corner_name]
        pmos = lookups(corner)["pmos"]
        vsg = corner.vdd - level
        per_um = (2 * pmos("id", self.l_um, vgs=vsg, vds=GATE_VDS) / GATE_VDS
                  - pmos("gds", self.l_um, vgs=vsg, vds=GATE_VDS))
        return CHANNEL_SHARE / (self.devices * self.w_um * per_um)

    def lines(self) -> list[str]:
        return [f"{self.name}{index} VDD {self.gate} VDD VDD sg13_lv_pmos w={um(self.w_um)} "
                f"l={um(self.l_um)} ng={self.fingers}" for index in range(1, self.devices + 1)]


def gate_capacitor(name: str, gate: str, farads: float, levels: dict[str, float], l_um: float,
                   finger_w_um: float, fingers: int) -> GateCapacitor:
    """Enough devices of the given fingers for farads at the least of the corners' levels."""
    unit = GateCapacitor(name, gate, 1, fingers, finger_w_um, l_um)
    least = min(unit.farads(corner, level) for corner, level in levels.items())
    return GateCapacitor(name, gate, max(1, math.ceil(farads / least - 1e-9)), fingers, finger_w_um, l_um)


@dataclass(frozen=True)
class A2Sizes:
    plan: Plan
    parts: tuple[Part, ...]
    capacitors: tuple[Capacitor, ...]
    well: Resistor
    rc_capacitor: GateCapacitor
    rc_resistor: Resistor
    out_current: float

    def part(self, name: str) -> Part:
        return common.find_part(self.parts, name, CELL, A2Error)

    def capacitor(self, name: str) -> Capacitor:
        for item in self.capacitors:
            if item.name == name:
                return item
        raise A2Error(f"no capacitor {name!r} in {CELL}")

    @property
    def cc(self) -> float:
        return self.capacitor("XCC").farads

    @property
    def c_booster(self) -> float:
        return self.capacitor("XCPA").farads

    @property
    def c_booster_n(self) -> float:
        return self.capacitor("XCNA").farads

    def rc_c(self, corner_name: str, level: float) -> float:
        return self.rc_capacitor.farads(corner_name, level)

    def rc_r(self, corner_name: str, level: float) -> float:
        """The resistor at the corner's resistor case, and the capacitor's channels in series."""
        case = kit.CORNERS[corner_name].res
        return self.rc_resistor.ohms(case) + self.rc_capacitor.channel_ohms(corner_name, level)

    @property
    def pair_side(self) -> Device:
        """One side of the pair, both of its units together, at half the tail."""
        unit = self.part("MPA_1")
        return Device("pmos", 2 * unit.width, unit.device.l_um, self.plan.i_tail / 2)

    def rc_area_um2(self) -> float:
        """Area of the RC's gates and resistor body, without their spacing."""
        resistor = self.rc_resistor
        return self.rc_capacitor.area_um2 + resistor.w_um * resistor.length_um


def size(plan: Plan, core: CoreSizes) -> A2Sizes:
    """Every device of A2 and its RC from the plan at tt and 27 C, with MO at the M2 row's current.

    The RC's gate capacitor carries plan.rc_c at the DC level of every corner.
    """
    out_current = core.m * core.ib
    branch = plan.branch
    try:
        n_ref = sized("nmos", plan.i_ref, plan.mirror_gm_id, plan.mirror_l)
        p_ref = sized("pmos", plan.i_ref, plan.pmos_mirror_gm_id, plan.pmos_mirror_l)
        pair = sized("pmos", plan.i_tail / 2, plan.pair_gm_id, plan.pair_l)
        load = sized("pmos", branch, plan.load_gm_id, plan.load_l)
        n_cascode = sized("nmos", branch, plan.cascode_gm_id, plan.cascode_l)
        p_cascode = sized("pmos", branch, plan.pmos_cascode_gm_id, plan.cascode_l)
        n_booster = sized("nmos", plan.i_booster, plan.booster_gm_id, plan.booster_l)
        p_booster = sized("pmos", plan.i_booster, plan.pmos_booster_gm_id, plan.pmos_booster_l)
        out = sized("nmos", out_current, plan.out_gm_id, plan.out_l)
    except CoreError as error:
        raise A2Error(str(error)) from None
    quarter = plan.i_tail / 4
    replica = plan.i_replica - plan.i_well

    parts = [
        # bias from the reference current into ibias
        Part("MB1", n_ref, ("ibias", "ibias", "VSS", "VSS")),
        Part("MB2", n_ref, ("vbp", "ibias", "VSS", "VSS")),
        Part("MB3", p_ref, ("vbp", "vbp", "VDD", "VDD")),
        # input pair in its own n-well, each device in two halves for a common centroid
        Part("MPT", scaled(p_ref, plan.i_tail), ("tp", "vbp", "VDD", "VDD")),
        Part("MPA_1", scaled(pair, quarter), ("fa", "inn", "tp", "nw")),
        Part("MPA_2", scaled(pair, quarter), ("fa", "inn", "tp", "nw")),
        Part("MPB_1", scaled(pair, quarter), ("fb", "inp", "tp", "nw")),
        Part("MPB_2", scaled(pair, quarter), ("fb", "inp", "tp", "nw")),
        # The well sits a resistor's drop below a replica of the tail node, so its current
        # never passes the pair.
        Part("MPRT", scaled(p_ref, plan.i_replica), ("tr", "vbp", "VDD", "VDD")),
        Part("MPR", scaled(pair, replica), ("VSS", "inn", "tr", "nw")),
        Part("MW", scaled(n_ref, plan.i_well), ("nw", "ibias", "VSS", "VSS")),
        # folding stage with a cascoded PMOS mirror, every cascode regulated by its own booster
        Part("MN3", scaled(n_ref, plan.i_sink), ("fa", "ibias", "VSS", "VSS")),
        Part("MN4", scaled(n_ref, plan.i_sink), ("fb", "ibias", "VSS", "VSS")),
        Part("MN5", n_cascode, ("oa", "gna", "fa", "VSS")),
        Part("MN6", n_cascode, ("h", "gnb", "fb", "VSS")),
        Part("MP3", load, ("pa", "oa", "VDD", "VDD")),
        Part("MP4", load, ("pb", "oa", "VDD", "VDD")),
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
    capacitors = (cmim("XCC", ("h", "VSS"), plan.cc),
                  cmim("XCPA", ("gpa", "VSS"), plan.c_booster),
                  cmim("XCPB", ("gpb", "VSS"), plan.c_booster),
                  cmim("XCNA", ("gna", "VSS"), plan.c_booster_n),
                  cmim("XCNB", ("gnb", "VSS"), plan.c_booster_n))
    well = rppd("XRW", ("tr", "nw", "VSS"), plan.forward_v / plan.i_well, 0.5)

    # RC on s2: the resistor into the gates, sized at the DC level of s2
    rule = headroom.chosen_rule(core)
    levels = {name: rule.level(corner.vdd) for name, corner in kit.CORNERS.items()}
    rc_capacitor = gate_capacitor("XMC", "mid", plan.rc_c, levels, plan.rc_l, plan.rc_finger_w, plan.rc_fingers)
    rc_resistor = rppd("XR", ("s2", "mid", "VSS"), plan.rc_r, 1.0)
    return A2Sizes(plan, tuple(parts), capacitors, well, rc_capacitor, rc_resistor, out_current)


def design_sizes(design: spec.DesignSpec, plan: Plan | None = None) -> A2Sizes:
    return size(plan or Plan(), first_sizes(design))


# Netlists

def resistor_line(resistor: Resistor) -> str:
    line = f"{resistor.name} {' '.join(resistor.nets)} rppd w={um(resistor.w_um)} l={um(resistor.l_um)}"
    return line + (f" b={resistor.bends}" if resistor.bends else "")


def capacitor_line(capacitor: Capacitor) -> str:
    side = um(capacitor.side_um)
    return f"{capacitor.name} {' '.join(capacitor.nets)} cap_cmim w={side} l={side}"


def netlist(sizes: A2Sizes, source: str) -> str:
    lines = [f"* {CELL}: written by dowse.cells.a2 from {source}, do not edit",
             f".subckt {CELL} {' '.join(PORTS)}", *common.transistor_lines(sizes.parts),
             resistor_line(sizes.well), *(capacitor_line(item) for item in sizes.capacitors),
             f".ends {CELL}"]
    return "\n".join(lines) + "\n"


def rc_netlist(sizes: A2Sizes, source: str) -> str:
    lines = [f"* {RC_CELL}: written by dowse.cells.a2 from {source}, do not edit",
             f".subckt {RC_CELL} {' '.join(RC_PORTS)}", resistor_line(sizes.rc_resistor),
             *sizes.rc_capacitor.lines(), f".ends {RC_CELL}"]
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
WELL_TOLERANCE = 0.05
TERM_FACTOR = 2.0
SUPPLY_TOLERANCE = 0.05
RC_TOLERANCE = 0.10
SUPPLY_BUDGET = 2.5e-6

# Surface potential twice over, for the square-root body effect that carries the tables' VSB
# slope to the forward-biased well, where the tables have no points.
TWO_PHI_V = 0.8


def forward_vgs(look, device: Device, vds: float, forward: float) -> float:
    """VSG of a PMOS whose well sits forward V below its source.

    The tables stop at VSB = 0, so the body effect between 0 and 0.15 V is carried over as
    gamma·(sqrt(2phi - forward) - sqrt(2phi)).
    """
    if not 0 <= forward < TWO_PHI_V:
        raise A2Error(f"a forward bias of {forward:g} V is outside 0 V to {TWO_PHI_V} V")
    zero = operating_point(look, device, vds, 0.0).vgs
    step = operating_point(look, device, vds, 0.15).vgs - zero
    gamma = step / (math.sqrt(TWO_PHI_V + 0.15) - math.sqrt(TWO_PHI_V))
    return zero + gamma * (math.sqrt(TWO_PHI_V - forward) - math.sqrt(TWO_PHI_V))


@dataclass(frozen=True)
class Fold:
    """A fold node: the boosted cascode's gm, the node's capacitance, and the booster's gain and pole."""

    gm: float
    c: float
    gain: float
    pole_hz: float

    def transfer(self, frequency):
        """Share of the pair's current that the cascode passes on."""
        s = 2j * math.pi * frequency
        g_in = self.gm * (1 + self.gain / (1 + 1j * frequency / self.pole_hz))
        return g_in / (g_in + s * self.c)


@dataclass(frozen=True)
class Point:
    """A2 in its loop with the M2 row and the RC on s2, at one common-mode level."""

    level: float
    gm_in: float
    gm_out: float
    r_h: float
    c_h: float
    g_s2: float
    g_row: float
    c_s2: float
    r_rc: float
    c_rc: float
    fold_n: Fold
    fold_p: Fold
    f_mirror: float
    gds_out: float
    gm1_total: float
    h: float = 0.0
    fb: float = 0.0
    pb: float = 0.0
    stack_n: float = 0.0
    stack_p: float = 0.0
    tail: float = 0.0
    tail_slope: float = 0.0
    tail_slope_budgeted: float = 0.0

    def rc(self, frequency):
        s = 2j * math.pi * frequency
        return s * self.c_rc / (1 + s * self.r_rc * self.c_rc)

    def loop(self, frequency):
        """Loop gain of A2 through MO, the M2 row and the RC."""
        s = 2j * math.pi * frequency
        z_h = 1 / (1 / self.r_h + s * self.c_h)
        z_s2 = 1 / (self.g_s2 + s * self.c_s2 + self.rc(frequency))
        mirror = (1 + 1j * frequency / (2 * self.f_mirror)) / (1 + 1j * frequency / self.f_mirror)
        return (self.gm_in * z_h * self.gm_out * z_s2 * self.fold_n.transfer(frequency)
                * self.fold_p.transfer(frequency) * mirror)

    def gain_db(self, frequency: float = TERM_HZ) -> float:
        return loops.db(abs(self.loop(frequency)))

    def margin(self) -> margins.Margin:
        return margins.margin(self.loop)

    @property
    def fu_hz(self) -> float:
        return self.margin().crossover_hz

    @property
    def margin_deg(self) -> float:
        return self.margin().margin_deg


def _gds(look, device: Device, vds: float, vsb: float, budgeted: bool) -> float:
    if budgeted:
        return loops.device_gds(look, device, vds, vsb)
    return operating_point(look[device.kind], device, vds, vsb).gds


def mirrored(look, device: Device, reference: Device, vds: float) -> float:
    """Current of a device whose gate sits on a diode that carries the reference's current."""
    vgs = operating_point(look, reference, 0.4).vgs
    vgs = operating_point(look, reference, vgs).vgs
    return look("id", device.l_um, vgs=vgs, vds=vds, vsb=0.0) * device.w_um


def pair_current(sizes: A2Sizes, corner_name: str, level: float) -> float:
    """The tail's current at this common-mode level, with its headroom above the forward-biased pair."""
    corner = kit.CORNERS[corner_name]
    pmos = lookups(corner)["pmos"]
    vsg = forward_vgs(pmos, sizes.pair_side, 0.3, sizes.plan.forward_v)
    tail = sizes.part("MPT")
    return min(loops.tail_current(pmos, tail.device, corner.vdd - level - vsg), sizes.plan.i_tail)


def side_gm(sizes, corner_name: str, current: float) -> float:
    """Transconductance of one side of a PMOS pair (sizes.pair_side) when both sides carry current."""
    if current <= 0.01 * sizes.plan.i_tail:
        return 0.0
    pmos = lookups(kit.CORNERS[corner_name])["pmos"]
    side = Device("pmos", sizes.pair_side.w_um, sizes.pair_side.l_um, current / 2)
    return operating_point(pmos, side, 0.3).gm


def swing_range(gm_at, corner_name: str, low: float, high: float, error, points: int = 21) -> tuple[float, float]:
    """Least and greatest of gm_at(level) over the swing; a pair that turns off inside it raises error."""
    values = [gm_at(low + (high - low) * index / (points - 1)) for index in range(points)]
    if min(values) <= 0:
        raise error(f"the pair turns off inside the swing {low:.3f} to {high:.3f} V at {corner_name}")
    return min(values), max(values)


def pair_gm(sizes: A2Sizes, corner_name: str, level: float) -> float:
    """Transconductance of one side of the pair at this common-mode level."""
    return side_gm(sizes, corner_name, pair_current(sizes, corner_name, level))


def point(sizes: A2Sizes, core: CoreSizes, corner_name: str, level: float, gm_in: float,
          budgeted: bool = False, loads: dict[str, float] | None = None) -> Point:
    """A2's loop at common mode level, with the input pair's gm given.

    budgeted takes every PMOS output conductance at the NMOS value where that is greater, and
    loads adds the extracted wiring capacitance on each node of NODES.
    """
    loads = common.wiring(loads, NODES, A2Error)
    corner = kit.CORNERS[corner_name]
    look = lookups(corner)
    nmos, pmos = look["nmos"], look["pmos"]
    vdd = corner.vdd
    plan = sizes.plan
    m = core.m

    def part(name: str, current: float | None = None) -> Device:
        """A device as drawn, at its design current or the one given."""
        item = sizes.part(name)
        return Device(item.device.kind, item.width, item.device.l_um, current or item.device.current)

    # the M2 row's sources, each unit at M1's current with its bulk on vc
    unit = operating_point(nmos, core.follower, vdd - X_DROP - level)
    out = operating_point(nmos, part("MO"), level)
    gds_out = _gds(look, part("MO"), level, 0.0, budgeted)
    g_row = m * (unit.gm + unit.gmb + unit.gds)
    g_s2 = g_row + gds_out
    h = out.vgs

    # the pair's current at this level, and how fast the tail's output conductance moves it
    tail = pair_current(sizes, corner_name, level)
    side = Device("pmos", sizes.pair_side.w_um, sizes.pair_side.l_um, max(tail, 1e-9) / 2)
    vsg = forward_vgs(pmos, side, 0.3, plan.forward_v)
    tail_device = part("MPT", max(tail, 1e-9))
    tail_headroom = max(vdd - level - vsg, 0.05)
    tail_slope = -operating_point(pmos, tail_device, tail_headroom).gds
    tail_slope_budgeted = -loops.device_gds(look, tail_device, tail_headroom)

    # NMOS side: the booster's VGS sets fb and MN6 sits between fb and h. The booster's current
    # is its load's at the level that the booster leaves on gnb, so the three are solved together.
    booster_current = plan.i_booster
    gnb = vdd / 2
    for _ in range(SOLVE_STEPS):
        fb = operating_point(nmos, part("MGNB", booster_current), gnb).vgs
        sink_current = mirrored(nmos, part("MN4"), part("MB1"), fb)
        branch = max(sink_current - tail / 2, 0.02 * sink_current)
        point_n = operating_point(nmos, part("MN6", branch), max(h - fb, 0.05), fb)
        gnb = fb + point_n.vgs
        booster_current = mirrored(pmos, part("MGNB_L"), part("MB3"), max(vdd - gnb, 0.05))
    booster_n = part("MGNB", booster_current)
    booster_point = operating_point(nmos, booster_n, gnb)
    gain_n = booster_point.gm / (booster_point.gds
                                 + _gds(look, part("MGNB_L", booster_current), vdd - gnb, 0.0, budgeted))
    sink_n = part("MN4", sink_current)
    bottom_n = (_gds(look, sink_n, fb, 0.0, False)
                + _gds(look, side, max(level + vsg - fb, 0.05), 0.0, budgeted))
    g_n = loops.cascode_conductance(bottom_n, point_n.gds, point_n.gm, point_n.gmb, gain_n)

    # PMOS side: the load carries the branch alone
    booster_current = plan.i_booster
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
    load_p = part("MP4", branch)
    bottom_p = _gds(look, load_p, vdd - pb, 0.0, budgeted)
    gds_cascode_p = _gds(look, part("MP6", branch), max(pb - h, 0.05), vdd - pb, budgeted)
    g_p = loops.cascode_conductance(bottom_p, gds_cascode_p, point_p.gm, point_p.gmb, gain_p)

    # the dominant node h
    cap = kit.CAP_FACTOR[corner.cap]
    r_h = 1 / (g_n + g_p)
    c_h = sizes.cc * cap + out.cgg + point_n.cdd + point_p.cdd + loads["h"]

    # s2, the fold nodes with their boosters, and the mirror, a doublet with its zero at twice the pole
    c_s2 = (m * unit.cgg + out.cdd + operating_point(pmos, side, 0.3).cgg / 2
            + operating_point(pmos, part("MPR"), 0.3).cgg + loads["s2"])
    load_n = operating_point(pmos, part("MGNB_L", booster_n.current), vdd - gnb)
    c_booster_n = (point_n.cgg + booster_point.cdd + load_n.cdd + sizes.c_booster_n * cap
                   + loads["booster_n"])
    sink_point = operating_point(nmos, sink_n, fb)
    side_point = operating_point(pmos, side, max(level + vsg - fb, 0.05))
    fold_n = Fold(point_n.gm, sink_point.cdd + side_point.cdd + point_n.cgg + booster_point.cgg + loads["fold_n"],
                  gain_n, booster_point.gm / (2 * math.pi * c_booster_n) / gain_n)
    load_b = operating_point(nmos, part("MGPB_L", booster_p.current), max(gpb, 0.05))
    c_booster_p = (point_p.cgg + booster_p_point.cdd + load_b.cdd + sizes.c_booster * cap
                   + loads["booster_p"])
    load_point = operating_point(pmos, load_p, vdd - pb)
    fold_p = Fold(point_p.gm, load_point.cdd + point_p.cgg + booster_p_point.cgg + loads["fold_p"],
                  gain_p, booster_p_point.gm / (2 * math.pi * c_booster_p) / gain_p)
    f_mirror = load_point.gm / (2 * math.pi * (2 * load_point.cgg + point_n.cdd + point_p.cdd + loads["mirror"]))

    return Point(level=level, gm_in=gm_in, gm_out=out.gm, r_h=r_h, c_h=c_h, g_s2=g_s2, g_row=g_row,
                 c_s2=c_s2, r_rc=sizes.rc_r(corner_name, level), c_rc=sizes.rc_c(corner_name, level),
                 fold_n=fold_n, fold_p=fold_p,
                 f_mirror=f_mirror, gds_out=gds_out, gm1_total=m * unit.gm, h=h, fb=fb, pb=pb,
                 stack_n=h - fb - point_n.vdsat, stack_p=pb - h - point_p.vdsat, tail=tail,
                 tail_slope=tail_slope, tail_slope_budgeted=tail_slope_budgeted)


def term(p: Point, m: int, base_f: float, frequency: float = TERM_HZ) -> complex:
    """Admittance that A2 adds at IP, mismatch aside.

    s2 must take the row's m·ic into MO's drain conductance and the RC, and what A2's loop leaves of
    that error moves the row's current by g_row for each volt on s2.
    """
    omega = 2 * math.pi * frequency
    error = complex(p.gds_out, -omega * m * base_f) + p.rc(frequency)
    return p.g_row / p.g_s2 * error / (1 + p.loop(frequency))


def plan_term(p: Point, frequency: float = TERM_HZ) -> float:
    """The plan's estimate of the same term, m·gm1/|A2|, which holds for an A2 with a voltage output."""
    return p.gm1_total / abs(p.loop(frequency))


# Offset, its slope over the swing, and the term it gives

@dataclass(frozen=True)
class Spread:
    """Input offset sigma of each group by Pelgrom's rule, and the sigma of its slope over the level."""

    pair_mv: float
    sinks_mv: float
    mirror_mv: float
    slope_per_v: float
    nominal_per_v: float
    budgeted_per_v: float = 0.0

    @property
    def offset_mv(self) -> float:
        return math.sqrt(self.pair_mv ** 2 + self.sinks_mv ** 2 + self.mirror_mv ** 2)

    @property
    def cmrr_db(self) -> float:
        """Common-mode rejection of one sigma of mismatch and the stage's own common-mode gain."""
        slope = math.hypot(self.slope_per_v, self.nominal_per_v)
        return -loops.db(slope) if slope > 0 else math.inf


def spread(sizes: A2Sizes, p: Point, corner_name: str) -> Spread:
    """The offset of the pair is its threshold mismatch and stays put over the level. The sinks'
    and the mirror's are currents, which the pair's gm refers to the input, so they move with the
    tail's current as the level moves."""
    avt = {device: coefficient for device, (coefficient, _) in mismatch.load().items()}
    look = lookups(kit.CORNERS[corner_name])
    if p.tail <= 0.01 * sizes.plan.i_tail:
        raise A2Error(f"the pair is off at {p.level:.3f} V")
    gm_pair = operating_point(look["pmos"], Device("pmos", sizes.pair_side.w_um, sizes.pair_side.l_um,
                                                   p.tail / 2), 0.3).gm

    def sigma(name: str, units: int = 1) -> float:
        part = sizes.part(name)
        return avt[part.device.kind] * math.sqrt(2 / (part.width * units * part.device.l_um))

    sink = sizes.part("MN3").device
    load = sizes.part("MP3")
    gm_sink = operating_point(look["nmos"], sink, p.fb).gm
    load_point = operating_point(look["pmos"], Device("pmos", load.width, load.device.l_um, sizes.plan.branch),
                                 0.2)
    sinks = gm_sink * sigma("MN3") / gm_pair
    mirror = load_point.gm * sigma("MP3") / gm_pair
    moving = abs(p.tail_slope / p.tail)

    # the stage's own common-mode gain: half the tail's change, past the mirror's error
    nominal = abs(p.tail_slope) / 2 * load_point.gds / load_point.gm / gm_pair
    return Spread(pair_mv=sigma("MPA_1", 2) * 1e3, sinks_mv=sinks * 1e3, mirror_mv=mirror * 1e3,
                  slope_per_v=math.hypot(sinks, mirror) * moving, nominal_per_v=nominal,
                  budgeted_per_v=math.hypot(sinks, mirror) * abs(p.tail_slope_budgeted / p.tail))


# The other shares of the conductance at IP, at their budgets, for the phase that the term leaves
OTHER_SHARES = sum(value for name, value in loops.IP_SHARES.items() if name != "a2")


def phase_100hz(term_s: float, ceq: float, others: float = OTHER_SHARES) -> float:
    """Phase of the IP impedance at 100 Hz with the A2 term and the other shares."""
    return -90 + math.degrees(math.atan((term_s + others) / (2 * math.pi * TERM_HZ * ceq)))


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
    spread: Spread
    term_sigma_ns: float
    term_sigma_budgeted_ns: float
    well_v: float

    @property
    def offset_mv(self) -> float:
        return self.spread.offset_mv

    @property
    def margin(self) -> margins.Margin:
        """The least margin over the three levels and both ends of the pair's gm."""
        found = [p.margin() for p in (*self.points, self.least, self.greatest)]
        return min(found, key=lambda item: item.margin_deg)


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


def gm_range(sizes: A2Sizes, corner_name: str, low: float, high: float, points: int = 21) -> tuple[float, float]:
    return swing_range(lambda level: pair_gm(sizes, corner_name, level), corner_name, low, high, A2Error, points)


def _figures(sizes: A2Sizes, core: CoreSizes, corner_name: str, level: float, swing: float,
             loads: dict[str, float]) -> Figures:
    corner = kit.CORNERS[corner_name]
    base_f = core.base_f * kit.CAP_FACTOR[corner.cap]
    least_gm, greatest_gm = gm_range(sizes, corner_name, level - swing, level + swing)
    points = tuple(point(sizes, core, corner_name, v, pair_gm(sizes, corner_name, v), loads=loads)
                   for v in (level - swing, level, level + swing))
    least = point(sizes, core, corner_name, level, least_gm, loads=loads)
    greatest = point(sizes, core, corner_name, level, greatest_gm, loads=loads)
    budgeted = point(sizes, core, corner_name, level, least_gm, budgeted=True, loads=loads)

    # the A2 term and its phase at the top of the band, at the least gm
    band_top = 100e3
    ceq = (core.m + 1) * base_f
    top = term(least, core.m, base_f, band_top)
    phase = math.degrees(math.atan2(top.real, 2 * math.pi * band_top * ceq))

    middle = points[1]
    found = spread(sizes, middle, corner_name)
    return Figures(corner=corner_name, level=level, points=points, least=least, greatest=greatest,
                   term_ns=term(least, core.m, base_f).real * 1e9,
                   term_budgeted_ns=term(budgeted, core.m, base_f).real * 1e9,
                   plan_term_ns=plan_term(least) * 1e9, phase_100k_deg=phase, spread=found,
                   term_sigma_ns=middle.gm1_total * found.slope_per_v * 1e9,
                   term_sigma_budgeted_ns=middle.gm1_total * found.budgeted_per_v * 1e9,
                   well_v=sizes.well.ohms(corner.res) * sizes.plan.i_well)


# Second simulation of the A2 term

BENCHES = Path(__file__).resolve().parents[3] / "benches"
TERM_BENCH = BENCHES / "a2_term.sp"
TERM_FIGURES = ("a2_term_ns", "a2_term_ratio_pct", "a2_term_100k_us", "a2_term_phase_deg")


def term_deck(corner_name: str, cells: list[Path], bench: Path = TERM_BENCH, cell_text: str | None = None) -> str:
    """The signoff bench for the A2 term as a plain deck, with the models and cells it is given.

    cell_text, where given, takes the place of the A2 cell's file, for the fixed offset cases.
    """
    corner = kit.CORNERS[corner_name]
    title, _, body = bench.read_text().partition("\n")
    lines = [title, *kit.model_lines(corner), f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    if cell_text is not None:
        lines.append(cell_text)
    return "\n".join(lines) + "\n" + body


def simulate_term(corner_name: str, cells: list[Path], folder: Path, cell_text: str | None = None) -> dict[str, float]:
    return spice.run(term_deck(corner_name, cells, cell_text=cell_text), folder, TERM_FIGURES)


def supply(sizes: A2Sizes) -> float:
    """The cell's current from VDD by design, its reference included."""
    plan = sizes.plan
    return 2 * plan.i_ref + plan.i_tail + plan.i_replica + 2 * plan.branch + 4 * plan.i_booster


def report(design: spec.DesignSpec, out=None) -> int:
    out = out or sys.stdout
    core = first_sizes(design)
    sizes = design_sizes(design)
    rule = common.dc_rule(design)
    share = loops.IP_SHARES["a2"]
    plan = sizes.plan
    print(f"A2 with a PMOS pair on a {plan.i_tail * 1e6:.2f} uA tail, its well {plan.forward_v * 1e3:.0f} mV "
          f"below a replica of the tail ({sizes.well.ohms() / 1e6:.3f} MOhm at {plan.i_well * 1e6:.2f} uA), "
          f"sinks of {plan.i_sink * 1e6:.2f} uA, boosters of {plan.i_booster * 1e6:.2f} uA, "
          f"Cc = {sizes.cc * 1e15:.1f} fF, {sizes.c_booster * 1e15:.1f} fF on each PMOS booster and "
          f"{sizes.c_booster_n * 1e15:.1f} fF on each NMOS booster, "
          f"MO at {sizes.out_current * 1e6:.2f} uA; {supply(sizes) * 1e6:.2f} uA by design; "
          f"DC level {rule.describe()}", file=out)
    gate = sizes.rc_capacitor
    print(f"RC on s2: {sizes.rc_resistor.ohms() / 1e3:.2f} kOhm of rppd into {gate.devices} lv PMOS of "
          f"{gate.fingers} fingers {gate.finger_w_um:g}/{gate.l_um:g} um, {gate.area_um2:.0f} um2 of gate, "
          f"{sizes.rc_area_um2():.0f} um2 with the resistor body", file=out)
    print(f"{'corner':13s} {'C pF':>12s} {'R kOhm':>12s} {'RC ns':>10s}   at the bottom, DC level and top of s2", file=out)
    for name, corner in kit.CORNERS.items():
        swing = [rule.level(corner.vdd) + step for step in (-headroom.PEAK_V, 0.0, headroom.PEAK_V)]
        cs = [sizes.rc_c(name, level) for level in swing]
        rs = [sizes.rc_r(name, level) for level in swing]
        print(f"{name:13s} {min(cs) * 1e12:5.1f}-{max(cs) * 1e12:<6.1f} {min(rs) / 1e3:5.2f}-{max(rs) / 1e3:<6.2f} "
              f"{cs[1] * rs[1] * 1e9:10.0f}", file=out)
    print(f"{'corner':13s} {'gm uS':>11s} {'dB@100':>11s} {'fu MHz':>9s} {'PM deg':>6s} {'x':>2s} "
          f"{'h V':>5s} {'stack mV':>9s} {'well V':>6s} {'term nS':>7s} {'budg nS':>7s} {'plan nS':>7s} "
          f"{'100k deg':>8s} {'Vos mV':>6s} {'CMRR dB':>7s} {'sigma nS':>8s} {'budg':>6s}", file=out)
    misses = []
    notes = []
    for name, corner in kit.CORNERS.items():
        f = figures(sizes, core, name, rule.level(corner.vdd))
        gains = [p.gain_db() for p in f.points]
        fus = [p.fu_hz for p in f.points]
        least = f.margin
        print(f"{name:13s} {f.least.gm_in * 1e6:5.2f}-{f.greatest.gm_in * 1e6:<5.2f} "
              f"{min(gains):5.1f}-{max(gains):<5.1f} {min(fus) / 1e6:4.1f}-{max(fus) / 1e6:<4.1f} "
              f"{least.margin_deg:6.1f} {least.count:2d} {f.points[1].h:5.3f} "
              f"{f.points[1].stack_n * 1e3:4.0f} {f.points[1].stack_p * 1e3:4.0f} {f.well_v:6.3f} "
              f"{f.term_ns:7.3f} {f.term_budgeted_ns:7.3f} {f.plan_term_ns:7.2f} {f.phase_100k_deg:8.2f} "
              f"{f.offset_mv:6.2f} {f.spread.cmrr_db:7.1f} {f.term_sigma_ns:8.3f} {f.term_sigma_budgeted_ns:6.1f}",
              file=out)
        if f.term_budgeted_ns * 1e-9 + f.term_sigma_budgeted_ns * 1e-9 > share:
            misses.append(name)
        notes += margins.notes(name, {"A2": least})
    for line in notes:
        print(line, file=out)
    verdict = "holds at every corner" if not misses else f"is missed at {', '.join(misses)}"
    print(f"The A2 term at 100 Hz, least gm, PMOS budgeted, plus one sigma of mismatch with the tail "
          f"budgeted too, against its "
          f"{share * 1e9:g} nS share: {verdict}", file=out)
    return 0


# Comparison with the cell bench

SIM_LINE = re.compile(r"^(a2|a2term|rc) (\w+): (.*)$")
SAMPLE_LINE = re.compile(r"^(a2|a2term) (\w+) sample (\d+): (.*)$")
PHASE_WINDOW = (-100.0, -80.0)


def compare(sizes: A2Sizes, core: CoreSizes, rule: headroom.DcRule, runs, offsets: list[float] | None = None,
            loads: dict[str, float] | None = None, view: str = "schematic",
            terms: dict[str, list[float]] | None = None) -> list[common.Row]:
    """Rows of the bench against the prediction from the tables, and against the one with the
    extracted wiring where loads are given. The view names the prediction each row is held to."""
    tables = _rows(sizes, core, rule, runs, offsets, terms, None)
    extracted_rows = None if loads is None else _rows(sizes, core, rule, runs, offsets, terms, loads)
    return common.merged(tables, extracted_rows, view)


def sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise A2Error(f"a spread needs at least two Monte Carlo samples, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def _rows(sizes: A2Sizes, core: CoreSizes, rule: headroom.DcRule, runs, offsets: list[float] | None,
          terms: dict[str, list[float]] | None, loads: dict[str, float] | None) -> list[common.Row]:
    Row = common.Row
    rows = []
    for name, corner in kit.CORNERS.items():
        level = rule.level(corner.vdd)
        f = figures(sizes, core, name, level, loads=loads)
        sim = runs[name]
        for failure in sim.get("failed", []):
            rows.append(Row(name, "run", "", failure, False))
        for p, side in zip(f.points, ("low", "mid", "high")):
            found = p.margin()
            gain = sim.get(f"a2_gain_{side}_db")
            if gain:
                rows.append(Row(name, f"loop gain at 100 Hz, {p.level:.3f} V, dB", f"{p.gain_db():.1f}",
                                f"{gain[0]:.1f}", abs(gain[0] - p.gain_db()) <= GAIN_TOLERANCE_DB,
                                key="dowse:predict:a2_gain"))
            fu = sim.get(f"a2_{side}_fu_hz")
            if fu:
                rows.append(Row(name, f"unity-gain frequency, {p.level:.3f} V, MHz",
                                f"{found.crossover_hz / 1e6:.2f}", f"{fu[0] / 1e6:.2f}",
                                abs(fu[0] / found.crossover_hz - 1) <= FU_TOLERANCE, key="dowse:predict:a2_fu"))
            margin = sim.get(f"a2_{side}_pm_deg")
            if margin:
                rows.append(Row(name, f"phase margin, {p.level:.3f} V, deg", f"{found.margin_deg:.1f}",
                                f"{margin[0]:.1f}", abs(margin[0] - found.margin_deg) <= MARGIN_TOLERANCE_DEG,
                                key="dowse:predict:a2_margin"))
            count = sim.get(f"a2_{side}_crossings")
            if count:
                rows.append(Row(name, f"crossings of unity, {p.level:.3f} V", f"{found.count}",
                                f"{count[1]:.0f}", count[1] == found.count, key="dowse:predict:a2_crossings"))
        well = sim.get("a2_well_mid_mv")
        if well:
            rows.append(Row(name, "well below the replica of the tail, mV", f"{f.well_v * 1e3:.1f}",
                            f"{well[0]:.1f}", abs(well[0] / (f.well_v * 1e3) - 1) <= WELL_TOLERANCE,
                            key="dowse:predict:a2_well"))
        current = sim.get("a2_supply_ua")
        if current:
            rows.append(Row(name, "supply without the RC's gate current, uA", f"{supply(sizes) * 1e6:.2f}",
                            f"{current[0]:.2f}", abs(current[0] * 1e-6 / supply(sizes) - 1) <= SUPPLY_TOLERANCE,
                            key="dowse:predict:a2_supply"))
            rows.append(Row(name, "supply within its budget, uA", f"{SUPPLY_BUDGET * 1e6:.2f}",
                            f"{current[0]:.2f}", current[0] * 1e-6 <= SUPPLY_BUDGET, key="dowse:sizing:a2_supply"))
        for p, side in zip(f.points, ("low", "mid", "high")):
            capacitance = sim.get(f"rc_c_{side}_pf")
            if capacitance:
                predicted = sizes.rc_c(name, p.level) * 1e12
                rows.append(Row(name, f"RC's capacitance at 100 kHz, {p.level:.3f} V, pF", f"{predicted:.1f}",
                                f"{capacitance[0]:.1f}", abs(capacitance[0] / predicted - 1) <= RC_TOLERANCE,
                                key="dowse:predict:rc_c"))
            resistance = sim.get(f"rc_r3m_{side}_kohm")
            if resistance:
                predicted = sizes.rc_r(name, p.level) / 1e3
                rows.append(Row(name, f"RC's resistance at 3 MHz, {p.level:.3f} V, kOhm", f"{predicted:.2f}",
                                f"{resistance[0]:.2f}", abs(resistance[0] / predicted - 1) <= RC_TOLERANCE,
                                key="dowse:predict:rc_r"))
        value = sim.get("a2_term_ns")
        if value:
            # the bench holds IP at the DC level, where the middle point of the figures sits
            predicted = term(f.points[1], core.m, core.base_f * kit.CAP_FACTOR[corner.cap]).real * 1e9
            rows.append(Row(name, "A2 term at 100 Hz, nS", f"{predicted:.4f}", f"{value[0]:.4f}",
                            within_factor(value[0], predicted, TERM_FACTOR), key="dowse:predict:a2_term"))
    if offsets is not None:
        tt = kit.CORNERS["tt"]
        predicted = figures(sizes, core, "tt", rule.level(tt.vdd), loads=loads).offset_mv
        found = sigma(offsets)
        rows.append(Row("tt", f"offset sigma over {len(offsets)} samples, mV", f"{predicted:.2f}",
                        f"{found:.2f}", abs(found / predicted - 1) <= OFFSET_TOLERANCE,
                        key="dowse:predict:a2_offset"))
    for name, values in (terms or {}).items():
        if name not in kit.CORNERS:
            raise A2Error(f"unknown corner {name!r} in the term samples")
        corner = kit.CORNERS[name]
        predicted = figures(sizes, core, name, rule.level(corner.vdd), loads=loads).term_sigma_ns
        found = sigma(values)
        rows.append(Row(name, f"A2 term sigma over {len(values)} samples, nS", f"{predicted:.3f}",
                        f"{found:.3f}", within_factor(found, predicted, TERM_FACTOR),
                        key="dowse:predict:a2_term_sigma"))
    return rows


def within_factor(simulated: float, predicted: float, factor: float) -> bool:
    """True when both are positive and neither is more than factor times the other."""
    if not simulated > 0 or not predicted > 0:
        return False
    return 1 / factor <= simulated / predicted <= factor


def read_samples(text: str, name: str) -> dict[str, list[float]]:
    """Values of one figure from each line 'BENCH CORNER sample N: NAME=VALUE, ...', per corner."""
    values: dict[str, list[float]] = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = SAMPLE_LINE.match(line)
        if not match:
            raise A2Error(f"unreadable Monte Carlo line: {line!r}")
        found = re.search(rf"\b{re.escape(name)}=([^,\s]+)", match.group(4))
        if not found:
            raise A2Error(f"no {name} in the Monte Carlo line: {line!r}")
        try:
            value = float(found.group(1))
        except ValueError:
            raise A2Error(f"{name} is not a number: {found.group(1)!r}") from None
        if not math.isfinite(value):
            raise A2Error(f"{name} is not a number: {found.group(1)!r}")
        values.setdefault(match.group(2), []).append(value)
    if not values:
        raise A2Error(f"no Monte Carlo line with {name}")
    return values


def read_offsets(text: str) -> list[float]:
    """Offsets in mV from a Monte Carlo printout of bench a2 at tt."""
    values = read_samples(text, "a2_offset_mv")
    if set(values) != {"tt"}:
        raise A2Error(f"offset samples at {sorted(values)}, expected tt alone")
    return values["tt"]


def inside_window(phases: list[float], window: tuple[float, float] = PHASE_WINDOW) -> float:
    """Share of the samples whose phase lies inside the window, ends included."""
    if not phases:
        raise A2Error("no phase samples")
    low, high = window
    return sum(low <= value <= high for value in phases) / len(phases)


def print_spread(terms: dict[str, list[float]], phases: dict[str, list[float]], out=None) -> None:
    out = out or sys.stdout
    for name in terms:
        values = terms[name]
        if name not in phases or len(phases[name]) != len(values):
            raise A2Error(f"{name}: the term and phase samples do not pair up")
        mean = sum(values) / len(values)
        print(f"{name}: A2 term over {len(values)} samples {mean:.3f} nS mean, {sigma(values):.3f} nS sigma, "
              f"{min(values):.3f} to {max(values):.3f} nS; phase at 100 Hz with the other shares at their "
              f"budgets {min(phases[name]):.2f} to {max(phases[name]):.2f} deg, "
              f"{inside_window(phases[name]):.3f} of the samples inside {PHASE_WINDOW[0]:g} to {PHASE_WINDOW[1]:g} deg",
              file=out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse a2", description=__doc__.splitlines()[0])
    parser.add_argument("design", type=Path)
    parser.add_argument("--netlist", type=Path, help="write the netlists of A2 and its RC into this folder")
    parser.add_argument("--compare", type=Path, help="hold the predictions against this bench printout")
    parser.add_argument("--offsets", type=Path, help="and the offset against this Monte Carlo printout")
    parser.add_argument("--terms", type=Path, help="and the term's spread against this Monte Carlo printout")
    parser.add_argument("--extracted", type=Path, help="the extracted cell netlist, for the second prediction")
    parser.add_argument("--view", choices=common.VIEWS, default="schematic",
                        help="the view the bench ran on, which names the prediction it is held to")
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.design)
        if args.netlist:
            args.netlist.mkdir(parents=True, exist_ok=True)
            sizes = design_sizes(design)
            (args.netlist / f"{CELL}.spice").write_text(netlist(sizes, args.design.as_posix()))
            (args.netlist / f"{RC_CELL}.spice").write_text(rc_netlist(sizes, args.design.as_posix()))
            return 0
        if args.compare:
            try:
                text = args.compare.read_text()
                offsets = read_offsets(args.offsets.read_text()) if args.offsets else None
                samples = args.terms.read_text() if args.terms else None
            except OSError as error:
                raise A2Error(str(error)) from None
            terms = read_samples(samples, "a2_term_ns") if samples else None
            phases = read_samples(samples, "a2_term_phase_deg") if samples else None
            runs = common.read_runs(text, SIM_LINE)
            loads = None
            if args.extracted:
                loads = extracted.node_loads(extracted.capacitances(args.extracted, CELL), NODES)
            rows = compare(design_sizes(design), first_sizes(design), common.dc_rule(design), runs, offsets,
                           loads, args.view, terms)
            common.print_rows(rows)
            if terms:
                print_spread(terms, phases)
            return 0
        return report(design)
    except (spec.SpecError, A2Error, common.CellError, headroom.HeadroomError, loops.LoopError,
            kit.KitError, CoreError, TableError, extracted.ExtractedError) as error:
        print(f"dowse a2: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
