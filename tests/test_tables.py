import json

import numpy as np
import pytest

from dowse.devices import sweep, tables
from dowse.simulation import spice
from dowse.kit import KitError
from dowse.devices.lookup import Lookup
from dowse.devices.tables import TableError

# An off-grid point: L between 0.5 and 1 um, every voltage between two grid values
LENGTH_UM = 0.7
VGS, VDS, VSB = 0.455, 0.37, 0.22
FIGURES = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "vth": "vth", "vdsat": "vdss"}


def direct_op(device, process, temp, folder, length=LENGTH_UM, bias=(VGS, VDS, VSB)):
    """One instance at the off-grid point, read from an ngspice operating point."""
    model = tables.DEVICES[device]
    sign = 1 if device == "nmos" else -1
    name = f"n.x1.n{model}"
    vgs, vds, vsb = bias
    lines = [
        f"* {model} at one off-grid point",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"vg g 0 {sign * vgs:g}",
        f"vd d 0 {sign * vds:g}",
        f"vb b 0 {-sign * vsb:g}",
        f"x1 d g 0 b {model} w={tables.FINGER_UM:g}u l={length}u ng=1",
        ".control", "op",
    ]
    for key, value in FIGURES.items():
        lines += [f"let {key} = @{name}[{value}]", f'echo "{key} = $&{key}"']
    lines += [f"let cgg = @{name}[cgg] + @{name}[cgsol] + @{name}[cgdol]", 'echo "cgg = $&cgg"']
    lines += [".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", folder, [*FIGURES, "cgg"])


# Built tables

@pytest.mark.parametrize("device", sorted(tables.DEVICES))
@pytest.mark.parametrize("process, temp", tables.SWEEPS)
def test_every_table_loads(device, process, temp):
    table = tables.load(device, process, temp)
    assert np.all(table.data["id"][:, :, :, -1] > 0)
    assert np.all(table.data["cgg"] > 0)


def errors_against_ngspice(device, process, temp, folder, length, bias=(VGS, VDS, VSB)):
    direct = direct_op(device, process, temp, folder, length, bias)
    lookup = Lookup.at(device, process, temp)
    vgs, vds, vsb = bias
    errors = {}
    for figure in (*FIGURES, "cgg"):
        looked_up = lookup(figure, length, vgs=vgs, vds=vds, vsb=vsb)
        scale = tables.FINGER_UM if figure in tables.PER_UM else 1.0
        errors[figure] = round(looked_up * scale / direct[figure] - 1, 4)
    return errors


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", -40)])
def test_lookup_against_ngspice(device, process, temp, tmp_path):
    errors = errors_against_ngspice(device, process, temp, tmp_path, LENGTH_UM)
    assert all(abs(error) <= 0.02 for error in errors.values()), errors


@pytest.mark.xfail(strict=True, reason="listed miss: between 0.13 and 0.2 um the L spline is up to 6% off")
def test_lookup_against_ngspice_short(tmp_path):
    errors = errors_against_ngspice("nmos", "tt", 27, tmp_path, 0.16, (0.3, 0.3, 0.15))
    assert all(abs(error) <= 0.02 for error in errors.values()), errors


def test_pmos_tables_hold_magnitudes():
    lookup = Lookup.at("pmos", "tt", 27)
    assert lookup("id", 1.0, vgs=0.8, vds=0.6) > 1e-6
    assert 0.2 < lookup("vth", 1.0, vgs=0.8, vds=0.6) < 0.6


def test_body_effect_raises_vth():
    for device in tables.DEVICES:
        lookup = Lookup.at(device, "tt", 27)
        assert lookup("vth", 1.0, vgs=0.6, vds=0.6, vsb=0.6) > lookup("vth", 1.0, vgs=0.6, vds=0.6) + 0.02


# Damaged files

def copy_of(folder, device="nmos", process="tt", temp=27):
    table = tables.load(device, process, temp)
    tables.save(table, folder, "test")
    return folder / tables.file_name(device, process, temp)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="missing; run 'make tables'"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_garbled_table(tmp_path):
    (tmp_path / "nmos_tt_27.npz").write_bytes(b"PK\x03\x04 not a table at all")
    with pytest.raises(TableError, match="cannot be read"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_without_a_quantity(tmp_path):
    path = copy_of(tmp_path)
    with np.load(path) as stored:
        content = {key: stored[key] for key in stored.files if key != "gds"}
    np.savez(path, **content)
    with pytest.raises(TableError, match="has no 'gds'"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_of_another_shape(tmp_path):
    path = copy_of(tmp_path)
    with np.load(path) as stored:
        content = {key: stored[key] for key in stored.files}
    content["gm"] = content["gm"][:, :, :, :-1]
    np.savez(path, **content)
    with pytest.raises(TableError, match="'gm' is float32"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_with_a_nan(tmp_path):
    path = copy_of(tmp_path)
    with np.load(path) as stored:
        content = {key: stored[key] for key in stored.files}
    content["cgg"][1, 2, 3, 4] = np.nan
    np.savez(path, **content)
    with pytest.raises(TableError, match="non-finite"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_on_another_grid(tmp_path):
    path = copy_of(tmp_path)
    with np.load(path) as stored:
        content = {key: stored[key] for key in stored.files}
    content["axis_vsb"] = np.array([0.0, 0.15, 0.3, 0.45, 0.6])
    np.savez(path, **content)
    with pytest.raises(TableError, match="another vsb grid"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_of_another_corner(tmp_path):
    path = copy_of(tmp_path)
    path.rename(tmp_path / "nmos_ss_27.npz")
    with pytest.raises(TableError, match="holds"):
        tables.load("nmos", "ss", 27, tmp_path)


def test_other_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        tables.kit_version("nokit")


def test_version_follows_the_kit():
    assert tables.kit_version().startswith("ihp-sg13g2-")
    assert tables.default_folder().name == tables.kit_version()


# Deck and sweep

def test_deck_has_one_instance_per_length_and_bulk():
    deck = tables.deck("pmos", "ss", -40)
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == len(tables.L_UM) * len(tables.VSB_V)
    assert all(" m=" not in line for line in instances)
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert ".temp -40" in deck
    assert "dc vg 0 -1.32 -0.01" in deck


@pytest.mark.parametrize("device, process", [("nfet", "tt"), ("nmos", "xx")])
def test_deck_unknown_names(device, process):
    with pytest.raises(TableError, match="unknown"):
        tables.deck(device, process, 27)


def test_assemble_needs_every_vds():
    with pytest.raises(TableError, match="9 plots, expected 10"):
        tables.assemble([{}] * 9, "nmos", "tt", 27)


def test_assemble_needs_the_grid():
    plots = [{"v(v-sweep)": np.linspace(0, 1.3, 131)}] * len(tables.VDS_V)
    with pytest.raises(TableError, match="does not match the grid"):
        tables.assemble(plots, "nmos", "tt", 27)


def test_assemble_needs_every_vector():
    plots = [{"v(v-sweep)": np.asarray(tables.VGS_V)}] * len(tables.VDS_V)
    with pytest.raises(TableError, match="no vector"):
        tables.assemble(plots, "nmos", "tt", 27)


def test_index_records_the_sweep():
    index = json.loads((tables.default_folder() / "index.json").read_text())
    assert index["version"] == tables.kit_version()
    assert index["points"] % (len(tables.L_UM) * len(tables.VSB_V) * len(tables.VDS_V) * tables.VGS_STEPS) == 0
    assert index["bytes"] < 150e6


def test_command_fails_without_the_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sweep.main(["--jobs", "1"]) == 1
    assert "does not exist" in capsys.readouterr().err
