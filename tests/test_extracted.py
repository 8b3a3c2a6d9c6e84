from pathlib import Path

import pytest

from dowse.simulation import extracted
from dowse.simulation.extracted import ExtractedError

CASES = Path(__file__).parent / "cases" / "extracted"


def test_capacitance_summed_over_capacitors_and_pieces():
    totals = extracted.capacitances(CASES / "cell.spice", "cell")
    assert totals["a"] == pytest.approx(16e-15)
    assert totals["rc"] == pytest.approx(24.5e-15)
    assert totals["b"] == pytest.approx(2.5e-15)
    assert totals["VSS"] == pytest.approx(36e-15)


def test_coupling_across_a_drawn_capacitor_is_left_out():
    totals = extracted.capacitances(CASES / "cell.spice", "cell", across=(("rc", "a"),))
    assert totals["a"] == pytest.approx(12e-15)
    assert totals["rc"] == pytest.approx(20.5e-15)


@pytest.mark.parametrize("first, second", [(5e-15, 10e-15), (10e-15, 5e-15)])
def test_a_matched_pair_takes_the_worse_net_in_either_order(first, second):
    loads = extracted.node_loads({"fa": first, "fb": second, "a": 1e-15}, {"fold": ("fa", "fb"), "a": ("a",)})
    assert loads == {"fold": 10e-15, "a": 1e-15}


@pytest.mark.parametrize("text, value", [("20.6f", 20.6e-15), ("2.06e-14", 2.06e-14), ("1p", 1e-12),
                                         ("3MEG", 3e6), ("0.5fF", 0.5e-15)])
def test_spice_numbers(text, value):
    assert extracted.value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1..2", "nan", "12x3"])
def test_a_garbled_number_fails(text):
    with pytest.raises(ExtractedError):
        extracted.value(text)


def test_a_missing_net_fails():
    totals = extracted.capacitances(CASES / "cell.spice", "cell")
    with pytest.raises(ExtractedError, match="no net h"):
        extracted.node_loads(totals, {"h": ("h",)})


@pytest.mark.parametrize("body, message", [
    ("Cw0 a VSS\n", "two nodes and a value"),
    ("Cw0 a VSS lots\n", "not a number"),
    ("Cw0 a VSS -1f\n", "negative"),
    ("Q0 a b c npn\n", "unreadable"),
    ("this is not spice\n", "unreadable"),
])
def test_a_garbled_netlist_fails(tmp_path, body, message):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a VSS\nCw9 a VSS 1f\n" + body + ".ends cell\n")
    with pytest.raises(ExtractedError, match=message):
        extracted.capacitances(path, "cell")


def test_a_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(ExtractedError):
        extracted.capacitances(tmp_path / "absent.spice", "cell")
    with pytest.raises(ExtractedError, match="no subcircuit"):
        extracted.capacitances(CASES / "cell.spice", "other")
    path = tmp_path / "open.spice"
    path.write_text(".subckt cell a VSS\nCw0 a VSS 1f\n")
    with pytest.raises(ExtractedError, match="no .ends"):
        extracted.capacitances(path, "cell")
    path.write_text(".subckt cell a VSS\nX0 a VSS sg13_lv_nmos w=1u l=1u\n.ends cell\n")
    with pytest.raises(ExtractedError, match="no wiring"):
        extracted.capacitances(path, "cell")
