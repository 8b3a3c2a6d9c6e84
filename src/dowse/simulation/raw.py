"""ngspice binary raw files, including several plots appended to one file."""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np

BINARY = b"Binary:\n"
WRAPPED = re.compile(r"^[vi]\((@.*)\)$")


class RawError(Exception):
    pass


def _header(text: str, path: Path) -> tuple[dict[str, str], list[str]]:
    fields: dict[str, str] = {}
    names: list[str] = []
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Variables:"))
    except StopIteration:
        raise RawError(f"{path}: a plot has no 'Variables:' line") from None

    for line in lines[:start]:
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: unreadable header line {line!r}")
        fields[key.strip()] = value.strip()

    # ngspice wraps voltage and current @-vectors in v() or i() when it writes them
    for line in lines[start + 1:]:
        parts = line.split()
        if len(parts) != 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise RawError(f"{path}: unreadable variable line {line!r}")
        names.append(WRAPPED.sub(r"\1", parts[1]).lower())
    return fields, names


def read(path: str | Path) -> list[dict[str, np.ndarray]]:
    """Every plot of the file, as a dict of real vectors by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error}") from None
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        marker = data.find(BINARY, position)
        if marker < 0:
            raise RawError(f"{path}: no 'Binary:' section after byte {position}")
        try:
            text = data[position:marker].decode("ascii")
        except UnicodeDecodeError:
            raise RawError(f"{path}: the header at byte {position} is not text") from None
        fields, names = _header(text, path)

        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
            flags = fields["Flags"]
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: header field missing or garbled: {error}") from None
        if count != len(names) or points < 1:
            raise RawError(f"{path}: {count} variables declared, {len(names)} listed, {points} points")
        if "complex" in flags:
            raise RawError(f"{path}: complex plots are not read here")

        start = marker + len(BINARY)
        size = points * count
        if start + 8 * size > len(data):
            raise RawError(f"{path}: data cut short in plot {len(plots) + 1}")
        values = np.frombuffer(data, dtype="<f8", count=size, offset=start).reshape(points, count)
        plots.append(dict(zip(names, values.T.copy())))
        position = start + 8 * size
    return plots
