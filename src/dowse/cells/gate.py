"""Hold the comparison tables of the cells against the pending list."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from dowse import kit
from dowse.cells.common import Row


class GateError(ValueError):
    pass


VERDICTS = {"holds": True, "MISS": False}
NO_KEY = "-"
ROW_KEY = re.compile(r"[\w.-]+(:[\w.-]+){1,2}")
PENDING_KEY = re.compile(r"[\w.*-]+(:[\w.*-]+){1,2}")
VALUE = re.compile(r"-?\d+(\.\d+)?(-\d+(\.\d+)?)?")
HEADER = re.compile(r"corner\s+figure\s+predicted(\s+extracted)?\s+simulated\s+key")
NOTE = re.compile(r"(\w+): ")


def read_table(text: str) -> list[Row]:
    """Rows of a table printed by common.print_rows, with the notes after it left out."""
    columns = None
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        header = HEADER.fullmatch(line.strip())
        if header:
            if columns is not None:
                raise GateError(f"a second header: {line!r}")
            columns = 3 if header.group(1) else 2
            continue
        if columns is None:
            raise GateError(f"a line before the header: {line!r}")
        note = NOTE.match(line)
        if note and note.group(1) in kit.CORNERS:
            continue
        rows.append(_row(line, columns))
    if columns is None:
        raise GateError("no header")
    if not rows:
        raise GateError("no rows")
    return rows


def _row(line: str, columns: int) -> Row:
    words = line.split()
    if len(words) < 4 or words[0] not in kit.CORNERS or words[-2] not in VERDICTS:
        raise GateError(f"unreadable row: {line!r}")
    corner, verdict, key = words[0], words[-2], words[-1]

    # a failed run's message fills the value columns, so a row without a key keeps its text whole
    if key == NO_KEY:
        return Row(corner, " ".join(words[1:-2]), "", "", VERDICTS[verdict])
    if not ROW_KEY.fullmatch(key) or len(words) < columns + 4:
        raise GateError(f"unreadable row: {line!r}")
    values = words[-2 - columns:-2]
    if not all(VALUE.fullmatch(value) for value in values):
        raise GateError(f"unreadable figures in the row: {line!r}")
    extracted = values[1] if columns == 3 else ""
    return Row(corner, " ".join(words[1:-2 - columns]), values[0], values[-1], VERDICTS[verdict], extracted, key)


def read_pending(text: str) -> list[str]:
    """Keys of the pending list, one row 'KEY  reason' a line."""
    keys = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(maxsplit=1)
        if len(words) < 2 or not PENDING_KEY.fullmatch(words[0]):
            raise GateError(f"unreadable pending row: {line!r}")
        keys.append(words[0])
    return keys


def covers(pending: str, key: str) -> bool:
    """True when the pending key names the row's key, with '*' standing for any text within a part."""
    wanted, parts = pending.split(":"), key.split(":")
    if len(wanted) != len(parts):
        return False
    return all(re.fullmatch(".*".join(map(re.escape, want.split("*"))), part)
               for want, part in zip(wanted, parts))


def judge(tables: dict[str, list[Row]], pending: list[str]) -> list[str]:
    """Reasons to fail, none when every miss is pending and every pending key in the tables still misses."""
    reasons = [] if tables else ["no table"]
    by_key: dict[str, list[tuple[str, Row]]] = {}
    for name, rows in tables.items():
        if not rows:
            reasons.append(f"{name}: no rows")
        for row in rows:
            if not row.key:
                reasons.append(f"{name}: {row.corner} {row.figure} {row.simulated}".rstrip()
                               + " has no pending key (a failed run)")
                continue
            by_key.setdefault(row.key, []).append((name, row))

    for key, found in by_key.items():
        misses = [(name, row) for name, row in found if not row.holds]
        if misses and not any(covers(item, key) for item in pending):
            name, row = misses[0]
            reasons.append(f"{key}: {len(misses)} of {len(found)} rows miss and no pending row has the key "
                           f"(first {row.corner} {row.figure}, simulated {row.simulated}, in {name})")

    for item in pending:
        found = [row for key, rows in by_key.items() if covers(item, key) for _, row in rows]
        if found and all(row.holds for row in found):
            names = sorted({name for key, rows in by_key.items() if covers(item, key) for name, _ in rows})
            reasons.append(f"{item}: pending, but its {len(found)} rows in {', '.join(names)} all hold, "
                           f"so the pending row must be dropped")
    return reasons


def gate(tables: dict[str, str], pending: str) -> list[str]:
    """Reasons to fail for tables and a pending list given as text. An unreadable one is a reason,
    and then nothing is judged, because a lost table could make a missed key look as if it held."""
    reasons = []
    rows = {}
    for name, text in tables.items():
        try:
            rows[name] = read_table(text)
        except GateError as error:
            reasons.append(f"{name}: {error}")
    keys = []
    try:
        keys = read_pending(pending)
    except GateError as error:
        reasons.append(f"pending list: {error}")
    if reasons:
        return reasons
    return judge(rows, keys)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse gate", description=__doc__.splitlines()[0])
    parser.add_argument("--pending", type=Path, required=True, help="the pending list, a row 'KEY  reason' a line")
    parser.add_argument("tables", type=Path, nargs="+", help="tables printed by the cell comparisons")
    args = parser.parse_args(argv)
    texts = {}
    reasons = []
    for path in [args.pending, *args.tables]:
        try:
            texts[path] = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            reasons.append(f"{path}: cannot be read ({error})")
    if not reasons:
        tables = {str(path): texts[path] for path in args.tables}
        reasons = gate(tables, texts[args.pending])
    for reason in reasons:
        print(f"dowse gate: {reason}", file=sys.stderr)
    if reasons:
        return 1
    rows = sum(len(read_table(text)) for text in tables.values())
    print(f"dowse gate: {rows} rows in {len(tables)} tables, every miss pending and every pending key "
          f"in them still missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
