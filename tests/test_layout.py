import json
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

from dowse import spec
from dowse.layout import floorplan, route
from dowse.layout.route import RouteError

DESIGN = Path(__file__).parents[1] / "designs" / "capmult_m9.toml"
CAPS_PLAN = {"cell": "capmult_caps", "side": 57.735, "gap": 6.0, "strap": 2.0}


# Follower order

@pytest.mark.parametrize("m", [3, 5, 9])
def test_order_shape(m):
    order = floorplan.follower_order(m)
    assert len(order) == m + 4
    assert order[0] == "DUMMY_L" and order[-1] == "DUMMY_R"
    assert order.index("M1") == len(order) // 2
    assert order.index("MR") == order.index("M1") - 1
    units = [name for name in order if name.startswith("M2")]
    assert sorted(units) == sorted(f"M2_{unit}" for unit in range(1, m + 1))


def test_order_m9():
    order = floorplan.follower_order(9)
    assert len(order) == 13
    assert order[6] == "M1"


@pytest.mark.parametrize("m", [
    pytest.param(3, marks=pytest.mark.xfail(
        strict=True, reason="with MR beside M1 the M2 centroid sits 1/m pitches off M1, 1/3 for m = 3")),
    5,
    9,
])
def test_order_centroid(m):
    order = floorplan.follower_order(m)
    units = [index for index, name in enumerate(order) if name.startswith("M2")]
    assert abs(Fraction(sum(units), len(units)) - order.index("M1")) <= Fraction(1, 5)


# Device length and plans

def test_device_length():
    # read from the bbox of the kit's nmos PCell in Activ, w=10u l=4u ng=2
    assert floorplan.device_length(4.0, 2) == pytest.approx(9.06, abs=1e-9)


def test_plan_unknown_cell():
    design = spec.load(DESIGN)
    with pytest.raises(ValueError, match="capmult_nothing"):
        floorplan.plan("capmult_nothing", design, str)


# Cut rows

def cuts(x0, x1, size, space):
    cell = gdstk.Cell("row")
    route.row_of(cell, "via1", x0, x1, 0.0, size, space)
    return sorted((polygon.bounding_box()[0][0], polygon.bounding_box()[1][0]) for polygon in cell.polygons)


@pytest.mark.parametrize("x0, x1", [(0.0, 0.19), (0.0, 0.5), (1.0, 5.0), (10.6, 18.58), (0.07, 3.93)])
def test_row_inside_and_apart(x0, x1):
    row = cuts(x0, x1, route.VIA1, route.VIA1_SPACE)
    assert row
    assert row[0][0] >= x0 - 1e-9 and row[-1][1] <= x1 + 1e-9
    for (_, right), (left, _) in zip(row, row[1:]):
        assert left - right >= route.VIA1_SPACE - 1e-9


def test_row_one_cut():
    assert cuts(0.0, 0.19, 0.19, 0.22) == [pytest.approx((0.0, 0.19))]


def test_row_too_short():
    # a span too short for any cut still gets one, centred, wider than the span
    assert cuts(1.0, 1.1, 0.19, 0.22) == [pytest.approx((0.955, 1.145))]


def test_row_exact_fit():
    assert len(cuts(0.0, 0.6, 0.19, 0.22)) == 2


@pytest.mark.parametrize("x0, x1", [(0.0, 0.215), (0.07, 0.575)])
def test_row_keeps_size(x0, x1):
    row = cuts(x0, x1, 0.16, 0.18)
    assert [right - left for left, right in row] == pytest.approx([0.16] * len(row))
    for (_, right), (left, _) in zip(row, row[1:]):
        assert left - right >= 0.18 - 1e-9


# Routing entry

def placed(folder, names, plan=CAPS_PLAN):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in names:
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=67))
    library.write_gds(str(folder / "placed.gds"))
    (folder / "placed.json").write_text(json.dumps(plan))
    return folder / "placed.gds"


def test_route_caps(tmp_path):
    assert route.main([str(placed(tmp_path, ["capmult_caps"])), str(tmp_path / "out.gds")]) == 0
    tops = gdstk.read_gds(str(tmp_path / "out.gds")).top_level()
    assert [cell.name for cell in tops] == ["capmult_caps"]
    assert {label.text for label in tops[0].labels} == {"vc", "vr", "VSS"}


def test_route_other_top(tmp_path):
    with pytest.raises(RouteError, match="capmult_caps"):
        route.main([str(placed(tmp_path, ["capmult_other"])), str(tmp_path / "out.gds")])


def test_route_two_tops(tmp_path):
    with pytest.raises(RouteError):
        route.main([str(placed(tmp_path, ["capmult_caps", "spare"])), str(tmp_path / "out.gds")])


def test_route_without_plan(tmp_path):
    gds = placed(tmp_path, ["capmult_caps"])
    gds.with_suffix(".json").unlink()
    with pytest.raises(FileNotFoundError):
        route.main([str(gds), str(tmp_path / "out.gds")])
    assert not (tmp_path / "out.gds").exists()


def test_route_fingers_mismatch():
    device = {"name": "M1", "pcell": "nmos", "role": "M1", "nets": ["x", "vc"],
              "shapes": {"gatpoly": [[0.34, -0.18, 4.34, 5.18], [4.72, -0.18, 8.72, 5.18]],
                         "metal1": [[0.07, 0.0, 0.23, 5.0], [8.83, 0.0, 8.99, 5.0]]}}
    plan = {"tracks": {"x": 7.9, "vc": 6.5}, "track_width": 0.3, "finger_width": 5.0, "instances": [device]}
    with pytest.raises(RouteError, match="M1"):
        route.route_followers(gdstk.Cell("capmult_followers"), plan)


# Well choice

def test_well_taps(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text().replace('follower_well = "isolated"', 'follower_well = "substrate"'))
    for design, bulk, wells in ((spec.load(DESIGN), "bw", 1), (spec.load(path), "VSS", 0)):
        plan = floorplan.plan("capmult_followers", design, lambda value: f"{value:.3f}u")
        taps = {item["name"]: item["nets"] for item in plan["instances"] if item["pcell"] == "ptap1"}
        assert taps == {"TAP_BW": (bulk,), "TAP_VSS": ("VSS",)}
        assert sum(item["pcell"] == "isolbox" for item in plan["instances"]) == wells
