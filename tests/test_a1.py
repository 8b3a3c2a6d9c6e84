import math
import re
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from dowse import cli, kit
from dowse.cells import a1, common
from dowse.equations import loops
from dowse.simulation import spice
from dowse.cells.a1 import AmplifierError, Plan

DESIGN = "designs/capmult_m9.toml"


@pytest.fixture(scope="module")
def sizes(design):
    return a1.design_sizes(design)


@pytest.fixture(scope="module")
def level(design):
    return common.dc_rule(design).level(1.2)


# Plan

@pytest.mark.parametrize("field", ["i_tail", "ratio", "crossover_hz", "pair_gm_id", "buffer_l"])
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), "2u", True])
def test_plan_refuses_bad_values(field, value):
    with pytest.raises(AmplifierError, match=field):
        Plan(**{field: value})


def test_fold_must_exceed_half_the_tail():
    Plan(i_tail=2e-6, i_fold=1.001e-6)
    with pytest.raises(AmplifierError, match="folding sink"):
        Plan(i_tail=2e-6, i_fold=1.0e-6)


@pytest.mark.parametrize("value, holds", [(0.2, True), (0.35, True), (0.199, False), (0.351, False)])
def test_forward_bias_range(value, holds):
    if holds:
        Plan(forward_v=value)
    else:
        with pytest.raises(AmplifierError, match="forward bias"):
            Plan(forward_v=value)


def test_size_refuses_bad_ib_and_base(sizes):
    with pytest.raises(AmplifierError):
        a1.size(Plan(), sizes.follower, 0.0, 10e-12)
    with pytest.raises(AmplifierError):
        a1.size(Plan(), sizes.follower, 0.4e-6, -1.0)


def test_a_device_under_the_least_width_fails(sizes):
    # the cascode bias branch at 0.02 uA would need 0.03 um for its diode
    with pytest.raises(AmplifierError, match="least width"):
        a1.size(Plan(i_cascode_bias=0.02e-6), sizes.follower, sizes.ib, 10e-12)


def test_unknown_part(sizes):
    with pytest.raises(AmplifierError, match="no part"):
        sizes.part("M99")


@pytest.mark.parametrize("value", [-1, a1.RC_COUNT_MAX + 1, 1.5, True])
def test_rc_counts_refused(value):
    with pytest.raises(AmplifierError, match="rc_series"):
        Plan(rc_series=value)


def test_rc_counts_as_asked(sizes):
    asked = a1.size(Plan(rc_fingers=2, rc_series=3), sizes.follower, sizes.ib, 10e-12)
    assert asked.rc_fingers == 2
    assert [part.name for part in asked.parts if part.name.startswith("MRC_")] == ["MRC_1", "MRC_2", "MRC_3"]


# Sizes

def test_mirrors_share_length_and_density(sizes):
    for reference, names in (("MB1", ("MB2", "MB6", "MW", "MN3", "MN4", "MBNS")),
                             ("MB3", ("MB4", "MB10", "MPT", "MBPS"))):
        unit = sizes.part(reference).device
        for name in names:
            device = sizes.part(name).device
            assert device.l_um == unit.l_um, name
            assert device.density == pytest.approx(unit.density, rel=1e-9), name


def test_pair_halves_are_equal_on_their_well(sizes):
    for pair in ("MPA", "MPB"):
        first, second = sizes.part(f"{pair}_1"), sizes.part(f"{pair}_2")
        assert first.width == second.width and first.nets == second.nets
        assert first.nets[3] == "nw" and first.nets[2] == "tp"
    assert sizes.part("MPA_1").width == sizes.part("MPB_1").width
    assert sizes.well.nets[:2] == ("tp", "nw")
    assert sizes.part("MW").nets[0] == "nw"


def test_buffer_output_well_on_its_gate(sizes):
    drain, gate, source, bulk = sizes.part("MBP").nets
    assert (drain, gate, source, bulk) == ("VSS", "y", "g", "y")


def test_widths_on_the_finger_step(sizes):
    for part in sizes.parts:
        finger = part.width / part.fingers
        assert finger >= common.WIDTH_MIN_UM - 1e-9
        assert finger <= common.FINGER_MAX_UM + 1e-9
        assert abs(finger / common.FINGER_STEP_UM - round(finger / common.FINGER_STEP_UM)) < 1e-6


def test_rc_diode_at_the_follower_density(sizes):
    diode = sizes.part("MB11").device
    assert diode.l_um == sizes.follower.l_um
    assert diode.density == pytest.approx(sizes.follower.density, rel=1e-9)
    for part in sizes.parts:
        if part.name.startswith("MRC_"):
            assert part.width / part.fingers == pytest.approx(diode.w_um)
            assert part.device.l_um == diode.l_um


def test_supply_by_design_within_budget(sizes):
    assert sizes.supply <= a1.SUPPLY_BUDGET
    feed = sizes.part("MB10").device.current
    assert feed == pytest.approx(sizes.plan.rc_feed * sizes.part("MB11").device.current)
    assert sizes.supply == pytest.approx(sizes.plan.supply + feed)


def test_supply_counts_the_ptat_core():
    with_core = a1.Plan()
    without = replace(with_core, ptat_units=0, rc_ptat=0.0, rc_feed=1.0)
    # the core's two branches and the sinks' PTAT line
    assert with_core.supply - without.supply == pytest.approx(3 * with_core.i_ptat)
    only_rc = replace(without, rc_ptat=0.4, rc_feed=1.4)
    assert only_rc.supply - without.supply == pytest.approx(2 * with_core.i_ptat)


# The zero against the follower pole

def test_ratio_at_tt_is_the_plans(sizes, design, level):
    f = a1.figures(sizes, "tt", level, design.m, design.base_pf * 1e-12)
    # Cc is snapped to the layout grid, so the ratio holds to its rounding
    assert f.ratio == pytest.approx(sizes.plan.ratio, rel=0.01)


def test_ratio_tracks_within_a_fifth_where_a_fixed_rc_does_not(sizes, design):
    rule = common.dc_rule(design)
    tt = a1.figures(sizes, "tt", rule.level(1.2), design.m, design.base_pf * 1e-12)
    tracked, fixed = [], []
    for name, corner in kit.CORNERS.items():
        f = a1.figures(sizes, name, rule.level(corner.vdd), design.m, design.base_pf * 1e-12)
        tracked.append(f.ratio / tt.ratio)
        fixed.append(f.ratio * f.rc_ohm / tt.rc_ohm / tt.ratio)
    assert max(abs(value - 1) for value in tracked) <= 0.2
    assert max(fixed) / min(fixed) > 1.4


def test_ratio_departure_takes_the_greatest_either_way():
    def figures(ratio):
        return SimpleNamespace(ratio=ratio)

    low_first = {"tt": figures(4.0), "slow_cold": figures(3.2), "fast_hot": figures(4.4)}
    high_first = {"tt": figures(4.0), "slow_cold": figures(4.4), "fast_hot": figures(3.2)}
    assert a1.ratio_departure(low_first) == pytest.approx(0.2)
    assert a1.ratio_departure(high_first) == pytest.approx(0.2)


def test_figures_in_order(sizes, design, level):
    f = a1.figures(sizes, "tt", level, design.m, design.base_pf * 1e-12)
    assert f.gm_least <= f.gm_greatest
    assert f.fu_least <= f.fu_greatest
    assert f.t1.crossover_hz > 3 * f.t2.crossover_hz
    assert f.g_low < f.g_high and f.a_low < f.a_high
    assert 0 < f.buffer_gain < 1
    assert 0 < f.h_error_deg < 10 and f.h_peak > 1


def test_pair_gm_flat_over_the_swing(sizes, design):
    # one pair on a forward-biased well: no handover inside the swing at 1.08 V
    rule = common.dc_rule(design)
    for name in ("slow_cold", "fast_hot_low"):
        level = rule.level(kit.CORNERS[name].vdd)
        least, greatest = a1.gm_range(sizes, name, level - 0.2, level + 0.2)
        assert greatest / least < 1.1, name


def test_gm_range_with_the_pair_off_fails(sizes):
    with pytest.raises(AmplifierError, match="turns off"):
        a1.gm_range(sizes, "slow_cold", 0.5, 1.07)


# The M2 row's share in T1

def fake_point(loop, rc=0.0, g_row=100e-6, gds=0.0, c_s2=0.0):
    return SimpleNamespace(loop=lambda f: np.asarray(loop(np.asarray(f)), dtype=complex),
                           rc=lambda f: np.full_like(np.asarray(f, dtype=float), rc, dtype=complex),
                           g_row=g_row, g_s2=g_row + gds, c_s2=c_s2)


def test_row_share_is_the_plans_with_nothing_on_s2():
    frequency = np.array([1e5, 1e6, 1e7])
    ta2 = lambda f: 1e7 / (1j * f)  # noqa: E731
    share = a1.row_share(fake_point(ta2), 9, 10e-12)(frequency)
    assert share == pytest.approx(loops.row_held(9, ta2)(frequency))


def test_row_share_by_hand_with_the_rc():
    # TA2 = 0, Y = 1 mS on s2 at 1 MHz with g_row = 100 uS and C = 10 pF:
    # row = 9 - 100u·(9 - 1m/(j·2π·1M·10p))/(100u + 1m)
    omega = 2 * math.pi * 1e6
    expected = 9 - 100e-6 * (9 - 1e-3 / (1j * omega * 10e-12)) / (1.1e-3)
    share = a1.row_share(fake_point(lambda f: 0 * f, rc=1e-3), 9, 10e-12)(np.array([1e6]))
    assert share[0] == pytest.approx(expected)


def test_row_share_held_by_a_strong_a2():
    share = a1.row_share(fake_point(lambda f: 1e9 + 0 * f, rc=1e-4), 9, 10e-12)(np.array([1e6]))
    assert share[0] == pytest.approx(9, rel=1e-6)


def test_a2_in_t1_costs_margin(sizes, design, level):
    base_f = design.base_pf * 1e-12
    ideal = a1.figures(sizes, "tt", level, design.m, base_f)
    held = a1.figures(sizes, "tt", level, design.m, base_f, a2_at=a1.a2_point(design, "tt", level))
    assert held.t1.margin_deg < ideal.t1.margin_deg
    assert held.t2.margin_deg == pytest.approx(ideal.t2.margin_deg)


# Netlist

def test_netlist_lists_every_part_once(sizes):
    text = a1.netlist(sizes, DESIGN)
    lines = text.splitlines()
    assert lines[1] == ".subckt capmult_a1 inp inn g ibias VDD VSS"
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert len(names) == len(set(names)) == len(sizes.parts) + 3
    assert "XRW tp nw VSS rppd" in text and "XCC a rc cap_cmim" in text and "XRQ rs VSS VSS rppd" in text
    assert " m=" not in text
    assert lines[-1] == ".ends capmult_a1"


def test_cc_side_gives_the_capacitance(sizes):
    assert sizes.cc == pytest.approx(sizes.cc_side_um ** 2 * common.CMIM_F_PER_UM2)
    assert 0.5e-12 < sizes.cc < 5e-12


def test_loop_fixture_carries_the_a2_cell():
    text = open("benches/a1_loop.sp").read()
    assert re.search(r"^XA2 vc s2 s2 \S+ VDD 0 capmult_a2$", text, re.MULTILINE)
    assert re.search(r"^XRC s2 VDD 0 capmult_rc$", text, re.MULTILINE)
    assert not re.search(r"^E", text, re.MULTILINE)
    command = open("signoff/capmult.toml").read()
    assert "--cell capmult_a2 --cell capmult_rc" in command


# Second simulation of Rc and gm1: the triode chain at the diode's gate voltage, and one M1 unit

def simulate_rc(sizes, corner_name, folder):
    corner = kit.CORNERS[corner_name]
    reference = sizes.part("MB11")
    rc = sizes.part("MRC_1")
    follower = sizes.follower
    chain = ["d"] + [f"r{unit}" for unit in range(1, sizes.rc_series)] + ["0"]
    deck = "\n".join([
        f"* Rc of A1 at a small drain voltage and one M1 unit, {corner_name}",
        *kit.model_lines(corner),
        f".temp {corner.temp:g}",
        f"Iref 0 vrc {reference.device.current * a1.rc_scale(sizes.plan, corner_name):g}",
        f"XMB11 vrc vrc 0 0 sg13_lv_nmos w={reference.width}u l={reference.device.l_um}u "
        f"ng={reference.fingers}",
        *(f"XMRC{unit} {nodes} vrc {nodes_next} 0 sg13_lv_nmos w={rc.width}u l={rc.device.l_um}u "
          f"ng={rc.fingers}" for unit, (nodes, nodes_next) in enumerate(zip(chain, chain[1:]))),
        "Vd d 0 1m",
        f"Ig 0 gate {follower.current:g}",
        f"XM1 drain gate 0 0 sg13_lv_nmos w={follower.w_um}u l={follower.l_um}u ng=1",
        "Vdrain drain gate 0.5",
        ".control",
        "op",
        "let r = -1m / i(vd)",
        'echo "rc_ohm = $&r"',
        "let g = @n.xm1.nsg13_lv_nmos[gm]",
        'echo "gm1 = $&g"',
        ".endc",
        ".end",
    ])
    return spice.run(deck, folder, ["rc_ohm", "gm1"])


@pytest.fixture(scope="module")
def rc_runs(sizes, design, tmp_path_factory):
    rule = common.dc_rule(design)
    folder = tmp_path_factory.mktemp("rc")
    return {name: (simulate_rc(sizes, name, folder / name),
                   a1.figures(sizes, name, rule.level(corner.vdd), design.m, design.base_pf * 1e-12))
            for name, corner in kit.CORNERS.items()}


def test_ratio_against_ngspice(sizes, design, rc_runs):
    # the ratio C/(Rc·gm1·Cc) of the simulated parts, each Rc diode at its corner's current, within
    # a tenth of its value at tt (the cmim corner is the same for C and Cc)
    ratios = {name: design.base_pf * 1e-12 / (simulated["rc_ohm"] * simulated["gm1"] * sizes.cc)
              for name, (simulated, _) in rc_runs.items()}
    assert max(abs(value / ratios["tt"] - 1) for value in ratios.values()) <= 0.1
    assert ratios["tt"] == pytest.approx(sizes.plan.ratio, rel=0.1)


@pytest.mark.xfail(strict=True, reason="listed miss dowse:predict:a1_rc: the model puts Rc at slow_cold "
                                       "10.4% under the second simulation")
def test_rc_against_ngspice(rc_runs):
    for name, (simulated, predicted) in rc_runs.items():
        assert simulated["rc_ohm"] == pytest.approx(predicted.rc_ohm, rel=0.1), name


def test_rc_against_ngspice_away_from_slow_cold(rc_runs):
    for name, (simulated, predicted) in rc_runs.items():
        if name != "slow_cold":
            assert simulated["rc_ohm"] == pytest.approx(predicted.rc_ohm, rel=0.1), name


# The search of the ratio and the crossover

def choice(t1, t2=50.0, error=4.0):
    return a1.Choice(4.0, 0.6e6, 1.5e-12, 150e3, error, t2, t1, 1.3, 0.1)


def test_choice_holds_at_the_limits():
    assert choice(45.0, 45.0, a1.H_BUDGET_DEG).holds
    assert not choice(44.99).holds
    assert not choice(50.0, 44.99).holds
    assert not choice(50.0, 50.0, a1.H_BUDGET_DEG + 0.01).holds


def test_best_takes_the_most_t1_in_either_order():
    low, high, missing = choice(46.0), choice(52.0), choice(60.0, error=6.0)
    assert a1.best([low, high, missing]) is high
    assert a1.best([missing, high, low]) is high
    assert a1.best([missing]) is None


# Command

def test_report(capsys):
    assert cli.main(["amplifiers", DESIGN, "--no-search"]) == 0
    text = capsys.readouterr().out
    for corner in kit.CORNERS:
        assert re.search(rf"^{corner} ", text, re.MULTILINE)
    assert "Search" not in text


@pytest.mark.parametrize("case", ["garbled.toml", "missing_hand.toml"])
def test_bad_design_fails(case, capsys):
    assert cli.main(["amplifiers", f"tests/cases/designs/{case}"]) == 1
    assert "dowse amplifiers:" in capsys.readouterr().err


def test_missing_design_fails(capsys):
    assert cli.main(["amplifiers", "tests/cases/designs/nothing_here.toml"]) == 1


# Comparison with the cell bench

def printout(t1_low=40.0, t1_high=50.0):
    lines = ["# a bench printout"]
    for corner in kit.CORNERS:
        lines.append(f"a1 {corner}: a1_fu_hz=1.0e6, a1_cm_low_v=0.1, a1_cm_high_v=0.9, "
                     f"a1_out_low_v=0.2, a1_out_high_v=1.1")
        lines.append(f"a1loop {corner}: t2_pm_deg=85..88, t1_pm_deg={t1_low}..{t1_high}")
    return "\n".join(lines) + "\n"


def row(design, sizes, text, corner, start, loads=None, view="schematic"):
    rows = a1.compare(design, sizes, common.read_runs(text, a1.SIM_LINE), loads, view)
    return next(item for item in rows if item.corner == corner and item.figure.startswith(start))


def test_read_runs_takes_least_of_a_range_in_either_order():
    forward = common.read_runs(printout(40.0, 50.0), a1.SIM_LINE)
    backward = common.read_runs(printout(50.0, 40.0), a1.SIM_LINE)
    assert forward["tt"]["t1_pm_deg"] == backward["tt"]["t1_pm_deg"] == (40.0, 50.0)


@pytest.mark.parametrize("text, message", [
    ("a1 tt: a1_fu_hz=fast\n", "not a number"),
    ("a1 tt: a1_fu_hz=1..2..3\n", "not a number or a range"),
    ("some words\n", "unreadable"),
    ("a1 nowhere: a1_fu_hz=1\n", "unknown corner"),
    ("a1 tt: a1_fu_hz=1\n", "no bench figures"),
])
def test_read_runs_refuses_garbled_printouts(text, message):
    with pytest.raises(common.CellError, match=message):
        common.read_runs(text, a1.SIM_LINE)


def test_compare_margin_at_the_tolerance(sizes, design, level):
    predicted = a1.corner_figures(design, sizes)["tt"].t1.margin_deg
    tolerance = a1.MARGIN_TOLERANCE_DEG
    assert row(design, sizes, printout(predicted - tolerance + 0.01, 90), "tt", "T1").holds
    assert not row(design, sizes, printout(predicted - tolerance - 0.01, 90), "tt", "T1").holds
    assert not row(design, sizes, printout(predicted + tolerance + 0.01, 90), "tt", "T1").holds


def test_compare_lists_a_failed_run(sizes, design):
    text = printout().replace("a1loop tt: t2_pm_deg=85..88, t1_pm_deg=40.0..50.0",
                              "a1loop tt: the command of bench a1loop exited with 1")
    rows = a1.compare(design, sizes, common.read_runs(text, a1.SIM_LINE))
    assert any(item.corner == "tt" and item.figure == "run" and not item.holds for item in rows)


def test_compare_missing_file_fails(capsys):
    assert cli.main(["amplifiers", DESIGN, "--compare", "tests/cases/nothing_here.txt"]) == 1


def test_compare_gain_at_the_tolerance(sizes, design):
    predicted = a1.corner_figures(design, sizes)["tt"].gain_db
    tolerance = a1.GAIN_TOLERANCE_DB

    def gain_row(simulated):
        text = printout().replace("a1 tt: a1_fu_hz=1.0e6", f"a1 tt: a1_gain_db={simulated}, a1_fu_hz=1.0e6")
        return row(design, sizes, text, "tt", "open-loop")

    assert gain_row(predicted + tolerance - 0.01).holds
    assert not gain_row(predicted + tolerance + 0.01).holds
    assert not gain_row(predicted - tolerance - 0.01).holds


def test_compare_error_of_h_at_the_dc_level(sizes, design):
    predicted = a1.corner_figures(design, sizes)["tt"].h_error_deg
    tolerance = a1.PHASE_TOLERANCE_DEG

    def error_rows(value):
        text = printout().replace("a1loop tt: t2_pm_deg=85..88",
                                  f"a1loop tt: t2_pm_deg=85..88, t2_h_error_deg=0.5..9.0, t2_h_error_dc_deg={value}")
        return (row(design, sizes, text, "tt", "error of H at 100 kHz at the DC level"),
                row(design, sizes, text, "tt", "error of H at the DC level within"))

    assert error_rows(predicted + tolerance - 0.01)[0].holds
    assert not error_rows(predicted + tolerance + 0.01)[0].holds
    assert not error_rows(predicted - tolerance - 0.01)[0].holds
    assert error_rows(a1.H_BUDGET_DEG - 0.01)[1].holds
    assert not error_rows(a1.H_BUDGET_DEG + 0.01)[1].holds


def test_compare_supply_against_its_budget(sizes, design):
    def supply_rows(value):
        text = printout().replace("a1 tt: a1_fu_hz=1.0e6", f"a1 tt: a1_supply_ua={value}, a1_fu_hz=1.0e6")
        return (row(design, sizes, text, "tt", "supply within"), row(design, sizes, text, "tt", "supply, uA"))

    budget = a1.SUPPLY_BUDGET * 1e6
    assert supply_rows(budget - 0.01)[0].holds
    assert not supply_rows(budget + 0.01)[0].holds
    design_ua = sizes.supply * 1e6
    assert supply_rows(design_ua * (1 + a1.SUPPLY_TOLERANCE) - 0.01)[1].holds
    assert not supply_rows(design_ua * (1 + a1.SUPPLY_TOLERANCE) + 0.01)[1].holds


def test_benches_carry_the_chosen_dc_rule(design):
    # the A1 benches write the DC level by hand, so they must follow the design's rule
    rule = common.dc_rule(design)
    assert rule.kind == "fraction"
    written = f"{rule.value:.4f}"
    assert f"{{{written} * vdd}}" in open("benches/a1_cell.sp").read()
    assert f"--level-fraction {written} " in open("signoff/capmult.toml").read()


# The second prediction, with the extracted wiring

WIRING = {"a": 18.8e-15, "rc": 17.2e-15, "fold": 13.0e-15, "level": 20.2e-15, "gate": 7.0e-15}


def test_extracted_wiring_lowers_t1_and_a_and_rc_cost_most(sizes, design, level):
    base_f = design.base_pf * 1e-12
    bare = a1.figures(sizes, "tt", level, design.m, base_f)
    wired = a1.figures(sizes, "tt", level, design.m, base_f, loads=WIRING)
    only = {node: a1.figures(sizes, "tt", level, design.m, base_f,
                             loads=dict.fromkeys(WIRING, 0.0) | {node: WIRING[node]}).t1.margin_deg
            for node in WIRING}
    assert wired.t1.margin_deg < min(only.values()) <= max(only.values()) < bare.t1.margin_deg
    assert bare.t1.margin_deg - only["rc"] > 3 * (bare.t1.margin_deg - only["gate"])
    assert bare.t1.margin_deg - only["a"] > 3 * (bare.t1.margin_deg - only["gate"])


def test_paths_name_the_a2_path(sizes, design):
    found = a1.paths(design, sizes, WIRING)
    assert [item.corner for item in found] == list(kit.CORNERS)
    for item in found:
        # with the RC on s2 the path through A2 moves T1 by a few degrees either way
        assert abs(item.a2_ideal_deg - item.t1_deg) < 6
        # the plan's row leaves out the RC's current and puts T1 far below the full share
        assert item.plan_row_deg < item.t1_deg - 10
        assert all(value >= item.t1_deg - 1e-9 for value in item.without.values())


def test_extracted_view_held_to_the_wired_prediction(sizes, design):
    predicted = a1.corner_figures(design, sizes, WIRING)["tt"].t1.margin_deg
    tolerance = a1.MARGIN_TOLERANCE_DEG

    def t1_row(simulated, view):
        return row(design, sizes, printout(simulated, simulated + 1), "tt", "T1", WIRING, view)

    assert t1_row(predicted + tolerance - 0.01, "extracted").holds
    assert not t1_row(predicted + tolerance + 0.01, "extracted").holds
    assert not t1_row(predicted - tolerance - 0.01, "extracted").holds
    assert t1_row(predicted, "schematic").extracted == f"{predicted:.1f}"


def test_wiring_of_the_wrong_nodes_fails(sizes, design, level):
    with pytest.raises(AmplifierError):
        a1.figures(sizes, "tt", level, design.m, design.base_pf * 1e-12, loads={"a": 1e-15})
    with pytest.raises(AmplifierError):
        a1.figures(sizes, "tt", level, design.m, design.base_pf * 1e-12, loads=WIRING | {"rc": float("nan")})


def test_extracted_view_needs_the_netlist(tmp_path):
    bench = tmp_path / "bench.txt"
    bench.write_text(printout())
    assert cli.main(["amplifiers", DESIGN, "--compare", str(bench), "--view", "extracted"]) == 1
    assert cli.main(["amplifiers", DESIGN, "--compare", str(bench), "--extracted",
                     "tests/cases/nothing_here.spice"]) == 1


def test_search_lowers_cc_with_the_crossover(design):
    # a small search, so the test runs in seconds: the plan's own point and one beside it
    plan = Plan()
    choices = a1.search(design, plan, ratios=(plan.ratio,), crossovers=(plan.crossover_hz, plan.crossover_hz * 1.2))
    assert len(choices) == 2
    assert choices[0].cc > choices[1].cc


# The repair at the corners: the PTAT share, Rc's tracking and MBN's own well

def test_ptat_factor_by_hand():
    assert a1.ptat_factor("tt") == pytest.approx(1.0)
    # 398.15 K over 300.15 K, over the bcs sheet of 234 against 260 Ohm and 98 K of rppd's tc1
    by_hand = (398.15 / 300.15) / (234.0 / 260.0 * (1 + 170e-6 * 98))
    assert a1.ptat_factor("fast_hot") == pytest.approx(by_hand, rel=1e-9)
    assert a1.ptat_factor("slow_cold") < 1 < a1.ptat_factor("slow_hot") < a1.ptat_factor("fast_hot")


def test_rc_diode_current_falls_with_temperature():
    plan = Plan()
    assert a1.rc_scale(plan, "tt") == pytest.approx(1.0)
    assert a1.rc_scale(plan, "fast_hot") < 1 < a1.rc_scale(plan, "slow_cold")
    fixed = replace(plan, rc_ptat=0.0, rc_feed=1.0)
    assert a1.rc_scale(fixed, "fast_hot") == a1.rc_scale(fixed, "slow_cold") == 1.0


def test_pair_current_carries_the_ptat_share(sizes, design):
    rule = common.dc_rule(design)
    tt = a1.pair_current(sizes, "tt", rule.level(1.2))
    hot = a1.pair_current(sizes, "fast_hot", rule.level(1.32))
    # the fixed part is the tail device's current at its headroom, a little under its design value
    assert tt == pytest.approx(sizes.plan.i_tail, rel=0.01)
    fixed = sizes.plan.i_tail - sizes.plan.tail_ptat
    assert hot - sizes.plan.tail_ptat * a1.ptat_factor("fast_hot") == pytest.approx(fixed, rel=0.02)


def test_ptat_parts_only_with_the_core(design):
    plain = a1.design_sizes(design, replace(Plan(), **a1.LANDED))
    assert plain.ptat_resistor is None
    assert not [part for part in plain.parts if part.name.startswith(("MQ", "MPTQ"))]
    assert plain.part("MBN").nets == ("VDD", "a", "y", "VSS")
    chosen = a1.design_sizes(design)
    assert chosen.part("MBN").nets == ("VDD", "a", "y", "y")
    tail = chosen.part("MPTQ")
    assert tail.fingers == chosen.plan.ptat_units and tail.width == pytest.approx(chosen.plan.ptat_units)
    assert chosen.part("MN3").device.current == pytest.approx(chosen.plan.i_fold - chosen.plan.tail_ptat / 2)


@pytest.mark.parametrize("change, message", [({"ptat_units": 18}, "leaves nothing"),
                                             ({"ptat_units": -1}, "count"),
                                             ({"rc_ptat": 0.5, "rc_feed": 0.5}, "feed above"),
                                             ({"level_well": 1}, "true or false")])
def test_plan_refuses_a_bad_core(change, message):
    with pytest.raises(AmplifierError, match=message):
        replace(Plan(), **change)


def test_own_well_raises_the_top_of_g(design):
    landed = a1.design_sizes(design, replace(Plan(), **a1.LANDED))
    own = a1.design_sizes(design, replace(Plan(), **dict(a1.LANDED, level_well=True)))
    for corner in ("slow_cold", "fast_hot_low"):
        assert a1.g_ceiling(own, corner) > a1.g_ceiling(landed, corner) + 0.02


def test_chosen_holds_the_ratio_within_a_tenth_of_tt(design):
    found = a1.weigh(design, out=open("/dev/null", "w"))
    assert set(found) == set(a1.CHOICES)
    assert found["all three"]["ratio_departure"] <= 0.10
    # Rc's tracking is what holds the ratio; without it the ratio moves by more
    assert found["landed"]["ratio_departure"] > 0.10


def start_runs(parked, worst):
    figures = {"a1start_rail_nodes": (parked, parked), "a1start_worst_node_mv": (worst, worst)}
    return {name: dict(figures) for name in kit.CORNERS}


@pytest.mark.parametrize("parked, worst, holds", [(0, a1.START_TOLERANCE_MV, True),
                                                  (0, a1.START_TOLERANCE_MV * 1.01, False),
                                                  (1, 0.0, False)])
def test_start_row_at_its_limits(sizes, design, parked, worst, holds):
    rows = [row for row in a1._rows(design, sizes, start_runs(parked, worst), None) if row.key == "dowse:sizing:a1_start"]
    assert len(rows) == 2 * len(kit.CORNERS)
    assert all(row.holds for row in rows) == holds
