import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from dowse import cli, kit, spec
from dowse.cells import a2, common
from dowse.cells.a2 import A2Error, Plan
from dowse.simulation import spice
from dowse.equations import headroom

DESIGN = "designs/capmult_m9.toml"
CELLS = [Path("build/netlist") / f"{name}.spice"
         for name in ("capmult_followers", "capmult_caps", "capmult_rc", "capmult_a2")]


@pytest.fixture(scope="module")
def sizes(design):
    return a2.design_sizes(design)


@pytest.fixture(scope="module")
def level(design):
    return common.dc_rule(design).level(kit.CORNERS["tt"].vdd)


# Plan

@pytest.mark.parametrize("field", ["i_tail", "i_booster", "i_well", "cc", "rc_r", "pair_gm_id", "out_l"])
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), "2u", True])
def test_plan_refuses_bad_values(field, value):
    with pytest.raises(A2Error, match=field):
        Plan(**{field: value})


def test_sink_must_exceed_half_the_tail():
    Plan(i_tail=0.6e-6, i_sink=0.3001e-6)
    with pytest.raises(A2Error, match="folding sink"):
        Plan(i_tail=0.6e-6, i_sink=0.3e-6)


def test_replica_must_exceed_the_well_current():
    Plan(i_well=0.25e-6, i_replica=0.2501e-6)
    with pytest.raises(A2Error, match="replica"):
        Plan(i_well=0.25e-6, i_replica=0.25e-6)


@pytest.mark.parametrize("forward, holds", [(0.2, True), (0.199, False), (0.35, True), (0.351, False)])
def test_forward_bias_range(forward, holds):
    if holds:
        Plan(forward_v=forward)
    else:
        with pytest.raises(A2Error, match="forward bias"):
            Plan(forward_v=forward)


def test_unknown_part(sizes):
    with pytest.raises(A2Error, match="no part"):
        sizes.part("M99")
    with pytest.raises(A2Error, match="no capacitor"):
        sizes.capacitor("XC99")


def test_size_out_of_the_tables_raises(core, design):
    with pytest.raises(A2Error, match="gm/ID"):
        a2.size(Plan(pair_gm_id=60.0), core)


# Sizes

def test_output_device_carries_the_m2_row(sizes, core):
    assert sizes.part("MO").device.current == pytest.approx(core.m * core.ib)
    assert sizes.part("MO").nets == ("out", "h", "VSS", "VSS")


def test_one_pmos_pair_in_its_own_well(sizes):
    units = [part for part in sizes.parts if re.fullmatch(r"MP[AB]_\d", part.name)]
    assert len(units) == 4 and {part.width for part in units} == {units[0].width}
    assert {part.nets[3] for part in units} == {"nw"} and {part.nets[2] for part in units} == {"tp"}
    assert not any(part.name.startswith(("MNA", "MNB", "MNT")) for part in sizes.parts)


def test_replica_sits_at_the_pairs_density(sizes):
    plan = sizes.plan
    replica = sizes.part("MPR")
    assert replica.nets == ("VSS", "inn", "tr", "nw")
    density = replica.device.current / replica.device.w_um
    assert density == pytest.approx(sizes.pair_side.current / sizes.pair_side.w_um, rel=0.02)
    assert replica.device.current == pytest.approx(plan.i_replica - plan.i_well)
    assert sizes.well.nets == ("tr", "nw", "VSS")


def test_sinks_and_mirror_run_below_the_pairs_gm(sizes):
    plan = sizes.plan
    assert plan.mirror_gm_id < plan.pair_gm_id and plan.load_gm_id < plan.pair_gm_id
    assert plan.mirror_gm_id * plan.i_sink < plan.pair_gm_id * plan.i_tail / 2
    assert plan.load_gm_id * plan.branch < plan.pair_gm_id * plan.i_tail / 2


def test_each_cascode_has_its_own_booster(sizes):
    gates = {name: sizes.part(name).nets[1] for name in ("MN5", "MN6", "MP5", "MP6")}
    assert len(set(gates.values())) == 4
    for name, gate in gates.items():
        drivers = [part.name for part in sizes.parts if part.nets[0] == gate and part.name.startswith("MG")
                   and not part.name.endswith("_L")]
        assert len(drivers) == 1, name
        assert sum(item.nets[0] == gate for item in sizes.capacitors) == 1, name


def test_supply_by_design_matches_the_parts(sizes):
    plan = sizes.plan
    assert a2.supply(sizes) == pytest.approx(2 * plan.i_ref + plan.i_tail + plan.i_replica + 2 * plan.branch
                                             + 4 * plan.i_booster)
    assert a2.supply(sizes) <= 2.5e-6


# Resistors and capacitors

def test_rppd_value_by_hand():
    # one leg: 260 Ohm/sq over 10 um / 1.012 um, and 35 Ohm um / 1 um at each end
    resistor = a2.Resistor("XR", ("a", "b", "VSS"), 1.0, 10.0, 0)
    assert resistor.ohms() == pytest.approx(260 * 10 / 1.012 + 70, rel=1e-9)
    assert resistor.ohms("wcs") / resistor.ohms("bcs") == pytest.approx((286 * 10 / 1.012 + 70) / (234 * 10 / 1.012 + 70))
    with pytest.raises(A2Error, match="corner"):
        resistor.ohms("nokit")


@pytest.mark.parametrize("ohms, width", [(7.5e3, 1.0), (1.1e6, 0.5), (2e3, 0.5)])
def test_rppd_meets_its_value(ohms, width):
    resistor = a2.rppd("XR", ("a", "b", "VSS"), ohms, width)
    assert resistor.l_um <= a2.RPPD_LEG_UM
    assert resistor.ohms() == pytest.approx(ohms, rel=2e-3)


def test_rppd_below_its_contacts_or_least_length_fails():
    with pytest.raises(A2Error, match="contacts"):
        a2.rppd("XR", ("a", "b", "VSS"), 100.0, 0.5)
    a2.rppd("XR", ("a", "b", "VSS"), 400.0, 0.5)
    with pytest.raises(A2Error, match="least"):
        a2.rppd("XR", ("a", "b", "VSS"), 300.0, 0.5)


@pytest.fixture(scope="module")
def resistor_run(tmp_path_factory):
    """ngspice's own value of the kit's rppd for the well resistor and the RC's, at tt."""
    sizes = a2.design_sizes(spec.load(DESIGN))
    lines = ["* rppd check", *kit.model_lines(kit.CORNERS["tt"])]
    for index, item in enumerate((sizes.well, sizes.rc_resistor), 1):
        bends = f" b={item.bends}" if item.bends else ""
        lines += [f"I{index} 0 t{index} 1u", f"XR{index} t{index} 0 0 rppd w={item.w_um}u l={item.l_um}u{bends}"]
    lines += [".control", "op", "let well = v(t1) * 1e6", 'echo "well_ohms = $&well"', "let rc = v(t2) * 1e6",
              'echo "rc_ohms = $&rc"', ".endc", ".end"]
    return sizes, spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("rppd"), ("well_ohms", "rc_ohms"))


def test_rppd_against_ngspice(resistor_run):
    sizes, found = resistor_run
    assert found["well_ohms"] == pytest.approx(sizes.well.ohms(), rel=0.01)
    assert found["rc_ohms"] == pytest.approx(sizes.rc_resistor.ohms(), rel=0.01)


def test_cmim_side():
    capacitor = a2.cmim("XC", ("h", "VSS"), 15e-15)
    assert capacitor.farads == pytest.approx(15e-15, rel=0.01)
    assert capacitor.nets == ("h", "VSS")


def test_rc_is_a_resistor_into_pmos_gates(sizes, core):
    gate = sizes.rc_capacitor
    assert sizes.rc_resistor.nets == ("s2", "mid", "VSS")
    assert gate.gate == "mid" and gate.l_um <= a2.RC_LONGEST_UM
    assert gate.area_um2 == pytest.approx(gate.devices * gate.fingers * gate.finger_w_um * gate.l_um)

    # the plan's capacitance at the DC level of every corner, and not a device more
    rule = headroom.chosen_rule(core)
    least = min(sizes.rc_c(name, rule.level(corner.vdd)) for name, corner in kit.CORNERS.items())
    assert least >= sizes.plan.rc_c
    assert least * (gate.devices - 1) / gate.devices < sizes.plan.rc_c
    assert sizes.rc_area_um2() > gate.area_um2


def test_rc_resistance_carries_the_channel(sizes):
    for name in ("tt", "slow_cold"):
        channel = sizes.rc_capacitor.channel_ohms(name, 0.4)
        assert channel > 0
        assert sizes.rc_r(name, 0.4) == pytest.approx(
            sizes.rc_resistor.ohms(kit.CORNERS[name].res) + channel)


@pytest.mark.parametrize("length, holds", [(8.0, True), (8.01, False)])
def test_capacitor_fingers_at_most_8um(length, holds):
    if holds:
        Plan(rc_l=length)
    else:
        with pytest.raises(A2Error, match="8 um"):
            Plan(rc_l=length)


def test_capacitor_fingers_whole():
    with pytest.raises(A2Error, match="rc_fingers"):
        Plan(rc_fingers=2.5)


def test_gate_capacitor_takes_the_least_corner():
    levels = {"tt": 0.415, "slow_cold": 0.574}
    unit = a2.GateCapacitor("XMC", "mid", 1, 4, 10.0, 8.0)
    least = min(unit.farads(name, level) for name, level in levels.items())
    assert least == unit.farads("slow_cold", 0.574)
    for order in (levels, dict(reversed(list(levels.items())))):
        found = a2.gate_capacitor("XMC", "mid", 10 * least, order, 8.0, 10.0, 4)
        assert found.devices == 10
    assert a2.gate_capacitor("XMC", "mid", 10.01 * least, levels, 8.0, 10.0, 4).devices == 11


@pytest.fixture(scope="module")
def gate_run(tmp_path_factory):
    """One 40/8 um capacitor device at slow_cold with its gate at the top of the swing, as drawn and
    as a chain of four 2 um segments in series, whose middle nodes give the channel its resistance."""
    corner = kit.CORNERS["slow_cold"]
    level = 0.574
    lines = ["* gate capacitor check", *kit.model_lines(corner), f".temp {corner.temp:g}",
             f"VDD VDD 0 {corner.vdd:g}",
             f"V1 g1 0 dc {level} ac 1", "X1 VDD g1 VDD VDD sg13_lv_pmos w=40u l=8u ng=4",
             f"V2 g2 0 dc {level} ac 1"]
    nodes = ["VDD", "c1", "c2", "c3", "VDD"]
    for index in range(4):
        lines.append(f"X2_{index} {nodes[index]} g2 {nodes[index + 1]} VDD sg13_lv_pmos w=40u l=2u ng=4")
    lines += [".control", "ac lin 1 3meg 3meg",
              "let z1 = -1 / i(v1)", "let z2 = -1 / i(v2)",
              "let c_pf = -1 / (2 * pi * 3e6 * imag(z1)) * 1e12", 'echo "c_pf = $&c_pf"',
              "let chain_ohms = real(z2) - real(z1)", 'echo "chain_ohms = $&chain_ohms"',
              ".endc", ".end"]
    found = spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("gate"), ("c_pf", "chain_ohms"))
    return a2.GateCapacitor("XMC", "mid", 1, 4, 10.0, 8.0), level, found


def test_gate_capacitance_against_ngspice(gate_run):
    gate, level, found = gate_run
    assert gate.farads("slow_cold", level) * 1e12 == pytest.approx(found["c_pf"], rel=0.15)


def test_channel_resistance_against_a_chain(gate_run):
    """The chain's middle nodes add the channel that the single device's model leaves out."""
    gate, level, found = gate_run
    assert found["chain_ohms"] > 0
    assert gate.channel_ohms("slow_cold", level) == pytest.approx(found["chain_ohms"], rel=0.3)


# Netlists

def test_netlist(sizes):
    text = a2.netlist(sizes, DESIGN)
    lines = text.splitlines()
    assert lines[1] == ".subckt capmult_a2 inp inn out ibias VDD VSS"
    assert lines[-1] == ".ends capmult_a2"
    assert sum(line.startswith("XC") for line in lines) == len(sizes.capacitors) == 5
    assert sum(" rppd " in line for line in lines) == 1
    assert not re.search(r"\bm=", text)
    assert len([line for line in lines if line.startswith("XM")]) == len(sizes.parts)


def test_rc_netlist(sizes):
    text = a2.rc_netlist(sizes, DESIGN)
    lines = text.splitlines()
    gate = sizes.rc_capacitor
    assert lines[1] == ".subckt capmult_rc s2 VDD VSS"
    assert lines[2].startswith("XR s2 mid VSS rppd w=1u")
    devices = [line for line in lines if line.startswith("XMC")]
    assert len(devices) == gate.devices
    assert all(re.match(rf"XMC\d+ VDD mid VDD VDD sg13_lv_pmos w={gate.w_um:g}u l={gate.l_um:g}u "
                        rf"ng={gate.fingers}$", line) for line in devices)
    assert not re.search(r"\bm=", text)
    assert lines[-1] == ".ends capmult_rc"


# Predictions

def flat_point(**changes):
    """A point whose loop gain is about 1000 at 100 Hz and whose RC is out of the way."""
    fold = a2.Fold(gm=1.0, c=1e-18, gain=0.0, pole_hz=1e12)
    values = dict(level=0.4, gm_in=1e-6, gm_out=1e-3, r_h=1e9, c_h=1e-24, g_s2=1e-3, g_row=1e-3, c_s2=1e-24,
                  r_rc=1.0, c_rc=1e-24, fold_n=fold, fold_p=fold, f_mirror=1e15, gds_out=1e-6, gm1_total=90e-6)
    values.update(changes)
    return a2.Point(**values)


def test_loop_by_hand():
    p = flat_point()
    assert abs(p.loop(100.0)) == pytest.approx(1000, rel=1e-6)
    # a dominant pole at h: the loop crosses at 1000 times the pole
    integrating = flat_point(c_h=1 / (2 * math.pi * 1e9 * 1.0))
    assert abs(integrating.loop(1e3)) == pytest.approx(1000 / math.hypot(1, 1e3 / 1.0), rel=1e-3)
    assert integrating.margin().crossover_hz == pytest.approx(1e3, rel=1e-3)
    assert integrating.margin_deg == pytest.approx(90, abs=0.1)


def test_term_by_hand():
    """(gds + Y(RC) - jwmC)/(1 + T), here with the RC out of the way and a flat loop gain of 1000."""
    p = flat_point()
    admittance = a2.term(p, 9, 10e-12)
    assert admittance.real == pytest.approx(1e-6 / 1001, rel=1e-6)
    assert admittance.imag == pytest.approx(-2 * math.pi * 100 * 9 * 10e-12 / 1001, rel=1e-6)
    assert a2.plan_term(p) == pytest.approx(90e-6 / 1000, rel=1e-6)

    # the RC's admittance joins the error current with the opposite sign to the row's capacitor
    with_rc = flat_point(r_rc=1e3, c_rc=10e-12)
    step = a2.term(with_rc, 9, 10e-12) - admittance
    omega = 2 * math.pi * 100
    assert step.imag == pytest.approx(omega * 10e-12 / 1001, rel=1e-3)


def test_fold_transfer_by_hand():
    fold = a2.Fold(gm=1e-5, c=1e-13, gain=100.0, pole_hz=1e3)
    assert abs(fold.transfer(1.0)) == pytest.approx(1, abs=1e-6)
    # far above the booster's bandwidth the node is a plain pole at gm/(2 pi c)
    bare = a2.Fold(gm=1e-5, c=1e-13, gain=0.0, pole_hz=1e3)
    pole = 1e-5 / (2 * math.pi * 1e-13)
    assert abs(bare.transfer(pole)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


@pytest.fixture(scope="module")
def forward_run(tmp_path_factory, sizes):
    """VSG of one side of the pair at half the tail, 0.3 V across it and its well 0.275 V below its
    source, from a sweep of its gate in ngspice at tt."""
    side = sizes.pair_side
    current = side.current
    lines = ["* forward-biased pair side", *kit.model_lines(kit.CORNERS["tt"]),
             "Vs s 0 1.0", f"Vw w 0 {1.0 - sizes.plan.forward_v:g}", "Vd d 0 0.7", "Vg g 0 0.6",
             f"XM d g s w sg13_lv_pmos w={side.w_um:g}u l={side.l_um:g}u ng=2",
             ".control", "dc Vg 0.3 0.9 0.5m", f"meas dc gate find v(g) when i(vd)={current:g}",
             "let vsg = 1.0 - gate", 'echo "vsg = $&vsg"', ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("forward"), ("vsg",))


def test_forward_bias_against_ngspice(sizes, forward_run):
    from dowse.equations.core import lookups
    look = lookups(kit.CORNERS["tt"])["pmos"]
    predicted = a2.forward_vgs(look, sizes.pair_side, 0.3, sizes.plan.forward_v)
    bare = a2.forward_vgs(look, sizes.pair_side, 0.3, 0.0)
    assert predicted < bare - 0.02
    assert forward_run["vsg"] == pytest.approx(predicted, abs=0.015)


def test_forward_bias_out_of_range_fails(sizes):
    from dowse.equations.core import lookups
    look = lookups(kit.CORNERS["tt"])["pmos"]
    with pytest.raises(A2Error, match="forward bias"):
        a2.forward_vgs(look, sizes.pair_side, 0.3, -0.01)


def test_figures_at_tt(sizes, core, level):
    f = a2.figures(sizes, core, "tt", level)
    assert f.least.gm_in <= f.greatest.gm_in
    assert 0 < f.term_ns < f.plan_term_ns
    assert f.term_ns <= f.term_budgeted_ns
    assert 0 < f.offset_mv < 5
    assert f.points[1].stack_n > 0 and f.points[1].stack_p > 0
    assert f.margin.count == 1
    assert 0.25 <= f.well_v <= 0.3
    assert 0 < f.term_sigma_ns < f.term_sigma_budgeted_ns


def test_margin_is_the_least_of_the_points(sizes, core, level):
    f = a2.figures(sizes, core, "tt", level)
    found = [p.margin().margin_deg for p in (*f.points, f.least, f.greatest)]
    assert f.margin.margin_deg == min(found)


def test_spread_of_a_stiff_tail_does_not_move(sizes, core, level):
    p = a2.figures(sizes, core, "tt", level).points[1]
    stiff = a2.spread(sizes, replace(p, tail_slope=0.0, tail_slope_budgeted=0.0), "tt")
    assert stiff.slope_per_v == 0 and stiff.nominal_per_v == 0 and stiff.cmrr_db == math.inf
    moving = a2.spread(sizes, p, "tt")
    doubled = a2.spread(sizes, replace(p, tail_slope=2 * p.tail_slope), "tt")
    assert doubled.slope_per_v == pytest.approx(2 * moving.slope_per_v, rel=1e-9)
    assert doubled.cmrr_db == pytest.approx(moving.cmrr_db - 20 * math.log10(2), abs=1e-6)


def test_spread_of_a_pair_that_is_off_fails(sizes, core, level):
    p = a2.figures(sizes, core, "tt", level).points[1]
    with pytest.raises(A2Error, match="off"):
        a2.spread(sizes, replace(p, tail=0.0), "tt")


def test_gm_range_with_the_pair_off_fails(sizes):
    with pytest.raises(A2Error, match="turns off"):
        a2.gm_range(sizes, "slow_cold", 0.5, 1.07)


@pytest.mark.parametrize("term_ns, phase", [(0.0, -90 + math.degrees(math.atan(3.5e-9 / (2 * math.pi * 100 * 100e-12)))),
                                            (-3.5, -90.0)])
def test_phase_100hz_by_hand(term_ns, phase):
    assert a2.phase_100hz(term_ns * 1e-9, 100e-12) == pytest.approx(phase, abs=1e-9)


# Second simulation of the A2 term

@pytest.fixture(scope="module")
def term_run(tmp_path_factory):
    return a2.simulate_term("tt", CELLS, tmp_path_factory.mktemp("a2term"))


@pytest.mark.xfail(strict=True, reason="listed miss dowse:predict:a2_term: the model has no common-mode gain "
                                       "of the stage beyond the tail through the mirror's error")
def test_term_against_a_second_simulation(sizes, core, level, term_run):
    middle = a2.figures(sizes, core, "tt", level).points[1]
    predicted = a2.term(middle, core.m, core.base_f).real * 1e9
    assert a2.within_factor(term_run["a2_term_ns"], predicted, a2.TERM_FACTOR)


@pytest.mark.xfail(strict=True, reason="listed miss dowse:predict:a2_plan_term: the old plan's m·gm1/|A2| is "
                                       "for an A2 with a voltage output")
def test_plan_term_against_a_second_simulation(sizes, core, level, term_run):
    middle = a2.figures(sizes, core, "tt", level).points[1]
    predicted = a2.plan_term(middle) * 1e9
    assert a2.within_factor(term_run["a2_term_ns"], predicted, a2.TERM_FACTOR)


def test_term_phase_against_the_term(term_run):
    # the bench's phase is the term with the other shares at their budgets, over (m+1)C at 100 Hz
    ceq = 100e-12
    assert term_run["a2_term_phase_deg"] == pytest.approx(a2.phase_100hz(term_run["a2_term_ns"] * 1e-9, ceq),
                                                          abs=0.3)


def test_term_deck_refuses_a_missing_cell(tmp_path):
    from dowse.simulation.spice import SpiceError

    with pytest.raises(SpiceError):
        a2.simulate_term("tt", [tmp_path / "nothing.spice"], tmp_path / "run")


@pytest.mark.parametrize("simulated, predicted, holds", [
    (1.99, 1.0, True), (2.01, 1.0, False), (1.0, 1.99, True), (1.0, 2.01, False),
    (0.0, 1.0, False), (1.0, 0.0, False), (-1.0, -1.0, False), (float("nan"), 1.0, False),
])
def test_within_factor(simulated, predicted, holds):
    assert a2.within_factor(simulated, predicted, 2.0) is holds


# Comparison with the cell bench

def printout(pm_low=60.0, pm_high=62.0, crossings=1, term_ns=0.03):
    lines = ["# a bench printout"]
    for corner in kit.CORNERS:
        lines.append(f"a2 {corner}: a2_supply_ua=2.4, a2_offset_mv=0.01, a2_well_mid_mv=275, a2_gain_low_db=80, "
                     f"a2_gain_mid_db=82, a2_gain_high_db=82, a2_low_fu_hz=9e6, a2_mid_fu_hz=1.1e7, "
                     f"a2_high_fu_hz=1.2e7, a2_low_pm_deg={pm_low}..{pm_high}, a2_mid_pm_deg=60, "
                     f"a2_high_pm_deg=59, a2_low_crossings={crossings}, a2_mid_crossings=1, a2_high_crossings=1")
        lines.append(f"a2term {corner}: a2_term_ns={term_ns}, a2_term_ratio_pct=0.12, a2_term_phase_deg=-87, "
                     f"a2_term_100k_us=0.4")
    return "\n".join(lines) + "\n"


def test_runs_take_the_least_in_either_order():
    forward = common.read_runs(printout(60.0, 62.0), a2.SIM_LINE)
    backward = common.read_runs(printout(62.0, 60.0), a2.SIM_LINE)
    assert forward["tt"]["a2_low_pm_deg"] == backward["tt"]["a2_low_pm_deg"] == (60.0, 62.0)


def test_a1_lines_are_not_a2_lines():
    with pytest.raises(common.CellError, match="unreadable"):
        common.read_runs("a1 tt: a1_fu_hz=1e6\n", a2.SIM_LINE)


def rows_of(rows, corner, start, level_text=""):
    return [row for row in rows if row.corner == corner and row.figure.startswith(start) and level_text in row.figure]


def test_compare_margin_at_the_tolerance(sizes, core, design):
    rule = common.dc_rule(design)
    low = a2.figures(sizes, core, "tt", rule.level(kit.CORNERS["tt"].vdd)).points[0]
    predicted = low.margin().margin_deg
    for value, holds in ((predicted + a2.MARGIN_TOLERANCE_DEG - 0.01, True),
                         (predicted + a2.MARGIN_TOLERANCE_DEG + 0.01, False)):
        runs = common.read_runs(printout(value, value), a2.SIM_LINE)
        rows = rows_of(a2.compare(sizes, core, rule, runs), "tt", "phase margin", f"{low.level:.3f}")
        assert len(rows) == 1 and rows[0].holds is holds


def test_compare_counts_crossings(sizes, core, design):
    rule = common.dc_rule(design)
    level_text = f"{a2.figures(sizes, core, 'tt', rule.level(kit.CORNERS['tt'].vdd)).points[0].level:.3f}"
    for count, holds in ((1, True), (3, False)):
        runs = common.read_runs(printout(crossings=count), a2.SIM_LINE)
        rows = rows_of(a2.compare(sizes, core, rule, runs), "tt", "crossings", level_text)
        assert len(rows) == 1 and rows[0].holds is holds


def test_compare_well_bias_at_the_tolerance(sizes, core, design):
    rule = common.dc_rule(design)
    predicted = a2.figures(sizes, core, "tt", rule.level(kit.CORNERS["tt"].vdd)).well_v * 1e3
    for factor, holds in ((1 + a2.WELL_TOLERANCE - 0.001, True), (1 + a2.WELL_TOLERANCE + 0.001, False),
                          (1 - a2.WELL_TOLERANCE - 0.001, False)):
        text = printout().replace("a2_well_mid_mv=275", f"a2_well_mid_mv={predicted * factor:.4f}")
        rows = rows_of(a2.compare(sizes, core, rule, common.read_runs(text, a2.SIM_LINE)), "tt", "well")
        assert len(rows) == 1 and rows[0].holds is holds


def test_failed_run_is_a_miss(sizes, core, design):
    text = printout().replace("a2 tt: a2_supply_ua", "a2 tt: ngspice failed\na2 tt: a2_supply_ua", 1)
    rows = a2.compare(sizes, core, common.dc_rule(design), common.read_runs(text, a2.SIM_LINE))
    assert any(row.figure == "run" and not row.holds for row in rows)


# Monte Carlo samples

def test_offsets_sigma_at_the_tolerance(sizes, core, design):
    rule = common.dc_rule(design)
    predicted = a2.figures(sizes, core, "tt", rule.level(kit.CORNERS["tt"].vdd)).offset_mv
    runs = common.read_runs(printout(), a2.SIM_LINE)
    for factor, holds in ((1 + a2.OFFSET_TOLERANCE - 0.01, True), (1 + a2.OFFSET_TOLERANCE + 0.01, False)):
        offsets = [predicted * factor / math.sqrt(2), -predicted * factor / math.sqrt(2)]
        rows = [row for row in a2.compare(sizes, core, rule, runs, offsets) if row.figure.startswith("offset")]
        assert len(rows) == 1 and rows[0].holds is holds


def test_term_sigma_within_its_factor(sizes, core, design):
    rule = common.dc_rule(design)
    runs = common.read_runs(printout(), a2.SIM_LINE)
    predicted = a2.figures(sizes, core, "slow_cold", rule.level(kit.CORNERS["slow_cold"].vdd)).term_sigma_ns
    for factor, holds in ((1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)):
        spread = predicted * factor / math.sqrt(2)
        rows = [row for row in a2.compare(sizes, core, rule, runs, terms={"slow_cold": [spread, -spread]})
                if row.figure.startswith("A2 term sigma")]
        assert len(rows) == 1 and rows[0].holds is holds and rows[0].corner == "slow_cold"


def test_spreads_need_two_samples(sizes, core, design):
    runs = common.read_runs(printout(), a2.SIM_LINE)
    with pytest.raises(A2Error, match="two Monte Carlo"):
        a2.compare(sizes, core, common.dc_rule(design), runs, [0.5])
    with pytest.raises(A2Error, match="two Monte Carlo"):
        a2.compare(sizes, core, common.dc_rule(design), runs, terms={"tt": [0.5]})
    with pytest.raises(A2Error, match="nokit"):
        a2.compare(sizes, core, common.dc_rule(design), runs, terms={"nokit": [0.5, 0.6]})


def test_read_samples():
    text = ("# header\na2term tt sample 1: a2_term_ns=-1.5, a2_term_phase_deg=-91\n"
            "a2term slow_cold sample 1: a2_term_ns=0.25, a2_term_phase_deg=-88\n"
            "a2term tt sample 2: a2_term_ns=2, a2_term_phase_deg=-85\n")
    assert a2.read_samples(text, "a2_term_ns") == {"tt": [-1.5, 2.0], "slow_cold": [0.25]}
    assert a2.read_samples(text, "a2_term_phase_deg")["tt"] == [-91.0, -85.0]
    assert a2.read_offsets("a2 tt sample 1: a2_offset_mv=-1.5\na2 tt sample 2: a2_offset_mv=0.25\n") == [-1.5, 0.25]


@pytest.mark.parametrize("text", [
    "a2 tt sample 1: \n", "a2 tt sample 1: a2_offset_mv=big\n", "a2 tt sample 1: a2_offset_mv=nan\n",
    "a2 tt: a2_offset_mv=1\n", "# only a header\n", "a2 slow_cold sample 1: a2_offset_mv=1\n",
])
def test_read_offsets_refuses_garbled_lines(text):
    with pytest.raises(A2Error):
        a2.read_offsets(text)


@pytest.mark.parametrize("phases, share", [([-100.0, -80.0, -90.0, -79.99], 0.75), ([-100.01, -90.0], 0.5),
                                           ([-90.0, -100.01], 0.5)])
def test_inside_window(phases, share):
    assert a2.inside_window(phases) == share


def test_inside_window_needs_samples():
    with pytest.raises(A2Error):
        a2.inside_window([])


def test_spread_printout_needs_pairs(capsys):
    a2.print_spread({"tt": [1.0, 2.0]}, {"tt": [-90.0, -91.0]})
    assert "1.000 of the samples" in capsys.readouterr().out
    with pytest.raises(A2Error, match="pair up"):
        a2.print_spread({"tt": [1.0, 2.0]}, {"tt": [-90.0]})


# Command

def test_report(capsys):
    assert cli.main(["a2", DESIGN]) == 0
    text = capsys.readouterr().out
    for corner in kit.CORNERS:
        assert re.search(rf"^{corner} ", text, re.MULTILINE)
    assert "A2 term at 100 Hz" in text and "CMRR" in text and "RC on s2" in text


@pytest.mark.parametrize("case", ["garbled.toml", "missing_hand.toml", "nothing_here.toml"])
def test_bad_design_fails(case, capsys):
    assert cli.main(["a2", f"tests/cases/designs/{case}"]) == 1
    assert "dowse a2:" in capsys.readouterr().err


def test_compare_with_a_missing_printout_fails(capsys, tmp_path):
    assert cli.main(["a2", DESIGN, "--compare", str(tmp_path / "none.txt")]) == 1
    assert "dowse a2:" in capsys.readouterr().err


def test_netlist_command_writes_both_cells(tmp_path):
    assert cli.main(["a2", DESIGN, "--netlist", str(tmp_path)]) == 0
    assert (tmp_path / "capmult_a2.spice").is_file() and (tmp_path / "capmult_rc.spice").is_file()


# The second prediction, with the extracted wiring

WIRING = {"h": 19.4e-15, "s2": 0.4e-15, "fold_n": 17.5e-15, "fold_p": 8e-15, "booster_n": 12.1e-15,
          "booster_p": 17.4e-15, "mirror": 14.7e-15}


def test_extracted_wiring_lowers_fu(sizes, core, level):
    bare = a2.figures(sizes, core, "tt", level).points[1]
    wired = a2.figures(sizes, core, "tt", level, loads=WIRING).points[1]
    assert wired.fu_hz < bare.fu_hz
    assert wired.c_h - bare.c_h == pytest.approx(WIRING["h"], rel=1e-6)


def test_extracted_view_held_to_the_wired_prediction(sizes, core, design):
    rule = common.dc_rule(design)
    low = a2.figures(sizes, core, "tt", rule.level(kit.CORNERS["tt"].vdd), loads=WIRING).points[0]
    predicted = low.margin().margin_deg
    for value, holds in ((predicted - a2.MARGIN_TOLERANCE_DEG + 0.01, True),
                         (predicted - a2.MARGIN_TOLERANCE_DEG - 0.01, False)):
        runs = common.read_runs(printout(value, value), a2.SIM_LINE)
        rows = rows_of(a2.compare(sizes, core, rule, runs, None, WIRING, "extracted"), "tt", "phase margin",
                       f"{low.level:.3f}")
        assert len(rows) == 1 and rows[0].holds is holds and rows[0].extracted == f"{predicted:.1f}"


def test_wiring_of_the_wrong_nodes_fails(sizes, core, level):
    with pytest.raises(a2.A2Error):
        a2.figures(sizes, core, "tt", level, loads={"h": 1e-15})
    with pytest.raises(a2.A2Error):
        a2.figures(sizes, core, "tt", level, loads=WIRING | {"h": -1e-15})
