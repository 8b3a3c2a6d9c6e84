"""A1's start-up: every node at the end of a ramped transient against the operating point, from the
raw files that the a1start bench writes."""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dowse.simulation import raw, spice

# A node parked at a rail sits within RAIL_V of it at the end, while the operating point has it more
# than AWAY_V from that same rail.
RAIL_V = 0.05
AWAY_V = 0.1

# The supply must stand at its full value over the last SETTLE_S of the run, over which the drift
# of every node is read.
SETTLE_S = 10e-6
SUPPLY_TOLERANCE_V = 1e-3

PREFIX = "a1start"
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")


class StartPostError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    """What the deck calls things: the A1 instance, the nets on its ports, the source that carries its
    supply, the supply node and the PTAT diode's instance in the cell."""

    instance: str
    ports: tuple[str, ...]
    supply_source: str
    rail: str
    diode: str
    cell: str = "capmult_a1"


def read_plot(path: Path) -> dict[str, np.ndarray]:
    try:
        plots = raw.read(path)
    except raw.RawError as error:
        raise StartPostError(str(error)) from None
    if len(plots) != 1:
        raise StartPostError(f"{path}: {len(plots)} plots, expected one")
    plot = plots[0]
    for name, values in plot.items():
        if not np.all(np.isfinite(values)):
            raise StartPostError(f"{path}: {name} is not finite")
    return plot


def node_names(plot: dict[str, np.ndarray], bench: Bench) -> list[str]:
    """Vector names of A1's own nets and of the nets on its ports. Nodes inside the kit's devices
    carry a further level of hierarchy (or the n. prefix of the device) and are left out."""
    inner = re.compile(rf"^v\({re.escape(bench.instance)}\.([^.()]+)\)$")
    names = [name for name in plot if inner.match(name)]
    if not names:
        raise StartPostError(f"no node of instance {bench.instance} in the operating point")
    for port in bench.ports:
        name = f"v({port})"
        if name not in plot:
            raise StartPostError(f"the operating point has no node {port}")
        names.append(name)
    return names


def read_cell(netlist: Path, bench: Bench) -> tuple[bool, set[str]]:
    """Whether the cell's subcircuit in the netlist that the deck ran holds the diode by name, and
    the nets that the extraction ties down by an Rfloat resistor alone, the bodies of its poly
    resistors. Those have no DC path, so their operating point says nothing."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise StartPostError(f"{netlist}: {error.strerror or error}") from None
    body, inside, found, floating = [], False, False, set()
    for card in spice.cards(text, StartPostError):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == bench.cell:
            if found:
                raise StartPostError(f"{netlist}: {bench.cell} is defined twice")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(keyword)
            if keyword.startswith("rfloat") and len(fields) >= 3:
                floating.update(field.lower() for field in fields[1:3] if field != "0")
    if not found:
        raise StartPostError(f"{netlist}: no subcircuit {bench.cell}")
    if inside:
        raise StartPostError(f"{netlist}: {bench.cell} has no .ends")
    return bench.diode.lower() in body, floating


def diode_vector(plot: dict[str, np.ndarray], bench: Bench) -> str | None:
    pattern = re.compile(rf"^@n\.{re.escape(bench.instance)}\.{re.escape(bench.diode.lower())}\.[^.\[]+\[ids\]$")
    found = [name for name in plot if pattern.match(name)]
    if len(found) > 1:
        raise StartPostError(f"{len(found)} current vectors for {bench.diode}: {', '.join(found)}")
    return found[0] if found else None


def figures(op_path: Path, tran_path: Path, netlist: Path, bench: Bench) -> tuple[dict[str, float], list[str]]:
    """The figures and the comment lines that name the nodes behind them."""
    op = read_plot(op_path)
    tran = read_plot(tran_path)
    if "time" not in tran:
        raise StartPostError(f"{tran_path}: no time vector, so not a transient")
    if len(next(iter(op.values()))) != 1:
        raise StartPostError(f"{op_path}: {len(next(iter(op.values())))} points, an operating point has one")
    if "time" in op:
        raise StartPostError(f"{op_path}: a time vector, so not an operating point")

    time = tran["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise StartPostError(f"{tran_path}: time must rise over at least two points")

    rail = f"v({bench.rail})"
    supply = f"i({bench.supply_source})"
    for name in (rail, supply):
        for path, plot in ((op_path, op), (tran_path, tran)):
            if name not in plot:
                raise StartPostError(f"{path}: no vector {name}")

    full = float(op[rail][0])
    window = time >= time[-1] - SETTLE_S
    if time[-1] - time[0] < SETTLE_S or np.any(np.abs(tran[rail][window] - full) > SUPPLY_TOLERANCE_V):
        raise StartPostError(f"{tran_path}: the supply is not at its operating-point value of {full:.4g} V "
                             f"over the last {SETTLE_S * 1e6:g} us of the run")

    in_cell, floating = read_cell(netlist, bench)
    every = node_names(op, bench)
    names = [name for name in every if name[2:-1].split(".")[-1].lower() not in floating
             or not name.startswith(f"v({bench.instance}.")]
    skipped = len(every) - len(names)
    missing = [name for name in names if name not in tran]
    if missing:
        raise StartPostError(f"{tran_path}: no vector {', '.join(missing)}")

    start = {name: float(op[name][0]) for name in names}
    end = {name: float(tran[name][-1]) for name in names}
    difference = {name: end[name] - start[name] for name in names}
    worst = max(names, key=lambda name: (abs(difference[name]), name))
    drift = max(names, key=lambda name: (float(np.ptp(tran[name][window])), name))

    top = float(tran[rail][-1])
    parked = []
    for name in names:
        if abs(end[name]) < RAIL_V and abs(start[name]) > AWAY_V:
            parked.append(f"{name} at VSS")
        elif abs(end[name] - top) < RAIL_V and abs(start[name] - full) > AWAY_V:
            parked.append(f"{name} at VDD")

    found = {
        f"{PREFIX}_supply_ua": 1e6 * float(tran[supply][-1]),
        f"{PREFIX}_supply_op_ua": 1e6 * float(op[supply][0]),
        f"{PREFIX}_worst_node_mv": 1e3 * abs(difference[worst]),
        f"{PREFIX}_rail_nodes": float(len(parked)),
        f"{PREFIX}_drift_mv": 1e3 * float(np.ptp(tran[drift][window])),
    }
    notes = [f"worst node {worst}: {end[worst]:.4f} V at the end, {start[worst]:.4f} V at the operating point",
             f"greatest drift over the last {SETTLE_S * 1e6:g} us: {drift}"]
    notes += [f"parked: {text}" for text in parked]
    if skipped:
        notes.append(f"left out {skipped} nets tied down by Rfloat alone, the bodies of poly resistors")

    # The diode is looked up by name in both the netlist and the run, and the two must agree, so that
    # a renamed model cannot pass for a cell without the core.
    in_op, in_tran = diode_vector(op, bench), diode_vector(tran, bench)
    if in_cell and not (in_op and in_tran):
        raise StartPostError(f"{bench.cell} holds {bench.diode}, but the run saved no current for it")
    if not in_cell and (in_op or in_tran):
        raise StartPostError(f"the run saved a current for {bench.diode}, which {bench.cell} does not hold")
    found[f"{PREFIX}_ptat_found"] = float(in_cell)
    if in_cell:
        found[f"{PREFIX}_ptat_na"] = 1e9 * float(tran[in_tran][-1])
        found[f"{PREFIX}_ptat_op_na"] = 1e9 * float(op[in_op][0])
    else:
        notes.append(f"{bench.cell} has no device {bench.diode}, so {PREFIX}_ptat_na is left out")
    return found, notes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dowse.simulation.startpost", description=__doc__.splitlines()[0])
    parser.add_argument("op", help="raw file of the operating point, in $SIGNOFF_DIR")
    parser.add_argument("tran", help="raw file of the ramped transient, in $SIGNOFF_DIR")
    parser.add_argument("--instance", required=True, help="A1's instance in the deck")
    parser.add_argument("--ports", required=True, help="the nets on A1's ports but the supplies, comma-separated")
    parser.add_argument("--supply", required=True, help="the source that carries A1's supply current")
    parser.add_argument("--rail", required=True, help="the supply node")
    parser.add_argument("--diode", required=True, help="the PTAT diode's instance in the cell")
    parser.add_argument("--netlist", type=Path, help="the cells as the deck ran them (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise StartPostError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        ports = tuple(port.strip().lower() for port in args.ports.split(","))
        words = (args.instance.lower(), *ports, args.supply.lower(), args.rail.lower())
        if not all(NAME.match(word) for word in words) or not NAME.match(args.diode.lower()):
            raise StartPostError(f"unusable names in {' '.join(words)} {args.diode}")
        bench = Bench(args.instance.lower(), ports, args.supply.lower(), args.rail.lower(), args.diode)
        found, notes = figures(folder / args.op, folder / args.tran, Path(netlist), bench)
    except StartPostError as error:
        print(f"startpost: {error}", file=sys.stderr)
        return 1
    print("\n".join([*(f"# {note}" for note in notes), *(f"{name} = {value:.6g}" for name, value in found.items())]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
