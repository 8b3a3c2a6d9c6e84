"""Interpolated reads of the gm/ID tables, and the inverse reads used in sizing."""

from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import CubicSpline

from dowse.devices import tables
from dowse.devices.tables import TableError

# Figures that are ratios of two stored quantities
RATIOS = {
    "gm/id": ("gm", "id"),
    "id/w": ("id", None),
    "gm/gds": ("gm", "gds"),
    "gm/cgg": ("gm", "cgg"),
}


# Currents, conductances and capacitances change by decades and are interpolated in their
# logarithm wherever both neighbours are positive; voltages and ratios linearly.
GEOMETRIC = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "id/w")


def mix(low, high, fraction: float, geometric: bool):
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    linear = low * (1 - fraction) + high * fraction
    if not geometric:
        return linear
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = np.exp(np.log(np.where(positive, low, 1.0)) * (1 - fraction)
                             + np.log(np.where(positive, high, 1.0)) * fraction)
    return np.where(positive, logarithmic, linear)


def along_length(curves: np.ndarray, weights: np.ndarray, geometric: bool) -> np.ndarray:
    """A cubic spline over the L rows of curves (L first), given its weights at one L.

    Between the coarse L points the short-channel effects bend every figure, and a spline in
    log L follows them where a straight line does not.
    """
    linear = np.tensordot(weights, curves, axes=1)
    if not geometric:
        return linear
    positive = np.all(curves > 0, axis=0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = np.exp(np.tensordot(weights, np.log(np.where(curves > 0, curves, 1.0)), axes=1))
    return np.where(positive, logarithmic, linear)


class Lookup:
    """One device at one process and temperature.

    Every quantity is per um of width, with magnitudes for the PMOS (VSG, VSD, VBS, |ID|). A
    point off the grid raises TableError.
    """

    def __init__(self, table: tables.Table):
        self.table = table
        self.device = table.device
        self.process = table.process
        self.temp = table.temp
        self._log_l = np.log(np.asarray(tables.L_UM))
        self._weights: dict[float, np.ndarray] = {}

    @classmethod
    def at(cls, device: str, process: str, temp: float, folder=None) -> "Lookup":
        return cls(tables.load(device, process, temp, folder))

    # Grid position

    def _position(self, axis: str, values, value: float) -> tuple[int, float]:
        points = np.asarray(values, dtype=float)
        if not math.isfinite(value):
            raise TableError(f"{self.table.name}: {axis} = {value!r} is not a number")
        low, high = points[0], points[-1]
        tolerance = 1e-9 * max(1.0, abs(high - low))
        if value < low - tolerance or value > high + tolerance:
            raise TableError(
                f"{self.table.name}: {axis} = {value:g} is outside the grid {low:g} to {high:g}")
        value = min(max(value, low), high)
        index = int(np.searchsorted(points, value, side="right")) - 1
        index = min(max(index, 0), len(points) - 2)
        fraction = (value - points[index]) / (points[index + 1] - points[index])
        return index, float(fraction)

    def _curve(self, quantity: str, length: float, vds: float, vsb: float) -> np.ndarray:
        """The quantity along the whole VGS axis at one L, VSB and VDS."""
        if not (isinstance(length, (int, float)) and length > 0 and math.isfinite(length)):
            raise TableError(f"{self.table.name}: L = {length!r} must be a positive length")
        self._position("L", self._log_l, math.log(length))
        j, b = self._position("VSB", tables.VSB_V, vsb)
        k, c = self._position("VDS", tables.VDS_V, vds)

        geometric = quantity in GEOMETRIC
        block = self.table.data[quantity][:, j:j + 2, k:k + 2, :].astype(float)
        block = mix(block[:, 0], block[:, 1], b, geometric)
        block = mix(block[:, 0], block[:, 1], c, geometric)
        return along_length(block, self._spline_weights(length), geometric)

    def _spline_weights(self, length: float) -> np.ndarray:
        weights = self._weights.get(length)
        if weights is None:
            weights = CubicSpline(self._log_l, np.eye(len(self._log_l)))(math.log(length))
            self._weights[length] = weights
        return weights

    def _along_vgs(self, curve: np.ndarray, vgs: float, geometric: bool) -> float:
        index, fraction = self._position("VGS", tables.VGS_V, vgs)
        return float(mix(curve[index], curve[index + 1], fraction, geometric))

    def _figure_curve(self, figure: str, length: float, vds: float, vsb: float) -> np.ndarray:
        figure = figure.lower()
        if figure in tables.QUANTITIES:
            return self._curve(figure, length, vds, vsb)
        if figure in RATIOS:
            top, bottom = RATIOS[figure]
            numerator = self._curve(top, length, vds, vsb)
            if bottom is None:
                return numerator
            denominator = self._curve(bottom, length, vds, vsb)
            with np.errstate(divide="ignore", invalid="ignore"):
                return numerator / denominator
        if figure == "ft":
            gm = self._curve("gm", length, vds, vsb)
            cgg = self._curve("cgg", length, vds, vsb)
            return gm / (2 * math.pi * cgg)
        raise TableError(f"unknown figure {figure!r}")

    # Reads

    def __call__(self, figure: str, length: float, vgs: float | None = None, vds: float = 0.6,
                 vsb: float = 0.0, gm_id: float | None = None) -> float:
        """A figure at a VGS, or at a gm/ID on the falling side of the gm/ID curve."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if gm_id is not None:
            vgs = self.vgs_at_gm_id(gm_id, length, vds, vsb)
        curve = self._figure_curve(figure, length, vds, vsb)
        return self._along_vgs(curve, vgs, figure.lower() in GEOMETRIC)

    def vgs_at_gm_id(self, gm_id: float, length: float, vds: float, vsb: float = 0.0) -> float:
        ratio = self._figure_curve("gm/id", length, vds, vsb)
        return self._inverse(ratio, gm_id, "gm/ID", falling=True)

    def vgs_at_current(self, id_per_um: float, length: float, vds: float, vsb: float = 0.0) -> float:
        """VGS at which one um of width carries id_per_um (A)."""
        current = self._curve("id", length, vds, vsb)
        return self._inverse(current, id_per_um, "ID/W", falling=False, geometric=True)

    def width(self, current: float, gm_id: float, length: float, vds: float,
              vsb: float = 0.0) -> float:
        """Width in um that carries current (A) at gm_id."""
        if not current > 0:
            raise TableError(f"current must be positive, not {current!r}")
        per_um = self("id", length, vds=vds, vsb=vsb, gm_id=gm_id)
        return current / per_um

    def _inverse(self, curve: np.ndarray, target: float, name: str, falling: bool,
                 geometric: bool = False) -> float:
        if not math.isfinite(target) or target <= 0:
            raise TableError(f"{self.table.name}: {name} = {target!r} must be positive")
        vgs = np.asarray(tables.VGS_V, dtype=float)

        # Only the monotonic branch is searched: above the gm/ID peak for gm/ID, where the
        # current has left the leakage floor for ID.
        valid = np.isfinite(curve)
        if falling:
            start = int(np.nanargmax(np.where(valid, curve, -np.inf)))
            branch = slice(start, None)
            values, axis = curve[branch][::-1], vgs[branch][::-1]
        else:
            values, axis = curve, vgs
        if np.any(np.diff(values) <= 0):
            keep = np.concatenate(([True], np.diff(np.maximum.accumulate(values)) > 0))
            values, axis = values[keep], axis[keep]
        if not values[0] <= target <= values[-1]:
            raise TableError(
                f"{self.table.name}: {name} = {target:.4g} is outside the table's range "
                f"{values[0]:.4g} to {values[-1]:.4g}")
        if geometric:
            positive = values > 0
            return float(np.interp(math.log(target), np.log(values[positive]), axis[positive]))
        return float(np.interp(target, values, axis))
