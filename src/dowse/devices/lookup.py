"""Interpolated reads of the gm/ID tables, and the inverse reads used in sizing."""

from __future__ import annotations

import bisect
import math
import numbers
from dataclasses import dataclass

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


class ScalarLookup:
    """The reference path: one device at one process and temperature, read one point at a time.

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
    def at(cls, device: str, process: str, temp: float, folder=None) -> "ScalarLookup":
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


# Cached and vectorised path

CACHE_SIZE = 2048
CHUNK = 512
FIGURES = frozenset(tables.QUANTITIES) | frozenset(RATIOS) | {"ft"}
ARRAYS = (np.ndarray, list, tuple)


def remember(cache: dict, key, value):
    """Keeps value under key, dropping the oldest entry once the cache is full."""
    if len(cache) >= CACHE_SIZE:
        del cache[next(iter(cache))]
    cache[key] = value
    return value


def mix_number(low: float, high: float, fraction: float, geometric: bool) -> float:
    if geometric and low > 0 and high > 0:
        try:
            return math.exp(math.log(low) * (1 - fraction) + math.log(high) * fraction)
        except OverflowError:
            return math.inf
    return low * (1 - fraction) + high * fraction


def divide(top: float, bottom: float) -> float:
    try:
        return top / bottom
    except ZeroDivisionError:
        with np.errstate(divide="ignore", invalid="ignore"):
            return float(np.float64(top) / bottom)


def is_array(*values) -> bool:
    for value in values:
        if isinstance(value, ARRAYS):
            return True
    return False


def number(table: str, name: str, value) -> float:
    if isinstance(value, numbers.Real):
        return float(value)
    raise TableError(f"{table}: {name} = {value!r} is not a number")


def array(table: str, name: str, value) -> np.ndarray:
    values = np.asarray(value)
    if values.dtype.kind not in "biuf":
        first = next((item for item in values.flat if not isinstance(item, numbers.Real)), value)
        first = first.item() if isinstance(first, np.generic) else first
        raise TableError(f"{table}: {name} = {first!r} is not a number")
    return values.astype(float)


def finish(values: np.ndarray, shape: tuple):
    return float(values[0]) if shape == () else values.reshape(shape)


class Axis:
    """One grid axis, with the tolerance at its ends."""

    def __init__(self, name: str, points):
        self.name = name
        self.points = np.asarray(points, dtype=float)
        self.values = self.points.tolist()
        self.low, self.high = self.values[0], self.values[-1]
        self.tolerance = 1e-9 * max(1.0, abs(self.high - self.low))
        self.last = len(self.values) - 2

    def position(self, table: str, value) -> tuple[int, float]:
        if type(value) is not float:
            value = number(table, self.name, value)
        if not math.isfinite(value):
            raise TableError(f"{table}: {self.name} = {value!r} is not a number")
        if value < self.low - self.tolerance or value > self.high + self.tolerance:
            raise TableError(f"{table}: {self.name} = {value:g} is outside the grid "
                             f"{self.low:g} to {self.high:g}")
        value = min(max(value, self.low), self.high)
        index = min(max(bisect.bisect_right(self.values, value) - 1, 0), self.last)
        low = self.values[index]
        return index, (value - low) / (self.values[index + 1] - low)

    def positions(self, table: str, values: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        finite = np.isfinite(values)
        if not finite.all():
            raise TableError(f"{table}: {self.name} = {float(values[~finite][0])!r} is not a number")
        outside = (values < self.low - self.tolerance) | (values > self.high + self.tolerance)
        if outside.any():
            raise TableError(f"{table}: {self.name} = {values[outside][0]:g} is outside the grid "
                             f"{self.low:g} to {self.high:g}")
        values = np.clip(values, self.low, self.high)
        index = np.clip(np.searchsorted(self.points, values, side="right") - 1, 0, self.last)
        low = self.points[index]
        return index, (values - low) / (self.points[index + 1] - low)


VSB_AXIS = Axis("VSB", tables.VSB_V)
VDS_AXIS = Axis("VDS", tables.VDS_V)
VGS_AXIS = Axis("VGS", tables.VGS_V)


class Prepared:
    """One quantity laid out (VSB, VDS, L, VGS), in its logarithm if it mixes geometrically.

    unusable marks the VGS columns of each VSB and VDS cell that hold a value the logarithm
    cannot take (not positive, or not finite). Those columns are mixed one axis at a time instead.
    """

    __slots__ = ("values", "unusable", "geometric")

    def __init__(self, raw: np.ndarray, geometric: bool):
        usable = np.isfinite(raw)
        if geometric:
            usable &= raw > 0
            values = np.log(np.where(usable, raw, 1.0))
        else:
            values = np.where(usable, raw, 0.0)
        self.values = np.ascontiguousarray(values.transpose(1, 2, 0, 3))
        column = ~usable.all(axis=0)
        unusable = column[:-1, :-1] | column[1:, :-1] | column[:-1, 1:] | column[1:, 1:]
        self.unusable = unusable if unusable.any() else None
        self.geometric = geometric


class Place:
    """Where one L, VDS and VSB fall on the grid, with the curves read there."""

    __slots__ = ("vsb_index", "vsb_fraction", "vds_index", "vds_fraction", "spline", "weights",
                 "curves", "branches")

    def __init__(self, vsb_index, vsb_fraction, vds_index, vds_fraction, spline, weights):
        self.vsb_index = vsb_index
        self.vsb_fraction = vsb_fraction
        self.vds_index = vds_index
        self.vds_fraction = vds_fraction
        self.spline = spline
        self.weights = weights
        self.curves: dict[str, np.ndarray] = {}
        self.branches: dict[str, Branch] = {}


@dataclass(frozen=True)
class Places:
    """Where arrays of L, VDS and VSB fall on the grid; weights are (point, VSB, VDS, L)."""

    vsb_index: np.ndarray
    vsb_fraction: np.ndarray
    vds_index: np.ndarray
    vds_fraction: np.ndarray
    spline: np.ndarray
    weights: np.ndarray

    def part(self, rows: slice) -> Places:
        return Places(self.vsb_index[rows], self.vsb_fraction[rows], self.vds_index[rows],
                      self.vds_fraction[rows], self.spline[rows], self.weights[rows])


class Branch:
    """The monotonic part of one curve over VGS, ready for the inverse reads."""

    __slots__ = ("low", "high", "values", "axis", "geometric")

    def __init__(self, curve: np.ndarray, falling: bool, geometric: bool):
        vgs = VGS_AXIS.points

        # Only the monotonic branch is searched: above the gm/ID peak for gm/ID, where the
        # current has left the leakage floor for ID.
        valid = np.isfinite(curve)
        if falling:
            start = int(np.nanargmax(np.where(valid, curve, -np.inf)))
            values, axis = curve[start:][::-1], vgs[start:][::-1]
        else:
            values, axis = curve, vgs
        if np.any(np.diff(values) <= 0):
            keep = np.concatenate(([True], np.diff(np.maximum.accumulate(values)) > 0))
            values, axis = values[keep], axis[keep]
        self.low, self.high = float(values[0]), float(values[-1])
        if geometric:
            positive = values > 0
            values, axis = np.log(values[positive]), axis[positive]
        self.values = np.ascontiguousarray(values)
        self.axis = np.ascontiguousarray(axis)
        self.geometric = geometric


class Lookup:
    """One device at one process and temperature, read at one point or at arrays of points.

    Every quantity is per um of width, with magnitudes for the PMOS (VSG, VSD, VBS, |ID|). A
    point off the grid raises TableError. Array arguments broadcast and give an array; scalar
    arguments give a float.
    """

    def __init__(self, table: tables.Table):
        self.table = table
        self.device = table.device
        self.process = table.process
        self.temp = table.temp
        self._name = table.name
        log_l = np.log(np.asarray(tables.L_UM))
        self._length_axis = Axis("L", log_l)
        self._spline = CubicSpline(log_l, np.eye(len(log_l)))
        self._weights: dict[float, np.ndarray] = {}
        self._prepared: dict[str, Prepared] = {}
        self._places: dict[tuple, Place] = {}

    @classmethod
    def at(cls, device: str, process: str, temp: float, folder=None) -> Lookup:
        return cls(tables.load(device, process, temp, folder))

    # Reads

    def __call__(self, figure: str, length, vgs=None, vds=0.6, vsb=0.0, gm_id=None):
        """A figure at a VGS, or at a gm/ID on the falling side of the gm/ID curve."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if is_array(length, vgs, vds, vsb, gm_id):
            return self._read_array(figure, length, vgs, vds, vsb, gm_id)
        if gm_id is not None:
            vgs = self.vgs_at_gm_id(gm_id, length, vds, vsb)
        figure = figure.lower()
        if figure not in FIGURES:
            raise TableError(f"unknown figure {figure!r}")
        place = self._place(length, vds, vsb)
        column, fraction = VGS_AXIS.position(self._name, vgs)
        low, high = self._figure_pair(figure, place, column)
        return mix_number(low, high, fraction, figure in GEOMETRIC)

    def vgs_at_gm_id(self, gm_id, length, vds, vsb=0.0):
        if is_array(gm_id, length, vds, vsb):
            return self._inverse_array("gm/ID", gm_id, length, vds, vsb)
        place = self._place(length, vds, vsb)
        branch = place.branches.get("gm/id")
        if branch is None:
            with np.errstate(divide="ignore", invalid="ignore"):
                ratio = self._curve("gm", place) / self._curve("id", place)
            branch = place.branches["gm/id"] = Branch(ratio, falling=True, geometric=False)
        return self._solve(branch, gm_id, "gm/ID")

    def vgs_at_current(self, id_per_um, length, vds, vsb=0.0):
        """VGS at which one um of width carries id_per_um (A)."""
        if is_array(id_per_um, length, vds, vsb):
            return self._inverse_array("ID/W", id_per_um, length, vds, vsb)
        place = self._place(length, vds, vsb)
        branch = place.branches.get("id")
        if branch is None:
            branch = place.branches["id"] = Branch(self._curve("id", place), falling=False,
                                                   geometric=True)
        return self._solve(branch, id_per_um, "ID/W")

    def width(self, current, gm_id, length, vds, vsb=0.0):
        """Width in um that carries current (A) at gm_id."""
        if is_array(current, gm_id, length, vds, vsb):
            currents = array(self._name, "current", current)
            wrong = ~(currents > 0)
            if wrong.any():
                raise TableError(f"current must be positive, not {float(currents[wrong][0])!r}")
            return currents / self("id", length, vds=vds, vsb=vsb, gm_id=gm_id)
        if not (isinstance(current, numbers.Real) and current > 0):
            raise TableError(f"current must be positive, not {current!r}")
        return current / self("id", length, vds=vds, vsb=vsb, gm_id=gm_id)

    # Shared by both paths

    def _prepare(self, quantity: str) -> Prepared:
        prepared = self._prepared.get(quantity)
        if prepared is None:
            raw = self.table.data[quantity].astype(float)
            prepared = self._prepared[quantity] = Prepared(raw, quantity in GEOMETRIC)
        return prepared

    def _nested(self, quantity: str, vsb_index, vsb_fraction, vds_index, vds_fraction, spline,
                column) -> np.ndarray:
        """The quantity at single VGS columns, mixed one axis at a time as ScalarLookup does.

        Every argument broadcasts against column, and spline carries the L rows last.
        """
        geometric = quantity in GEOMETRIC
        data = self.table.data[quantity]
        column = np.asarray(column)
        j, b, k, c = (np.broadcast_to(value, column.shape)[:, None]
                      for value in (vsb_index, vsb_fraction, vds_index, vds_fraction))
        spline = np.broadcast_to(spline, column.shape + (data.shape[0],))
        rows, column = np.arange(data.shape[0]), column[:, None]

        def corner(s, t):
            return data[rows, j + s, k + t, column].astype(float)

        low = mix(corner(0, 0), corner(1, 0), b, geometric)
        high = mix(corner(0, 1), corner(1, 1), b, geometric)
        lengths = mix(low, high, c, geometric)
        linear = np.sum(spline * lengths, axis=1)
        if not geometric:
            return linear
        positive = lengths > 0
        logarithmic = np.exp(np.sum(spline * np.log(np.where(positive, lengths, 1.0)), axis=1))
        return np.where(positive.all(axis=1), logarithmic, linear)

    # One point

    def _place(self, length, vds, vsb) -> Place:
        key = (length, vds, vsb)
        try:
            return self._places[key]
        except (KeyError, TypeError):
            pass
        if not (isinstance(length, numbers.Real) and length > 0 and math.isfinite(length)):
            raise TableError(f"{self._name}: L = {length!r} must be a positive length")
        self._length_axis.position(self._name, math.log(length))
        vsb_index, b = VSB_AXIS.position(self._name, vsb)
        vds_index, c = VDS_AXIS.position(self._name, vds)
        spline = self._spline_weights(float(length))
        corners = np.array([(1 - b) * (1 - c), (1 - b) * c, b * (1 - c), b * c])
        weights = (corners[:, None] * spline).ravel()
        place = Place(vsb_index, b, vds_index, c, spline, weights)
        return remember(self._places, key, place)

    def _spline_weights(self, length: float) -> np.ndarray:
        weights = self._weights.get(length)
        if weights is None:
            weights = remember(self._weights, length, self._spline(math.log(length)))
        return weights

    def _pair(self, quantity: str, place: Place, column: int) -> tuple[float, float]:
        """The quantity at VGS columns column and column + 1."""
        prepared = self._prepare(quantity)
        j, k = place.vsb_index, place.vds_index
        unusable = prepared.unusable
        if unusable is not None and (unusable[j, k, column] or unusable[j, k, column + 1]):
            return tuple(self._nested(quantity, j, place.vsb_fraction, k, place.vds_fraction,
                                      place.spline, [column, column + 1]).tolist())
        pair = place.weights @ prepared.values[j:j + 2, k:k + 2, :, column:column + 2].reshape(-1, 2)
        if prepared.geometric:
            pair = np.exp(pair)
        return tuple(pair.tolist())

    def _figure_pair(self, figure: str, place: Place, column: int) -> tuple[float, float]:
        if figure in tables.QUANTITIES:
            return self._pair(figure, place, column)
        if figure == "ft":
            gm = self._pair("gm", place, column)
            cgg = self._pair("cgg", place, column)
            return divide(gm[0], 2 * math.pi * cgg[0]), divide(gm[1], 2 * math.pi * cgg[1])
        top, bottom = RATIOS[figure]
        numerator = self._pair(top, place, column)
        if bottom is None:
            return numerator
        denominator = self._pair(bottom, place, column)
        return divide(numerator[0], denominator[0]), divide(numerator[1], denominator[1])

    def _curve(self, quantity: str, place: Place) -> np.ndarray:
        """The quantity along the whole VGS axis."""
        curve = place.curves.get(quantity)
        if curve is not None:
            return curve
        prepared = self._prepare(quantity)
        j, k = place.vsb_index, place.vds_index
        curve = place.weights @ prepared.values[j:j + 2, k:k + 2].reshape(len(place.weights), -1)
        if prepared.geometric:
            curve = np.exp(curve)
        if prepared.unusable is not None:
            columns = np.flatnonzero(prepared.unusable[j, k])
            if columns.size:
                curve[columns] = self._nested(quantity, j, place.vsb_fraction, k,
                                              place.vds_fraction, place.spline, columns)
        place.curves[quantity] = curve
        return curve

    def _solve(self, branch: Branch, target, name: str) -> float:
        if type(target) is not float:
            target = number(self._name, name, target)
        if not math.isfinite(target) or target <= 0:
            raise TableError(f"{self._name}: {name} = {target!r} must be positive")
        if not branch.low <= target <= branch.high:
            raise TableError(
                f"{self._name}: {name} = {target:.4g} is outside the table's range "
                f"{branch.low:.4g} to {branch.high:.4g}")
        if branch.geometric:
            return float(np.interp(math.log(target), branch.values, branch.axis))
        return float(np.interp(target, branch.values, branch.axis))

    # Arrays of points

    def _read_array(self, figure: str, length, vgs, vds, vsb, gm_id):
        if gm_id is not None:
            vgs = self.vgs_at_gm_id(gm_id, length, vds, vsb)
        figure = figure.lower()
        if figure not in FIGURES:
            raise TableError(f"unknown figure {figure!r}")
        lengths, gates, drains, bulks = np.broadcast_arrays(
            array(self._name, "L", length), array(self._name, "VGS", vgs),
            array(self._name, "VDS", vds), array(self._name, "VSB", vsb))
        places = self._places_of(lengths.ravel(), drains.ravel(), bulks.ravel())
        column, fraction = VGS_AXIS.positions(self._name, gates.ravel())
        low, high = self._figure_pairs(figure, places, column)
        return finish(mix(low, high, fraction, figure in GEOMETRIC), lengths.shape)

    def _inverse_array(self, name: str, target, length, vds, vsb):
        targets, lengths, drains, bulks = np.broadcast_arrays(
            array(self._name, name, target), array(self._name, "L", length),
            array(self._name, "VDS", vds), array(self._name, "VSB", vsb))
        shape, targets = targets.shape, targets.ravel()
        places = self._places_of(lengths.ravel(), drains.ravel(), bulks.ravel())
        wrong = ~np.isfinite(targets) | ~(targets > 0)
        if wrong.any():
            raise TableError(f"{self._name}: {name} = {float(targets[wrong][0])!r} must be positive")

        # in chunks, since every point holds whole curves
        result = np.empty(targets.size)
        for start in range(0, targets.size, CHUNK):
            rows = slice(start, start + CHUNK)
            part = places.part(rows)
            if name == "gm/ID":
                with np.errstate(divide="ignore", invalid="ignore"):
                    curves = self._curves("gm", part) / self._curves("id", part)
                result[rows] = self._solve_many(curves, targets[rows], name, falling=True,
                                                geometric=False)
            else:
                result[rows] = self._solve_many(self._curves("id", part), targets[rows], name,
                                                falling=False, geometric=True)
        return finish(result, shape)

    def _places_of(self, lengths: np.ndarray, drains: np.ndarray, bulks: np.ndarray) -> Places:
        wrong = ~(lengths > 0) | ~np.isfinite(lengths)
        if wrong.any():
            raise TableError(f"{self._name}: L = {float(lengths[wrong][0])!r} must be a positive length")
        unique, inverse = np.unique(lengths, return_inverse=True)
        log_unique = np.asarray([math.log(length) for length in unique.tolist()])
        self._length_axis.positions(self._name, log_unique[inverse])
        vsb_index, b = VSB_AXIS.positions(self._name, bulks)
        vds_index, c = VDS_AXIS.positions(self._name, drains)
        spline = self._spline(log_unique)[inverse.ravel()]
        corners = np.stack([(1 - b) * (1 - c), (1 - b) * c, b * (1 - c), b * c], axis=1)
        weights = (corners[:, :, None] * spline[:, None, :]).reshape(len(b), 2, 2, -1)
        return Places(vsb_index, b, vds_index, c, spline, weights)

    def _pairs(self, quantity: str, places: Places, column: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        prepared = self._prepare(quantity)
        step = np.arange(2)
        j, k = places.vsb_index, places.vds_index
        block = prepared.values[j[:, None, None, None] + step[:, None, None],
                                k[:, None, None, None] + step[:, None], :,
                                column[:, None, None, None] + step]
        pairs = np.einsum("nstl,nstul->nu", places.weights, block)
        if prepared.geometric:
            pairs = np.exp(pairs)
        if prepared.unusable is not None:
            flagged = prepared.unusable[j[:, None], k[:, None], column[:, None] + step]
            points = np.flatnonzero(flagged.any(axis=1))
            for offset in step if points.size else ():
                pairs[points, offset] = self._nested(
                    quantity, j[points], places.vsb_fraction[points], k[points],
                    places.vds_fraction[points], places.spline[points], column[points] + offset)
        return pairs[:, 0], pairs[:, 1]

    def _figure_pairs(self, figure: str, places: Places, column: np.ndarray):
        if figure in tables.QUANTITIES:
            return self._pairs(figure, places, column)
        with np.errstate(divide="ignore", invalid="ignore"):
            if figure == "ft":
                gm = self._pairs("gm", places, column)
                cgg = self._pairs("cgg", places, column)
                return gm[0] / (2 * math.pi * cgg[0]), gm[1] / (2 * math.pi * cgg[1])
            top, bottom = RATIOS[figure]
            numerator = self._pairs(top, places, column)
            if bottom is None:
                return numerator
            denominator = self._pairs(bottom, places, column)
            return numerator[0] / denominator[0], numerator[1] / denominator[1]

    def _curves(self, quantity: str, places: Places) -> np.ndarray:
        """The quantity along the whole VGS axis at every point, one row a point."""
        prepared = self._prepare(quantity)
        j, k = places.vsb_index, places.vds_index
        curves = sum(np.einsum("nl,nlv->nv", places.weights[:, s, t], prepared.values[j + s, k + t])
                     for s in (0, 1) for t in (0, 1))
        if prepared.geometric:
            curves = np.exp(curves)
        if prepared.unusable is not None:
            points, columns = np.nonzero(prepared.unusable[j, k])
            if points.size:
                curves[points, columns] = self._nested(
                    quantity, j[points], places.vsb_fraction[points], k[points],
                    places.vds_fraction[points], places.spline[points], columns)
        return curves

    def _solve_many(self, curves: np.ndarray, targets: np.ndarray, name: str, falling: bool,
                    geometric: bool) -> np.ndarray:
        """The inverse read of Branch and _solve, one curve a row, all rows at once.

        Rows that are not finite, or that hold a current not above zero, take the one-point
        path, whose branch keeps the quirks of those cases.
        """
        count, size = curves.shape
        vgs = VGS_AXIS.points
        finite = np.isfinite(curves)
        if falling:
            start = np.argmax(np.where(finite, curves, -np.inf), axis=1)
            values, axis = curves[:, ::-1], vgs[::-1]
            end = size - 1 - start
        else:
            values, axis = curves, vgs
            end = np.full(count, size - 1)
        inside = np.arange(size) <= end[:, None]
        simple = finite.all(axis=1)
        if geometric:
            simple &= ((values > 0) | ~inside).all(axis=1)

        result = np.empty(count)
        for row in np.flatnonzero(~simple):
            branch = Branch(curves[row], falling, geometric)
            result[row] = self._solve(branch, float(targets[row]), name)

        # On a finite branch the running greatest value is what Branch keeps: every point
        # where it rises.
        rows = np.flatnonzero(simple)
        values, inside, end, targets = values[rows], inside[rows], end[rows], targets[rows]
        running = np.maximum.accumulate(np.where(inside, values, -np.inf), axis=1)
        low, high = values[:, 0], running[:, -1]
        outside = ~((low <= targets) & (targets <= high))
        if outside.any():
            n = np.flatnonzero(outside)[0]
            raise TableError(
                f"{self._name}: {name} = {targets[n]:.4g} is outside the table's range "
                f"{low[n]:.4g} to {high[n]:.4g}")
        kept = np.ones_like(inside)
        kept[:, 1:] = running[:, 1:] > running[:, :-1]
        if geometric:
            with np.errstate(divide="ignore"):
                running, targets = np.log(np.maximum(running, 0.0)), np.log(targets)

        # np.interp over the kept points, whose values rise strictly
        index = np.arange(size)
        last = (inside & (running <= targets[:, None])).sum(axis=1) - 1
        below = np.maximum.accumulate(np.where(kept & inside, index, 0), axis=1)
        below = np.take_along_axis(below, last[:, None], axis=1)[:, 0]
        above = np.minimum(last + 1, size - 1)
        x_below = np.take_along_axis(running, below[:, None], axis=1)[:, 0]
        x_above = np.take_along_axis(running, above[:, None], axis=1)[:, 0]
        y_below, y_above = axis[below], axis[above]
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = (y_above - y_below) / (x_above - x_below)
            between = slope * (targets - x_below) + y_below
        result[rows] = np.where((last < end) & (targets != x_below), between, y_below)
        return result
