import math

import numpy as np
import pytest

from dowse import kit, spec
from dowse.equations import headroom, loops
from dowse.equations.core import first_sizes, lookups, operating_point
from dowse.equations.headroom import HeadroomError, Window

DESIGN = "designs/capmult_m9.toml"


def window(case, vdd, low, high, low_name="ip_sink", high_name="m3_vsd"):
    return Window(case, vdd, {low_name: low, "other_floor": low - 0.05},
                  {high_name: high, "other_ceiling": high + 0.05})


# VDD_MIN

def test_vdd_min_by_hand():
    assert headroom.vdd_min(0.3, 0.1) == pytest.approx(0.5)


@pytest.mark.parametrize("args", [(-0.1, 0.1), (0.3, float("nan")), ("0.3", 0.1)])
def test_vdd_min_garbled(args):
    with pytest.raises(HeadroomError):
        headroom.vdd_min(*args)


def test_reference_vdd_min_from_tables():
    sizes = first_sizes(spec.load(DESIGN))
    corner = kit.CORNERS["slow_cold"]
    look = lookups(corner)
    vgs = operating_point(look["nmos"], sizes.follower, 0.3).vgs
    vsat = operating_point(look["pmos"], sizes.ix, 0.2).vdsat
    assert headroom.reference_vdd_min(sizes, corner) == pytest.approx(vgs + 2 * vsat)


# Sink floors

V = np.arange(0.15, 0.9001, 0.005)
FLAT = 3.77e-9
SHARE = 1e-9


@pytest.mark.parametrize("scale, inside", [(0.99, True), (1.01, False)])
def test_flat_rule_at_its_limit(scale, inside):
    g = np.full_like(V, scale * FLAT / 0.4)
    floor = headroom.floor_from_curve(V, g, share=1.0, flat_current=FLAT)
    assert (floor.flat == pytest.approx(V[0])) if inside else math.isinf(floor.flat)


@pytest.mark.parametrize("scale, inside", [(0.999, True), (1.001, False)])
def test_share_rule_at_its_limit(scale, inside):
    g = np.full_like(V, scale * SHARE)
    floor = headroom.floor_from_curve(V, g, share=SHARE, flat_current=1.0)
    assert (floor.share == pytest.approx(V[0])) if inside else math.isinf(floor.share)
    assert (floor.flat == pytest.approx(V[0])) if inside else math.isinf(floor.flat)


def test_floors_of_a_falling_conductance_by_hand():
    g0, tau, v0 = 1e-6, 0.03, 0.15
    g = g0 * np.exp(-(V - v0) / tau)
    floor = headroom.floor_from_curve(V, g, share=SHARE, flat_current=FLAT)
    flat = v0 + tau * math.log(g0 * tau * (1 - math.exp(-0.4 / tau)) / FLAT)
    share = v0 + tau * math.log(g0 / SHARE)
    assert floor.flat == pytest.approx(flat, abs=3e-4)
    assert floor.share == pytest.approx(share, abs=3e-4)


@pytest.mark.parametrize("v, g", [
    (V[:10], np.full(9, 1e-9)),
    (V[::-1], np.full_like(V, 1e-9)),
    (V, np.where(V > 0.5, -1e-9, 1e-9)),
    (V, np.where(V > 0.5, np.nan, 1e-9)),
])
def test_garbled_curve_fails(v, g):
    with pytest.raises(HeadroomError):
        headroom.floor_from_curve(v, g, SHARE, FLAT)


def test_sink_conductance_by_hand():
    sizes = first_sizes(spec.load(DESIGN))
    corner = kit.CORNERS["fast_hot_low"]
    nmos = lookups(corner)["nmos"]
    sink = sizes.ip_sink
    bottom = operating_point(nmos, sink.bottom, 0.1)
    cascode = operating_point(nmos, sink.cascode, 0.3, 0.1)
    expected = 1 / (1 / cascode.gds + 1 / bottom.gds
                    + (cascode.gm * (1 + sink.gain) + cascode.gmb) / (cascode.gds * bottom.gds))
    assert headroom.sink_conductance(nmos, sink, 0.4) == pytest.approx(expected, rel=1e-9)


# Window

def test_window_edges_and_their_limits():
    w = window("tt", 1.2, 0.25, 0.65)
    assert (w.low, w.high, w.width) == (0.25, 0.65, pytest.approx(0.4))
    assert (w.low_limit, w.high_limit) == ("ip_sink", "m3_vsd")


def test_folded_core_against_its_devices():
    sizes = first_sizes(spec.load(DESIGN))
    corner = kit.CORNERS["slow_hot"]
    look = lookups(corner)
    folded = headroom.window(sizes, corner, "folded", "constant_gm")
    shift = headroom.window(sizes, corner, "level_shift", "constant_gm",
                            floors=headroom.sink_floors(sizes, corner))
    x = corner.vdd - 2 * operating_point(look["pmos"], sizes.ix, 0.2).vdsat
    m3 = operating_point(look["pmos"], sizes.m3, 0.2, corner.vdd - x)
    assert folded.ceilings["m3_vsd"] == pytest.approx(x - m3.vdsat)
    assert folded.high > shift.high
    for w in (folded, shift):
        assert 0 < w.low < w.high < corner.vdd


def test_unknown_core_and_stage_fail():
    sizes = first_sizes(spec.load(DESIGN))
    with pytest.raises(HeadroomError):
        headroom.window(sizes, kit.CORNERS["tt"], core="nokit")
    with pytest.raises(HeadroomError):
        headroom.window(sizes, kit.CORNERS["tt"], stage_kind="cmos")


# DC rule

@pytest.mark.parametrize("high, fits", [(0.599, False), (0.601, True)])
def test_window_1_mv_short_of_the_swing(high, fits):
    best, other = headroom.choose_rule([window("tt", 1.2, 0.2, high)])
    for rule in (best, other):
        assert (rule.margin > 0) == fits
        assert abs(rule.margin) == pytest.approx(0.0005, abs=1e-4)
    assert ("margin" if fits else "shortfall") in best.describe()


def test_worst_case_in_both_orders():
    first = window("slow_hot", 1.08, 0.15, 0.60)
    second = window("fast_hot_low", 1.08, 0.18, 0.70)
    for order in ([first, second], [second, first]):
        best, _ = headroom.choose_rule(order)
        assert best.kind == "level" or best.margin == pytest.approx(0.01, abs=1e-4)
        level = headroom.choose_rule(order)[0]
        assert level.margin == pytest.approx(0.01, abs=1e-4)
        assert level.margins["slow_hot"] == pytest.approx(level.margin, abs=1e-4)


def test_fraction_rule_by_hand():
    low_supply = window("cold", 1.0, 0.10, 0.70)
    high_supply = window("hot", 1.5, 0.35, 1.05)
    best, other = headroom.choose_rule([low_supply, high_supply])
    assert best.kind == "fraction"
    assert best.value == pytest.approx(0.42, abs=1e-5)
    assert best.margin == pytest.approx(0.08, abs=1e-4)
    assert other.kind == "level"
    assert other.margin == pytest.approx(-0.025, abs=1e-4)


@pytest.mark.parametrize("windows", [
    [],
    [window("tt", 1.2, float("nan"), 0.6)],
    [window("tt", 1.2, 0.2, math.inf)],
    [Window("tt", 1.2, {}, {"m3_vsd": 0.6})],
])
def test_garbled_windows_fail(windows):
    with pytest.raises(HeadroomError):
        headroom.choose_rule(windows)


def test_budget_share_of_sinks_is_the_plan():
    assert loops.IP_SHARES["vc_sink"] == pytest.approx(1.5e-9)
    assert sum(loops.IP_SHARES.values()) <= loops.phase_conductance(85.95e-12, 100.0) / 2
