"""Wires, vias and port labels added with gdstk to a placed cell."""

import argparse
import json
import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

from dowse.layout.floorplan import GRID, ISOLATION_MARGIN, snap

LAYERS = {
    "nwell": (31, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
PIN = 2
TEXT = 25

CONT = 0.16
CONT_SPACE = 0.18
VIA1 = 0.19
VIA1_SPACE = 0.22
VIA = 0.19  # Via2 to Via4
VIA_SPACE = 0.22
TOPVIA1 = 0.42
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


def column_of(cell, layer, x, y0, y1, size, space):
    """Cuts of one size in a column centred between y0 and y1, on the grid."""
    room, cut, gap = steps(y1 - y0), steps(size), steps(space)
    count = max(1, (room + gap) // (cut + gap))
    bottom = steps(y0) + (room - count * cut - (count - 1) * gap) // 2
    for index in range(count):
        start = (bottom + index * (cut + gap)) * GRID
        rect(cell, layer, x - size / 2, start, x + size / 2, start + size)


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


# Amplifiers A1 and A2

POLY_BAR = 0.44
GATE_CONTACT = 0.22
GATE_STRAP = (0.35, 0.09)
VIA_REACH = 0.16
STRIPE_OVERLAP = 0.25
TRACK_END = 0.2
TRACK_MIN = 0.6
STACK_PAD = 0.4
TOP_PAD = 0.82
PIN_APART = 2.5
PIN_CLEAR = 1.0
ARM_APART = 1.0


def unique(boxes):
    return sorted({tuple(box) for box in boxes})


def bounds(boxes):
    return [min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes)]


def column(cell, x, y0, y1, width):
    rect(cell, "metal1", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def wire_transistor(cell, device, row, landings, width):
    name = device["name"]
    activ = bounds(device["shapes"]["activ"])
    x, y = device["at"]
    length, height = device["size"]
    drawn = [activ[0] - x, activ[1] - y, activ[2] - x, activ[3] - y]
    if any(abs(value - expected) > 1e-6 for value, expected in zip(drawn, [0.0, 0.0, length, height])):
        raise RouteError(f"{name}: the kit drew Activ {drawn}, the plan expects {length} by {height}")
    stripes = unique(device["shapes"]["metal1"])
    gates = unique(device["shapes"]["gatpoly"])
    if len(stripes) != len(gates) + 1:
        raise RouteError(f"{name}: {len(stripes)} contact stripes for {len(gates)} fingers")
    nets = device["nets"]

    # gate fingers joined below the row, then down to the gate track
    left, right = gates[0][0], gates[-1][2]
    finger_end = min(gate[1] for gate in gates)
    rect(cell, "gatpoly", left, finger_end - POLY_BAR, right, finger_end)
    for finger in gates:
        row_of(cell, "cont", finger[0] + 0.07, finger[2] - 0.07, finger_end - GATE_CONTACT, CONT, CONT_SPACE)
    rect(cell, "metal1", left, finger_end - GATE_STRAP[0], right, finger_end - GATE_STRAP[1])
    middle = snap((left + right) / 2)
    track = row["gate_tracks"][nets["g"]]
    column(cell, middle, finger_end - GATE_STRAP[1], track - VIA_REACH, width)
    square(cell, "via1", middle, track, VIA1)
    landings[track, nets["g"]].append(middle)

    # source and drain stripes up to their tracks
    for index, stripe in enumerate(stripes):
        drop_to_track(cell, stripe, row["sd_tracks"], nets["d"] if index % 2 else nets["s"], landings, width)


# The isolbox's ring Activ runs 0.24 um to 0.81 um outside the inner edge of its NWell ring.
RING_ACTIV = (0.24, 0.81)
RING_PAD = 0.28


def wire_well(cell, well, row, landings, width):
    """Contacts on both sides of an isolbox's ring, level with the devices, each up to the ring net's track."""
    x, y = well["at"]
    inner_width, inner_height = well["size"]
    outer = RING_ACTIV[1]
    expected = [x - outer, y - outer, x + inner_width + outer, y + inner_height + outer]
    drawn = bounds(well["shapes"]["activ"])
    if any(abs(value - want) > 1e-6 for value, want in zip(drawn, expected)):
        raise RouteError(f"{well['name']}: the kit drew the ring's Activ at {drawn}, the plan expects {expected}")
    low, high = y + ISOLATION_MARGIN, y + inner_height - ISOLATION_MARGIN
    middle = sum(RING_ACTIV) / 2
    for centre in (x - middle, x + inner_width + middle):
        column_of(cell, "cont", centre, low + 0.07, high - 0.07, CONT, CONT_SPACE)
        pad = [snap(centre - RING_PAD / 2), low, snap(centre + RING_PAD / 2), high]
        rect(cell, "metal1", *pad)
        drop_to_track(cell, pad, row["sd_tracks"], well["nets"]["tie"], landings, width)


def wire_tap(cell, tap, row, landings, width):
    drop_to_track(cell, bounds(tap["shapes"]["metal1"]), row["sd_tracks"], tap["nets"]["tie"], landings, width)


def drop_to_track(cell, metal, tracks, net, landings, width):
    """A Metal1 column from a contact stripe to its net's Metal2 track, and the via there."""
    centre = snap((metal[0] + metal[2]) / 2)
    track = tracks[net]
    anchor = min(max(track, metal[1]), metal[3] - STRIPE_OVERLAP)
    column(cell, centre, min(anchor, track - VIA_REACH), max(anchor, track + VIA_REACH), width)
    square(cell, "via1", centre, track, VIA1)
    landings[track, net].append(centre)


def plate_pins(cell, capacitor, pins, tracks, width):
    """Via stacks from Metal3 up to both plates of the cmim, on the two slots kept for them."""
    mim = bounds(capacitor["shapes"]["mim"])
    bottom_plate = bounds(capacitor["shapes"]["metal5"])
    top_plate = bounds(capacitor["shapes"]["topmetal1"])
    top_net, bottom_net = capacitor["nets"]["top"], capacitor["nets"]["bottom"]
    for net in (top_net, bottom_net):
        if not tracks.get(net):
            raise RouteError(f"{capacitor['name']}: plate net {net} reaches no device")

    # pin heights
    bottom_low, bottom_high = bottom_plate[1] + 1.0, bottom_plate[3] - 1.0
    bottom_y = min(max(min(tracks[bottom_net]), bottom_low), bottom_high)
    bottom_x = pins["bottom"]

    # A small plate has no room for the usual distance between the pins; they then go to
    # opposite ends of their ranges, which still keeps their Metal4 and Metal5 pads apart.
    low, high = top_plate[1] + TOP_PAD + 0.1, top_plate[3] - TOP_PAD - 0.1
    top_y = min(max(sum(tracks[top_net]) / len(tracks[top_net]), low), high)
    if abs(top_y - bottom_y) < PIN_APART:
        top_y = bottom_y + PIN_APART if bottom_y + PIN_APART <= high else bottom_y - PIN_APART
    if not low <= top_y <= high:
        top_y = min(max(top_y, low), high)
        bottom_y = bottom_low if top_y - bottom_low > bottom_high - top_y else bottom_high
    if abs(top_y - bottom_y) < PIN_CLEAR:
        raise RouteError(f"{capacitor['name']}: the plates leave no room for two pins {PIN_CLEAR} um apart")
    top_y = snap(top_y)

    # bottom plate: a Metal5 arm from the plate to the stack
    rect(cell, "metal5", bottom_x - STACK_PAD / 2, bottom_y - STACK_PAD / 2, mim[0], bottom_y + STACK_PAD / 2)

    # top plate: a TopMetal1 arm out of the MIM onto a Metal5 pad of its own
    top_x = pins["top"]
    rect(cell, "topmetal1", top_x - TOP_PAD, top_y - TOP_PAD, top_plate[0] + 2 * TOP_PAD, top_y + TOP_PAD)
    square(cell, "topvia1", top_x, top_y, TOPVIA1)
    rect(cell, "metal5", top_x - STACK_PAD, top_y - STACK_PAD, top_x + STACK_PAD, top_y + STACK_PAD)
    if top_x + STACK_PAD + 0.21 > bottom_plate[0]:
        raise RouteError(f"{capacitor['name']}: the top-plate pin at {top_x} is too close to the bottom plate")

    for x, y in ((bottom_x, snap(bottom_y)), (top_x, top_y)):
        square(cell, "via4", x, y, VIA)
        square(cell, "metal4", x, y, STACK_PAD)
        square(cell, "via3", x, y, VIA)
        rect(cell, "metal3", x - width / 2, y - TRACK_MIN / 2, x + width / 2, y + TRACK_MIN / 2)
    return [(top_net, top_x, top_y), (bottom_net, bottom_x, snap(bottom_y))]


def resistor_ends(resistor):
    """The two Metal1 heads of a resistor that the kit's PCell drew where the plan put it, first end first."""
    x, y = resistor["at"]
    planned = [x + resistor["box"][0], y + resistor["box"][1], x + resistor["box"][2], y + resistor["box"][3]]
    if any(abs(value - drawn) > 1e-6 for value, drawn in zip(planned, resistor["bbox"])):
        raise RouteError(f"{resistor['name']}: the kit drew {resistor['bbox']}, the plan expects {planned}")
    ends = unique(resistor["shapes"]["metal1"])
    if len(ends) != 2:
        raise RouteError(f"{resistor['name']}: {len(ends)} Metal1 heads where a resistor has two")
    return sorted(ends, key=lambda box: (box[0], box[1]))


def resistor_pins(cell, resistor, pins, tracks, width):
    """A stack from each Metal1 head up to Metal4, and a Metal4 arm from there to the slot of its net."""
    found = []
    for terminal, head in zip(("plus", "minus"), resistor_ends(resistor)):
        net = resistor["nets"][terminal]
        if not tracks.get(net):
            raise RouteError(f"{resistor['name']}: net {net} of its {terminal} end reaches no device")
        x, y = snap((head[0] + head[2]) / 2), snap((head[1] + head[3]) / 2)
        slot = pins[terminal]

        # With an odd number of bends both heads lie at the foot, so the second arm
        # rises over the body on Metal3 first, or the two arms would touch.
        arm = y
        if found and abs(found[0][2] - y) < ARM_APART:
            arm = snap(y + ARM_APART)
        square(cell, "via1", x, y, VIA1)
        square(cell, "metal2", x, y, STACK_PAD)
        square(cell, "via2", x, y, VIA)
        rect(cell, "metal3", x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, arm + STACK_PAD / 2)
        square(cell, "via3", x, arm, VIA)
        rect(cell, "metal4", min(x, slot) - STACK_PAD / 2, arm - STACK_PAD / 2, max(x, slot) + STACK_PAD / 2,
             arm + STACK_PAD / 2)
        square(cell, "via3", slot, arm, VIA)
        rect(cell, "metal3", slot - width / 2, arm - TRACK_MIN / 2, slot + width / 2, arm + TRACK_MIN / 2)
        found.append((net, slot, arm))
    return found


def slot_of(net, ends, xs, free, pitch):
    """The Metal3 slot nearest the net's landings whose column meets no other net's."""
    target = sorted(xs)[len(xs) // 2]
    margin = 2 * TRACK_END + pitch
    for slot in sorted(free, key=lambda slot: (abs(slot - target), slot)):
        if all(ends[0] > other[1] + margin or ends[1] < other[0] - margin for other in free[slot]):
            free[slot].append(ends)
            return slot
    raise RouteError(f"no free Metal3 slot for {net}")


def route_amplifier(cell, plan):
    width = plan["wire"]
    half = width / 2
    pitch = plan["pitch"]
    rows = plan["rows"]
    landings = defaultdict(list)

    macros = []
    for device in plan["instances"]:
        row = rows[device["row"]] if "row" in device else None
        if device["role"] in ("device", "dummy"):
            wire_transistor(cell, device, row, landings, width)
        elif device["role"] == "tap":
            wire_tap(cell, device, row, landings, width)
        elif device["role"] == "well":
            wire_well(cell, device, row, landings, width)
        elif device["role"] in ("cap", "resistor"):
            macros.append(device)
    if not any(device["role"] == "cap" for device in macros):
        raise RouteError(f"{plan['cell']}: no capacitor in the plan")

    # Metal3 columns
    # A net with pins on several slots gets a whole column on each, so that every pin meets all its tracks.
    tracks = defaultdict(list)
    for y, net in landings:
        tracks[net].append(y)
    pins = []
    for device in macros:
        connect = plate_pins if device["role"] == "cap" else resistor_pins
        pins += connect(cell, device, device["pins"], tracks, width)
    slots = defaultdict(list)
    spans = {}
    for net, x, _ in pins:
        if x not in slots[net]:
            slots[net].append(x)
    for net, ys in tracks.items():
        ys = ys + [y for other, _, y in pins if other == net]
        if len(ys) > 1 or len(slots[net]) > 1:
            spans[net] = (min(ys), max(ys))
    first, last = plan["slots"]
    free = {snap(first + index * pitch): [] for index in range(int((last - first) / pitch) + 1)}
    for _, x, _ in pins:
        free.pop(snap(x), None)
    for net in sorted(set(spans) - {net for net in slots if slots[net]},
                      key=lambda net: (spans[net][0] - spans[net][1], net)):
        xs = [x for (_, other), found in landings.items() if other == net for x in found]
        slots[net] = [slot_of(net, spans[net], xs, free, pitch)]

    for (y, net), xs in landings.items():
        ends = xs + slots.get(net, [])
        low, high = min(ends) - TRACK_END, max(ends) + TRACK_END
        if high - low < TRACK_MIN:
            low, high = (low + high - TRACK_MIN) / 2, (low + high + TRACK_MIN) / 2
        rect(cell, "metal2", low, y - half, high, y + half)
        for x in slots.get(net, []):
            square(cell, "via2", x, y, VIA)
    for net, (low, high) in spans.items():
        for x in slots[net]:
            rect(cell, "metal3", x - half, low - TRACK_END, x + half, high + TRACK_END)

    # port labels
    for net in plan["ports"]:
        if not tracks.get(net):
            raise RouteError(f"{plan['cell']}: port {net} reaches no device")
        y = min(tracks[net])
        if slots.get(net):
            port(cell, "metal3", net, slots[net][0], y)
        else:
            port(cell, "metal2", net, landings[y, net][0], y)


# RC branch

GATE_STRAP_INSET = 0.04  # Metal1 inside the gate bar, so 0.22 um off the contact stripes' ends (M1.e)
SPINE_END = 0.3
ARM = 0.5


def tie_metal(tap):
    return bounds(tap["shapes"]["metal1"])


def via_row(cell, x0, x1, y):
    row_of(cell, "via1", x0, x1, y, VIA1, VIA1_SPACE)


def route_rc(cell, plan):
    devices = [device for device in plan["instances"] if device["role"] == "device"]
    strips = [device for device in plan["instances"] if device["pcell"] == "ntap1"]
    resistors = [device for device in plan["instances"] if device["role"] == "resistor"]
    ties = [device for device in plan["instances"] if device["pcell"] == "ptap1"]
    if not devices or len(resistors) != 1 or len(ties) != 1:
        raise RouteError(f"{plan['cell']}: the plan needs gate devices, one resistor and one substrate tie")
    nets = plan["nets"]
    bars = plan["gate_bars"]
    rect(cell, "nwell", *plan["well"])

    # gate fingers into the bars, and source and drain stripes into the ntap strips
    reach = [[math.inf, -math.inf] for _ in bars]
    for device in devices:
        gates = unique(device["shapes"]["gatpoly"])
        stripes = unique(device["shapes"]["metal1"])
        if len(stripes) != len(gates) + 1:
            raise RouteError(f"{device['name']}: {len(stripes)} contact stripes for {len(gates)} fingers")
        low, high = bars[device["strap"]]
        ends = [gate[3] for gate in gates] if device["row"] % 2 else [gate[1] for gate in gates]
        if any(abs(end - (low if device["row"] % 2 else high)) > 1e-6 for end in ends):
            raise RouteError(f"{device['name']}: its fingers end at {sorted(set(ends))}, off the gate bar "
                             f"from {low} to {high}")
        span = reach[device["strap"]]
        span[0] = min(span[0], gates[0][0])
        span[1] = max(span[1], gates[-1][2])
        tie = tie_metal(strips[device["tap"]])
        for stripe in stripes:
            rect(cell, "metal1", stripe[0], min(stripe[1], tie[1]), stripe[2], max(stripe[3], tie[3]))

    left, right = plan["array"]
    for (low, high), (start, end) in zip(bars, reach):
        if start > end:
            raise RouteError(f"{plan['cell']}: no fingers reach the gate bar from {low} to {high}")
        middle = snap((low + high) / 2)
        rect(cell, "gatpoly", start, low, end, high)
        row_of(cell, "cont", start + 0.07, end - 0.07, middle, CONT, CONT_SPACE)
        rect(cell, "metal1", left, low + GATE_STRAP_INSET, right, high - GATE_STRAP_INSET)

    # spines: the gate bars on one, the ntap strips on the other
    gate_spine = plan["spines"][nets["gate"]]
    supply_spine = plan["spines"][nets["supply"]]
    for low, high in bars:
        via_row(cell, gate_spine[0] + 0.1, gate_spine[1] - 0.1, snap((low + high) / 2))
    supply_ys = []
    for strip in strips:
        metal = tie_metal(strip)
        supply_ys.append(snap((metal[1] + metal[3]) / 2))
        via_row(cell, max(supply_spine[0], metal[0]) + 0.05, min(supply_spine[1], metal[2]) - 0.05, supply_ys[-1])
    rect(cell, "metal2", supply_spine[0], min(supply_ys) - SPINE_END, supply_spine[1], max(supply_ys) + SPINE_END)

    # resistor: a pad on each end, the gate end's pad on an arm to the spine
    resistor = resistors[0]
    label = {}
    pads = {}
    for terminal, head in zip(("plus", "minus"), resistor_ends(resistor)):
        net = resistor["nets"][terminal]
        y = snap((head[1] + head[3]) / 2)
        via_row(cell, head[0] + 0.05, head[2] - 0.05, y)
        pads[net] = [head[0], y - ARM / 2, head[2], y + ARM / 2]
        rect(cell, "metal2", *pads[net])
        if net != nets["gate"]:
            label[net] = ("metal2", snap((head[0] + head[2]) / 2), y)
    if nets["gate"] not in pads:
        raise RouteError(f"{resistor['name']}: neither end is on {nets['gate']}")
    pad = pads.pop(nets["gate"])
    arm = [pad[0], pad[1], gate_spine[1], pad[3]]
    y = snap((pad[1] + pad[3]) / 2)

    # With an odd number of bends both ends lie at the foot, and an arm from the first end
    # would cross the second's pad, so that arm runs on Metal3.
    if any(pad[2] <= other[0] < arm[2] and abs(other[1] - pad[1]) < ARM_APART for other in pads.values()):
        rect(cell, "metal3", *arm)
        for x0, x1 in ((pad[0], pad[2]), gate_spine):
            row_of(cell, "via2", x0 + 0.1, x1 - 0.1, y, VIA, VIA_SPACE)
    else:
        rect(cell, "metal2", *arm)
    gate_ys = [snap((low + high) / 2) for low, high in bars] + [y]
    rect(cell, "metal2", gate_spine[0], min(gate_ys) - SPINE_END, gate_spine[1], max(gate_ys) + SPINE_END)

    # port labels
    tie = tie_metal(ties[0])
    label[ties[0]["nets"]["tie"]] = ("metal1", snap((tie[0] + tie[2]) / 2), snap((tie[1] + tie[3]) / 2))
    label[nets["supply"]] = ("metal2", snap(sum(supply_spine) / 2), supply_ys[0])
    for net in plan["ports"]:
        if net not in label:
            raise RouteError(f"{plan['cell']}: port {net} reaches no pad, spine or tie")
        layer, x, y = label[net]
        port(cell, layer, net, x, y)


ROUTERS = {"capmult_caps": route_caps, "capmult_followers": route_followers,
           "capmult_a1": route_amplifier, "capmult_a2": route_amplifier, "capmult_rc": route_rc,
           "capmult_sink": route_amplifier, "capmult_ip_sink": route_amplifier}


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
    if plan["cell"] not in ROUTERS:
        raise RouteError(f"no router for cell {plan['cell']}")
    ROUTERS[plan["cell"]](tops[0], plan)
    library.write_gds(str(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
