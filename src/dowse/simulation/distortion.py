"""Total harmonic distortion of a sampled periodic waveform."""

from __future__ import annotations

import math

import numpy as np


class DistortionError(ValueError):
    pass


def harmonics(time, values, frequency: float, count: int = 9, periods: int = 2,
              points: int = 4096) -> np.ndarray:
    """Amplitudes of the fundamental and its harmonics up to count, over the last periods.

    The waveform is resampled on a uniform grid over exactly that many periods, so each harmonic
    falls on one bin of the transform.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise DistortionError("time and values must be two equal rows of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DistortionError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise DistortionError("time must rise")
    if not (frequency > 0 and math.isfinite(frequency)) or periods < 1 or count < 2:
        raise DistortionError(f"no harmonics at {frequency!r} Hz over {periods} periods")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise DistortionError(f"the run covers {time[-1] - time[0]:.3g} s, less than {periods} periods")
    if count * periods >= points // 2:
        raise DistortionError(f"{points} points cannot hold harmonic {count}")

    grid = time[-1] - span + np.arange(points) * span / points
    spectrum = np.fft.rfft(np.interp(grid, time, values)) / points * 2
    return np.abs(spectrum[[periods * order for order in range(1, count + 1)]])


def thd_db(time, values, frequency: float, count: int = 9, periods: int = 2) -> float:
    amplitudes = harmonics(time, values, frequency, count, periods)
    if amplitudes[0] <= 0:
        raise DistortionError("the fundamental is zero")
    rest = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if rest == 0:
        return -math.inf
    return 20 * math.log10(rest / amplitudes[0])
