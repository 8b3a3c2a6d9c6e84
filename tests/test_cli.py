from pathlib import Path

from dowse import cli

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "capmult_m9.toml"


def test_netlist_command_writes_both_cells(tmp_path):
    assert cli.main(["netlist", str(DESIGN), str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "capmult_caps.spice", "capmult_followers.spice"]


def test_unknown_command_is_refused(capsys):
    assert cli.main(["sweep"]) == 2
    assert "usage" in capsys.readouterr().err


def test_no_command_is_refused():
    assert cli.main([]) == 2
