"""Loop gain by Middlebrook's double injection: the control lines, the data file and its margin."""

from __future__ import annotations

import cmath
import math
from pathlib import Path

import numpy as np

from dowse import margins

DATA_NAME = "injection.txt"
COLUMNS = ("frequency", "tv_real", "tv_imag", "ti_real", "ti_imag")


class LoopSimError(ValueError):
    pass


# Middlebrook

def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios, T = (Tv·Ti - 1)/(Tv + Ti + 2)."""
    # Tv = -v(return)/v(forward), Ti = -i(return side into the cut)/i(cut into forward side)
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopSimError(f"Tv and Ti differ in shape: {tv.shape} and {ti.shape}")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise LoopSimError("Tv or Ti is not finite")

    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopSimError("Tv + Ti + 2 is zero, so the injections give no loop gain")
    loop = (tv * ti - 1) / denominator
    return complex(loop) if loop.ndim == 0 else loop


def injection_runs(sweep: str, tv: str, voltage: str, current: str, ti: str) -> list[str]:
    """Control lines of the two AC runs, voltage injection then current injection, and their data file."""
    return [
        sweep,
        f"let tv = {tv}",
        f"alter @{voltage}[acmag] = 0",
        f"alter @{current}[acmag] = 1",
        sweep,
        f"let ti = {ti}",
        "let tv_real = real(ac1.tv)",
        "let tv_imag = imag(ac1.tv)",
        "let ti_real = real(ti)",
        "let ti_imag = imag(ti)",
        "let points = length(ti)",
        'echo "points = $&points"',
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA_NAME} tv_real tv_imag ti_real ti_imag",
    ]


# Output

def read_injection(path: Path, points: int) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, Tv and Ti from the wrdata file, which must hold exactly points rows."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopSimError(f"{path}: {error}") from None
    if not lines:
        raise LoopSimError(f"{path}: empty")

    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise LoopSimError(f"{path}: columns {header}, expected {COLUMNS}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise LoopSimError(f"{path}: line {number} has {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopSimError(f"{path}: line {number} is not a row of numbers: {line.strip()!r}") from None
    if len(rows) != points:
        raise LoopSimError(f"{path}: {len(rows)} rows, ngspice reported {points} points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopSimError(f"{path}: values are not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopSimError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def sampled_margin(frequency: np.ndarray, loop: np.ndarray) -> margins.Margin:
    """Crossover and margin of a sampled loop gain, with every crossing of unity read."""
    if np.any(loop == 0):
        raise LoopSimError("loop gain is zero at some frequency")
    log_f = np.log(frequency)
    log_gain = np.log(np.abs(loop))
    phase = np.unwrap(np.angle(loop))

    # log gain and phase interpolated in log frequency
    def interpolated(f):
        x = np.log(f)
        return np.exp(np.interp(x, log_f, log_gain) + 1j * np.interp(x, log_f, phase))

    return margins.margin(interpolated, float(frequency[0]), float(frequency[-1]))


def closed_loop(frequency: np.ndarray, loop: np.ndarray, at_hz: float) -> tuple[float, float]:
    """The lag of H = T/(1 + T) at at_hz in degrees, and the peak of |H| over the sweep.

    With T2 this is the error of vc/v(IP) behind v(IP). The loop is interpolated in log gain and
    unwrapped phase over log frequency, as for the margins, and at_hz must lie inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise LoopSimError("the loop and its frequencies differ in length or hold one point")
    if not (np.all(np.isfinite(loop)) and np.all(np.isfinite(frequency))):
        raise LoopSimError("the loop gain is not finite")
    if np.any(loop == 0):
        raise LoopSimError("loop gain is zero at some frequency")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise LoopSimError(f"{at_hz:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    x = math.log(at_hz)
    log_f = np.log(frequency)
    value = np.exp(np.interp(x, log_f, np.log(np.abs(loop))) + 1j * np.interp(x, log_f, np.unwrap(np.angle(loop))))
    closed = value / (1 + value)
    return -math.degrees(cmath.phase(closed)), float(np.max(np.abs(loop / (1 + loop))))
