"""Where each kit PCell of a cell goes. Plain Python, so KLayout and gdstk share it."""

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


PLANS = {"capmult_caps": caps, "capmult_followers": followers}


def plan(cell: str, design, um):
    if cell not in PLANS:
        raise ValueError(f"no floorplan for cell {cell!r}")
    return PLANS[cell](design, um)
