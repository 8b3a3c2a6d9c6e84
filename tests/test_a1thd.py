import math
from pathlib import Path

import numpy as np
import pytest

from dowse import kit
from dowse.cells import a1thd
from dowse.cells.common import CellError, read_runs
from dowse.simulation import spice, thdpost
from dowse.simulation.thdpost import ThdPostError

FREQUENCY = 1e4
OMEGA = 2 * math.pi * FREQUENCY
LEVEL = 0.415
NETLISTS = Path("build/netlist")
BENCH = Path("benches/a1_thd.sp")


def write(path, time, row, vc, ip):
    lines = [f"{t:.12e} {i:.12e} {v:.12e} {p:.12e}" for t, i, v, p in zip(time, row, vc, ip)]
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(stop=3e-4, points=15001):
    return np.linspace(0, stop, points)


def sine(time, harmonics, phase=0.4):
    return sum(amplitude * np.sin(order * (OMEGA * time + phase)) for order, amplitude in harmonics.items())


# Post script on synthetic waveforms

def test_row_thd_of_known_harmonics(tmp_path):
    time = grid()
    row = 4e-6 + sine(time, {1: 1.2e-6, 2: 9e-9, 3: 6e-9})
    ip = LEVEL + sine(time, {1: 0.2})
    found = thdpost.figures(write(tmp_path / "thd.dat", time, row, ip, ip))
    expected = math.hypot(9e-9, 6e-9) / 1.2e-6
    assert found["a1_thd_pct"] == pytest.approx(100 * expected, rel=1e-3)
    assert found["a1_thd_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_weighted_vc_thd_agrees_with_its_derivative(tmp_path):
    # the row current is C dvc/dt, so harmonic k of vc counts k times in it
    time = grid()
    capacitance = 100e-12
    amplitudes = {1: 0.2, 2: 0.7e-3, 3: -0.4e-3, 5: 0.1e-3}
    vc = LEVEL + sine(time, amplitudes)
    slope = sum(amplitude * order * OMEGA * np.cos(order * (OMEGA * time + 0.4))
                for order, amplitude in amplitudes.items())
    row = 4e-6 + capacitance * slope
    found = thdpost.figures(write(tmp_path / "thd.dat", time, row, vc, LEVEL + sine(time, {1: 0.2})))
    by_hand = 100 * math.hypot(2 * 0.7e-3, 3 * 0.4e-3, 5 * 0.1e-3) / 0.2
    assert found["a1_thd_vc_pct"] == pytest.approx(by_hand, rel=1e-4)
    assert found["a1_thd_pct"] == pytest.approx(found["a1_thd_vc_pct"], rel=1e-6)


def test_one_millivolt_of_second_harmonic_is_one_percent():
    amplitudes = np.array([0.2, 1e-3, 0, 0, 0, 0, 0, 0, 0])
    assert 100 * thdpost.weighted_ratio(amplitudes) == pytest.approx(1.0)


@pytest.mark.parametrize("offset, second, third", [(-1e-3, 0.5e-3, 0.2e-3), (1e-3, -0.5e-3, -0.2e-3)])
def test_follow_error_over_the_last_two_periods(tmp_path, offset, second, third):
    time = grid()
    ip = LEVEL + sine(time, {1: 0.2})
    error = offset + sine(time, {2: second, 3: third})
    # a start-up in the first period, which must not count
    error = error + np.where(time < 0.5e-4, 0.05 * np.sign(offset), 0)
    vc = ip + error
    row = 4e-6 + sine(time, {1: 1.2e-6, 2: 1e-8})
    found = thdpost.figures(write(tmp_path / "thd.dat", time, row, vc, ip))
    window = time >= time[-1] - 2e-4
    assert found["a1_follow_error_mv_low"] == pytest.approx(1e3 * error[window].min(), abs=1e-6)
    assert found["a1_follow_error_mv_high"] == pytest.approx(1e3 * error[window].max(), abs=1e-6)
    assert abs(found["a1_follow_error_mv_high"] - found["a1_follow_error_mv_low"]) < 2.0
    assert found["a1_follow_h2_mv"] == pytest.approx(0.5, rel=1e-3)


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    time = grid()
    ip = LEVEL + sine(time, {1: 0.2})
    write(tmp_path / "thd.dat", time, 4e-6 + sine(time, {1: 1.2e-6, 2: 1e-8}), ip + 1e-3, ip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thdpost.main(["thd.dat"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["a1_thd_pct", "a1_thd_db", "a1_thd_vc_pct", "a1_follow_error_mv_low",
                     "a1_follow_error_mv_high", "a1_follow_h2_mv"]


# Bad input

def good(tmp_path, stop=3e-4, points=15001):
    time = grid(stop, points)
    ip = LEVEL + sine(time, {1: 0.2})
    return write(tmp_path / "thd.dat", time, 4e-6 + sine(time, {1: 1.2e-6, 2: 1e-8}), ip, ip)


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises(ThdPostError, match="No such file"):
        thdpost.figures(tmp_path / "thd.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thdpost.main(["thd.dat"]) == 1
    assert "thdpost:" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    ("garbled", "not a number"), ("columns", "columns"), ("nan", "not finite"), ("inf", "not finite"),
])
def test_bad_line_fails(tmp_path, change, message):
    path = good(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[7000].split()
    if change == "garbled":
        fields[1] = "1.2e-6x"
    elif change == "columns":
        fields = fields[:3]
    elif change == "nan":
        fields[2] = "nan"
    else:
        fields[1] = "inf"
    lines[7000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ThdPostError, match=message):
        thdpost.figures(path)


@pytest.mark.parametrize("stop, holds", [(2.5e-4, False), (2.999e-4, False), (3e-4, True)])
def test_short_run_fails(tmp_path, stop, holds):
    path = good(tmp_path, stop, points=int(stop / 2e-8) + 1)
    if holds:
        thdpost.figures(path)
    else:
        with pytest.raises(ThdPostError, match="less than 3 periods"):
            thdpost.figures(path)


def test_coarse_run_fails(tmp_path):
    with pytest.raises(ThdPostError, match="samples"):
        thdpost.figures(good(tmp_path, points=301))


def test_falling_time_fails(tmp_path):
    path = good(tmp_path)
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ThdPostError, match="rise"):
        thdpost.figures(path)


@pytest.mark.parametrize("flat", ["row", "vc"])
def test_flat_waveform_fails(tmp_path, flat):
    time = grid()
    ip = LEVEL + sine(time, {1: 0.2})
    row = 4e-6 + sine(time, {1: 1.2e-6, 2: 1e-8})
    if flat == "row":
        row = np.full_like(time, 4e-6)
    vc = np.full_like(time, LEVEL) if flat == "vc" else ip
    with pytest.raises(ThdPostError, match="no fundamental"):
        thdpost.figures(write(tmp_path / "thd.dat", time, row, vc, ip))


# Rows

def printout(values):
    return "\n".join(f"a1thd {corner}: a1_thd_pct={value}, a1_thd_db=-40.0"
                     for corner, value in zip(kit.CORNERS, values)) + "\n"


def test_target_is_three_db_under_the_row():
    assert a1thd.THD_TARGET_PCT == pytest.approx(0.7)
    assert 20 * math.log10(a1thd.THD_TARGET_PCT / a1thd.THD_LIMIT_PCT) == pytest.approx(-3.1, abs=0.05)


@pytest.mark.parametrize("value, holds", [("0.6999", True), ("0.7", True), ("0.7001", False), ("1.13", False)])
def test_row_at_the_target(value, holds):
    rows = a1thd.rows(read_runs(printout([value, "0.1", "0.1", "0.1", "0.1"]), a1thd.SIM_LINE))
    assert [row.corner for row in rows] == list(kit.CORNERS)
    assert rows[0].holds is holds
    assert all(row.holds for row in rows[1:])
    assert {row.key for row in rows} == {"dowse:sizing:a1_thd"}
    assert rows[0].predicted == "0.700"


@pytest.mark.parametrize("band", ["0.5..0.8", "0.8..0.5"])
def test_row_takes_the_worst_of_a_range(band):
    rows = a1thd.rows(read_runs(printout([band, "0.1", "0.1", "0.1", "0.1"]), a1thd.SIM_LINE))
    assert rows[0].simulated == "0.800" and not rows[0].holds


def test_missing_figure_gives_a_row_that_cannot_pass():
    text = printout(["0.1"] * 5).replace("a1_thd_pct=0.1, ", "", 1)
    rows = a1thd.rows(read_runs(text, a1thd.SIM_LINE))
    assert rows[0].figure == "run" and not rows[0].holds and not rows[0].key


def test_failed_run_is_left_to_the_run_rows():
    lines = printout(["0.1"] * 5).splitlines()
    lines[0] = "a1thd tt: the post of bench a1thd exited with 1: thdpost: no file"
    rows = a1thd.rows(read_runs("\n".join(lines), a1thd.SIM_LINE))
    assert [row.corner for row in rows] == list(kit.CORNERS)[1:]


def test_missing_corner_fails():
    with pytest.raises(CellError, match="tt"):
        a1thd.rows({corner: {"a1_thd_pct": (0.1, 0.1)} for corner in list(kit.CORNERS)[1:]})


# The bench against the hand calculation

def bench_deck(corner_name: str, netlists: Path) -> str:
    """The a1thd deck as signoff runs it: models, temperature and supply, then the cells."""
    corner = kit.CORNERS[corner_name]
    lines = BENCH.read_text().splitlines()
    cells = []
    for name in ("capmult_a1", "capmult_followers", "capmult_caps"):
        path = netlists / f"{name}.spice"
        if not path.is_file():
            raise AssertionError(f"{path} is missing; run make")
        cells.append(path.read_text())
    return "\n".join([lines[0], *kit.model_lines(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                      *cells, *lines[1:]]) + "\n"


def test_bench_row_thd_against_the_weighted_vc_thd(tmp_path):
    # The row current is 10 (0.4 uA + C dvc/dt), so its THD is that of vc with each harmonic times
    # its order. 5% holds the cmim's own nonlinearity (0.3% at slow_cold) and catches a factor of 2.
    spice.run(bench_deck("slow_cold", NETLISTS), tmp_path, ())
    found = thdpost.figures(tmp_path / "thd.dat")
    assert found["a1_thd_pct"] == pytest.approx(found["a1_thd_vc_pct"], rel=0.05)
    assert found["a1_thd_pct"] > 0.1
    assert found["a1_follow_error_mv_low"] < found["a1_follow_error_mv_high"]
