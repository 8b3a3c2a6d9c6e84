import io
from pathlib import Path

import pytest

from dowse import cli, kit
from dowse.cells import a1, common, gate
from dowse.cells.common import Row
from dowse.cells.gate import GateError

DESIGN = "designs/capmult_m9.toml"
CASES = Path("tests/cases/gate")
GAIN_KEY = "dowse:predict:a1_gain"


def printed(rows) -> str:
    out = io.StringIO()
    common.print_rows(rows, out)
    return out.getvalue()


def pending(*keys) -> str:
    return "".join(f"{key}  listed miss\n" for key in keys)


def flagged(reasons, key) -> bool:
    return any(reason.startswith(f"{key}:") for reason in reasons)


# A1's open-loop gain held to the model's own prediction, just inside and just past its tolerance

@pytest.fixture(scope="module")
def sizes(design):
    return a1.design_sizes(design)


@pytest.fixture(scope="module")
def gains(design, sizes):
    return {name: figures.gain_db for name, figures in a1.corner_figures(design, sizes).items()}


def gain_table(design, sizes, gains, past: float) -> str:
    """The comparison of a printout with every gain on its prediction but tt's, which lies past
    (positive) or inside (negative) the tolerance by the given margin."""
    lines = []
    for name, gain in gains.items():
        if name == "tt":
            gain += a1.GAIN_TOLERANCE_DB + past
        lines.append(f"a1 {name}: a1_gain_db={gain:.6f}")
        # the comparison asks for bench a1thd at every corner; its row holds here
        lines.append(f"a1thd {name}: a1_thd_pct=0.1")
    runs = common.read_runs("\n".join(lines) + "\n", a1.SIM_LINE)
    return printed(a1.compare(design, sizes, runs))


@pytest.fixture(scope="module")
def missing(design, sizes, gains):
    return gain_table(design, sizes, gains, 0.01)


@pytest.fixture(scope="module")
def holding(design, sizes, gains):
    return gain_table(design, sizes, gains, -0.01)


def test_model_tables_carry_the_key(missing, holding):
    gains = [row for row in gate.read_table(missing) if row.key == GAIN_KEY]
    assert [row.holds for row in gains] == [name != "tt" for name in kit.CORNERS]
    assert all(row.holds for row in gate.read_table(holding))
    assert {row.key for row in gate.read_table(missing) + gate.read_table(holding)} == {GAIN_KEY,
                                                                                        "dowse:sizing:a1_thd"}


def test_miss_past_the_tolerance_without_its_pending_row_fails(missing):
    reasons = gate.gate({"schematic": missing}, pending("dowse:predict:a1_t1_margin", "dowse:predict"))
    assert flagged(reasons, GAIN_KEY) and len(reasons) == 1


@pytest.mark.parametrize("key", [GAIN_KEY, "dowse:predict:*", "dowse:predict:a1_*", "*:predict:a1_gain"])
def test_miss_with_its_pending_row_passes(missing, key):
    assert gate.gate({"schematic": missing}, pending(key)) == []


def test_pending_row_whose_rows_all_hold_fails(holding):
    reasons = gate.gate({"schematic": holding}, pending(GAIN_KEY))
    assert flagged(reasons, GAIN_KEY) and "dropped" in reasons[0]
    assert gate.gate({"schematic": holding}, pending()) == []


@pytest.mark.parametrize("order", [("schematic", "extracted"), ("extracted", "schematic")])
def test_one_view_missing_keeps_the_key_a_miss(missing, holding, order):
    texts = {"schematic": holding, "extracted": missing}
    tables = {name: texts[name] for name in order}
    assert gate.gate(tables, pending(GAIN_KEY)) == []
    assert flagged(gate.gate(tables, pending()), GAIN_KEY)


def test_command_on_printed_tables(missing, holding, tmp_path, capsys):
    for name, text in (("schematic", holding), ("extracted", missing)):
        (tmp_path / f"compare_{name}.txt").write_text(text)
    (tmp_path / "pending").write_text(pending(GAIN_KEY))
    tables = [str(tmp_path / "compare_schematic.txt"), str(tmp_path / "compare_extracted.txt")]
    assert cli.main(["gate", "--pending", str(tmp_path / "pending"), *tables]) == 0

    (tmp_path / "pending").write_text(pending("dowse:predict:a1_fu"))
    assert cli.main(["gate", "--pending", str(tmp_path / "pending"), *tables]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"dowse gate: {GAIN_KEY}:")


# Tables read back

def test_printed_rows_read_back():
    rows = [Row("tt", "error of H at the DC level within its budget, deg", "5.50", "5.87", False, "5.50",
                "dowse:sizing:a1_phase_budget"),
            Row("slow_cold", "A2 term at 100 Hz, nS", "0.0441", "-0.0279", True, "0.0444", "dowse:predict:a2_term"),
            Row("fast_hot", "input range covers the swing, V", "0.257-0.657", "0.207-1.021", True, "0.257-0.657",
                "dowse:sizing:a1_input_range")]
    assert gate.read_table(printed(rows)) == rows
    single = [Row(row.corner, row.figure, row.predicted, row.simulated, row.holds, key=row.key) for row in rows]
    assert gate.read_table(printed(single)) == single


def test_failed_run_fails_even_when_everything_is_pending():
    rows = [Row("tt", "run", "", "a1loop tt: the command of bench a1loop exited with 1", False),
            Row("tt", "fu at the DC level, MHz", "0.64-0.65", "0.61", False, key="dowse:predict:a1_fu")]
    read = gate.read_table(printed(rows))
    assert read[0].key == "" and not read[0].holds
    reasons = gate.gate({"table": printed(rows)}, pending("dowse:predict:*", "*:*:*"))
    assert len(reasons) == 1 and "failed run" in reasons[0]


def test_case_table_passes_with_its_pending_list():
    assert gate.gate({"table": (CASES / "table.txt").read_text()}, (CASES / "pending").read_text()) == []


@pytest.mark.parametrize("old, new", [
    ("86.6  holds", "86.6"),
    ("86.6  holds", "86.6  maybe"),
    ("5.46  MISS", "5.46x  MISS"),
    ("slow_cold ", "nowhere   "),
    ("dowse:predict:a2_gain", "a2_gain"),
    ("dowse:predict:a2_gain", "dowse:predict:a2_*"),
    ("corner ", "corners"),
    ("# a printed", "a printed"),
    ("tt: A2 term", "xx: A2 term"),
])
def test_garbled_table_fails(old, new):
    text = (CASES / "table.txt").read_text()
    assert old in text
    with pytest.raises(GateError):
        gate.read_table(text.replace(old, new, 1))
    assert gate.gate({"table": text.replace(old, new, 1)}, (CASES / "pending").read_text())


@pytest.mark.parametrize("text", [
    (CASES / "garbled.txt").read_text(),
    (CASES / "no_rows.txt").read_text(),
    "",
    (CASES / "table.txt").read_text() * 2,
])
def test_garbled_or_empty_case_fails(text):
    with pytest.raises(GateError):
        gate.read_table(text)
    reasons = gate.gate({"table": text}, (CASES / "pending").read_text())
    assert len(reasons) == 1 and reasons[0].startswith("table:")


def test_no_table_fails():
    assert gate.gate({}, "") == ["no table"]


# Pending list

@pytest.mark.parametrize("key, row_key, covered", [
    ("dowse:predict:a2_fu", "dowse:predict:a2_fu", True),
    ("dowse:predict:*", "dowse:predict:a2_fu", True),
    ("dowse:predict:a1_*", "dowse:predict:a2_fu", False),
    ("dowse:predict", "dowse:predict:a2_fu", False),
    ("dowse:predict:a2_fu", "dowse:predict:a2_fu_low", False),
    ("dowse:sizing:a2_fu", "dowse:predict:a2_fu", False),
])
def test_covers(key, row_key, covered):
    assert gate.covers(key, row_key) is covered


def test_pending_keys_without_rows_are_not_judged():
    text = (CASES / "table.txt").read_text()
    keys = (CASES / "pending").read_text() + pending("dowse:sizing:a2_fu", "capmult:spec:*")
    assert gate.gate({"table": text}, keys) == []


def test_project_pending_list_reads():
    keys = gate.read_pending(Path("signoff/pending").read_text())
    assert "dowse:predict:a1_t1_margin" in keys


@pytest.mark.parametrize("text", [
    (CASES / "pending_garbled").read_text(),
    "dowse:predict:a2_fu\n",
    "dowse predict a2_fu  no colon\n",
])
def test_garbled_pending_list_fails(text):
    with pytest.raises(GateError):
        gate.read_pending(text)
    reasons = gate.gate({"table": (CASES / "table.txt").read_text()}, text)
    assert len(reasons) == 1 and reasons[0].startswith("pending list:")


def test_missing_files_fail(tmp_path, capsys):
    table = str(CASES / "table.txt")
    assert cli.main(["gate", "--pending", str(CASES / "pending"), table]) == 0
    assert cli.main(["gate", "--pending", str(tmp_path / "pending"), table]) == 1
    assert cli.main(["gate", "--pending", str(CASES / "pending"), table, str(tmp_path / "compare.txt")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2 and all("cannot be read" in line for line in lines)
