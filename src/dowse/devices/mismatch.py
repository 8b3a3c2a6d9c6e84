"""Pelgrom coefficients of the lv devices, fitted from the kit's mismatch models."""

from __future__ import annotations

import json
import math
import shutil
from pathlib import Path

import numpy as np

from dowse.devices import tables
from dowse.simulation import raw, spice
from dowse.devices.tables import DEVICES, TableError

# Pairs of equal devices, (W, L) in um, biased at VGS = 0.8 V and VDS = 0.6 V (magnitudes)
SIZES = ((1.0, 1.0), (4.0, 0.5), (2.0, 2.0), (4.0, 4.0))
SAMPLES = 200
SEED = 11
VGS = 0.8
VDS = 0.6
RAW_NAME = "mismatch.raw"


def deck(device: str, sizes, samples: int, seed: int) -> str:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}")
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [
        f"* {model} pair mismatch, tt, 27 C",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        f"vg g 0 {sign * VGS:g}",
        f"vd d 0 {sign * VDS:g}",
    ]
    names = []
    for index, (width, length) in enumerate(sizes):
        for side in "ab":
            names.append(f"x{index}{side}")
            lines.append(f"x{index}{side} d g 0 0 {model} w={width:g}u l={length:g}u ng=1")

    # reset drops the save lines, so they are given again for every sample
    saves = [f"@n.{name}.n{model}[{value}]" for name in names for value in ("ids", "gm", "vth")]
    lines += [".control", "set filetype=binary", "set appendwrite", f"shell rm -f {RAW_NAME}",
              f"setseed {seed}", "let run = 0", f"dowhile run lt {samples}", "  reset"]
    for start in range(0, len(saves), 20):
        lines.append("  save " + " ".join(saves[start:start + 20]))
    lines += ["  op", f"  write {RAW_NAME}", "  destroy", "  let run = run + 1", "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_spread(plots, device: str, index: int) -> tuple[np.ndarray, np.ndarray]:
    """Per sample, dVth (V) and dbeta/beta of pair index."""
    model = DEVICES[device]

    def vector(side, value):
        key = f"@n.x{index}{side}.n{model}[{value}]"
        try:
            return np.array([float(plot[key][0]) for plot in plots])
        except KeyError:
            raise TableError(f"mismatch run has no vector {key}") from None

    vth_a, vth_b = vector("a", "vth"), vector("b", "vth")
    id_a, id_b = vector("a", "ids"), vector("b", "ids")
    gm_a, gm_b = vector("a", "gm"), vector("b", "gm")
    dvth = vth_a - vth_b

    # dI/I = -(gm/I) dVth + dbeta/beta, taken about the pair's mean
    mean_id = (id_a + id_b) / 2
    gm_id = (gm_a + gm_b) / 2 / mean_id
    dbeta = (id_a - id_b) / mean_id + gm_id * dvth
    return dvth, dbeta


def fit(sizes, sigmas) -> float:
    """A with sigma = A * sqrt(2 / (W L)), least squares through the origin."""
    sizes = list(sizes)
    sigmas = np.asarray(sigmas, dtype=float)
    if len(sizes) != len(sigmas) or len(sizes) == 0:
        raise TableError("the fit needs one sigma for each size")
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise TableError(f"sigmas must be positive numbers, not {sigmas.tolist()}")
    x = np.array([math.sqrt(2.0 / (width * length)) for width, length in sizes])
    return float(np.dot(x, sigmas) / np.dot(x, x))


def run(device: str, sizes, samples: int, seed: int, folder: Path) -> list[tuple[float, float]]:
    """(sigma of dVth in V, sigma of dbeta/beta) for each size."""
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(device, sizes, samples, seed), folder, [])
    try:
        plots = raw.read(folder / RAW_NAME)
    except raw.RawError as error:
        raise TableError(str(error)) from None
    if len(plots) != samples:
        raise TableError(f"mismatch run gave {len(plots)} samples, expected {samples}")
    result = []
    for index in range(len(sizes)):
        dvth, dbeta = pair_spread(plots, device, index)
        result.append((float(np.std(dvth, ddof=1)), float(np.std(dbeta, ddof=1))))
    (folder / RAW_NAME).unlink()
    return result


def build(folder: Path) -> dict:
    coefficients = {}
    for device in DEVICES:
        spreads = run(device, SIZES, SAMPLES, SEED, folder / "run" / f"mismatch_{device}")
        avt = fit(SIZES, [vth for vth, _ in spreads])
        abeta = fit(SIZES, [beta for _, beta in spreads])
        coefficients[device] = {
            "avt_mv_um": round(avt * 1e3, 4),
            "abeta_pct_um": round(abeta * 100, 4),
            "sizes_um": [list(size) for size in SIZES],
            "sigma_dvth_mv": [round(vth * 1e3, 4) for vth, _ in spreads],
            "sigma_dbeta_pct": [round(beta * 100, 4) for _, beta in spreads],
            "samples": SAMPLES,
            "seed": SEED,
        }
    (folder / "pelgrom.json").write_text(json.dumps(coefficients, indent=1) + "\n")
    return {device: {key: value[key] for key in ("avt_mv_um", "abeta_pct_um")}
            for device, value in coefficients.items()}


def load(folder: Path | None = None) -> dict:
    folder = tables.default_folder() if folder is None else Path(folder)
    path = folder / "pelgrom.json"
    try:
        data = json.loads(path.read_text())
        return {device: (float(data[device]["avt_mv_um"]) * 1e-3, float(data[device]["abeta_pct_um"]) / 100)
                for device in DEVICES}
    except FileNotFoundError:
        raise TableError(f"{path} is missing; run 'make tables'") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} cannot be read: {error}") from None
