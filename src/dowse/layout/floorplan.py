"""Where each kit PCell of a cell goes. Plain Python, so KLayout and gdstk share it."""

import math
import re
from functools import partial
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


# Amplifiers A1 and A2

NETLISTS = Path(__file__).resolve().parents[3] / "build" / "netlist"
AMPLIFIER_PAIRS = (("MNA", "MNB"), ("MPA", "MPB"))
DUMMY = "DUMMY"
CENTROID_TOLERANCE = 0.001
ROW_WIDTHS = range(12, 61)  # um, tried in turn for the least area

# Fingers under 0.3 um get dog-bone contact pads, and the kit keeps the gate 0.07 um off them.
NARROW_GATE_SPACE = 0.07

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


def transistor_size(w: float, l: float, fingers: int) -> tuple[float, float]:
    """Length and height of the Activ that the kit's PCell draws."""
    finger = snap(w / fingers)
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


def amplifier_item(device, um, role: str = "device") -> dict:
    entry = {"name": device.name, "pcell": device.pcell, "role": role, "nets": dict(device.nets),
             "params": {"w": um(device.w), "l": um(device.l), "ng": device.ng},
             "size": list(transistor_size(device.w, device.l, device.ng))}
    if role == "dummy":
        entry["name"] = f"{DUMMY}_{device.name}"
        entry["nets"] = {terminal: device.nets["b"] for terminal in device.nets}
    return entry


def amplifier_pair(cell: str, transistors: dict, first: str, second: str, um) -> list[dict]:
    """Units ABBA, with a shorted dummy copy of the outer unit at each end."""
    for prefix in (first, second):
        units = sorted(name for name in transistors if re.fullmatch(rf"{prefix}_\d+", name))
        if units != [f"{prefix}_1", f"{prefix}_2"]:
            raise ValueError(f"{cell}: pair {prefix} has units {units}, the plan needs {prefix}_1 and {prefix}_2")
    order = [transistors[name] for name in (f"{first}_1", f"{second}_1", f"{second}_2", f"{first}_2")]
    if len({(unit.pcell, unit.nets["b"]) for unit in order}) != 1:
        raise ValueError(f"{cell}: the units of {first} and {second} differ in type or bulk")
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


def place_row(items: list[dict], kind: str, um) -> tuple[list[dict], float]:
    """Left to right, with a tap at each end of every well and one within TAP_REACH of each run."""
    wells = []
    for item in items:
        if wells and wells[-1][-1]["nets"]["b"] == item["nets"]["b"]:
            wells[-1].append(item)
        else:
            wells.append([item])
    if kind == "nmos" and len(wells) > 1:
        raise ValueError(f"NMOS bulks on {len(wells)} nets in one row, and only the substrate is drawn")

    placed = []
    x = 0.0
    for well in wells:
        if placed:
            x = snap(x - ROW_GAP + WELL_GAP)

        # Every tap is as tall as the well's tallest device, so that the nBuLay of an ntap1
        # merges with the one that the deck derives inside a wide well (NBL.b).
        stretch = NTAP_STRETCH if kind == "pmos" else 0.0
        height = snap(max([TAP_MIN_HEIGHT] + [item["size"][1] for item in well]) + 2 * stretch)
        tap = {"pcell": TAPS[kind], "role": "tap", "nets": {"tie": well[0]["nets"]["b"]},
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
    return placed, snap(x - ROW_GAP)


def amplifier_rows(cell: str, transistors: dict, width: float, um) -> list[tuple[str, list[dict]]]:
    """Rows no longer than width, bottom first.

    Each input pair starts a row of its own type, and the devices of its well follow it, then the
    smaller wells, then the rest. Devices on one gate net stay side by side. We stack the NMOS rows
    under their pair row and the PMOS rows over theirs, so the two pairs face each other."""
    paired = {name for pair in AMPLIFIER_PAIRS for prefix in pair for name in transistors
              if re.fullmatch(rf"{prefix}_\d+", name)}
    sections = []
    for first, second in AMPLIFIER_PAIRS:
        pair = amplifier_pair(cell, transistors, first, second, um)
        kind, well = pair[0]["pcell"], pair[0]["nets"]["b"]
        others = [device for device in transistors.values() if device.pcell == kind and device.name not in paired]
        wells = in_order([well] + sorted(in_order(device.nets["b"] for device in others),
                                         key=lambda net: sum(device.nets["b"] == net for device in others)))
        rows = [list(pair)]
        for net in wells:
            members = [device for device in others if device.nets["b"] == net]
            gates = in_order(device.nets["g"] for device in members)
            gates.sort(key=lambda gate: -sum(device.nets["g"] == gate for device in members))
            for gate in gates:
                for device in members:
                    if device.nets["g"] != gate:
                        continue
                    item = amplifier_item(device, um)
                    if place_row(rows[-1] + [item], kind, um)[1] > width:
                        rows.append([])
                    rows[-1].append(item)
        sections.append([(kind, row) for row in rows])
    return sections[0][::-1] + sections[1]


def notches(capacitor, rows: list[dict]) -> list[tuple[float, float]]:
    """Top-plate pin slot and bottom edge of the capacitor level with each row, clear of the rows it faces."""
    spots = []
    for row in rows:
        bottom = snap(row["y"] + CAP_RING)
        facing = [other["end"] for other in rows
                  if other["y"] < bottom + capacitor.l + CAP_RING and other["y"] + other["height"] > row["y"]]
        bottom_pin = math.ceil(max(facing) / AMPLIFIER_PITCH + 1) * AMPLIFIER_PITCH
        spots.append((snap(bottom_pin + AMPLIFIER_PITCH), bottom))
    return spots


def amplifier_layout(cell: str, ports: list[str], capacitor, rows: list[tuple[str, list[dict]]], um) -> dict:
    plan_rows = []
    instances = []
    for index, (kind, items) in enumerate(rows):
        placed, end = place_row(items, kind, um)
        taps = 0
        for entry in placed:
            entry["row"] = index
            if entry["role"] == "tap":
                taps += 1
                entry["name"] = f"TAP_{index}_{taps}"
        instances += placed
        gate_nets = in_order(entry["nets"]["g"] for entry in placed if entry["role"] != "tap")
        sd_nets = in_order(net for entry in placed
                           for net in ([entry["nets"]["tie"]] if entry["role"] == "tap"
                                       else [entry["nets"]["s"], entry["nets"]["d"]]))
        plan_rows.append({"kind": kind, "end": end, "height": max(entry["at"][1] + entry["size"][1] for entry in placed),
                          "gate_nets": gate_nets, "sd_nets": sd_nets})

    # rows upwards, each high enough for its gate tracks to clear the row below, and for the wells
    y = 0.0
    for index, row in enumerate(plan_rows):
        if index:
            below = plan_rows[index - 1]
            top = below["y"] + below["height"]
            lowest = max(max(below["sd_tracks"].values()) + BAND_SPACE, top + STRIPE_CLEAR)
            y = snap(max(lowest + GATE_DROP + (len(row["gate_nets"]) - 1) * AMPLIFIER_PITCH,
                         top + ROW_SPACE[below["kind"], row["kind"]]))
        row["y"] = y
        row["gate_tracks"] = {net: snap(y - GATE_DROP - number * AMPLIFIER_PITCH)
                              for number, net in enumerate(row.pop("gate_nets"))}
        row["sd_tracks"] = {net: snap(y + SD_START + number * AMPLIFIER_PITCH)
                            for number, net in enumerate(row.pop("sd_nets"))}
    for entry in instances:
        entry["at"][1] = snap(plan_rows[entry["row"]]["y"] + entry["at"][1])

    # capacitor beside the rows, with the pins of both plates on the two Metal3 slots left of it
    right = max(row["end"] for row in plan_rows)
    low = min(min(row["gate_tracks"].values()) for row in plan_rows)
    high = max(max(row["sd_tracks"].values()) for row in plan_rows)
    top = max([high + AMPLIFIER_WIRE / 2] + [row["y"] + row["height"] for row in plan_rows])
    spots = [(snap(math.floor(right / AMPLIFIER_PITCH) * AMPLIFIER_PITCH), snap((low + high - capacitor.l) / 2))]

    # A bottom plate on a supply shields the top plate from the wires below, so such a
    # capacitor may also sit in a notch left by short rows.
    if capacitor.nets["bottom"] in SUPPLIES:
        spots += notches(capacitor, plan_rows)

    best = None
    for top_pin, bottom in spots:
        at = [snap(top_pin + CAP_PIN_SPACE), bottom]
        outline = [0.0, snap(min(low - AMPLIFIER_WIRE / 2, at[1] - CAP_RING)),
                   snap(max(right, at[0] + capacitor.w + CAP_RING)), snap(max(top, at[1] + capacitor.l + CAP_RING))]
        area = (outline[2] - outline[0]) * (outline[3] - outline[1])
        if best is None or area < best[0] - 1e-9:
            best = (area, top_pin, at, outline)
    _, top_pin, at, outline = best
    instances.append({
        "name": capacitor.name, "pcell": "cmim", "role": "cap", "nets": dict(capacitor.nets),
        "params": {"w": um(capacitor.w), "l": um(capacitor.l)}, "size": [capacitor.w, capacitor.l], "at": at})
    bottom_pin = snap(top_pin - AMPLIFIER_PITCH)
    return {"cell": cell, "ports": ports, "pitch": AMPLIFIER_PITCH, "wire": AMPLIFIER_WIRE, "rows": plan_rows,
            "slots": [0.0, right], "pins": {"bottom": bottom_pin, "top": top_pin}, "outline": outline,
            "instances": instances}


def amplifier_plan(text: str, um, cell: str) -> dict:
    ports, devices = schematic.read(text, cell)
    check_nets(cell, ports, devices)
    capacitors = [device for device in devices if device.pcell == "cmim"]
    transistors = {device.name: device for device in devices if device.pcell != "cmim"}
    if len(capacitors) != 1:
        raise ValueError(f"{cell}: {len(capacitors)} capacitors in the netlist, the plan has room for one")

    # the row width of least area
    best = None
    for width in ROW_WIDTHS:
        plan = amplifier_layout(cell, ports, capacitors[0], amplifier_rows(cell, transistors, width, um), um)
        left, bottom, right, top = plan["outline"]
        area = (right - left) * (top - bottom)
        if best is None or area < best[0] - 1e-9:
            best = (area, plan)
    plan = best[1]

    placed = [entry["name"] for entry in plan["instances"] if entry["role"] in ("device", "cap")]
    if sorted(placed) != sorted(device.name for device in devices):
        raise ValueError(f"{cell}: the plan does not place every device of the netlist exactly once")
    for first, second in AMPLIFIER_PAIRS:
        check_pair(plan["instances"], first, second)
    return plan


def amplifier(design, um, cell: str, netlist: Path | None = None):
    return amplifier_plan(Path(netlist or NETLISTS / f"{cell}.spice").read_text(), um, cell)


PLANS = {"capmult_caps": caps, "capmult_followers": followers,
         "capmult_a1": partial(amplifier, cell="capmult_a1"), "capmult_a2": partial(amplifier, cell="capmult_a2")}


def plan(cell: str, design, um):
    if cell not in PLANS:
        raise ValueError(f"no floorplan for cell {cell!r}")
    return PLANS[cell](design, um)
