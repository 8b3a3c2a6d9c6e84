import math

import numpy as np
import pytest

from dowse.devices import tables
from dowse import benchmark
from dowse.devices.lookup import RATIOS, Lookup, ScalarLookup, mix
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


# The array path against the scalar reference path

CORNER_TABLES = [("nmos", "tt", 27.0), ("pmos", "tt", 27.0), ("nmos", "ss", -40.0),
                 ("pmos", "ss", -40.0), ("nmos", "ff", 125.0), ("pmos", "fs", -40.0)]
LENGTHS = (0.13, 0.5, 0.7, 3.1, 16.0)
VSBS = (0.0, 0.22, 1.0)
VDSS = (0.05, 0.37, 1.2)
GATES = (0.0, 0.155, 0.4, 0.6, 0.777, 1.32)
FIGURES = tables.QUANTITIES + tuple(RATIOS) + ("ft",)


def places():
    return [(length, vds, vsb) for length in LENGTHS for vds in VDSS for vsb in VSBS]


def outcome(read, *args, **kwargs):
    try:
        return read(*args, **kwargs)
    except TableError as error:
        return str(error)


def assert_same(new, reference, rel=1e-6):
    if isinstance(reference, str) or isinstance(new, str):
        assert new == reference
    elif math.isnan(reference):
        assert math.isnan(new)
    else:
        assert new == pytest.approx(reference, rel=rel, abs=0)


@pytest.fixture(scope="module", params=CORNER_TABLES, ids=lambda entry: "_".join(map(str, entry)))
def paths(request):
    table = tables.load(*request.param)
    return Lookup(table), ScalarLookup(table)


def test_reads_hold_to_the_reference(paths):
    new, reference = paths
    for n, (length, vds, vsb) in enumerate(places()):
        for vgs in (GATES[n % len(GATES)], GATES[(n + 3) % len(GATES)]):
            for figure in FIGURES:
                where = dict(vgs=vgs, vds=vds, vsb=vsb)
                assert_same(new(figure, length, **where), reference(figure, length, **where))


def test_inverse_reads_hold_to_the_reference(paths):
    new, reference = paths
    for length, vds, vsb in places():
        for gm_id in (5.0, 12.0, 20.0, 28.0):
            assert_same(outcome(new.vgs_at_gm_id, gm_id, length, vds, vsb),
                        outcome(reference.vgs_at_gm_id, gm_id, length, vds, vsb))
        for current in (1e-10, 1e-8, 1e-6, 1e-4):
            assert_same(outcome(new.vgs_at_current, current, length, vds, vsb),
                        outcome(reference.vgs_at_current, current, length, vds, vsb))
        assert_same(outcome(new.width, 1e-6, 15.0, length, vds, vsb),
                    outcome(reference.width, 1e-6, 15.0, length, vds, vsb))
        assert_same(outcome(new, "gm/gds", length, vds=vds, vsb=vsb, gm_id=15.0),
                    outcome(reference, "gm/gds", length, vds=vds, vsb=vsb, gm_id=15.0))


def test_sign_changes_and_nan_in_a_table_hold_to_the_reference():
    table = ekv_table()
    gm = table.data["gm"].astype(float)
    gm[:, :, :, 3:6] *= -1
    gm[4, 2, 5, 40] = np.nan
    table.data["gm"] = gm.astype(np.float32)
    new, reference = Lookup(table), ScalarLookup(table)
    for length in (0.7, 1.0, 1.5):
        for vgs in (0.02, 0.035, 0.05, 0.065, 0.395, 0.4, 0.405):
            for figure in ("gm", "gm/id", "ft"):
                where = dict(vgs=vgs, vds=0.37, vsb=0.4)
                assert_same(new(figure, length, **where), reference(figure, length, **where))
                array = new(figure, [length], vgs=[vgs], vds=0.37, vsb=0.4)[0]
                assert_same(array, reference(figure, length, **where))


# Arrays

@pytest.fixture(scope="module", params=[("nmos", "tt", 27.0), ("pmos", "ss", -40.0)],
                ids=lambda entry: "_".join(map(str, entry)))
def lookup(request):
    return Lookup(tables.load(*request.param))


@pytest.mark.parametrize("figure", FIGURES)
def test_array_read_equals_scalar_calls(lookup, figure):
    lengths = np.array([[0.13], [0.7], [4.0]])
    gates = np.array([[0.05, 0.3, 0.61, 1.1]])
    bulks = np.array([[0.0, 0.2, 0.45, 1.0]] * 3)
    values = lookup(figure, lengths, vgs=gates, vds=0.37, vsb=bulks)
    assert values.shape == (3, 4)
    for i, j in np.ndindex(values.shape):
        expected = lookup(figure, float(lengths[i, 0]), vgs=float(gates[0, j]), vds=0.37,
                          vsb=float(bulks[i, j]))
        assert_same(float(values[i, j]), expected, rel=1e-12)


def test_array_inverse_reads_equal_scalar_calls(lookup):
    lengths = np.array([0.2, 0.7, 2.0, 16.0])
    drains = np.array([0.1, 0.3, 0.6, 1.32])
    bulks = np.array([0.0, 0.15, 0.5, 0.8])
    for gm_id in (8.0, 15.0):
        values = lookup.vgs_at_gm_id(gm_id, lengths, drains, bulks)
        for n in range(4):
            expected = lookup.vgs_at_gm_id(gm_id, lengths[n], drains[n], bulks[n])
            assert values[n] == pytest.approx(expected, rel=1e-12)
        widths = lookup.width([1e-6, 2e-6, 3e-6, 4e-6], gm_id, lengths, drains, bulks)
        for n in range(4):
            expected = lookup.width((n + 1) * 1e-6, gm_id, lengths[n], drains[n], bulks[n])
            assert widths[n] == pytest.approx(expected, rel=1e-12)
        gds = lookup("gds", lengths, vds=drains, vsb=bulks, gm_id=gm_id)
        for n in range(4):
            expected = lookup("gds", lengths[n], vds=drains[n], vsb=bulks[n], gm_id=gm_id)
            assert gds[n] == pytest.approx(expected, rel=1e-12)
    currents = np.array([[1e-9], [1e-8], [1e-7]])
    values = lookup.vgs_at_current(currents, lengths, drains, bulks)
    assert values.shape == (3, 4)
    for i, n in np.ndindex(values.shape):
        expected = lookup.vgs_at_current(float(currents[i, 0]), lengths[n], drains[n], bulks[n])
        assert values[i, n] == pytest.approx(expected, rel=1e-12)


def test_scalar_calls_give_floats(lookup):
    assert type(lookup("gm", 1.0, vgs=0.5, vds=0.3)) is float
    assert type(lookup.vgs_at_gm_id(12.0, 1.0, 0.3)) is float
    assert type(lookup.vgs_at_current(1e-7, 1.0, 0.3)) is float
    assert type(lookup.width(1e-6, 12.0, 1.0, 0.3)) is float
    assert type(lookup("gm", np.array(1.0), vgs=0.5, vds=0.3)) is float


@pytest.mark.parametrize("axis, point", EDGES)
def test_just_past_each_edge_raises_in_an_array(axis, point):
    lookup = Lookup(exponential_table())
    where = dict(length=1.0, vgs=0.3, vds=0.6, vsb=0.0)
    arrays = {name: [value, point.get(name, value)] for name, value in where.items()}
    with pytest.raises(TableError, match=f"{axis} = .* outside the grid"):
        lookup("id", arrays["length"], vgs=arrays["vgs"], vds=arrays["vds"], vsb=arrays["vsb"])


@pytest.mark.parametrize("axis, point", [edge for edge in EDGES if edge[0] != "VGS"])
def test_inverse_just_past_each_edge_raises_in_an_array(axis, point):
    lookup = Lookup(ekv_table())
    where = dict(length=1.0, vds=0.6, vsb=0.0)
    arrays = {name: [value, point.get(name, value)] for name, value in where.items()}
    with pytest.raises(TableError, match=f"{axis} = .* outside the grid"):
        lookup.vgs_at_gm_id([12.0, 12.0], arrays["length"], arrays["vds"], arrays["vsb"])


def test_array_target_out_of_range_raises():
    lookup = Lookup(ekv_table())
    with pytest.raises(TableError, match="outside the table's range"):
        lookup.vgs_at_gm_id([12.0, 1 / (SLOPE * UT) * 1.01], 1.0, 0.6)


GARBLED = [
    (dict(vds=float("nan")), "VDS = nan is not a number"),
    (dict(vsb=float("nan")), "VSB = nan is not a number"),
    (dict(vgs=float("nan")), "VGS = nan is not a number"),
    (dict(length=float("nan")), "must be a positive length"),
    (dict(vds="0.3"), "VDS = '0.3' is not a number"),
    (dict(vgs="0.3"), "VGS = '0.3' is not a number"),
    (dict(length=-1.0), "must be a positive length"),
    (dict(length=0.0), "must be a positive length"),
]


@pytest.mark.parametrize("point, message", GARBLED)
@pytest.mark.parametrize("form", ["scalar", "array"])
def test_garbled_input_raises(point, message, form):
    lookup = Lookup(exponential_table())
    where = dict(length=1.0, vgs=0.3, vds=0.6, vsb=0.0) | point
    if form == "array":
        where = {name: [1.0 if name == "length" else 0.3, value] for name, value in where.items()}
    with pytest.raises(TableError, match=message):
        lookup("id", where["length"], vgs=where["vgs"], vds=where["vds"], vsb=where["vsb"])


@pytest.mark.parametrize("target, message", [
    (float("nan"), "must be positive"), (-1.0, "must be positive"), ("12", "is not a number")])
@pytest.mark.parametrize("form", ["scalar", "array"])
def test_garbled_target_raises(target, message, form):
    lookup = Lookup(ekv_table())
    targets = target if form == "scalar" else [12.0, target]
    with pytest.raises(TableError, match=message):
        lookup.vgs_at_gm_id(targets, 1.0, 0.6)
    with pytest.raises(TableError, match=message):
        lookup.vgs_at_current(targets, 1.0, 0.6)


def test_array_width_needs_currents():
    with pytest.raises(TableError, match="current must be positive"):
        Lookup(ekv_table()).width([1e-6, 0.0], 20.0, 4.0, 0.3)


# Benchmark

def test_bench_refuses_differing_texts():
    benchmark.same_text(["a2"], "same\n", "same\n")
    with pytest.raises(benchmark.BenchError, match="prints differently"):
        benchmark.same_text(["a2"], "tt 1.23\n", "tt 1.24\n")


@pytest.mark.parametrize("count, seconds", [(0, 1.0), (10, 0.0), (10, float("nan"))])
def test_bench_rate_needs_points_and_time(count, seconds):
    with pytest.raises(benchmark.BenchError):
        benchmark.rate(count, seconds)


def test_bench_needs_the_design(tmp_path, capsys):
    assert benchmark.main(["--design", str(tmp_path / "missing.toml")]) == 1
    assert "does not exist" in capsys.readouterr().err
