"""First sizes of the core, picked by gm/ID at tt and read back at every corner."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import lru_cache

from dowse import kit, spec
from dowse.devices.lookup import Lookup
from dowse.devices.tables import TableError

SIZING_PROCESS = "tt"
SIZING_TEMP = 27.0
SIZING_VDS = 0.3


class CoreError(ValueError):
    pass


@lru_cache(maxsize=None)
def lookup(device: str, process: str, temp: float) -> Lookup:
    return Lookup.at(device, process, float(temp))


def lookups(corner: kit.Corner) -> dict[str, Lookup]:
    return {device: lookup(device, corner.process, corner.temp) for device in ("nmos", "pmos")}


@dataclass(frozen=True)
class Device:
    """A transistor with its total width and the current it carries at the DC point."""

    kind: str
    w_um: float
    l_um: float
    current: float

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise CoreError(f"unknown device kind {self.kind!r}")
        for name in ("w_um", "l_um", "current"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CoreError(f"{name} of a device must be positive, not {value!r}")

    @property
    def density(self) -> float:
        return self.current / self.w_um


@dataclass(frozen=True)
class Point:
    """Operating point of one device, in SI units and magnitudes."""

    vgs: float
    vdsat: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cdd: float


def operating_point(look: Lookup, device: Device, vds: float, vsb: float = 0.0) -> Point:
    """The device at its own current, VDS and VSB."""
    if look.device != device.kind:
        raise CoreError(f"{device.kind} device read from the {look.device} table")
    vgs = look.vgs_at_current(device.density, device.l_um, vds, vsb)
    read = {name: look(name, device.l_um, vgs=vgs, vds=vds, vsb=vsb)
            for name in ("vdsat", "gm", "gds", "gmb", "cgg", "cdd")}
    w = device.w_um
    return Point(vgs, read["vdsat"], read["gm"] * w, read["gds"] * w, read["gmb"] * w,
                 read["cgg"] * w, read["cdd"] * w)


def sized(kind: str, current: float, gm_id: float, l_um: float) -> Device:
    """A device of width set by gm/ID at tt, 27 C."""
    look = lookup(kind, SIZING_PROCESS, SIZING_TEMP)
    try:
        width = look.width(current, gm_id, l_um, SIZING_VDS)
    except TableError as error:
        raise CoreError(f"{kind} at gm/ID {gm_id:g} and L {l_um:g} um: {error}") from None
    return Device(kind, round(width, 2), l_um, current)


@dataclass(frozen=True)
class Stage:
    """An input stage of A1 or A2: an NMOS pair, a PMOS pair or both."""

    kind: str
    nmos_pair: Device | None = None
    pmos_pair: Device | None = None
    nmos_tail: Device | None = None
    pmos_tail: Device | None = None
    nmos_fold: Device | None = None
    pmos_fold: Device | None = None

    KINDS = ("nmos", "pmos", "complementary", "constant_gm")

    def __post_init__(self):
        if self.kind not in self.KINDS:
            raise CoreError(f"input stage is one of {self.KINDS}, not {self.kind!r}")
        if self.kind != "pmos" and (self.nmos_pair is None or self.nmos_tail is None
                                    or self.pmos_fold is None):
            raise CoreError(f"a {self.kind} stage needs an NMOS pair, its tail and the PMOS fold")
        if self.kind != "nmos" and (self.pmos_pair is None or self.pmos_tail is None
                                    or self.nmos_fold is None):
            raise CoreError(f"a {self.kind} stage needs a PMOS pair, its tail and the NMOS fold")

    @property
    def has_nmos(self) -> bool:
        return self.kind != "pmos"

    @property
    def has_pmos(self) -> bool:
        return self.kind != "nmos"


@dataclass(frozen=True)
class Sink:
    """A regulated cascode sink: bottom device held at bottom_vds by a booster of gain."""

    bottom: Device
    cascode: Device
    gain: float = 1000.0
    bottom_vds: float = 0.1


@dataclass(frozen=True)
class CoreSizes:
    m: int
    base_f: float
    ib: float
    ik: float
    follower: Device
    follower_well: str
    ix: Device
    m3: Device
    level_shift: Device
    ip_sink: Sink
    vc_sink: Sink
    buffer: Device
    mirror: Device
    mirror_cascode: Device
    in_source: Sink
    stages: dict[str, Stage] = field(default_factory=dict)


# First sizes

IB = 0.4e-6
IK = 0.4e-6
STAGE_TAIL = 1.0e-6
BUFFER_CURRENT = 1.0e-6


def stage(kind: str, tail: float = STAGE_TAIL) -> Stage:
    half = tail / 2
    fold = tail
    return Stage(
        kind,
        nmos_pair=sized("nmos", half, 24, 1.0) if kind != "pmos" else None,
        pmos_pair=sized("pmos", half, 24, 1.0) if kind != "nmos" else None,
        nmos_tail=sized("nmos", tail, 15, 2.0) if kind != "pmos" else None,
        pmos_tail=sized("pmos", tail, 15, 2.0) if kind != "nmos" else None,
        nmos_fold=sized("nmos", fold, 15, 2.0) if kind != "nmos" else None,
        pmos_fold=sized("pmos", fold, 15, 2.0) if kind != "pmos" else None,
    )


def first_sizes(design: spec.DesignSpec, ib: float = IB, ik: float = IK,
                buffer_current: float = BUFFER_CURRENT) -> CoreSizes:
    m = design.m
    hand = design.hand
    if not ib > 0 or not ik > 0:
        raise CoreError(f"IB and Ik must be positive, not {ib!r} and {ik!r}")
    ix = (m + 1) * (ib + ik)
    fold_current = (m + 1) * ik
    follower = Device("nmos", hand.follower_w_um, hand.follower_l_um, ib)
    return CoreSizes(
        m=m,
        base_f=design.base_pf * 1e-12,
        ib=ib,
        ik=ik,
        follower=follower,
        follower_well=hand.follower_well,
        ix=sized("pmos", ix, 18, 2.0),
        m3=sized("pmos", fold_current, 20, 1.0),
        level_shift=sized("nmos", fold_current, 20, 1.0),
        ip_sink=Sink(sized("nmos", fold_current, 15, 4.0), sized("nmos", fold_current, 20, 4.0)),
        vc_sink=Sink(sized("nmos", ib, 15, 4.0), sized("nmos", ib, 20, 4.0)),
        buffer=sized("pmos", buffer_current, 15, 1.0),
        mirror=sized("nmos", ik, 15, 4.0),
        mirror_cascode=sized("nmos", ik, 20, 4.0),
        in_source=Sink(sized("pmos", fold_current, 18, 2.0), sized("pmos", fold_current, 18, 2.0),
                       bottom_vds=0.2),
        stages={kind: stage(kind) for kind in Stage.KINDS},
    )
