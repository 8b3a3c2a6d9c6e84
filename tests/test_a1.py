import math
import re

import pytest

from dowse import cli, kit, spec
from dowse.cells import a1, common
from dowse.simulation import spice
from dowse.cells.a1 import AmplifierError, Plan

DESIGN = "designs/capmult_m9.toml"


@pytest.fixture(scope="module")
def design():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def sizes(design):
    return a1.design_sizes(design)


# Plan

@pytest.mark.parametrize("field", ["i_tail", "cc", "pair_gm_id", "buffer_l"])
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), "2u", True])
def test_plan_refuses_bad_values(field, value):
    with pytest.raises(AmplifierError, match=field):
        Plan(**{field: value})


def test_fold_must_exceed_half_the_tail():
    Plan(i_tail=2e-6, i_fold=1.001e-6)
    with pytest.raises(AmplifierError, match="folding sink"):
        Plan(i_tail=2e-6, i_fold=1.0e-6)


def test_size_refuses_bad_ib_and_base(sizes):
    with pytest.raises(AmplifierError):
        a1.size(Plan(), sizes.follower, 0.0, 10e-12)
    with pytest.raises(AmplifierError):
        a1.size(Plan(), sizes.follower, 0.4e-6, -1.0)


def test_rc_out_of_reach_raises(sizes):
    with pytest.raises(AmplifierError, match="no count"):
        a1.size(Plan(cc=0.1e-12), sizes.follower, sizes.ib, 10e-12)


def test_unknown_part(sizes):
    with pytest.raises(AmplifierError, match="no part"):
        sizes.part("M99")


# Sizes

def test_mirrors_share_length_and_density(sizes):
    reference = sizes.part("MB1").device
    for name in ("MN3", "MN4", "MNT", "MSD", "MBNS"):
        device = sizes.part(name).device
        assert device.l_um == reference.l_um
        assert device.density == pytest.approx(reference.density, rel=1e-9)


def test_pair_halves_are_equal(sizes):
    for pair in ("MPA", "MPB", "MNA", "MNB"):
        first, second = sizes.part(f"{pair}_1"), sizes.part(f"{pair}_2")
        assert first.width == second.width and first.nets == second.nets
    assert sizes.part("MPA_1").width == sizes.part("MPB_1").width


def test_widths_on_the_finger_step(sizes):
    for part in sizes.parts:
        finger = part.width / part.fingers
        assert finger >= common.WIDTH_MIN_UM - 1e-9
        assert finger <= common.FINGER_MAX_UM + 1e-9
        assert abs(finger / common.FINGER_STEP_UM - round(finger / common.FINGER_STEP_UM)) < 1e-6


def test_rc_zero_on_the_follower_pole_at_tt(sizes, design):
    figures = a1.figures(sizes, "tt", 0.4154, design.m, design.base_pf * 1e-12)
    assert figures.rc_zero_hz == pytest.approx(figures.follower_pole_hz, rel=a1.RC_TOLERANCE)


def test_rc_tracks_gm1_better_than_a_fixed_resistor(sizes, design):
    # the spread of zero over follower pole from -40 C to 125 C, with the cmim corner taken out
    zero, fixed = [], []
    tt = a1.figures(sizes, "tt", 0.4154, design.m, design.base_pf * 1e-12)
    for corner in ("slow_cold", "tt", "slow_hot"):
        f = a1.figures(sizes, corner, 0.374, design.m, design.base_pf * 1e-12)
        pole = f.follower_pole_hz * kit.CAP_FACTOR[kit.CORNERS[corner].cap]
        zero.append(f.rc_zero_hz / pole)
        fixed.append(tt.rc_zero_hz / pole)
    assert max(fixed) / min(fixed) > 1.6
    assert max(zero) / min(zero) < 1.45


def test_figures_in_order(sizes, design):
    f = a1.figures(sizes, "tt", 0.4154, design.m, design.base_pf * 1e-12)
    assert f.gm_least <= f.gm_greatest
    assert f.fu_least <= f.fu_greatest
    assert f.t1.crossover_hz > 5 * f.t2.crossover_hz
    assert f.g_low < f.g_high and f.a_low < f.a_high
    assert 0 < f.buffer_gain < 1


# Netlist

def test_netlist_lists_every_part_once(sizes):
    text = a1.netlist(sizes, DESIGN)
    lines = text.splitlines()
    assert lines[1] == ".subckt capmult_a1 inp inn g ibias VDD VSS"
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert len(names) == len(set(names)) == len(sizes.parts) + 1
    assert " m=" not in text
    assert lines[-1] == ".ends capmult_a1"


def test_cc_side_gives_the_capacitance(sizes):
    assert sizes.cc == pytest.approx(Plan().cc, rel=0.01)


# Second simulation of Rc: the triode device's resistance at the diode's gate voltage

def test_rc_against_ngspice(sizes, tmp_path):
    corner = kit.CORNERS["tt"]
    reference = sizes.part("MB11")
    rc = sizes.part("MRC_1")
    series = sum(1 for part in sizes.parts if part.name.startswith("MRC_"))
    chain = ["d"] + [f"r{unit}" for unit in range(1, series)] + ["0"]
    deck = "\n".join([
        "* Rc of A1 at a small drain voltage, tt",
        *kit.model_lines(corner),
        f".temp {corner.temp:g}",
        f"Iref 0 vrc {reference.device.current:g}",
        f"XMB11 vrc vrc 0 0 sg13_lv_nmos w={reference.width}u l={reference.device.l_um}u "
        f"ng={reference.fingers}",
        *(f"XMRC{unit} {nodes} vrc {nodes_next} 0 sg13_lv_nmos w={rc.width}u l={rc.device.l_um}u "
          f"ng={rc.fingers}" for unit, (nodes, nodes_next) in enumerate(zip(chain, chain[1:]))),
        "Vd d 0 1m",
        ".control",
        "op",
        "let r = -1m / i(vd)",
        'echo "rc_ohm = $&r"',
        ".endc",
        ".end",
    ])
    simulated = spice.run(deck, tmp_path, ["rc_ohm"])["rc_ohm"]
    predicted = a1.figures(sizes, "tt", 0.4154, 9, 10e-12).rc_ohm
    assert simulated == pytest.approx(predicted, rel=0.1)


# Command

def test_report(capsys):
    assert cli.main(["amplifiers", DESIGN]) == 0
    text = capsys.readouterr().out
    for corner in kit.CORNERS:
        assert re.search(rf"^{corner} ", text, re.MULTILINE)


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


def test_compare_margin_at_the_tolerance(sizes, design):
    rule = common.dc_rule(design)
    predicted = a1.figures(sizes, "tt", rule.level(1.2), design.m, design.base_pf * 1e-12).t1.margin_deg
    tolerance = a1.MARGIN_TOLERANCE_DEG

    def t1_row(simulated):
        runs = common.read_runs(printout(simulated, simulated + 1), a1.SIM_LINE)
        rows = a1.compare(sizes, rule, runs, design.m, design.base_pf * 1e-12)
        return next(row for row in rows if row.corner == "tt" and row.figure.startswith("T1"))

    assert t1_row(predicted - tolerance + 0.01).holds
    assert not t1_row(predicted - tolerance - 0.01).holds


def test_compare_lists_a_failed_run(sizes, design):
    text = printout().replace("a1loop tt: t2_pm_deg=85..88, t1_pm_deg=40.0..50.0",
                              "a1loop tt: the command of bench a1loop exited with 1")
    rows = a1.compare(sizes, common.dc_rule(design), common.read_runs(text, a1.SIM_LINE),
                              design.m, design.base_pf * 1e-12)
    assert any(row.corner == "tt" and row.figure == "run" and not row.holds for row in rows)


def test_compare_missing_file_fails(capsys):
    assert cli.main(["amplifiers", DESIGN, "--compare", "tests/cases/nothing_here.txt"]) == 1


def test_compare_gain_at_the_tolerance(sizes, design):
    rule = common.dc_rule(design)
    predicted = a1.figures(sizes, "tt", rule.level(1.2), design.m, design.base_pf * 1e-12).gain_db
    tolerance = a1.GAIN_TOLERANCE_DB

    def gain_row(simulated):
        text = printout().replace("a1 tt: a1_fu_hz=1.0e6", f"a1 tt: a1_gain_db={simulated}, a1_fu_hz=1.0e6")
        rows = a1.compare(sizes, rule, common.read_runs(text, a1.SIM_LINE), design.m, design.base_pf * 1e-12)
        return next(row for row in rows if row.corner == "tt" and row.figure.startswith("open-loop"))

    assert gain_row(predicted + tolerance - 0.01).holds
    assert not gain_row(predicted + tolerance + 0.01).holds
    assert not gain_row(predicted - tolerance - 0.01).holds


@pytest.mark.parametrize("value", [-1, a1.RC_COUNT_MAX + 1, 1.5, True])
def test_rc_counts_refused(value):
    with pytest.raises(AmplifierError, match="rc_series"):
        Plan(rc_series=value)


def test_rc_counts_as_asked(sizes):
    asked = a1.size(Plan(rc_parallel=2, rc_series=3), sizes.follower, sizes.ib, 10e-12)
    assert asked.part("MB11").fingers == 2
    assert [part.name for part in asked.parts if part.name.startswith("MRC_")] == ["MRC_1", "MRC_2", "MRC_3"]
    assert Plan(rc_series=a1.RC_COUNT_MAX).rc_series == a1.RC_COUNT_MAX


def test_budget_cc_by_hand():
    # an exact integrator: the error at 100 kHz is atan(100 kHz / fu), so 5 degrees needs
    # fu = 100 kHz / tan(5 degrees) = 1.143 MHz and Cc = gm / (2 pi fu)
    from types import SimpleNamespace

    from dowse.equations import loops

    gm1, c, cc = 10e-6, 10e-12, 2e-12
    model = loops.LoopModel(gm_a1=20e-6, cc=cc, rc=loops.rc_on_follower_pole(gm1, 0.0, c, cc), cg=0.0,
                            gm1=gm1, c=c, m=9)
    hand = 20e-6 / (2 * math.pi * 100e3 / math.tan(math.radians(5.0)))
    figures = SimpleNamespace(slow=model)
    assert a1.budget_cc(figures) == pytest.approx(hand, rel=0.01)
    assert a1.budget_cc(figures, 4.0) < a1.budget_cc(figures, 6.0)


def test_benches_carry_the_chosen_dc_rule(design):
    # the A1 benches write the DC level by hand, so they must follow the design's rule
    rule = common.dc_rule(design)
    assert rule.kind == "fraction"
    written = f"{rule.value:.4f}"
    assert f"{{{written} * vdd}}" in open("benches/a1_cell.sp").read()
    assert f"--level-fraction {written} " in open("signoff/capmult.toml").read()


# The second prediction, with the extracted wiring

WIRING = {"a": 14.6e-15, "rc": 22.3e-15, "fold": 12.3e-15, "level": 10.1e-15, "gate": 7.8e-15}


def test_extracted_wiring_lowers_t1_and_the_rc_node_costs_most(sizes, design):
    rule = common.dc_rule(design)
    level, base_f = rule.level(1.2), design.base_pf * 1e-12
    bare = a1.figures(sizes, "tt", level, design.m, base_f)
    wired = a1.figures(sizes, "tt", level, design.m, base_f, loads=WIRING)
    only_rc = a1.figures(sizes, "tt", level, design.m, base_f, loads=dict.fromkeys(WIRING, 0.0) | {"rc": 22.3e-15})
    only_gate = a1.figures(sizes, "tt", level, design.m, base_f, loads=dict.fromkeys(WIRING, 0.0) | {"gate": 7.8e-15})
    assert wired.t1.margin_deg < only_rc.t1.margin_deg < bare.t1.margin_deg
    assert bare.t1.margin_deg - only_rc.t1.margin_deg > 5 * (bare.t1.margin_deg - only_gate.t1.margin_deg)


def test_extracted_view_held_to_the_wired_prediction(sizes, design):
    rule = common.dc_rule(design)
    base_f = design.base_pf * 1e-12
    predicted = a1.figures(sizes, "tt", rule.level(1.2), design.m, base_f, loads=WIRING).t1.margin_deg
    tolerance = a1.MARGIN_TOLERANCE_DEG

    def t1_row(simulated, view):
        runs = common.read_runs(printout(simulated, simulated + 1), a1.SIM_LINE)
        rows = a1.compare(sizes, rule, runs, design.m, base_f, WIRING, view)
        return next(row for row in rows if row.corner == "tt" and row.figure.startswith("T1"))

    assert t1_row(predicted + tolerance - 0.01, "extracted").holds
    assert not t1_row(predicted + tolerance + 0.01, "extracted").holds
    assert not t1_row(predicted - tolerance - 0.01, "extracted").holds
    # the schematic prediction is some 30 degrees higher, so the same figure misses there
    row = t1_row(predicted + tolerance - 0.01, "schematic")
    assert not row.holds and row.extracted == f"{predicted:.1f}"


def test_wiring_of_the_wrong_nodes_fails(sizes, design):
    rule = common.dc_rule(design)
    with pytest.raises(AmplifierError):
        a1.figures(sizes, "tt", rule.level(1.2), design.m, design.base_pf * 1e-12, loads={"a": 1e-15})
    with pytest.raises(AmplifierError):
        a1.figures(sizes, "tt", rule.level(1.2), design.m, design.base_pf * 1e-12,
                   loads=WIRING | {"rc": float("nan")})


def test_extracted_view_needs_the_netlist(tmp_path):
    bench = tmp_path / "bench.txt"
    bench.write_text(printout())
    assert cli.main(["amplifiers", DESIGN, "--compare", str(bench), "--view", "extracted"]) == 1
    assert cli.main(["amplifiers", DESIGN, "--compare", str(bench), "--extracted",
                     "tests/cases/nothing_here.spice"]) == 1
