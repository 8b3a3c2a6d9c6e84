"""Devices of a cell read from the X lines of its SPICE subcircuit."""

import re
from dataclasses import dataclass

from dowse.simulation import spice

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd"}
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "cmim": ("top", "bottom"),
             "rppd": ("plus", "minus", "b")}
TRANSISTORS = ("nmos", "pmos")
RESISTORS = ("rppd",)
SCALE_TO_UM = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)$")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    pcell: str
    nets: dict
    w: float
    l: float
    ng: int = 1
    bends: int = 0
    space: float | None = None


def length_um(text: str, line: str) -> float:
    match = VALUE.match(text.strip().lower())
    if not match:
        raise SchematicError(f"unreadable size {text!r} in: {line}")
    value = float(match.group(1)) * SCALE_TO_UM[match.group(2)]
    if value <= 0:
        raise SchematicError(f"size {text!r} is not positive in: {line}")
    return value


def device(line: str) -> Device:
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
    if not nodes or nodes[-1] not in PCELLS:
        raise SchematicError(f"no known model in: {line}")
    pcell = PCELLS[nodes[-1]]
    terminals = TERMINALS[pcell]
    if len(nodes) - 1 != len(terminals):
        raise SchematicError(f"{len(nodes) - 1} nodes where {pcell} has {len(terminals)} in: {line}")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"no {key} in: {line}")

    fingers = 1
    if pcell in TRANSISTORS:
        fingers = whole_number(params.get("ng", "1"), "ng", 1, line)

    # resistor bends and poly space
    bends = 0
    space = None
    if pcell in RESISTORS:
        bends = whole_number(params.get("b", "0"), "b", 0, line)
        if "ps" in params:
            space = length_um(params["ps"], line)
    return Device(name=fields[0][1:], pcell=pcell, nets=dict(zip(terminals, nodes[:-1])),
                  w=length_um(params["w"], line), l=length_um(params["l"], line), ng=fingers,
                  bends=bends, space=space)


def whole_number(text: str, key: str, least: int, line: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise SchematicError(f"unreadable {key} in: {line}") from None
    if value < least:
        raise SchematicError(f"{key} below {least} in: {line}")
    return value


def read(text: str, cell: str) -> tuple[list[str], list[Device]]:
    """Ports and devices of subcircuit `cell`, in the order written."""
    ports = None
    devices = []
    closed = False
    for line in spice.cards(text, SchematicError):
        keyword = line.split()[0].lower()
        if ports is None:
            if keyword == ".subckt" and line.split()[1:2] == [cell]:
                ports = line.split()[2:]
            continue
        if keyword == ".ends":
            closed = True
            break
        if not keyword.startswith("x"):
            raise SchematicError(f"{cell}: the layout draws subcircuit devices only, not: {line}")
        devices.append(device(line))

    if ports is None:
        raise SchematicError(f"no subcircuit {cell}")
    if not closed:
        raise SchematicError(f"subcircuit {cell} has no .ends")
    names = [item.name for item in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SchematicError(f"{cell}: devices named twice: {', '.join(repeated)}")
    return ports, devices
