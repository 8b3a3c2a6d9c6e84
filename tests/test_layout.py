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
    check_taps(plans[cell])


def check_taps(plan):
    for index, row in enumerate(plan["rows"]):
        items = sorted((item for item in plan["instances"] if item.get("row") == index and item["role"] != "well"),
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
    # the kit floors a finger to the 5 nm grid
    (13.31, 0.5, 4, (3.82, 3.325)),
    (7.81, 2.0, 3, (7.44, 2.6)),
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


# A1 with its PTAT core, two resistors and MBN in an isolated p-well

A1_CASE = (CASES / "capmult_a1.spice").read_text()


@pytest.fixture(scope="module")
def a1_case():
    return floorplan.amplifier_plan(A1_CASE, um, "capmult_a1", close_wells=True)


def activ(item):
    return [item["at"][0], item["at"][1], item["at"][0] + item["size"][0], item["at"][1] + item["size"][1]]


def gap(one, other):
    """Euclidean distance between two boxes, zero where they meet."""
    across = max(one[0] - other[2], other[0] - one[2], 0.0)
    along = max(one[1] - other[3], other[1] - one[3], 0.0)
    return (across ** 2 + along ** 2) ** 0.5


def test_a1_case_every_device_once(a1_case):
    _, devices = schematic.read(A1_CASE, "capmult_a1")
    assert len(devices) == 52
    floorplan.check_once("capmult_a1", devices, a1_case["instances"])
    by_name = {item["name"]: item for item in a1_case["instances"] if item["role"] in ("device", "cap", "resistor")}
    for device in devices:
        assert by_name[device.name]["nets"] == device.nets
        assert by_name[device.name]["params"]["w"] == um(device.w)
        assert by_name[device.name]["params"]["l"] == um(device.l)
    assert by_name["MPTQ"]["params"]["ng"] == 5 and by_name["MRC_1"]["params"]["ng"] == 2
    assert by_name["RQ"]["params"] == {"w": "0.500u", "l": "38.670u", "b": 37, "ps": "0.180u"}


def test_a1_case_pair_and_taps(a1_case):
    order = row_order(a1_case, "MPA_1")
    assert [item["name"] for item in order[1:7]] == [
        "DUMMY_MPA_1", "MPA_1", "MPB_1", "MPB_2", "MPA_2", "DUMMY_MPA_2"]
    floorplan.check_pair(a1_case["instances"], "MPA", "MPB")
    check_taps(a1_case)


def test_a1_case_nothing_overlaps(a1_case):
    items = [item for item in a1_case["instances"] if item["role"] not in ("tap", "well")]
    for index, one in enumerate(items):
        for other in items[index + 1:]:
            a, b = outer(one), outer(other)
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (one["name"], other["name"])
    left, bottom, right, top = a1_case["outline"]
    for item in a1_case["instances"]:
        box = outer(item)
        assert left - 1e-9 <= box[0] and box[2] <= right + 1e-9
        assert bottom - 1e-9 <= box[1] and box[3] <= top + 1e-9


def test_a1_case_area(a1_case):
    # CC on a shelf under the rows, RW and RQ stacked beside them; the three in one stack took 7,017 um2
    macros = {item["name"]: item for item in a1_case["instances"] if item["role"] in ("cap", "resistor")}
    right = a1_case["slots"][1]
    assert macros["CC"]["at"][1] + macros["CC"]["box"][3] < min(row["y"] for row in a1_case["rows"])
    assert max(macros["CC"]["pins"].values()) <= right
    assert all(macros[name]["at"][0] + macros[name]["box"][0] > right for name in ("RW", "RQ"))
    assert floorplan.area(a1_case["outline"]) == pytest.approx(6263.5, abs=0.1)


def test_isolated_well(a1_case):
    wells = [item for item in a1_case["instances"] if item["role"] == "well"]
    assert [(well["pcell"], well["nets"]) for well in wells] == [("isolbox", {"tie": "VDD", "well": "y"})]
    well = wells[0]
    inner = activ(well)
    ring = outer(well)
    assert well["params"] == {"l": um(inner[2] - inner[0] + 2 * floorplan.RING),
                              "w": um(inner[3] - inner[1] + 2 * floorplan.RING), "cont_ring": "nil"}

    # MBN and a tie on y at each side inside, ISOLATION_MARGIN off the inner edge
    inside = sorted((item for item in a1_case["instances"] if item is not well and gap(activ(item), ring) == 0.0),
                    key=lambda item: item["at"][0])
    assert [item["name"] if item["role"] == "device" else item["role"] for item in inside] == ["tap", "MBN", "tap"]
    assert [inside[0]["nets"], inside[2]["nets"]] == [{"tie": "y"}] * 2
    margins = [min(box[0] for box in map(activ, inside)) - inner[0], min(box[1] for box in map(activ, inside)) - inner[1],
               inner[2] - max(box[2] for box in map(activ, inside)), inner[3] - max(box[3] for box in map(activ, inside))]
    assert margins == pytest.approx([floorplan.ISOLATION_MARGIN] * 4)

    # every other Activ at least ISOLATION_CLEAR off the ring, the VSS tie beside it at exactly that
    others = [item for item in a1_case["instances"] if item.get("row") is not None and item is not well
              and item not in inside]
    distances = [gap(activ(item), ring) for item in others]
    assert min(distances) == pytest.approx(floorplan.ISOLATION_CLEAR)
    row = a1_case["rows"][well["row"]]
    assert "VDD" in row["sd_tracks"] and row["ring"] == pytest.approx([ring[1] - row["y"], ring[3] - row["y"]])


def test_isolated_well_off_bulk():
    # MBN on the substrate instead draws no ring
    plan = floorplan.amplifier_plan(A1_CASE.replace("XMBN VDD a y y", "XMBN VDD a y VSS"), um, "capmult_a1")
    assert not [item for item in plan["instances"] if item["role"] == "well"]
    assert all("ring" not in row for row in plan["rows"])


@pytest.mark.parametrize("old, new, message", [
    ("XMBN VDD a y y", "XMBN VDD a y nw", "the bulk of MBN is nw, neither the substrate VSS nor its source y"),
    ("XMBN VDD a y y", "XMBN VDD a y VDD", "the bulk of MBN is VDD, neither"),
    ("XMQN2_3 vp vn rs VSS", "XMQN2_3 vp vn rs vn", "the bulk of MQN2_3 is vn, neither the substrate VSS nor its source rs"),
    (".subckt capmult_a1 inp inn g ibias VDD VSS", ".subckt capmult_a1 inp inn g ibias VSS",
     "the isolated p-well of y needs its ring on VDD, which is no port"),
])
def test_isolated_well_refused(old, new, message):
    assert old in A1_CASE
    with pytest.raises(ValueError, match=f"capmult_a1: {message}"):
        floorplan.amplifier_plan(A1_CASE.replace(old, new, 1), um, "capmult_a1")


@pytest.mark.parametrize("size, message", [
    ("w=0.15u l=1u ng=1", None),
    ("w=0.14u l=1u ng=1", "MB5: fingers of 0.14 um, under the kit's least width of 0.15 um"),
    ("w=0.32u l=1u ng=2", None),
    ("w=0.31u l=1u ng=2", "MB5: fingers of 0.155 um, under 0.3 um and off the 10 nm grid"),
])
def test_narrow_fingers(size, message):
    line = "XMB5 vcn vcn vs VSS sg13_lv_nmos w=0.15u l=1u ng=1"
    assert line in A1_CASE
    text = A1_CASE.replace(line, f"XMB5 vcn vcn vs VSS sg13_lv_nmos {size}")
    if message is None:
        floorplan.amplifier_plan(text, um, "capmult_a1")
    else:
        with pytest.raises(ValueError, match=message):
            floorplan.amplifier_plan(text, um, "capmult_a1")


def isolated_row(bulks):
    items = [{**device(f"M{number}", 1.18, bulk), "nets": {"b": bulk}} for number, bulk in enumerate(bulks)]
    placed, end = floorplan.place_row(items, "nmos", um)
    return placed, end


def test_ring_along_a_row():
    ring = floorplan.RING + floorplan.ISOLATION_MARGIN
    placed, end = isolated_row(["VSS", "y"])
    well = next(item for item in placed if item["role"] == "well")
    taps = [item for item in placed if item["role"] == "tap"]
    assert [tap["nets"]["tie"] for tap in taps] == ["VSS", "VSS", "y", "y"]
    assert taps[2]["at"][0] == pytest.approx(taps[1]["at"][0] + 1.0 + floorplan.ISOLATION_CLEAR + ring)
    assert end == pytest.approx(outer(well)[2])

    # the other order: the ring starts the row
    placed, end = isolated_row(["y", "VSS"])
    well = next(item for item in placed if item["role"] == "well")
    taps = [item for item in placed if item["role"] == "tap"]
    assert outer(well)[0] == pytest.approx(0.0) and taps[0]["at"][0] == pytest.approx(ring)
    assert taps[2]["at"][0] == pytest.approx(outer(well)[2] + floorplan.ISOLATION_CLEAR)
    assert end == pytest.approx(taps[-1]["at"][0] + 1.0)


def test_two_rings_apart():
    placed, _ = isolated_row(["y", "z"])
    rings = sorted((outer(item) for item in placed if item["role"] == "well"), key=lambda box: box[0])
    assert len(rings) == 2
    assert rings[1][0] - rings[0][2] == pytest.approx(floorplan.ISOLATION_CLEAR)


def pmos_row(wells, kind="pmos"):
    return {"kind": kind, "wells": wells}


@pytest.mark.parametrize("below, above, close, space", [
    ([("VDD", 0.0, 10.0)], [("VDD", 0.0, 30.0)], True, floorplan.SAME_WELL_SPACE),
    ([("VDD", 0.0, 10.0)], [("VDD", 0.0, 30.0)], False, floorplan.WELL_GAP),
    # another net's well within WELL_GAP across, then just past it
    ([("nw", 0.0, 10.0), ("VDD", 14.0, 30.0)], [("VDD", 13.99, 30.0)], True, floorplan.WELL_GAP),
    ([("nw", 0.0, 10.0), ("VDD", 14.0, 30.0)], [("VDD", 14.01, 30.0)], True, floorplan.SAME_WELL_SPACE),
])
def test_row_space(below, above, close, space):
    # the same both ways up
    assert floorplan.row_space(pmos_row(below), pmos_row(above), close) == space
    assert floorplan.row_space(pmos_row(above), pmos_row(below), close) == space


def test_row_space_nmos():
    row = pmos_row([("VSS", 0.0, 10.0)], "nmos")
    assert floorplan.row_space(row, row, True) == floorplan.ROW_SPACE["nmos", "nmos"]


def test_a1_case_pmos_rows(a1_case):
    rows = a1_case["rows"]
    gaps = [(upper["y"] - lower["y"] - lower["height"], floorplan.row_space(lower, upper, True))
            for lower, upper in zip(rows, rows[1:]) if lower["kind"] == upper["kind"] == "pmos"]
    assert all(found >= least - 1e-9 for found, least in gaps)
    assert any(least == floorplan.SAME_WELL_SPACE for _, least in gaps)
    assert any(least == floorplan.WELL_GAP for _, least in gaps)


def test_a2_keeps_its_well_gap(one_pair):
    assert floorplan.PLANS["capmult_a2"].keywords == {"cell": "capmult_a2"}
    rows = one_pair["rows"]
    for lower, upper in zip(rows, rows[1:]):
        if lower["kind"] == upper["kind"] == "pmos":
            assert upper["y"] - lower["y"] - lower["height"] >= floorplan.WELL_GAP - 1e-9


def band_rows(end=20.0):
    return [{"kind": "nmos", "end": end, "y": 0.0, "height": 1.0, "gate_tracks": {"a": -0.4},
             "sd_tracks": {"b": 0.4}}]


def test_shelf_limit():
    resistor = floorplan.resistor_item(schematic.device("XR1 a b VSS rppd w=0.5u l=10u b=1"), um)
    second = {**resistor, "name": "R2"}
    placed = floorplan.shelf([resistor, second], band_rows(), True, 20.0)
    pins = min(placed[1]["pins"].values())
    assert pins > placed[0]["at"][0] + resistor["box"][2]
    assert placed[0]["at"][1] + resistor["box"][3] == pytest.approx(
        floorplan.band_bottom(band_rows()) - floorplan.MACRO_GAP - floorplan.RESISTOR_CLEAR)
    limit = max(placed[1]["pins"].values())
    assert floorplan.shelf([resistor, second], band_rows(), True, limit) is not None
    assert floorplan.shelf([resistor, second], band_rows(), True, limit - 0.01) is None


@pytest.mark.parametrize("bends, top", [(2, True), (3, False)])
def test_pin_heights(bends, top):
    item = floorplan.resistor_item(schematic.device(f"XR1 a b VSS rppd w=0.5u l=10u b={bends}"), um)
    entry = {**item, "at": [0.0, 5.0]}
    heights = floorplan.pin_heights(entry)
    foot = 5.0 + item["box"][1]
    head = 5.0 + (item["box"][3] if top else item["box"][1])
    assert heights == {"a": pytest.approx((foot, foot)), "b": pytest.approx((head, head))}


# Ring ties, on the Activ that the kit's isolbox draws where the plan puts it

WELL = {"name": "WELL_0_1", "pcell": "isolbox", "role": "well", "nets": {"tie": "VDD", "well": "y"},
        "at": [10.0, -0.6], "size": [4.98, 2.34],
        "shapes": {"activ": [[9.19, -1.41, 15.79, 2.55]]}}
WELL_ROW = {"sd_tracks": {"y": 2.24, "VDD": 2.7}}


def test_ring_ties():
    cell = gdstk.Cell("capmult_a1")
    landings = defaultdict(list)
    route.wire_well(cell, WELL, WELL_ROW, landings, 0.24)
    sides = [(9.19, 9.76), (15.22, 15.79)]
    cuts = boxes(cell, 6)
    assert cuts
    for cut in cuts:
        assert any(left + 0.07 - 1e-6 <= cut[0] and cut[2] <= right - 0.07 + 1e-6 for left, right in sides)
        assert 0.0 <= cut[1] and cut[3] <= 1.14
    assert {round(x, 3) for x in landings[2.7, "VDD"]} == {9.475, 15.505}
    vias = boxes(cell, 19)
    assert sorted(round((via[0] + via[2]) / 2, 3) for via in vias) == [9.475, 15.505]
    assert all((via[1] + via[3]) / 2 == pytest.approx(2.7) for via in vias)


def test_ring_drawn_otherwise():
    well = {**WELL, "shapes": {"activ": [[9.19, -1.41, 15.79, 2.6]]}}
    with pytest.raises(RouteError, match="WELL_0_1: the kit drew the ring's Activ"):
        route.wire_well(gdstk.Cell("capmult_a1"), well, WELL_ROW, defaultdict(list), 0.24)


# RC branch

def rc_netlist(count=10, device="w=40u l=8u ng=4", resistor="XR s2 mid VSS rppd w=1u l=15.295u"):
    lines = [line for line in RC_NETLIST.splitlines() if not line.startswith(("XMC", "XR "))]
    body = [resistor] + [f"XMC{number} VDD mid VDD VDD sg13_lv_pmos {device}" for number in range(1, count + 1)]
    return "\n".join(lines[:2] + body + lines[2:]) + "\n"


@pytest.fixture(scope="module")
def rc_plan():
    return floorplan.rc_plan(RC_NETLIST, um)


RC_SHAPES = [
    (10, "w=40u l=8u ng=4"),
    (1, "w=40u l=8u ng=4"),
    (8, "w=40u l=8u ng=4"),
    (9, "w=40u l=8u ng=4"),
    (11, "w=40u l=8u ng=4"),
    (12, "w=40u l=8u ng=4"),
    (10, "w=20u l=8u ng=2"),
    (10, "w=40u l=4u ng=4"),
    (10, "w=30u l=6u ng=6"),
]


def test_rc_case_netlist():
    assert RC_NETLIST == rc_netlist()


@pytest.mark.parametrize("count, device", RC_SHAPES)
def test_rc_every_device_once(count, device):
    text = rc_netlist(count, device)
    _, devices = schematic.read(text, "capmult_rc")
    plan = floorplan.rc_plan(text, um)
    placed = [item for item in plan["instances"] if item["role"] in ("device", "resistor")]
    assert sorted(item["name"] for item in placed) == sorted(device.name for device in devices)
    by_name = {item["name"]: item for item in placed}
    for device in devices:
        assert by_name[device.name]["nets"] == device.nets
        assert by_name[device.name]["params"]["w"] == um(device.w)
        assert by_name[device.name]["params"]["l"] == um(device.l)
    assert [item["params"]["ng"] for item in placed if item["role"] == "device"] == [
        device.ng for device in devices if device.pcell == "pmos"]


@pytest.mark.parametrize("count, device", RC_SHAPES)
def test_rc_inside_outline(count, device):
    plan = floorplan.rc_plan(rc_netlist(count, device), um)
    left, bottom, right, top = plan["outline"]
    boxes = [outer(item) for item in plan["instances"]] + [plan["well"]] + [
        [plan["array"][0], low, plan["array"][1], high] for low, high in plan["gate_bars"]]
    for box in boxes:
        assert left - 1e-9 <= box[0] and box[2] <= right + 1e-9
        assert bottom - 1e-9 <= box[1] and box[3] <= top + 1e-9
    items = [item for item in plan["instances"]]
    for index, one in enumerate(items):
        for other in items[index + 1:]:
            a, b = outer(one), outer(other)
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (one["name"], other["name"])


def test_rc_area(rc_plan):
    # two columns of five rows, though five columns of two rows would be 1.4% smaller
    assert (rc_plan["columns"], rc_plan["rows"]) == (2, 5)
    assert floorplan.area(rc_plan["outline"]) == pytest.approx(4102.2, abs=0.1)
    assert floorplan.aspect(rc_plan["outline"]) <= floorplan.RC_ASPECT


def squat(width, height):
    return {"outline": [0.0, 0.0, width, height]}


def test_aspect_both_orders():
    assert floorplan.aspect([0.0, 0.0, 30.0, 10.0]) == floorplan.aspect([0.0, 0.0, 10.0, 30.0]) == 3.0


@pytest.mark.parametrize("thin, chosen", [(squat(30.0, 10.0), 0), (squat(30.03, 10.0), 1)])
def test_least_squat_limit(thin, chosen):
    # the thin plan is the smaller one, and is taken at an aspect of 3 but not past it
    plans = [thin, squat(20.0, 20.0)]
    assert floorplan.least_squat(plans) is plans[chosen]
    assert floorplan.least_squat(plans[::-1]) is plans[chosen]


def test_least_squat_all_thin():
    plans = [squat(40.0, 10.0), squat(50.0, 10.0)]
    assert floorplan.least_squat(plans) is plans[0]
    assert floorplan.least_squat(plans[::-1]) is plans[0]


@pytest.mark.parametrize("count, device", RC_SHAPES)
def test_rc_well_and_taps(count, device):
    plan = floorplan.rc_plan(rc_netlist(count, device), um)
    well = plan["well"]
    strips = [item for item in plan["instances"] if item["pcell"] == "ntap1"]
    ties = [item for item in plan["instances"] if item["pcell"] == "ptap1"]
    assert strips and all(strip["nets"] == {"tie": "VDD"} for strip in strips)
    assert [tie["nets"] for tie in ties] == [{"tie": "VSS"}]
    for strip in strips:
        box = outer(strip)
        assert well[0] <= box[0] - floorplan.RC_TAP_WELL + 1e-9 and box[2] + floorplan.RC_TAP_WELL <= well[2] + 1e-9
        assert well[1] <= box[1] - floorplan.RC_TAP_WELL + 1e-9 and box[3] + floorplan.RC_TAP_WELL <= well[3] + 1e-9
    for item in plan["instances"]:
        box = outer(item)
        if item["pcell"] == "pmos":
            assert well[0] <= box[0] - floorplan.RC_WELL + 1e-9 and box[2] + floorplan.RC_WELL <= well[2] + 1e-9
            assert well[1] <= box[1] - floorplan.RC_WELL + 1e-9 and box[3] + floorplan.RC_WELL <= well[3] + 1e-9

            # its own strip runs along it, and no point of it lies farther than the latch-up reach
            strip = outer(strips[item["tap"]])
            assert strip[0] <= box[0] + 1e-9 and box[2] <= strip[2] + 1e-9
            gap = strip[1] - box[3] if strip[1] > box[3] else box[1] - strip[3]
            assert gap == pytest.approx(floorplan.RC_TAP_CLEAR)
            assert max(abs(strip[1] - box[1]), abs(box[3] - strip[3])) <= floorplan.LATCH_UP_REACH
        elif item["pcell"] in ("rppd", "ptap1"):
            assert box[2] + floorplan.RC_CLEAR <= well[0] + 1e-9


def test_rc_gate_bars(rc_plan):
    bars = rc_plan["gate_bars"]
    assert len(bars) == 3
    for item in rc_plan["instances"]:
        if item["role"] != "device":
            continue
        low, high = bars[item["strap"]]
        if item["row"] % 2:
            assert low == pytest.approx(item["at"][1] + item["size"][1] + floorplan.RC_GATE_END)
        else:
            assert high == pytest.approx(item["at"][1] - floorplan.RC_GATE_END)
    assert rc_plan["spines"]["mid"][1] < rc_plan["spines"]["VDD"][0]


def test_rc_registered(tmp_path):
    netlist = tmp_path / "capmult_rc.spice"
    netlist.write_text(RC_NETLIST)
    plan = floorplan.PLANS["capmult_rc"](spec.load(DESIGN), um, netlist=netlist)
    assert plan["cell"] == "capmult_rc" and plan["ports"] == ["s2", "VDD", "VSS"]
    assert plan["nets"] == {"gate": "mid", "supply": "VDD"}
    assert route.ROUTERS["capmult_rc"] is route.route_rc


@pytest.mark.parametrize("old, new, message", [
    ("XR s2 mid VSS rppd w=1u l=15.295u", "XR s2 mid VSS rppd w=1u l=15.295u\nXR2 s2 mid VSS rppd w=1u l=15u",
     "10 PMOS and 2 resistors"),
    ("XMC3 VDD mid VDD VDD sg13_lv_pmos", "XMC3 VDD mid VDD VSS sg13_lv_nmos", "not MC3"),
    ("XMC2 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u", "XMC2 VDD mid VDD VDD sg13_lv_pmos w=40u l=4u", "differ in size"),
    ("XMC4 VDD mid VDD", "XMC4 s2 mid VDD", "MC4 must have its gate on mid"),
    ("XMC5 VDD mid VDD VDD", "XMC5 VDD s2 VDD VDD", "MC5 must have its gate on mid"),
    ("XR s2 mid VSS", "XR s2 VDD VSS", "R must join mid"),
    ("XR s2 mid VSS", "XR s2 mid VDD", "port VSS reaches no device"),
])
def test_rc_refused(old, new, message):
    assert old in RC_NETLIST
    with pytest.raises(ValueError, match=f"capmult_rc: .*{message}"):
        floorplan.rc_plan(RC_NETLIST.replace(old, new, 1), um)


def test_rc_well_not_a_port():
    text = rc_netlist(resistor="XR VDD mid VSS rppd w=1u l=15.295u").replace("XMC", "XMW").replace(" VDD mid VDD VDD ", " vw mid vw vw ")
    text = text.replace(".subckt capmult_rc s2 VDD VSS", ".subckt capmult_rc VDD VSS")
    with pytest.raises(ValueError, match="capmult_rc: the well net vw of the gate capacitors must be a port"):
        floorplan.rc_plan(text, um)


def test_rc_without_capacitor():
    text = "\n".join(line for line in RC_NETLIST.splitlines() if not line.startswith("XMC"))
    with pytest.raises(ValueError, match="capmult_rc: port VDD reaches no device"):
        floorplan.rc_plan(text, um)


@pytest.mark.parametrize("device, message", [
    ("w=1.2u l=8u ng=4", None),
    ("w=1.16u l=8u ng=4", "under the 0.3 um"),
    ("w=78.6u l=8u ng=4", None),
    ("w=78.64u l=8u ng=4", "more than 20.0 um from the ntap strip"),
    ("w=1u l=1.62u ng=1", None),
    ("w=1u l=1.61u ng=1", "too short for the two spines"),
])
def test_rc_device_limits(device, message):
    text = rc_netlist(4, device)
    if message is None:
        assert len([item for item in floorplan.rc_plan(text, um)["instances"] if item["role"] == "device"]) == 4
    else:
        with pytest.raises(ValueError, match=message):
            floorplan.rc_plan(text, um)


@pytest.mark.parametrize("old, new", [
    ("l=8u ng=4", "l=8q ng=4"),
    ("l=8u ng=4", "l=8u ng=0"),
    ("VDD sg13_lv_pmos w=40u", "VDD sg13_lv_pmoz w=40u"),
    ("XMC1 VDD mid VDD VDD", "XMC1 VDD mid VDD"),
    ("rppd w=1u l=15.295u", "rppd w=1u"),
    (".ends capmult_rc", ""),
])
def test_rc_garbled_line(old, new):
    assert old in RC_NETLIST
    with pytest.raises(schematic.SchematicError):
        floorplan.rc_plan(RC_NETLIST.replace(old, new, 1), um)


def test_rc_netlist_of_other_cell():
    with pytest.raises(schematic.SchematicError, match="no subcircuit capmult_rc"):
        floorplan.rc_plan(A2_NETLIST, um)


# RC wiring, on the shapes that the kit's PCells draw where the plan puts them

def drawn(plan):
    placed = json.loads(json.dumps(plan))
    for item in placed["instances"]:
        x, y = item["at"]
        if item["pcell"] == "pmos":
            length = float(item["params"]["l"].rstrip("u"))
            pitch = length + 0.38
            height = item["size"][1]
            fingers = item["params"]["ng"]
            item["shapes"] = {
                "activ": [[x, y, x + item["size"][0], y + height]],
                "gatpoly": [[x + 0.34 + k * pitch, y - 0.18, x + 0.34 + k * pitch + length, y + height + 0.18]
                            for k in range(fingers)],
                "metal1": [[x + 0.07 + k * pitch, y, x + 0.23 + k * pitch, y + height] for k in range(fingers + 1)]}
        elif item["pcell"] in ("ntap1", "ptap1"):
            # a long strip's Metal1 stops 0.23 um short of its ends
            width, height = item["size"]
            inset = 0.23 if width > 10.0 else 0.08
            item["shapes"] = {"metal1": [[x + inset, y + 0.03, x + width - inset, y + height - 0.03]]}
        else:
            box = item["box"]
            length = float(item["params"]["l"].rstrip("u"))
            item["bbox"] = [x + box[0], y + box[1], x + box[2], y + box[3]]
            item["shapes"] = {"metal1": [[x + 0.02, y - 0.43, x + 0.98, y - 0.13],
                                         [x + 0.02, y + length + 0.13, x + 0.98, y + length + 0.43]]}
    return placed


def labels(cell):
    return {label.text: (label.layer, *label.origin) for label in cell.labels}


def test_route_rc(rc_plan):
    placed = drawn(rc_plan)
    cell = gdstk.Cell("capmult_rc")
    route.route_rc(cell, placed)
    found = labels(cell)
    assert set(found) == {"s2", "VDD", "VSS"}
    assert found["s2"][0] == 10 and found["VDD"][0] == 10 and found["VSS"][0] == 8
    assert boxes(cell, 31) == [pytest.approx(rc_plan["well"])]

    # a via row under the gate spine on every gate bar, and the spine up to the resistor's gate end
    spine = rc_plan["spines"]["mid"]
    cuts = [cut for cut in boxes(cell, 19) if spine[0] <= cut[0] and cut[2] <= spine[1]]
    for low, high in rc_plan["gate_bars"]:
        assert any(cut[1] < (low + high) / 2 < cut[3] for cut in cuts)
    resistor = next(item for item in placed["instances"] if item["role"] == "resistor")
    head = resistor["shapes"]["metal1"][1]
    metal2 = boxes(cell, 10)
    assert any(box[0] <= head[0] and box[2] >= spine[1] and box[1] < head[1] < box[3] for box in metal2)
    assert any(box[0] == pytest.approx(spine[0]) and box[1] <= sum(rc_plan["gate_bars"][0]) / 2
               and box[3] >= (head[1] + head[3]) / 2 for box in metal2)
    assert not boxes(cell, 30)

    # every contact stripe joined to its ntap strip
    metal1 = boxes(cell, 8)
    strips = [item for item in placed["instances"] if item["pcell"] == "ntap1"]
    for item in placed["instances"]:
        if item["role"] == "device":
            tie = strips[item["tap"]]["shapes"]["metal1"][0]
            for stripe in item["shapes"]["metal1"]:
                assert any(box[0] <= stripe[0] + 1e-6 and stripe[2] <= box[2] + 1e-6
                           and box[1] <= min(stripe[1], tie[1]) + 1e-6 and box[3] >= max(stripe[3], tie[3]) - 1e-6
                           for box in metal1), (item["name"], stripe)


@pytest.mark.parametrize("count", [10, 13])
def test_route_rc_supply_cuts(count):
    # thirteen devices go in two columns, and the top strip serves one device, so no stripe reaches its right end
    placed = drawn(floorplan.rc_plan(rc_netlist(count), um))
    assert placed["columns"] == 2 and sum(item.get("row") == placed["rows"] - 1 for item in placed["instances"]) == 2 - count % 2
    cell = gdstk.Cell("capmult_rc")
    route.route_rc(cell, placed)
    spine = placed["spines"]["VDD"]
    ties = [item["shapes"]["metal1"][0] for item in placed["instances"] if item["pcell"] == "ntap1"]
    cuts = [cut for cut in boxes(cell, 19) if spine[0] <= cut[0] and cut[2] <= spine[1]]
    assert len(cuts) >= 2 * len(ties)
    for cut in cuts:
        assert any(tie[0] + 0.01 <= cut[0] + 1e-6 and cut[2] <= tie[2] - 0.01 + 1e-6
                   and tie[1] + 0.01 <= cut[1] + 1e-6 and cut[3] <= tie[3] - 0.01 + 1e-6 for tie in ties)
    assert labels(cell)["VDD"][1] == pytest.approx(sum(spine) / 2)


def test_route_rc_ends_at_foot(rc_plan):
    # an odd number of bends: both ends at the foot, the gate end first, so its arm runs on Metal3
    placed = drawn(rc_plan)
    resistor = next(item for item in placed["instances"] if item["role"] == "resistor")
    first, second = resistor["shapes"]["metal1"]
    resistor["shapes"]["metal1"] = [first, [first[0] + 1.18, first[1], first[2] + 1.18, first[3]]]
    for nets, arms in (({"plus": "mid", "minus": "s2", "b": "VSS"}, 1), ({"plus": "s2", "minus": "mid", "b": "VSS"}, 0)):
        resistor["nets"] = nets
        cell = gdstk.Cell("capmult_rc")
        route.route_rc(cell, placed)
        assert len(boxes(cell, 30)) == arms
        assert labels(cell)["s2"][1] == pytest.approx(first[0] + 0.48 + (1.18 if arms else 0.0))


@pytest.mark.parametrize("change, message", [
    (lambda plan: plan["ports"].append("x"), "port x reaches no pad"),
    (lambda plan: plan["instances"][2]["shapes"]["metal1"].pop(), "MC3: 4 contact stripes for 4 fingers"),
    (lambda plan: [gate.__setitem__(1, gate[1] + 0.1) for gate in plan["instances"][0]["shapes"]["gatpoly"]],
     "MC1: its fingers end"),
    (lambda plan: next(item for item in plan["instances"] if item["role"] == "resistor")["bbox"].__setitem__(3, 0.0),
     "R: the kit drew"),
    (lambda plan: plan.__setitem__("instances", [item for item in plan["instances"] if item["pcell"] != "ptap1"]),
     "one substrate tie"),
    (lambda plan: next(item for item in plan["instances"] if item["role"] == "resistor")["nets"].__setitem__("minus", "x"),
     "R: neither end is on mid"),
])
def test_route_rc_refused(rc_plan, change, message):
    placed = drawn(rc_plan)
    change(placed)
    with pytest.raises(RouteError, match=message):
        route.route_rc(gdstk.Cell("capmult_rc"), placed)


# Regulated sinks: the bottom device and cascode with their booster, placed by the amplifier plan

SINKS = {cell: CASES / f"{cell}.spice" for cell in ("capmult_sink", "capmult_ip_sink")}


@pytest.fixture(scope="module")
def sinks():
    design = spec.load(DESIGN)
    return {cell: floorplan.PLANS[cell](design, um, netlist=path) for cell, path in SINKS.items()}


@pytest.mark.parametrize("cell", SINKS)
def test_sink_every_device_once(sinks, cell):
    ports, devices = schematic.read(SINKS[cell].read_text(), cell)
    plan = sinks[cell]
    assert plan["cell"] == cell and plan["ports"] == ports == ["d", "vb", "vref", "ibst", "VDD", "VSS"]
    assert len(devices) == 23
    floorplan.check_once(cell, devices, plan["instances"])
    placed = defaultdict(list)
    for item in plan["instances"]:
        if item["role"] in ("device", "cap"):
            placed[item.get("device", item["name"])].append(item)
    for device in devices:
        assert all(item["nets"] == device.nets for item in placed[device.name])
        assert all(item["params"]["l"] == um(device.l) for item in placed[device.name])
    assert [item["pcell"] for item in placed["CC"]] == ["cmim"]


def test_sink_cascode_in_parts(sinks):
    # 11 fingers of l = 4 um would reach 24 um from a tap, so the IP sink's cascode goes in two parts
    parts = sorted((item for item in sinks["capmult_ip_sink"]["instances"] if item.get("device") == "MCAS"),
                   key=lambda item: item["name"])
    assert [(item["name"], item["params"]["ng"]) for item in parts] == [("MCAS.1", 6), ("MCAS.2", 5)]
    assert all(item["size"][0] / 2 + floorplan.ROW_GAP <= floorplan.LATCH_UP_REACH for item in parts)
    whole = next(item for item in sinks["capmult_sink"]["instances"] if item["name"] == "MCAS")
    assert whole["params"]["ng"] == 1 and "device" not in whole


@pytest.mark.parametrize("fingers, parts", [(8, [8]), (9, [5, 4])])
def test_sink_cascode_reach(fingers, parts):
    text = SINKS["capmult_ip_sink"].read_text().replace("w=22u l=4u ng=11", f"w={2 * fingers}u l=4u ng={fingers}")
    plan = floorplan.amplifier_plan(text, um, "capmult_ip_sink", close_wells=True)
    cascode = sorted((item for item in plan["instances"] if item.get("device", item["name"]) == "MCAS"),
                     key=lambda item: item["name"])
    assert [item["params"]["ng"] for item in cascode] == parts


@pytest.mark.parametrize("cell", SINKS)
def test_sink_inside_outline(sinks, cell):
    plan = sinks[cell]
    left, bottom, right, top = plan["outline"]
    for item in plan["instances"]:
        box = outer(item)
        assert left - 1e-9 <= box[0] and box[2] <= right + 1e-9, item["name"]
        assert bottom - 1e-9 <= box[1] and box[3] <= top + 1e-9, item["name"]
    items = [item for item in plan["instances"] if item["role"] not in ("tap", "well")]
    for index, one in enumerate(items):
        for other in items[index + 1:]:
            a, b = outer(one), outer(other)
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (one["name"], other["name"])


@pytest.mark.parametrize("cell", SINKS)
def test_sink_taps(sinks, cell):
    plan = sinks[cell]
    check_taps(plan)

    # every well along a row opens and closes with a tap on its own net
    for index, row in enumerate(plan["rows"]):
        items = sorted((item for item in plan["instances"] if item.get("row") == index),
                       key=lambda item: item["at"][0])
        if row["kind"] == "nmos":
            assert {items[0]["pcell"], items[-1]["pcell"]} == {"ptap1"}
            assert items[0]["nets"] == items[-1]["nets"] == {"tie": "VSS"}
        for net, left, right in row["wells"]:
            inside = [item for item in items if left - 1e-9 <= item["at"][0] <= right + 1e-9]
            assert inside[0]["role"] == inside[-1]["role"] == "tap"
            assert inside[0]["nets"] == inside[-1]["nets"] == {"tie": net}


@pytest.mark.parametrize("cell", SINKS)
def test_sink_own_well(sinks, cell):
    # MNBD sits in an n-well of its own on nbc, WELL_GAP from the VDD wells along its row
    plan = sinks[cell]
    row = plan["rows"][next(item["row"] for item in plan["instances"] if item["name"] == "MNBD")]
    spans = {net: (left, right) for net, left, right in row["wells"]}
    assert set(spans) == {"nbc", "VDD"}
    assert spans["VDD"][0] - spans["nbc"][1] == pytest.approx(floorplan.WELL_GAP)
    assert sum(net == "nbc" for other in plan["rows"] for net, _, _ in other["wells"]) == 1


@pytest.mark.parametrize("cell, size", [("capmult_sink", 1905.3), ("capmult_ip_sink", 2242.9)])
def test_sink_area(sinks, cell, size):
    plan = sinks[cell]
    assert floorplan.area(plan["outline"]) == pytest.approx(size, abs=0.1)
    assert plan["outline"] == floorplan.amplifier_plan(SINKS[cell].read_text(), um, cell, close_wells=True)["outline"]
    cap = next(item for item in plan["instances"] if item["role"] == "cap")
    assert cap["at"][0] > max(row["end"] for row in plan["rows"])


def test_sinks_registered():
    assert route.ROUTERS["capmult_sink"] is route.ROUTERS["capmult_ip_sink"] is route.route_amplifier


@pytest.mark.parametrize("old, new, message", [
    ("XMBOT a vb VSS VSS", "XMBOT a vb VSS vb", "{cell}: the bulk of MBOT is vb"),
    ("XMNB1 nby nb VSS VSS sg13_lv_nmos w=1u l=16u ng=1\n", "", "{cell}: net nby reaches one terminal only"),
    ("XCC g f2 cap_cmim w=12u l=12u\n", "", "{cell}: 0 capacitors"),
    ("XMP5 s5 m1 VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1", "XMP5 s5 m1 VDD VDD sg13_lv_pmos w=0.29u l=12u ng=2",
     "MP5: fingers of 0.145 um"),
])
@pytest.mark.parametrize("cell", SINKS)
def test_sink_refused(cell, old, new, message):
    text = SINKS[cell].read_text()
    assert old in text
    with pytest.raises(ValueError, match=message.format(cell=cell)):
        floorplan.amplifier_plan(text.replace(old, new), um, cell, close_wells=True)


@pytest.mark.parametrize("cell", SINKS)
def test_sink_least_finger(cell):
    text = SINKS[cell].read_text().replace("VDD sg13_lv_pmos w=0.3u l=12u ng=1", "VDD sg13_lv_pmos w=0.3u l=12u ng=2")
    plan = floorplan.amplifier_plan(text, um, cell, close_wells=True)
    narrow = [item for item in plan["instances"] if item["name"] in ("MP5", "MP6", "MP9")]
    assert [item["size"][1] for item in narrow] == [floorplan.FINGER_CONTACT] * 3


@pytest.mark.parametrize("cell", SINKS)
def test_sink_netlist_of_other_cell(cell):
    other = "capmult_ip_sink" if cell == "capmult_sink" else "capmult_sink"
    with pytest.raises(schematic.SchematicError, match=cell):
        floorplan.amplifier_plan(SINKS[other].read_text(), um, cell)
