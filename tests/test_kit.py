import re
import tomllib
from pathlib import Path

import pytest

from dowse import kit
from dowse.kit import CORNERS, Corner, KitError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "capmult.limits.toml"


def test_other_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.spiceinit("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.klayout_path("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        kit.kit_root()


def test_kit_paths():
    assert kit.kit_root().name == "ihp-sg13g2"
    assert kit.spiceinit().name == ".spiceinit"
    assert kit.spiceinit().is_file()
    assert kit.klayout_path().is_dir()
    assert kit.PCELL_LIBRARY == "SG13_dev"
    assert kit.TECHNOLOGY == "sg13g2"


def test_corners():
    assert CORNERS["tt"] == Corner("tt", "tt", 1.20, 27, "typ", "typ")
    assert CORNERS["slow_cold"] == Corner("slow_cold", "ss", 1.08, -40, "wcs", "wcs")
    assert CORNERS["fast_hot"] == Corner("fast_hot", "ff", 1.32, 125, "bcs", "bcs")
    assert CORNERS["slow_hot"] == Corner("slow_hot", "ss", 1.08, 125, "wcs", "wcs")
    assert CORNERS["fast_hot_low"] == Corner("fast_hot_low", "ff", 1.08, 125, "bcs", "bcs")


def test_corners_match_the_limits():
    limits = tomllib.loads(LIMITS.read_text())
    locked = {
        row["name"]: Corner(row["name"], row["process"], row["vdd"], row["temp"],
                            row.get("cap", "typ"), row.get("res", "typ"))
        for row in limits["corner"]
    }
    assert locked == CORNERS


def test_corner_frozen():
    with pytest.raises(AttributeError):
        CORNERS["tt"].vdd = 1.0


def test_model_lines_tt():
    assert kit.model_lines(CORNERS["tt"]) == [
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerRES.lib res_typ",
    ]
    assert kit.model_lines(CORNERS["tt"], mismatch=True)[0] == (
        ".lib cornerMOSlv.lib mos_tt_mismatch"
    )


def test_model_lines_slow_cold():
    lines = kit.model_lines(CORNERS["slow_cold"])
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerCAP.lib cap_wcs" in lines
    assert ".lib cornerRES.lib res_wcs" in lines


def test_model_lines_fast_hot():
    lines = kit.model_lines(CORNERS["fast_hot"])
    assert lines == [
        ".lib cornerMOSlv.lib mos_ff",
        ".lib cornerCAP.lib cap_bcs",
        ".lib cornerRES.lib res_bcs",
    ]


@pytest.mark.parametrize(
    "corner",
    [
        Corner("odd", "xx", 1.2, 27),
        Corner("odd", "tt", 1.2, 27, cap="max"),
        Corner("odd", "tt", 1.2, 27, res="max"),
    ],
)
def test_model_lines_unknown_names(corner):
    with pytest.raises(KitError):
        kit.model_lines(corner)


@pytest.mark.parametrize("mismatch", [False, True])
@pytest.mark.parametrize("name", sorted(CORNERS))
def test_model_sections_exist(name, mismatch):
    models = kit.spiceinit().parent / "models"
    for line in kit.model_lines(CORNERS[name], mismatch):
        _, file_name, section = line.split()
        text = (models / file_name).read_text()
        assert re.search(rf"^\.lib\s+{section}\s*$", text, re.IGNORECASE | re.MULTILINE)


def test_crossings_are_swept_and_apart_from_the_corners():
    from dowse.devices import tables

    swept = set(tables.SWEEPS)
    assert not set(kit.CROSSINGS) & set(CORNERS)
    for corner in kit.CROSSINGS.values():
        assert (corner.process, corner.temp) in swept
        assert 1.08 <= corner.vdd <= 1.32
        assert corner.cap in kit.CAP_FACTOR
    assert kit.CAP_FACTOR == {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
