import re
from dataclasses import replace
from pathlib import Path

import pytest

from dowse import cli, kit
from dowse.cells import common, sinks
from dowse.cells.a2 import within_factor
from dowse.cells.sinks import Plan, SinkError
from dowse.simulation import spice

DESIGN = "designs/capmult_m9.toml"
INSTANCE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+)u l=(\S+)u ng=(\d+)$")

# the study's devices, W/L in um and fingers (Booster of the regulated NMOS sinks, Topology and sizes)
STUDY = {"MPB1": (1, 8, 1), "MPB2": (1, 8, 1), "MPB3": (1, 8, 1), "MPB4": (1, 8, 1), "MPT": (1, 8, 1),
         "MNB2": (2.5, 8, 1), "MNB1": (1, 16, 1), "MNBD": (0.3, 8, 1), "MP1": (0.5, 8, 1), "MP2": (0.5, 8, 1),
         "MN1": (2, 16, 1), "MN2": (2, 16, 1), "MN3": (8, 8, 4), "MN4": (8, 8, 4), "MP5": (0.3, 12, 1),
         "MP6": (0.3, 12, 1), "MP7": (4, 8, 2), "MP8": (4, 8, 2), "MP9": (0.3, 12, 1), "MN10": (2, 16, 1)}

# The simulated conductance at the DC level is held to the model within this factor.
CONDUCTANCE_FACTOR = 3.0
BOTTOM_TOLERANCE_MV = 5.0


@pytest.fixture(scope="module")
def sizes(design):
    return sinks.design_sizes(design)


def cells(sizes):
    return (sizes.sink, sizes.ip_sink)


# Plan

@pytest.mark.parametrize("field", ["i_bias", "i_tail", "i_fold", "i_second", "bottom_vds", "cascode_gm_id",
                                   "pmos_bias_gm_id", "cc_side_um", "finger_um"])
@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), "10n", True])
def test_plan_refuses_bad_values(field, value):
    with pytest.raises(SinkError, match=field):
        Plan(**{field: value})


@pytest.mark.parametrize("length, holds", [(4.0, True), (3.99, False), (8.0, True)])
def test_cascode_at_least_4um(length, holds):
    if holds:
        Plan(cascode_l=length)
    else:
        with pytest.raises(SinkError, match="cascode L"):
            Plan(cascode_l=length)


@pytest.mark.parametrize("vds, holds", [(0.05, True), (0.049, False), (0.2, True), (0.201, False)])
def test_bottom_vds_range(vds, holds):
    if holds:
        Plan(bottom_vds=vds)
    else:
        with pytest.raises(SinkError, match="bottom VDS"):
            Plan(bottom_vds=vds)


def test_fold_must_exceed_half_the_tail():
    Plan(i_tail=10e-9, i_fold=5.01e-9)
    with pytest.raises(SinkError, match="fold sink"):
        Plan(i_tail=10e-9, i_fold=5e-9)


@pytest.mark.parametrize("ib, ik", [(0.0, 0.4e-6), (-0.4e-6, 0.4e-6), (0.4e-6, 0.0), (0.4e-6, float("nan"))])
def test_sink_current_must_be_positive(core, ib, ik):
    with pytest.raises(SinkError, match="sink current"):
        sinks.size(Plan(), replace(core, ib=ib, ik=ik))


def test_size_out_of_the_tables_raises(core):
    with pytest.raises(SinkError, match="gm/ID"):
        sinks.size(Plan(cascode_gm_id=60.0), core)


# Sizes

def test_currents_from_the_core(sizes, core):
    assert sizes.sink.current == pytest.approx(core.ib) == pytest.approx(0.4e-6)
    assert sizes.ip_sink.current == pytest.approx((core.m + 1) * core.ik) == pytest.approx(4e-6)
    for cell, first in ((sizes.sink, core.vc_sink), (sizes.ip_sink, core.ip_sink)):
        assert cell.bottom == first.bottom and cell.cascode == first.cascode


def test_sinks_as_the_study_drew_them(sizes):
    for cell, bottom, cascode in ((sizes.sink, (0.86, 1), (2.2, 1)), (sizes.ip_sink, (8.61, 4), (22.04, 11))):
        for name, (width, count) in (("MBOT", bottom), ("MCAS", cascode)):
            part = cell.part(name)
            assert part.width == pytest.approx(width, rel=0.01) and part.fingers == count, (cell.cell, name)
            assert part.device.l_um == 4.0


def test_boosters_as_the_study_drew_them(sizes):
    for cell in cells(sizes):
        found = {part.name: (part.width, part.device.l_um, part.fingers) for part in cell.parts[2:]}
        assert found == STUDY
        assert cell.cc.side_um == 12.0 and cell.cc.nets == ("g", "f2")


def test_fingers_of_about_2um(sizes):
    for cell in cells(sizes):
        for part in cell.parts:
            finger = part.width / part.fingers
            assert finger <= 2.6, (cell.cell, part.name)
            if part.width >= 3:
                assert finger >= 1.5, (cell.cell, part.name)


def test_booster_supply_by_design(sizes):
    for cell in cells(sizes):
        assert cell.plan.booster_supply == pytest.approx(90e-9)
        assert cell.plan.booster_supply <= sinks.BOOSTER_BUDGET == 140e-9
    Plan(i_second=70e-9)
    with pytest.raises(SinkError, match="140 nA"):
        Plan(i_second=70.1e-9)


def test_unknown_part(sizes):
    with pytest.raises(SinkError, match="no part"):
        sizes.sink.part("M99")


# Netlists

def instances(text):
    lines = [line for line in text.splitlines() if line.startswith("X")]
    return {line.split()[0]: line for line in lines}, len(lines)


@pytest.mark.parametrize("which", ["sink", "ip_sink"])
def test_netlist_has_every_part_once(sizes, which):
    cell = getattr(sizes, which)
    text = sinks.netlist(cell, DESIGN)
    assert text.splitlines()[1] == f".subckt {cell.cell} d vb vref ibst VDD VSS"
    assert text.splitlines()[-1] == f".ends {cell.cell}"
    found, count = instances(text)
    assert count == len(cell.parts) + 1
    assert set(found) == {f"X{part.name}" for part in cell.parts} | {"XCC"}
    assert " m=" not in text
    for part in cell.parts:
        match = INSTANCE.match(found[f"X{part.name}"])
        assert match, part.name
        assert match.group(2, 3, 4, 5) == part.nets
        assert float(match.group(7)) == pytest.approx(part.width)
        assert float(match.group(8)) == part.device.l_um and int(match.group(9)) == part.fingers
    assert found["XCC"] == "XCC g f2 cap_cmim w=12u l=12u"


def test_ports_reach_the_right_devices(sizes):
    cell = sizes.sink
    assert cell.part("MBOT").nets == ("a", "vb", "VSS", "VSS")
    assert cell.part("MCAS").nets == ("d", "g", "a", "VSS")
    assert cell.part("MP1").nets[1] == "a" and cell.part("MP2").nets[1] == "vref"
    # the bias current leaves the cell at ibst, pulled from the PMOS diode stack
    assert cell.part("MPB2").nets == ("ibst", "ibst", "pb1", "VDD")
    assert cell.part("MP9").nets[0] == "g" and cell.part("MN10").nets[0] == "g"


def test_cli_writes_both_cells(tmp_path):
    assert cli.main(["sinks", DESIGN, "--netlist", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["capmult_ip_sink.spice", "capmult_sink.spice"]
    assert (tmp_path / "capmult_sink.spice").read_text().startswith("* capmult_sink: written by dowse.cells.sinks")


def test_cli_fails_on_a_garbled_design(tmp_path, capsys):
    path = tmp_path / "design.toml"
    path.write_text("m = [nine\n")
    assert cli.main(["sinks", str(path), "--netlist", str(tmp_path / "out")]) == 1
    assert "dowse sinks:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# Model

def level(design, corner):
    return common.dc_rule(design).level(kit.CORNERS[corner].vdd)


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_model_at_every_corner(sizes, design, corner):
    for cell in cells(sizes):
        f = sinks.figures(cell, corner, level(design, corner))
        assert f.bottom_vds == 0.1
        assert 60 < f.gain_budgeted_db < f.gain_db < 100
        assert 0 < f.conductance < f.conductance_budgeted
        assert f.supply == pytest.approx(90e-9)


def test_conductance_follows_the_current(sizes, design):
    small = sinks.figures(sizes.sink, "tt", level(design, "tt")).conductance
    large = sinks.figures(sizes.ip_sink, "tt", level(design, "tt")).conductance
    assert 5 < large / small < 20


def test_model_refuses_a_bad_corner_or_level(sizes):
    with pytest.raises(SinkError, match="unknown corner"):
        sinks.figures(sizes.sink, "nokit_tt", 0.4)
    with pytest.raises(SinkError, match="no VDS"):
        sinks.figures(sizes.sink, "tt", 0.15)


# Second simulation of capmult_sink

REPLICA_FIGURES = ("rg_v",)
BENCH_FIGURES = ("bottom_mv", "supply_na", "g_ps")


def replica_deck(cell, corner_name):
    """The bottom gate level at which a replica whose drain an ideal loop holds at the bottom VDS
    carries the sink current, as the booster study set it."""
    corner = kit.CORNERS[corner_name]
    bottom = replace(cell.part("MBOT"), name="MREP", nets=("rd", "rg", "0", "0"))
    return "\n".join([
        f"* replica of the {cell.cell} bottom device, {corner_name}",
        *kit.model_lines(corner), f".temp {corner.temp:g}", ".option gmin=1e-15",
        f"iref 0 rd dc {cell.current:g}",
        *common.transistor_lines([bottom]),
        f"brg rg 0 v = max(0, min({corner.vdd:g}, 1e5*(v(rd)-{cell.plan.bottom_vds:g})))",
        "crg rg 0 1n",
        ".control", "op", "let rg = v(rg)", 'echo "rg_v = $&rg"', ".endc", ".end"]) + "\n"


def bench_deck(cell_path, corner_name, drain, gate):
    corner = kit.CORNERS[corner_name]
    return "\n".join([
        f"* capmult_sink at {corner_name}: bottom VDS, booster supply and output conductance at the DC level",
        *kit.model_lines(corner), f".temp {corner.temp:g}", ".option gmin=1e-15",
        f".include {Path(cell_path).resolve()}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vout out 0 dc {drain:.4f} ac 0",
        "vsense out d 0",
        f"vb vb 0 {gate:.6f}",
        "vref vref 0 0.1",
        "ibias ibst 0 dc 10n",
        "x1 d vb vref ibst vdd 0 capmult_sink",
        ".control", "option noinit", "op",
        "let bottom = v(x1.a) * 1e3", 'echo "bottom_mv = $&bottom"',
        "let supply = -i(vdd) * 1e9", 'echo "supply_na = $&supply"',
        "alter vout ac = 1",
        "ac lin 1 0.1 0.1",
        "let g = real(i(vsense)) * 1e12", 'echo "g_ps = $&g"',
        ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def bench(sizes, design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sinks")
    path = sinks.write(Path(DESIGN), folder / "netlist")[0]
    assert path.name == "capmult_sink.spice"
    runs = {}
    for corner in ("tt", "fast_hot_low"):
        gate = spice.run(replica_deck(sizes.sink, corner), folder / f"replica_{corner}", REPLICA_FIGURES)["rg_v"]
        drain = level(design, corner)
        found = spice.run(bench_deck(path, corner, drain, gate), folder / f"bench_{corner}", BENCH_FIGURES)
        runs[corner] = dict(found, rg_v=gate,
                            model=sinks.figures(sizes.sink, corner, drain).conductance * 1e12)
    return runs


# the replica levels of the booster study (replica_tt.sp, replica_fast_hot_low.sp), for the same device
STUDY_GATE = {"tt": 0.318347, "fast_hot_low": 0.237712}


@pytest.mark.parametrize("corner", ["tt", "fast_hot_low"])
def test_replica_level_is_the_studys(bench, corner):
    assert bench[corner]["rg_v"] == pytest.approx(STUDY_GATE[corner], abs=0.5e-3)


@pytest.mark.parametrize("corner", ["tt", "fast_hot_low"])
def test_bottom_vds_against_a_second_simulation(bench, corner):
    assert abs(bench[corner]["bottom_mv"] - 100.0) <= BOTTOM_TOLERANCE_MV


@pytest.mark.parametrize("corner", ["tt", "fast_hot_low"])
def test_booster_supply_in_a_second_simulation(bench, corner):
    assert 0 < bench[corner]["supply_na"] <= sinks.BOOSTER_BUDGET * 1e9


@pytest.mark.parametrize("corner", ["tt", "fast_hot_low"])
def test_conductance_against_a_second_simulation(bench, corner):
    run = bench[corner]
    assert within_factor(run["g_ps"], run["model"], CONDUCTANCE_FACTOR), run


def test_pmos_junction_only_at_125c(sizes, design, monkeypatch):
    hot = sinks.figures(sizes.sink, "fast_hot_low", level(design, "fast_hot_low"))
    cold = sinks.figures(sizes.sink, "tt", level(design, "tt"))
    monkeypatch.setattr(sinks, "JUNCTION_S_PER_UM", {})
    assert sinks.figures(sizes.sink, "fast_hot_low", level(design, "fast_hot_low")).gain > 2 * hot.gain
    assert sinks.figures(sizes.sink, "tt", level(design, "tt")).gain == cold.gain
