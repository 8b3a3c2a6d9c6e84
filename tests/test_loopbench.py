import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dowse import kit
from dowse.simulation import loopbench, spice

CASES = Path(__file__).parent / "cases" / "loopbench"
PROJECT_ROOT = Path(__file__).parents[1]

FRACTION = 0.3462
SWING = 0.2
VDD = 1.2
LEVELS = [FRACTION * VDD, FRACTION * VDD - SWING, FRACTION * VDD + SWING]

MARGIN_TOLERANCE_DEG = 2.0
CROSSOVER_TOLERANCE = 0.05

# IPLANT pushes 40 nA into ip, so the servo must pull 40 nA out of it.
PLANTED_NA = 40.0
SERVO_EXPECTED_NA = -PLANTED_NA

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def bench(*args, environment=None, timeout=120):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "dowse.simulation.loopbench", *map(str, args)],
                          cwd=PROJECT_ROOT, env=clean | (environment or {}), capture_output=True,
                          text=True, timeout=timeout)


def figures(stdout: str) -> dict[str, list[float]]:
    found: dict[str, list[float]] = {}
    for line in stdout.splitlines():
        if line.startswith("# "):
            continue
        match = FIGURE.match(line)
        assert match, f"unparsed output line {line!r}"
        found.setdefault(match[1], []).append(float(match[2]))
    return found


def empty_header(folder: Path) -> Path:
    path = folder / "header.spice"
    path.write_text(f".param vdd={VDD:g}\n")
    return path


def kit_header(folder: Path) -> Path:
    path = folder / "header.spice"
    lines = kit.model_lines(kit.CORNERS["tt"]) + [".temp 27", f".param vdd={VDD:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_args(folder: Path, *extra):
    return ["--fixture", CASES / "two_pole.sp", "--loop", "t2", "--loop", "t1",
            "--level-fraction", FRACTION, "--swing", SWING, "--header", empty_header(folder),
            "--netlist", CASES / "no_cells.spice", "--dir", folder / "run", "--vdd", VDD, *extra]


# Hand values of the two-pole fixture

def element_values(path: Path) -> dict[str, float]:
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0][0].isalpha():
            continue
        match = re.fullmatch(r"([0-9.]+)(meg|k|m|u|n|p)?", fields[-1].lower())
        if match:
            values[fields[0].upper()] = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    return values


def two_pole_margin(gain: float, pole1: float, pole2: float) -> tuple[float, float]:
    """Crossover (Hz) and margin (deg) of gain/((1 + s/pole1)(1 + s/pole2)), poles in rad/s."""
    # |T| = 1 is a quadratic in w²
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(w / pole1)) - math.degrees(math.atan(w / pole2))
    return w / (2 * math.pi), margin


def hand(loop: str) -> tuple[float, float]:
    values = element_values(CASES / "two_pole.sp")
    gain = values["GA1"] * values["R1"]
    pole1 = 1 / (values["R1"] * values["C1"])
    pole2 = 1 / ((values["RBUF"] + values["RF"]) * values["CBASE"])
    if loop == "t1":
        # IP floats on CEXT and draws FBLOCK times the base current, so T1 = T2(1 + 10 C/Cext).
        gain *= 1 + values["FBLOCK"] * values["CBASE"] / values["CEXT"]
    return two_pole_margin(gain, pole1, pole2)


def test_hand_values_are_apart():
    t2_crossover, t2_margin = hand("t2")
    t1_crossover, t1_margin = hand("t1")
    assert t1_crossover > 4 * t2_crossover
    assert t2_margin - t1_margin > 30


# Two-pole fixture, run as signoff runs it

@pytest.fixture(scope="module")
def two_pole(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_pole")
    environment = {"SIGNOFF_HEADER": str(empty_header(folder)),
                   "SIGNOFF_NETLIST": str(CASES / "no_cells.spice"),
                   "SIGNOFF_DIR": str(folder / "run"),
                   "SIGNOFF_VDD": f"{VDD:g}",
                   "SIGNOFF_CORNER": "tt"}
    result = bench("--fixture", CASES / "two_pole.sp", "--net", "g", "--load", "XFOL",
                   "--loop", "t2", "--loop", "t1", "--level-fraction", FRACTION, "--swing", SWING,
                   environment=environment)
    assert result.returncode == 0, result.stderr
    return result, folder / "run"


@pytest.mark.parametrize("loop", ["t2", "t1"])
def test_two_pole_against_hand(two_pole, loop):
    crossover, margin = hand(loop)
    found = figures(two_pole[0].stdout)
    assert len(found[f"{loop}_pm_deg"]) == len(LEVELS)
    assert len(found[f"{loop}_fc_hz"]) == len(LEVELS)
    for value in found[f"{loop}_pm_deg"]:
        assert value == pytest.approx(margin, abs=MARGIN_TOLERANCE_DEG)
    for value in found[f"{loop}_fc_hz"]:
        assert value == pytest.approx(crossover, rel=CROSSOVER_TOLERANCE)


def test_two_pole_closed_loop_against_hand(two_pole):
    # H = T2/(1 + T2) at 100 kHz, and its peak, from the same two poles
    values = element_values(CASES / "two_pole.sp")
    gain = values["GA1"] * values["R1"]
    pole1 = 1 / (values["R1"] * values["C1"])
    pole2 = 1 / ((values["RBUF"] + values["RF"]) * values["CBASE"])

    def closed(f):
        loop = gain / ((1 + 2j * math.pi * f / pole1) * (1 + 2j * math.pi * f / pole2))
        return loop / (1 + loop)

    error = -math.degrees(cmath.phase(closed(100e3)))
    peak = max(abs(closed(10 ** (k / 400))) for k in range(0, 3601))
    found = figures(two_pole[0].stdout)
    assert len(found["t2_h_error_deg"]) == len(LEVELS)
    for value in found["t2_h_error_deg"]:
        assert value == pytest.approx(error, abs=0.05)
    for value in found["t2_h_peak"]:
        assert value == pytest.approx(peak, rel=0.01)
    assert "t1_h_error_deg" not in found
    # the DC level, the first of the three, is printed apart as well
    assert found["t2_h_error_dc_deg"] == found["t2_h_error_deg"][:1]


def test_two_pole_names_levels(two_pole):
    info = [line for line in two_pole[0].stdout.splitlines() if line.startswith("# ")]
    expected = [f"# {loop} at level {level:.4f} V (tt)" for level in LEVELS for loop in ("t2", "t1")]
    assert info == expected
    assert "t2_servo_na" not in figures(two_pole[0].stdout)


def test_servo_current(two_pole):
    values = figures(two_pole[0].stdout)["t1_servo_na"]
    assert len(values) == len(LEVELS)
    for value in values:
        assert value == pytest.approx(SERVO_EXPECTED_NA, rel=0.01)


def test_servo_holds_level(two_pole):
    logs = sorted(two_pole[1].glob("t1_*/ngspice.log"))
    assert len(logs) == len(LEVELS)
    for log in logs:
        error = spice.read_figures(log.read_text(), ["servo_error"])["servo_error"]
        assert abs(error) <= 1e-6, log


# Refused inputs

def test_missing_net(tmp_path):
    result = bench(*two_pole_args(tmp_path, "--net", "gmissing", "--load", "XFOL"))
    assert result.returncode != 0
    assert "gmissing" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("option", ["--netlist", "--include"])
def test_garbled_netlist(tmp_path, option):
    args = two_pole_args(tmp_path, "--net", "g", "--load", "XFOL", option, CASES / "not_spice.spice")
    result = bench(*args)
    assert result.returncode != 0
    assert "not_spice.spice" in result.stderr


def test_load_without_pin(tmp_path):
    result = bench(*two_pole_args(tmp_path, "--net", "g", "--load", "R1"))
    assert result.returncode != 0
    assert "net g" in result.stderr


def test_load_takes_every_pin(tmp_path):
    result = bench(*two_pole_args(tmp_path, "--net", "g", "--load", "XFOL,RBUF"))
    assert result.returncode != 0
    assert "net g" in result.stderr


def test_missing_run_folder(tmp_path):
    args = two_pole_args(tmp_path, "--net", "g", "--load", "XFOL")
    at = args.index("--dir")
    result = bench(*args[:at], *args[at + 2:])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# Cut inside a subcircuit

def follower_args(folder: Path, *extra):
    return ["--fixture", CASES / "follower_loop.sp", "--net", "g", "--loop", "t2",
            "--level-fraction", FRACTION, "--swing", SWING, "--header", kit_header(folder),
            "--netlist", CASES / "follower_row.spice", "--vdd", VDD, *extra]


def test_cut_inside_cell(tmp_path):
    inside = bench(*follower_args(tmp_path, "--inside", "follower_row", "--load", "gates",
                                  "--dir", tmp_path / "inside"))
    outside = bench(*follower_args(tmp_path, "--load", "XCORE", "--dir", tmp_path / "outside"))
    assert inside.returncode == 0, inside.stderr
    assert outside.returncode == 0, outside.stderr

    # Nothing sits between the cell's port g and its gates, so both cuts see the same loop.
    found, reference = figures(inside.stdout), figures(outside.stdout)
    assert len(found["t2_pm_deg"]) == len(LEVELS)
    for ours, theirs in zip(found["t2_pm_deg"], reference["t2_pm_deg"]):
        assert ours == pytest.approx(theirs, abs=0.05)
    for ours, theirs in zip(found["t2_fc_hz"], reference["t2_fc_hz"]):
        assert ours == pytest.approx(theirs, rel=1e-3)

    cut = (tmp_path / "inside" / "t2_dc" / "cut_follower_row.spice").read_text()
    assert "XM1 x g__load vc vc sg13_lv_nmos" in cut
    assert "XMR x g__load vr vr sg13_lv_nmos" in cut
    assert ".subckt follower_row g x vc vr" in cut


# Views of the loop's cells

VIEWS = CASES / "views"


def view_args(folder: Path, netlist: Path, *extra):
    return ["--fixture", VIEWS / "cells_loop.sp", "--net", "g", "--load", "XFOL", "--loop", "t2",
            "--level-fraction", FRACTION, "--swing", 0, "--header", empty_header(folder),
            "--netlist", netlist, "--dir", folder / "run", "--vdd", VDD,
            "--schematic-folder", VIEWS / "netlist", "--extracted-folder", VIEWS / "extracted", *extra]


def prepared(folder: Path, netlist: Path, *extra):
    return loopbench.prepare(loopbench.parse([str(arg) for arg in view_args(folder, netlist, *extra)]))


def written(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("netlist, view", [
    (VIEWS / "signoff_extracted.spice", "extracted"),
    (VIEWS / "extracted" / "capmult_follow.spice", "extracted"),
    (VIEWS / "signoff_schematic.spice", "schematic"),
    (VIEWS / "netlist" / "capmult_follow.spice", "schematic"),
])
def test_view_read_from_netlist(tmp_path, monkeypatch, netlist, view):
    monkeypatch.chdir(PROJECT_ROOT)
    plan = prepared(tmp_path, netlist, "--cell", "capmult_base")
    folder = VIEWS / ("extracted" if view == "extracted" else "netlist")
    assert [(cell.name, cell.view) for cell in plan.views] == [("capmult_follow", view), ("capmult_base", view)]
    assert plan.views[1].path == folder / "capmult_base.spice"
    assert folder / "capmult_base.spice" in [source.path for source in plan.setup.others]

    extracted = 2 if view == "extracted" else 0
    assert loopbench.view_lines(plan.views) == [
        f"# view capmult_follow {view} {netlist.relative_to(PROJECT_ROOT)}",
        f"# view capmult_base {view} {folder.relative_to(PROJECT_ROOT)}/capmult_base.spice",
        f"cells_extracted = {extracted}",
        f"cells_schematic = {2 - extracted}",
    ]


NEITHER = {
    # one value off the written netlist
    "edited": "* capmult_follow\n.subckt capmult_follow g vc\nRF g vc 2.2k\n.ends capmult_follow\n",
    "unmarked": ".subckt capmult_follow g vc\nR0 g vc 2.1k\n.ends\n",
    "other cell's mark": "* capmult_base, extracted by Magic\n.subckt capmult_follow g vc\nR0 g vc 2.1k\n.ends\n",
    "mark apart": "* capmult_follow, extracted by Magic\n* flat\n.subckt capmult_follow g vc\nR0 g vc 2.1k\n.ends\n",
    "other tool": "* capmult_follow, extracted by hand\n.subckt capmult_follow g vc\nR0 g vc 2.1k\n.ends\n",
}


@pytest.mark.parametrize("case", sorted(NEITHER))
def test_netlist_of_neither_form_refused(tmp_path, case):
    netlist = written(tmp_path, "cells.spice", NEITHER[case])
    with pytest.raises(loopbench.LoopBenchError, match="neither an extraction"):
        prepared(tmp_path, netlist, "--cell", "capmult_base")


def test_schematic_needs_the_written_netlist(tmp_path):
    with pytest.raises(loopbench.LoopBenchError, match="no written netlist"):
        prepared(tmp_path, VIEWS / "signoff_schematic.spice", "--schematic-folder", tmp_path)

    # a netlist in the folder that the project did not write
    written(tmp_path, "capmult_follow.spice", (VIEWS / "signoff_schematic.spice").read_text())
    with pytest.raises(loopbench.LoopBenchError, match="not a netlist the project wrote"):
        prepared(tmp_path, VIEWS / "signoff_schematic.spice", "--schematic-folder", tmp_path)


def test_missing_extraction_refused(tmp_path):
    with pytest.raises(loopbench.LoopBenchError, match="signoff extract .* capmult_base"):
        prepared(tmp_path, VIEWS / "signoff_extracted.spice", "--cell", "capmult_base",
                 "--extracted-folder", tmp_path)


def test_missing_schematic_cell_refused(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    written(folder, "capmult_follow.spice", (VIEWS / "netlist" / "capmult_follow.spice").read_text())
    with pytest.raises(loopbench.LoopBenchError, match="no written netlist of capmult_base"):
        prepared(tmp_path, VIEWS / "signoff_schematic.spice", "--cell", "capmult_base",
                 "--schematic-folder", folder)


@pytest.mark.parametrize("extra", [
    ["--include", VIEWS / "netlist" / "capmult_base.spice"],
    # a --cell file taken from a folder of written netlists
    ["--cell", "capmult_base", "--extracted-folder", VIEWS / "netlist"],
], ids=["include", "cell"])
def test_extracted_view_refuses_schematic_netlist(tmp_path, extra):
    with pytest.raises(loopbench.LoopBenchError, match="extracted view of the loop would take the schematic"):
        prepared(tmp_path, VIEWS / "signoff_extracted.spice", *extra)


def test_schematic_view_refuses_extracted_netlist(tmp_path):
    with pytest.raises(loopbench.LoopBenchError, match="schematic view of the loop would take the extracted"):
        prepared(tmp_path, VIEWS / "signoff_schematic.spice", "--include", VIEWS / "extracted" / "capmult_base.spice")


@pytest.mark.parametrize("first, second", [("extracted", "netlist"), ("netlist", "extracted")])
def test_netlist_of_mixed_views_refused(tmp_path, first, second):
    text = (VIEWS / first / "capmult_follow.spice").read_text() + (VIEWS / second / "capmult_base.spice").read_text()
    netlist = written(tmp_path, "cells.spice", text)
    with pytest.raises(loopbench.LoopBenchError, match="holds capmult_follow .* and capmult_base"):
        prepared(tmp_path, netlist)


def test_cells_need_a_cell_in_the_netlist(tmp_path):
    with pytest.raises(loopbench.LoopBenchError, match="holds no cell"):
        prepared(tmp_path, CASES / "no_cells.spice", "--cell", "capmult_base")
    with pytest.raises(loopbench.LoopBenchError, match="holds no cell"):
        prepared(tmp_path, CASES / "no_cells.spice", "--include", VIEWS / "extracted" / "capmult_base.spice")


@pytest.mark.parametrize("extra, message", [
    (["--cell", "base"], "must be a cell name"),
    (["--cell", "../capmult_base"], "must be a cell name"),
    (["--cell", "capmult_base", "--cell", "CAPMULT_BASE"], "more than once"),
    (["--cell", "capmult_follow"], "defined in both"),
])
def test_bad_cell_refused(tmp_path, extra, message):
    with pytest.raises(loopbench.LoopBenchError, match=message):
        prepared(tmp_path, VIEWS / "signoff_extracted.spice", *extra)


def test_plain_include_kept_in_extracted_view(tmp_path):
    plan = prepared(tmp_path, VIEWS / "signoff_extracted.spice", "--cell", "capmult_base",
                    "--include", CASES / "follower_row.spice")
    assert [cell.view for cell in plan.views] == ["extracted", "extracted"]
    assert CASES / "follower_row.spice" in [source.path for source in plan.setup.others]


@pytest.mark.parametrize("view", ["extracted", "schematic"])
def test_views_run_as_signoff_runs_them(tmp_path, view):
    netlist = VIEWS / f"signoff_{view}.spice"
    folder = VIEWS / ("extracted" if view == "extracted" else "netlist")
    environment = {"SIGNOFF_HEADER": str(empty_header(tmp_path)), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_CORNER": "tt"}
    result = bench("--fixture", VIEWS / "cells_loop.sp", "--net", "g", "--load", "XFOL", "--loop", "t2",
                   "--level-fraction", FRACTION, "--swing", 0, "--cell", "capmult_base",
                   "--schematic-folder", VIEWS / "netlist", "--extracted-folder", VIEWS / "extracted",
                   environment=environment)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert lines[:2] == [f"# view capmult_follow {view} {netlist.relative_to(PROJECT_ROOT)}",
                         f"# view capmult_base {view} {(folder / 'capmult_base.spice').relative_to(PROJECT_ROOT)}"]
    found = figures(result.stdout)
    assert found["cells_extracted"] == [2.0 if view == "extracted" else 0.0]
    assert found["cells_schematic"] == [0.0 if view == "extracted" else 2.0]
    assert len(found["t2_pm_deg"]) == 1

    deck = (tmp_path / "run" / "t2_dc" / "deck.sp").read_text()
    assert f'.include "{folder / "capmult_base.spice"}"' in deck
