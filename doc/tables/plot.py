"""Plots of the gm/ID tables for doc/tables.rst; run by `make tables-doc`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dowse import tables
from dowse.lookup import Lookup

CORNERS = [("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)]
LENGTHS = [0.13, 0.5, 2.0, 8.0]
VDS = 0.6
GM_ID = np.linspace(5, 24, 39)


def curve(lookup, length, figure):
    values = []
    for gm_id in GM_ID:
        try:
            values.append(lookup(figure, length, vds=VDS, gm_id=gm_id))
        except tables.TableError:
            values.append(np.nan)
    return np.array(values)


def figure_pair(title):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True, constrained_layout=True)
    figure.suptitle(title, fontsize=9)
    return figure, axes


def label(axis, device, xlabel, ylabel=None):
    axis.set_title(tables.DEVICES[device], fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    if ylabel:
        axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # gm/ID against ID/W over the corners, L = 1 um
    figure, axes = figure_pair(f"gm/ID against ID/W, L = 1 um, VDS = {VDS} V, VSB = 0")
    for axis, device in zip(axes, tables.DEVICES):
        for process, temp in CORNERS:
            lookup = Lookup.at(device, process, temp)
            axis.semilogx(curve(lookup, 1.0, "id/w") * 1e6, GM_ID, label=f"{process} {temp} C")
        label(axis, device, "ID/W (uA/um)", "gm/ID (1/V)" if device == "nmos" else None)
    figure.savefig(folder / "gmid_corners.png", dpi=110)

    # gm/ID against ID/W over L, tt and 27 C
    figure, axes = figure_pair(f"gm/ID against ID/W, tt, 27 C, VDS = {VDS} V, VSB = 0")
    for axis, device in zip(axes, tables.DEVICES):
        lookup = Lookup.at(device, "tt", 27)
        for length in LENGTHS:
            axis.semilogx(curve(lookup, length, "id/w") * 1e6, GM_ID, label=f"L = {length:g} um")
        label(axis, device, "ID/W (uA/um)", "gm/ID (1/V)" if device == "nmos" else None)
    figure.savefig(folder / "gmid_lengths.png", dpi=110)

    # self-gain, where the PMOS model's output conductance shows
    figure, axes = figure_pair(f"gm/gds against gm/ID, tt, 27 C, VDS = {VDS} V, VSB = 0")
    for axis, device in zip(axes, tables.DEVICES):
        lookup = Lookup.at(device, "tt", 27)
        for length in LENGTHS:
            axis.semilogy(GM_ID, curve(lookup, length, "gm/gds"), label=f"L = {length:g} um")
        label(axis, device, "gm/ID (1/V)", "gm/gds" if device == "nmos" else None)
    figure.savefig(folder / "self_gain.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/tables"))
