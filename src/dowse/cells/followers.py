"""SPICE netlists of the multiplier's cells, written from the design file."""

import argparse
import sys
from pathlib import Path

from dowse import spec
from dowse.layout.floorplan import FOLLOWER_NETS, follower_order

HEADER = "* {cell}: written by dowse.cells.followers from {source}, do not edit"


def um(value: float) -> str:
    return f"{value:g}u"


def caps(design: spec.DesignSpec, source: str) -> str:
    side = um(design.cmim_side_um)
    lines = [HEADER.format(cell="capmult_caps", source=source), ".subckt capmult_caps vc vr VSS"]
    for net, prefix in (("vc", "XC"), ("vr", "XCR")):
        for unit in range(1, design.hand.capacitor_units + 1):
            lines.append(f"{prefix}{unit} {net} VSS cap_cmim w={side} l={side}")
    lines.append(".ends capmult_caps")
    return "\n".join(lines) + "\n"


def followers(design: spec.DesignSpec, source: str) -> str:
    hand = design.hand
    size = f"w={um(hand.follower_w_um)} l={um(hand.follower_l_um)} ng={hand.follower_fingers}"
    bulk = hand.follower_bulk
    ports = "g x xr vc s2 vr bw VDD VSS" if bulk == "bw" else "g x xr vc s2 vr VSS"
    lines = [HEADER.format(cell="capmult_followers", source=source),
             f".subckt capmult_followers {ports}"]

    # one instance per unit, because m= on a subcircuit can be dropped
    for name in follower_order(design.m):
        if name.startswith("DUMMY"):
            continue
        drain, source_net = FOLLOWER_NETS[name.split("_")[0]]
        lines.append(f"X{name} {drain} g {source_net} {bulk} sg13_lv_nmos {size}")
    lines.append(".ends capmult_followers")
    return "\n".join(lines) + "\n"


CELLS = {"capmult_caps": caps, "capmult_followers": followers}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", type=Path)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    design = spec.load(args.design)
    args.folder.mkdir(parents=True, exist_ok=True)
    for cell, writer in CELLS.items():
        (args.folder / f"{cell}.spice").write_text(writer(design, args.design.as_posix()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
