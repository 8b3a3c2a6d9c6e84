import math
from pathlib import Path

import pytest

from dowse.simulation import loopdata
from dowse.simulation.loopdata import LoopDataError

CASES = Path(__file__).parent / "cases" / "loopdata"


def test_one_crossing_by_hand():
    # 1e4 / ((1 + jf/100 Hz)(1 + jf/20 MHz)) crosses near 1 MHz with 90 - atan(1/20) degrees
    found = loopdata.figures("t", CASES / "one_crossing.dat")
    assert found["t_fu_hz"] == pytest.approx(1e6, rel=0.01)
    assert found["t_pm_deg"] == pytest.approx(90 - math.degrees(math.atan(1 / 20)), abs=0.1)
    assert found["t_crossings"] == 1
    assert found["t_worst_hz"] == found["t_fu_hz"]


def test_resonance_reads_every_crossing():
    # the same loop with a peak of Q = 40 at 30 MHz comes back above unity and crosses twice more
    found = loopdata.figures("t", CASES / "resonance.dat")
    assert found["t_crossings"] == 3
    assert found["t_fu_hz"] == pytest.approx(1e6, rel=0.01)
    assert found["t_pm_deg"] < 0
    assert found["t_worst_hz"] == pytest.approx(3e7, rel=0.1)


@pytest.mark.parametrize("name, message", [
    ("garbled.dat", "not a number"), ("two_columns.dat", "columns"), ("falling_frequency.dat", "rising"),
    ("single_point.dat", "fewer than two"), ("never_crosses.dat", "does not cross"), ("nothing.dat", "No such"),
])
def test_bad_data_fails(name, message):
    with pytest.raises(LoopDataError, match=message):
        loopdata.figures("t", CASES / name)


def test_main_prints_each_loop(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert loopdata.main(["a=one_crossing.dat", "b=resonance.dat"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("a_pm_deg = ") and "b_crossings = 3" in lines


@pytest.mark.parametrize("argument", ["one_crossing.dat", "9a=one_crossing.dat", "a=", "a=garbled.dat"])
def test_main_fails_on_a_bad_argument(capsys, monkeypatch, argument):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert loopdata.main([argument]) == 1
    assert "loopdata:" in capsys.readouterr().err
