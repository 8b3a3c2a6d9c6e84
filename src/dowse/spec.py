"""Design files: the block to size and the sizes picked by hand so far."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CMIM_PF_PER_UM2 = 1.5e-3
GRID_UM = 0.005


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class HandSizes:
    follower_w_um: float
    follower_l_um: float
    follower_fingers: int
    follower_well: str
    capacitor_units: int

    @property
    def follower_bulk(self) -> str:
        return "bw" if self.follower_well == "isolated" else "VSS"


@dataclass(frozen=True)
class DesignSpec:
    name: str
    m: int
    base_pf: float
    band_hz: tuple[float, float]
    vdd: float
    ibias_ua: float
    hand: HandSizes

    @property
    def ceq_pf(self) -> float:
        return (self.m + 1) * self.base_pf

    @property
    def unit_pf(self) -> float:
        return self.base_pf / self.hand.capacitor_units

    @property
    def cmim_side_um(self) -> float:
        """Side of one square cmim unit, on the 5 nm grid."""
        side = math.sqrt(self.unit_pf / CMIM_PF_PER_UM2)
        return round(side / GRID_UM) * GRID_UM


def _need(table: dict, key: str, kind, where: str):
    if key not in table:
        raise SpecError(f"{where}: '{key}' is missing")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SpecError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")
    if kind is float and not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' must be finite, not {value!r}")
    return value


def load(path: str | Path) -> DesignSpec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: {error}") from error

    block = data.get("block")
    hand = data.get("hand")
    if not isinstance(block, dict) or not isinstance(hand, dict):
        raise SpecError(f"{path}: needs the tables [block] and [hand]")
    if set(data) != {"block", "hand"}:
        raise SpecError(f"{path}: unknown top-level keys {sorted(set(data) - {'block', 'hand'})}")
    unknown = (set(block) - {"name", "m", "base_pf", "band_hz", "vdd", "ibias_ua"}) | (
        set(hand) - set(HandSizes.__dataclass_fields__))
    if unknown:
        raise SpecError(f"{path}: unknown keys {sorted(unknown)}")

    band = _need(block, "band_hz", list, "[block]")
    numbers = all(isinstance(f, (int, float)) and not isinstance(f, bool) and math.isfinite(f) for f in band)
    if len(band) != 2 or not numbers or not 0 < band[0] < band[1]:
        raise SpecError(f"[block]: band_hz must be two rising frequencies, not {band!r}")

    sizes = HandSizes(
        follower_w_um=_need(hand, "follower_w_um", float, "[hand]"),
        follower_l_um=_need(hand, "follower_l_um", float, "[hand]"),
        follower_fingers=_need(hand, "follower_fingers", int, "[hand]"),
        follower_well=_need(hand, "follower_well", str, "[hand]"),
        capacitor_units=_need(hand, "capacitor_units", int, "[hand]"),
    )
    spec = DesignSpec(
        name=_need(block, "name", str, "[block]"),
        m=_need(block, "m", int, "[block]"),
        base_pf=_need(block, "base_pf", float, "[block]"),
        band_hz=(float(band[0]), float(band[1])),
        vdd=_need(block, "vdd", float, "[block]"),
        ibias_ua=_need(block, "ibias_ua", float, "[block]"),
        hand=sizes,
    )

    if spec.m < 1:
        raise SpecError(f"[block]: m must be at least 1, not {spec.m}")
    for key in ("base_pf", "vdd", "ibias_ua"):
        if getattr(spec, key) <= 0:
            raise SpecError(f"[block]: {key} must be positive, not {getattr(spec, key)}")
    if not spec.name.isidentifier():
        raise SpecError(f"[block]: name must be a cell name, not {spec.name!r}")
    if sizes.follower_well not in ("isolated", "substrate"):
        raise SpecError(f"[hand]: follower_well is 'isolated' or 'substrate', not {sizes.follower_well!r}")
    if sizes.capacitor_units != 2:
        raise SpecError("[hand]: the 2 by 2 capacitor array needs capacitor_units = 2")
    if sizes.follower_fingers < 1 or sizes.follower_w_um <= 0 or sizes.follower_l_um < 0.13:
        raise SpecError("[hand]: follower sizes out of range")
    return spec
