"""Loop gain of NFL1 and NFL2 on a fixture deck, cut at one net, as signoff's command bench."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dowse.simulation import spice
from dowse.kit import KitError
from dowse.margins import LoopError, Margin
from dowse.simulation.injection import (DATA_NAME, LoopSimError, closed_loop, injection_runs, middlebrook,
                                       read_injection, sampled_margin)

START_HZ = 1.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 40

LOAD_SUFFIX = "__load"
JUNCTION_SUFFIX = "__inject"
GATES = "gates"
KIT_DEVICE_PREFIX = "sg13_"

# The servo crosses near 0.5 Hz on the 110 pF at IP (10 pF and the block's 100 pF), so it
# is gone long before either loop crosses. Its integrator runs on a 1 S input and a 1 uS
# output, which keeps the integrator node near the servo current in uA. The leak holds its DC
# transconductance at 0.1 S, so 40 nA moves IP by 0.4 uV. A leak of 1e15 Ohm made the
# operating point ill-conditioned: at the top of the swing at slow_cold ngspice returned a
# point where the ideal copy of vc on s2 was off by 41 mV.
SERVO_CAPACITANCE = 110e-12
SERVO_CROSSOVER_HZ = 0.5
SERVO_ZERO_HZ = 0.1
SERVO_INPUT = 1.0
SERVO_OUTPUT = 1e-6
SERVO_LEAK_OHMS = 1e5
SERVO_SETTLED_V = 1e-6

LOOPS = {"t2": 0, "t1": 1}
# With IP voltage-driven, H = T2/(1 + T2) is vc/v(IP); its lag at the top of the band is read
BAND_TOP_HZ = 100e3
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# Pin counts of the elements whose nodes stand in fixed places, and the least number of
# positional fields that each element letter needs
FIXED_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
               "j": 3, "z": 3, "m": 4, "s": 4, "t": 4, "o": 4, "k": 0}
LEAST_FIELDS = {**FIXED_NODES, "d": 3, "f": 3, "h": 3, "w": 3, "j": 4, "z": 4, "m": 5, "k": 3,
                "q": 4, "e": 2, "g": 2}
CONTROLLED = {"e", "g"}

# Cells of the project and the two views they come in
CELL_PREFIX = "capmult_"
EXTRACTED = "extracted"
SCHEMATIC = "schematic"
EXTRACTED_MARK = ", extracted by Magic"
WRITTEN_MARK = ": written by "
SCHEMATIC_FOLDER = "build/netlist"
EXTRACTED_FOLDER = "build/extracted"
CONFIG = "signoff/capmult.toml"


class LoopBenchError(Exception):
    pass


# Cards

@dataclass
class Card:
    number: int
    lines: list[str]
    fields: list[str] = field(default_factory=list)
    changed: bool = False

    @property
    def keyword(self) -> str:
        return self.fields[0].lower() if self.fields else ""

    @property
    def is_element(self) -> bool:
        return bool(self.fields) and not self.keyword.startswith(".")

    def positional(self) -> list[int]:
        return [index for index, text in enumerate(self.fields)
                if index > 0 and "=" not in text and text.lower() != "params:"]

    def nodes(self) -> list[int]:
        """Indices of the fields that are nodes."""
        letter = self.keyword[0]
        positional = self.positional()
        if letter in FIXED_NODES:
            count = FIXED_NODES[letter]
        elif letter in CONTROLLED:
            controlled = len(positional) >= 5 and not re.match(r"(poly|value|vol|cur|table)\b",
                                                               self.fields[positional[2]].lower())
            count = 4 if controlled else 2
        elif letter == "q":
            count = 4 if len(positional) >= 5 else 3
        else:
            count = len(positional) - 1
        return positional[:count]

    def model(self) -> str:
        """Subcircuit or model name of an instance line."""
        positional = self.positional()
        return self.fields[positional[-1]].lower() if positional else ""

    def text(self) -> list[str]:
        return [" ".join(self.fields)] if self.changed else self.lines


def split_fields(text: str) -> list[str] | None:
    """Fields of one card, braces, parentheses and quotes kept whole, None if they do not close."""
    fields, current, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            current += char
            quote = None if char == quote else quote
            continue
        if char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
            if depth < 0:
                return None
        elif char.isspace() and depth == 0:
            if current:
                fields.append(current)
                current = ""
            continue
        current += char
    if quote or depth:
        return None
    if current:
        fields.append(current)

    # "w = 1u" and "w =1u" read as "w=1u"
    merged = []
    for text in fields:
        if merged and (text.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += text
        else:
            merged.append(text)
    return merged


def check_element(card: Card, source: str) -> None:
    name = card.fields[0]
    letter = name[0].lower()
    if not name[0].isalpha() or "=" in name or len(card.positional()) < LEAST_FIELDS.get(letter, 1):
        raise LoopBenchError(f"{source}, line {card.number}: not a SPICE card: {card.lines[0].strip()!r}")


def read_cards(path: Path, has_title: bool = False) -> tuple[str | None, list[Card]]:
    """Title and cards of a SPICE file, refusing text that cannot be SPICE."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LoopBenchError(f"{path}: {error.strerror}") from None
    try:
        if b"\0" in data:
            raise UnicodeError
        text = data.decode("utf-8")
    except UnicodeError:
        raise LoopBenchError(f"{path}: not a text file, so not a SPICE netlist") from None

    lines = text.splitlines()
    title = None
    start = 0
    if has_title:
        if not lines:
            raise LoopBenchError(f"{path}: empty, a deck needs at least its title line")
        title, start = lines[0], 1

    cards: list[Card] = []
    last = None
    control = None
    for number, line in enumerate(lines[start:], start=start + 1):
        stripped = line.strip()

        # control blocks are kept as one opaque card
        if control is not None:
            control.lines.append(line)
            if re.match(r"\.endc\b", stripped, re.IGNORECASE):
                control = None
            continue
        if re.match(r"\.control\b", stripped, re.IGNORECASE):
            control = Card(number, [line], [".control"])
            cards.append(control)
            continue

        if not stripped or stripped.startswith("*"):
            cards.append(Card(number, [line]))
            continue
        body = re.split(r"\s\$|;", stripped)[0]
        if stripped.startswith("+"):
            if last is None:
                raise LoopBenchError(f"{path}, line {number}: continuation line with no card before it")
            last.lines.append(line)
            joined = " ".join([*last.fields, body[1:]])
            last.fields = split_fields(joined) or []
            if not last.fields:
                raise LoopBenchError(f"{path}, line {number}: unbalanced brackets or quotes")
            continue

        fields = split_fields(body)
        if fields is None:
            raise LoopBenchError(f"{path}, line {number}: unbalanced brackets or quotes: {stripped!r}")
        if not fields:
            cards.append(Card(number, [line]))
            continue
        last = Card(number, [line], fields)
        cards.append(last)

    if control is not None:
        raise LoopBenchError(f"{path}, line {control.number}: .control without .endc")
    depth = 0
    for card in cards:
        if card.is_element:
            check_element(card, str(path))
        elif card.keyword == ".subckt":
            if len(card.positional()) < 1:
                raise LoopBenchError(f"{path}, line {card.number}: .subckt without a name")
            depth += 1
        elif card.keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise LoopBenchError(f"{path}, line {card.number}: .ends without .subckt")
    if depth:
        raise LoopBenchError(f"{path}: .subckt without .ends")
    return title, cards


# Scopes

@dataclass
class Source:
    path: Path
    cards: list[Card]
    title: str | None = None

    def definitions(self) -> dict[str, tuple[int, int]]:
        """Card ranges of every subcircuit body, keyed by lower-case name."""
        found, stack = {}, []
        for index, card in enumerate(self.cards):
            if card.keyword == ".subckt":
                stack.append(index)
            elif card.keyword == ".ends":
                start = stack.pop()
                name = self.cards[start].fields[1].lower()
                if name in found:
                    raise LoopBenchError(f"{self.path}: subcircuit {name} is defined twice")
                found[name] = (start, index)
        return found

    def top_level(self) -> list[int]:
        indices, depth = [], 0
        for index, card in enumerate(self.cards):
            if card.keyword == ".end":
                break
            if card.keyword == ".subckt":
                depth += 1
            elif card.keyword == ".ends":
                depth -= 1
            elif depth == 0:
                indices.append(index)
        return indices

    def body(self, start: int, end: int) -> list[int]:
        """Cards of one subcircuit, without those of subcircuits defined inside it."""
        indices, depth = [], 0
        for index in range(start + 1, end):
            keyword = self.cards[index].keyword
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
            elif depth == 0:
                indices.append(index)
        return indices


@dataclass
class Scope:
    source: Source
    indices: list[int]
    where: str
    ports: list[str] = field(default_factory=list)
    end: int | None = None
    path: list[str] = field(default_factory=list)

    def elements(self):
        return [self.source.cards[index] for index in self.indices if self.source.cards[index].is_element]

    def prefix(self, kind: str = "") -> str:
        """ngspice's name prefix for a node (kind '') or an element (its letter) in this scope."""
        if not self.path:
            return ""
        dotted = ".".join(self.path) + "."
        return f"{kind}.{dotted}" if kind else dotted


def instance_paths(fixture: Source, definitions: dict[str, tuple[Source, int, int]], cell: str) -> list[list[str]]:
    paths = []

    def walk(source: Source, indices: list[int], path: list[str], open_cells: tuple[str, ...]):
        for index in indices:
            card = source.cards[index]
            if not card.is_element or card.keyword[0] != "x":
                continue
            model = card.model()
            here = [*path, card.keyword]
            if model == cell:
                paths.append(here)
            elif model in definitions and model not in open_cells:
                inner, start, end = definitions[model]
                walk(inner, inner.body(start, end), here, (*open_cells, model))

    walk(fixture, fixture.top_level(), [], ())
    return paths


def find_scope(fixture: Source, others: list[Source], cell: str | None) -> Scope:
    if cell is None:
        return Scope(fixture, fixture.top_level(), f"at the top level of {fixture.path}")

    definitions: dict[str, tuple[Source, int, int]] = {}
    for source in [fixture, *others]:
        for name, (start, end) in source.definitions().items():
            if name in definitions:
                raise LoopBenchError(f"subcircuit {name} is defined in both {definitions[name][0].path} "
                                     f"and {source.path}")
            definitions[name] = (source, start, end)

    key = cell.lower()
    if key not in definitions:
        raise LoopBenchError(f"subcircuit {cell} is not defined in the fixture, the netlist or any include")
    source, start, end = definitions[key]
    paths = instance_paths(fixture, definitions, key)
    if len(paths) != 1:
        raise LoopBenchError(f"subcircuit {cell} has {len(paths)} instances under the fixture, "
                             f"and a cut inside it needs exactly one")

    header = source.cards[start]
    ports = [header.fields[index] for index in header.positional()[1:]]
    return Scope(source, source.body(start, end), f"in subcircuit {cell} of {source.path}",
                 ports, end, paths[0])


# Cut

def is_gate(card: Card, net: str) -> bool:
    nodes = card.nodes()
    return (card.keyword[0] == "x" and card.model().startswith(KIT_DEVICE_PREFIX)
            and len(nodes) >= 2 and card.fields[nodes[1]].lower() == net)


def make_cut(scope: Scope, net: str, load: str) -> None:
    """Move the load's pins on net to net__load, in place in the scope's cards."""
    key = net.lower()
    elements = scope.elements()
    taken = {f"{net}{LOAD_SUFFIX}".lower(), f"{net}{JUNCTION_SUFFIX}".lower()}
    pins = 0
    for card in elements:
        if card.keyword in INJECTION_ELEMENTS:
            raise LoopBenchError(f"an element named {card.fields[0]} already exists {scope.where}")
        for index in card.nodes():
            node = card.fields[index].lower()
            if node in taken:
                raise LoopBenchError(f"node {card.fields[index]} already exists {scope.where}, "
                                     f"so net {net} cannot be cut there")
            if node == key:
                pins += 1
    port = key in (name.lower() for name in scope.ports)
    if not pins and not port:
        raise LoopBenchError(f"net {net} does not exist {scope.where}")

    if load.lower() == GATES:
        chosen = {id(card): [card.nodes()[1]] for card in elements if is_gate(card, key)}
        if not chosen:
            raise LoopBenchError(f"no MOS gate of the kit sits on net {net} {scope.where}")
    else:
        names = [name.strip() for name in load.split(",") if name.strip()]
        if not names:
            raise LoopBenchError(f"--load names no instance for net {net}")
        chosen = {}
        for name in names:
            matches = [card for card in elements if card.keyword == name.lower()]
            if not matches:
                raise LoopBenchError(f"load {name} is not {scope.where}, so nothing of net {net} moves")
            card = matches[0]
            slots = [index for index in card.nodes() if card.fields[index].lower() == key]
            if not slots:
                raise LoopBenchError(f"load {name} has no pin on net {net}")
            chosen[id(card)] = slots

    moved = sum(len(slots) for slots in chosen.values())
    if moved == pins and not port:
        raise LoopBenchError(f"the load takes every pin of net {net}, so nothing drives it")

    for card in elements:
        for index in chosen.get(id(card), []):
            card.fields[index] = f"{net}{LOAD_SUFFIX}"
            card.changed = True


INJECTION_ELEMENTS = {"vloop_inject", "vloop_sense", "iloop_inject"}


def injection_lines(net: str) -> list[str]:
    junction = f"{net}{JUNCTION_SUFFIX}"
    return [
        "* loop cut, driver side on the net, load side on net__load",
        f"vloop_inject {junction} {net} dc 0 ac 1",
        f"vloop_sense {junction} {net}{LOAD_SUFFIX} dc 0",
        f"iloop_inject 0 {junction} dc 0 ac 0",
    ]


# Servo

def servo_gain() -> float:
    return 2 * math.pi * SERVO_CROSSOVER_HZ * SERVO_CAPACITANCE


def servo_lines(node: str) -> list[str]:
    gain = servo_gain()
    capacitance = SERVO_INPUT * SERVO_OUTPUT / (gain * 2 * math.pi * SERVO_ZERO_HZ)
    return [
        "* PI servo holding the terminal at its DC level",
        "vservo_level servo_level 0 dc {level}",
        f"gservo_error 0 servo_output servo_level {node} {gain:.6g}",
        f"gservo_integral 0 servo_integral servo_level {node} {SERVO_INPUT:g}",
        f"cservo servo_integral 0 {capacitance:.6g}",
        f"rservo servo_integral 0 {SERVO_LEAK_OHMS:g}",
        f"gservo_output 0 servo_output servo_integral 0 {SERVO_OUTPUT:g}",
        f"vservo_sense servo_output {node} dc 0",
    ]


SERVO_ELEMENTS = {"vservo_level", "gservo_error", "gservo_integral", "cservo", "rservo",
                  "gservo_output", "vservo_sense"}
SERVO_NODES = {"servo_level", "servo_output", "servo_integral"}


def check_servo_node(fixture: Source, node: str) -> None:
    elements = [fixture.cards[index] for index in fixture.top_level() if fixture.cards[index].is_element]
    nodes = {card.fields[index].lower() for card in elements for index in card.nodes()}
    if node.lower() not in nodes:
        raise LoopBenchError(f"servo node {node} does not exist at the top level of {fixture.path}")
    clashes = sorted(({card.keyword for card in elements} & SERVO_ELEMENTS) | (nodes & SERVO_NODES))
    if clashes:
        raise LoopBenchError(f"{fixture.path} already uses the servo's names {', '.join(clashes)}")


# Deck

def control_lines(scope: Scope, net: str, level: str, servo_node: str | None) -> list[str]:
    junction = f"v({scope.prefix()}{net}{JUNCTION_SUFFIX})".lower()
    inject = f"{scope.prefix('v')}vloop_inject".lower()
    sense = f"{scope.prefix('v')}vloop_sense".lower()
    current = f"{scope.prefix('i')}iloop_inject".lower()
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"

    lines = [".control", "op", f"let {net}_dc = {junction}", f'echo "{net}_dc = $&{net}_dc"']
    if servo_node:
        lines += [
            "let servo_na = i(vservo_sense)*1e9",
            'echo "servo_na = $&servo_na"',
            f"let servo_error = v({servo_node.lower()}) - {level}",
            'echo "servo_error = $&servo_error"',
        ]

    # The driver side may be a port that takes an outer node name, so its voltage is
    # read as the junction's less the injected volt.
    lines += [
        *injection_runs(sweep, f"-({junction} - 1)/{junction}", inject, current,
                        f"i({inject})/i({sense})"),
        ".endc",
    ]
    return lines


def check_fixture(fixture: Source) -> None:
    for card in fixture.cards:
        if card.keyword == ".end":
            return
        if card.keyword == ".control":
            raise LoopBenchError(f"{fixture.path}, line {card.number}: the fixture must not hold a "
                                 f"control block, because the bench writes its own")


def rendered(source: Source, scope: Scope, net: str) -> list[str]:
    """Lines of a file with the cut and its injection, the fixture's up to its .end."""
    lines = []
    for index, card in enumerate(source.cards):
        if source.title is not None and card.keyword == ".end":
            break
        if source is scope.source and index == scope.end:
            lines += injection_lines(net)
        lines += card.text()
    if source is scope.source and scope.end is None:
        lines += injection_lines(net)
    return lines


def quoted(path: Path) -> str:
    return f'.include "{path}"'


# Cell views

@dataclass(frozen=True)
class CellView:
    name: str
    view: str
    path: Path


def shown(path: Path) -> str:
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def mark_above(source: Source, start: int) -> str | None:
    """The comment line nearest above a card, blank lines skipped."""
    for card in reversed(source.cards[:start]):
        if card.fields:
            return None
        text = card.lines[0].strip()
        if text:
            return text if text.startswith("*") else None
    return None


def definition_cards(source: Source, start: int, end: int) -> list[list[str]]:
    return [card.fields for card in source.cards[start:end + 1] if card.fields]


def written_cards(folder: Path, name: str) -> list[list[str]]:
    """Cards of a cell's subcircuit in the netlist the project wrote for it."""
    path = folder / f"{name}.spice"
    if not path.is_file():
        raise LoopBenchError(f"{name} is not an extraction, and there is no written netlist {shown(path)} "
                             f"to hold it against")
    title, cards = read_cards(path, has_title=True)
    if not title.lower().startswith(f"* {name.lower()}{WRITTEN_MARK}"):
        raise LoopBenchError(f"{shown(path)} does not begin with '* {name}{WRITTEN_MARK}...', "
                             f"so it is not a netlist the project wrote")
    source = Source(path, cards)
    definitions = source.definitions()
    if name.lower() not in definitions:
        raise LoopBenchError(f"{shown(path)} does not define subcircuit {name}")
    return definition_cards(source, *definitions[name.lower()])


def view_of(source: Source, start: int, end: int, schematic_folder: Path) -> str:
    """Extracted when Magic's line stands above the .subckt, schematic when the subcircuit is
    exactly the one the project wrote, and an error otherwise."""
    name = source.cards[start].fields[1]
    above = mark_above(source, start)
    if above is not None and above.lower() == f"* {name}{EXTRACTED_MARK}".lower():
        return EXTRACTED
    if definition_cards(source, start, end) == written_cards(schematic_folder, name):
        return SCHEMATIC
    raise LoopBenchError(f"subcircuit {name} in {shown(source.path)} is neither an extraction (a line "
                         f"'* {name}{EXTRACTED_MARK}' above its .subckt) nor the netlist written in "
                         f"{shown(schematic_folder / f'{name}.spice')}")


def cell_views(sources: list[Source], schematic_folder: Path) -> list[CellView]:
    views, seen = [], {}
    for source in sources:
        for key, (start, end) in source.definitions().items():
            if not key.startswith(CELL_PREFIX):
                continue
            if key in seen:
                raise LoopBenchError(f"cell {key} is defined in both {shown(seen[key])} and {shown(source.path)}")
            seen[key] = source.path
            views.append(CellView(key, view_of(source, start, end, schematic_folder), source.path))
    return views


def cell_file(name: str, view: str, schematic_folder: Path, extracted_folder: Path) -> Source:
    folder = extracted_folder if view == EXTRACTED else schematic_folder
    path = (folder / f"{name}.spice").resolve()
    if not path.is_file():
        if view == EXTRACTED:
            raise LoopBenchError(f"there is no extraction of {name} at {shown(path)}, so run "
                                 f"'signoff extract {CONFIG} {name}' first")
        raise LoopBenchError(f"there is no written netlist of {name} at {shown(path)}")
    source = Source(path, read_cards(path)[1])
    if name.lower() not in source.definitions():
        raise LoopBenchError(f"{shown(path)} does not define subcircuit {name}")
    return source


def loop_cells(netlist: Source, others: list[Source], names: list[str], schematic_folder: Path,
               extracted_folder: Path) -> tuple[list[Source], list[CellView]]:
    """Files of the loop's other cells in the view of the bench's own cell, and the view of every
    cell, refusing a loop that mixes the two views."""
    keys = [name.lower() for name in names]
    for name in names:
        if not NAME.match(name) or not name.lower().startswith(CELL_PREFIX):
            raise LoopBenchError(f"--cell {name!r} must be a cell name beginning with {CELL_PREFIX}")
        if keys.count(name.lower()) > 1:
            raise LoopBenchError(f"--cell {name} is given more than once")

    own = cell_views([netlist], schematic_folder)
    if not own:
        if names or any(key.startswith(CELL_PREFIX) for source in others for key in source.definitions()):
            raise LoopBenchError(f"the netlist {shown(netlist.path)} holds no cell named {CELL_PREFIX}*, "
                                 f"so the view of the loop's cells cannot be read from it")
        return [], []
    view = own[0].view
    for cell in own[1:]:
        if cell.view != view:
            raise LoopBenchError(f"the netlist {shown(netlist.path)} holds {own[0].name} {view} "
                                 f"and {cell.name} {cell.view}")

    cells = [cell_file(name, view, schematic_folder, extracted_folder) for name in names]
    views = cell_views([netlist, *cells, *others], schematic_folder)
    for cell in views:
        if cell.view != view:
            raise LoopBenchError(f"the {view} view of the loop would take the {cell.view} netlist of "
                                 f"{cell.name} from {shown(cell.path)}")
    return cells, views


def view_lines(views: list[CellView]) -> list[str]:
    if not views:
        return []
    counts = {kind: sum(cell.view == kind for cell in views) for kind in (EXTRACTED, SCHEMATIC)}
    return [*(f"# view {cell.name} {cell.view} {shown(cell.path)}" for cell in views),
            f"cells_extracted = {counts[EXTRACTED]}", f"cells_schematic = {counts[SCHEMATIC]}"]


# Run

@dataclass(frozen=True)
class Setup:
    fixture: Source
    header: Path
    others: list[Source]
    scope: Scope
    net: str
    servo_node: str


def run_loop(setup: Setup, loop: str, level: float, folder: Path) -> tuple[dict[str, float], Margin]:
    level_text = f"{level:.9g}"
    servo = LOOPS[loop] == 1
    folder.mkdir(parents=True, exist_ok=True)

    includes = [quoted(setup.header)]
    for source in setup.others:
        path = source.path
        if source is setup.scope.source:
            path = folder / f"cut_{source.path.name}"
            path.write_text("\n".join(rendered(source, setup.scope, setup.net)) + "\n")
        includes.append(quoted(path))

    lines = [setup.fixture.title, *includes, f".param level={level_text} t1={LOOPS[loop]}",
             *rendered(setup.fixture, setup.scope, setup.net)]
    if servo:
        lines += servo_lines(setup.servo_node)
    lines += control_lines(setup.scope, setup.net, level_text, setup.servo_node if servo else None)
    lines.append(".end")

    (folder / DATA_NAME).unlink(missing_ok=True)
    wanted = [f"{setup.net}_dc", "points"] + (["servo_na", "servo_error"] if servo else [])
    try:
        figures = spice.run("\n".join(lines) + "\n", folder, wanted)
    except spice.SpiceError as error:
        raise LoopBenchError(f"{loop} at level {level:.4f} V: {error}") from None

    if servo and abs(figures["servo_error"]) > SERVO_SETTLED_V:
        raise LoopBenchError(f"{loop} at level {level:.4f} V: the servo left v({setup.servo_node}) "
                             f"{figures['servo_error']:.3g} V off the level, see {folder}")
    try:
        frequency, tv, ti = read_injection(folder / DATA_NAME, int(figures["points"]))
        gain = middlebrook(tv, ti)
        margin = sampled_margin(frequency, gain)
        error_deg, peak = closed_loop(frequency, gain, BAND_TOP_HZ) if not servo else (0.0, 0.0)
    except (LoopSimError, LoopError) as error:
        raise LoopBenchError(f"{loop} at level {level:.4f} V: {error}, see {folder}") from None

    results = {f"{loop}_pm_deg": margin.margin_deg, f"{loop}_fc_hz": margin.crossover_hz,
               f"{loop}_crossings": float(margin.count), f"{loop}_worst_hz": margin.worst_hz}
    if not servo:
        results[f"{loop}_h_error_deg"] = error_deg
        results[f"{loop}_h_peak"] = peak
    if servo:
        results[f"{loop}_servo_na"] = figures["servo_na"]
    for name, value in results.items():
        if not math.isfinite(value):
            raise LoopBenchError(f"{loop} at level {level:.4f} V: {name} is not finite")
    return results, margin


def levels(fraction: float, swing: float, vdd: float) -> list[float]:
    if not 0 < fraction < 1:
        raise LoopBenchError(f"--level-fraction must lie between 0 and 1, not {fraction:g}")
    if not swing >= 0:
        raise LoopBenchError(f"--swing must not be negative, not {swing:g}")
    dc = fraction * vdd
    if swing == 0:
        return [dc]
    if dc - swing <= 0 or dc + swing >= vdd:
        raise LoopBenchError(f"the levels {dc - swing:.4f} V to {dc + swing:.4f} V do not fit "
                             f"between 0 V and VDD = {vdd:g} V")
    return [dc, dc - swing, dc + swing]


def setting(value, variable: str, option: str) -> str:
    value = value if value is not None else os.environ.get(variable)
    if not value:
        raise LoopBenchError(f"{option} is not given and {variable} is not set")
    return str(value)


def existing(path: str, what: str) -> Path:
    result = Path(path).resolve()
    if not result.is_file():
        raise LoopBenchError(f"{what} {path} does not exist or is not a file")
    return result


@dataclass(frozen=True)
class Plan:
    setup: Setup
    loops: list[str]
    levels: list[float]
    folder: Path
    corner: str | None
    views: list[CellView]


def prepare(args) -> Plan:
    """Everything the runs need, read and checked before the first ngspice run."""
    header = existing(setting(args.header, "SIGNOFF_HEADER", "--header"), "header")
    netlist_path = existing(setting(args.netlist, "SIGNOFF_NETLIST", "--netlist"), "netlist")
    folder = Path(setting(args.dir, "SIGNOFF_DIR", "--dir")).resolve()
    vdd_text = setting(args.vdd, "SIGNOFF_VDD", "--vdd")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise LoopBenchError(f"VDD {vdd_text!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise LoopBenchError(f"VDD must be positive, not {vdd_text}")
    corner = os.environ.get("SIGNOFF_CORNER")

    for name, what in ((args.net, "--net"), (args.servo_node, "--servo-node")):
        if not NAME.match(name):
            raise LoopBenchError(f"{what} {name!r} must be a plain node name (letters, digits, _)")

    fixture_path = existing(args.fixture, "fixture")
    title, cards = read_cards(fixture_path, has_title=True)
    fixture = Source(fixture_path, cards, title)
    check_fixture(fixture)
    # the header is read only to refuse a garbled one
    read_cards(header)
    netlist = Source(netlist_path, read_cards(netlist_path)[1])
    includes = []
    for path in args.include:
        resolved = existing(path, "include")
        includes.append(Source(resolved, read_cards(resolved)[1]))

    # views before the cut, which rewrites the cards it moves
    cells, views = loop_cells(netlist, [*includes, fixture], args.cell, Path(args.schematic_folder),
                              Path(args.extracted_folder))
    others = [netlist, *includes, *cells]

    scope = find_scope(fixture, others, args.inside)
    make_cut(scope, args.net, args.load)
    loops = list(dict.fromkeys(args.loop))
    if "t1" in loops:
        check_servo_node(fixture, args.servo_node)
    setup = Setup(fixture, header, others, scope, args.net, args.servo_node)
    return Plan(setup, loops, levels(args.level_fraction, args.swing, vdd), folder, corner, views)


def measure(args) -> list[str]:
    plan = prepare(args)
    output = view_lines(plan.views)
    for label, level in zip(("dc", "low", "high"), plan.levels):
        for loop in plan.loops:
            at = f" ({plan.corner})" if plan.corner else ""
            output.append(f"# {loop} at level {level:.4f} V{at}")
            results, margin = run_loop(plan.setup, loop, level, plan.folder / f"{loop}_{label}")
            if margin.count > 1:
                output.append(f"# {loop} margin {margin.describe()}")
            if label == "dc" and f"{loop}_h_error_deg" in results:
                # the plan holds the error of H at the DC level, so that level is printed apart
                results[f"{loop}_h_error_dc_deg"] = results[f"{loop}_h_error_deg"]
            output += [f"{name} = {value:.6g}" for name, value in results.items()]
    return output


def parse(argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description="Loop gain by Middlebrook injection at a cut net")
    parser.add_argument("--fixture", required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("--load", required=True, help="instance names, comma-separated, or 'gates'")
    parser.add_argument("--loop", action="append", choices=sorted(LOOPS), required=True)
    parser.add_argument("--level-fraction", type=float, required=True)
    parser.add_argument("--swing", type=float, required=True)
    parser.add_argument("--include", action="append", default=[])
    parser.add_argument("--cell", action="append", default=[],
                        help="another cell of the loop, taken in the view of the netlist's own cell")
    parser.add_argument("--schematic-folder", default=SCHEMATIC_FOLDER)
    parser.add_argument("--extracted-folder", default=EXTRACTED_FOLDER)
    parser.add_argument("--inside")
    parser.add_argument("--servo-node", default="ip")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--vdd")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    args = parse(argv)
    try:
        output = measure(args)
    except (LoopBenchError, KitError, OSError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
