"""Crossings of unity and phase margins of a loop gain, modelled or sampled."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    frequency_hz: float
    margin_deg: float
    falling: bool


@dataclass(frozen=True)
class Margin:
    """A loop's crossings of unity, read from the low end.

    crossover_hz is the first crossing, the loop's unity-gain frequency. margin_deg is the least
    margin over every crossing, and worst_hz the crossing that has it.
    """

    crossover_hz: float
    margin_deg: float
    crossings: tuple[Crossing, ...] = ()

    @property
    def count(self) -> int:
        return max(1, len(self.crossings))

    @property
    def worst_hz(self) -> float:
        if not self.crossings:
            return self.crossover_hz
        return min(self.crossings, key=lambda crossing: crossing.margin_deg).frequency_hz

    def describe(self) -> str:
        """One line for a report, which names every crossing when there is more than one."""
        text = f"{self.margin_deg:.1f} deg at {self.worst_hz / 1e6:.3g} MHz"
        if self.count > 1:
            listed = ", ".join(f"{c.margin_deg:.1f} deg at {c.frequency_hz / 1e6:.3g} MHz"
                               for c in self.crossings)
            text += f", least of {self.count} crossings of unity ({listed})"
        return text


def margin(loop, low_hz: float = 1.0, high_hz: float = 1e10, points: int = 4001) -> Margin:
    """Every crossing of unity of a loop gain given as a function of frequency.

    The margin at each crossing is 180 degrees plus the phase unwrapped from the low end, so a lag
    past 180 degrees reads as such, and the least of them is the loop's margin. A loop that is
    below unity at the low end, never crosses or is not finite raises.
    """
    if not (0 < low_hz < high_hz) or not math.isfinite(high_hz):
        raise LoopError(f"no band from {low_hz!r} to {high_hz!r} Hz")
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    values = np.asarray(loop(frequency), dtype=complex)
    gain = np.abs(values)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)):
        raise LoopError("loop gain is not finite")
    if np.any(gain == 0):
        raise LoopError("loop gain is zero at some frequency")
    above = gain >= 1
    if not above[0]:
        raise LoopError(f"loop gain is below unity at {low_hz:g} Hz, so it has no crossover")
    indices = np.nonzero(above[:-1] != above[1:])[0]
    if len(indices) == 0:
        raise LoopError(f"loop gain does not cross unity between {low_hz:g} and {high_hz:g} Hz")

    phase = np.unwrap(np.angle(values))
    crossings = []
    for index in indices:
        low, high = math.log(frequency[index]), math.log(frequency[index + 1])
        gain_low, gain_high = math.log(gain[index]), math.log(gain[index + 1])

        # A crossing that falls on a sample leaves no change of sign to bracket.
        if gain_low * gain_high >= 0:
            at = float(frequency[index] if abs(gain_low) <= abs(gain_high) else frequency[index + 1])
        else:
            at = math.exp(brentq(lambda x: math.log(abs(complex(loop(math.exp(x))))), low, high,
                                 xtol=1e-9))

        # phase carried from the sample below, so the unwrapping of the grid holds
        step = np.angle(complex(loop(at)) / values[index])
        crossings.append(Crossing(at, float(180 + np.degrees(phase[index] + step)), bool(above[index])))

    worst = min(crossing.margin_deg for crossing in crossings)
    return Margin(crossings[0].frequency_hz, worst, tuple(crossings))


def notes(label: str, loops: dict[str, Margin]) -> list[str]:
    """A report line for each loop that crosses unity more than once."""
    return [f"{label}: {name} margin {margin.describe()}"
            for name, margin in loops.items() if margin.count > 1]
