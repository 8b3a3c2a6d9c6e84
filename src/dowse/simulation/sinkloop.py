"""Margins of a loop cut with voltage and current injection, and the harmonics of a sink current, from the files that a sink deck wrote."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dowse.margins import LoopError
from dowse.simulation import distortion, loopdata, spice
from dowse.simulation.injection import LoopSimError, middlebrook, sampled_margin

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# The sink's harmonics are referred to the IP current's fundamental, over the last two periods
SIGNAL_HZ = 10e3
REFERENCE_A = 1.26e-6
HARMONICS = 9
PERIODS = 2


class SinkLoopError(Exception):
    pass


def read_ratio(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex ratio from the three columns that wrdata writes with wr_singlescale."""
    try:
        return loopdata.read_loop(path)
    except loopdata.LoopDataError as error:
        raise SinkLoopError(str(error)) from None


def loop_gain(tv_path: Path, ti_path: Path) -> tuple[np.ndarray, np.ndarray]:
    frequency, tv = read_ratio(tv_path)
    other, ti = read_ratio(ti_path)
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-9):
        raise SinkLoopError(f"{tv_path} and {ti_path} hold different frequencies")
    try:
        return frequency, middlebrook(tv, ti)
    except LoopSimError as error:
        raise SinkLoopError(str(error)) from None


def crossings(frequency: np.ndarray, values: np.ndarray, level: float) -> list[tuple[float, int]]:
    """Every crossing of level by values, as the frequency interpolated in log frequency and the
    index of the sample below it."""
    above = values >= level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = values[index], values[index + 1]
        share = (level - low) / (high - low)
        x = math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])
        found.append((math.exp(x), int(index)))
    return found


def margins(frequency: np.ndarray, loop: np.ndarray) -> dict[str, float]:
    """Least phase margin over every crossing of unity, read by the project's margin code, and
    least gain margin over every crossing of -180 degrees, with the phase unwrapped from the low
    end."""
    if not np.all(np.isfinite(loop)):
        raise SinkLoopError("the loop gain is not finite at some frequency")
    try:
        phase_margin = sampled_margin(frequency, loop)
    except (LoopError, LoopSimError) as error:
        raise SinkLoopError(str(error)) from None
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    turns = crossings(frequency, phase, -180.0)
    gain_margins = []
    for at, index in turns:
        share = math.log(at / frequency[index]) / math.log(frequency[index + 1] / frequency[index])
        gain_margins.append(-float(gain_db[index] + share * (gain_db[index + 1] - gain_db[index])))
    found = {"pm_deg": phase_margin.margin_deg, "fu_hz": phase_margin.worst_hz,
             "unity_crossings": float(phase_margin.count), "phase_crossings": float(len(turns))}
    if gain_margins:
        found["gm_db"] = min(gain_margins)
        found["f180_hz"] = turns[int(np.argmin(gain_margins))][0]
    return found


def thd_db(path: Path) -> float:
    """Harmonics 2 to 9 of the current in the two columns time and current, re REFERENCE_A."""
    data = np.array(spice.read_columns(path, 2, SinkLoopError))
    try:
        amplitudes = distortion.harmonics(data[:, 0], data[:, 1], SIGNAL_HZ, HARMONICS, PERIODS)
    except distortion.DistortionError as error:
        raise SinkLoopError(f"{path}: {error}") from None
    # A regulated sink's own fundamental is pA, so the file is checked by its DC current instead
    if not np.mean(data[:, 1]) > 0.1 * REFERENCE_A:
        raise SinkLoopError(f"{path}: the sink carries no current")
    rest = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if rest == 0:
        raise SinkLoopError(f"{path}: no harmonics at all, which no simulation gives")
    return 20 * math.log10(rest / REFERENCE_A)


def check_cut(folder: Path, item: str, present: bool = True) -> None:
    """The deck breaks the loop by rewriting a net in its flattened circuit; a rewrite that
    matched nothing would leave the loop closed and its curves meaningless."""
    name, _, text = item.partition("=")
    if not name or not text:
        raise SinkLoopError(f"expected FILE=TEXT, not {item!r}")
    try:
        circuit = (folder / name).read_text()
    except OSError as error:
        raise SinkLoopError(f"{folder / name}: {error.strerror or error}") from None
    if present and text not in circuit:
        raise SinkLoopError(f"{name} holds no {text!r}, so the loop was not cut")
    if not present and text in circuit:
        raise SinkLoopError(f"{name} still holds {text!r}, so the loop was not cut on every device")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dowse.simulation.sinkloop", description=__doc__.splitlines()[0])
    parser.add_argument("loops", nargs="*", metavar="NAME=TV,TI")
    parser.add_argument("--thd", action="append", default=[], metavar="NAME=FILE",
                        help="print NAME_thd_db of the current that the deck wrote to FILE")
    parser.add_argument("--cut", action="append", default=[], metavar="FILE=TEXT",
                        help="fail unless the circuit the deck ran after its cut, FILE, holds TEXT")
    parser.add_argument("--uncut", action="append", default=[], metavar="FILE=TEXT",
                        help="fail if the circuit after the cut, FILE, still holds TEXT")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    printed = []
    try:
        for item in args.cut:
            check_cut(folder, item)
        for item in args.uncut:
            check_cut(folder, item, present=False)
        for item in args.loops:
            name, _, files = item.partition("=")
            tv, _, ti = files.partition(",")
            if not NAME.match(name) or not tv or not ti:
                raise SinkLoopError(f"expected NAME=TV,TI, not {item!r}")
            frequency, loop = loop_gain(folder / tv, folder / ti)
            for key, value in margins(frequency, loop).items():
                printed.append(f"{name}_{key} = {value:.6g}")
        for item in args.thd:
            name, _, file = item.partition("=")
            if not NAME.match(name) or not file:
                raise SinkLoopError(f"expected NAME=FILE, not {item!r}")
            printed.append(f"{name}_thd_db = {thd_db(folder / file):.6g}")
        if not printed:
            raise SinkLoopError("nothing to read")
    except SinkLoopError as error:
        print(f"sinkloop: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
