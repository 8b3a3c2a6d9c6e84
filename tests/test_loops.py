import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

from dowse.equations import loops
from dowse.equations.loops import LoopError, LoopModel

GM1 = 10e-6
C = 10e-12
CC = 2e-12
FU = 1.5e6


def integrator(**changes) -> LoopModel:
    """A1 with the Rc·Cc zero exactly on the follower pole, so T2 = gm_a1/(s Cc)."""
    values = dict(gm_a1=2 * math.pi * FU * CC, cc=CC, rc=loops.rc_on_follower_pole(GM1, 0.0, C, CC),
                  cg=0.0, gm1=GM1, c=C, m=9, cp=0.0, cext=10e-12)
    values.update(changes)
    return LoopModel(**values)


def buffer_pole_for(margin_deg: float) -> float:
    """Buffer pole that leaves an integrator with exactly margin_deg."""
    def excess(log_pole):
        return loops.t2_margin(integrator(f_buffer=math.exp(log_pole))).margin_deg - margin_deg
    return math.exp(brentq(excess, math.log(FU / 20), math.log(FU * 100), xtol=1e-12))


# NFL2

def test_integrator_crosses_at_fu_with_90_degrees():
    result = loops.t2_margin(integrator())
    assert result.crossover_hz == pytest.approx(FU, rel=1e-6)
    assert result.margin_deg == pytest.approx(90.0, abs=1e-3)


def test_second_pole_at_fu_by_hand():
    # |T| = 1 at x(1 + x) = 1 with x = (f/fu)^2, so f = 0.786 fu and 90 - atan(0.786) is left
    x = (math.sqrt(5) - 1) / 2
    crossover = FU * math.sqrt(x)
    result = loops.t2_margin(integrator(f_buffer=FU))
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-5)
    assert result.margin_deg == pytest.approx(90 - math.degrees(math.atan(math.sqrt(x))), abs=1e-3)


def test_follower_gain_with_body_effect():
    model = integrator(gmb1=2e-6, rc=loops.rc_on_follower_pole(GM1, 2e-6, C, CC))
    assert model.fu_hz == pytest.approx(FU * 10 / 12)
    assert loops.t2_margin(model).crossover_hz == pytest.approx(FU * 10 / 12, rel=1e-5)


def test_rc_cg_pole():
    model = integrator(cg=50e-15)
    assert model.rc_cg_pole_hz == pytest.approx(1 / (2 * math.pi * model.rc * 50e-15))
    assert loops.t2_margin(model).margin_deg < 90 - 0.5 * math.degrees(math.atan(FU / model.rc_cg_pole_hz))


def test_phase_error_of_integrator_is_atan():
    assert loops.phase_error_deg(integrator(), 100e3) == pytest.approx(math.degrees(math.atan(100e3 / FU)), abs=1e-6)


def test_phase_error_counts_x_pole():
    plain = loops.phase_error_deg(integrator(), 100e3)
    with_x = loops.phase_error_deg(integrator(f_x=10e6), 100e3)
    assert with_x - plain == pytest.approx(math.degrees(math.atan(0.01)), abs=1e-6)


def test_least_fu_by_hand():
    other = 1.91
    expected = 100e3 / math.tan(math.radians(5 - other))
    assert loops.least_fu(integrator(), 5.0, 100e3, other) == pytest.approx(expected, rel=1e-6)


def test_least_fu_without_room_fails():
    with pytest.raises(LoopError):
        loops.least_fu(integrator(), 5.0, 100e3, 5.0)


# NFL1

def test_t1_of_integrator_crosses_at_ratio_times_fu():
    model = integrator(cp=0.5e-12, cext=9.5e-12)
    assert model.ratio == pytest.approx(10.0)
    result = loops.t1_margin(model)
    assert result.crossover_hz == pytest.approx(11 * FU, rel=1e-5)
    assert result.margin_deg == pytest.approx(90.0, abs=1e-3)


def test_t1_needs_capacitance():
    with pytest.raises(LoopError):
        loops.t1(integrator(cext=0.0), 1e6)


def test_lag_sum():
    model = integrator(f_buffer=20e6, f_x=40e6)
    expected = math.degrees(math.atan(0.5) + math.atan(0.25))
    assert loops.lag_sum_deg(model, 10e6) == pytest.approx(expected)


def test_least_cext_gives_45_degrees():
    model = integrator(f_buffer=30e6, f_x=40e6, cp=0.3e-12)
    cext = loops.least_cext(model)
    from dataclasses import replace
    assert loops.t1_margin(replace(model, cext=cext)).margin_deg == pytest.approx(45.0, abs=0.01)
    assert loops.t1_margin(replace(model, cext=0.98 * cext)).margin_deg < 45.0


@pytest.mark.parametrize("margin_deg, possible", [(44.9, False), (45.1, True)])
def test_least_cext_needs_t2_above_45(margin_deg, possible):
    model = integrator(f_buffer=buffer_pole_for(margin_deg))
    assert loops.t2_margin(model).margin_deg == pytest.approx(margin_deg, abs=1e-6)
    if possible:
        assert loops.least_cext(model) > 0
    else:
        with pytest.raises(LoopError):
            loops.least_cext(model)


def test_margin_unwraps_past_180_degrees():
    # three poles well below the crossing put the phase past -180 degrees
    def loop(f):
        return 1e3 / (1 + 1j * f / 1e3) ** 3
    result = loops.margin(loop)
    crossover = 1e3 * math.sqrt(1e3 ** (2 / 3) - 1)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-5)
    assert result.margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / 1e3)), abs=1e-3)
    assert result.margin_deg < 0
    assert result.count == 1


def three_crossings(first, second, third):
    """A loop whose gain crosses unity at 100 Hz (falling), 10 kHz (rising) and 1 MHz (falling),
    with the margins given at each crossing."""
    def loop(f):
        x = np.log10(f)
        gain_db = -2 * (x - 2) * (x - 4) * (x - 6)
        phase = np.interp(x, [2, 4, 6], [first - 180, second - 180, third - 180])
        return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    return loop


def test_margin_three_crossings_worst_first():
    result = loops.margin(three_crossings(30.0, 60.0, 70.0))
    assert result.count == 3
    assert [c.frequency_hz for c in result.crossings] == pytest.approx([1e2, 1e4, 1e6], rel=1e-6)
    assert [c.falling for c in result.crossings] == [True, False, True]
    assert result.margin_deg == pytest.approx(30.0, abs=1e-3)
    assert result.worst_hz == pytest.approx(1e2, rel=1e-6)
    assert result.crossover_hz == pytest.approx(1e2, rel=1e-6)


def test_margin_three_crossings_worst_last():
    result = loops.margin(three_crossings(70.0, 60.0, 30.0))
    assert result.count == 3
    assert result.margin_deg == pytest.approx(30.0, abs=1e-3)
    assert result.worst_hz == pytest.approx(1e6, rel=1e-6)
    assert result.crossover_hz == pytest.approx(1e2, rel=1e-6)


def test_margin_worst_at_the_rising_crossing():
    result = loops.margin(three_crossings(70.0, 20.0, 60.0))
    assert result.margin_deg == pytest.approx(20.0, abs=1e-3)
    assert result.worst_hz == pytest.approx(1e4, rel=1e-6)


def test_margin_notes_name_every_crossing_only_when_there_are_more():
    from dowse import margins
    single = loops.margin(lambda f: 1e3 / (1 + 1j * f))
    several = loops.margin(three_crossings(70.0, 60.0, 30.0))
    assert margins.notes("tt", {"T1": single}) == []
    [note] = margins.notes("tt", {"T1": single, "T2": several})
    assert note.startswith("tt: T2 margin 30.0 deg at 1 MHz, least of 3 crossings of unity")
    assert "70.0 deg at 0.0001 MHz" in note


def test_margin_without_crossing_fails():
    with pytest.raises(LoopError, match="does not cross"):
        loops.margin(lambda f: 1e12 / (1 + 1j * f))
    with pytest.raises(LoopError, match="below unity"):
        loops.margin(lambda f: 0.5 / (1 + 1j * f))


@pytest.mark.parametrize("loop", [
    lambda f: np.full_like(f, np.nan, dtype=complex),
    lambda f: np.where(f > 1e5, np.inf, 1e3 / (1 + 1j * f)),
    lambda f: np.zeros_like(f, dtype=complex),
    lambda f: np.ones(3, dtype=complex),
])
def test_garbled_loop_fails(loop):
    with pytest.raises(LoopError):
        loops.margin(loop)


def test_margin_refuses_an_empty_band():
    with pytest.raises(LoopError):
        loops.margin(lambda f: 1e3 / (1 + 1j * f), low_hz=1e6, high_hz=1e3)


@pytest.mark.parametrize("field, value", [("gm_a1", 0.0), ("cc", -1e-12), ("rc", float("nan")),
                                          ("cg", -1e-15), ("m", 0), ("gm1", "10u"),
                                          ("cext", float("inf"))])
def test_garbled_model_fails(field, value):
    with pytest.raises(LoopError):
        integrator(**{field: value})


# A2

def test_a2_terms_below_and_above_its_pole():
    m, gm1, gain, pole_hz, ceq = 9, 10e-6, 1e5, 10.0, 100e-12
    conductance, _ = loops.a2_terms(m, gm1, gain, pole_hz, 0.01, ceq)
    assert conductance == pytest.approx(m * gm1 / (1 + gain), rel=1e-6)

    # far above the pole, 1/(1 + A2) = jw/wA2, a capacitance m gm1/wA2
    frequency = 1e3
    _, error = loops.a2_terms(m, gm1, gain, pole_hz, frequency, ceq)
    unity = 2 * math.pi * gain * pole_hz
    assert error == pytest.approx(m * gm1 / unity / ceq, rel=1e-3)


def test_a2_gain_needed_by_hand():
    gain = loops.a2_gain_needed(9, 13.9e-6, 1e-9)
    assert gain == pytest.approx(125100)
    assert loops.db(gain) == pytest.approx(101.945, abs=1e-3)


@pytest.mark.parametrize("args", [(9, -1e-6, 1e-9), (9, 1e-6, 0.0), (9, float("nan"), 1e-9)])
def test_a2_garbled(args):
    with pytest.raises(LoopError):
        loops.a2_gain_needed(*args)


# Conductance budget

def test_least_ceq_in_both_orders():
    assert loops.least_ceq(100e-12, [1.1, 0.9, 1.0]) == pytest.approx(85.95e-12)
    assert loops.least_ceq(100e-12, [0.9, 1.1]) == loops.least_ceq(100e-12, [1.1, 0.9])
    with pytest.raises(LoopError):
        loops.least_ceq(100e-12, [])


def test_budget_by_hand():
    plan = loops.budget(85.95e-12, 100.0, loops.IP_SHARES)
    assert plan.total == pytest.approx(2 * math.pi * 100 * 85.95e-12 * math.tan(math.radians(10)))
    assert plan.total == pytest.approx(9.523e-9, rel=1e-3)
    assert plan.usable == pytest.approx(plan.total / 2)
    assert plan.reserve == pytest.approx(plan.usable - 4.5e-9)


def test_shares_just_past_usable_fail():
    usable = loops.phase_conductance(85.95e-12, 100.0) / 2
    fits = {"a": usable - 0.1e-9}
    over = {"a": usable + 0.1e-9}
    assert loops.budget(85.95e-12, 100.0, fits).reserve == pytest.approx(0.1e-9)
    with pytest.raises(LoopError):
        loops.budget(85.95e-12, 100.0, over)


def test_part_0p1_ns_over_its_share():
    plan = loops.budget(85.95e-12, 100.0, loops.IP_SHARES)
    parts = {"vc_sink": 1.4e-9, "ip_sink": 0.9e-9, "m3_drain": 0.5e-9, "a2": 1.0e-9}
    assert loops.check_budget(parts, plan).ok
    parts["ip_sink"] = 1.1e-9
    check = loops.check_budget(parts, plan)
    assert not check.ok
    assert check.over == {"ip_sink": pytest.approx(0.1e-9)}


@pytest.mark.parametrize("parts", [{"vc_sink": 1e-9}, {"vc_sink": 1e-9, "ip_sink": 1e-9, "m3_drain": 1e-9,
                                                      "a2": float("nan")}])
def test_garbled_budget_parts_fail(parts):
    plan = loops.budget(85.95e-12, 100.0, loops.IP_SHARES)
    with pytest.raises(LoopError):
        loops.check_budget(parts, plan)


def test_pmos_gds_budgeted_at_the_greater_in_both_orders():
    assert loops.budgeted_gds(1e-9, 4e-9, "pmos") == 4e-9
    assert loops.budgeted_gds(5e-9, 4e-9, "pmos") == 5e-9
    assert loops.budgeted_gds(1e-9, 4e-9, "nmos") == 1e-9
    with pytest.raises(LoopError):
        loops.budgeted_gds(1e-9, -1.0, "pmos")
    with pytest.raises(LoopError):
        loops.budgeted_gds(1e-9, 1e-9, "nokit")


def test_regulated_cascode_by_hand():
    g = loops.cascode_conductance(1e-6, 1e-7, 1e-5, 0.0, 999.0)
    assert g == pytest.approx(1 / (1e7 + 1e6 + 1e-5 * 1000 / 1e-13))
    plain = loops.cascode_conductance(1e-6, 1e-7, 1e-5)
    assert plain == pytest.approx(1 / (1.1e7 + 1e-5 / 1e-13))


def test_common_gate_drain_conductance():
    assert loops.common_gate_conductance(1e-6, 1e-7, 1e-5) == pytest.approx(loops.cascode_conductance(1e-6, 1e-7, 1e-5))
    with pytest.raises(LoopError):
        loops.common_gate_conductance(0.0, 1e-7, 1e-5)


# Mirror

def test_mirror_pole_by_hand():
    assert loops.mirror_pole_hz(20e-6, 10e-15, 5e-15, 9) == pytest.approx(20e-6 / (2 * math.pi * 115e-15))
    with pytest.raises(LoopError):
        loops.mirror_pole_hz(20e-6, -1e-15, 5e-15, 9)


def test_ratio_error_by_hand():
    assert loops.ratio_error(0.42, 40e-9, 4e-6) == pytest.approx(0.0042)
    assert loops.ratio_error(-0.42, 40e-9, 4e-6) == pytest.approx(-0.0042)
    with pytest.raises(LoopError):
        loops.ratio_error(0.1, 1e-9, 0.0)


# Input stage gm over the swing

@pytest.mark.parametrize("values", [[3e-6, 2e-6, 5e-6, 4e-6], [5e-6, 4e-6, 3e-6, 2e-6], [2e-6, 3e-6, 4e-6, 5e-6]])
def test_gm_range_least_and_greatest_in_any_order(monkeypatch, values):
    sequence = iter(values)
    monkeypatch.setattr(loops, "stage_gm", lambda look, stage, vdd, v: next(sequence))
    assert loops.gm_range({}, None, 1.2, 0.2, 0.6, points=4) == (2e-6, 5e-6)


def test_gm_range_fails_where_stage_turns_off(monkeypatch):
    monkeypatch.setattr(loops, "stage_gm", lambda look, stage, vdd, v: 0.0 if v > 0.5 else 1e-6)
    with pytest.raises(LoopError):
        loops.gm_range({}, None, 1.2, 0.2, 0.6)
    with pytest.raises(LoopError):
        loops.gm_range({}, None, 1.2, 0.6, 0.2)


def test_rc_node_capacitance_by_hand():
    # Cc in series with Rc, which has crc across it, and cg beside the pair
    model = LoopModel(gm_a1=10e-6, cc=2e-12, rc=100e3, cg=10e-15, gm1=10e-6, c=10e-12, m=9, crc=20e-15)
    frequency = 5e6
    s = 2j * math.pi * frequency
    rc_part = 100e3 / (1 + s * 100e3 * 20e-15)
    expected = 1 / (s * 10e-15 + 1 / (rc_part + 1 / (s * 2e-12)))
    assert complex(loops.output_impedance(model, frequency)) == pytest.approx(expected, rel=1e-12)
    # the pole sits at 1/(2 pi Rc crc), 80 MHz, so at 5 MHz Rc has lost 3.6 degrees
    assert math.degrees(-np.angle(rc_part)) == pytest.approx(math.degrees(math.atan(5 / 79.577)), abs=1e-3)
    with pytest.raises(LoopError):
        LoopModel(gm_a1=10e-6, cc=2e-12, rc=100e3, cg=10e-15, gm1=10e-6, c=10e-12, m=9, crc=-1e-15)


# NFL1 with the M2 row's share

def test_t1_with_the_row_at_m_is_the_ideal_factor():
    model = integrator(cp=0.5e-12, cext=9.5e-12)
    held = replace(model, row=lambda f: np.full_like(np.asarray(f, dtype=float), 9.0, dtype=complex))
    frequency = np.array([1e5, 1e6, 1e7])
    assert np.allclose(loops.t1(held, frequency), loops.t1(model, frequency))


def test_t1_without_the_row_keeps_one_share_of_c():
    # with the row carrying nothing, T1 = T2·(1 + C/(Cp + Cext)) = 2·T2 here
    model = integrator(cp=0.5e-12, cext=9.5e-12)
    dead = replace(model, row=lambda f: np.zeros_like(np.asarray(f, dtype=float), dtype=complex))
    assert loops.t1(dead, 1e6) == pytest.approx(2 * loops.t2(model, 1e6))


def test_row_held_by_hand():
    # TA2 = 1 at some frequency: the row carries m/2; TA2 = j: m·j/(1 + j)
    share = loops.row_held(9, lambda f: np.array([1.0, 1j]))
    assert share(np.array([1.0, 2.0])) == pytest.approx(np.array([4.5, 9 * 1j / (1 + 1j)]))


def test_row_must_be_callable():
    with pytest.raises(LoopError, match="row"):
        integrator(row=9.0)
