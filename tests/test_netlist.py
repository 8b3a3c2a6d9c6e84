from collections import Counter
from pathlib import Path

import pytest

from dowse import spec
from dowse.cells import followers
from dowse.layout.floorplan import FOLLOWER_NETS

DESIGN = Path(__file__).parents[1] / "designs" / "capmult_m9.toml"
SOURCE = "designs/capmult_m9.toml"
CMIM_FF_PER_UM2 = 1.5


def load():
    return spec.load(DESIGN)


def load_substrate(folder):
    path = folder / "design.toml"
    path.write_text(DESIGN.read_text().replace('follower_well = "isolated"', 'follower_well = "substrate"'))
    return spec.load(path)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def subckt(text):
    return next(line.split() for line in text.splitlines() if line.startswith(".subckt"))


def value_um(word, key):
    name, value = word.split("=")
    assert name == key and value.endswith("u")
    return float(value[:-1])


# Capacitor array

def test_caps_units():
    lines = instances(followers.caps(load(), SOURCE))
    assert Counter(line[1] for line in lines) == {"vc": 2, "vr": 2}
    for line in lines:
        assert line[2:] == ["VSS", "cap_cmim", "w=57.735u", "l=57.735u"]


def test_caps_per_net():
    total = Counter()
    for line in instances(followers.caps(load(), SOURCE)):
        area = value_um(line[4], "w") * value_um(line[5], "l")
        total[line[1]] += area * CMIM_FF_PER_UM2 / 1000
    assert total["vc"] == pytest.approx(10.0, rel=0.01)
    assert total["vr"] == pytest.approx(10.0, rel=0.01)


def test_caps_ports():
    assert subckt(followers.caps(load(), SOURCE)) == [".subckt", "capmult_caps", "vc", "vr", "VSS"]


# Follower row

def test_follower_counts():
    lines = instances(followers.followers(load(), SOURCE))
    roles = Counter(line[0][1:].split("_")[0] for line in lines)
    assert roles == {"M1": 1, "MR": 1, "M2": 9}


def test_no_multiplier():
    text = followers.followers(load(), SOURCE)
    assert not any(" m=" in line for line in text.splitlines() if line.startswith("X"))


def test_follower_sizes():
    for line in instances(followers.followers(load(), SOURCE)):
        hand = load().hand
        assert line[5:] == ["sg13_lv_nmos", f"w={hand.follower_w_um:g}u", f"l={hand.follower_l_um:g}u",
                            f"ng={hand.follower_fingers}"]


def test_follower_nets():
    for line in instances(followers.followers(load(), SOURCE)):
        role = line[0][1:].split("_")[0]
        drain, source = FOLLOWER_NETS[role]
        assert line[1:5] == [drain, "g", source, "bw"]


def test_follower_ports():
    ports = subckt(followers.followers(load(), SOURCE))[2:]
    assert ports == ["g", "x", "xr", "vc", "s2", "vr", "bw", "VDD", "VSS"]


def test_substrate_bulk(tmp_path):
    text = followers.followers(load_substrate(tmp_path), SOURCE)
    assert all(line[4] == "VSS" for line in instances(text))
    assert subckt(text)[2:] == ["g", "x", "xr", "vc", "s2", "vr", "VSS"]


# Written files

def test_main_writes_both(tmp_path):
    assert followers.main([str(DESIGN), str(tmp_path / "netlist")]) == 0
    design = load()
    for cell, writer in followers.CELLS.items():
        written = (tmp_path / "netlist" / f"{cell}.spice").read_text()
        assert written == writer(design, DESIGN.as_posix())
