"""Node capacitances of an extracted cell netlist, as signoff's extraction writes it."""

from __future__ import annotations

import math
import re
from collections import defaultdict
from pathlib import Path

from dowse.simulation import spice

# With wire resistance the extraction splits a net into pieces named NET__PIECE.
PIECE_SEPARATOR = "__"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class ExtractedError(ValueError):
    pass


def value(text: str) -> float:
    """A SPICE number with its scale suffix, 20.6f or 2.06e-14."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractedError(f"{text!r} is not a number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    number *= SCALE.get(suffix, 1.0)
    if not math.isfinite(number):
        raise ExtractedError(f"{text!r} is not finite")
    return number


def net_of(node: str) -> str:
    return node.split(PIECE_SEPARATOR, 1)[0]


def capacitances(path: Path, cell: str | None = None, across: tuple[tuple[str, str], ...] = ()
                 ) -> dict[str, float]:
    """Capacitance on every net of the cell, summed over its pieces and over every capacitor
    that touches it, in farads.

    A capacitor between two nets counts on both, as a load to ground, except between the pairs
    in across, where a drawn capacitor already lies and the wiring only adds to it.
    """
    skipped = {frozenset(pair) for pair in across}
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractedError(f"{path}: {error}") from None

    totals: dict[str, float] = defaultdict(float)
    inside = None
    seen_cell = False
    for card in spice.cards(text, ExtractedError):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise ExtractedError(f"{path}: .subckt {fields[1:2]} inside {inside}")
            if len(fields) < 2:
                raise ExtractedError(f"{path}: .subckt without a name")
            inside = fields[1]
            seen_cell = seen_cell or cell is None or inside == cell
            continue
        if keyword == ".ends":
            if inside is None:
                raise ExtractedError(f"{path}: .ends outside a subcircuit")
            inside = None
            continue
        if keyword == ".end":
            continue
        if inside is None:
            raise ExtractedError(f"{path}: a card outside the cell: {card!r}")
        if cell is not None and inside != cell:
            continue
        kind = keyword[0]
        if kind == "c":
            if len(fields) < 4:
                raise ExtractedError(f"{path}: capacitor without two nodes and a value: {card!r}")
            farads = value(fields[3])
            if farads < 0:
                raise ExtractedError(f"{path}: negative capacitance in {card!r}")
            first, second = net_of(fields[1]), net_of(fields[2])
            if first != second and frozenset((first, second)) not in skipped:
                totals[first] += farads
                totals[second] += farads
        elif kind in "xrdm":
            if len(fields) < 3:
                raise ExtractedError(f"{path}: an element with fewer than two nodes: {card!r}")
        else:
            raise ExtractedError(f"{path}: unreadable card {card!r}")

    if inside is not None:
        raise ExtractedError(f"{path}: subcircuit {inside} has no .ends")
    if not seen_cell:
        raise ExtractedError(f"{path}: no subcircuit {cell}")
    if not totals:
        raise ExtractedError(f"{path}: no wiring capacitance at all, so this is not an extracted netlist")
    return dict(totals)


def node_loads(totals: dict[str, float], nodes: dict[str, tuple[str, ...]]) -> dict[str, float]:
    """The capacitance each model node takes: the greatest over the nets it stands for.

    A model node that stands for two matched nets, such as both fold nodes of a folded cascode,
    takes the worse of the two.
    """
    loads = {}
    for node, nets in nodes.items():
        if not nets:
            raise ExtractedError(f"model node {node} names no net")
        missing = [net for net in nets if net not in totals]
        if missing:
            raise ExtractedError(f"no net {', '.join(missing)} in the extracted netlist (model node {node})")
        loads[node] = max(totals[net] for net in nets)
    return loads
