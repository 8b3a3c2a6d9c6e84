"""Paths, corners and model libraries of the IHP SG13G2 open kit."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(Exception):
    pass


# Paths

def kit_root(name: str = KIT) -> Path:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT!r}")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")

    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def spiceinit(name: str = KIT) -> Path:
    path = kit_root(name) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"ngspice init file {path} does not exist")
    return path


def klayout_path(name: str = KIT) -> Path:
    path = kit_root(name) / "libs.tech" / "klayout"
    if not path.is_dir():
        raise KitError(f"klayout folder {path} does not exist")
    return path


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 27.0, "typ", "typ"),
    "slow_cold": Corner("slow_cold", "ss", 1.08, -40.0, "wcs", "wcs"),
    "fast_hot": Corner("fast_hot", "ff", 1.32, 125.0, "bcs", "bcs"),
    "slow_hot": Corner("slow_hot", "ss", 1.08, 125.0, "wcs", "wcs"),
    "fast_hot_low": Corner("fast_hot_low", "ff", 1.08, 125.0, "bcs", "bcs"),
}

# Cases that the specification's ranges allow beside the corners. They run once outside CI,
# and the window study takes them too.
CROSSINGS = {
    "slow_cold_bcs": Corner("slow_cold_bcs", "ss", 1.08, -40.0, "bcs", "bcs"),
    "fast_hot_wcs": Corner("fast_hot_wcs", "ff", 1.32, 125.0, "wcs", "wcs"),
    "sf_cold": Corner("sf_cold", "sf", 1.08, -40.0, "typ", "typ"),
    "sf_hot": Corner("sf_hot", "sf", 1.08, 125.0, "typ", "typ"),
    "fs_cold": Corner("fs_cold", "fs", 1.08, -40.0, "typ", "typ"),
    "fs_hot": Corner("fs_hot", "fs", 1.08, 125.0, "typ", "typ"),
    "fast_cold": Corner("fast_cold", "ff", 1.32, -40.0, "typ", "typ"),
}

# Relative capacitance of the cmim corners
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


# Model sections

# Section names of models/cornerMOSlv.lib, cornerCAP.lib and cornerRES.lib.
MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAP_CASES = ("typ", "wcs", "bcs")
RES_CASES = ("typ", "wcs", "bcs")


def model_lines(corner: Corner, mismatch: bool = False) -> list[str]:
    if corner.process not in MOS_PROCESSES:
        raise KitError(f"unknown process corner {corner.process!r}")
    if corner.cap not in CAP_CASES:
        raise KitError(f"unknown capacitor corner {corner.cap!r}")
    if corner.res not in RES_CASES:
        raise KitError(f"unknown resistor corner {corner.res!r}")

    # Bare file names: the kit's .spiceinit puts the models folder on the
    # sourcepath, so the .spiceinit must sit beside the deck.
    mos = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    return [
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".lib cornerRES.lib res_{corner.res}",
    ]
