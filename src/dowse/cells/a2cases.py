"""A2 with a fixed offset on one device: its term, the THD of the M2 current, and the well current."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dowse import kit, spec
from dowse.cells import a2
from dowse.devices import mismatch
from dowse.equations import loops
from dowse.simulation import distortion, spice

NETLISTS = Path("build/netlist")
LEVEL_FRACTION = 0.3462
PEAK_V = 0.2
SIGNAL_HZ = 10e3
PERIODS = 5
STEP_S = 50e-9
THD_LIMIT_DB = -40.0
DEVICE = re.compile(r"^[A-Z][A-Z0-9_]*$")


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    """An offset in series with one device's gate, in the cell's own device names."""

    name: str
    device: str
    offset_mv: float


def load_case(path: Path) -> Case:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from None
    if set(data) != {"device", "offset_mv"}:
        raise CaseError(f"{path}: keys {sorted(data)}, expected device and offset_mv")
    device, offset = data["device"], data["offset_mv"]
    if not isinstance(device, str) or not DEVICE.match(device):
        raise CaseError(f"{path}: device {device!r} is not a device name")
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset) \
            or not 0 < abs(offset) <= 50:
        raise CaseError(f"{path}: offset_mv {offset!r} is not an offset of 50 mV at most")
    return Case(Path(path).stem, device, float(offset))


def load_cases(folder: Path) -> list[Case]:
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise CaseError(f"no cases in {folder}")
    return [load_case(path) for path in paths]


# Copies of the cells with a probe or an offset added

def with_offset(text: str, device: str, volts: float) -> str:
    """The A2 netlist with a source of volts in series with the gate of device."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [f"X{device}"]]
    if len(found) != 1:
        raise CaseError(f"{len(found)} lines for device {device} in the A2 netlist")
    index = found[0]
    fields = lines[index].split()
    gate = fields[2]
    fields[2] = f"offset_{device.lower()}"
    lines[index:index + 1] = [f"Voffset_{device.lower()} {fields[2]} {gate} {volts:.6g}", " ".join(fields)]
    return "\n".join(lines) + "\n"


def with_well_meter(text: str) -> str:
    """The A2 netlist with a zero-volt source between the net nw and every bulk on it."""
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] and fields[0].startswith("XM") and len(fields) > 5 and fields[4] == "nw":
            fields[4] = "nw_meter"
            line = " ".join(fields)
            count += 1
        if fields[:1] == [".ends"]:
            lines.append("Vwell nw nw_meter 0")
        lines.append(line)
    if not count:
        raise CaseError("no device of the A2 netlist has its bulk on nw")
    return "\n".join(lines) + "\n"


def split_followers(text: str) -> str:
    """The follower row with the M2 units' drains on a port x2 of their own."""
    lines = []
    units = 0
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            if fields[1] != "capmult_followers" or fields[3] != "x":
                raise CaseError(f"unexpected follower cell header: {line}")
            fields[1] = "capmult_followers_split"
            fields.insert(4, "x2")
            line = " ".join(fields)
        elif fields[:1] and re.match(r"^XM2_\d+$", fields[0]):
            if fields[1] != "x":
                raise CaseError(f"M2 unit without its drain on x: {line}")
            fields[1] = "x2"
            line = " ".join(fields)
            units += 1
        elif fields[:1] == [".ends"]:
            line = ".ends capmult_followers_split"
        lines.append(line)
    if not units:
        raise CaseError("no M2 unit in the follower netlist")
    return "\n".join(lines) + "\n"


def cell_text(folder: Path, name: str) -> str:
    path = Path(folder) / f"{name}.spice"
    try:
        return path.read_text()
    except OSError as error:
        raise CaseError(f"{path}: {error.strerror or error}") from None


# Runs

def term(case: Case | None, corner_name: str, folder: Path, netlists: Path = NETLISTS) -> dict[str, float]:
    """The a2term bench with the case's offset, or none."""
    text = cell_text(netlists, a2.CELL)
    if case is not None:
        text = with_offset(text, case.device, case.offset_mv * 1e-3)
    cells = [Path(netlists) / f"{name}.spice" for name in ("capmult_followers", "capmult_caps", a2.RC_CELL)]
    return a2.simulate_term(corner_name, cells, Path(folder), cell_text=text)


def thd_deck(corner_name: str, followers: str, caps: str, rc: str, amplifier: str) -> str:
    corner = kit.CORNERS[corner_name]
    vdd = corner.vdd
    level = LEVEL_FRACTION * vdd
    half = vdd / 2
    stop = PERIODS / SIGNAL_HZ
    return "\n".join([
        "* A2 with a fixed offset: THD of the M2 current at 10 kHz and 200 mV peak",
        *kit.model_lines(corner), f".temp {corner.temp:g}",
        ".option reltol=1e-5 vntol=1e-10 abstol=1e-14 itl1=500 itl2=500 itl4=100",
        split_followers(followers), caps, rc, amplifier,
        f"VDD VDD 0 {vdd:g}",
        f"Vip ip 0 SIN({level:.6g} {PEAK_V:g} {SIGNAL_HZ:g})",
        # A1 as a smooth clamp, so the transient sees no corner
        f"Bg g 0 V = {half:g} + {half:g} * tanh((0.7 - {half:g} + 1e4 * (v(ip) - v(vc))) / {half:g})",
        "IB vc 0 0.4u", "IBR vr 0 0.4u",
        f"Vx x 0 {vdd - 0.2:g}", f"Vx2 x2 0 {vdd - 0.2:g}", f"Vxr xr 0 {vdd - 0.2:g}",
        "XF g x x2 xr vc s2 vr vc VDD 0 capmult_followers_split",
        "XC vc vr 0 capmult_caps", f"XR s2 VDD 0 {a2.RC_CELL}",
        "Ibias VDD ib 0.25u", f"XA vc s2 s2 ib VDD 0 {a2.CELL}",
        f".nodeset v(vc)={level:.6g} v(s2)={level:.6g}",
        ".control", "option method=gear", f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
        "let im2 = -i(vx2)", "set wr_singlescale", "wrdata m2.dat im2", ".endc", ".end", ""])


def thd(case: Case | None, corner_name: str, folder: Path, netlists: Path = NETLISTS) -> float:
    """THD in dB of the M2 row's current over the last two periods."""
    amplifier = cell_text(netlists, a2.CELL)
    if case is not None:
        amplifier = with_offset(amplifier, case.device, case.offset_mv * 1e-3)
    deck = thd_deck(corner_name, cell_text(netlists, "capmult_followers"), cell_text(netlists, "capmult_caps"),
                    cell_text(netlists, a2.RC_CELL), amplifier)
    spice.run(deck, Path(folder), ())
    data = np.array(spice.read_columns(Path(folder) / "m2.dat", 2, CaseError))
    return distortion.thd_db(data[:, 0], data[:, 1], SIGNAL_HZ)


def well_deck(corner_name: str, followers: str, caps: str, rc: str, amplifier: str) -> str:
    corner = kit.CORNERS[corner_name]
    vdd = corner.vdd
    level = LEVEL_FRACTION * vdd
    lines = ["* A2's well: its current and its forward bias at three levels",
             *kit.model_lines(corner), f".temp {corner.temp:g}", followers, caps, rc, amplifier,
             f"VDD VDD 0 {vdd:g}"]
    levels = (level - PEAK_V, level, level + PEAK_V)
    for index, value in enumerate(levels, 1):
        lines += [f"Vip{index} ip{index} 0 {value:.6g}",
                  f"Bg{index} g{index} 0 V = max(min(0.7 + 1e4 * (v(ip{index}) - v(vc{index})), {vdd:g}), 0)",
                  f"IB{index} vc{index} 0 0.4u", f"IBR{index} vr{index} 0 0.4u",
                  f"Vx{index} x{index} 0 {vdd - 0.2:g}", f"Vxr{index} xr{index} 0 {vdd - 0.2:g}",
                  f"XF{index} g{index} x{index} xr{index} vc{index} s2{index} vr{index} vc{index} VDD 0 "
                  "capmult_followers",
                  f"XC{index} vc{index} vr{index} 0 capmult_caps", f"XR{index} s2{index} VDD 0 {a2.RC_CELL}",
                  f"Ibias{index} VDD ib{index} 0.25u",
                  f"XA{index} vc{index} s2{index} s2{index} ib{index} VDD 0 {a2.CELL}"]
    lines.append(".nodeset " + " ".join(f"v(vc{index})={value:.6g} v(s2{index})={value:.6g}"
                                        for index, value in enumerate(levels, 1)))
    lines += [".control", "op"]
    for index in range(1, 4):
        lines += [f"let well{index} = -i(v.xa{index}.vwell) * 1e9", f'echo "well_na_{index} = $&well{index}"',
                  f"let bias{index} = (v(xa{index}.tp) - v(xa{index}.nw)) * 1e3",
                  f'echo "bias_mv_{index} = $&bias{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


WELL_FIGURES = tuple(f"{name}_{index}" for index in range(1, 4) for name in ("well_na", "bias_mv"))


def well(corner_name: str, folder: Path, netlists: Path = NETLISTS) -> dict[str, float]:
    """Current out of the pair's well into nw, in nA, and the pair's forward bias tp - nw, in mV."""
    deck = well_deck(corner_name, cell_text(netlists, "capmult_followers"), cell_text(netlists, "capmult_caps"),
                     cell_text(netlists, a2.RC_CELL), with_well_meter(cell_text(netlists, a2.CELL)))
    return spice.run(deck, Path(folder), WELL_FIGURES)


# Sensitivity of the term to each matched device

MATCHED = (("MPA_1", "MPB_1"), ("MN3", "MN4"), ("MP3", "MP4"), ("MN5", "MN6"), ("MP5", "MP6"),
           ("MGNA", "MGNB"), ("MGPA", "MGPB"), ("MGNA_L", "MGNB_L"), ("MGPA_L", "MGPB_L"))
PROBE_MV = 2.0


def pair_sigma_mv(sizes: a2.A2Sizes, device: str, units: int) -> float:
    """Pelgrom sigma of the threshold difference between two matched devices, in mV."""
    avt = {kind: coefficient for kind, (coefficient, _) in mismatch.load().items()}
    part = sizes.part(device)
    return avt[part.device.kind] * math.sqrt(2 / (part.width * units * part.device.l_um)) * 1e3


def sensitivities(sizes: a2.A2Sizes, corner_name: str, work: Path, netlists: Path = NETLISTS) -> list[tuple]:
    """The term for PROBE_MV on the second device of each matched pair, over the term with none,
    and that change scaled to one Pelgrom sigma of the pair's threshold difference."""
    base = term(None, corner_name, work / f"sense_{corner_name}_none", netlists)["a2_term_ns"]
    rows = []
    for first, second in MATCHED:
        units = 2 if first.endswith("_1") else 1
        found = term(Case(second, second, PROBE_MV), corner_name, work / f"sense_{corner_name}_{second}",
                     netlists)["a2_term_ns"] - base
        sigma = pair_sigma_mv(sizes, first, units)
        rows.append((second, found, sigma, found * sigma / PROBE_MV))
    return rows


# Report

TERM_CORNERS = ("tt", "slow_cold")
THD_CORNER = "slow_cold"


def term_holds(term_ns: float) -> bool:
    """The A2 term at 100 Hz within its share of the conductance at IP, of either sign."""
    return abs(term_ns) <= loops.IP_SHARES["a2"] * 1e9


def thd_holds(thd_db: float) -> bool:
    return thd_db <= THD_LIMIT_DB


def report(cases: list[Case], work: Path, netlists: Path = NETLISTS, sizes: a2.A2Sizes | None = None,
           out=None) -> int:
    out = out or sys.stdout
    share = loops.IP_SHARES["a2"] * 1e9
    print(f"{'case':12s} {'device':7s} {'mV':>5s} " + " ".join(f"{'term ' + name + ' nS':>18s}" for name in TERM_CORNERS)
          + f" {'THD ' + THD_CORNER + ' dB':>18s}  holds", file=out)
    for case in [None, *cases]:
        name = case.name if case else "none"
        terms = [term(case, corner, work / f"{name}_term_{corner}", netlists)["a2_term_ns"] for corner in TERM_CORNERS]
        distortion_db = thd(case, THD_CORNER, work / f"{name}_thd", netlists)
        holds = all(term_holds(value) for value in terms) and thd_holds(distortion_db)
        print(f"{name:12s} {case.device if case else '-':7s} {case.offset_mv if case else 0:5.1f} "
              + " ".join(f"{value:18.3f}" for value in terms) + f" {distortion_db:18.1f}  {'yes' if holds else 'no'}",
              file=out)
    print(f"A case holds when the A2 term at 100 Hz stays within its {share:g} nS share at "
          f"{' and '.join(TERM_CORNERS)} and the M2 current's THD at {THD_CORNER} is at most {THD_LIMIT_DB:g} dB",
          file=out)
    print(f"{'corner':13s} " + " ".join(f"{'well nA ' + side:>12s}" for side in ("low", "mid", "high"))
          + " " + " ".join(f"{'bias mV ' + side:>12s}" for side in ("low", "mid", "high")), file=out)
    for corner in kit.CORNERS:
        found = well(corner, work / f"well_{corner}", netlists)
        print(f"{corner:13s} " + " ".join(f"{found[f'well_na_{index}']:12.2f}" for index in range(1, 4)) + " "
              + " ".join(f"{found[f'bias_mv_{index}']:12.1f}" for index in range(1, 4)), file=out)
    if sizes is None:
        return 0
    for corner in TERM_CORNERS:
        rows = sensitivities(sizes, corner, work, netlists)
        print(f"{corner}: A2 term for {PROBE_MV:g} mV on one device of each matched pair, and scaled to one sigma",
              file=out)
        print(f"{'device':8s} {'nS':>8s} {'sigma mV':>9s} {'nS at sigma':>12s}", file=out)
        for device, found, sigma, scaled in rows:
            print(f"{device:8s} {found:8.3f} {sigma:9.2f} {scaled:12.3f}", file=out)
        total = math.sqrt(sum(row[3] ** 2 for row in rows))
        print(f"{corner}: root sum of squares {total:.3f} nS", file=out)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dowse a2cases", description=__doc__.splitlines()[0])
    parser.add_argument("cases", type=Path, help="folder of case files")
    parser.add_argument("--work", type=Path, default=Path("build/a2cases"), help="run folders")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--design", type=Path, help="the design file, for the sensitivity of the term to each device")
    args = parser.parse_args(argv)
    try:
        sizes = a2.design_sizes(spec.load(args.design)) if args.design else None
        return report(load_cases(args.cases), args.work, args.netlists, sizes)
    except (CaseError, spice.SpiceError, distortion.DistortionError, kit.KitError, spec.SpecError,
            a2.A2Error) as error:
        print(f"dowse a2cases: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
