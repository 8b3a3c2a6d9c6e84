"""NFL2 loop gain simulated by Middlebrook's double injection, beside the dowse.loops prediction."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from dowse import kit, margins, spec
from dowse.equations import core, headroom, loops
from dowse.simulation import spice
from dowse.cells.followers import um
from dowse.simulation.injection import (DATA_NAME, LoopSimError, injection_runs, middlebrook, read_injection,
                                       sampled_margin)

PROJECT_ROOT = Path(__file__).resolve().parents[3]
DESIGN = PROJECT_ROOT / "designs" / "capmult_m9.toml"
RUN_FOLDER = PROJECT_ROOT / "build" / "loopsim"
CORNERS = ("tt", "slow_cold")

# Bench A1 and its compensation. Rc·Cc sits on the tt follower pole (173 kHz), T2 crosses
# near 1.5 MHz, and the Rc·Cg pole at 2.7 MHz takes 29 degrees of the margin there, so a
# factor of 2 in Cg or gm1 moves the predicted crossover or margin past the test's tolerance.
GM_A1 = 225e-6
CC = 20e-12
RC = 46e3
RO = 100e6

IP_LEVEL = 0.374
VC_SETTLED = 1e-3

START_HZ = 1.0
STOP_HZ = 100e6
POINTS_PER_DECADE = 50


# Operating point

def x_level(sizes: core.CoreSizes, corner: kit.Corner) -> float:
    """Node x of the folded core, two VSDsat of the IX device below VDD as in dowse.headroom."""
    ix = core.operating_point(core.lookups(corner)["pmos"], sizes.ix, headroom.SATURATION_VDS)
    return corner.vdd - 2 * ix.vdsat


def follower_point(sizes: core.CoreSizes, corner: kit.Corner) -> core.Point:
    """One follower unit with its source at IP_LEVEL and its bulk on its source."""
    nmos = core.lookups(corner)["nmos"]
    return core.operating_point(nmos, sizes.follower, x_level(sizes, corner) - IP_LEVEL, 0.0)


# Deck

def deck(design: spec.DesignSpec, corner: kit.Corner) -> str:
    sizes = core.first_sizes(design)
    hand = design.hand
    size = f"w={um(hand.follower_w_um)} l={um(hand.follower_l_um)} ng={hand.follower_fingers}"
    side = um(design.cmim_side_um)
    x = x_level(sizes, corner)
    gate = IP_LEVEL + follower_point(sizes, corner).vgs

    lines = [f"* NFL2 loop gain by Middlebrook injection at the gate line, {corner.name}"]
    lines += kit.model_lines(corner)
    lines += [f".temp {corner.temp:g}", ""]

    # follower row, each bulk on its own source
    lines.append("XM1 x g vc vc sg13_lv_nmos " + size)
    lines.append("XMR x g vr vr sg13_lv_nmos " + size)
    for unit in range(1, sizes.m + 1):
        lines.append(f"XM2_{unit} x g s2 s2 sg13_lv_nmos {size}")

    # base capacitors and sinks
    for net, prefix in (("vc", "XC"), ("vr", "XCR")):
        for unit in range(1, hand.capacitor_units + 1):
            lines.append(f"{prefix}{unit} {net} 0 cap_cmim w={side} l={side}")
    lines.append(f"IB vc 0 DC {sizes.ib:g}")
    lines.append(f"IBR vr 0 DC {sizes.ib:g}")

    # x, ideal A2 and IP
    lines.append(f"VX x 0 DC {x:.4f}")
    lines.append("EA2 s2 0 vc 0 1")
    lines.append(f"VIP ip 0 DC {IP_LEVEL:g}")

    # A1 and its compensation on node a
    lines.append(f"GA1 0 a ip vc {GM_A1:g}")
    lines.append(f"RO a 0 {RO:g}")
    lines.append(f"RC a comp {RC:g}")
    lines.append(f"CC comp 0 {CC:g}")

    # cut between a (return) and g (forward): VINJ in series, IINJ into the junction j
    lines.append("VINJ j a DC 0 AC 1")
    lines.append("VSENSE j g DC 0")
    lines.append("IINJ 0 j DC 0 AC 0")
    lines.append(f".nodeset v(g)={gate:.4f}")

    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    lines += [
        "",
        ".control",
        "op",
        "let vc_dc = v(vc)",
        'echo "vc_dc = $&vc_dc"',
        *injection_runs(sweep, "-v(a)/v(j)", "vinj", "iinj", "i(vinj)/i(vsense)"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Simulation and prediction

def measure(corner: kit.Corner, folder: Path, design: spec.DesignSpec | None = None) -> loops.Margin:
    """Simulated crossover and phase margin of T2 at one corner."""
    design = spec.load(DESIGN) if design is None else design
    folder = Path(folder)

    # a file left by an earlier run must never pass for this one
    (folder / DATA_NAME).unlink(missing_ok=True)
    figures = spice.run(deck(design, corner), folder, ["vc_dc", "points"])

    if abs(figures["vc_dc"] - IP_LEVEL) > VC_SETTLED:
        raise LoopSimError(f"{corner.name}: v(vc) settled at {figures['vc_dc']:.4f} V, "
                           f"not at v(IP) = {IP_LEVEL} V, see {folder}")
    frequency, tv, ti = read_injection(folder / DATA_NAME, int(figures["points"]))
    return sampled_margin(frequency, middlebrook(tv, ti))


def model(corner: kit.Corner, design: spec.DesignSpec | None = None) -> loops.LoopModel:
    design = spec.load(DESIGN) if design is None else design
    sizes = core.first_sizes(design)
    unit = follower_point(sizes, corner)

    # The bench ties every bulk to its own source, so gmb drops out.
    return loops.LoopModel(
        gm_a1=GM_A1,
        cc=CC,
        rc=RC,
        cg=(sizes.m + 2) * unit.cgg,
        gm1=unit.gm,
        c=sizes.base_f * kit.CAP_FACTOR[corner.cap],
        m=sizes.m,
        gmb1=0.0,
        ro_a1=RO,
    )


def predict(corner: kit.Corner, design: spec.DesignSpec | None = None) -> loops.Margin:
    """Crossover and phase margin of T2 that dowse.loops gives for the bench."""
    return loops.t2_margin(model(corner, design))


# Report

def line(name: str, predicted: loops.Margin, simulated: loops.Margin) -> str:
    text = (f"{name}: crossover {predicted.crossover_hz / 1e6:.3f} MHz predicted, "
            f"{simulated.crossover_hz / 1e6:.3f} MHz simulated; margin "
            f"{predicted.margin_deg:.1f} deg predicted, {simulated.margin_deg:.1f} deg simulated")
    notes = margins.notes(name, {"predicted T2": predicted, "simulated T2": simulated})
    return "\n".join([text, *notes])


def main(argv=None):
    parser = argparse.ArgumentParser(description="NFL2 loop gain, dowse.loops against ngspice")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--folder", type=Path, default=RUN_FOLDER)
    parser.add_argument("--corners", nargs="+", choices=sorted(kit.CORNERS), default=list(CORNERS))
    args = parser.parse_args(argv)

    design = spec.load(args.design)
    for name in args.corners:
        corner = kit.CORNERS[name]
        print(line(name, predict(corner, design), measure(corner, args.folder / name, design)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
