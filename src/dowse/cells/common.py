"""Parts, netlist lines and the bench comparison shared by the amplifier cells."""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass

from dowse import kit, spec
from dowse.equations import headroom
from dowse.equations.core import Device, first_sizes


class CellError(ValueError):
    pass


CMIM_F_PER_UM2 = 1.5e-15
GRID_UM = 0.005
FINGER_MAX_UM = 4.0
FINGER_STEP_UM = 0.01
WIDTH_MIN_UM = 0.15


@dataclass(frozen=True)
class Part:
    """One transistor of the cell: its size, current and nets (drain, gate, source, bulk)."""

    name: str
    device: Device
    nets: tuple[str, str, str, str]
    finger_count: int = 0

    @property
    def fingers(self) -> int:
        if self.finger_count:
            return self.finger_count
        return max(1, math.ceil(self.device.w_um / FINGER_MAX_UM - 1e-9))

    @property
    def width(self) -> float:
        """Total width with each finger on the 10 nm step."""
        finger = max(WIDTH_MIN_UM, round(self.device.w_um / self.fingers / FINGER_STEP_UM) * FINGER_STEP_UM)
        return round(finger * self.fingers, 3)


def scaled(unit: Device, current: float) -> Device:
    return Device(unit.kind, unit.w_um * current / unit.current, unit.l_um, current)


def find_part(parts, name: str, cell: str, error=ValueError) -> Part:
    for item in parts:
        if item.name == name:
            return item
    raise error(f"no part {name!r} in {cell}")


def check_positive(values: dict, error, skip=()) -> None:
    for name, value in values.items():
        if name in skip:
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                or value <= 0:
            raise error(f"{name} must be a positive number, not {value!r}")


def um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def transistor_lines(parts) -> list[str]:
    lines = []
    for part in parts:
        model = "sg13_lv_nmos" if part.device.kind == "nmos" else "sg13_lv_pmos"
        lines.append(f"X{part.name} {' '.join(part.nets)} {model} w={um(part.width)} "
                     f"l={um(part.device.l_um)} ng={part.fingers}")
    return lines


def dc_rule(design: spec.DesignSpec) -> headroom.DcRule:
    return headroom.chosen_rule(first_sizes(design))


def read_runs(text: str, pattern: re.Pattern) -> dict[str, dict[str, tuple[float, float]]]:
    """Figures of `signoff sim` printouts, as (least, greatest) per corner.

    A corner whose run failed keeps the tool's message under the key 'failed'.
    """
    runs: dict[str, dict] = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = pattern.match(line)
        if not match:
            raise CellError(f"unreadable line in the bench printout: {line!r}")
        bench, corner, rest = match.groups()
        if corner not in kit.CORNERS:
            raise CellError(f"unknown corner {corner!r} in the bench printout")
        figures = runs.setdefault(corner, {})
        if "=" not in rest:
            figures.setdefault("failed", []).append(f"{bench}: {rest}")
            continue
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            try:
                numbers = [float(part) for part in value.split("..")]
            except ValueError:
                raise CellError(f"{corner}: {name} is not a number: {value!r}") from None
            if not all(math.isfinite(number) for number in numbers) or len(numbers) > 2:
                raise CellError(f"{corner}: {name} is not a number or a range: {value!r}")
            figures[name] = (min(numbers), max(numbers))
    missing = set(kit.CORNERS) - set(runs)
    if missing:
        raise CellError(f"no bench figures for {', '.join(sorted(missing))}")
    return runs


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    predicted: str
    simulated: str
    holds: bool
    extracted: str = ""
    key: str = ""


VIEWS = ("schematic", "extracted")


def wiring(loads: dict[str, float] | None, nodes: dict, error) -> dict[str, float]:
    """Wiring capacitance on each model node, none where no extraction is given."""
    if loads is None:
        return dict.fromkeys(nodes, 0.0)
    if set(loads) != set(nodes):
        raise error(f"wiring capacitances for {sorted(loads)}, expected {sorted(nodes)}")
    for node, farads in loads.items():
        if not (isinstance(farads, float) and math.isfinite(farads) and farads >= 0):
            raise error(f"wiring capacitance on {node} must be a capacitance, not {farads!r}")
    return loads


def merged(tables: list[Row], extracted: list[Row] | None, view: str) -> list[Row]:
    """Rows with both predictions, each judged against the prediction of the bench's view:
    the tables alone for the schematic, the tables with the extracted wiring for the layout."""
    if view not in VIEWS:
        raise CellError(f"view {view!r} is none of {', '.join(VIEWS)}")
    if extracted is None:
        if view == "extracted":
            raise CellError("the extracted view needs the extracted netlist's capacitances")
        return tables
    if [(row.corner, row.figure, row.key) for row in tables] != \
            [(row.corner, row.figure, row.key) for row in extracted]:
        raise CellError("the two predictions give different rows")
    return [Row(row.corner, row.figure, row.predicted, row.simulated,
                other.holds if view == "extracted" else row.holds, other.predicted, row.key)
            for row, other in zip(tables, extracted)]


def print_rows(rows: list[Row], out=None) -> None:
    """The rows as a table, each ending in its verdict and its pending key ('-' for none)."""
    out = out or sys.stdout
    both = any(row.extracted for row in rows)
    second = f" {'extracted':>13s}" if both else ""
    print(f"{'corner':13s} {'figure':44s} {'predicted':>13s}{second} {'simulated':>13s}  {'':5s}  key", file=out)
    for row in rows:
        second = f" {row.extracted:>13s}" if both else ""
        print(f"{row.corner:13s} {row.figure:44s} {row.predicted:>13s}{second} {row.simulated:>13s}"
              f"  {'holds' if row.holds else 'MISS':5s}  {row.key or '-'}", file=out)