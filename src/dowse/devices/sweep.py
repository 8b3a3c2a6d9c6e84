"""The tables command: sweep the gm/ID tables and fit the mismatch coefficients."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from dowse import kit
from dowse.devices import mismatch
from dowse.devices.tables import TableError, build, default_folder, jobs_default, prune
from dowse.simulation import spice


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the gm/ID tables and fit the mismatch.")
    parser.add_argument("--folder", type=Path, help="table folder (default: build/tables/<kit version>)")
    parser.add_argument("--jobs", type=int, default=jobs_default())
    args = parser.parse_args(argv)

    try:
        folder = args.folder or default_folder()
        if args.folder is None:
            prune(folder)
        index = build(folder, args.jobs)
        try:
            mismatch.load(folder)
            fitted = False
        except TableError:
            mismatch.build(folder)
            fitted = True
    except (TableError, spice.SpiceError, kit.KitError) as error:
        print(f"dowse.tables: {error}", file=sys.stderr)
        return 1

    if index["swept"]:
        (folder / "index.json").write_text(json.dumps(index, indent=1) + "\n")
        print(f"tables {index['version']}: {index['swept']} swept in {index['wall_s']} s "
              f"on {index['jobs']} jobs, {index['bytes'] / 1e6:.1f} MB")
    else:
        print(f"tables {index['version']}: up to date")
    if fitted:
        print(f"mismatch of {folder.name} fitted again")
    return 0
