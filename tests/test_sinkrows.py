import math

import numpy as np
import pytest

from dowse import kit
from dowse.cells import sinkrows, sinks
from dowse.cells.common import CellError, read_runs
from dowse.simulation import sinkloop
from dowse.simulation.sinkloop import SinkLoopError


def model_figures(conductance):
    return sinks.Figures(0.1, 10 ** (80 / 20), 10 ** (70 / 20), conductance, 2 * conductance, 90e-9, {})


MODEL = {corner: {sinks.CELL: model_figures(2e-12), sinks.IP_CELL: model_figures(20e-12)} for corner in kit.CORNERS}

GOOD = {
    "sinks": {"sink_vds_mv": 99.9, "sink_g_ps": 3.0, "sink_gain_db": 80.0, "sink_booster_na": 110.0,
              "sink_pm_deg": 86.0, "sink_gm_db": 16.0,
              "ipsink_vds_mv": 99.9, "ipsink_g_ps": 30.0, "ipsink_gain_db": 80.0, "ipsink_booster_na": 110.0,
              "ipsink_pm_deg": 84.0, "ipsink_gm_db": 13.0},
    "sinkstart": {"sink_start_vds_mv": 99.9, "ipsink_start_vds_mv": 99.9, "sink_thd_db": -60.0},
}


def printout(changes=None, drop=None):
    lines = []
    for corner in kit.CORNERS:
        for bench, figures in GOOD.items():
            figures = dict(figures)
            if corner == "tt":
                figures.update({name: value for name, value in (changes or {}).items() if name in figures})
                figures.pop(drop, None)
            lines.append(f"{bench} {corner}: " + ", ".join(f"{name}={value}" for name, value in figures.items()))
    return "\n".join(lines) + "\n"


def tt_rows(changes=None, drop=None):
    rows = sinkrows.rows(read_runs(printout(changes, drop), sinkrows.SIM_LINE), MODEL)
    return [row for row in rows if row.corner == "tt"], rows


def test_good_figures_hold_everywhere():
    _, rows = tt_rows()
    assert rows and all(row.holds for row in rows)
    assert {row.key for row in rows} == {
        "dowse:predict:sink_vds", "dowse:predict:sink_g", "dowse:predict:sink_gain", "dowse:sizing:sink_g",
        "dowse:sizing:sink_booster", "dowse:sizing:sink_pm", "dowse:sizing:sink_gm", "dowse:sizing:sink_start",
        "dowse:sizing:sink_thd"}


@pytest.mark.parametrize("name, inside, past, key", [
    ("sink_vds_mv", 95.01, 94.99, "dowse:predict:sink_vds"),
    ("sink_vds_mv", 104.99, 105.01, "dowse:predict:sink_vds"),
    ("sink_g_ps", 5.99, 6.01, "dowse:predict:sink_g"),
    ("sink_g_ps", 0.67, 0.66, "dowse:predict:sink_g"),
    ("ipsink_g_ps", 59.9, 60.1, "dowse:predict:sink_g"),
    ("sink_gain_db", 74.01, 73.99, "dowse:predict:sink_gain"),
    ("sink_gain_db", 85.99, 86.01, "dowse:predict:sink_gain"),
    ("sink_booster_na", 140.0, 140.1, "dowse:sizing:sink_booster"),
    ("ipsink_booster_na", 139.9, 140.1, "dowse:sizing:sink_booster"),
    ("sink_pm_deg", 45.0, 44.9, "dowse:sizing:sink_pm"),
    ("ipsink_gm_db", 10.0, 9.9, "dowse:sizing:sink_gm"),
    ("sink_start_vds_mv", 95.01, 94.99, "dowse:sizing:sink_start"),
    ("ipsink_start_vds_mv", 104.99, 105.01, "dowse:sizing:sink_start"),
    ("sink_thd_db", -40.0, -39.9, "dowse:sizing:sink_thd"),
])
def test_limits(name, inside, past, key):
    for value, holds in ((inside, True), (past, False)):
        rows, _ = tt_rows({name: value})
        judged = [row.holds for row in rows if row.key == key]
        assert judged and all(judged) is holds, (name, value)


@pytest.mark.parametrize("cell, limit", [("sink", 150.0), ("ipsink", 1000.0)])
def test_conductance_share(cell, limit):
    model = {corner: {sinks.CELL: model_figures(100e-12), sinks.IP_CELL: model_figures(800e-12)}
             for corner in kit.CORNERS}
    for value, holds in ((limit - 0.1, True), (limit + 0.1, False)):
        rows = sinkrows.rows(read_runs(printout({f"{cell}_g_ps": value}), sinkrows.SIM_LINE), model)
        share = [row for row in rows if row.corner == "tt" and row.key == "dowse:sizing:sink_g"
                 and row.figure.startswith(sinks.CELL if cell == "sink" else sinks.IP_CELL)]
        assert [row.holds for row in share] == [holds]


@pytest.mark.parametrize("band", ["80..44", "44..80"])
def test_margin_takes_the_least_of_a_range(band):
    rows, _ = tt_rows({"sink_pm_deg": band})
    assert not [row for row in rows if row.key == "dowse:sizing:sink_pm"][0].holds


@pytest.mark.parametrize("band", ["100..140.1", "140.1..100"])
def test_booster_takes_the_greatest_of_a_range(band):
    rows, _ = tt_rows({"sink_booster_na": band})
    assert not [row for row in rows if row.key == "dowse:sizing:sink_booster"][0].holds


def test_missing_figure_gives_a_row_that_cannot_pass():
    rows, _ = tt_rows(drop="sink_pm_deg")
    missing = [row for row in rows if row.figure == "run"]
    assert len(missing) == 1 and not missing[0].holds and not missing[0].key
    assert "sink_pm_deg" in missing[0].simulated


def test_failed_run_gives_a_failing_row():
    text = printout().replace("sinks tt: sink_vds_mv", "sinks tt: the post of bench sinks exited with 1\nsinks tt: sink_vds_mv", 1)
    rows = sinkrows.rows(read_runs(text, sinkrows.SIM_LINE), MODEL)
    assert any(row.figure == "run" and not row.holds and row.corner == "tt" for row in rows)


def test_garbled_line_fails():
    with pytest.raises(CellError):
        read_runs(printout().replace("sink_gm_db=16.0", "sink_gm_db=1x6", 1), sinkrows.SIM_LINE)
    with pytest.raises(CellError):
        read_runs(printout() + "sinks tt sink_gm_db=16\n", sinkrows.SIM_LINE)


def test_missing_corner_fails():
    with pytest.raises(CellError, match="tt"):
        sinkrows.rows({corner: {} for corner in list(kit.CORNERS)[1:]}, MODEL)


# Loop reader

def write_ratio(path, frequency, values):
    path.write_text("\n".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(frequency, values)) + "\n")
    return path


def two_pole(frequency, gain=1e4, first=10.0, second=1e6, third=3e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second) * (1 + s / third))


def injections(tmp_path, loop, frequency):
    # the load side is much stiffer than the driver, so Ti is large and Tv carries the loop
    ti = np.full_like(loop, 1e9)
    tv = (loop * (ti + 2) + 1) / (ti - loop)
    return write_ratio(tmp_path / "tv.dat", frequency, tv), write_ratio(tmp_path / "ti.dat", frequency, ti)


def test_margins_of_a_known_loop(tmp_path):
    frequency = np.logspace(0, 9, 361)
    loop = two_pole(frequency)
    tv, ti = injections(tmp_path, loop, frequency)
    found = sinkloop.margins(*sinkloop.loop_gain(tv, ti))
    fine = np.logspace(0, 9, 200001)
    exact = two_pole(fine)
    unity = fine[np.argmin(abs(abs(exact) - 1))]
    phase = np.degrees(np.unwrap(np.angle(exact)))
    turn = np.argmin(abs(phase + 180))
    assert found["fu_hz"] == pytest.approx(unity, rel=0.02)
    assert found["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(two_pole(unity))), abs=0.5)
    assert found["gm_db"] == pytest.approx(-20 * math.log10(abs(exact[turn])), abs=0.2)
    assert found["unity_crossings"] == 1 and found["phase_crossings"] == 1


def test_every_crossing_counts(tmp_path):
    frequency = np.logspace(0, 9, 361)
    s = 1j * frequency
    # a resonance that lifts the gain back over unity past the first crossing
    loop = two_pole(frequency) * (1 + 8 / (1 + 0.05j * s / 3e5 - (frequency / 3e5) ** 2) * (frequency > 1e5))
    tv, ti = injections(tmp_path, loop, frequency)
    found = sinkloop.margins(*sinkloop.loop_gain(tv, ti))
    assert found["unity_crossings"] >= 3


def test_loop_below_unity_fails(tmp_path):
    frequency = np.logspace(0, 9, 361)
    tv, ti = injections(tmp_path, two_pole(frequency, gain=0.5), frequency)
    with pytest.raises(SinkLoopError, match="below unity"):
        sinkloop.margins(*sinkloop.loop_gain(tv, ti))


def test_reader_failures(tmp_path, capsys, monkeypatch):
    frequency = np.logspace(0, 9, 361)
    tv, ti = injections(tmp_path, two_pole(frequency), frequency)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sinkloop.main(["sink=tv.dat,ti.dat"]) == 0
    assert "sink_pm_deg = " in capsys.readouterr().out
    assert sinkloop.main(["sink=tv.dat,missing.dat"]) == 1
    lines = ti.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    ti.write_text("\n".join(lines) + "\n")
    assert sinkloop.main(["sink=tv.dat,ti.dat"]) == 1
    assert "not a number" in capsys.readouterr().err
    assert sinkloop.main(["sink"]) == 1
    assert sinkloop.main([]) == 1


def test_thd_against_known_harmonics(tmp_path):
    time = np.linspace(0, 3e-4, 15001)
    omega = 2 * math.pi * 1e4
    current = 0.4e-6 + 1e-12 * np.sin(omega * time) + 1.26e-9 * np.sin(2 * omega * time)
    path = tmp_path / "thd.dat"
    path.write_text("\n".join(f"{t:.12e} {i:.12e}" for t, i in zip(time, current)) + "\n")
    assert sinkloop.thd_db(path) == pytest.approx(-60.0, abs=0.01)
    path.write_text("\n".join(f"{t:.12e} 0" for t in time) + "\n")
    with pytest.raises(SinkLoopError, match="no current"):
        sinkloop.thd_db(path)
    path.write_text("\n".join(f"{t:.12e} 0.4e-6" for t in time[:5000]) + "\n")
    with pytest.raises(SinkLoopError, match="periods"):
        sinkloop.thd_db(path)


# The loop cut of bench sinks

@pytest.mark.parametrize("circuit, holds", [(".subckt x\nxm1 dvc2 gvc a 0 nmos\n", True),
                                            (".subckt x\nxm1 dvc2 xvc2.g a 0 nmos\n", False)])
def test_cut_must_be_in_the_circuit(tmp_path, circuit, holds):
    from dowse.simulation import sinkloop
    (tmp_path / "cut.cir").write_text(circuit)
    if holds:
        sinkloop.check_cut(tmp_path, "cut.cir= dvc2 gvc ")
    else:
        with pytest.raises(sinkloop.SinkLoopError, match="not cut"):
            sinkloop.check_cut(tmp_path, "cut.cir= dvc2 gvc ")


def test_cut_file_missing_fails(tmp_path):
    from dowse.simulation import sinkloop
    with pytest.raises(sinkloop.SinkLoopError):
        sinkloop.check_cut(tmp_path, "cut.cir= dvc2 gvc ")


@pytest.mark.parametrize("circuit, holds", [(".subckt x\nxm1 dvc2 gvc a 0 nmos\nxm2 a gvc dvc2 0 nmos\n", True),
                                            (".subckt x\nxm1 dvc2 gvc a 0 nmos\nxm2 a xvc2.g dvc2 0 nmos\n", False)])
def test_cut_leaves_no_device_on_the_old_gate(tmp_path, circuit, holds):
    # the extraction writes some fingers with drain and source swapped
    (tmp_path / "cut.cir").write_text(circuit)
    if holds:
        sinkloop.check_cut(tmp_path, "cut.cir= xvc2.g dvc2 ", present=False)
    else:
        with pytest.raises(SinkLoopError, match="every device"):
            sinkloop.check_cut(tmp_path, "cut.cir= xvc2.g dvc2 ", present=False)


@pytest.mark.parametrize("thd, holds", [(-60.0, True), (-59.9, False)])
def test_vc_sink_harmonics_count_m_plus_one_times(thd, holds):
    # ten copies add 20 dB, so -60 dB of the sink's own current is the thd row's -40 dB at IP
    runs = read_runs(printout({"sink_thd_db": thd}), sinkrows.SIM_LINE)
    rows = [row for row in sinkrows.rows(runs, MODEL, copies=10)
            if row.corner == "tt" and row.key == "dowse:sizing:sink_thd"]
    assert [row.holds for row in rows] == [holds]
    assert float(rows[0].simulated) == pytest.approx(thd + 20.0, abs=0.05)


@pytest.mark.parametrize("copies", [0, 2.5, True])
def test_copies_must_be_a_count(copies):
    with pytest.raises(CellError, match="copies"):
        sinkrows.rows(read_runs(printout(), sinkrows.SIM_LINE), MODEL, copies=copies)


def test_bench_replicas_follow_the_sized_bottom_devices():
    # the deck's replicas are written by hand, so they are held to the bottom devices here
    from pathlib import Path

    from dowse import spec
    from dowse.cells.common import um
    sizes = sinks.design_sizes(spec.load("designs/capmult_m9.toml"))
    deck = Path("benches/sink_cell.sp").read_text()
    for name, cell in (("XRvc", sizes.sink), ("XRip", sizes.ip_sink)):
        bottom = next(part for part in cell.parts if part.name == "MBOT")
        line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
        assert f"w={um(bottom.width)} l={um(bottom.device.l_um)} ng={bottom.fingers}" in line, line
