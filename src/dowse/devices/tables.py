"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice from the kit's models."""

from __future__ import annotations

import hashlib
import os
import resource
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dowse import kit
from dowse.simulation import raw, spice

# Grid
L_UM = (0.13, 0.2, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
VSB_V = (0.0, 0.15, 0.3, 0.45, 0.6, 0.8, 1.0)
VDS_V = (0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.32)
VGS_STEPS = 133
VGS_V = tuple(round(0.01 * step, 2) for step in range(VGS_STEPS))
AXES = {"l": L_UM, "vsb": VSB_V, "vds": VDS_V, "vgs": VGS_V}

# Currents and capacitances per um scale with the finger count but not exactly with the finger
# width, so every table is swept at one finger of this width.
FINGER_UM = 2.0

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
PER_UM = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")
SWEEPS = tuple(
    [(process, temp) for process in ("tt", "ss", "ff") for temp in (-40, 27, 125)]
    + [(process, temp) for process in ("sf", "fs") for temp in (-40, 125)]
)

# Operating-point values read from the PSP instance. Its cgg, cgs, cgd and cdd are intrinsic,
# so the overlap and drain junction parts are added on reading.
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth",
         "vdss")
KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)
RAW_NAME = "sweep.raw"
PROJECT_ROOT = Path(__file__).resolve().parents[3]


class TableError(Exception):
    pass


@dataclass
class Table:
    device: str
    process: str
    temp: float
    data: dict[str, np.ndarray]

    @property
    def name(self) -> str:
        return file_name(self.device, self.process, self.temp)[:-4]


# Names and places

def temp_text(temp: float) -> str:
    value = int(round(temp))
    return f"m{-value}" if value < 0 else str(value)


def file_name(device: str, process: str, temp: float) -> str:
    return f"{device}_{process}_{temp_text(temp)}.npz"


def kit_version(name: str = kit.KIT) -> str:
    """The kit's version as the tables see it: a digest of the model files and of the sweep."""
    digest = hashlib.sha256()
    root = kit.kit_root(name)
    for name in KIT_FILES:
        path = root / name
        if not path.is_file():
            raise TableError(f"kit file {path} does not exist")
        digest.update(name.encode())
        digest.update(path.read_bytes())

    # A change to the sweep or the fit makes a new version too, so no stale table is read.
    for source in ("tables.py", "mismatch.py"):
        digest.update((Path(__file__).parent / source).read_bytes())
    return f"{kit.KIT}-{digest.hexdigest()[:12]}"


def default_folder(name: str = kit.KIT) -> Path:
    base = Path(os.environ.get("DOWSE_TABLES", PROJECT_ROOT / "build" / "tables"))
    return base / kit_version(name)


# Deck

def deck(device: str, process: str, temp: float) -> str:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}")
    if process not in kit.MOS_PROCESSES:
        raise TableError(f"unknown process corner {process!r}")

    # The PMOS deck mirrors every voltage, and its PSP values come out as magnitudes.
    sign = 1 if device == "nmos" else -1
    model = DEVICES[device]
    lines = [
        f"* {model} gm/ID sweep, {process}, {temp_text(temp)} C",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS_V[0]:g}",
    ]
    for j, vsb in enumerate(VSB_V):
        lines.append(f"vb{j} b{j} 0 {-sign * vsb:g}")

    # one instance per L and VSB, all on the same gate and drain
    names = []
    for i, length in enumerate(L_UM):
        for j in range(len(VSB_V)):
            names.append(f"x{i}_{j}")
            lines.append(f"x{i}_{j} d g 0 b{j} {model} w={FINGER_UM:g}u l={length:g}u ng=1")

    saves = [f"@n.{name}.n{model}[{value}]" for name in names for value in SAVED]
    lines += [".control", "set filetype=binary", "set appendwrite", f"shell rm -f {RAW_NAME}"]
    for start in range(0, len(saves), 20):
        lines.append("save " + " ".join(saves[start:start + 20]))
    lines += [
        "foreach vds " + " ".join(f"{sign * vds:g}" for vds in VDS_V),
        "  alter vd dc=$vds",
        f"  dc vg 0 {sign * VGS_V[-1]:g} {sign * 0.01:g}",
        f"  write {RAW_NAME}",
        "  destroy",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def assemble(plots: list[dict[str, np.ndarray]], device: str, process: str, temp: float) -> Table:
    """Arrays indexed (L, VSB, VDS, VGS) from the ten plots of one sweep."""
    model = DEVICES[device]
    if len(plots) != len(VDS_V):
        raise TableError(f"{device} {process} {temp}: {len(plots)} plots, expected {len(VDS_V)}")

    shape = (len(L_UM), len(VSB_V), len(VDS_V), VGS_STEPS)
    data = {quantity: np.empty(shape, dtype=np.float32) for quantity in QUANTITIES}
    for k, plot in enumerate(plots):
        sweep = next(iter(plot.values()))
        if len(sweep) != VGS_STEPS or not np.allclose(np.abs(sweep), VGS_V, atol=1e-6):
            raise TableError(f"{device} {process} {temp}: VGS sweep {k} does not match the grid")
        for i in range(len(L_UM)):
            for j in range(len(VSB_V)):
                prefix = f"@n.x{i}_{j}.n{model}"
                try:
                    value = {name: plot[f"{prefix}[{name}]"] for name in SAVED}
                except KeyError as error:
                    raise TableError(f"{device} {process} {temp}: no vector {error}") from None
                totals = {
                    "id": value["ids"], "gm": value["gm"], "gds": value["gds"],
                    "gmb": value["gmb"],
                    "cgg": value["cgg"] + value["cgsol"] + value["cgdol"],
                    "cgs": value["cgs"] + value["cgsol"],
                    "cgd": value["cgd"] + value["cgdol"],
                    "cdd": value["cdd"] + value["cgdol"] + value["cjd"],
                    "vth": value["vth"], "vdsat": value["vdss"],
                }
                for quantity, values in totals.items():
                    scale = FINGER_UM if quantity in PER_UM else 1.0
                    data[quantity][i, j, k, :] = values / scale

    for quantity, values in data.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{device} {process} {temp}: {quantity} holds non-finite values")
    return Table(device, process, float(temp), data)


# Files

def save(table: Table, folder: Path, version: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / file_name(table.device, table.process, table.temp)
    partial = path.with_suffix(".part.npz")
    np.savez(partial, **table.data,
             **{f"axis_{name}": np.asarray(values) for name, values in AXES.items()},
             device=table.device, process=table.process, temp=table.temp, version=version,
             finger_um=FINGER_UM)
    partial.replace(path)
    return path


def load(device: str, process: str, temp: float, folder: Path | None = None) -> Table:
    folder = default_folder() if folder is None else Path(folder)
    path = folder / file_name(device, process, temp)
    if not path.is_file():
        raise TableError(f"table {path} is missing; run 'make tables'")
    try:
        with np.load(path, allow_pickle=False) as stored:
            content = {key: stored[key] for key in stored.files}
    except Exception as error:
        raise TableError(f"table {path} cannot be read: {error}") from None

    shape = (len(L_UM), len(VSB_V), len(VDS_V), VGS_STEPS)
    for key in QUANTITIES:
        if key not in content:
            raise TableError(f"table {path} has no {key!r}")
        if content[key].shape != shape or content[key].dtype != np.float32:
            raise TableError(f"table {path}: {key!r} is {content[key].dtype} {content[key].shape}")
        if not np.all(np.isfinite(content[key])):
            raise TableError(f"table {path}: {key!r} holds non-finite values")
    for name, values in AXES.items():
        axis = content.get(f"axis_{name}")
        if axis is None or axis.shape != (len(values),) or not np.allclose(axis, values):
            raise TableError(f"table {path} was swept on another {name} grid")
    meta = (str(content.get("device")), str(content.get("process")), float(content.get("temp", np.nan)))
    if meta != (device, process, float(temp)):
        raise TableError(f"table {path} holds {meta}, not {(device, process, float(temp))}")
    return Table(device, process, float(temp), {key: content[key] for key in QUANTITIES})


# Sweep

def sweep_one(device: str, process: str, temp: float, run_folder: Path) -> Table:
    if run_folder.exists():
        shutil.rmtree(run_folder)
    spice.run(deck(device, process, temp), run_folder, [])
    try:
        plots = raw.read(run_folder / RAW_NAME)
    except raw.RawError as error:
        raise TableError(str(error)) from None
    table = assemble(plots, device, process, temp)
    (run_folder / RAW_NAME).unlink()
    return table


def jobs_default() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def build(folder: Path, jobs: int) -> dict:
    """Sweeps every table that is missing or unreadable in folder; returns the index."""
    version = folder.name
    wanted = [(device, process, temp) for device in DEVICES for process, temp in SWEEPS]
    todo = []
    for entry in wanted:
        try:
            load(*entry, folder=folder)
        except TableError:
            todo.append(entry)

    def work(entry):
        device, process, temp = entry
        table = sweep_one(device, process, temp, folder / "run" / file_name(*entry)[:-4])
        save(table, folder, version)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(work, todo))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    index = {
        "version": version,
        "tables": [file_name(*entry) for entry in wanted],
        "swept": len(todo),
        "jobs": jobs,
        "points": len(todo) * len(L_UM) * len(VSB_V) * len(VDS_V) * VGS_STEPS,
        "wall_s": round(time.monotonic() - start, 1),
        "ngspice_cpu_s": round((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), 1),
        "bytes": sum((folder / file_name(*entry)).stat().st_size for entry in wanted),
    }
    return index


def prune(folder: Path) -> None:
    """Removes the tables of other versions beside folder, to keep the build folder small."""
    if not folder.parent.is_dir():
        return
    for other in folder.parent.glob(f"{kit.KIT}-*"):
        if other.is_dir() and other.name != folder.name:
            shutil.rmtree(other)
