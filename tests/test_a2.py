import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from dowse import cli, kit, spec
from dowse.cells import a2, common
from dowse.cells.a2 import A2Error, Plan
from dowse.equations.core import first_sizes

DESIGN = "designs/capmult_m9.toml"
CELLS = [Path("build/netlist") / f"{name}.spice" for name in ("capmult_followers", "capmult_caps", "capmult_a2")]


@pytest.fixture(scope="module")
def design():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def core(design):
    return first_sizes(design)


@pytest.fixture(scope="module")
def sizes(design):
    return a2.design_sizes(design)


@pytest.fixture(scope="module")
def level(design):
    return common.dc_rule(design).level(kit.CORNERS["tt"].vdd)


# Plan

@pytest.mark.parametrize("field", ["i_tail", "i_booster", "cc", "pair_gm_id", "out_l"])
@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), "2u", True])
def test_plan_refuses_bad_values(field, value):
    with pytest.raises(A2Error, match=field):
        Plan(**{field: value})


def test_sink_must_exceed_half_the_tail():
    Plan(i_tail=0.5e-6, i_sink=0.2501e-6)
    with pytest.raises(A2Error, match="folding sink"):
        Plan(i_tail=0.5e-6, i_sink=0.25e-6)


def test_unknown_part(sizes):
    with pytest.raises(A2Error, match="no part"):
        sizes.part("M99")


def test_size_out_of_the_tables_raises(core):
    with pytest.raises(A2Error, match="gm/ID"):
        a2.size(Plan(pair_gm_id=60.0), core)


# Sizes

def test_output_device_carries_the_m2_row(sizes, core):
    assert sizes.part("MO").device.current == pytest.approx(core.m * core.ib)
    assert sizes.part("MO").nets == ("out", "h", "VSS", "VSS")


def test_pairs_are_halves_of_one_size(sizes):
    for first, second in (("MNA", "MNB"), ("MPA", "MPB")):
        widths = {sizes.part(f"{prefix}_{half}").width for prefix in (first, second) for half in (1, 2)}
        assert len(widths) == 1


def test_each_cascode_has_its_own_booster(sizes):
    gates = {name: sizes.part(name).nets[1] for name in ("MN5", "MN6", "MP5", "MP6")}
    assert len(set(gates.values())) == 4
    for name, gate in gates.items():
        drivers = [part.name for part in sizes.parts if part.nets[0] == gate and part.name.startswith("MG")
                   and not part.name.endswith("_L")]
        assert len(drivers) == 1, name


def test_supply_by_design_matches_the_parts(sizes):
    plan = sizes.plan
    assert a2.supply(sizes) == pytest.approx(2 * plan.i_ref + plan.i_tail + 2 * plan.i_sink + 4 * plan.i_booster)
    assert a2.supply(sizes) < 3e-6


# Netlist

def test_netlist(sizes):
    text = a2.netlist(sizes, DESIGN)
    lines = text.splitlines()
    assert lines[1] == ".subckt capmult_a2 inp inn out ibias VDD VSS"
    assert lines[-1] == ".ends capmult_a2"
    assert sum(line.startswith("XCC ") for line in lines) == 1
    assert not re.search(r"\bm=", text)
    assert len([line for line in lines if line.startswith("XM")]) == len(sizes.parts)


# Predictions

def test_term_by_hand():
    """Admittance (gds - jwmC)/(1 + T) for a flat loop gain of 1000 at 100 Hz."""
    p = a2.Point(level=0.4, gm_in=10e-6, k=0.4, r_h=1e9, c_h=50e-15, t0=1000.0, pole_hz=1e12, fu_hz=1e7,
                 f_s2=1e8, f_fold_n=1e9, f_fold_p=1e9, f_mirror=1e8, margin_deg=60.0, h=0.4, fb=0.2,
                 pb=0.8, stack_n=0.05, stack_p=0.2, gds_out=1e-6, gm1_total=90e-6)
    admittance = a2.term(p, 9, 10e-12)
    assert admittance.real == pytest.approx(1e-6 / 1001, rel=1e-6)
    assert admittance.imag == pytest.approx(-2 * math.pi * 100 * 9 * 10e-12 / 1001, rel=1e-6)
    assert a2.plan_term(p) == pytest.approx(90e-6 / 1000, rel=1e-6)

    # an integrating loop turns the capacitor's part into a conductance, m w^2 C / wu
    integrating = replace(p, t0=1e9, pole_hz=1e-2)
    top = a2.term(integrating, 9, 10e-12, 100e3)
    wu = 2 * math.pi * 1e9 * 1e-2
    assert top.real == pytest.approx(9 * 10e-12 * (2 * math.pi * 100e3) ** 2 / wu, rel=1e-3)


def test_figures_at_tt(sizes, core, level):
    f = a2.figures(sizes, core, "tt", level)
    assert f.least.gm_in <= f.greatest.gm_in
    assert f.least.fu_hz <= f.greatest.fu_hz
    assert 0 < f.term_ns < f.plan_term_ns
    assert f.term_ns <= f.term_budgeted_ns
    assert 0 < f.offset_mv < 5
    assert f.least.stack_n > 0 and f.least.stack_p > 0


def test_offset_falls_with_more_gm(sizes, level):
    one = a2.offset_sigma(sizes, "tt", level, 0.0, 6e-6)
    both = a2.offset_sigma(sizes, "tt", level, 6e-6, 6e-6)
    assert both < one
    with pytest.raises(A2Error, match="no input pair"):
        a2.offset_sigma(sizes, "tt", level, 0.0, 0.0)


# Second simulation of the A2 term

@pytest.fixture(scope="module")
def term_run(tmp_path_factory):
    return a2.simulate_term("tt", CELLS, tmp_path_factory.mktemp("a2term"))


@pytest.mark.xfail(strict=True, reason="listed miss dowse:predict:a2_term: the model's loop gain is about "
                                       "5 dB low at tt and it leaves out the first stage's common-mode gain")
def test_term_against_a_second_simulation(sizes, core, level, term_run):
    middle = a2.figures(sizes, core, "tt", level).points[1]
    predicted = a2.term(middle, core.m, core.base_f).real * 1e9
    assert a2.within_factor(term_run["a2_term_ns"], predicted, a2.TERM_FACTOR)


@pytest.mark.xfail(strict=True, reason="listed miss dowse:predict:a2_plan_term: the plan's m·gm1/|A2| is "
                                       "for an A2 with a voltage output")
def test_plan_term_against_a_second_simulation(sizes, core, level, term_run):
    middle = a2.figures(sizes, core, "tt", level).points[1]
    predicted = a2.plan_term(middle) * 1e9
    assert a2.within_factor(term_run["a2_term_ns"], predicted, a2.TERM_FACTOR)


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

def printout(pm_low=60.0, pm_high=62.0):
    lines = ["# a bench printout"]
    for corner in kit.CORNERS:
        lines.append(f"a2 {corner}: a2_supply_ua=2.4, a2_offset_mv=0.01, a2_gain_low_db=80, a2_gain_mid_db=82, "
                     f"a2_gain_high_db=82, a2_fu_low_hz=9e6, a2_fu_mid_hz=1.1e7, a2_fu_high_hz=1.2e7, "
                     f"a2_pm_low_deg={pm_low}..{pm_high}, a2_pm_mid_deg=60, a2_pm_high_deg=59")
        lines.append(f"a2term {corner}: a2_term_ns=0.03, a2_term_ratio_pct=0.12, a2_term_100k_us=0.4")
    return "\n".join(lines) + "\n"


def test_runs_take_the_least_in_either_order():
    forward = common.read_runs(printout(60.0, 62.0), a2.SIM_LINE)
    backward = common.read_runs(printout(62.0, 60.0), a2.SIM_LINE)
    assert forward["tt"]["a2_pm_low_deg"] == backward["tt"]["a2_pm_low_deg"] == (60.0, 62.0)


def test_a1_lines_are_not_a2_lines():
    with pytest.raises(common.CellError, match="unreadable"):
        common.read_runs("a1 tt: a1_fu_hz=1e6\n", a2.SIM_LINE)


def test_compare_margin_at_the_tolerance(sizes, core, design):
    rule = common.dc_rule(design)
    predicted = a2.figures(sizes, core, "tt", rule.level(kit.CORNERS["tt"].vdd)).points[0].margin_deg
    inside = predicted + a2.MARGIN_TOLERANCE_DEG - 0.01
    outside = predicted + a2.MARGIN_TOLERANCE_DEG + 0.01
    for value, holds in ((inside, True), (outside, False)):
        runs = common.read_runs(printout(value, value), a2.SIM_LINE)
        rows = [row for row in a2.compare(sizes, core, rule, runs)
                if row.corner == "tt" and row.figure.startswith("phase margin") and "0.215" in row.figure]
        assert len(rows) == 1 and rows[0].holds is holds


def test_failed_run_is_a_miss(sizes, core, design):
    text = printout().replace("a2 tt: a2_supply_ua", "a2 tt: ngspice: Error: unknown subckt #", 1)
    text = text.replace("a2 tt: ngspice: Error: unknown subckt #", "a2 tt: ngspice failed\na2 tt: a2_supply_ua", 1)
    rows = a2.compare(sizes, core, common.dc_rule(design), common.read_runs(text, a2.SIM_LINE))
    assert any(row.figure == "run" and not row.holds for row in rows)


# Offsets

def test_offsets_sigma_at_the_tolerance(sizes, core, design):
    rule = common.dc_rule(design)
    predicted = a2.figures(sizes, core, "tt", rule.level(kit.CORNERS["tt"].vdd)).offset_mv
    runs = common.read_runs(printout(), a2.SIM_LINE)
    for factor, holds in ((1 + a2.OFFSET_TOLERANCE - 0.01, True), (1 + a2.OFFSET_TOLERANCE + 0.01, False)):
        sigma = predicted * factor
        offsets = [sigma, -sigma]  # two samples, so their sigma is sigma times sqrt(2)
        offsets = [value / math.sqrt(2) for value in offsets]
        rows = [row for row in a2.compare(sizes, core, rule, runs, offsets) if row.figure.startswith("offset")]
        assert len(rows) == 1 and rows[0].holds is holds


def test_offsets_need_two_samples(sizes, core, design):
    runs = common.read_runs(printout(), a2.SIM_LINE)
    with pytest.raises(A2Error, match="two Monte Carlo"):
        a2.compare(sizes, core, common.dc_rule(design), runs, [0.5])


def test_read_offsets():
    text = "# header\na2 tt sample 1: a2_offset_mv=-1.5\na2 tt sample 2: a2_offset_mv=0.25\n"
    assert a2.read_offsets(text) == [-1.5, 0.25]


@pytest.mark.parametrize("text", [
    "a2 tt sample 1: \n", "a2 tt sample 1: a2_offset_mv=big\n", "a2 tt sample 1: a2_offset_mv=nan\n",
])
def test_read_offsets_refuses_garbled_lines(text):
    with pytest.raises(A2Error):
        a2.read_offsets(text)


# Command

def test_report(capsys):
    assert cli.main(["a2", DESIGN]) == 0
    text = capsys.readouterr().out
    for corner in kit.CORNERS:
        assert re.search(rf"^{corner} ", text, re.MULTILINE)
    assert "A2 term at 100 Hz" in text


@pytest.mark.parametrize("case", ["garbled.toml", "missing_hand.toml", "nothing_here.toml"])
def test_bad_design_fails(case, capsys):
    assert cli.main(["a2", f"tests/cases/designs/{case}"]) == 1
    assert "dowse a2:" in capsys.readouterr().err


def test_compare_with_a_missing_printout_fails(capsys, tmp_path):
    assert cli.main(["a2", DESIGN, "--compare", str(tmp_path / "none.txt")]) == 1
    assert "dowse a2:" in capsys.readouterr().err


# The second prediction, with the extracted wiring

WIRING = {"h": 13.2e-15, "s2": 0.2e-15, "fold_n": 18e-15, "fold_p": 8e-15, "booster_n": 14e-15,
          "booster_p": 13e-15, "mirror": 9e-15}


def test_extracted_wiring_lowers_fu_and_margin(sizes, core, level):
    bare = a2.figures(sizes, core, "tt", level).points[1]
    wired = a2.figures(sizes, core, "tt", level, loads=WIRING).points[1]
    assert wired.fu_hz < bare.fu_hz and wired.margin_deg < bare.margin_deg
    # fu falls as the capacitance at h grows: gm·k/(2 pi c_h)
    assert wired.fu_hz / bare.fu_hz == pytest.approx(bare.c_h / wired.c_h, rel=1e-6)
    assert wired.c_h - bare.c_h == pytest.approx(WIRING["h"], rel=1e-6)


def test_extracted_view_held_to_the_wired_prediction(sizes, core, design):
    rule = common.dc_rule(design)
    predicted = a2.figures(sizes, core, "tt", rule.level(kit.CORNERS["tt"].vdd), loads=WIRING).points[0].margin_deg
    for value, holds in ((predicted - a2.MARGIN_TOLERANCE_DEG + 0.01, True),
                         (predicted - a2.MARGIN_TOLERANCE_DEG - 0.01, False)):
        runs = common.read_runs(printout(value, value), a2.SIM_LINE)
        rows = [row for row in a2.compare(sizes, core, rule, runs, None, WIRING, "extracted")
                if row.corner == "tt" and row.figure.startswith("phase margin") and "0.215" in row.figure]
        assert len(rows) == 1 and rows[0].holds is holds and rows[0].extracted == f"{predicted:.1f}"


def test_wiring_of_the_wrong_nodes_fails(sizes, core, level):
    with pytest.raises(a2.A2Error):
        a2.figures(sizes, core, "tt", level, loads={"h": 1e-15})
    with pytest.raises(a2.A2Error):
        a2.figures(sizes, core, "tt", level, loads=WIRING | {"h": -1e-15})
