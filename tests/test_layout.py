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


# A1 and A2 plans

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


A2_NETLIST = """\
* capmult_a2 as first sized
.subckt capmult_a2 inp inn out ibias VDD VSS
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=3.96u l=8u ng=1
XMB2 vbp ibias VSS VSS sg13_lv_nmos w=3.96u l=8u ng=1
XMB3 vbp vbp VDD VDD sg13_lv_pmos w=2.2u l=8u ng=1
XMPT tp vbp VDD VDD sg13_lv_pmos w=4.4u l=8u ng=2
XMPA_1 fa inn tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMPA_2 fa inn tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMPB_1 fb inp tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMPB_2 fb inp tp tp sg13_lv_pmos w=2.61u l=2u ng=1
XMNT tn ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=2
XMNA_1 pa inn tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMNA_2 pa inn tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMNB_1 pb inp tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMNB_2 pb inp tn VSS sg13_lv_nmos w=1.21u l=2u ng=1
XMN3 fa ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=2
XMN4 fb ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=2
XMN5 oa gna fa VSS sg13_lv_nmos w=0.37u l=1u ng=1
XMN6 h gnb fb VSS sg13_lv_nmos w=0.37u l=1u ng=1
XMP3 pa oa VDD VDD sg13_lv_pmos w=0.71u l=2u ng=1
XMP4 pb oa VDD VDD sg13_lv_pmos w=0.71u l=2u ng=1
XMP5 oa gpa pa VDD sg13_lv_pmos w=1.26u l=1u ng=1
XMP6 h gpb pb VDD sg13_lv_pmos w=1.26u l=1u ng=1
XMGNA gna fa VSS VSS sg13_lv_nmos w=0.28u l=2u ng=1
XMGNB gnb fb VSS VSS sg13_lv_nmos w=0.28u l=2u ng=1
XMGNA_L gna vbp VDD VDD sg13_lv_pmos w=0.88u l=8u ng=1
XMGNB_L gnb vbp VDD VDD sg13_lv_pmos w=0.88u l=8u ng=1
XMGPA gpa pa VDD VDD sg13_lv_pmos w=0.99u l=2u ng=1
XMGPB gpb pb VDD VDD sg13_lv_pmos w=0.99u l=2u ng=1
XMGPA_L gpa ibias VSS VSS sg13_lv_nmos w=1.58u l=8u ng=1
XMGPB_L gpb ibias VSS VSS sg13_lv_nmos w=1.58u l=8u ng=1
XMO out h VSS VSS sg13_lv_nmos w=0.7u l=1u ng=1
XCC h VSS cap_cmim w=5.775u l=5.775u
.ends capmult_a2
"""
NETLISTS = {"capmult_a1": A1_NETLIST, "capmult_a2": A2_NETLIST}
CELLS = list(NETLISTS)


@pytest.fixture(scope="module")
def plans():
    return {cell: floorplan.amplifier_plan(text, um, cell) for cell, text in NETLISTS.items()}


def row_order(plan, name):
    row = next(item["row"] for item in plan["instances"] if item["name"] == name)
    return [item for item in sorted(plan["instances"], key=lambda item: item["at"][0]) if item.get("row") == row]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("first, second", floorplan.AMPLIFIER_PAIRS)
def test_pairs_abba(plans, cell, first, second):
    order = row_order(plans[cell], f"{first}_1")
    assert order[0]["role"] == "tap"
    assert [item["name"] for item in order[1:7]] == [
        f"DUMMY_{first}_1", f"{first}_1", f"{second}_1", f"{second}_2", f"{first}_2", f"DUMMY_{first}_2"]
    for dummy in (order[1], order[6]):
        assert set(dummy["nets"].values()) == {order[2]["nets"]["b"]}
        assert dummy["params"] == order[2]["params"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("first, second", floorplan.AMPLIFIER_PAIRS)
def test_centroids(plans, cell, first, second):
    assert floorplan.centroid_offset(plans[cell]["instances"], first, second) == pytest.approx(0.0, abs=1e-9)
    floorplan.check_pair(plans[cell]["instances"], first, second)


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


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_once(plans, cell):
    _, devices = schematic.read(NETLISTS[cell], cell)
    assert plans[cell]["cell"] == cell
    placed = [item for item in plans[cell]["instances"] if item["role"] in ("device", "cap")]
    assert sorted(item["name"] for item in placed) == sorted(device.name for device in devices)
    by_name = {item["name"]: item for item in placed}
    for device in devices:
        assert by_name[device.name]["nets"] == device.nets
        assert by_name[device.name]["params"]["w"] == um(device.w)
        assert by_name[device.name]["params"]["l"] == um(device.l)


def test_a1_sizes_from_netlist():
    text = A1_NETLIST.replace("vsw tp tp sg13_lv_pmos w=11.94u l=0.5u ng=3", "vsw tp tp sg13_lv_pmos w=16u l=0.5u ng=4")
    plan = floorplan.amplifier_plan(text, um, "capmult_a1")
    switch = next(item for item in plan["instances"] if item["name"] == "MSW")
    assert switch["params"] == {"w": "16.000u", "l": "0.500u", "ng": 4}
    assert switch["size"] == pytest.approx([3.82, 4.0])


def farthest_from_taps(item, taps):
    """Largest distance from a point of the device's Activ to the nearest of the taps, on a 10 nm grid."""
    left, length = item["at"][0], item["size"][0]
    points = [left + step * 0.01 for step in range(round(length / 0.01) + 1)]
    return max(min(max(tap["at"][0] - point, point - tap["at"][0] - tap["size"][0], 0.0) for tap in taps)
               for point in points)


@pytest.mark.parametrize("cell", CELLS)
def test_taps(plans, cell):
    plan = plans[cell]
    for index, row in enumerate(plan["rows"]):
        items = sorted((item for item in plan["instances"] if item.get("row") == index),
                       key=lambda item: item["at"][0])
        assert items[0]["role"] == "tap" and items[-1]["role"] == "tap"
        assert all(not (one["role"] == other["role"] == "tap" and one["nets"] == other["nets"])
                   for one, other in zip(items, items[1:]))
        taps = [item for item in items if item["role"] == "tap"]
        assert {tap["pcell"] for tap in taps} == {floorplan.TAPS[row["kind"]]}
        for item in items:
            if item["role"] == "tap":
                assert min(item["size"]) >= 1.0
                continue
            own = [tap for tap in taps if tap["nets"]["tie"] == item["nets"]["b"]]
            assert own and farthest_from_taps(item, own) <= floorplan.LATCH_UP_REACH
            if item["size"][0] > floorplan.TAP_REACH:
                continue
            left, right = item["at"][0], item["at"][0] + item["size"][0]
            reach = [right - tap["at"][0] if tap["at"][0] < left else tap["at"][0] + tap["size"][0] - left
                     for tap in own]
            assert min(reach) <= floorplan.TAP_REACH + floorplan.TAP_WIDTH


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
        floorplan.amplifier_plan(text, um, "capmult_a1")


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
        floorplan.amplifier_plan(A1_NETLIST.replace(old, new, 1), um, "capmult_a1")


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


# Runs between taps, the capacitor's place and A2's netlist

def device(name, length, bulk="VSS", role="device"):
    return {"name": name, "role": role, "nets": {"b": bulk}, "size": [length, 1.0]}


def roles(items):
    placed, _ = floorplan.place_row(items, "nmos", um)
    return [item["role"] for item in placed]


@pytest.mark.parametrize("length, split", [(9.39, False), (9.41, True)])
def test_tap_reach(length, split):
    # the second device would end 5.6 um + length past the first tap
    expected = ["tap", "device", "tap", "device", "tap"] if split else ["tap", "device", "device", "tap"]
    assert roles([device("A", 5.0), device("B", length)]) == expected


def test_long_device_between_two_taps():
    assert roles([device("L", 17.06)]) == ["tap", "device", "tap"]
    assert roles([device("A", 5.0), device("L", 17.06), device("B", 5.0)]) == [
        "tap", "device", "tap", "device", "tap", "device", "tap"]


def test_pair_run_unbroken():
    run = [device("DUMMY_A_1", 2.68, role="dummy")] + [device(name, 2.68) for name in PAIR] + [
        device("DUMMY_A_2", 2.68, role="dummy")]
    assert roles(run) == ["tap", "dummy"] + ["device"] * 4 + ["dummy", "tap"]
    assert roles([device("B", 5.0)] + run) == ["tap", "device", "tap", "dummy"] + ["device"] * 4 + ["dummy", "tap"]


def test_latch_up_reach():
    # a run's middle lies length / 2 + ROW_GAP from the taps on its two sides
    assert roles([device("L", 39.35)]) == ["tap", "device", "tap"]
    with pytest.raises(ValueError, match="L: a run of 39.45 um"):
        roles([device("L", 39.45)])


def facing(plan):
    cap = next(item for item in plan["instances"] if item["role"] == "cap")
    low, high = cap["at"][1] - floorplan.CAP_RING, cap["at"][1] + cap["size"][1] + floorplan.CAP_RING
    return cap, [row for row in plan["rows"] if row["y"] < high and row["y"] + row["height"] > low]


def test_a2_cap_in_notch(plans):
    # the bottom plate is on VSS, so the capacitor may sit over wires, though never over devices
    plan = plans["capmult_a2"]
    cap, rows = facing(plan)
    assert cap["nets"] == {"top": "h", "bottom": "VSS"}
    assert cap["at"][0] + cap["size"][0] + floorplan.CAP_RING <= plan["slots"][1]
    assert rows and all(row["end"] < cap["pins"]["bottom"] for row in rows)
    assert cap["pins"]["top"] == pytest.approx(cap["pins"]["bottom"] + floorplan.AMPLIFIER_PITCH)
    assert cap["at"][0] == pytest.approx(cap["pins"]["top"] + floorplan.CAP_PIN_SPACE)


@pytest.mark.parametrize("cell, text", [
    ("capmult_a1", A1_NETLIST),
    ("capmult_a2", A2_NETLIST.replace("XCC h VSS", "XCC h tn")),
])
def test_cap_beside_rows(cell, text):
    plan = floorplan.amplifier_plan(text, um, cell)
    cap = next(item for item in plan["instances"] if item["role"] == "cap")
    assert cap["pins"]["top"] <= plan["slots"][1]
    assert cap["at"][0] > max(row["end"] for row in plan["rows"])


def test_a2_sizes_from_netlist():
    text = A2_NETLIST.replace("XMN3 fa ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=2",
                              "XMN3 fa ibias VSS VSS sg13_lv_nmos w=7.92u l=8u ng=4")
    sink = next(item for item in floorplan.amplifier_plan(text, um, "capmult_a2")["instances"] if item["name"] == "MN3")
    assert sink["params"] == {"w": "7.920u", "l": "8.000u", "ng": 4}
    assert sink["size"] == pytest.approx([33.82, 1.98])


@pytest.mark.parametrize("removed, message", [
    ("XMPB_1 ", "MPB"),
    ("XMNA_2 ", "MNA"),
    ("XMO ", "port out"),
    ("XCC ", "0 capacitors"),
])
def test_a2_missing_line(removed, message):
    text = "\n".join(line for line in A2_NETLIST.splitlines() if not line.startswith(removed))
    with pytest.raises(ValueError, match=f"capmult_a2: .*{message}"):
        floorplan.amplifier_plan(text, um, "capmult_a2")


@pytest.mark.parametrize("old, new", [
    ("XMB2 vbp ibias VSS VSS", "XMB2 vbp ibias VSS"),
    ("w=2.61u l=2u", "w=2.61q l=2u"),
    ("h VSS cap_cmim", "h VSS cap_mim"),
    ("w=5.775u l=5.775u", "w=5.775u"),
    ("l=8u ng=2", "l=8u ng=0"),
    (".ends capmult_a2", ""),
])
def test_a2_garbled_line(old, new):
    assert old in A2_NETLIST
    with pytest.raises(schematic.SchematicError):
        floorplan.amplifier_plan(A2_NETLIST.replace(old, new, 1), um, "capmult_a2")


def test_a2_registered(tmp_path):
    netlist = tmp_path / "capmult_a2.spice"
    netlist.write_text(A2_NETLIST)
    plan = floorplan.PLANS["capmult_a2"](spec.load(DESIGN), um, netlist=netlist)
    assert plan["cell"] == "capmult_a2" and plan["ports"] == ["inp", "inn", "out", "ibias", "VDD", "VSS"]
    assert route.ROUTERS["capmult_a2"] is route.ROUTERS["capmult_a1"]


def test_a2_netlist_of_other_cell():
    with pytest.raises(schematic.SchematicError, match="capmult_a2"):
        floorplan.amplifier_plan(A1_NETLIST, um, "capmult_a2")


def test_route_a2_without_capacitor():
    plan = {"cell": "capmult_a2", "wire": 0.24, "pitch": 0.46, "rows": [], "instances": []}
    with pytest.raises(RouteError, match="capmult_a2: no capacitor"):
        route.route_amplifier(gdstk.Cell("capmult_a2"), plan)


# One input pair on a well of its own, several capacitors and a resistor

CASES = Path(__file__).parent / "cases" / "layout"
ONE_PAIR = (CASES / "capmult_a2.spice").read_text()
RC_NETLIST = (CASES / "capmult_rc.spice").read_text()


@pytest.fixture(scope="module")
def one_pair():
    return floorplan.amplifier_plan(ONE_PAIR, um, "capmult_a2")


def outer(item):
    left, bottom, right, top = item.get("box", [0.0, 0.0, *item["size"]])
    return [item["at"][0] + left, item["at"][1] + bottom, item["at"][0] + right, item["at"][1] + top]


def test_one_pair_abba(one_pair):
    _, devices = schematic.read(ONE_PAIR, "capmult_a2")
    assert floorplan.present_pairs({device.name: device for device in devices}) == [("MPA", "MPB")]
    order = row_order(one_pair, "MPA_1")
    assert [item["name"] for item in order[1:7]] == [
        "DUMMY_MPA_1", "MPA_1", "MPB_1", "MPB_2", "MPA_2", "DUMMY_MPA_2"]
    taps = [item for item in order if item["role"] == "tap"]
    assert taps and {tap["nets"]["tie"] for tap in taps} == {"nw"}
    floorplan.check_pair(one_pair["instances"], "MPA", "MPB")


def test_one_pair_capacitors(one_pair):
    caps = {item["name"]: item for item in one_pair["instances"] if item["role"] == "cap"}
    assert sorted(caps) == ["CC", "CPA", "CPB"]
    assert {name: cap["nets"]["top"] for name, cap in caps.items()} == {"CC": "h", "CPA": "gpa", "CPB": "gpb"}
    tops = [cap["pins"]["top"] for cap in caps.values()]
    assert len(set(tops)) == 3
    for cap in caps.values():
        assert cap["pins"]["top"] == pytest.approx(cap["pins"]["bottom"] + floorplan.AMPLIFIER_PITCH)
        assert cap["at"][0] == pytest.approx(cap["pins"]["top"] + floorplan.CAP_PIN_SPACE)


def test_one_pair_nothing_overlaps(one_pair):
    items = [item for item in one_pair["instances"] if item["role"] != "tap"]
    for index, one in enumerate(items):
        for other in items[index + 1:]:
            a, b = outer(one), outer(other)
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (one["name"], other["name"])


def test_one_pair_outline(one_pair):
    left, bottom, right, top = one_pair["outline"]
    for item in one_pair["instances"]:
        box = outer(item)
        assert left - 1e-9 <= box[0] and box[2] <= right + 1e-9
        assert bottom - 1e-9 <= box[1] and box[3] <= top + 1e-9


def test_long_device_in_parts(one_pair):
    # MPT's 20 fingers of 8 um would leave its middle 84 um from a tap
    parts = [item for item in one_pair["instances"] if item.get("device") == "MPT"]
    assert len(parts) == 5
    assert sum(item["params"]["ng"] for item in parts) == 20
    assert {item["params"]["w"] for item in parts} == {"8.800u"}
    assert all(item["nets"] == parts[0]["nets"] for item in parts)
    assert all(item["size"][0] / 2 + floorplan.ROW_GAP <= floorplan.LATCH_UP_REACH for item in parts)


def test_part_missing(one_pair):
    _, devices = schematic.read(ONE_PAIR, "capmult_a2")
    instances = [item for item in one_pair["instances"] if item["name"] != "MPT.3"]
    with pytest.raises(ValueError, match="exactly once"):
        floorplan.check_once("capmult_a2", devices, instances)


def test_resistor_placed_once(one_pair):
    resistors = [item for item in one_pair["instances"] if item["role"] == "resistor"]
    assert [item["name"] for item in resistors] == ["RW"]
    resistor = resistors[0]
    assert resistor["pcell"] == "rppd"
    assert resistor["params"] == {"w": "0.500u", "l": "40.000u", "b": 52, "ps": "0.180u"}
    assert resistor["nets"] == {"plus": "tp", "minus": "nw", "b": "VSS"}
    assert set(resistor["pins"]) == {"plus", "minus"}
    assert resistor["pins"]["plus"] != resistor["pins"]["minus"]


@pytest.mark.parametrize("w, l, bends, space, box", [
    # read from the kit's rppd PCell
    (0.5, 40.0, 52, 0.18, [-0.2, -0.61, 36.06, 42.17]),
    (1.0, 19.0, 0, 0.18, [-0.2, -0.61, 1.2, 19.61]),
    (1.0, 4.0, 4, 0.18, [-0.2, -0.61, 5.92, 6.55]),
    (0.5, 10.0, 1, 0.18, [-0.2, -0.61, 1.38, 10.7]),
    (0.5, 10.0, 3, 0.3, [-0.2, -0.63, 3.1, 11.045]),
    (2.0, 13.0, 7, 0.25, [-0.2, -0.65, 17.95, 16.845]),
    (0.5, 10.0, 5, 1.0, [-0.2, -0.7, 8.2, 10.7]),
])
def test_resistor_box(w, l, bends, space, box):
    assert floorplan.resistor_box(w, l, bends, space) == pytest.approx(box)


RESISTOR = {"name": "RW", "pcell": "rppd", "role": "resistor", "at": [1.76, -46.99],
            "box": [-0.2, -0.61, 36.06, 42.17], "bbox": [1.56, -47.6, 37.82, -4.82],
            "nets": {"plus": "tp", "minus": "nw", "b": "VSS"}, "pins": {"plus": 0.46, "minus": 0.0},
            "shapes": {"metal1": [[37.14, -5.3, 37.6, -5.0], [1.78, -47.42, 2.24, -47.12]]}}


def boxes(cell, layer):
    return [[*polygon.bounding_box()[0], *polygon.bounding_box()[1]] for polygon in cell.polygons
            if polygon.layer == layer]


def test_resistor_both_ends_reached():
    cell = gdstk.Cell("capmult_a2")
    found = route.resistor_pins(cell, RESISTOR, RESISTOR["pins"], {"tp": [1.0], "nw": [2.0]}, 0.24)
    assert found == [("tp", 0.46, pytest.approx(-47.27)), ("nw", 0.0, pytest.approx(-5.15))]
    for head in RESISTOR["shapes"]["metal1"]:
        cuts = [cut for cut in boxes(cell, 19) if head[0] <= cut[0] and cut[2] <= head[2]
                and head[1] <= cut[1] and cut[3] <= head[3]]
        assert len(cuts) == 1
        arm = [box for box in boxes(cell, 50) if box[1] <= cuts[0][1] and cuts[0][3] <= box[3]]
        assert max(box[2] - box[0] for box in arm) > 1.0
    for (net, slot, y) in found:
        assert any(box[0] < slot < box[2] and box[1] < y < box[3] for box in boxes(cell, 49))


def test_resistor_heads_at_foot():
    # three bends: both heads at the foot, the second arm one ARM_APART higher
    resistor = {**RESISTOR, "at": [10.0, 0.63], "box": [-0.2, -0.63, 2.74, 11.045], "bbox": [9.8, 0.0, 12.74, 11.675],
                "pins": {"plus": 8.7, "minus": 8.24},
                "shapes": {"metal1": [[10.02, 0.2, 10.48, 0.5], [12.06, 0.18, 12.52, 0.48]]}}
    cell = gdstk.Cell("capmult_a2")
    found = route.resistor_pins(cell, resistor, resistor["pins"], {"tp": [20.0], "nw": [30.0]}, 0.24)
    assert [y for _, _, y in found] == [pytest.approx(0.35), pytest.approx(0.33 + route.ARM_APART)]
    arms = sorted(boxes(cell, 50), key=lambda box: box[1])
    assert arms[0][3] < arms[-1][1]


def test_resistor_drawn_otherwise():
    resistor = {**RESISTOR, "bbox": [1.56, -47.6, 37.82, -4.5]}
    with pytest.raises(RouteError, match="RW: the kit drew"):
        route.resistor_pins(gdstk.Cell("capmult_a2"), resistor, resistor["pins"], {"tp": [1.0], "nw": [2.0]}, 0.24)


def test_resistor_end_without_device():
    with pytest.raises(RouteError, match="nw"):
        route.resistor_pins(gdstk.Cell("capmult_a2"), RESISTOR, RESISTOR["pins"], {"tp": [1.0]}, 0.24)


@pytest.mark.parametrize("old, new", [
    ("VSS rppd w=0.5u", "VSS rppx w=0.5u"),
    ("XMO out h VSS VSS sg13_lv_nmos", "XMO out h VSS VSS sg13_hv_nmos"),
    ("rppd w=0.5u l=40u b=52", "rppd l=40u b=52"),
    ("rppd w=0.5u l=40u b=52", "rppd w=0.5u b=52"),
    ("b=52", "b=-2"),
    ("b=52", "b=many"),
    ("XRW tp nw VSS rppd", "XRW tp nw rppd"),
])
def test_one_pair_garbled_line(old, new):
    assert old in ONE_PAIR
    with pytest.raises(schematic.SchematicError):
        floorplan.amplifier_plan(ONE_PAIR.replace(old, new, 1), um, "capmult_a2")


@pytest.mark.parametrize("old, new, message", [
    ("b=52", "b=52 ps=0.5u", "even number of bends"),
    ("w=0.5u l=40u b=52", "w=0.4u l=40u b=52", "least rppd"),
    ("XRW tp nw VSS", "XRW tp nw VDD", "the bulk of RW is VDD"),
])
def test_one_pair_resistor_refused(old, new, message):
    with pytest.raises(ValueError, match=message):
        floorplan.amplifier_plan(ONE_PAIR.replace(old, new, 1), um, "capmult_a2")


@pytest.mark.parametrize("old, new", [
    ("XMPB_2 fb inp tp nw sg13_lv_pmos w=5.22u", "XMPB_2 fb inp tp nw sg13_lv_pmos w=5.2u"),
    ("XMPA_1 fa inn tp nw sg13_lv_pmos w=5.22u l=2u", "XMPA_1 fa inn tp nw sg13_lv_pmos w=5.22u l=2.5u"),
    ("XMPA_2 fa inn tp nw sg13_lv_pmos w=5.22u l=2u ng=2", "XMPA_2 fa inn tp nw sg13_lv_pmos w=5.22u l=2u ng=3"),
    ("XMPB_1 fb inp tp nw", "XMPB_1 fb inp tp VDD"),
])
def test_pair_units_differ(old, new):
    assert old in ONE_PAIR
    with pytest.raises(ValueError, match="capmult_a2: the units of MPA and MPB differ"):
        floorplan.amplifier_plan(ONE_PAIR.replace(old, new, 1), um, "capmult_a2")


# RC branch

@pytest.fixture(scope="module")
def rc_plan():
    return floorplan.rc_plan(RC_NETLIST, um)


def test_rc_units(rc_plan):
    units = [item for item in rc_plan["instances"] if item["role"] == "cap"]
    assert [item["name"] for item in units] == ["C1", "C2"]
    assert all(item["params"] == {"w": "57.735u", "l": "57.735u"} for item in units)
    assert all(item["nets"] == {"top": "s2", "bottom": "mid"} for item in units)
    assert units[1]["at"][0] == pytest.approx(57.735 + rc_plan["gap"])
    assert rc_plan["gap"] == pytest.approx(1.4 + 2 * floorplan.RC_CLEAR)
    assert rc_plan["nets"] == {"top": "s2", "bottom": "mid", "ground": "VSS"}


def test_rc_resistor_in_gap(rc_plan):
    resistor = next(item for item in rc_plan["instances"] if item["role"] == "resistor")
    tap = next(item for item in rc_plan["instances"] if item["role"] == "tap")
    assert resistor["params"] == {"w": "1.000u", "l": "19.000u", "b": 0, "ps": "0.180u"}
    box = outer(resistor)
    assert 57.735 < box[0] and box[2] < 57.735 + rc_plan["gap"]
    assert 0.0 <= box[1] and box[3] < tap["at"][1]
    assert tap["pcell"] == "ptap1" and tap["nets"] == {"tie": "VSS"}
    assert tap["at"][1] + tap["size"][1] <= 57.735


def test_rc_registered(tmp_path):
    netlist = tmp_path / "capmult_rc.spice"
    netlist.write_text(RC_NETLIST)
    plan = floorplan.PLANS["capmult_rc"](spec.load(DESIGN), um, netlist=netlist)
    assert plan["cell"] == "capmult_rc" and plan["ports"] == ["s2", "VSS"]
    assert route.ROUTERS["capmult_rc"] is route.route_rc


@pytest.mark.parametrize("old, new, message", [
    ("XC2 s2 mid cap_cmim w=57.735u l=57.735u", "XC2 s2 mid cap_cmim w=50u l=50u", "units differ"),
    ("XR mid VSS VSS", "XR mid s2 VSS", "must join the bottom plates"),
    ("w=1u l=19u", "w=1u l=60u", "does not fit"),
    ("XR mid VSS VSS rppd w=1u l=19u", "XM mid VSS VSS VSS sg13_lv_nmos w=1u l=1u", "not M"),
])
def test_rc_refused(old, new, message):
    assert old in RC_NETLIST
    with pytest.raises(ValueError, match=message):
        floorplan.rc_plan(RC_NETLIST.replace(old, new, 1), um)


def test_route_rc():
    plan = {"cell": "capmult_rc", "ports": ["s2", "VSS"], "strap": 2.0,
            "nets": {"top": "s2", "bottom": "mid", "ground": "VSS"},
            "instances": [
                {"name": "C1", "role": "cap", "shapes": {"metal5": [[-0.6, -0.6, 58.335, 58.335]],
                                                         "topmetal1": [[0.515, 0.515, 57.215, 57.215]]}},
                {"name": "C2", "role": "cap", "shapes": {"metal5": [[63.135, -0.6, 122.07, 58.335]],
                                                         "topmetal1": [[64.25, 0.515, 120.95, 57.215]]}},
                {"name": "R", "role": "resistor", "at": [60.235, 0.61], "box": [-0.2, -0.61, 1.2, 19.61],
                 "bbox": [60.035, 0.0, 61.435, 20.22], "nets": {"plus": "mid", "minus": "VSS", "b": "VSS"},
                 "shapes": {"metal1": [[60.255, 0.18, 61.215, 0.48], [60.255, 19.74, 61.215, 20.04]]}},
                {"name": "TAP", "role": "tap", "nets": {"tie": "VSS"},
                 "shapes": {"metal1": [[60.315, 21.25, 61.155, 22.19]]}}]}
    cell = gdstk.Cell("capmult_rc")
    route.route_rc(cell, plan)
    assert {label.text for label in cell.labels} == {"s2", "VSS"}
    assert [box[:2] for box in boxes(cell, 67)] == [pytest.approx([-0.6, -0.6])]
    assert any(box[0] < 60.735 < box[2] and box[1] < 0.33 < box[3] for box in boxes(cell, 66))
    assert any(box[1] <= 19.74 and box[3] >= 22.19 for box in boxes(cell, 8))
