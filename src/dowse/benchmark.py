"""Lookup rate and report times, the scalar reference path against the array path."""

from __future__ import annotations

import argparse
import difflib
import os
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from dowse import cli
from dowse.cells import a1, a2
from dowse.devices import tables
from dowse.devices.lookup import Lookup, ScalarLookup
from dowse.devices.tables import TableError
from dowse.equations import core
from dowse.study import windowsim

DESIGN = Path("designs/capmult_m9.toml")
REPORTS = ("amplifiers", "a2", "study")
POINTS = 20000
REFERENCE_POINTS = 1000
SEED = 7


class BenchError(Exception):
    pass


# Lookup rate

def points(count: int, seed: int = SEED) -> dict[str, np.ndarray]:
    """Random points inside the grid, with VGS above threshold so gm/ID is on its falling side."""
    random = np.random.default_rng(seed)
    return {
        "length": np.exp(random.uniform(np.log(tables.L_UM[0]), np.log(tables.L_UM[-1]), count)),
        "vgs": random.uniform(0.3, 1.0, count),
        "vds": random.uniform(tables.VDS_V[0], tables.VDS_V[-1], count),
        "vsb": random.uniform(tables.VSB_V[0], tables.VSB_V[-1], count),
    }


def rate(count: int, seconds: float) -> float:
    if count <= 0 or not seconds > 0:
        raise BenchError(f"no rate from {count} points in {seconds} s")
    return count / seconds


def timed(work) -> float:
    start = time.perf_counter()
    work()
    return time.perf_counter() - start


def lookup_rates(table: tables.Table, count: int) -> list[tuple[str, float, float, float]]:
    """Points per second of two reads: the reference path, the new path one call a point, and
    the new path in one array call."""
    where = points(count)
    scalar = {name: values.tolist() for name, values in where.items()}
    targets = Lookup(table)("gm/id", where["length"], vgs=where["vgs"], vds=where["vds"],
                            vsb=where["vsb"])
    few = min(count, REFERENCE_POINTS)

    def direct(look, size):
        for i in range(size):
            look("gm", scalar["length"][i], vgs=scalar["vgs"][i], vds=scalar["vds"][i],
                 vsb=scalar["vsb"][i])

    def inverse(look, size):
        for i in range(size):
            look.vgs_at_gm_id(float(targets[i]), scalar["length"][i], scalar["vds"][i],
                              scalar["vsb"][i])

    rows = []
    rows.append((
        "gm at a VGS",
        rate(few, timed(lambda: direct(ScalarLookup(table), few))),
        rate(count, timed(lambda: direct(Lookup(table), count))),
        rate(count, timed(lambda: Lookup(table)("gm", where["length"], vgs=where["vgs"],
                                                vds=where["vds"], vsb=where["vsb"]))),
    ))
    rows.append((
        "VGS at a gm/ID",
        rate(few, timed(lambda: inverse(ScalarLookup(table), few))),
        rate(count, timed(lambda: inverse(Lookup(table), count))),
        rate(count, timed(lambda: Lookup(table).vgs_at_gm_id(targets, where["length"],
                                                             where["vds"], where["vsb"]))),
    ))
    return rows


# Reports

def forget() -> None:
    """Drops every cached table read, so the next report reads through the present class."""
    core.lookup.cache_clear()
    a1._A2_POINTS.clear()
    a2._FIGURES.clear()
    windowsim.design_sizes.cache_clear()


def captured(command: list[str]) -> tuple[str, float]:
    """The printout of one dowse command run in this process, and its wall time.

    The printout is taken from file descriptor 1, because some reports print to the stdout
    object bound when their module was imported, past any redirection of sys.stdout.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as sink:
        os.dup2(sink.fileno(), 1)
        try:
            start = time.perf_counter()
            status = cli.main(command)
            sys.stdout.flush()
            seconds = time.perf_counter() - start
        finally:
            os.dup2(saved, 1)
            os.close(saved)
        sink.seek(0)
        text = sink.read().decode()
    if status != 0:
        raise BenchError(f"'dowse {' '.join(command)}' ended with status {status}")
    return text, seconds


def same_text(command: list[str], reference: str, new: str) -> None:
    if reference != new:
        difference = "".join(difflib.unified_diff(
            reference.splitlines(keepends=True), new.splitlines(keepends=True),
            "scalar path", "new path"))
        raise BenchError(f"'dowse {' '.join(command)}' prints differently on the two paths:\n"
                         f"{difference}")


def report_times(design: Path) -> list[tuple[str, float, float]]:
    rows = []
    try:
        for report in REPORTS:
            command = [report, design.as_posix()]
            core.Lookup = ScalarLookup
            forget()
            reference, reference_seconds = captured(command)
            core.Lookup = Lookup
            forget()
            new, new_seconds = captured(command)
            same_text(command, reference, new)
            rows.append((f"dowse {' '.join(command)}", reference_seconds, new_seconds))
    finally:
        core.Lookup = Lookup
        forget()
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dowse.benchmark",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)
    try:
        if not args.design.is_file():
            raise BenchError(f"design {args.design} does not exist")
        table = tables.load("nmos", "tt", 27.0)
        rates = lookup_rates(table, args.points)
        print(f"Lookup rate on {table.name}, points per second "
              f"({min(args.points, REFERENCE_POINTS)} points on the scalar path, "
              f"{args.points} on the new path)")
        print(f"{'read':16s} {'scalar path':>12s} {'new, scalar calls':>18s} {'new, one array':>15s}")
        for name, reference, scalar, vector in rates:
            print(f"{name:16s} {reference:12,.0f} {scalar:18,.0f} {vector:15,.0f}")
        print()
        sys.stdout.flush()

        times = report_times(args.design)
        print("Report wall time in s, each run once in this process")
        print(f"{'report':42s} {'scalar path':>11s} {'new path':>9s} {'ratio':>6s}")
        for name, reference, new in times:
            print(f"{name:42s} {reference:11.2f} {new:9.2f} {reference / new:6.1f}")
        print("Every report printed the same text on both paths.")
    except (BenchError, TableError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
