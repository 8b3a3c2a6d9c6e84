import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dowse import kit
from dowse.simulation import spice, startpost
from dowse.simulation.startpost import Bench, StartPostError

NETLISTS = Path("build/netlist")
DECK = Path("benches/a1_start.sp")
CONFIG = Path("signoff/capmult.toml")
PLANTED = Path(__file__).parent / "cases" / "a1start" / "no_start_pull_down.patch"
BENCH = Bench("xa", ("ip", "vc", "g", "ib"), "vsupply", "vdd", "XMQP2")
DIODE = "@n.xa.xmqp2.nsg13_lv_pmos[ids]"
VDD = 1.2

CELL = """* capmult_a1
.subckt capmult_a1 inp inn g ibias VDD VSS
XMQP2 vp vp VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMQS1 vp ns VSS VSS sg13_lv_nmos
+ w=0.15u l=2u ng=1
.ends capmult_a1
"""

# operating point of the synthetic cell, in volts
NODES = {"xa.vp": 0.79, "xa.vn": 0.21, "xa.ns": 0.002, "xa.rs": 0.076, "xa.a": 0.625, "xa.pa": 1.047,
         "ip": 0.415, "vc": 0.4155, "g": 0.645, "ib": 0.34}
# inside the kit's devices, never compared
INNER = ("n.xa.xmqp2.nsg13_lv_pmos#gp", "xa.xcc.1")


# Synthetic raw files

def plot_bytes(names, rows, plotname):
    header = ["Title: * a1start", "Date: today", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
               for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


def vectors(values, supply, ptat):
    found = {"v(vdd)": VDD, "i(vsupply)": supply}
    found |= {f"v({name})": value for name, value in values.items()}
    found |= {f"v({name})": 0.3 for name in INNER}
    if ptat is not None:
        found[f"i({DIODE})"] = ptat
    return found


def write_op(path, values=None, supply=7.16e-6, ptat=99.5e-9):
    found = vectors(NODES if values is None else values, supply, ptat)
    path.write_bytes(plot_bytes(list(found), [list(found.values())], "Operating Point"))
    return path


def write_tran(path, end=None, supply=7.16e-6, ptat=99.5e-9, stop=60e-6, inner=0.9, points=601):
    """A ramp over the first 10 us, with every node, the supply current and the diode current
    going to their end values with it."""
    values = dict(NODES) | (end or {})
    final = vectors(values, supply, ptat) | {f"v({name})": inner for name in INNER}
    time = np.linspace(0, stop, points)
    ramp = np.clip(time / 10e-6, 0, 1)
    columns = {"time": time} | {name: value * ramp for name, value in final.items()}
    path.write_bytes(plot_bytes(list(columns), np.column_stack(list(columns.values())), "Transient Analysis"))
    return path


def write_cell(path, text=CELL):
    path.write_text(text)
    return path


def run_post(tmp_path, end=None, op_values=None, ptat=99.5e-9, cell=CELL, **tran):
    op = write_op(tmp_path / "op.raw", op_values, ptat=ptat)
    run = write_tran(tmp_path / "tran.raw", end, ptat=ptat, **tran)
    return startpost.figures(op, run, write_cell(tmp_path / "cells.spice", cell), BENCH)


# Post script on synthetic data

def test_clean_start(tmp_path):
    found, notes = run_post(tmp_path, ptat=99.5e-9)
    assert found["a1start_supply_ua"] == pytest.approx(7.16)
    assert found["a1start_supply_op_ua"] == pytest.approx(7.16)
    assert found["a1start_worst_node_mv"] < 1e-6
    assert found["a1start_rail_nodes"] == 0
    assert found["a1start_drift_mv"] == 0
    assert found["a1start_ptat_found"] == 1
    assert found["a1start_ptat_na"] == pytest.approx(99.5)
    assert found["a1start_ptat_op_na"] == pytest.approx(99.5)
    assert not any(note.startswith("parked") for note in notes)


def test_node_parked_at_vss(tmp_path):
    found, notes = run_post(tmp_path, end={"xa.vn": 0.01, "xa.vp": 1.19, "xa.ns": 1.19}, ptat=0.01e-9)
    # vp ends at VDD but sits 410 mV under it at the operating point, and ns starts at VSS
    assert found["a1start_rail_nodes"] == 3
    assert found["a1start_worst_node_mv"] == pytest.approx(1188)
    assert notes[0].startswith("worst node v(xa.ns)")
    assert {"parked: v(xa.vn) at VSS", "parked: v(xa.vp) at VDD", "parked: v(xa.ns) at VDD"} <= set(notes)


@pytest.mark.parametrize("end, counted", [(0.0499, 1), (0.0501, 0), (VDD - 0.0499, 1), (VDD - 0.0501, 0)])
def test_rail_limit_at_the_end(tmp_path, end, counted):
    assert run_post(tmp_path, end={"xa.a": end})[0]["a1start_rail_nodes"] == counted


@pytest.mark.parametrize("start, end, counted", [
    (0.1001, 0.0, 1), (0.0999, 0.0, 0), (VDD - 0.1001, VDD, 1), (VDD - 0.0999, VDD, 0),
])
def test_rail_limit_at_the_operating_point(tmp_path, start, end, counted):
    values = dict(NODES) | {"xa.a": start}
    found, _ = run_post(tmp_path, end={"xa.a": end}, op_values=values)
    assert found["a1start_rail_nodes"] == counted


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_worst_node_in_either_order(tmp_path, first, second):
    found, notes = run_post(tmp_path, end={"xa.a": NODES["xa.a"] + first, "g": NODES["g"] + second})
    assert found["a1start_worst_node_mv"] == pytest.approx(5.0)
    worst = "v(g)" if abs(second) > abs(first) else "v(xa.a)"
    assert notes[0].startswith(f"worst node {worst}:")


def test_nodes_inside_devices_are_left_out(tmp_path):
    # the device nodes end 600 mV from their operating point
    found, _ = run_post(tmp_path, inner=0.9)
    assert found["a1start_worst_node_mv"] < 1e-6


def test_drift_over_the_last_ten_microseconds(tmp_path):
    op = write_op(tmp_path / "op.raw")
    path = write_tran(tmp_path / "tran.raw")
    cell = write_cell(tmp_path / "cells.spice")
    data = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    rows = np.frombuffer(data, dtype="<f8", offset=start).reshape(601, -1).copy()
    column = list(vectors(NODES, 0, 99.5e-9)).index("v(xa.vn)") + 1
    rows[-20, column] += 2e-3
    path.write_bytes(data[:start] + rows.tobytes())
    found, notes = startpost.figures(op, path, cell, BENCH)
    assert found["a1start_drift_mv"] == pytest.approx(2.0)
    assert notes[1].endswith("v(xa.vn)")


def test_cell_without_the_diode_leaves_the_figure_out(tmp_path):
    cell = CELL.replace("XMQP2 ", "XMQP9 ")
    found, notes = run_post(tmp_path, ptat=None, cell=cell)
    assert found["a1start_ptat_found"] == 0
    assert "a1start_ptat_na" not in found and "a1start_ptat_op_na" not in found
    assert notes[-1] == "capmult_a1 has no device XMQP2, so a1start_ptat_na is left out"


def test_diode_in_the_cell_but_not_in_the_run_fails(tmp_path):
    with pytest.raises(StartPostError, match="saved no current"):
        run_post(tmp_path, ptat=None)


def test_diode_in_the_run_but_not_in_the_cell_fails(tmp_path):
    with pytest.raises(StartPostError, match="does not hold"):
        run_post(tmp_path, cell=CELL.replace("XMQP2 ", "XMQP9 "))


@pytest.mark.parametrize("cell, message", [
    ("", "no subcircuit"), (CELL.replace(".ends capmult_a1\n", ""), "no .ends"), (CELL + CELL, "twice"),
])
def test_unusable_netlist_fails(tmp_path, cell, message):
    with pytest.raises(StartPostError, match=message):
        run_post(tmp_path, cell=cell)


def test_missing_netlist_fails(tmp_path):
    op, run = write_op(tmp_path / "op.raw"), write_tran(tmp_path / "tran.raw")
    with pytest.raises(StartPostError, match="No such file"):
        startpost.figures(op, run, tmp_path / "cells.spice", BENCH)


# Bad data files

@pytest.mark.parametrize("missing", ["op.raw", "tran.raw"])
def test_missing_file_fails(tmp_path, capsys, monkeypatch, missing):
    write_op(tmp_path / "op.raw")
    write_tran(tmp_path / "tran.raw")
    write_cell(tmp_path / "cells.spice")
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert startpost.main(["op.raw", "tran.raw", "--instance", "xa", "--ports", "ip,vc,g,ib",
                           "--supply", "vsupply", "--rail", "vdd", "--diode", "XMQP2"]) == 1
    assert "No such file" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-8], "cut short"),
    (lambda data: data.replace(b"No. Points: 601", b"No. Points: six"), "garbled"),
    (lambda data: data.replace(b"\t1\tv(vdd)\tvoltage", b"\tone v(vdd)"), "unreadable variable line"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "Binary"),
    (lambda data: b"", "empty"),
    (lambda data: data + data[:40], "Binary"),
])
def test_garbled_transient_fails(tmp_path, damage, message):
    op = write_op(tmp_path / "op.raw")
    path = write_tran(tmp_path / "tran.raw")
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(StartPostError, match=message):
        startpost.figures(op, path, write_cell(tmp_path / "cells.spice"), BENCH)


def test_not_a_number_fails(tmp_path):
    values = dict(NODES) | {"xa.vn": float("nan")}
    with pytest.raises(StartPostError, match="not finite"):
        run_post(tmp_path, op_values=values)


def test_files_swapped_fail(tmp_path):
    op = write_op(tmp_path / "op.raw")
    run = write_tran(tmp_path / "tran.raw")
    cell = write_cell(tmp_path / "cells.spice")
    with pytest.raises(StartPostError, match="no time vector"):
        startpost.figures(op, op, cell, BENCH)
    with pytest.raises(StartPostError, match="time vector|points"):
        startpost.figures(run, run, cell, BENCH)


@pytest.mark.parametrize("stop, holds", [(19.9e-6, False), (20e-6, True), (60e-6, True)])
def test_supply_must_stand_over_the_last_window(tmp_path, stop, holds):
    # the ramp ends at 10 us, so a run that stops before 20 us reads the ramp in its window
    if holds:
        run_post(tmp_path, stop=stop, points=2001)
    else:
        with pytest.raises(StartPostError, match="supply is not at"):
            run_post(tmp_path, stop=stop, points=2001)


def test_missing_node_fails(tmp_path):
    values = {name: value for name, value in NODES.items() if name != "g"}
    with pytest.raises(StartPostError, match="no node g"):
        run_post(tmp_path, op_values=values)
    values = {name: value for name, value in NODES.items() if not name.startswith("xa.")}
    with pytest.raises(StartPostError, match="no node of instance xa"):
        run_post(tmp_path, op_values=values)


def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    write_op(tmp_path / "op.raw")
    write_tran(tmp_path / "tran.raw")
    write_cell(tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    arguments = ["op.raw", "tran.raw", "--instance", "xa", "--ports", "ip,vc,g,ib", "--supply", "vsupply",
                 "--rail", "vdd", "--diode", "XMQP2"]
    assert startpost.main(arguments) == 1
    assert "no netlist" in capsys.readouterr().err
    assert startpost.main([*arguments, "--netlist", str(tmp_path / "cells.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines if not line.startswith("#")] == [
        "a1start_supply_ua", "a1start_supply_op_ua", "a1start_worst_node_mv", "a1start_rail_nodes",
        "a1start_drift_mv", "a1start_ptat_found", "a1start_ptat_na", "a1start_ptat_op_na"]


# The bench in ngspice

def configured_post() -> list[str]:
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text())["bench"]}
    bench = benches["a1start"]
    assert bench["deck"] == DECK.as_posix()
    words = shlex.split(bench["post"])
    assert words[:3] == [".venv/bin/python", "-m", "dowse.simulation.startpost"]
    return words[3:]


def require(device: str) -> Path:
    path = NETLISTS / "capmult_a1.spice"
    if not path.is_file():
        raise AssertionError(f"{path} is missing; run make")
    if not any(line.split()[:1] == [f"X{device}"] for line in path.read_text().splitlines()):
        raise AssertionError(f"{path} has no {device}: the A1 netlist with the PTAT core and its start-up "
                             f"has not landed, so the a1start bench has nothing to test")
    return path


def run_bench(folder: Path, a1: Path, corner_name: str = "slow_cold") -> dict[str, float]:
    """The deck as signoff runs it, then the post script as the configuration calls it."""
    corner = kit.CORNERS[corner_name]
    lines = DECK.read_text().splitlines()
    cells = "\n".join([a1.read_text(), *((NETLISTS / f"{name}.spice").read_text()
                                         for name in ("capmult_followers", "capmult_caps"))])
    deck = [lines[0], *kit.model_lines(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            cells, *lines[1:]]
    spice.run("\n".join(deck) + "\n", folder, ())
    (folder / "cells.spice").write_text(cells)
    arguments = configured_post()
    op, tran = (folder / arguments[0], folder / arguments[1])
    options = dict(zip(arguments[2::2], arguments[3::2]))
    bench = Bench(options["--instance"], tuple(options["--ports"].split(",")), options["--supply"],
                  options["--rail"], options["--diode"])
    return startpost.figures(op, tran, folder / "cells.spice", bench)[0]


def test_bench_starts_clean_at_slow_cold(tmp_path):
    require("MQS1")
    found = run_bench(tmp_path, require("MQP2"))
    assert found["a1start_rail_nodes"] == 0
    assert found["a1start_worst_node_mv"] < 1.0
    assert found["a1start_drift_mv"] < 0.1
    assert found["a1start_ptat_found"] == 1
    assert found["a1start_ptat_na"] == pytest.approx(found["a1start_ptat_op_na"], rel=1e-3)
    assert found["a1start_ptat_na"] > 10
    assert found["a1start_supply_ua"] == pytest.approx(found["a1start_supply_op_ua"], rel=1e-3)


def test_planted_start_up_fault_shows_at_slow_cold(tmp_path):
    lines = PLANTED.read_text().splitlines()
    assert lines[0].startswith("deliberate test bug")
    source = require("MQS1")
    tree = tmp_path / "copy"
    (tree / source.parent).mkdir(parents=True)
    shutil.copyfile(source, tree / source)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch"], cwd=tree,
                             input=PLANTED.read_text(), capture_output=True, text=True)
    if applied.returncode != 0:
        raise AssertionError(f"{PLANTED.name} no longer applies to {source}; write its hunk again from the "
                             f"netlist's MQS1 line: {applied.stdout.strip()} {applied.stderr.strip()}")
    patched = (tree / source).read_text()
    assert "XMQS1" not in patched and len(patched.splitlines()) == len(source.read_text().splitlines()) - 1

    found = run_bench(tmp_path / "run", tree / source)
    core_off = found["a1start_ptat_na"] < 0.1 * found["a1start_ptat_op_na"]
    assert core_off or found["a1start_rail_nodes"] >= 1, found


def test_resistor_body_tied_by_rfloat_alone_is_left_out(tmp_path):
    # the extraction hangs a poly resistor's body on a net of its own with only Rfloat to ground
    cell = CELL.replace(".ends capmult_a1", "Rfloat0 rs 0 1e15\n.ends capmult_a1")
    end = {"xa.rs": NODES["xa.rs"] + 6e-3, "xa.a": NODES["xa.a"] + 2e-3}
    found, notes = run_post(tmp_path, end=end, cell=cell)
    assert found["a1start_worst_node_mv"] == pytest.approx(2.0)
    assert any("Rfloat" in note for note in notes)
    (tmp_path / "plain").mkdir()
    plain, _ = run_post(tmp_path / "plain", end=end)
    assert plain["a1start_worst_node_mv"] == pytest.approx(6.0)
