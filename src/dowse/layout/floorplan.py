"""Where each kit PCell of a cell goes. Plain Python, so KLayout and gdstk share it."""

import math
import re
from dataclasses import replace
from functools import partial
from itertools import permutations, product
from pathlib import Path

from dowse.layout import schematic

GRID = 0.005

# Capacitor array
CAP_GAP = 6.0
STRAP = 2.0

# Follower row
DEVICE_SPACE = 1.0
FINGER_CONTACT = 0.3
GATE_SPACE = 0.04
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
TRACKS = ("s2", "vc", "vr", "x", "xr")
TAP_HEIGHT = 0.78
WELL_MARGIN = 1.2
RING = 1.05


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def follower_order(m: int) -> list[str]:
    """M1 in the middle, MR beside it, the M2 units around both, a dummy at each end."""
    units = m + 2
    middle = units // 2
    order = ["M2"] * units
    order[middle] = "M1"
    order[middle - 1] = "MR"
    names = []
    count = 0
    for role in order:
        if role == "M2":
            count += 1
            names.append(f"M2_{count}")
        else:
            names.append(role)
    return ["DUMMY_L"] + names + ["DUMMY_R"]


FOLLOWER_NETS = {
    "M1": ("x", "vc"),
    "MR": ("xr", "vr"),
    "M2": ("x", "s2"),
}


def device_length(length: float, fingers: int) -> float:
    return snap((fingers + 1) * FINGER_CONTACT + fingers * length + 2 * fingers * GATE_SPACE)


def caps(design, um):
    side = design.cmim_side_um
    pitch = side + CAP_GAP
    units = {"C_1": (0, 0), "C_2": (1, 1), "CR_1": (1, 0), "CR_2": (0, 1)}
    instances = [
        {"name": name, "pcell": "cmim", "net": "vc" if name.startswith("C_") else "vr",
         "params": {"w": um(side), "l": um(side)}, "at": [column * pitch, row * pitch]}
        for name, (column, row) in units.items()
    ]
    return {"cell": "capmult_caps", "side": side, "gap": CAP_GAP, "strap": STRAP,
            "instances": instances}


def followers(design, um):
    hand = design.hand
    length = device_length(hand.follower_l_um, hand.follower_fingers)
    finger_width = snap(hand.follower_w_um / hand.follower_fingers)
    pitch = snap(length + DEVICE_SPACE)
    order = follower_order(design.m)
    bulk = hand.follower_bulk

    instances = []
    for index, name in enumerate(order):
        role = "DUMMY" if name.startswith("DUMMY") else name.split("_")[0]
        instances.append({
            "name": name, "pcell": "nmos", "role": role,
            "nets": FOLLOWER_NETS.get(role, (bulk, bulk)),
            "params": {"w": um(hand.follower_w_um), "l": um(hand.follower_l_um),
                       "ng": hand.follower_fingers},
            "at": [snap(index * pitch), 0.0],
        })
    row_end = snap((len(order) - 1) * pitch + length)

    # well tap under the gate line, then the isolated well around everything
    tap_bottom = -2.0
    instances.append({"name": "TAP_BW", "pcell": "ptap1", "role": "TAP", "nets": (bulk,),
                      "params": {"w": um(row_end), "l": um(TAP_HEIGHT)},
                      "at": [0.0, tap_bottom]})
    tracks = {net: snap(finger_width + 0.8 + TRACK_PITCH * index) for index, net in enumerate(TRACKS)}
    inner = [snap(-WELL_MARGIN), snap(tap_bottom - WELL_MARGIN),
             snap(row_end + WELL_MARGIN), snap(tracks[TRACKS[-1]] + TRACK_WIDTH + WELL_MARGIN)]
    if hand.follower_well == "isolated":
        instances.append({
            "name": "WELL", "pcell": "isolbox", "role": "WELL", "nets": ("VDD",),
            "params": {"l": um(inner[2] - inner[0] + 2 * RING), "w": um(inner[3] - inner[1] + 2 * RING),
                       "cont_ring": "O"},
            "at": [inner[0], inner[1]]})
        outer_bottom = inner[1] - RING
    else:
        outer_bottom = inner[1]
    instances.append({"name": "TAP_VSS", "pcell": "ptap1", "role": "TAP", "nets": ("VSS",),
                      "params": {"w": um(inner[2] - inner[0]), "l": um(TAP_HEIGHT)},
                      "at": [inner[0], snap(outer_bottom - 1.5 - TAP_HEIGHT)]})
    return {"cell": "capmult_followers", "device_length": length, "finger_width": finger_width,
            "row_end": row_end, "tracks": tracks, "track_width": TRACK_WIDTH, "inner": inner,
            "instances": instances}


# Resistors, drawn by the kit's rppd PCell

RESISTOR_SPACE = 0.18  # um, the kit's poly space when the netlist gives none
RESISTOR_LEAST = 0.5  # um, the kit's least width and length, which its PCell would draw instead
RESISTOR_HEAD = 0.61
SALBLOCK_OVER = 0.2

# A poly space under this pushes the rppd PCell's contacts out past the bends, and with an even
# number of bends the PCell fails on any space above it, so such a resistor is refused here.
SALBLOCK_REACH = 0.4


def resistor_space(device) -> float:
    return RESISTOR_SPACE if device.space is None else device.space


def grid_floor(value: float) -> float:
    return math.floor(value / GRID + 0.001) * GRID


def resistor_box(w: float, l: float, bends: int, space: float) -> list[float]:
    """Left, bottom, right and top of the kit's rppd PCell, after its own code, around the first stripe's foot."""
    stripes = bends + 1
    if bends and bends % 2 == 0 and snap(space) >= SALBLOCK_REACH:
        raise ValueError(f"rppd with {bends} bends and a poly space of {space} um: the kit's PCell draws "
                         f"an even number of bends only with a space under {SALBLOCK_REACH} um")
    right = stripes * (w + space) - space + SALBLOCK_OVER
    if snap(space) < SALBLOCK_REACH and stripes > 2:
        push = w + SALBLOCK_OVER
        short = grid_floor(2 * push / stripes) + GRID
        extra = stripes * short - 2 * push
        if stripes % 2:
            box = [-RESISTOR_HEAD, l + bends * short + RESISTOR_HEAD]
        else:
            box = [-extra - RESISTOR_HEAD, push + l - short + w + SALBLOCK_OVER]
    elif stripes == 1:
        box = [-RESISTOR_HEAD, l + RESISTOR_HEAD]
    else:
        box = [-RESISTOR_HEAD if stripes == 2 else -w - SALBLOCK_OVER, l + w + SALBLOCK_OVER]
    return [-SALBLOCK_OVER, snap(box[0]), snap(right), snap(box[1])]


def resistor_item(device, um) -> dict:
    space = resistor_space(device)
    if min(device.w, device.l) < RESISTOR_LEAST or space < RESISTOR_SPACE:
        raise ValueError(f"{device.name}: w, l or ps under the kit's least rppd of w = l = {RESISTOR_LEAST} um, "
                         f"ps = {RESISTOR_SPACE} um")
    box = resistor_box(device.w, device.l, device.bends, space)
    return {"name": device.name, "pcell": "rppd", "role": "resistor", "nets": dict(device.nets),
            "params": {"w": um(device.w), "l": um(device.l), "b": device.bends, "ps": um(space)},
            "box": box, "size": [snap(box[2] - box[0]), snap(box[3] - box[1])]}


# Amplifiers A1 and A2

NETLISTS = Path(__file__).resolve().parents[3] / "build" / "netlist"
AMPLIFIER_PAIRS = (("MNA", "MNB"), ("MPA", "MPB"))
DUMMY = "DUMMY"
CENTROID_TOLERANCE = 0.001
ROW_WIDTHS = range(12, 61)  # um, tried in turn for the least area

# Fingers under 0.3 um get dog-bone contact pads, and the kit keeps the gate 0.07 um off them.
# Their width must be a multiple of NARROW_STEP, or the pads get no contacts.
NARROW_GATE_SPACE = 0.07
NARROW_STEP = 0.01
FINGER_LEAST = 0.15

# PMOS neighbours this close merge their pSD, which a wider gap would leave as a notch (pSD.b).
ROW_GAP = 0.3
TAP_WIDTH = 1.0
TAP_MIN_HEIGHT = 1.0
TAP_REACH = 15.0
LATCH_UP_REACH = 20.0  # um from any point of Activ to a tap of its well (LU.a, LU.b)
TAPS = {"nmos": "ptap1", "pmos": "ntap1"}

# An ntap1 encloses its Activ by 0.24 um of NWell, a pmos by 0.31 um, so an ntap1 is
# stretched this much up and down to bring both well edges onto one line (NBL.b).
NTAP_STRETCH = 0.07

# Every ntap1 draws nBuLay, and nBuLay of different nets must stay 3.2 um apart (NBL.c), so
# wells of different nets keep this much between their Activ, along a row and across rows.
WELL_GAP = 4.0
ROW_SPACE = {("nmos", "nmos"): 1.0, ("nmos", "pmos"): 1.5, ("pmos", "nmos"): 1.5, ("pmos", "pmos"): WELL_GAP}

# Two PMOS rows whose wells face only wells of their own net may come this close, which keeps
# the nBuLay of two ntap1 above each other 1.5 um apart (NBL.b).
SAME_WELL_SPACE = 2.2

# Tracks may run over the devices, since Metal2 and Metal1 meet only at vias. The source and
# drain tracks start just above the row's bottom edge, the gate tracks at the gate bars.
AMPLIFIER_PITCH = 0.46
AMPLIFIER_WIRE = 0.24
SD_START = 0.4
GATE_DROP = 0.4
BAND_SPACE = 0.6
STRIPE_CLEAR = 0.35
CAP_PIN_SPACE = 1.3
CAP_RING = 0.6
SUPPLIES = ("VDD", "VSS")
SUBSTRATE = "VSS"

# An NMOS with its bulk on its own source sits in an isolated p-well, the kit's isolbox, whose
# n-type ring and buried layer are tied to RING_NET. The ring keeps ISOLATION_CLEAR from the
# Activ of other wells, which keeps their N+ Activ 1.1 um off its nBuLay (NBL.e), and WELL_GAP
# from a PMOS row. Inside, the Activ keeps ISOLATION_MARGIN from the ring, so that the nBuLay,
# which the PCell draws 0.65 um past the ring's inner edge, encloses it by 1.24 um (nmosi.b).
RING_NET = "VDD"
ISOLATION_MARGIN = 0.6
ISOLATION_CLEAR = 0.7

# Capacitors and resistors keep their pins on the Metal3 slots left of them. A resistor keeps
# its implants this far from the rows' taps.
MACRO_GAP = 1.0
RESISTOR_CLEAR = 1.0

# A top pin's TopMetal1 arm reaches 0.82 um left of its slot, and keeps 1.64 um from the
# plate of a capacitor beside it (TM1.b).
PIN_ROOM = 2.0


def transistor_size(w: float, l: float, fingers: int) -> tuple[float, float]:
    """Length and height of the Activ that the kit's PCell draws, which floors the finger width to the grid."""
    finger = snap(grid_floor(w / fingers))
    if finger >= FINGER_CONTACT:
        return device_length(l, fingers), finger
    return snap((fingers + 1) * FINGER_CONTACT + fingers * (l + 2 * NARROW_GATE_SPACE)), FINGER_CONTACT


def in_order(values) -> list:
    return list(dict.fromkeys(values))


def abba(order: list[str], first: str, second: str) -> bool:
    """True when the units of two pairs sit together as first, second, second, first."""
    prefixes = (first + "_", second + "_")
    positions = [index for index, name in enumerate(order) if name.startswith(prefixes)]
    groups = [order[index].startswith(first + "_") for index in positions]
    return groups == [True, False, False, True] and positions[-1] - positions[0] == 3


def centroid_offset(instances: list[dict], first: str, second: str) -> float:
    """Distance in um between the centroids of the instances named first_* and second_*."""
    centres = []
    for prefix in (first, second):
        group = [item for item in instances if item["name"].startswith(prefix + "_")]
        if not group:
            raise ValueError(f"no instance named {prefix}_*")
        centres.append([sum(item["at"][axis] + item["size"][axis] / 2 for item in group) / len(group)
                        for axis in (0, 1)])
    return math.dist(*centres)


def check_pair(instances: list[dict], first: str, second: str) -> None:
    """Raise unless the two pairs sit ABBA in one row with their centroids together."""
    prefixes = (first + "_", second + "_")
    rows = {item["row"] for item in instances if item["name"].startswith(prefixes)}
    if len(rows) != 1:
        raise ValueError(f"{first} and {second} are spread over rows {sorted(rows)}")
    row = rows.pop()
    order = [item["name"] for item in sorted(instances, key=lambda item: item["at"][0]) if item.get("row") == row]
    if not abba(order, first, second):
        raise ValueError(f"{first} and {second} are not placed ABBA in row {row}: {order}")
    offset = centroid_offset(instances, first, second)
    if offset > CENTROID_TOLERANCE:
        raise ValueError(f"the centroids of {first} and {second} are {offset:.4f} um apart")


def check_nets(cell: str, ports: list[str], devices: list) -> None:
    """Every port and inner net must reach two terminals, or a device line is missing."""
    count = {port: 0 for port in ports}
    for device in devices:
        for net in device.nets.values():
            count[net] = count.get(net, 0) + 1
    for net, terminals in count.items():
        if terminals == 0:
            raise ValueError(f"{cell}: port {net} reaches no device")
        if terminals == 1 and net not in ports:
            raise ValueError(f"{cell}: net {net} reaches one terminal only")


def check_substrate(cell: str, devices: list) -> None:
    """Resistors and NMOS on the substrate, or an NMOS on its own source, which gets a well of its own."""
    for device in devices:
        bulk = device.nets.get("b")
        if device.pcell in schematic.RESISTORS and bulk != SUBSTRATE:
            raise ValueError(f"{cell}: the bulk of {device.name} is {bulk}, but the substrate is {SUBSTRATE}")
        if device.pcell == "nmos" and bulk not in (SUBSTRATE, device.nets["s"]):
            raise ValueError(f"{cell}: the bulk of {device.name} is {bulk}, neither the substrate {SUBSTRATE} nor "
                             f"its source {device.nets['s']}, and only those two have a p-well to draw")


def isolated(kind: str, bulk: str) -> bool:
    return kind == "nmos" and bulk != SUBSTRATE


def amplifier_item(device, um, role: str = "device") -> dict:
    finger = snap(grid_floor(device.w / device.ng))
    if finger < FINGER_LEAST - 1e-9:
        raise ValueError(f"{device.name}: fingers of {finger} um, under the kit's least width of {FINGER_LEAST} um")
    if finger < FINGER_CONTACT and abs(finger / NARROW_STEP - round(finger / NARROW_STEP)) > 1e-6:
        raise ValueError(f"{device.name}: fingers of {finger} um, under {FINGER_CONTACT} um and off the "
                         f"{NARROW_STEP * 1000:.0f} nm grid, which the kit's PCell draws without contacts")
    entry = {"name": device.name, "pcell": device.pcell, "role": role, "nets": dict(device.nets),
             "params": {"w": um(device.w), "l": um(device.l), "ng": device.ng},
             "size": list(transistor_size(device.w, device.l, device.ng))}
    if role == "dummy":
        entry["name"] = f"{DUMMY}_{device.name}"
        entry["nets"] = {terminal: device.nets["b"] for terminal in device.nets}
    return entry


def run_too_long(w: float, l: float, fingers: int) -> bool:
    return transistor_size(w, l, fingers)[0] / 2 + ROW_GAP > LATCH_UP_REACH


def amplifier_items(device, um) -> list[dict]:
    """The device, or parts of it in parallel where its fingers would reach too far from the taps.

    The parts carry the device's name in "device" and share its finger width, so LVS merges
    them back into the netlist's one device."""
    most = device.ng
    while most > 1 and run_too_long(device.w * most / device.ng, device.l, most):
        most -= 1
    if most == device.ng:
        return [amplifier_item(device, um)]
    count = math.ceil(device.ng / most)
    items = []
    for number in range(count):
        fingers = device.ng // count + (number < device.ng % count)
        part = replace(device, name=f"{device.name}.{number + 1}", w=device.w * fingers / device.ng, ng=fingers)
        items.append({**amplifier_item(part, um), "device": device.name})
    return items


def present_pairs(transistors: dict) -> list[tuple[str, str]]:
    return [(first, second) for first, second in AMPLIFIER_PAIRS
            if any(re.fullmatch(rf"(?:{first}|{second})_\d+", name) for name in transistors)]


def amplifier_pair(cell: str, transistors: dict, first: str, second: str, um) -> list[dict]:
    """Units ABBA, with a shorted dummy copy of the outer unit at each end."""
    for prefix in (first, second):
        units = sorted(name for name in transistors if re.fullmatch(rf"{prefix}_\d+", name))
        if units != [f"{prefix}_1", f"{prefix}_2"]:
            raise ValueError(f"{cell}: pair {prefix} has units {units}, the plan needs {prefix}_1 and {prefix}_2")
    order = [transistors[name] for name in (f"{first}_1", f"{second}_1", f"{second}_2", f"{first}_2")]
    if len({(unit.pcell, unit.nets["b"]) for unit in order}) != 1:
        raise ValueError(f"{cell}: the units of {first} and {second} differ in type or bulk")
    if len({(unit.w, unit.l, unit.ng) for unit in order}) != 1:
        raise ValueError(f"{cell}: the units of {first} and {second} differ in size")
    return ([amplifier_item(order[0], um, "dummy")] + [amplifier_item(unit, um) for unit in order]
            + [amplifier_item(order[-1], um, "dummy")])


def add_item(placed: list, entry: dict, x: float, drop: float = 0.0) -> float:
    placed.append({**entry, "at": [x, drop]})
    return snap(x + entry["size"][0] + ROW_GAP)


def unbroken(items: list[dict]) -> list[list[dict]]:
    """Runs that no tap may split: a pair from dummy to dummy, and every other device alone."""
    runs = []
    inside = False
    for item in items:
        if inside:
            runs[-1].append(item)
        else:
            runs.append([item])
        if item["role"] == "dummy":
            inside = not inside
    return runs


def well_item(members: list[dict], bulk: str, um) -> dict:
    """The kit's isolbox around the Activ of an isolated well, placed by its inner corner."""
    left = min(item["at"][0] for item in members) - ISOLATION_MARGIN
    right = max(item["at"][0] + item["size"][0] for item in members) + ISOLATION_MARGIN
    bottom = min(item["at"][1] for item in members) - ISOLATION_MARGIN
    top = max(item["at"][1] + item["size"][1] for item in members) + ISOLATION_MARGIN
    width, height = snap(right - left), snap(top - bottom)

    # The ring gets no contact ring, whose Metal1 would cut the wires out of the well; the
    # router contacts the ring's sides instead.
    return {"pcell": "isolbox", "role": "well", "nets": {"tie": RING_NET, "well": bulk},
            "params": {"l": um(width + 2 * RING), "w": um(height + 2 * RING), "cont_ring": "nil"},
            "size": [width, height], "box": [-RING, -RING, snap(width + RING), snap(height + RING)],
            "at": [snap(left), snap(bottom)]}


def place_row(items: list[dict], kind: str, um) -> tuple[list[dict], float]:
    """Left to right, with a tap at each end of every well and one within TAP_REACH of each run.

    An NMOS well off the substrate is drawn isolated, inside a ring that the row's end takes in."""
    wells = []
    for item in items:
        if wells and wells[-1][-1]["nets"]["b"] == item["nets"]["b"]:
            wells[-1].append(item)
        else:
            wells.append([item])

    placed = []
    x = 0.0
    end = 0.0
    for number, well in enumerate(wells):
        bulk = well[0]["nets"]["b"]
        apart = isolated(kind, bulk) or (number and isolated(kind, wells[number - 1][0]["nets"]["b"]))
        if number:
            x = snap(end + (ISOLATION_CLEAR if apart else WELL_GAP))
        if isolated(kind, bulk):
            x = snap(x + RING + ISOLATION_MARGIN)
        first = len(placed)

        # Every tap is as tall as the well's tallest device, so that the nBuLay of an ntap1
        # merges with the one that the deck derives inside a wide well (NBL.b).
        stretch = NTAP_STRETCH if kind == "pmos" else 0.0
        height = snap(max([TAP_MIN_HEIGHT] + [item["size"][1] for item in well]) + 2 * stretch)
        tap = {"pcell": TAPS[kind], "role": "tap", "nets": {"tie": bulk},
               "params": {"w": um(TAP_WIDTH), "l": um(height)}, "size": [TAP_WIDTH, height]}
        x = add_item(placed, tap, x, -stretch)
        last_tap = x - ROW_GAP
        for run in unbroken(well):
            # A run longer than TAP_REACH (two l = 8 um fingers, or a pair between its dummies)
            # gets a tap on each side and none inside, so its middle is the point farthest off.
            length = snap(sum(item["size"][0] for item in run) + (len(run) - 1) * ROW_GAP)
            if length / 2 + ROW_GAP > LATCH_UP_REACH:
                raise ValueError(f"{run[0]['name']}: a run of {length} um between two taps leaves its middle "
                                 f"more than {LATCH_UP_REACH} um from either")
            if placed[-1]["role"] != "tap" and x + length - last_tap > TAP_REACH:
                x = add_item(placed, tap, x, -stretch)
                last_tap = x - ROW_GAP
            for item in run:
                x = add_item(placed, item, x)
        x = add_item(placed, tap, x, -stretch)
        end = snap(x - ROW_GAP)
        if isolated(kind, bulk):
            placed.append(well_item(placed[first:], bulk, um))
            end = snap(end + ISOLATION_MARGIN + RING)
    return placed, end


def amplifier_rows(cell: str, transistors: dict, width: float, um) -> list[tuple[str, list[dict]]]:
    """Rows no longer than width, bottom first.

    Each input pair starts a row of its own type, and the devices of its well follow it, then the
    smaller wells, then the rest, and the isolated p-wells last. Devices on one gate net stay side
    by side. We stack the NMOS rows under their pair row and the PMOS rows over theirs, so that two
    pairs face each other, and the isolated wells end up in the lowest row, away from the n-wells."""
    pairs = [amplifier_pair(cell, transistors, first, second, um) for first, second in present_pairs(transistors)]
    paired = {item["name"] for pair in pairs for item in pair}
    sections = {}
    for kind in TAPS:
        own = [pair for pair in pairs if pair[0]["pcell"] == kind]
        others = [device for device in transistors.values() if device.pcell == kind and device.name not in paired]
        wells = in_order([pair[0]["nets"]["b"] for pair in own]
                         + sorted(in_order(device.nets["b"] for device in others),
                                  key=lambda net: (isolated(kind, net), sum(device.nets["b"] == net for device in others))))
        rows = [list(pair) for pair in own] or [[]]
        for net in wells:
            members = [device for device in others if device.nets["b"] == net]
            gates = in_order(device.nets["g"] for device in members)
            gates.sort(key=lambda gate: -sum(device.nets["g"] == gate for device in members))
            for gate in gates:
                for device in members:
                    if device.nets["g"] != gate:
                        continue
                    for item in amplifier_items(device, um):
                        if rows[-1] and place_row(rows[-1] + [item], kind, um)[1] > width:
                            rows.append([])
                        rows[-1].append(item)
        sections[kind] = [(kind, row) for row in rows if row]
    return sections["nmos"][::-1] + sections["pmos"]


def macro_item(device, um) -> dict:
    """A capacitor or resistor, a macro here, with its outline around its placement point in "box"."""
    if device.pcell in schematic.RESISTORS:
        return resistor_item(device, um)
    return {"name": device.name, "pcell": "cmim", "role": "cap", "nets": dict(device.nets),
            "params": {"w": um(device.w), "l": um(device.l)}, "size": [device.w, device.l],
            "box": [-CAP_RING, -CAP_RING, snap(device.w + CAP_RING), snap(device.l + CAP_RING)]}


def macro_nets(macros: list[dict]) -> list[str]:
    """The nets of the macros' pins, top plates and first ends ahead, a bulk aside."""
    return in_order(net for item in macros for terminal, net in item["nets"].items() if terminal != "b")


def shielded(item: dict) -> bool:
    """A capacitor whose bottom plate is on a supply shields its top plate from the wires below."""
    return item["role"] == "cap" and item["nets"]["bottom"] in SUPPLIES


def stack_height(macros: list[dict]) -> float:
    return snap(sum(item["box"][3] - item["box"][1] for item in macros) + (len(macros) - 1) * MACRO_GAP)


def notches(height: float, slots: int, rows: list[dict]) -> list[tuple[float, float]]:
    """Nearest pin slot and bottom edge of a stack level with each row, clear of the rows it faces."""
    spots = []
    for row in rows:
        bottom = row["y"]
        facing = [other["end"] for other in rows
                  if row_span(other)[0] < bottom + height and row_span(other)[1] > row["y"]]
        farthest = math.ceil(max(facing) / AMPLIFIER_PITCH + 1) * AMPLIFIER_PITCH
        spots.append((snap(farthest + (slots - 1) * AMPLIFIER_PITCH), bottom))
    return spots


def stack(macros: list[dict], nearest: float, bottom: float) -> list[dict]:
    """The macros one above the other from bottom, the nets of their pins on slots leftwards from nearest."""
    slots = {net: snap(nearest - number * AMPLIFIER_PITCH) for number, net in enumerate(macro_nets(macros))}
    left = snap(nearest + CAP_PIN_SPACE)
    placed = []
    for item in macros:
        placed.append({**item, "at": [left, snap(bottom - item["box"][1])],
                       "pins": {terminal: slots[net] for terminal, net in item["nets"].items() if terminal != "b"}})
        bottom = snap(bottom + item["box"][3] - item["box"][1] + MACRO_GAP)
    return placed


def extent(entry: dict) -> list[float]:
    """A placed macro with the slots of its pins: left, bottom, right, top."""
    x, y = entry["at"]
    box = entry["box"]
    return [snap(min(entry["pins"].values()) - AMPLIFIER_PITCH / 2), snap(y + box[1]),
            snap(x + box[2]), snap(y + box[3])]


def fit(item: dict, rows: list[dict], placed: list[dict], band: tuple[float, float]) -> list[dict]:
    """Places for a shielding capacitor inside the rows' band, clear of the devices and the macros it faces."""
    height = item["box"][3] - item["box"][1]
    count = len(macro_nets([item]))
    used = {x for entry in placed for x in entry["pins"].values()}
    others = [extent(entry) for entry in placed]
    right = max(row["end"] for row in rows)
    places = []
    for bottom in in_order([row["y"] for row in rows] + [band[1] - height, band[0]]):
        bottom = snap(bottom)
        if bottom < band[0] - 1e-9 or bottom + height > band[1] + 1e-9:
            continue
        ends = [row["end"] + AMPLIFIER_PITCH for row in rows
                if row_span(row)[0] < bottom + height and row_span(row)[1] > bottom]
        ends += [other[2] + PIN_ROOM for other in others
                 if other[1] < bottom + height + MACRO_GAP and other[3] + MACRO_GAP > bottom]
        farthest = math.ceil(max(ends + [0.0]) / AMPLIFIER_PITCH - 1e-9)
        while any(snap((farthest + number) * AMPLIFIER_PITCH) in used for number in range(count)):
            farthest += 1
        nearest = snap((farthest + count - 1) * AMPLIFIER_PITCH)
        if nearest > right:
            continue
        entry = stack([item], nearest, bottom)[0]
        if any(clash(extent(entry), other) for other in others):
            continue
        places.append(entry)
    return places


def clash(box: list[float], other: list[float]) -> bool:
    """True when two macro extents come closer than PIN_ROOM across or MACRO_GAP up and down."""
    return (box[0] < other[2] + PIN_ROOM and other[0] < box[2] + PIN_ROOM
            and box[1] < other[3] + MACRO_GAP and other[1] < box[3] + MACRO_GAP)


def macro_gap(macros: list[dict]) -> float:
    return MACRO_GAP + (RESISTOR_CLEAR if any(item["role"] == "resistor" for item in macros) else 0.0)


def shelf(macros: list[dict], rows: list[dict], below: bool, limit: float) -> list[dict] | None:
    """The macros side by side under or over the rows, each with its pins on the slots just left of it.

    None when a pin would land right of limit."""
    top = band(rows)[3]
    placed = []
    edge = 0.0
    for item in macros:
        count = len(macro_nets([item]))
        nearest = snap((math.ceil(edge / AMPLIFIER_PITCH - 1e-9) + count - 1) * AMPLIFIER_PITCH)
        if nearest > limit + 1e-9:
            return None
        height = item["box"][3] - item["box"][1]
        bottom = band_bottom(rows) - macro_gap([item]) - height if below else top + macro_gap([item])
        entry = stack([item], nearest, snap(bottom))[0]
        placed.append(entry)
        edge = entry["at"][0] + item["box"][2] + PIN_ROOM
    return placed


def spread(fixed: list[dict], rows: list[dict], beside) -> list[list[dict]]:
    """The macros split between a stack beside the rows and a shelf under and over them, in every order.

    A stack beside shelves may also line up with the lower shelf's bottom or the upper one's top,
    and its pin columns keep clear of both. The shelves' pins then stay over the rows' slots."""
    right, low, high, top = band(rows)
    middle = (low + high) / 2
    bottom = band_bottom(rows)
    choices = []
    for sides in product(range(3), repeat=len(fixed)):
        groups = [[item for item, side in zip(fixed, sides) if side == number] for number in range(3)]
        if not groups[1] and not groups[2]:
            continue
        limit = right if groups[0] else math.inf
        for aside, under, over in product(*(permutations(group) for group in groups)):
            shelves = [shelf(list(under), rows, True, limit), shelf(list(over), rows, False, limit)]
            if None in shelves:
                continue
            placed = shelves[0] + shelves[1]
            if not aside:
                choices.append(placed)
                continue
            height = stack_height(list(aside))
            starts = [middle - height / 2]
            if under:
                starts.append(min(entry["at"][1] + entry["box"][1] for entry in shelves[0]))
            if over:
                starts.append(max(entry["at"][1] + entry["box"][3] for entry in shelves[1]) - height)
            for start in in_order(snap(start) for start in starts):
                column = stack(list(aside), beside(list(aside)), start)
                reach = bounds_of(column)
                reach = [reach[0], min(reach[1], bottom), reach[2], max(reach[3], top)]
                if not any(clash(reach, extent(entry)) for entry in placed):
                    choices.append(placed + column)
    return choices


def bounds_of(placed: list[dict]) -> list[float]:
    boxes = [extent(entry) for entry in placed]
    return [min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes)]


def row_span(row: dict) -> tuple[float, float]:
    """Bottom and top of a row's Activ, or of its isolated wells' rings where they reach farther."""
    low, high = row.get("ring", (0.0, row["height"]))
    return row["y"] + min(low, 0.0), row["y"] + max(high, row["height"])


def band(rows: list[dict]) -> tuple[float, float, float, float]:
    """Right end of the rows, their lowest and highest track, and the top of the rows and tracks."""
    right = max(row["end"] for row in rows)
    low = min(min(row["gate_tracks"].values()) for row in rows)
    high = max(max(row["sd_tracks"].values()) for row in rows)
    top = max([high + AMPLIFIER_WIRE / 2] + [row_span(row)[1] for row in rows])
    return right, low, high, top


def band_bottom(rows: list[dict]) -> float:
    """Bottom of the lowest track or ring."""
    return min([band(rows)[1] - AMPLIFIER_WIRE / 2] + [row_span(row)[0] for row in rows])


def outline_of(placed: list[dict], rows: list[dict]) -> list[float]:
    right, _, _, top = band(rows)
    low = band_bottom(rows)
    boxes = [[entry["at"][0] + entry["box"][0], entry["at"][1] + entry["box"][1],
              entry["at"][0] + entry["box"][2], entry["at"][1] + entry["box"][3]] for entry in placed]
    return [0.0, snap(min([low] + [box[1] for box in boxes])), snap(max([right] + [box[2] for box in boxes])),
            snap(max([top] + [box[3] for box in boxes]))]


def area(outline: list[float]) -> float:
    return (outline[2] - outline[0]) * (outline[3] - outline[1])


def arrangements(macros: list[dict], rows: list[dict]) -> list[list[dict]]:
    """Ways to place the capacitors and resistors around the rows, the plain stack beside them first."""
    right, low, high, top = band(rows)
    middle = (low + high) / 2

    def beside(group: list[dict]) -> float:
        nearest = math.floor(right / AMPLIFIER_PITCH)
        resistors = [item for item in group if item["role"] == "resistor"]
        if resistors:
            least = right + RESISTOR_CLEAR - min(item["box"][0] for item in resistors) - CAP_PIN_SPACE
            nearest = max(nearest, math.ceil(least / AMPLIFIER_PITCH - 1e-9))
        return snap(nearest * AMPLIFIER_PITCH)

    # one stack, beside the rows or in a notch
    height = stack_height(macros)
    choices = [stack(macros, beside(macros), snap(middle - height / 2))]
    if all(shielded(item) for item in macros):
        choices += [stack(macros, nearest, bottom)
                    for nearest, bottom in notches(height, len(macro_nets(macros)), rows)]
    if len(macros) == 1:
        return choices

    # the rest around the rows, shielding capacitors in gaps
    fixed = [item for item in macros if not shielded(item)]
    loose = sorted((item for item in macros if shielded(item)),
                   key=lambda item: -(item["box"][2] - item["box"][0]) * (item["box"][3] - item["box"][1]))
    height = stack_height(fixed) if fixed else 0.0
    first = snap((len(macro_nets(fixed)) - 1) * AMPLIFIER_PITCH)
    bottom = band_bottom(rows)
    sides = [stack(fixed, beside(fixed), snap(middle - height / 2)),
             stack(fixed, first, snap(bottom - macro_gap(fixed) - height)),
             stack(fixed, first, snap(top + macro_gap(fixed)))] if fixed else [[]]
    if len(fixed) > 1:
        sides += spread(fixed, rows, beside)
    for placed in sides:
        placed = list(placed)
        for item in loose:
            places = fit(item, rows, placed, (bottom, top))
            if not places:
                break
            placed.append(min(places, key=lambda entry: area(outline_of(placed + [entry], rows))))
        else:
            choices.append(placed)
    return choices


def ring_clear(kind: str) -> float:
    """Space between an isolbox's ring and the Activ, or the ring, of a row of this kind."""
    return ISOLATION_CLEAR if kind == "nmos" else WELL_GAP


def well_spans(placed: list[dict]) -> list[tuple[str, float, float]]:
    """Net, left and right end of each well along a row."""
    spans = []
    for entry in sorted((entry for entry in placed if entry["role"] != "well"), key=lambda entry: entry["at"][0]):
        net = entry["nets"]["tie"] if entry["role"] == "tap" else entry["nets"]["b"]
        right = entry["at"][0] + entry["size"][0]
        if spans and spans[-1][0] == net:
            spans[-1] = (net, spans[-1][1], right)
        else:
            spans.append((net, entry["at"][0], right))
    return spans


def row_space(below: dict, row: dict, close_wells: bool) -> float:
    if close_wells and below["kind"] == row["kind"] == "pmos" and not any(
            net != other and left < other_right + WELL_GAP and other_left < right + WELL_GAP
            for net, left, right in below["wells"] for other, other_left, other_right in row["wells"]):
        return SAME_WELL_SPACE
    return ROW_SPACE[below["kind"], row["kind"]]


def amplifier_layout(cell: str, ports: list[str], macros: list[dict], rows: list[tuple[str, list[dict]]],
                     um, close_wells: bool = False) -> dict:
    plan_rows = []
    instances = []
    for index, (kind, items) in enumerate(rows):
        placed, end = place_row(items, kind, um)
        counts = {"tap": 0, "well": 0}
        for entry in placed:
            entry["row"] = index
            if entry["role"] in counts:
                counts[entry["role"]] += 1
                entry["name"] = f"{entry['role'].upper()}_{index}_{counts[entry['role']]}"
        instances += placed
        parts = [entry for entry in placed if entry["role"] != "well"]
        gate_nets = in_order(entry["nets"]["g"] for entry in parts if entry["role"] != "tap")
        sd_nets = in_order(net for entry in placed
                           for net in ([entry["nets"]["tie"]] if entry["role"] in counts
                                       else [entry["nets"]["s"], entry["nets"]["d"]]))
        row = {"kind": kind, "end": end, "height": max(entry["at"][1] + entry["size"][1] for entry in parts),
               "gate_nets": gate_nets, "sd_nets": sd_nets, "wells": well_spans(placed)}
        rings = [entry for entry in placed if entry["role"] == "well"]
        if rings:
            row["ring"] = [min(entry["at"][1] + entry["box"][1] for entry in rings),
                           max(entry["at"][1] + entry["box"][3] for entry in rings)]
        plan_rows.append(row)

    # rows upwards, each high enough for its gate tracks to clear the row below, and for the wells
    y = 0.0
    for index, row in enumerate(plan_rows):
        if index:
            below = plan_rows[index - 1]
            top = below["y"] + below["height"]
            lowest = max(max(below["sd_tracks"].values()) + BAND_SPACE, top + STRIPE_CLEAR)
            y = max(lowest + GATE_DROP + (len(row["gate_nets"]) - 1) * AMPLIFIER_PITCH,
                    top + row_space(below, row, close_wells))
            if "ring" in below:
                y = max(y, below["y"] + below["ring"][1] + ring_clear(row["kind"]))
            if "ring" in row:
                floor = below["y"] + below["ring"][1] if "ring" in below else top
                y = max(y, floor + ring_clear(below["kind"]) - row["ring"][0])
            y = snap(y)
        row["y"] = y
        row["gate_tracks"] = {net: snap(y - GATE_DROP - number * AMPLIFIER_PITCH)
                              for number, net in enumerate(row.pop("gate_nets"))}
        row["sd_tracks"] = {net: snap(y + SD_START + number * AMPLIFIER_PITCH)
                            for number, net in enumerate(row.pop("sd_nets"))}
    for entry in instances:
        entry["at"][1] = snap(plan_rows[entry["row"]]["y"] + entry["at"][1])

    # capacitors and resistors, least area, then the shortest rise to the tracks
    best = None
    for placed in arrangements(macros, plan_rows):
        outline = outline_of(placed, plan_rows)
        rank = (round(area(outline), 6), rise(placed, plan_rows))
        if best is None or rank < best[0]:
            best = (rank, placed, outline)
    _, placed, outline = best
    right = max(row["end"] for row in plan_rows)
    return {"cell": cell, "ports": ports, "pitch": AMPLIFIER_PITCH, "wire": AMPLIFIER_WIRE, "rows": plan_rows,
            "slots": [0.0, right], "outline": outline, "instances": instances + placed}


def pin_heights(entry: dict) -> dict[str, tuple[float, float]]:
    """Rough range of heights of each pin of a placed macro: a resistor's heads at its foot, or the
    second at its top when the bends are even, and a capacitor's anywhere over its plates."""
    bottom, top = entry["at"][1] + entry["box"][1], entry["at"][1] + entry["box"][3]
    if entry["role"] == "resistor":
        far = top if entry["params"]["b"] % 2 == 0 else bottom
        return {entry["nets"]["plus"]: (bottom, bottom), entry["nets"]["minus"]: (far, far)}
    return {net: (bottom, top) for net in entry["nets"].values()}


def rise(placed: list[dict], rows: list[dict]) -> float:
    """Length of Metal3 from the macros' pins to the nearest track of their nets."""
    tracks = {}
    for row in rows:
        for net, y in list(row["gate_tracks"].items()) + list(row["sd_tracks"].items()):
            tracks.setdefault(net, []).append(y)
    total = 0.0
    for entry in placed:
        for net, (low, high) in pin_heights(entry).items():
            total += min((max(low - y, y - high, 0.0) for y in tracks.get(net, [])), default=0.0)
    return total


def check_once(cell: str, devices: list, instances: list[dict]) -> None:
    """Every device of the netlist placed once, or as parts whose fingers add up to its own."""
    placed = {}
    for entry in instances:
        if entry["role"] in ("device", "cap", "resistor"):
            placed.setdefault(entry.get("device", entry["name"]), []).append(entry)
    netlist = {device.name: device for device in devices}
    whole = sorted(placed) == sorted(netlist)
    for name, entries in placed.items():
        if [entry["name"] for entry in entries] != [name]:
            whole = (whole and all("device" in entry for entry in entries)
                     and sum(entry["params"]["ng"] for entry in entries) == netlist[name].ng)
    if not whole:
        raise ValueError(f"{cell}: the plan does not place every device of the netlist exactly once")


def amplifier_plan(text: str, um, cell: str, close_wells: bool = False) -> dict:
    ports, devices = schematic.read(text, cell)
    check_nets(cell, ports, devices)
    check_substrate(cell, devices)
    transistors = {device.name: device for device in devices if device.pcell in schematic.TRANSISTORS}
    wells = in_order(device.nets["b"] for device in transistors.values() if isolated(device.pcell, device.nets["b"]))
    if wells and RING_NET not in ports:
        raise ValueError(f"{cell}: the isolated p-well of {', '.join(wells)} needs its ring on {RING_NET}, "
                         f"which is no port")
    capacitors = [device for device in devices if device.pcell == "cmim"]
    if not capacitors:
        raise ValueError(f"{cell}: 0 capacitors in the netlist, the plan needs one at least")
    macros = [macro_item(device, um) for device in devices if device.pcell not in schematic.TRANSISTORS]

    # the row width of least area
    best = None
    for width in ROW_WIDTHS:
        plan = amplifier_layout(cell, ports, macros, amplifier_rows(cell, transistors, width, um), um, close_wells)
        left, bottom, right, top = plan["outline"]
        area = (right - left) * (top - bottom)
        if best is None or area < best[0] - 1e-9:
            best = (area, plan)
    plan = best[1]

    check_once(cell, devices, plan["instances"])
    for first, second in present_pairs(transistors):
        check_pair(plan["instances"], first, second)
    return plan


def amplifier(design, um, cell: str, netlist: Path | None = None, close_wells: bool = False):
    return amplifier_plan(Path(netlist or NETLISTS / f"{cell}.spice").read_text(), um, cell, close_wells)


# RC branch: the resistor into the gates of PMOS devices used as a capacitor. The devices sit
# in rows on one well, and the rows alternate, so that each gate strap and each ntap strip
# serves the two rows beside it.

RC_GATE_GAP = 1.0
RC_GATE_END = 0.18  # um of finger past the Activ
RC_TAP_HEIGHT = 1.0
RC_WELL = 0.31  # NWell enclosure of P+ Activ (NW.c)
RC_TAP_WELL = 0.24  # NWell enclosure of an N+ tie (NW.e)
RC_CLEAR = 1.0  # resistor and substrate tie off the well
RC_SPINE = 1.0
RC_ASPECT = 3.0

# The ntap strip keeps this far from the PMOS Activ, past the PMOS pSD, which the kit draws
# 0.3 um beyond the Activ, and the 0.03 um that pSD keeps from N+ Activ in a well (pSD.d1).
RC_TAP_CLEAR = 0.35


def aspect(outline: list[float]) -> float:
    sides = sorted([outline[2] - outline[0], outline[3] - outline[1]])
    return sides[1] / sides[0]


def least_squat(plans: list[dict]) -> dict:
    """The plan of least area, among those within RC_ASPECT where there are any.

    A long thin cell would have long gate straps, so its small gain in area is not taken."""
    squat = [plan for plan in plans if aspect(plan["outline"]) <= RC_ASPECT + 1e-9] or plans
    return min(squat, key=lambda plan: area(plan["outline"]))


def rc_devices(cell: str, ports: list[str], devices: list):
    """The gate devices and the resistor, after the checks that the drawing relies on."""
    for device in devices:
        if device.pcell not in ("pmos",) + schematic.RESISTORS:
            raise ValueError(f"{cell}: the plan draws PMOS gate capacitors and one resistor, not {device.name}")
    gates = [device for device in devices if device.pcell == "pmos"]
    resistors = [device for device in devices if device.pcell in schematic.RESISTORS]
    if not gates or len(resistors) != 1:
        raise ValueError(f"{cell}: {len(gates)} PMOS and {len(resistors)} resistors in the netlist, "
                         f"the plan needs one resistor and a PMOS at least")
    if len({(device.w, device.l, device.ng) for device in gates}) != 1:
        raise ValueError(f"{cell}: the PMOS gate capacitors differ in size")
    supply = gates[0].nets["b"]
    gate = gates[0].nets["g"]
    for device in gates:
        nets = device.nets
        if {nets["d"], nets["s"], nets["b"]} != {supply} or nets["g"] != gate:
            raise ValueError(f"{cell}: {device.name} must have its gate on {gate} and its drain, source "
                             f"and well on {supply}")
    if supply not in ports:
        raise ValueError(f"{cell}: the well net {supply} of the gate capacitors must be a port")
    resistor = resistors[0]
    ends = [resistor.nets["plus"], resistor.nets["minus"]]
    if ends.count(gate) != 1 or supply in ends:
        raise ValueError(f"{cell}: {resistor.name} must join {gate} to a port other than {supply}")
    first = gates[0]
    if first.w / first.ng < FINGER_CONTACT - 1e-9:
        raise ValueError(f"{cell}: {first.name} has fingers of {first.w / first.ng:.3f} um, under the "
                         f"{FINGER_CONTACT} um that a contact stripe needs")
    if first.w / first.ng + RC_TAP_CLEAR > LATCH_UP_REACH + 1e-9:
        raise ValueError(f"{cell}: a finger of {first.w / first.ng:.3f} um leaves its far end more than "
                         f"{LATCH_UP_REACH} um from the ntap strip")
    if transistor_size(first.w, first.l, first.ng)[0] < 2 * RC_SPINE + ROW_GAP - 1e-9:
        raise ValueError(f"{cell}: {first.name} is too short for the two spines over its row")
    return gates, resistor


def rc_layout(cell: str, ports: list[str], gates: list, resistor, columns: int, um) -> dict:
    first = gates[0]
    length, height = transistor_size(first.w, first.l, first.ng)
    rows = math.ceil(len(gates) / columns)
    width = snap(columns * length + (columns - 1) * ROW_GAP)
    supply, gate = first.nets["b"], first.nets["g"]
    tap_gap = snap(2 * RC_TAP_CLEAR + RC_TAP_HEIGHT)

    # resistor and substrate tie on the left, the well to their right
    item = resistor_item(resistor, um)
    box = item["box"]
    tie_width = max(TAP_WIDTH, resistor.w)
    column = max(snap(box[2] - box[0]), tie_width)
    left = snap(column + RC_CLEAR + RC_WELL)

    # Rows upwards from a gate strap. Even rows have their gates below, odd rows above.
    straps = [[0.0, RC_GATE_GAP]]
    strips = []
    tops = []
    y = RC_GATE_GAP
    for row in range(rows):
        tops.append(y)
        y = snap(y + height)
        if row % 2 == 0:
            strips.append(snap(y + RC_TAP_CLEAR))
            y = snap(y + tap_gap)
        else:
            straps.append([y, snap(y + RC_GATE_GAP)])
            y = snap(y + RC_GATE_GAP)

    instances = []
    for index, device in enumerate(gates):
        row, place = divmod(index, columns)
        instances.append({"name": device.name, "pcell": "pmos", "role": "device", "nets": dict(device.nets),
                          "params": {"w": um(device.w), "l": um(device.l), "ng": device.ng},
                          "size": [length, height], "row": row, "strap": (row + 1) // 2, "tap": row // 2,
                          "at": [snap(left + place * (length + ROW_GAP)), tops[row]]})
    for number, strip in enumerate(strips):
        instances.append({"name": f"TAP_{number + 1}", "pcell": "ntap1", "role": "tap", "nets": {"tie": supply},
                          "params": {"w": um(width), "l": um(RC_TAP_HEIGHT)}, "size": [width, RC_TAP_HEIGHT],
                          "at": [left, strip]})
    gate_bars = [[snap(low + RC_GATE_END), snap(high - RC_GATE_END)] for low, high in straps]
    well_top = max([snap(tops[-1] + height + RC_WELL)] + [snap(strip + RC_TAP_HEIGHT + RC_TAP_WELL) for strip in strips])
    well = [snap(left - RC_WELL), snap(tops[0] - RC_WELL), snap(left + width + RC_WELL), well_top]

    # The resistor stands on the lowest gate bar's line, the tie above it.
    bottom = gate_bars[0][0]
    resistor_at = [snap(column / 2 - (box[0] + box[2]) / 2), snap(bottom - box[1])]
    tie_at = [snap(column / 2 - tie_width / 2), snap(resistor_at[1] + box[3] + RC_CLEAR)]
    instances.append({**item, "at": resistor_at})
    instances.append({"name": "TAP_SUBSTRATE", "pcell": "ptap1", "role": "tap",
                      "nets": {"tie": resistor.nets["b"]}, "params": {"w": um(tie_width), "l": um(TAP_WIDTH)},
                      "size": [tie_width, TAP_WIDTH], "at": tie_at})

    boxes = [well] + [[0.0, low, column, high] for low, high in gate_bars]
    for entry in instances:
        x, y = entry["at"]
        low_x, low_y, high_x, high_y = entry.get("box", [0.0, 0.0, *entry["size"]])
        boxes.append([x + low_x, y + low_y, x + high_x, y + high_y])
    outline = [snap(min(box[axis] for box in boxes)) for axis in (0, 1)] + [
        snap(max(box[axis] for box in boxes)) for axis in (2, 3)]
    return {"cell": cell, "ports": ports, "columns": columns, "rows": rows,
            "nets": {"gate": gate, "supply": supply},
            "gate_bars": gate_bars, "array": [left, snap(left + width)], "well": well, "outline": outline,
            "spines": {gate: [left, snap(left + RC_SPINE)], supply: [snap(left + width - RC_SPINE), snap(left + width)]},
            "instances": instances}


def rc_plan(text: str, um, cell: str = "capmult_rc") -> dict:
    ports, devices = schematic.read(text, cell)
    check_nets(cell, ports, devices)
    check_substrate(cell, devices)
    gates, resistor = rc_devices(cell, ports, devices)

    # the column count of least area, no row left empty
    plans = [rc_layout(cell, ports, gates, resistor, columns, um) for columns in range(1, len(gates) + 1)
             if math.ceil(len(gates) / columns) * columns - len(gates) < columns]
    best = least_squat(plans)
    check_once(cell, devices, best["instances"])
    return best


def rc(design, um, netlist: Path | None = None):
    return rc_plan(Path(netlist or NETLISTS / "capmult_rc.spice").read_text(), um)


# A2 keeps the full WELL_GAP between its PMOS rows, so that its layout stays the one that its
# benches after extraction were run on.
PLANS = {"capmult_caps": caps, "capmult_followers": followers,
         "capmult_a1": partial(amplifier, cell="capmult_a1", close_wells=True),
         "capmult_a2": partial(amplifier, cell="capmult_a2"), "capmult_rc": rc,
         "capmult_sink": partial(amplifier, cell="capmult_sink", close_wells=True),
         "capmult_ip_sink": partial(amplifier, cell="capmult_ip_sink", close_wells=True)}


def plan(cell: str, design, um):
    if cell not in PLANS:
        raise ValueError(f"no floorplan for cell {cell!r}")
    return PLANS[cell](design, um)
