import json
from collections import defaultdict
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

from dowse import spec
from dowse.layout import floorplan, route, schematic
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


def test_route_followers_gate_strap():
    device = {"name": "M1", "pcell": "nmos", "role": "M1", "nets": ["x", "vc"],
              "shapes": {"gatpoly": [[0.34, -0.18, 2.34, 2.18]],
                         "metal1": [[0.07, 0.0, 0.23, 2.0], [2.45, 0.0, 2.61, 2.0]]}}
    plan = {"tracks": {"x": 3.5, "vc": 2.8}, "track_width": 0.3, "finger_width": 2.0, "instances": [device]}
    cell = gdstk.Cell("capmult_followers")
    route.route_followers(cell, plan)
    straps = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == 8]
    assert any(box[0][1] == pytest.approx(-0.53) and box[1][1] == pytest.approx(-0.27) for box in straps)


# Well choice

def test_well_taps(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text().replace('follower_well = "isolated"', 'follower_well = "substrate"'))
    for design, bulk, wells in ((spec.load(DESIGN), "bw", 1), (spec.load(path), "VSS", 0)):
        plan = floorplan.plan("capmult_followers", design, lambda value: f"{value:.3f}u")
        taps = {item["name"]: item["nets"] for item in plan["instances"] if item["pcell"] == "ptap1"}
        assert taps == {"TAP_BW": (bulk,), "TAP_VSS": ("VSS",)}
        assert sum(item["pcell"] == "isolbox" for item in plan["instances"]) == wells


# A1 plan

A1_NETLIST = """\
* capmult_a1 as first sized
.subckt capmult_a1 inp inn g ibias VDD VSS
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMB2 vbp ibias VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=1.11u l=2u ng=1
XMB4 vcn vbp VDD VDD sg13_lv_pmos w=0.56u l=2u ng=1
XMB5 vcn vcn VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1
XMB6 vcp ibias VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMB7 vcp vcp VDD VDD sg13_lv_pmos w=0.48u l=8u ng=1
XMB8 vsw vbp VDD VDD sg13_lv_pmos w=0.56u l=2u ng=1
XMB9 vsw vsw VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XMB10 vrc vbp VDD VDD sg13_lv_pmos w=1.11u l=2u ng=1
XMB11 vrc vrc VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
XMPT tp vbp VDD VDD sg13_lv_pmos w=4.44u l=2u ng=2
XMPA_1 fa inp tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMPA_2 fa inp tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMPB_1 fb inn tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMPB_2 fb inn tp tp sg13_lv_pmos w=2.98u l=0.5u ng=1
XMSW nsw vsw tp tp sg13_lv_pmos w=11.94u l=0.5u ng=3
XMSD nsw nsw VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1
XMNT tn nsw VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1
XMNA_1 pa inp tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMNA_2 pa inp tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMNB_1 pb inn tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMNB_2 pb inn tn VSS sg13_lv_nmos w=0.94u l=0.5u ng=1
XMN3 fa ibias VSS VSS sg13_lv_nmos w=0.9u l=2u ng=1
XMN4 fb ibias VSS VSS sg13_lv_nmos w=0.9u l=2u ng=1
XMN5 oa vcn fa VSS sg13_lv_nmos w=1.26u l=0.5u ng=1
XMN6 a vcn fb VSS sg13_lv_nmos w=1.26u l=0.5u ng=1
XMP3 pa oa VDD VDD sg13_lv_pmos w=1.7u l=1u ng=1
XMP4 pb oa VDD VDD sg13_lv_pmos w=1.7u l=1u ng=1
XMP5 oa vcp pa VDD sg13_lv_pmos w=4.12u l=0.5u ng=2
XMP6 a vcp pb VDD sg13_lv_pmos w=4.12u l=0.5u ng=2
XMRC_1 rc vrc r1 VSS sg13_lv_nmos w=2.25u l=2u ng=1
XMRC_2 r1 vrc r2 VSS sg13_lv_nmos w=2.25u l=2u ng=1
XMRC_3 r2 vrc r3 VSS sg13_lv_nmos w=2.25u l=2u ng=1
XMRC_4 r3 vrc VSS VSS sg13_lv_nmos w=2.25u l=2u ng=1
XMBN VDD a y VSS sg13_lv_nmos w=2.38u l=0.5u ng=1
XMBNS y ibias VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1
XMBP VSS y g g sg13_lv_pmos w=8.25u l=0.5u ng=3
XMBPS g vbp VDD VDD sg13_lv_pmos w=6.66u l=2u ng=2
XCC a rc cap_cmim w=44.72u l=44.72u
.ends capmult_a1
"""


def um(value):
    return f"{value:.3f}u"


@pytest.fixture(scope="module")
def a1_plan():
    return floorplan.a1_plan(A1_NETLIST, um)


def row_order(plan, name):
    row = next(item["row"] for item in plan["instances"] if item["name"] == name)
    return [item for item in sorted(plan["instances"], key=lambda item: item["at"][0]) if item.get("row") == row]


@pytest.mark.parametrize("first, second", floorplan.A1_PAIRS)
def test_a1_pairs_abba(a1_plan, first, second):
    order = row_order(a1_plan, f"{first}_1")
    assert order[0]["role"] == "tap"
    assert [item["name"] for item in order[1:7]] == [
        f"DUMMY_{first}_1", f"{first}_1", f"{second}_1", f"{second}_2", f"{first}_2", f"DUMMY_{first}_2"]
    for dummy in (order[1], order[6]):
        assert set(dummy["nets"].values()) == {order[2]["nets"]["b"]}
        assert dummy["params"] == order[2]["params"]


@pytest.mark.parametrize("first, second", floorplan.A1_PAIRS)
def test_a1_centroids(a1_plan, first, second):
    assert floorplan.centroid_offset(a1_plan["instances"], first, second) == pytest.approx(0.0, abs=1e-9)
    floorplan.check_pair(a1_plan["instances"], first, second)


def units(names, shift=0.0, rows=(0, 0, 0, 0)):
    return [{"name": name, "row": row, "at": [1.5 * index + (shift if index == 2 else 0.0), 0.0], "size": [1.0, 2.0]}
            for index, (name, row) in enumerate(zip(names, rows))]


PAIR = ("A_1", "B_1", "B_2", "A_2")


def test_centroid_offset():
    # moving one of the two units of B moves its centroid by half as much
    assert floorplan.centroid_offset(units(PAIR), "A", "B") == pytest.approx(0.0, abs=1e-12)
    assert floorplan.centroid_offset(units(PAIR, shift=0.3), "A", "B") == pytest.approx(0.15)


def test_centroid_within_tolerance():
    floorplan.check_pair(units(PAIR, shift=2 * floorplan.CENTROID_TOLERANCE - 1e-4), "A", "B")


def test_centroid_past_tolerance():
    with pytest.raises(ValueError, match="centroids"):
        floorplan.check_pair(units(PAIR, shift=2 * floorplan.CENTROID_TOLERANCE + 1e-4), "A", "B")


@pytest.mark.parametrize("names, rows", [
    (("A_1", "B_1", "A_2", "B_2"), (0, 0, 0, 0)),
    (("A_1", "B_1", "B_2", "A_2"), (0, 0, 1, 1)),
])
def test_pair_not_abba(names, rows):
    with pytest.raises(ValueError, match="ABBA|rows"):
        floorplan.check_pair(units(names, rows=rows), "A", "B")


def test_a1_every_device_once(a1_plan):
    _, devices = schematic.read(A1_NETLIST, "capmult_a1")
    placed = [item for item in a1_plan["instances"] if item["role"] in ("device", "cap")]
    assert sorted(item["name"] for item in placed) == sorted(device.name for device in devices)
    by_name = {item["name"]: item for item in placed}
    for device in devices:
        assert by_name[device.name]["nets"] == device.nets
        assert by_name[device.name]["params"]["w"] == um(device.w)
        assert by_name[device.name]["params"]["l"] == um(device.l)


def test_a1_sizes_from_netlist():
    text = A1_NETLIST.replace("vsw tp tp sg13_lv_pmos w=11.94u l=0.5u ng=3", "vsw tp tp sg13_lv_pmos w=16u l=0.5u ng=4")
    switch = next(item for item in floorplan.a1_plan(text, um)["instances"] if item["name"] == "MSW")
    assert switch["params"] == {"w": "16.000u", "l": "0.500u", "ng": 4}
    assert switch["size"] == pytest.approx([3.82, 4.0])


def test_a1_taps(a1_plan):
    for index, row in enumerate(a1_plan["rows"]):
        items = sorted((item for item in a1_plan["instances"] if item.get("row") == index),
                       key=lambda item: item["at"][0])
        assert items[0]["role"] == "tap" and items[-1]["role"] == "tap"
        taps = [item for item in items if item["role"] == "tap"]
        assert {tap["pcell"] for tap in taps} == {floorplan.TAPS[row["kind"]]}
        for item in items:
            if item["role"] == "tap":
                assert min(item["size"]) >= 1.0
                continue
            left, right = item["at"][0], item["at"][0] + item["size"][0]
            reach = [right - tap["at"][0] if tap["at"][0] < left else tap["at"][0] + tap["size"][0] - left
                     for tap in taps if tap["nets"]["tie"] == item["nets"]["b"]]
            assert reach and min(reach) <= floorplan.TAP_REACH + floorplan.TAP_WIDTH


@pytest.mark.parametrize("width, length, fingers, size", [
    # read from the Activ of the kit's PCells
    (0.94, 0.5, 1, (1.18, 0.94)),
    (4.12, 0.5, 2, (2.06, 2.06)),
    (11.94, 0.5, 3, (2.94, 3.98)),
    (0.15, 8.0, 1, (8.74, 0.3)),
])
def test_transistor_size(width, length, fingers, size):
    assert floorplan.transistor_size(width, length, fingers) == pytest.approx(size)


@pytest.mark.parametrize("removed, message", [
    ("XMPA_2 ", "MPA"),
    ("XMNB_1 ", "MNB"),
    ("XMRC_2 ", "r1"),
    ("XCC ", "rc"),
])
def test_a1_missing_line(removed, message):
    text = "\n".join(line for line in A1_NETLIST.splitlines() if not line.startswith(removed))
    with pytest.raises(ValueError, match=message):
        floorplan.a1_plan(text, um)


@pytest.mark.parametrize("old, new", [
    ("XMB2 vbp ibias VSS VSS", "XMB2 vbp ibias VSS"),
    ("w=0.3u l=2u", "w=0.3uu l=2u"),
    ("VSS sg13_lv_nmos w=0.3u", "VSS sg13_lv_nmoz w=0.3u"),
    ("w=0.15u l=8u ng=1", "w=0.15u ng=1"),
    ("ng=2", "ng=two"),
    ("XMB1 ", "MB1 "),
    (".ends capmult_a1", ""),
])
def test_a1_garbled_line(old, new):
    assert old in A1_NETLIST
    with pytest.raises(schematic.SchematicError):
        floorplan.a1_plan(A1_NETLIST.replace(old, new, 1), um)


def test_a1_unknown_cell():
    with pytest.raises(schematic.SchematicError, match="capmult_a2"):
        schematic.read(A1_NETLIST, "capmult_a2")


def test_route_unknown_cell(tmp_path):
    with pytest.raises(RouteError, match="capmult_other"):
        route.main([str(placed(tmp_path, ["capmult_other"], {"cell": "capmult_other"})), str(tmp_path / "out.gds")])


def test_route_a1_activ_mismatch():
    device = {"name": "MB1", "at": [1.5, 0.0], "size": [2.68, 0.3], "nets": {"d": "ibias", "g": "ibias", "s": "VSS"},
              "shapes": {"activ": [[1.5, 0.0, 4.3, 0.3]], "gatpoly": [[1.87, -0.105, 3.87, 0.405]],
                         "metal1": [[1.57, 0.02, 1.73, 0.28], [4.07, 0.02, 4.23, 0.28]]}}
    row = {"gate_tracks": {"ibias": -0.4}, "sd_tracks": {"VSS": 0.4, "ibias": 0.86}}
    with pytest.raises(RouteError, match="MB1"):
        route.wire_transistor(gdstk.Cell("capmult_a1"), device, row, defaultdict(list), 0.24)
