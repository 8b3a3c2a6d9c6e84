"""Every crossing of unity of the loop gains that a deck wrote with wrdata, for a signoff post script."""

from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from dowse.margins import LoopError
from dowse.simulation import spice
from dowse.simulation.injection import LoopSimError, sampled_margin

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class LoopDataError(Exception):
    pass


def read_loop(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex loop gain from the three columns that wrdata writes with wr_singlescale."""
    data = np.array(spice.read_columns(path, 3, LoopDataError))
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopDataError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def figures(name: str, path: Path) -> dict[str, float]:
    """The least margin over every crossing, the first crossing, the count and the worst one."""
    frequency, loop = read_loop(path)
    try:
        found = sampled_margin(frequency, loop)
    except (LoopError, LoopSimError) as error:
        raise LoopDataError(f"{path}: {error}") from None
    return {f"{name}_pm_deg": found.margin_deg, f"{name}_fu_hz": found.crossover_hz,
            f"{name}_crossings": float(found.count), f"{name}_worst_hz": found.worst_hz}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dowse.simulation.loopdata", description=__doc__.splitlines()[0])
    parser.add_argument("loops", nargs="+", metavar="NAME=FILE")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        printed = []
        for item in args.loops:
            name, _, file = item.partition("=")
            if not NAME.match(name) or not file:
                raise LoopDataError(f"expected NAME=FILE, not {item!r}")
            for key, value in figures(name, folder / file).items():
                printed.append(f"{key} = {value:.6g}")
    except LoopDataError as error:
        print(f"loopdata: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
