import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dowse import kit, spec
from dowse.equations import loops
from dowse.study import loopsim
from dowse.study.loopsim import LoopSimError
from dowse.simulation.injection import closed_loop

# the behavioural A1 of the deck was tuned on the first 10/4 um follower units
DESIGN = Path(__file__).parent / "cases" / "designs" / "followers_10x4.toml"

CROSSOVER_TOLERANCE = 0.10
MARGIN_TOLERANCE_DEG = 5.0


def load():
    return spec.load(DESIGN)


def agrees(predicted: loops.Margin, simulated: loops.Margin) -> bool:
    return (abs(simulated.crossover_hz / predicted.crossover_hz - 1) <= CROSSOVER_TOLERANCE
            and abs(simulated.margin_deg - predicted.margin_deg) <= MARGIN_TOLERANCE_DEG)


def figures(predicted: loops.Margin, simulated: loops.Margin) -> str:
    return (f"crossover {predicted.crossover_hz:.4g} Hz predicted, {simulated.crossover_hz:.4g} Hz "
            f"simulated; margin {predicted.margin_deg:.2f} deg predicted, "
            f"{simulated.margin_deg:.2f} deg simulated")


# Middlebrook combination

def injections(loop, ratio):
    """Tv and Ti of a loop T at a cut whose source to load impedance ratio is ratio."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


def test_middlebrook_recovers_known_loop():
    frequency = np.logspace(0, 8, 81)
    s = 2j * math.pi * frequency
    loop = 2e4 / ((1 + s / (2 * math.pi * 100)) * (1 + s / (2 * math.pi * 3e6)))
    ratio = (0.3 + 2j) * (1 + s / (2 * math.pi * 1e5))
    tv, ti = injections(loop, ratio)

    assert not np.allclose(tv, loop)
    assert not np.allclose(ti, loop)
    assert np.allclose(loopsim.middlebrook(tv, ti), loop, rtol=1e-9)


def test_middlebrook_scalar():
    tv, ti = injections(5 - 3j, 0.1 + 0.4j)
    assert loopsim.middlebrook(tv, ti) == pytest.approx(5 - 3j, rel=1e-12)


def test_middlebrook_ideal_cut_gives_tv():
    assert loopsim.middlebrook(12.0, 1e15) == pytest.approx(12.0, rel=1e-9)


@pytest.mark.parametrize("tv, ti", [(-1.0, -1.0), (1 + 2j, -3 - 2j)])
def test_middlebrook_zero_denominator(tv, ti):
    with pytest.raises(LoopSimError, match="zero"):
        loopsim.middlebrook(tv, ti)


@pytest.mark.parametrize("bad", [math.nan, math.inf, complex(1, math.nan)])
def test_middlebrook_not_finite(bad):
    with pytest.raises(LoopSimError, match="finite"):
        loopsim.middlebrook([1.0, bad], [2.0, 3.0])
    with pytest.raises(LoopSimError, match="finite"):
        loopsim.middlebrook([1.0, 2.0], [bad, 3.0])


def test_middlebrook_shapes():
    with pytest.raises(LoopSimError, match="shape"):
        loopsim.middlebrook([1.0, 2.0], [1.0, 2.0, 3.0])


# Deck

def test_deck_followers():
    design = load()
    text = loopsim.deck(design, kit.CORNERS["tt"])
    rows = [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert len(rows) == design.m + 2
    assert {row[0] for row in rows} == {"XM1", "XMR", *(f"XM2_{k}" for k in range(1, 10))}
    for name, drain, gate, source, bulk, model, *size in rows:
        assert (drain, gate, model) == ("x", "g", "sg13_lv_nmos")
        assert bulk == source
        hand = design.hand
        assert size == [f"w={hand.follower_w_um:g}u", f"l={hand.follower_l_um:g}u",
                        f"ng={hand.follower_fingers}"]
    assert " m=" not in text


def test_deck_capacitors_and_models():
    design = load()
    corner = kit.CORNERS["slow_cold"]
    text = loopsim.deck(design, corner)
    side = f"{design.cmim_side_um:g}u"
    caps = [line.split() for line in text.splitlines() if "cap_cmim" in line]
    assert sorted(tuple(row[1:]) for row in caps) == (
        [("vc", "0", "cap_cmim", f"w={side}", f"l={side}")] * 2
        + [("vr", "0", "cap_cmim", f"w={side}", f"l={side}")] * 2)
    for line in kit.model_lines(corner):
        assert line in text.splitlines()
    assert ".temp -40" in text.splitlines()


def test_deck_control_block_has_no_redirection():
    text = loopsim.deck(load(), kit.CORNERS["tt"])
    block = text[text.index(".control"):text.index(".endc")]
    assert ">" not in block and "<" not in block


# Bench constants

def test_zero_on_tt_follower_pole():
    model = loopsim.model(kit.CORNERS["tt"], load())
    zero_hz = 1 / (2 * math.pi * model.rc * model.cc)
    assert zero_hz == pytest.approx(model.follower_pole_hz, rel=0.01)
    assert model.rc == pytest.approx(
        loops.rc_on_follower_pole(model.gm1, model.gmb1, model.c, model.cc), rel=0.01)


def test_predicted_tt_loop():
    predicted = loopsim.predict(kit.CORNERS["tt"], load())
    assert 1.3e6 < predicted.crossover_hz < 1.7e6
    assert 50 < predicted.margin_deg < 75


@pytest.mark.parametrize("name, factor", [("cg", 2.0), ("cg", 0.5), ("gm1", 2.0), ("gm1", 0.5)])
def test_prediction_moves_with_factor_two(name, factor):
    model = loopsim.model(kit.CORNERS["tt"], load())
    changed = replace(model, **{name: factor * getattr(model, name)})
    assert not agrees(loops.t2_margin(model), loops.t2_margin(changed))


# Deck against prediction

@pytest.mark.parametrize("name", loopsim.CORNERS)
def test_deck_against_prediction(tmp_path, name):
    design = load()
    corner = kit.CORNERS[name]
    predicted = loopsim.predict(corner, design)
    simulated = loopsim.measure(corner, tmp_path, design)
    assert agrees(predicted, simulated), figures(predicted, simulated)


def test_doubled_gate_load_is_seen(tmp_path, monkeypatch):
    design = load()
    corner = kit.CORNERS["tt"]
    cg = loopsim.model(corner, design).cg
    writer = loopsim.deck

    def loaded(design, corner):
        return writer(design, corner).replace(".control", f"CEXTRA g 0 {cg:g}\n.control", 1)

    monkeypatch.setattr(loopsim, "deck", loaded)
    predicted = loopsim.predict(corner, design)
    simulated = loopsim.measure(corner, tmp_path, design)
    assert not agrees(predicted, simulated), figures(predicted, simulated)


# Garbled output

GOOD_ROWS = [
    " 1.00000000e+00  2.0e+04 -2.0e+02  9.0e+06 -1.0e+05",
    " 1.00000000e+01  1.9e+04 -2.0e+03  8.0e+06 -1.0e+06",
]
HEADER = " frequency       tv_real         tv_imag         ti_real         ti_imag"


def write(folder, lines):
    path = folder / loopsim.DATA_NAME
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_good_file(tmp_path):
    frequency, tv, ti = loopsim.read_injection(write(tmp_path, [HEADER, *GOOD_ROWS]), 2)
    assert frequency.tolist() == [1.0, 10.0]
    assert tv[1] == pytest.approx(1.9e4 - 2e3j)
    assert ti[0] == pytest.approx(9e6 - 1e5j)


@pytest.mark.parametrize("lines, points, message", [
    ([HEADER, GOOD_ROWS[0], " 1.0e+01  1.9e+04 -2.0e+03  8.0e+06"], 2, "line 3 has 4 columns"),
    ([HEADER.replace(" ti_imag", ""), *GOOD_ROWS], 2, "columns"),
    ([HEADER, *GOOD_ROWS], 3, "2 rows, ngspice reported 3"),
    ([HEADER, GOOD_ROWS[0], GOOD_ROWS[1].replace("1.9e+04", "nan")], 2, "not finite"),
    ([HEADER, GOOD_ROWS[0], GOOD_ROWS[1].replace("1.9e+04", "1.9e+0x")], 2, "not a row of numbers"),
    ([HEADER, GOOD_ROWS[1], GOOD_ROWS[0]], 2, "rising"),
])
def test_read_garbled_file(tmp_path, lines, points, message):
    with pytest.raises(LoopSimError, match=message):
        loopsim.read_injection(write(tmp_path, lines), points)


def test_read_missing_file(tmp_path):
    with pytest.raises(LoopSimError, match="No such file"):
        loopsim.read_injection(tmp_path / loopsim.DATA_NAME, 2)


def test_measure_refuses_garbled_run(tmp_path, monkeypatch):
    def garbled(deck, folder, figures):
        write(folder, [HEADER, GOOD_ROWS[0], GOOD_ROWS[1].rsplit(" ", 1)[0]])
        return {"vc_dc": loopsim.IP_LEVEL, "points": 2.0}

    monkeypatch.setattr(loopsim.spice, "run", garbled)
    with pytest.raises(LoopSimError, match="columns"):
        loopsim.measure(kit.CORNERS["tt"], tmp_path, load())


def test_measure_refuses_stale_file(tmp_path, monkeypatch):
    write(tmp_path, [HEADER, *GOOD_ROWS])

    def silent(deck, folder, figures):
        return {"vc_dc": loopsim.IP_LEVEL, "points": 2.0}

    monkeypatch.setattr(loopsim.spice, "run", silent)
    with pytest.raises(LoopSimError, match="No such file"):
        loopsim.measure(kit.CORNERS["tt"], tmp_path, load())


def test_measure_refuses_unsettled_loop(tmp_path, monkeypatch):
    def unsettled(deck, folder, figures):
        write(folder, [HEADER, *GOOD_ROWS])
        return {"vc_dc": loopsim.IP_LEVEL + 0.05, "points": 2.0}

    monkeypatch.setattr(loopsim.spice, "run", unsettled)
    with pytest.raises(LoopSimError, match="settled"):
        loopsim.measure(kit.CORNERS["tt"], tmp_path, load())


# The closed loop H = T/(1 + T) of a sampled loop

def integrator_loop(fu=1e6):
    frequency = np.logspace(0, 9, 361)
    return frequency, fu / (1j * frequency)


def test_closed_loop_of_an_integrator_by_hand():
    # H = 1/(1 + jf/fu): its lag at 100 kHz is atan(0.1), and |H| never passes one
    frequency, loop = integrator_loop()
    error, peak = closed_loop(frequency, loop, 100e3)
    assert error == pytest.approx(math.degrees(math.atan(0.1)), abs=1e-3)
    assert peak == pytest.approx(1.0, abs=1e-6)
    # a lead reads as a negative error, so the sense is kept
    lead, _ = closed_loop(frequency, np.conj(loop), 100e3)
    assert lead == pytest.approx(-error, abs=1e-3)


@pytest.mark.parametrize("at_hz", [0.5, 2e9])
def test_closed_loop_outside_the_sweep_fails(at_hz):
    frequency, loop = integrator_loop()
    with pytest.raises(LoopSimError, match="outside"):
        closed_loop(frequency, loop, at_hz)


def test_closed_loop_refuses_garbled_input():
    frequency, loop = integrator_loop()
    with pytest.raises(LoopSimError):
        closed_loop(frequency, loop[:-1], 100e3)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(LoopSimError):
        closed_loop(frequency, broken, 100e3)
