"""Batch ngspice runs on the kit models."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from collections.abc import Iterable
from pathlib import Path

from dowse import kit


class SpiceError(Exception):
    pass


def cards(text: str, error=SpiceError) -> list[str]:
    """The cards of a netlist, with comments dropped and continuation lines joined."""
    joined: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise error(f"continuation with nothing to continue: {raw}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# ngspice 45 keeps the exit code at 0 for most of these, and writes
# them to stderr, so the log holds both streams.
ERROR_LINES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(?:ure)?\b.*\bfailed!?\s*$", re.IGNORECASE),
    # An unknown vector in print or plot gives only this warning.
    re.compile(r"is not available or has zero length", re.IGNORECASE),
)

def read_columns(path: Path, columns: int, error=SpiceError) -> list[list[float]]:
    """Rows of numbers that wrdata wrote, after the line of vector names that wr_vecnames adds."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror or failure}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not re.match(r"^[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != columns:
            raise error(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise error(f"{path}: fewer than two rows")
    return rows


CONTROL_START = re.compile(r"^\s*\.control\b", re.IGNORECASE)
CONTROL_END = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
THREADS_LINE = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)\s*$", re.IGNORECASE)
ONE_THREAD = "set num_threads=1"


# Deck preparation

def one_thread(deck: str) -> str:
    lines = deck.splitlines()

    for line in lines[1:]:
        match = THREADS_LINE.match(line)
        if match and match.group(1) != "1":
            raise SpiceError(f"deck asks for more than one thread: {line.strip()!r}")

    # The first line of a deck is its title, never a control line.
    result = lines[:1]
    i = 1
    while i < len(lines):
        line = lines[i]
        result.append(line)
        i += 1
        if not CONTROL_START.match(line):
            continue

        block = []
        while i < len(lines) and not CONTROL_END.match(lines[i]):
            block.append(lines[i])
            i += 1
        if not any(THREADS_LINE.match(entry) for entry in block):
            result.append(ONE_THREAD)
        result.extend(block)

    return "\n".join(result) + "\n"


# Output reading

def error_lines(log: str) -> list[str]:
    return [
        line.strip()
        for line in log.splitlines()
        if any(pattern.search(line) for pattern in ERROR_LINES)
    ]


def read_figures(log: str, figures: Iterable[str]) -> dict[str, float]:
    wanted = {name.lower(): name for name in figures}
    found: dict[str, list[str]] = {key: [] for key in wanted}

    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() in found:
            found[match.group(1).lower()].append(match.group(2))

    values = {}
    for key, name in wanted.items():
        texts = found[key]
        if not texts:
            raise SpiceError(f"figure {name!r} missing from the ngspice output")
        if len(texts) > 1:
            raise SpiceError(f"figure {name!r} printed {len(texts)} times: {texts}")

        text = texts[0]
        if not NUMBER.fullmatch(text):
            raise SpiceError(f"figure {name!r} is not a finite number: {text!r}")
        value = float(text)
        if not math.isfinite(value):
            raise SpiceError(f"figure {name!r} is not a finite number: {text!r}")
        values[name] = value

    return values


# Run

def run(
    deck: str,
    folder: Path,
    figures: Iterable[str],
    timeout: float = 900,
) -> dict[str, float]:
    figures = list(figures)
    folder = Path(folder)

    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(one_thread(deck))
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")

    # The kit's .spiceinit builds its paths from both PDK_ROOT and PDK.
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["OMP_NUM_THREADS"] = "1"

    log_path = folder / "ngspice.log"
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.run(
                [executable, "-b", "deck.sp"],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log_file,
                stderr=subprocess.STDOUT,
                env=env,
                timeout=timeout,
            )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {timeout} s, see {log_path}") from None
    except FileNotFoundError as error:
        raise SpiceError(f"ngspice could not be started: {error}") from None

    log = log_path.read_text(errors="replace")
    errors = error_lines(log)

    if process.returncode != 0:
        detail = f": {errors[0]}" if errors else ""
        raise SpiceError(
            f"ngspice exited with code {process.returncode}{detail}, see {log_path}"
        )
    if errors:
        shown = "; ".join(errors[:3])
        raise SpiceError(f"ngspice reported an error: {shown}, see {log_path}")

    try:
        return read_figures(log, figures)
    except SpiceError as error:
        raise SpiceError(f"{error}, see {log_path}") from None
