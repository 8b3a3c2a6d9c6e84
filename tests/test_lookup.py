import math

import numpy as np
import pytest

from dowse.devices import tables
from dowse.devices.lookup import Lookup, mix
from dowse.devices.tables import TableError

UT = 0.025
SLOPE = 1.3
VT = 0.35


def grid():
    length, vsb, vds, vgs = np.meshgrid(
        np.asarray(tables.L_UM), np.asarray(tables.VSB_V), np.asarray(tables.VDS_V),
        np.asarray(tables.VGS_V), indexing="ij")
    return length, vsb, vds, vgs


def exponential_table():
    """A table whose logarithms and voltages are linear in log L, VSB, VDS and VGS."""
    length, vsb, vds, vgs = grid()
    current = 1e-7 * np.exp(vgs / 0.04 - 0.5 * vsb + 0.1 * vds) / length
    data = {name: np.ones_like(current, dtype=np.float32) for name in tables.QUANTITIES}
    data["id"] = current.astype(np.float32)
    data["gm"] = (current / 0.04).astype(np.float32)
    data["vth"] = (0.3 + 0.1 * vsb - 0.02 * vds + 0.01 * np.log(length)).astype(np.float32)
    return tables.Table("nmos", "tt", 27.0, data)


def ekv_table():
    """A long-channel device with a gm/ID that falls from 1/(n UT) into strong inversion."""
    length, vsb, vds, vgs = grid()
    overdrive = (vgs - VT - 0.1 * vsb) / (2 * SLOPE * UT)
    soft = np.log1p(np.exp(overdrive))
    current = 2 * SLOPE * 2e-4 / length * UT ** 2 * soft ** 2
    gm = 2 * 2e-4 / length * UT * soft / (1 + np.exp(-overdrive))
    data = {name: np.ones_like(current, dtype=np.float32) for name in tables.QUANTITIES}
    data["id"] = current.astype(np.float32)
    data["gm"] = gm.astype(np.float32)
    return tables.Table("nmos", "tt", 27.0, data)


# Interpolation

def test_exact_between_points():
    lookup = Lookup(exponential_table())
    length, vgs, vds, vsb = 0.7, 0.333, 0.37, 0.22
    expected = 1e-7 * math.exp(vgs / 0.04 - 0.5 * vsb + 0.1 * vds) / length
    assert lookup("id", length, vgs=vgs, vds=vds, vsb=vsb) == pytest.approx(expected, rel=1e-5)
    assert lookup("gm/id", length, vgs=vgs, vds=vds, vsb=vsb) == pytest.approx(25.0, rel=1e-5)
    vth = 0.3 + 0.1 * vsb - 0.02 * vds + 0.01 * math.log(length)
    assert lookup("vth", length, vgs=vgs, vds=vds, vsb=vsb) == pytest.approx(vth, abs=1e-6)


def test_on_grid_points():
    table = exponential_table()
    lookup = Lookup(table)
    value = lookup("id", 4.0, vgs=0.2, vds=0.45, vsb=0.6)
    assert value == pytest.approx(float(table.data["id"][6, 4, 5, 20]), rel=1e-6)


def test_mix_falls_back_to_linear_across_a_sign_change():
    assert mix(-1.0, 3.0, 0.5, True) == pytest.approx(1.0)
    assert mix(1.0, 4.0, 0.5, True) == pytest.approx(2.0)
    assert mix(1.0, 4.0, 0.5, False) == pytest.approx(2.5)


# Grid edges

EDGES = [
    ("L", dict(length=0.1299)), ("L", dict(length=16.01)),
    ("VSB", dict(vsb=-0.001)), ("VSB", dict(vsb=1.001)),
    ("VDS", dict(vds=0.049)), ("VDS", dict(vds=1.321)),
    ("VGS", dict(vgs=-0.001)), ("VGS", dict(vgs=1.321)),
]


@pytest.mark.parametrize("axis, point", EDGES)
def test_just_past_each_edge_raises(axis, point):
    lookup = Lookup(exponential_table())
    where = dict(length=1.0, vgs=0.3, vds=0.6, vsb=0.0) | point
    with pytest.raises(TableError, match=f"{axis} = .* outside the grid"):
        lookup("id", where["length"], vgs=where["vgs"], vds=where["vds"], vsb=where["vsb"])


@pytest.mark.parametrize("length, vgs, vds, vsb", [
    (0.13, 0.0, 0.05, 0.0), (16.0, 1.32, 1.32, 1.0)])
def test_edges_themselves_are_inside(length, vgs, vds, vsb):
    assert Lookup(exponential_table())("id", length, vgs=vgs, vds=vds, vsb=vsb) > 0


@pytest.mark.parametrize("length", [0.0, -1.0, float("nan"), float("inf")])
def test_bad_length(length):
    with pytest.raises(TableError):
        Lookup(exponential_table())("id", length, vgs=0.3)


def test_unknown_figure():
    with pytest.raises(TableError, match="unknown figure"):
        Lookup(exponential_table())("beta", 1.0, vgs=0.3)


def test_vgs_or_gm_id_not_both():
    lookup = Lookup(ekv_table())
    with pytest.raises(TableError, match="exactly one"):
        lookup("id", 1.0, vgs=0.3, gm_id=10)
    with pytest.raises(TableError, match="exactly one"):
        lookup("id", 1.0)


# Inverse reads

@pytest.mark.parametrize("gm_id", [5.0, 12.0, 25.0])
def test_vgs_at_gm_id_round_trip(gm_id):
    lookup = Lookup(ekv_table())
    vgs = lookup.vgs_at_gm_id(gm_id, 2.0, 0.6, 0.3)
    assert lookup("gm/id", 2.0, vgs=vgs, vds=0.6, vsb=0.3) == pytest.approx(gm_id, rel=1e-3)


def test_gm_id_hand_value():
    # EKV: gm/ID = 1/(n UT) * (1 - exp(-s)) / s at s = ln(1 + exp(overdrive)); at VGS = VT,
    # s = ln 2 and gm/ID = 0.5 / ln 2 / (n UT) = 22.19
    lookup = Lookup(ekv_table())
    assert lookup("gm/id", 1.0, vgs=VT, vds=0.6) == pytest.approx(0.5 / math.log(2) / (SLOPE * UT), rel=2e-3)


def test_gm_id_above_the_peak_raises():
    lookup = Lookup(ekv_table())
    with pytest.raises(TableError, match="outside the table's range"):
        lookup.vgs_at_gm_id(1 / (SLOPE * UT) * 1.01, 1.0, 0.6)


@pytest.mark.parametrize("target", [0.0, -3.0, float("nan")])
def test_gm_id_not_positive(target):
    with pytest.raises(TableError, match="must be positive"):
        Lookup(ekv_table()).vgs_at_gm_id(target, 1.0, 0.6)


def test_vgs_at_current_round_trip():
    lookup = Lookup(ekv_table())
    vgs = lookup.vgs_at_current(1e-7, 4.0, 0.3, 0.45)
    assert lookup("id", 4.0, vgs=vgs, vds=0.3, vsb=0.45) == pytest.approx(1e-7, rel=1e-3)


def test_width_carries_the_current():
    lookup = Lookup(ekv_table())
    width = lookup.width(0.4e-6, 20.0, 4.0, 0.3)
    per_um = lookup("id", 4.0, vds=0.3, gm_id=20.0)
    assert width * per_um == pytest.approx(0.4e-6, rel=1e-9)
    assert lookup.width(0.8e-6, 20.0, 4.0, 0.3) == pytest.approx(2 * width)


def test_width_needs_a_current():
    with pytest.raises(TableError, match="positive"):
        Lookup(ekv_table()).width(0.0, 20.0, 4.0, 0.3)


@pytest.mark.parametrize("order", ["hump_first", "peak_first"])
def test_inverse_takes_the_branch_after_the_greatest_gm_id(order):
    """A low hump before the peak, or a small bump on the falling side, in both orders."""
    table = ekv_table()
    vgs = np.asarray(tables.VGS_V)
    ratio = (table.data["gm"] / table.data["id"]).astype(float)
    bump = 8.0 * np.exp(-((vgs - (0.05 if order == "hump_first" else 0.9)) / 0.03) ** 2)
    table.data["gm"] = (table.data["id"] * (ratio + bump)).astype(np.float32)
    lookup = Lookup(table)
    found = lookup.vgs_at_gm_id(20.0, 1.0, 0.6)
    assert VT - 0.1 < found < VT + 0.1
