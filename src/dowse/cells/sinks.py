"""The regulated NMOS sinks of the core, each with its own two-stage booster, sized from the gm/ID tables.

Each sink is a bottom device on the gate line vb under an L = 4 um cascode whose gate a booster
drives, so that the bottom node sits at the booster's 100 mV reference. The booster is a
PMOS-input folded cascode into a PMOS common-source stage, with a cmim from its output to the fold
node on the output side, as the booster study of the design review found (the fc12 design).
capmult_sink serves vc and vr at IB, and capmult_ip_sink serves IP at (m + 1)·Ik.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from dowse import kit, spec
from dowse.cells import common
from dowse.cells.a2 import Capacitor, capacitor_line
from dowse.cells.common import CellError, Part, WIDTH_MIN_UM, scaled
from dowse.devices import tables
from dowse.devices.tables import TableError
from dowse.equations import headroom, loops
from dowse.equations.core import CoreError, CoreSizes, Device, first_sizes, lookups, operating_point, sized

CELL = "capmult_sink"
IP_CELL = "capmult_ip_sink"
PORTS = ("d", "vb", "vref", "ibst", "VDD", "VSS")

CASCODE_L_LEAST_UM = 4.0
BOTTOM_VDS_RANGE = (0.05, 0.2)
BOOSTER_BUDGET = 140e-9


class SinkError(CellError):
    pass


@dataclass(frozen=True)
class Plan:
    """The free choices of both sink cells and their boosters."""

    bottom_vds: float = 0.1
    bottom_gm_id: float = 15.0
    bottom_l: float = 4.0
    cascode_gm_id: float = 20.0
    cascode_l: float = 4.0
    finger_um: float = 2.0
    # booster currents: the bias into ibst, the pair's tail, each fold sink and the second stage
    i_bias: float = 10e-9
    i_tail: float = 10e-9
    i_fold: float = 20e-9
    i_second: float = 20e-9
    # gm/ID of the study's 1/8 um PMOS and 1/16 um NMOS at 10 nA, read from the tables at tt
    pmos_bias_gm_id: float = 24.82
    pmos_bias_l: float = 8.0
    nmos_bias_gm_id: float = 27.17
    nmos_bias_l: float = 16.0
    cc_side_um: float = 12.0

    def __post_init__(self):
        common.check_positive(vars(self), SinkError)
        if self.cascode_l < CASCODE_L_LEAST_UM:
            raise SinkError(f"a cascode L of {self.cascode_l:g} um is under {CASCODE_L_LEAST_UM:g} um")
        low, high = BOTTOM_VDS_RANGE
        if not low <= self.bottom_vds <= high:
            raise SinkError(f"a bottom VDS of {self.bottom_vds:g} V is outside {low:g} V to {high:g} V")
        if self.i_fold <= self.i_tail / 2:
            raise SinkError(f"each fold sink must carry more than half the tail: "
                            f"{self.i_fold:g} A against {self.i_tail / 2:g} A")
        if self.booster_supply > BOOSTER_BUDGET:
            raise SinkError(f"a booster of {self.booster_supply * 1e9:.1f} nA by design is over its "
                            f"{BOOSTER_BUDGET * 1e9:.0f} nA")

    @property
    def branch(self) -> float:
        """Current of each fold cascode and mirror branch."""
        return self.i_fold - self.i_tail / 2

    @property
    def booster_supply(self) -> float:
        """A booster's current from VDD by design, its bias into ibst included."""
        return 3 * self.i_bias + self.i_tail + 2 * self.branch + self.i_second


# The study drew these at fixed sizes. The fold and bias cascodes run deep in weak inversion,
# where gm/ID no longer sets the width, and the PMOS diode to VSS, the mirror and the second
# stage are narrow on purpose, at twice the least width, for their VSG.
FIXED = {
    "MNB2": ("nmos", 2.5, 8.0),
    "MN3": ("nmos", 8.0, 8.0),
    "MN4": ("nmos", 8.0, 8.0),
    "MP7": ("pmos", 4.0, 8.0),
    "MP8": ("pmos", 4.0, 8.0),
    "MNBD": ("pmos", 0.3, 8.0),
    "MP5": ("pmos", 0.3, 12.0),
    "MP6": ("pmos", 0.3, 12.0),
    "MP9": ("pmos", 0.3, 12.0),
}


@dataclass(frozen=True)
class SinkSizes:
    plan: Plan
    cell: str
    current: float
    parts: tuple[Part, ...]
    cc: Capacitor

    def part(self, name: str) -> Part:
        return common.find_part(self.parts, name, self.cell, SinkError)

    @property
    def bottom(self) -> Device:
        return self.part("MBOT").device

    @property
    def cascode(self) -> Device:
        return self.part("MCAS").device


@dataclass(frozen=True)
class Sizes:
    sink: SinkSizes
    ip_sink: SinkSizes


def fingers(device: Device, plan: Plan) -> int:
    return max(1, round(device.w_um / plan.finger_um))


def booster_parts(plan: Plan) -> list[Part]:
    """The booster from its bottom-node input a to the cascode gate g."""
    try:
        p_unit = sized("pmos", plan.i_bias, plan.pmos_bias_gm_id, plan.pmos_bias_l)
        n_unit = sized("nmos", plan.i_bias, plan.nmos_bias_gm_id, plan.nmos_bias_l)
    except CoreError as error:
        raise SinkError(str(error)) from None
    fixed = {name: Device(kind, w, l, plan.branch if name in ("MN3", "MN4", "MP7", "MP8", "MP5", "MP6")
                          else plan.i_second if name == "MP9" else plan.i_bias)
             for name, (kind, w, l) in FIXED.items()}
    nets = [
        # PMOS bias: the current into ibst through two stacked diodes
        ("MPB1", p_unit, ("pb1", "pb1", "VDD", "VDD")),
        ("MPB2", p_unit, ("ibst", "ibst", "pb1", "VDD")),
        # NMOS bias, its diode's drain cascoded at nbc so that it runs at the fold sinks' VDS
        ("MPB3", p_unit, ("nb", "pb1", "VDD", "VDD")),
        ("MNB2", fixed["MNB2"], ("nb", "nbc", "nby", "VSS")),
        ("MNB1", n_unit, ("nby", "nb", "VSS", "VSS")),
        # An NMOS diode at 10 nA has 40 to 90 mV of VGS at ff and 125 C, so the cascode bias nbc
        # comes from a PMOS diode to VSS in its own well.
        ("MPB4", p_unit, ("nbc", "pb1", "VDD", "VDD")),
        ("MNBD", fixed["MNBD"], ("VSS", "VSS", "nbc", "nbc")),
        # input pair
        ("MPT", scaled(p_unit, plan.i_tail), ("t", "pb1", "VDD", "VDD")),
        ("MP1", scaled(p_unit, plan.i_tail / 2), ("f1", "a", "t", "VDD")),
        ("MP2", scaled(p_unit, plan.i_tail / 2), ("f2", "vref", "t", "VDD")),
        # fold sinks and cascodes
        ("MN1", scaled(n_unit, plan.i_fold), ("f1", "nb", "VSS", "VSS")),
        ("MN2", scaled(n_unit, plan.i_fold), ("f2", "nb", "VSS", "VSS")),
        ("MN3", fixed["MN3"], ("m1", "nbc", "f1", "VSS")),
        ("MN4", fixed["MN4"], ("n1", "nbc", "f2", "VSS")),
        # cascoded PMOS mirror, diode side on MP1's branch
        ("MP5", fixed["MP5"], ("s5", "m1", "VDD", "VDD")),
        ("MP7", fixed["MP7"], ("m1", "ibst", "s5", "VDD")),
        ("MP6", fixed["MP6"], ("s6", "m1", "VDD", "VDD")),
        ("MP8", fixed["MP8"], ("n1", "ibst", "s6", "VDD")),
        # second stage onto the cascode gate
        ("MP9", fixed["MP9"], ("g", "n1", "VDD", "VDD")),
        ("MN10", scaled(n_unit, plan.i_second), ("g", "nb", "VSS", "VSS")),
    ]
    return [Part(name, device, pins, fingers(device, plan)) for name, device, pins in nets]


def sink(plan: Plan, cell: str, current: float) -> SinkSizes:
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise SinkError(f"{cell}: the sink current must be positive, not {current!r}")
    try:
        bottom = sized("nmos", current, plan.bottom_gm_id, plan.bottom_l)
        cascode = sized("nmos", current, plan.cascode_gm_id, plan.cascode_l)
    except CoreError as error:
        raise SinkError(f"{cell}: {error}") from None
    parts = [Part("MBOT", bottom, ("a", "vb", "VSS", "VSS"), fingers(bottom, plan)),
             Part("MCAS", cascode, ("d", "g", "a", "VSS"), fingers(cascode, plan)),
             *booster_parts(plan)]
    for part in parts:
        if part.width / part.fingers < WIDTH_MIN_UM - 1e-9:
            raise SinkError(f"{cell}: {part.name} has fingers of {part.width / part.fingers:.3f} um, "
                            f"under the least width of {WIDTH_MIN_UM} um")
    return SinkSizes(plan, cell, current, tuple(parts), Capacitor("XCC", ("g", "f2"), plan.cc_side_um))


def size(plan: Plan, core: CoreSizes) -> Sizes:
    """Both sink cells: the vc and vr sink at IB, the IP sink at (m + 1)·Ik."""
    return Sizes(sink(plan, CELL, core.ib), sink(plan, IP_CELL, (core.m + 1) * core.ik))


def design_sizes(design: spec.DesignSpec, plan: Plan | None = None) -> Sizes:
    return size(plan or Plan(), first_sizes(design))


# Netlists

def netlist(sizes: SinkSizes, source: str) -> str:
    lines = [f"* {sizes.cell}: written by dowse.cells.sinks from {source}, do not edit",
             f".subckt {sizes.cell} {' '.join(PORTS)}", *common.transistor_lines(sizes.parts),
             capacitor_line(sizes.cc), f".ends {sizes.cell}"]
    return "\n".join(lines) + "\n"


def write(design_path: Path, folder: Path) -> list[Path]:
    sizes = design_sizes(spec.load(design_path))
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in (sizes.sink, sizes.ip_sink):
        path = folder / f"{cell.cell}.spice"
        path.write_text(netlist(cell, design_path.as_posix()))
        written.append(path)
    return written


# Model at the DC level
#
# The model reads every device from the tables at node levels estimated from the same tables,
# with the pair balanced and the booster's output at the cascode's gate. It leaves out the
# booster's offset, gate leakage, the NMOS drain junctions, the cmim and every frequency effect,
# and the fold current's drift from its design value (23 nA against 20 nA at tt in the booster
# study, 27 nA at fast_hot_low). The conductance is the real part below the booster's dominant pole.

# The lv PMOS drain junction at 125 C is close to ohmic, per um of drain width (design review,
# finding C-1), and the tables do not carry it. On the first stage's output n1 it is as large as
# the cascodes' own conductance, so the model adds it there.
JUNCTION_S_PER_UM = {"ff": 0.11e-9, "ss": 0.094e-9}
JUNCTION_TEMP = 125.0

@dataclass(frozen=True)
class Figures:
    bottom_vds: float
    gain: float
    gain_budgeted: float
    conductance: float
    conductance_budgeted: float
    supply: float
    levels: dict

    @property
    def gain_db(self) -> float:
        return 20 * math.log10(self.gain)

    @property
    def gain_budgeted_db(self) -> float:
        return 20 * math.log10(self.gain_budgeted)


def weak_point(look, device: Device, vds: float, vsb: float = 0.0):
    """The device's operating point, carried below the tables' least VGS where it runs there.

    At ff and 125 C the fold cascodes run under VGS = 0, past the tables. In weak inversion gm
    and gds follow the current alone, so we read a narrower device at the same current, at the
    tables' least density, and move VGS down by ln(density ratio)/(gm/ID).
    """
    try:
        return operating_point(look, device, vds, vsb)
    except TableError:
        floor = 1.001 * look("id", device.l_um, vgs=min(tables.VGS_V), vds=vds, vsb=vsb)
        if device.density >= floor:
            raise
    narrow = Device(device.kind, device.current / floor, device.l_um, device.current)
    found = operating_point(look, narrow, vds, vsb)
    ratio = device.w_um / narrow.w_um
    shift = math.log(ratio) * device.current / found.gm
    return replace(found, vgs=found.vgs - shift, cgg=found.cgg * ratio, cdd=found.cdd * ratio)


def diode(look, device: Device, vsb: float = 0.0) -> float:
    vgs = weak_point(look, device, 0.4, vsb).vgs
    return weak_point(look, device, vgs, vsb).vgs


def figures(sizes: SinkSizes, corner_name: str, level: float) -> Figures:
    """Bottom VDS, booster gain and output conductance with the drain at level, both with the
    kit's PMOS gds and with every PMOS gds budgeted at the NMOS value."""
    if corner_name not in kit.CORNERS:
        raise SinkError(f"unknown corner {corner_name!r}")
    corner = kit.CORNERS[corner_name]
    vdd = corner.vdd
    plan = sizes.plan
    look = lookups(corner)
    a = plan.bottom_vds
    if not level - a > 0.05:
        raise SinkError(f"a drain level of {level:g} V leaves the cascode no VDS over {a:g} V")

    def device(name):
        return sizes.part(name).device

    def vgs(name, vds, vsb=0.0):
        return weak_point(look[device(name).kind], device(name), vds, vsb).vgs

    try:
        # node levels
        g = a + vgs("MCAS", level - a, a)
        unit = device("MPB1")
        pb1 = vdd - diode(look["pmos"], unit)
        ibst = pb1 - diode(look["pmos"], unit, vdd - pb1)
        nbc = diode(look["pmos"], device("MNBD"))
        fold = nbc - vgs("MN3", 0.3, 0.1)
        fold = nbc - vgs("MN3", 0.3, fold)
        t = a + vgs("MP1", 0.2, vdd - a - 0.35)
        t = a + vgs("MP1", max(t - fold, 0.05), vdd - t)
        s5 = ibst + vgs("MP7", 0.1, vdd - ibst - 0.3)
        s5 = ibst + vgs("MP7", 0.1, vdd - s5)
        n1 = vdd - vgs("MP9", vdd - g)
        levels = {"a": a, "g": g, "pb1": pb1, "ibst": ibst, "nbc": nbc, "f": fold, "t": t, "s": s5, "n1": n1}
        for name, value in levels.items():
            if not 0 < value < vdd:
                raise SinkError(f"{sizes.cell} at {corner_name}: node {name} estimated at {value:.3f} V, "
                                f"outside the supply")

        def point(name, vds, vsb=0.0):
            return weak_point(look[device(name).kind], device(name), vds, vsb)

        def gds(name, vds, vsb=0.0, budgeted=False):
            if budgeted:
                return loops.device_gds(look, device(name), vds, vsb)
            return point(name, vds, vsb).gds

        bottom = point("MBOT", a)
        cascode = point("MCAS", level - a, a)
        pair = point("MP2", t - fold, vdd - t)
        fold_cascode = point("MN4", n1 - fold, fold)
        mirror_cascode = point("MP8", s5 - n1, vdd - s5)
        second = point("MP9", vdd - g)

        def gain(budgeted):
            source = gds("MN2", fold) + gds("MP2", t - fold, vdd - t, budgeted)
            down = loops.common_gate_conductance(source, fold_cascode.gds, fold_cascode.gm, fold_cascode.gmb)
            up = loops.cascode_conductance(gds("MP6", vdd - s5, 0.0, budgeted), gds("MP8", s5 - n1, vdd - s5, budgeted),
                                           mirror_cascode.gm, mirror_cascode.gmb)
            first = pair.gm / (down + up + junction)
            return first * second.gm / (gds("MP9", vdd - g, 0.0, budgeted) + gds("MN10", g))

        junction = 0.0
        if corner.temp >= JUNCTION_TEMP:
            junction = JUNCTION_S_PER_UM.get(corner.process, 0.0) * sizes.part("MP8").width
        plain, budget = gain(False), gain(True)

        def conductance(booster_gain):
            return loops.cascode_conductance(bottom.gds, cascode.gds, cascode.gm, cascode.gmb, booster_gain)

        return Figures(a, plain, budget, conductance(plain), conductance(budget), plan.booster_supply, levels)
    except (CoreError, TableError, loops.LoopError) as error:
        raise SinkError(f"{sizes.cell} at {corner_name}: {error}") from None


# Report

def report(design: spec.DesignSpec, out=None) -> int:
    out = out or sys.stdout
    sizes = design_sizes(design)
    rule = common.dc_rule(design)
    plan = sizes.sink.plan
    print(f"Regulated NMOS sinks, bottom held at {plan.bottom_vds * 1e3:.0f} mV; boosters of "
          f"{plan.booster_supply * 1e9:.0f} nA by design against {BOOSTER_BUDGET * 1e9:.0f} nA, "
          f"{plan.cc_side_um:g} um cmim to the fold; DC level {rule.describe()}", file=out)
    for cell in (sizes.sink, sizes.ip_sink):
        print(f"{cell.cell} at {cell.current * 1e6:.2f} uA", file=out)
        for part in cell.parts:
            print(f"  {part.name:5s} {part.device.kind} {part.width:g}/{part.device.l_um:g} um, "
                  f"{part.fingers} fingers, {part.device.current * 1e9:.0f} nA", file=out)
        print(f"  {'corner':13s} {'gain dB':>15s} {'G pS':>15s}   kit's PMOS gds / budgeted", file=out)
        for name, corner in kit.CORNERS.items():
            f = figures(cell, name, rule.level(corner.vdd))
            print(f"  {name:13s} {f.gain_db:7.1f}/{f.gain_budgeted_db:<7.1f} "
                  f"{f.conductance * 1e12:7.2f}/{f.conductance_budgeted * 1e12:<7.2f}", file=out)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse sinks", description=__doc__.splitlines()[0])
    parser.add_argument("design", type=Path)
    parser.add_argument("--netlist", type=Path, help="write the netlists of both sink cells into this folder")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            write(args.design, args.netlist)
            return 0
        return report(spec.load(args.design))
    except (spec.SpecError, CellError, headroom.HeadroomError, kit.KitError, CoreError, TableError) as error:
        print(f"dowse sinks: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
