import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from dowse import kit
from dowse.simulation import spice
from dowse.study import windowsim
from dowse.study.windowsim import Edges, WindowError

# Agreement of the simulated window with the prediction, fixed before the first comparison
TOP_TOLERANCE = 0.025
SHARE_TOLERANCE = 0.025
FLAT_TOLERANCE = 0.025

VDD = 1.08
GRID = windowsim.SWEEP_LOW + windowsim.SWEEP_STEP * np.arange(windowsim.sweep_points(VDD))
SHARE = 1e-9
FLAT_CURRENT = 3.77e-9
SWING = 0.4


@pytest.fixture(scope="module")
def sizes():
    return windowsim.design_sizes()


@dataclass
class Comparison:
    name: str
    predicted: Edges
    simulated: Edges
    edge: float
    folder: Path


@pytest.fixture(scope="module")
def comparison(request, tmp_path_factory, sizes):
    corner = kit.CORNERS[request.param]
    folder = tmp_path_factory.mktemp(request.param)
    sweep = windowsim.run_sweep(corner, folder, sizes)
    return Comparison(request.param, windowsim.predict(corner, sizes),
                      windowsim.measure_sweep(sweep, sizes), windowsim.table_edge(sizes), folder)


# Kit slice against the prediction

@pytest.mark.parametrize("comparison", windowsim.CORNER_NAMES, indirect=True)
def test_top(comparison):
    predicted, simulated = comparison.predicted, comparison.simulated
    assert abs(simulated.top - predicted.top) <= TOP_TOLERANCE, (predicted, simulated)


@pytest.mark.parametrize("comparison", windowsim.CORNER_NAMES, indirect=True)
def test_share_floor(comparison):
    predicted, simulated = comparison.predicted, comparison.simulated
    assert abs(simulated.share - predicted.share) <= SHARE_TOLERANCE, (predicted, simulated)


@pytest.mark.parametrize("comparison", windowsim.CORNER_NAMES, indirect=True)
def test_flat_floor(comparison):
    predicted, simulated = comparison.predicted, comparison.simulated

    # A predicted floor on the table's edge is only an upper bound.
    if math.isclose(predicted.flat, comparison.edge, abs_tol=1e-9):
        assert simulated.flat <= comparison.edge + FLAT_TOLERANCE, (predicted, simulated)
    else:
        assert abs(simulated.flat - predicted.flat) <= FLAT_TOLERANCE, (predicted, simulated)


# Sweep output

def raw_bytes(vectors, points=None):
    names = ["v(v-sweep)", *vectors]
    rows = np.column_stack([vectors["v(ip)"], *vectors.values()])
    header = [
        "Title: * slice", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes()


def good_vectors():
    return {
        "v(ip)": GRID.copy(),
        "v(x)": np.full_like(GRID, 0.75),
        "v(vc)": GRID.copy(),
        "i(vsense)": np.full_like(GRID, 4e-6),
        "@n.xm1.nsg13_lv_nmos[vdss]": np.full_like(GRID, 0.14),
        "@n.xm3.nsg13_lv_pmos[vdss]": np.full_like(GRID, 0.15),
    }


def test_synthetic_sweep_reads(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_bytes(good_vectors()))
    sweep = windowsim.read_sweep(path, VDD)
    assert sweep.margins()["m1_vds"][0] == pytest.approx(0.75 - 0.05 - 0.14)


@pytest.mark.parametrize("comparison", ["slow_hot"], indirect=True)
def test_truncated_sweep(comparison, tmp_path):
    data = (comparison.folder / windowsim.RAW_NAME).read_bytes()
    path = tmp_path / "sweep.raw"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(WindowError, match="cut short"):
        windowsim.read_sweep(path, VDD)


def test_no_sweep_written(tmp_path, monkeypatch, sizes):
    monkeypatch.setattr(spice, "run", lambda deck, folder, figures: {})
    with pytest.raises(WindowError, match="No such file"):
        windowsim.run_sweep(kit.CORNERS["slow_hot"], tmp_path, sizes)


def test_missing_vector(tmp_path):
    vectors = good_vectors()
    del vectors["@n.xm3.nsg13_lv_pmos[vdss]"]
    (tmp_path / "sweep.raw").write_bytes(raw_bytes(vectors))
    with pytest.raises(WindowError, match=r"no vector .*xm3"):
        windowsim.read_sweep(tmp_path / "sweep.raw", VDD)


def test_garbled_value(tmp_path):
    vectors = good_vectors()
    vectors["i(vsense)"][500] = np.nan
    (tmp_path / "sweep.raw").write_bytes(raw_bytes(vectors))
    with pytest.raises(WindowError, match=r"i\(vsense\).*not finite"):
        windowsim.read_sweep(tmp_path / "sweep.raw", VDD)


def test_sweep_stopped_early(tmp_path):
    vectors = {name: values[:700] for name, values in good_vectors().items()}
    (tmp_path / "sweep.raw").write_bytes(raw_bytes(vectors))
    with pytest.raises(WindowError, match="700 points, expected 1031"):
        windowsim.read_sweep(tmp_path / "sweep.raw", VDD)


def test_sweep_off_grid(tmp_path):
    vectors = good_vectors()
    vectors["v(ip)"] = vectors["v(ip)"] + 0.002
    (tmp_path / "sweep.raw").write_bytes(raw_bytes(vectors))
    with pytest.raises(WindowError, match="grid"):
        windowsim.read_sweep(tmp_path / "sweep.raw", VDD)


# Floors on synthetic currents

def current_from(conductance_of):
    """Sink current whose slope between neighbouring grid points is conductance_of(middle)."""
    middle = (GRID[1:] + GRID[:-1]) / 2
    steps = conductance_of(middle) * np.diff(GRID)
    return 4e-6 + np.concatenate(([0.0], np.cumsum(steps)))


def floors(current):
    return windowsim.floors_from_current(GRID, current, SHARE, FLAT_CURRENT, SWING)


@pytest.mark.parametrize("low, floor", [(0.99e-9, GRID[0]), (1.1e-9, 0.300)])
def test_share_floor_limit(low, floor):
    current = current_from(lambda v: np.where(v < 0.3, low, 0.5e-9))
    assert floors(current).share == pytest.approx(floor, abs=1e-9)


@pytest.mark.parametrize("factor, floor", [(0.99, GRID[0]), (1.01, 0.201)])
def test_flat_current_limit(factor, floor):
    background = 0.5e-9
    jump = factor * FLAT_CURRENT - background * SWING
    current = current_from(lambda v: np.full_like(v, background))
    current[GRID > 0.2005] += jump
    assert floors(current).flat == pytest.approx(floor, abs=1e-9)


@pytest.mark.parametrize("band, floor", [(0.99e-9, GRID[0]), (1.1e-9, 0.250)])
def test_flat_middle_conductance_limit(band, floor):
    current = current_from(lambda v: np.where((v > 0.4) & (v < 0.45), band, 0.5e-9))
    assert floors(current).flat == pytest.approx(floor, abs=1e-9)


def test_curve_shorter_than_the_swing():
    v = GRID[:300]
    floor = windowsim.floors_from_current(v, np.full_like(v, 4e-6), SHARE, FLAT_CURRENT)
    assert (floor.flat, floor.share) == (math.inf, math.inf)


def test_uneven_curve_refused():
    v = np.array([0.1, 0.2, 0.25, 0.3])
    with pytest.raises(WindowError, match="even steps"):
        windowsim.floors_from_current(v, np.full_like(v, 4e-6), SHARE, FLAT_CURRENT)


# Top on synthetic margins

@pytest.mark.parametrize("first, second", [("m1_vds", "m3_vsd"), ("m3_vsd", "m1_vds")])
def test_top_takes_the_first_device_out(first, second):
    margins = {first: 0.5985 - GRID, second: 0.6100 - GRID}
    top = windowsim.top_from_margins(GRID, margins)
    assert (top.level, top.limit) == (pytest.approx(0.5985, abs=1e-9), first)

    top = windowsim.top_from_margins(GRID, dict(reversed(margins.items())))
    assert (top.level, top.limit) == (pytest.approx(0.5985, abs=1e-9), first)


def test_top_out_from_the_start():
    top = windowsim.top_from_margins(GRID, {"m1_vds": 0.6 - GRID, "m3_vsd": 0.01 - GRID})
    assert (top.level, top.limit) == (GRID[0], "m3_vsd")


def test_top_never_reached():
    top = windowsim.top_from_margins(GRID, {"m1_vds": 2 - GRID, "m3_vsd": 3 - GRID})
    assert (top.level, top.limit) == (math.inf, None)


# Deck and command

def test_deck_rules(sizes):
    text = windowsim.deck(sizes, kit.CORNERS["slow_hot"])
    kit_lines = [line for line in text.splitlines() if line.startswith("x")]
    assert len(kit_lines) == 7
    assert all(" ng=" in line and " m=" not in line for line in kit_lines)
    control = text[text.index(".control"):]
    assert ">" not in control and "<" not in control


def test_main_prints_one_line_per_corner(monkeypatch, capsys):
    predicted = Edges(0.598, "m3_vsd", 0.15, 0.288)
    simulated = Edges(0.597, "m3_vsd", 0.118, 0.280)
    monkeypatch.setattr(windowsim, "predict", lambda corner, sizes: predicted)
    monkeypatch.setattr(windowsim, "measure", lambda corner, folder, sizes: simulated)
    assert windowsim.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == list(windowsim.CORNER_NAMES)
    assert "top 598 mV (m3_vsd) predicted, 597 mV (m3_vsd) simulated" in lines[0]
    assert "flat floor at most 150 mV (table edge) predicted, 118 mV simulated" in lines[0]


def test_main_reports_a_failed_run(monkeypatch, capsys):
    def failed(corner, folder, sizes):
        raise WindowError("sweep output unreadable: data cut short")

    monkeypatch.setattr(windowsim, "predict", lambda corner, sizes: None)
    monkeypatch.setattr(windowsim, "measure", failed)
    assert windowsim.main([]) == 1
    assert "cut short" in capsys.readouterr().err
