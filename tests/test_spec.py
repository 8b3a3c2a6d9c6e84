from pathlib import Path

import pytest

from dowse import spec
from dowse.spec import SpecError

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "capmult_m9.toml"
CASES = Path(__file__).parent / "cases" / "designs"


def variant(tmp_path, old, new):
    """The real design file with one whole line changed."""
    lines = DESIGN.read_text().splitlines()
    lines[lines.index(old)] = new
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# Real design

def test_real_design():
    design = spec.load(DESIGN)
    assert design.name == "capmult"
    assert design.m == 9
    assert design.ceq_pf == pytest.approx(100.0)
    assert design.unit_pf == pytest.approx(5.0)
    assert design.band_hz == (100.0, 100e3)
    assert design.hand.follower_well == "isolated"


def test_cmim_side_on_grid():
    side = spec.load(DESIGN).cmim_side_um
    assert side == pytest.approx(57.735, abs=1e-9)
    assert side / spec.GRID_UM == pytest.approx(round(side / spec.GRID_UM), abs=1e-6)


# Limits, each with a case just past it

@pytest.mark.parametrize("old, new", [
    ("m = 9", "m = 1"),
    ("follower_l_um = 2.0", "follower_l_um = 0.13"),
    ("follower_well = \"isolated\"", "follower_well = \"substrate\""),
])
def test_limit_accepted(tmp_path, old, new):
    spec.load(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("m = 9", "m = 0"),
    ("base_pf = 10.0", "base_pf = 0.0"),
    ("band_hz = [100.0, 100e3]", "band_hz = [100e3, 100.0]"),
    ("band_hz = [100.0, 100e3]", "band_hz = [100.0, 1e3, 100e3]"),
    ("follower_l_um = 2.0", "follower_l_um = 0.129"),
    ("follower_well = \"isolated\"", "follower_well = \"deep\""),
    ("capacitor_units = 2", "capacitor_units = 1"),
    ("capacitor_units = 2", "capacitor_units = 3"),
])
def test_limit_refused(tmp_path, old, new):
    with pytest.raises(SpecError):
        spec.load(variant(tmp_path, old, new))


# Keys and types

def test_unknown_key(tmp_path):
    with pytest.raises(SpecError, match="follower_width"):
        spec.load(variant(tmp_path, "follower_w_um = 2.0", "follower_width = 10.0"))


def test_missing_key(tmp_path):
    with pytest.raises(SpecError, match="ibias_ua"):
        spec.load(variant(tmp_path, "ibias_ua = 0.5", ""))


def test_missing_table():
    with pytest.raises(SpecError, match=r"\[hand\]"):
        spec.load(CASES / "missing_hand.toml")


@pytest.mark.parametrize("new", ["m = \"9\"", "m = true", "m = 9.0"])
def test_wrong_type(tmp_path, new):
    with pytest.raises(SpecError, match="'m'"):
        spec.load(variant(tmp_path, "m = 9", new))


def test_bool_in_band(tmp_path):
    with pytest.raises(SpecError):
        spec.load(variant(tmp_path, "band_hz = [100.0, 100e3]", "band_hz = [true, 100e3]"))


@pytest.mark.parametrize("old, new", [
    ("base_pf = 10.0", "base_pf = nan"),
    ("base_pf = 10.0", "base_pf = inf"),
    ("follower_w_um = 2.0", "follower_w_um = nan"),
    ("follower_l_um = 2.0", "follower_l_um = nan"),
    ("band_hz = [100.0, 100e3]", "band_hz = [100.0, inf]"),
])
def test_not_finite_refused(tmp_path, old, new):
    with pytest.raises(SpecError):
        spec.load(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("vdd = 1.2", "vdd = -1.2"),
    ("ibias_ua = 0.5", "ibias_ua = 0.0"),
    ('name = "capmult"', 'name = ""'),
])
def test_block_values_refused(tmp_path, old, new):
    with pytest.raises(SpecError):
        spec.load(variant(tmp_path, old, new))


def test_top_level_key(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("m = 12\n" + DESIGN.read_text())
    with pytest.raises(SpecError):
        spec.load(path)


# Files

def test_garbled_file():
    with pytest.raises(SpecError, match="garbled.toml"):
        spec.load(CASES / "garbled.toml")


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="absent.toml"):
        spec.load(tmp_path / "absent.toml")
