from pathlib import Path

import pytest

from dowse.cells import a2cases
from dowse.cells.a2cases import Case, CaseError

CASES = Path(__file__).parent / "cases" / "a2"
NETLISTS = Path("build/netlist")


# Case files

def test_fixed_cases_load():
    cases = {case.name: case for case in a2cases.load_cases(CASES)}
    assert cases == {"pair_2mv": Case("pair_2mv", "MPB_1", 2.0), "sink_2mv": Case("sink_2mv", "MN4", 2.0)}


@pytest.mark.parametrize("text, message", [
    ('device = "MN4"\n', "keys"), ('device = "MN4"\noffset_mv = 2.0\nextra = 1\n', "keys"),
    ('device = "mn4 x"\noffset_mv = 2.0\n', "device name"), ('device = "MN4"\noffset_mv = 0.0\n', "offset_mv"),
    ('device = "MN4"\noffset_mv = 50.1\n', "offset_mv"), ('device = "MN4"\noffset_mv = true\n', "offset_mv"),
    ('device = "MN4"\noffset_mv = "2"\n', "offset_mv"), ("device = \n", "Invalid"),
])
def test_bad_case_files_fail(tmp_path, text, message):
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=message):
        a2cases.load_case(path)


def test_case_at_the_offset_limit(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('device = "MN4"\noffset_mv = -50.0\n')
    assert a2cases.load_case(path).offset_mv == -50.0


def test_missing_case_folder_fails(tmp_path):
    with pytest.raises(CaseError, match="no cases"):
        a2cases.load_cases(tmp_path)
    with pytest.raises(CaseError):
        a2cases.load_case(tmp_path / "none.toml")


# Netlist copies

CELL = """.subckt capmult_a2 inp inn out ibias VDD VSS
XMN4 fb ibias VSS VSS sg13_lv_nmos w=1u l=16u ng=1
XMPB_1 fb inp tp nw sg13_lv_pmos w=3u l=2u ng=1
XMPR VSS inn tr nw sg13_lv_pmos w=1u l=2u ng=1
XMPT tp vbp VDD VDD sg13_lv_pmos w=9u l=8u ng=3
.ends capmult_a2
"""


def test_offset_goes_in_series_with_the_gate():
    lines = a2cases.with_offset(CELL, "MN4", 2e-3).splitlines()
    assert lines[1] == "Voffset_mn4 offset_mn4 ibias 0.002"
    assert lines[2].startswith("XMN4 fb offset_mn4 VSS VSS")
    assert lines[3:] == CELL.splitlines()[2:]


@pytest.mark.parametrize("device", ["MN9", "MN"])
def test_offset_on_a_missing_device_fails(device):
    with pytest.raises(CaseError, match="0 lines"):
        a2cases.with_offset(CELL, device, 2e-3)


def test_offset_on_a_doubled_device_fails():
    with pytest.raises(CaseError, match="2 lines"):
        a2cases.with_offset(CELL + CELL, "MN4", 2e-3)


def test_well_meter_takes_every_bulk_on_nw():
    lines = a2cases.with_well_meter(CELL).splitlines()
    assert "XMPB_1 fb inp tp nw_meter sg13_lv_pmos w=3u l=2u ng=1" in lines
    assert "XMPR VSS inn tr nw_meter sg13_lv_pmos w=1u l=2u ng=1" in lines
    assert lines[-2:] == ["Vwell nw nw_meter 0", ".ends capmult_a2"]
    with pytest.raises(CaseError, match="nw"):
        a2cases.with_well_meter(CELL.replace(" nw ", " VDD "))


FOLLOWERS = """.subckt capmult_followers g x xr vc s2 vr bw VDD VSS
XM2_1 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM1 x g vc bw sg13_lv_nmos w=2u l=2u ng=1
XMR xr g vr bw sg13_lv_nmos w=2u l=2u ng=1
.ends capmult_followers
"""


def test_split_followers_puts_the_m2_row_on_x2():
    lines = a2cases.split_followers(FOLLOWERS).splitlines()
    assert lines[0] == ".subckt capmult_followers_split g x x2 xr vc s2 vr bw VDD VSS"
    assert lines[1].startswith("XM2_1 x2 g s2") and lines[2].startswith("XM1 x g vc")
    assert lines[-1] == ".ends capmult_followers_split"


@pytest.mark.parametrize("text", [FOLLOWERS.replace("capmult_followers g x", "capmult_followers g y"),
                                  FOLLOWERS.replace("XM2_1 x g", "XM2_1 y g"),
                                  FOLLOWERS.replace("XM2_1", "XM3_1")])
def test_split_followers_refuses_other_rows(text):
    with pytest.raises(CaseError):
        a2cases.split_followers(text)


@pytest.mark.parametrize("term_ns, holds", [(1.0, True), (-1.0, True), (1.001, False), (-1.001, False)])
def test_term_share_limit(term_ns, holds):
    assert a2cases.term_holds(term_ns) is holds


@pytest.mark.parametrize("thd_db, holds", [(-40.0, True), (-39.99, False), (-60.0, True)])
def test_thd_limit(thd_db, holds):
    assert a2cases.thd_holds(thd_db) is holds


# The fixed cases, run on the built netlists

MISSES = {
    ("pair_2mv", "slow_cold"): "listed miss dowse:sizing:a2_offset_cases: 2 mV on one pair device gives 2.3 nS at "
                               "slow_cold, past the 1 nS share",
    ("sink_2mv", "tt"): "listed miss dowse:sizing:a2_offset_cases: 2 mV on one fold sink gives 1.04 nS at tt",
    ("sink_2mv", "slow_cold"): "listed miss dowse:sizing:a2_offset_cases: 2 mV on one fold sink gives 4.2 nS at "
                               "slow_cold",
}


def case_params():
    for case in a2cases.load_cases(CASES):
        for corner in a2cases.TERM_CORNERS:
            reason = MISSES.get((case.name, corner))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(case, corner, marks=marks, id=f"{case.name}-{corner}")


@pytest.mark.parametrize("case, corner", list(case_params()))
def test_case_term_within_its_share(tmp_path, case, corner):
    found = a2cases.term(case, corner, tmp_path, NETLISTS)
    assert a2cases.term_holds(found["a2_term_ns"])


@pytest.mark.parametrize("case", a2cases.load_cases(CASES), ids=lambda case: case.name)
def test_case_thd_of_the_m2_current(tmp_path, case):
    assert a2cases.thd_holds(a2cases.thd(case, a2cases.THD_CORNER, tmp_path, NETLISTS))


def test_term_moves_with_the_offset(tmp_path):
    # one sink offset in either direction moves the term by about the same amount each way
    plus = a2cases.term(Case("plus", "MN4", 2.0), "tt", tmp_path / "plus", NETLISTS)["a2_term_ns"]
    minus = a2cases.term(Case("minus", "MN4", -2.0), "tt", tmp_path / "minus", NETLISTS)["a2_term_ns"]
    none = a2cases.term(None, "tt", tmp_path / "none", NETLISTS)["a2_term_ns"]
    assert plus - none == pytest.approx(none - minus, rel=0.2)
    assert abs(plus - none) > 0.1


def test_well_current_flows_out_of_the_well_when_hot(tmp_path):
    hot = a2cases.well("slow_hot", tmp_path / "hot", NETLISTS)
    cold = a2cases.well("slow_cold", tmp_path / "cold", NETLISTS)
    assert hot["well_na_2"] > 1 > abs(cold["well_na_2"])
    assert 200 < hot["bias_mv_2"] < 350


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CaseError):
        a2cases.term(None, "tt", tmp_path / "run", tmp_path)
