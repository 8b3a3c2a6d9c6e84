"""Wires, vias and port labels added with gdstk to a placed cell."""

import argparse
import json
import math
import sys
from pathlib import Path

import gdstk

from dowse.layout.floorplan import GRID, snap

LAYERS = {
    "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "metal5": (67, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
PIN = 2
TEXT = 25

CONT = 0.16
CONT_SPACE = 0.18
VIA1 = 0.19
VIA1_SPACE = 0.22
TOPVIA2 = 0.9


class RouteError(RuntimeError):
    pass


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_number, datatype=datatype))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port(cell, layer, name, x, y):
    """A small pin box and the net's name, on the metal that carries the net."""
    layer_number, _ = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x - 0.05), snap(y - 0.05)), (snap(x + 0.05), snap(y + 0.05)),
                             layer=layer_number, datatype=PIN))
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer_number, texttype=TEXT))


def steps(value: float) -> int:
    return round(value / GRID)


def row_of(cell, layer, x0, x1, y, size, space):
    """Cuts of one size in a row centred between x0 and x1, on the grid."""
    room, cut, gap = steps(x1 - x0), steps(size), steps(space)
    count = max(1, (room + gap) // (cut + gap))

    # An odd leftover cannot be split on the grid, so the extra step goes to the right.
    left = steps(x0) + (room - count * cut - (count - 1) * gap) // 2
    for index in range(count):
        start = (left + index * (cut + gap)) * GRID
        rect(cell, layer, start, y - size / 2, start + size, y + size / 2)


# capacitor array

def route_caps(cell, plan):
    side = plan["side"]
    gap = plan["gap"]
    half = plan["strap"] / 2
    pitch = side + gap
    middle = side + gap / 2
    far = 2 * side + gap

    rect(cell, "metal5", -0.6, -0.6, far + 0.6, far + 0.6)
    port(cell, "metal5", "VSS", 0.3, -0.3)

    # vc: C_1 and C_2 joined through the lower and right gaps
    rect(cell, "topmetal1", middle - half, -4.0, middle + half, middle + half)
    rect(cell, "topmetal1", middle - half, middle - half, far, middle + half)
    rect(cell, "topmetal1", side - 3.0, side / 2 - half, middle, side / 2 + half)
    rect(cell, "topmetal1", pitch + side / 2 - half, middle, pitch + side / 2 + half, pitch + 3.0)
    port(cell, "topmetal1", "vc", middle, -3.0)

    # vr: CR_2 through the left gap, then over the crossing on TopMetal2 down to CR_1
    rect(cell, "topmetal1", -4.0, middle - half, side - 1.0, middle + half)
    rect(cell, "topmetal1", side / 2 - half, middle, side / 2 + half, pitch + 3.0)
    square(cell, "topvia2", side - 2.0, middle, TOPVIA2)
    rect(cell, "topmetal2", side - 3.0, middle - half, pitch + 5.0, middle + half)
    rect(cell, "topmetal2", pitch + 3.0, side - 4.0, pitch + 5.0, middle + half)
    square(cell, "topvia2", pitch + 4.0, side - 3.0, TOPVIA2)
    port(cell, "topmetal1", "vr", -3.0, middle)


# follower row

GATE_BAR = (-0.62, -0.18)
GATE_METAL = (-0.53, -0.27)
GATE_TRACK = (-0.59, -0.21)
COLUMN = 0.26


def route_followers(cell, plan):
    tracks = plan["tracks"]
    half_track = plan["track_width"] / 2
    finger_width = plan["finger_width"]
    spans = {net: [math.inf, -math.inf] for net in list(tracks) + ["g"]}

    for device in plan["instances"]:
        if device["pcell"] != "nmos":
            continue
        stripes = device["shapes"]["metal1"]
        gates = device["shapes"]["gatpoly"]
        if len(stripes) != len(gates) + 1:
            raise RouteError(f"{device['name']}: {len(stripes)} contact stripes for {len(gates)} fingers")
        left, right = gates[0][0], gates[-1][2]

        # gate fingers joined under the row
        rect(cell, "gatpoly", left, GATE_BAR[0], right, GATE_BAR[1])
        for finger in gates:
            row_of(cell, "cont", finger[0] + 0.07, finger[2] - 0.07, sum(GATE_METAL) / 2, CONT, CONT_SPACE)
        drain, source = device["nets"]
        if device["role"] == "DUMMY":
            rect(cell, "metal1", stripes[0][0], GATE_METAL[0], stripes[-1][2], GATE_METAL[1])
            for stripe in stripes:
                rect(cell, "metal1", stripe[0], -1.5, stripe[2], 0.2)
            continue
        rect(cell, "metal1", left, GATE_METAL[0], right, GATE_METAL[1])

        row_of(cell, "via1", left + 0.2, right - 0.2, sum(GATE_METAL) / 2, VIA1, VIA1_SPACE)
        spans["g"] = [min(spans["g"][0], left), max(spans["g"][1], right)]

        for index, stripe in enumerate(stripes):
            net = drain if index % 2 else source
            centre = (stripe[0] + stripe[2]) / 2
            top = tracks[net]
            rect(cell, "metal1", centre - COLUMN / 2, finger_width - 1.0, centre + COLUMN / 2, top + 0.16)
            square(cell, "via1", centre, top, VIA1)
            spans[net] = [min(spans[net][0], centre), max(spans[net][1], centre)]

    # every track runs the whole row, ready for the wiring between cells
    row = [min(span[0] for span in spans.values()) - 0.2, max(span[1] for span in spans.values()) + 0.2]
    for net, y in tracks.items():
        rect(cell, "metal2", row[0], y - half_track, row[1], y + half_track)
        port(cell, "metal2", net, row[0] + 0.3, y)
    rect(cell, "metal2", spans["g"][0], GATE_TRACK[0], spans["g"][1], GATE_TRACK[1])
    port(cell, "metal2", "g", spans["g"][0] + 0.3, sum(GATE_TRACK) / 2)

    for device in plan["instances"]:
        if device["pcell"] == "ptap1":
            metal = device["shapes"]["metal1"][0]
            port(cell, "metal1", device["nets"][0], metal[0] + 0.3, (metal[1] + metal[3]) / 2)
        if device["pcell"] == "isolbox":
            ring = min(device["shapes"]["metal1"], key=lambda box: (box[1], box[0] - box[2]))
            port(cell, "metal1", "VDD", ring[0] + 2.0, (ring[1] + ring[3]) / 2)


ROUTERS = {"capmult_caps": route_caps, "capmult_followers": route_followers}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("placed", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    plan = json.loads(args.placed.with_suffix(".json").read_text())
    library = gdstk.read_gds(str(args.placed), unit=1e-6)
    tops = library.top_level()
    if len(tops) != 1 or tops[0].name != plan["cell"]:
        raise RouteError(f"{args.placed}: expected the one top cell {plan['cell']}")
    ROUTERS[plan["cell"]](tops[0], plan)
    library.write_gds(str(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
