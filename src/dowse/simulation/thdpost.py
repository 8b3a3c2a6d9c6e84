"""THD of A1's follower row current and A1's follow error, from the file that the a1thd bench writes."""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from dowse.simulation import distortion, spice

SIGNAL_HZ = 10e3
HARMONICS = 9
PERIODS = 2

# The last two periods are read only after the loop has settled, so a run must hold at least
# this many periods ahead of them, and enough samples in them for the harmonics.
SETTLE_PERIODS = 1
SAMPLES_PER_PERIOD = 200

COLUMNS = ("time", "row", "vc", "ip")
FLAT = 1e-9


class ThdPostError(Exception):
    pass


def read(path: Path) -> dict[str, np.ndarray]:
    """The four columns that wrdata writes with wr_singlescale: time, row current, v(vc), v(ip)."""
    data = np.array(spice.read_columns(path, len(COLUMNS), ThdPostError))
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ThdPostError(f"{path}: time must rise")
    length = (PERIODS + SETTLE_PERIODS) / SIGNAL_HZ
    if time[-1] - time[0] < length * (1 - 1e-6):
        raise ThdPostError(f"{path}: the run covers {time[-1] - time[0]:.4g} s, less than "
                           f"{PERIODS + SETTLE_PERIODS} periods of {SIGNAL_HZ:g} Hz")
    window = time >= time[-1] - PERIODS / SIGNAL_HZ
    if np.count_nonzero(window) < PERIODS * SAMPLES_PER_PERIOD:
        raise ThdPostError(f"{path}: {np.count_nonzero(window)} samples in the last {PERIODS} periods, "
                           f"fewer than {PERIODS * SAMPLES_PER_PERIOD}")
    return dict(zip(COLUMNS, data.T))


def thd_ratio(amplitudes: np.ndarray) -> float:
    """Harmonics over the fundamental, as a ratio."""
    if not amplitudes[0] > 0:
        raise ThdPostError("the fundamental is zero")
    return math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / float(amplitudes[0])


def check_fundamental(name: str, values: np.ndarray, amplitudes: np.ndarray) -> None:
    # A flat waveform leaves only rounding in its bins, and a THD of that would read as valid.
    if not amplitudes[0] > FLAT * float(np.max(np.abs(values))):
        raise ThdPostError(f"{name} has no fundamental at {SIGNAL_HZ:g} Hz")


def weighted_ratio(amplitudes: np.ndarray) -> float:
    """THD of the derivative of a waveform from the waveform's own harmonics: each counts times its order."""
    orders = np.arange(1, len(amplitudes) + 1)
    return thd_ratio(amplitudes * orders)


def figures(path: Path) -> dict[str, float]:
    columns = read(path)
    time = columns["time"]
    error = columns["vc"] - columns["ip"]
    try:
        row = distortion.harmonics(time, columns["row"], SIGNAL_HZ, HARMONICS, PERIODS)
        vc = distortion.harmonics(time, columns["vc"], SIGNAL_HZ, HARMONICS, PERIODS)
        follow = distortion.harmonics(time, error, SIGNAL_HZ, HARMONICS, PERIODS)
    except distortion.DistortionError as failure:
        raise ThdPostError(f"{path}: {failure}") from None

    check_fundamental(f"{path}: the row current", columns["row"], row)
    check_fundamental(f"{path}: v(vc)", columns["vc"], vc)
    ratio = thd_ratio(row)
    window = time >= time[-1] - PERIODS / SIGNAL_HZ
    return {
        "a1_thd_pct": 100 * ratio,
        "a1_thd_db": 20 * math.log10(ratio),
        "a1_thd_vc_pct": 100 * weighted_ratio(vc),
        "a1_follow_error_mv_low": 1e3 * float(np.min(error[window])),
        "a1_follow_error_mv_high": 1e3 * float(np.max(error[window])),
        "a1_follow_h2_mv": 1e3 * float(follow[1]),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dowse.simulation.thdpost", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="the wrdata file, in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder / args.file)
    except ThdPostError as error:
        print(f"thdpost: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
