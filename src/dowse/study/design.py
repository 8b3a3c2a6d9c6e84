"""The design study of the core: windows, the DC rule of IP and the predicted loop margins."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from dowse import kit, margins, spec
from dowse.equations import headroom, loops
from dowse.equations.core import CoreSizes, Device, first_sizes, lookups, operating_point

PHASE_BUDGET_DEG = loops.PHASE_ROW_DEG / 2
CEXT = 10e-12
BAND_TOP_HZ = 100e3
A1_CORE, A1_STAGE, A1_RULE = headroom.CHOSEN
MIRROR_BOTTOM_VDS = 0.2
BUFFER_CURRENTS = (0.5e-6, 1e-6, 2e-6, 4e-6)
SMALL_FOLLOWER = (2.0, 1.0)


@dataclass(frozen=True)
class Compensation:
    cc: float
    fu_needed: dict[str, float]


@dataclass(frozen=True)
class Prediction:
    corner: str
    gm_least: float
    gm_greatest: float
    fu_least: float
    fu_greatest: float
    phase_error_deg: float
    t2: loops.Margin
    t1: loops.Margin
    least_cext: float | None
    gm1: float
    a2_gain_db: float
    budget_ns: float


def follower_point(sizes: CoreSizes, corner: kit.Corner):
    return operating_point(lookups(corner)["nmos"], sizes.follower, 0.3)


def loop_model(sizes: CoreSizes, corner: kit.Corner, gm_a1: float, cc: float,
               buffer_current: float = 1e-6, cext: float = CEXT) -> loops.LoopModel:
    """NFL1 and NFL2 of the first sizes at one corner, every part read from the tables."""
    look = lookups(corner)
    nmos, pmos = look["nmos"], look["pmos"]
    m = sizes.m
    base = sizes.base_f * kit.CAP_FACTOR[corner.cap]

    # Rc tracks 1/gm1 over temperature and process, not the cmim corner
    m1 = follower_point(sizes, corner)
    rc = loops.rc_on_follower_pole(m1.gm, 0.0, sizes.base_f, cc)

    # buffer: PMOS input device on the compensation node, output pole on the follower gates
    buffer_in = operating_point(pmos, scaled(sizes.buffer, buffer_current / 2 / sizes.buffer.current), 0.3)
    buffer_out = operating_point(pmos, scaled(sizes.buffer, buffer_current / sizes.buffer.current), 0.3)
    gates = (m + 2) * m1.cgg
    f_buffer = buffer_out.gm / (2 * math.pi * gates)

    # folding node of A1
    stage = sizes.stages[A1_STAGE]
    fold = operating_point(nmos, stage.nmos_fold, 0.2)
    pair = operating_point(pmos, stage.pmos_pair, 0.3)
    f_fold = fold.gm / (2 * math.pi * (fold.cdd + pair.cdd + fold.cgg))

    # node x and the terminal
    ix = operating_point(pmos, sizes.ix, 0.2)
    m3 = operating_point(pmos, sizes.m3, 0.3)
    cx = ix.cdd + (m + 1) * m1.cdd + m3.cgg
    f_x = m3.gm / (2 * math.pi * cx)
    sink = operating_point(nmos, sizes.ip_sink.cascode, 0.3, 0.1)
    cp = m3.cdd + sink.cdd + 2 * pair.cgg
    return loops.LoopModel(gm_a1=gm_a1, cc=cc, rc=rc, cg=buffer_in.cgg, gm1=m1.gm, c=base, m=m,
                           f_fold=f_fold, f_buffer=f_buffer, f_x=f_x, cp=cp, cext=cext)


def scaled(device: Device, factor: float) -> Device:
    """The device widened by factor at the same current density."""
    return Device(device.kind, device.w_um * factor, device.l_um, device.current * factor)


def swing(rule: headroom.DcRule, corner: kit.Corner) -> tuple[float, float]:
    level = rule.level(corner.vdd)
    return level - headroom.PEAK_V, level + headroom.PEAK_V


def gm_ranges(sizes: CoreSizes, rule: headroom.DcRule, stage_kind: str = A1_STAGE):
    result = {}
    for name, corner in kit.CORNERS.items():
        low, high = swing(rule, corner)
        result[name] = loops.gm_range(lookups(corner), sizes.stages[stage_kind], corner.vdd, low, high)
    return result


def compensate(sizes: CoreSizes, ranges, buffer_current: float = 1e-6) -> Compensation:
    """Cc from the phase budget at 100 kHz, with the mirror's own lag, at the least gm of the worst corner."""
    cc = 1e-12
    needed = {}
    for _ in range(3):
        limits = []
        for name, corner in kit.CORNERS.items():
            least = ranges[name][0]
            model = loop_model(sizes, corner, least, cc, buffer_current)
            mirror_lag = math.degrees(math.atan(BAND_TOP_HZ / mirror(sizes, corner).pole_hz))
            needed[name] = loops.least_fu(model, PHASE_BUDGET_DEG, BAND_TOP_HZ, mirror_lag)
            limits.append(model.cc * model.fu_hz / needed[name])
        cc = min(limits)
    return Compensation(cc, needed)


def predict(sizes: CoreSizes, rule: headroom.DcRule, buffer_current: float = 1e-6):
    ranges = gm_ranges(sizes, rule)
    compensation = compensate(sizes, ranges, buffer_current)
    plan = loops.budget(loops.least_ceq((sizes.m + 1) * sizes.base_f, kit.CAP_FACTOR.values()),
                        100.0, loops.IP_SHARES)
    result = []
    for name, corner in kit.CORNERS.items():
        least, greatest = ranges[name]
        slow = loop_model(sizes, corner, least, compensation.cc, buffer_current)
        fast = replace(slow, gm_a1=greatest)
        try:
            cext = loops.least_cext(fast)
        except loops.LoopError:
            cext = None
        gm1 = slow.gm1
        result.append(Prediction(
            corner=name, gm_least=least, gm_greatest=greatest, fu_least=slow.fu_hz,
            fu_greatest=fast.fu_hz, phase_error_deg=loops.phase_error_deg(slow, BAND_TOP_HZ),
            t2=loops.t2_margin(fast), t1=loops.t1_margin(fast), least_cext=cext, gm1=gm1,
            a2_gain_db=loops.db(loops.a2_gain_needed(sizes.m, gm1, loops.IP_SHARES["a2"])),
            budget_ns=plan.usable * 1e9))
    return compensation, result


def ip_conductance(sizes: CoreSizes, corner: kit.Corner, level: float) -> dict[str, float]:
    """Parts of the conductance at IP at the DC level, with PMOS gds as the budget takes it."""
    look = lookups(corner)
    nmos = look["nmos"]
    m = sizes.m
    ix = operating_point(look["pmos"], sizes.ix, 0.2)
    x = corner.vdd - 2 * ix.vdsat

    # x sees only the regulated IX: a move of x shifts M1 and M2 alike, and NFL2 takes it out
    # of both through g, so their drains add nothing to first order
    ix_gds = loops.device_gds(look, sizes.ix, 0.2)
    g_x = loops.cascode_conductance(ix_gds, ix_gds, ix.gm, ix.gmb, sizes.ip_sink.gain)
    m3 = operating_point(look["pmos"], sizes.m3, x - level, corner.vdd - x)
    m3_gds = loops.device_gds(look, sizes.m3, x - level, corner.vdd - x)
    return {
        "vc_sink": (m + 1) * headroom.sink_conductance(nmos, sizes.vc_sink, level),
        "ip_sink": headroom.sink_conductance(nmos, sizes.ip_sink, level),
        "m3_drain": loops.common_gate_conductance(g_x, m3_gds, m3.gm, m3.gmb),
        "a2": loops.IP_SHARES["a2"],
    }


def in_conductance(sizes: CoreSizes, corner: kit.Corner, level: float) -> dict[str, float]:
    """Parts of the conductance at IN, held at VDD/2, with PMOS gds as the budget takes it."""
    look = lookups(corner)
    nmos = look["nmos"]
    m = sizes.m
    out = corner.vdd / 2

    # regulated PMOS source of (m+1)Ik into IN
    source = sizes.in_source
    bottom = loops.device_gds(look, source.bottom, source.bottom_vds)
    cascode = operating_point(look["pmos"], source.cascode, out - source.bottom_vds, source.bottom_vds)
    cascode_gds = loops.device_gds(look, source.cascode, out - source.bottom_vds, source.bottom_vds)
    g_source = loops.cascode_conductance(bottom, cascode_gds, cascode.gm, cascode.gmb, source.gain)

    # M5, m+1 units under a plain cascode, its bottom at the cascode bias
    m5 = operating_point(nmos, scaled(sizes.mirror, m + 1), MIRROR_BOTTOM_VDS)
    m5_cascode = operating_point(nmos, scaled(sizes.mirror_cascode, m + 1), out - MIRROR_BOTTOM_VDS,
                                 MIRROR_BOTTOM_VDS)
    return {
        "vr_sink": (m + 1) * headroom.sink_conductance(nmos, sizes.vc_sink, level),
        "in_source": g_source,
        "m5_drain": loops.cascode_conductance(m5.gds, m5_cascode.gds, m5_cascode.gm, m5_cascode.gmb),
    }


@dataclass(frozen=True)
class Mirror:
    pole_hz: float
    ratio_error: float


def mirror(sizes: CoreSizes, corner: kit.Corner) -> Mirror:
    """The M4/M5 pole, and the ratio error left by the cascodes' drains at VGS4 and VDD/2."""
    nmos = lookups(corner)["nmos"]
    m4 = operating_point(nmos, sizes.mirror, MIRROR_BOTTOM_VDS)
    cascode = operating_point(nmos, sizes.mirror_cascode, 0.3, MIRROR_BOTTOM_VDS)
    pole = loops.mirror_pole_hz(m4.gm, m4.cgg, m4.cdd + cascode.cgg, sizes.m)

    # the cascode passes a fraction gds/(gm + gmb) of its drain step down to the bottom device
    step = corner.vdd / 2 - m4.vgs
    bottom_step = step * cascode.gds / (cascode.gm + cascode.gmb + cascode.gds)
    return Mirror(pole, loops.ratio_error(bottom_step, m4.gds, sizes.mirror.current))


def cext_against_buffer(sizes: CoreSizes, rule: headroom.DcRule, currents, corner_name: str):
    ranges = gm_ranges(sizes, rule)
    corner = kit.CORNERS[corner_name]
    rows = []
    for current in currents:
        compensation = compensate(sizes, ranges, current)
        model = loop_model(sizes, corner, ranges[corner_name][1], compensation.cc, current)
        try:
            cext = loops.least_cext(model)
        except loops.LoopError:
            cext = None
        rows.append((current, model.f_buffer, cext))
    return rows


# Report

def _mv(value: float) -> str:
    return "  none " if not math.isfinite(value) else f"{value * 1e3:6.0f}"


def report(design: spec.DesignSpec, out=sys.stdout) -> int:
    sizes = first_sizes(design)
    floors = headroom.all_floors(sizes)

    print("Window of v(IP) in mV, folded core, constant-gm input stage, flat sink rule", file=out)
    print(f"{'case':14s} {'VDD':>5s} {'low':>6s} {'by':12s} {'high':>6s} {'by':12s} {'share-rule low':>14s}",
          file=out)
    chosen = headroom.windows(sizes, A1_CORE, A1_STAGE, A1_RULE, floors)
    strict = headroom.windows(sizes, A1_CORE, A1_STAGE, "share", floors)
    for w, s in zip(chosen, strict):
        print(f"{w.case:14s} {w.vdd:5.2f} {_mv(w.low)} {w.low_limit:12s} {_mv(w.high)} "
              f"{w.high_limit:12s} {_mv(s.low):>14s}", file=out)

    print("\nDC rule of IP for a 200 mV peak swing, at every corner and crossing", file=out)
    for core_name in headroom.CORES:
        for stage_kind in ("pmos", "nmos", "complementary", "constant_gm"):
            for rule_name in ("flat", "share"):
                ws = headroom.windows(sizes, core_name, stage_kind, rule_name, floors)
                best, other = headroom.choose_rule(ws)
                print(f"  {core_name:11s} {stage_kind:13s} {rule_name:5s} {best.describe()}"
                      f" (other rule {other.describe()})", file=out)

    best = headroom.chosen_rule(sizes, floors)
    print(f"\nChosen: {best.describe()} ({A1_CORE} core, {A1_STAGE}, {A1_RULE} sink rule)", file=out)
    for name, corner in kit.CORNERS.items():
        print(f"  VDD_MIN = VGS + 2VSAT at {name}: {headroom.reference_vdd_min(sizes, corner):.3f} V",
              file=out)

    compensation, predictions = predict(sizes, best)
    print(f"\nLoops with Cc = {compensation.cc * 1e12:.2f} pF, Cext = {CEXT * 1e12:.0f} pF, "
          f"buffer 1 uA", file=out)
    print(f"{'corner':13s} {'gm1 uS':>7s} {'gm A1 uS':>13s} {'fu MHz':>11s} {'err100k':>7s} "
          f"{'T2 deg':>6s} {'T1 deg':>6s} {'T1 MHz':>6s} {'Cext pF':>8s} {'A2 dB':>6s}", file=out)
    for p in predictions:
        cext = "none" if p.least_cext is None else f"{p.least_cext * 1e12:.1f}"
        print(f"{p.corner:13s} {p.gm1 * 1e6:7.2f} {p.gm_least * 1e6:6.2f}-{p.gm_greatest * 1e6:<6.2f} "
              f"{p.fu_least / 1e6:5.2f}-{p.fu_greatest / 1e6:<5.2f} {p.phase_error_deg:7.2f} "
              f"{p.t2.margin_deg:6.1f} {p.t1.margin_deg:6.1f} {p.t1.crossover_hz / 1e6:6.2f} "
              f"{cext:>8s} {p.a2_gain_db:6.1f}", file=out)
    for p in predictions:
        for note in margins.notes(p.corner, {"T2": p.t2, "T1": p.t1}):
            print(note, file=out)

    plan = loops.budget(loops.least_ceq((sizes.m + 1) * sizes.base_f, kit.CAP_FACTOR.values()),
                        100.0, loops.IP_SHARES)
    print(f"\nConductance at IP at the DC level in nS (usable {plan.usable * 1e9:.2f} of "
          f"{plan.total * 1e9:.2f}, A2 at the gain above)", file=out)
    for name, corner in kit.CORNERS.items():
        check = loops.check_budget(ip_conductance(sizes, corner, best.level(corner.vdd)), plan)
        parts = " ".join(f"{part} {value * 1e9:.3f}" for part, value in check.parts.items())
        verdict = "within" if check.ok else "over: " + ", ".join(sorted(check.over))
        print(f"  {name:13s} {parts} total {check.total * 1e9:.3f} {verdict}", file=out)

    in_plan = loops.budget(loops.least_ceq((sizes.m + 1) * sizes.base_f, kit.CAP_FACTOR.values()),
                           100.0, loops.IN_SHARES)
    print(f"\nConductance at IN held at VDD/2 in nS, the M4/M5 pole and ratio error", file=out)
    for name, corner in kit.CORNERS.items():
        check = loops.check_budget(in_conductance(sizes, corner, best.level(corner.vdd)), in_plan)
        parts = " ".join(f"{part} {value * 1e9:.3f}" for part, value in check.parts.items())
        verdict = "within" if check.ok else "over: " + ", ".join(sorted(check.over))
        pair = mirror(sizes, corner)
        print(f"  {name:13s} {parts} total {check.total * 1e9:.3f} {verdict}; "
              f"pole {pair.pole_hz / 1e6:.2f} MHz, ratio error {pair.ratio_error * 100:+.3f}%",
              file=out)

    corner = "slow_cold"
    print(f"\nLeast Cext for {loops.TARGET_MARGIN_DEG:.0f} degrees in T1 against the buffer's current, "
          f"{corner}, at the greatest gm", file=out)
    for width, length in ((design.hand.follower_w_um, design.hand.follower_l_um), SMALL_FOLLOWER):
        unit = replace(sizes, follower=Device("nmos", width, length, sizes.ib))
        for current, f_buffer, cext in cext_against_buffer(unit, best, BUFFER_CURRENTS, corner):
            shown = "none" if cext is None else f"{cext * 1e12:.0f} pF"
            print(f"  follower {width:g}/{length:g} um, buffer {current * 1e6:4.1f} uA: "
                  f"buffer pole {f_buffer / 1e6:6.1f} MHz, least Cext {shown}", file=out)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse study", description=__doc__)
    parser.add_argument("design", type=Path)
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.design)
        return report(design)
    except (spec.SpecError, headroom.HeadroomError, loops.LoopError, kit.KitError) as error:
        print(f"dowse study: {error}", file=sys.stderr)
        return 1
