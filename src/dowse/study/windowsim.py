"""DC sweep of v(IP) on a kit slice of the folded core, against the predicted window."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from dowse import kit, spec
from dowse.devices import tables
from dowse.equations import core, headroom, loops
from dowse.simulation import raw, spice
from dowse.equations.core import CoreSizes, Device
from dowse.devices.tables import TableError

DESIGN = tables.PROJECT_ROOT / "designs" / "capmult_m9.toml"
CORNER_NAMES = ("slow_hot", "fast_hot_low")
TOP_LIMITS = ("m1_vds", "m3_vsd")
SHARE = loops.IP_SHARES["ip_sink"]

# Sweep of v(IP)
RUN_FOLDER = tables.PROJECT_ROOT / "build" / "windowsim"
SWEEP_LOW = 0.05
SWEEP_STEP = 0.001
RAW_NAME = "sweep.raw"

# Behavioural parts of the bench
# 1e5 left the first sweep point at slow_hot without an operating point once the
# follower units shrank to 2/2 um; at 3e4 vc still tracks v(IP) within 0.1 mV
A1_GAIN = 3e4
REFERENCE_GAIN = 1e5

VECTORS = {
    "ip": "v(ip)",
    "x": "v(x)",
    "vc": "v(vc)",
    "sink": "i(vsense)",
    "m1_vdss": "@n.xm1.nsg13_lv_nmos[vdss]",
    "m3_vdss": "@n.xm3.nsg13_lv_pmos[vdss]",
}


class WindowError(ValueError):
    pass


@lru_cache(maxsize=None)
def design_sizes(path: Path = DESIGN) -> CoreSizes:
    return core.first_sizes(spec.load(path))


def flat_current(sizes: CoreSizes) -> float:
    return headroom.FLAT_SHARE * (sizes.m + 1) * headroom.peak_current(sizes)


def table_edge(sizes: CoreSizes) -> float:
    """Lowest floor the tables can show, the sink's bottom VDS plus the first table VDS."""
    return sizes.ip_sink.bottom_vds + tables.VDS_V[0]


def sweep_points(vdd: float) -> int:
    return int(round((vdd - SWEEP_LOW) / SWEEP_STEP)) + 1


# Deck

def instance(name: str, drain: str, gate: str, source: str, bulk: str, device: Device) -> str:
    # fingers as wide as the table's, so the kit device is the one the prediction read
    fingers = max(1, round(device.w_um / tables.FINGER_UM))
    return (f"{name} {drain} {gate} {source} {bulk} {tables.DEVICES[device.kind]} "
            f"w={device.w_um:g}u l={device.l_um:g}u ng={fingers}")


def clipped(expression: str, vdd: float) -> str:
    return f"max(0, min({vdd:g}, {expression}))"


def deck(sizes: CoreSizes, corner: kit.Corner) -> str:
    look = core.lookups(corner)
    pmos = look["pmos"]
    vdd = corner.vdd
    sink = sizes.ip_sink

    # IX and M3 biases from the tables
    top = core.operating_point(pmos, sizes.ix, headroom.SATURATION_VDS)
    cascode = core.operating_point(pmos, sizes.ix, headroom.SATURATION_VDS, top.vdsat)
    x = vdd - 2 * top.vdsat
    m3 = core.operating_point(pmos, sizes.m3, headroom.SATURATION_VDS,
                              min(vdd - x, headroom.VSB_TOP))

    lines = [
        f"* folded core slice, v(IP) sweep, {corner.name}",
        *kit.model_lines(corner),
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {vdd:g}",
        "",
        "* IX, two stacked PMOS",
        f"vgtop gtop 0 {vdd - top.vgs:.6f}",
        f"vgcascode gcascode 0 {vdd - top.vdsat - cascode.vgs:.6f}",
        instance("xixtop", "p1", "gtop", "vdd", "vdd", sizes.ix),
        instance("xixcascode", "x", "gcascode", "p1", "vdd", sizes.ix),
        "",
        "* M3 folding cascode",
        f"vb3 b3 0 {x - m3.vgs:.6f}",
        instance("xm3", "ip", "b3", "x", "vdd", sizes.m3),
        "",
        "* M1 unit with A1, and the sinks standing in for IB and the M2 units",
        instance("xm1", "x", "g", "vc", "vc", sizes.follower),
        f"ba1 g 0 v = {clipped(f'{A1_GAIN:g}*(v(ip)-v(vc))', vdd)}",
        f"ib vc 0 {sizes.ib:g}",
        f"im2 x 0 {sizes.m * sizes.ib:g}",
        "",
        "* regulated IP sink",
        "vip ip 0 0",
        "vsense ip sd 0",
        instance("xcascode", "sd", "cg", "bd", "0", sink.cascode),
        instance("xbottom", "bd", "rg", "0", "0", sink.bottom),
        f"bboost cg 0 v = {clipped(f'{sink.gain:g}*({sink.bottom_vds:g}-v(bd))', vdd)}",
        "",
        "* reference copy of the bottom device",
        f"iref vdd rd {(sizes.m + 1) * sizes.ik:g}",
        instance("xreference", "rd", "rg", "0", "0", sink.bottom),
        f"breference rg 0 v = {clipped(f'{REFERENCE_GAIN:g}*(v(rd)-{sink.bottom_vds:g})', vdd)}",
        "",
        ".control",
        "set filetype=binary",
        "save " + " ".join(VECTORS.values()),
        f"dc vip {SWEEP_LOW:g} {vdd:g} {SWEEP_STEP:g}",
        f"write {RAW_NAME}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Sweep

@dataclass(frozen=True)
class Sweep:
    ip: np.ndarray
    x: np.ndarray
    vc: np.ndarray
    sink: np.ndarray
    m1_vdss: np.ndarray
    m3_vdss: np.ndarray

    def margins(self) -> dict[str, np.ndarray]:
        """Room above saturation of M1 and M3 along the sweep."""
        return {"m1_vds": self.x - self.vc - self.m1_vdss,
                "m3_vsd": self.x - self.ip - self.m3_vdss}


def read_sweep(path: Path, vdd: float) -> Sweep:
    path = Path(path)
    try:
        plots = raw.read(path)
    except raw.RawError as error:
        raise WindowError(f"sweep output unreadable: {error}") from None
    if len(plots) != 1:
        raise WindowError(f"{path}: {len(plots)} plots, expected one DC sweep")
    plot = plots[0]

    points = sweep_points(vdd)
    values = {}
    for field, name in VECTORS.items():
        if name not in plot:
            raise WindowError(f"{path}: no vector {name!r} in the sweep")
        vector = plot[name]
        if len(vector) != points:
            raise WindowError(f"{path}: {name!r} has {len(vector)} points, expected {points} "
                              f"from {SWEEP_LOW:g} V to {vdd:g} V")
        if not np.all(np.isfinite(vector)):
            raise WindowError(f"{path}: {name!r} holds values that are not finite")
        values[field] = vector

    grid = SWEEP_LOW + SWEEP_STEP * np.arange(points)
    if not np.allclose(values["ip"], grid, rtol=0, atol=1e-6):
        raise WindowError(f"{path}: v(ip) is not the {SWEEP_STEP * 1e3:g} mV grid from "
                          f"{SWEEP_LOW:g} V to {vdd:g} V")
    return Sweep(**values)


def run_sweep(corner: kit.Corner, folder: Path, sizes: CoreSizes | None = None) -> Sweep:
    sizes = design_sizes() if sizes is None else sizes
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW_NAME).unlink(missing_ok=True)
    spice.run(deck(sizes, corner), folder, [])
    return read_sweep(folder / RAW_NAME, corner.vdd)


# Extraction

@dataclass(frozen=True)
class Top:
    level: float
    limit: str | None


def top_from_margins(v, margins: dict[str, np.ndarray]) -> Top:
    """Lowest v at which any margin falls below zero, interpolated between sweep points."""
    v = np.asarray(v, dtype=float)
    found = Top(math.inf, None)
    for name, margin in margins.items():
        margin = np.asarray(margin, dtype=float)
        if margin.shape != v.shape:
            raise WindowError(f"margin {name!r} does not match the sweep")
        below = np.flatnonzero(margin < 0)
        if len(below) == 0:
            continue
        k = int(below[0])
        if k == 0:
            level = float(v[0])
        else:
            level = float(v[k - 1] + (v[k] - v[k - 1]) * margin[k - 1] / (margin[k - 1] - margin[k]))
        if level < found.level:
            found = Top(level, name)
    return found


def lowest_bottom(bottoms: np.ndarray, ok: np.ndarray) -> float:
    """Lowest bottom from which every higher bottom passes as well."""
    failing = np.flatnonzero(~ok)
    if len(failing) == 0:
        return float(bottoms[0])
    first = int(failing[-1]) + 1
    return math.inf if first == len(bottoms) else float(bottoms[first])


def floors_from_current(v, current, share: float, flat_current: float,
                        swing: float = 2 * headroom.PEAK_V) -> headroom.Floor:
    """Flat and share floors of a sink from its current on an even grid of v."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.ndim != 1 or v.shape != current.shape or len(v) < 3:
        raise WindowError("sink curve needs matching voltage and current points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise WindowError("sink curve holds values that are not finite")
    step = v[1] - v[0]
    if not step > 0 or not np.allclose(np.diff(v), step, rtol=1e-6, atol=0):
        raise WindowError("sink curve voltages must rise in even steps")

    steps = int(round(swing / step))
    if len(v) <= steps:
        return headroom.Floor(math.inf, math.inf)
    half = steps // 2
    conductance = np.abs(np.gradient(current, v))
    bottoms = v[:-steps]

    # flat: the move over the swing and the conductance at its middle
    moved = np.abs(current[steps:] - current[:-steps])
    middle = conductance[half:half + len(bottoms)]
    flat_ok = (moved <= flat_current) & (middle <= share)

    # share: the conductance at every point of the swing
    worst = np.lib.stride_tricks.sliding_window_view(conductance, steps + 1).max(axis=1)
    share_ok = worst <= share

    return headroom.Floor(lowest_bottom(bottoms, flat_ok), lowest_bottom(bottoms, share_ok))


# Window edges

@dataclass(frozen=True)
class Edges:
    top: float
    top_limit: str | None
    flat: float
    share: float


def measure_sweep(sweep: Sweep, sizes: CoreSizes | None = None) -> Edges:
    sizes = design_sizes() if sizes is None else sizes
    top = top_from_margins(sweep.ip, sweep.margins())
    floor = floors_from_current(sweep.ip, sweep.sink, SHARE, flat_current(sizes))
    return Edges(top.level, top.limit, floor.flat, floor.share)


def measure(corner: kit.Corner, folder: Path, sizes: CoreSizes | None = None) -> Edges:
    """Top and sink floors of v(IP) from a DC sweep of the kit slice."""
    return measure_sweep(run_sweep(corner, folder, sizes), sizes)


def predict(corner: kit.Corner, sizes: CoreSizes | None = None) -> Edges:
    """Top and sink floors of v(IP) from dowse.headroom."""
    sizes = design_sizes() if sizes is None else sizes
    floors = headroom.sink_floors(sizes, corner)
    window = headroom.window(sizes, corner, "folded", "complementary", floors=floors)
    ceilings = {name: window.ceilings[name] for name in TOP_LIMITS}
    limit = min(ceilings, key=ceilings.get)
    return Edges(ceilings[limit], limit, floors["ip_sink"].flat, floors["ip_sink"].share)


# Report

def millivolts(value: float) -> str:
    return "none" if math.isinf(value) else f"{value * 1e3:.0f} mV"


def report_line(name: str, predicted: Edges, simulated: Edges, edge: float) -> str:
    on_edge = math.isclose(predicted.flat, edge, abs_tol=1e-9)
    flat = f"at most {millivolts(edge)} (table edge)" if on_edge else millivolts(predicted.flat)
    return (f"{name}: top {millivolts(predicted.top)} ({predicted.top_limit}) predicted, "
            f"{millivolts(simulated.top)} ({simulated.top_limit}) simulated; "
            f"share floor {millivolts(predicted.share)} predicted, "
            f"{millivolts(simulated.share)} simulated; "
            f"flat floor {flat} predicted, {millivolts(simulated.flat)} simulated")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sweep v(IP) on a kit slice of the core and compare it with the predicted window.")
    parser.add_argument("--folder", type=Path, default=RUN_FOLDER,
                        help="each corner's run goes in a folder of its own here")
    args = parser.parse_args(argv)

    try:
        sizes = design_sizes()
        for name in CORNER_NAMES:
            corner = kit.CORNERS[name]
            folder = args.folder / name
            predicted = predict(corner, sizes)
            simulated = measure(corner, folder, sizes)
            print(report_line(name, predicted, simulated, table_edge(sizes)))
    except (WindowError, spice.SpiceError, kit.KitError, TableError, ValueError) as error:
        print(f"dowse.windowsim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
