import subprocess
from pathlib import Path

import pytest

from dowse import kit
from dowse.simulation import spice
from dowse.simulation.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "spice"

CMIM_SIDE_UM = 57.735
CMIM_PF_PER_UM2 = 1.5e-3


def deck(name):
    return (CASES / name).read_text()


# Runner

def test_good_deck(tmp_path):
    figures = spice.run(deck("divider.sp"), tmp_path, ["vout"])
    assert figures == {"vout": pytest.approx(0.9, rel=1e-6)}
    assert (tmp_path / "deck.sp").is_file()
    assert (tmp_path / ".spiceinit").read_text() == kit.spiceinit().read_text()
    assert (tmp_path / "ngspice.log").is_file()


@pytest.mark.parametrize(
    "name",
    ["unknown_subckt.sp", "bad_syntax.sp", "unknown_node.sp", "failed_meas.sp"],
)
def test_ngspice_error(tmp_path, name):
    with pytest.raises(SpiceError, match="exited with code|reported an error"):
        spice.run(deck(name), tmp_path, ["vout"])


def test_missing_figure(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        spice.run(deck("no_figure.sp"), tmp_path, ["vout"])


def test_garbled_figure(tmp_path):
    with pytest.raises(SpiceError, match="cap"):
        spice.run(deck("garbled.sp"), tmp_path, ["cap"])


def test_not_finite_figure(tmp_path):
    with pytest.raises(SpiceError, match="finite"):
        spice.run(deck("not_finite.sp"), tmp_path, ["cap"])


def test_figure_printed_twice(tmp_path):
    with pytest.raises(SpiceError, match="2 times"):
        spice.run(deck("twice.sp"), tmp_path, ["vout"])


def test_time_out(tmp_path):
    with pytest.raises(SpiceError, match="timed out"):
        spice.run(deck("long_tran.sp"), tmp_path, ["vout"], timeout=1)


def test_ngspice_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="PATH"):
        spice.run(deck("divider.sp"), tmp_path / "run", ["vout"])


def test_non_zero_exit(tmp_path, monkeypatch):
    def failed(*args, **kwargs):
        return subprocess.CompletedProcess(args, 3)

    monkeypatch.setattr(subprocess, "run", failed)
    with pytest.raises(SpiceError, match="code 3"):
        spice.run(deck("divider.sp"), tmp_path, ["vout"])


# One thread

def test_thread_line_inserted(tmp_path):
    figures = spice.run(deck("no_threads.sp"), tmp_path, ["vout"])
    assert figures["vout"] == pytest.approx(0.9, rel=1e-6)

    lines = (tmp_path / "deck.sp").read_text().splitlines()
    start = lines.index(".control")
    assert lines[start + 1] == "set num_threads=1"


def test_thread_line_kept():
    text = deck("divider.sp")
    assert spice.one_thread(text).count("num_threads") == 1


def test_more_threads_refused():
    text = deck("divider.sp").replace("num_threads=1", "num_threads=4")
    with pytest.raises(SpiceError, match="thread"):
        spice.one_thread(text)


# Kit capacitor

def cmim_hand_pf():
    return CMIM_PF_PER_UM2 * CMIM_SIDE_UM**2


def test_cmim_deck_uses_tt_models():
    assert ".lib cornerCAP.lib cap_typ" in kit.model_lines(kit.CORNERS["tt"])
    assert ".lib cornerCAP.lib cap_typ" in deck("cmim_1khz.sp").splitlines()


def test_cmim_capacitance(tmp_path):
    measured = spice.run(deck("cmim_1khz.sp"), tmp_path, ["c_pf"])["c_pf"]
    assert measured == pytest.approx(cmim_hand_pf(), rel=0.05)


def test_cmim_catches_factor_two(tmp_path):
    measured = spice.run(deck("cmim_1khz.sp"), tmp_path, ["c_pf"])["c_pf"]
    assert measured != pytest.approx(2 * cmim_hand_pf(), rel=0.05)
    assert measured != pytest.approx(0.5 * cmim_hand_pf(), rel=0.05)


# Columns that wrdata wrote

def test_read_columns_skips_the_vector_names(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" frequency real(t)\n 1.0 2e-3\n\n 2.0 -4.5e+1\n")
    assert spice.read_columns(path, 2) == [[1.0, 2e-3], [2.0, -45.0]]


@pytest.mark.parametrize("text, message", [("1 2\n3 x\n", "not a number"), ("1 2 3\n4 5 6\n", "columns"),
                                           ("1 2\n", "fewer"), ("1 2\n3 nan\n", "not finite"),
                                           ("names here\nmore names\n1 2\n", "not a number")])
def test_read_columns_refuses_garbled_data(tmp_path, text, message):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_columns(path, 2)


def test_read_columns_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="No such"):
        spice.read_columns(tmp_path / "none.dat", 2, ValueError)
