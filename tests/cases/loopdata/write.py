"""Writes the loop gain files of this folder, in the three columns that ngspice's wrdata gives."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def write(name, frequency, loop):
    lines = [" frequency real(t) imag(t)"]
    lines += [f" {f:.9e} {t.real:.9e} {t.imag:.9e}" for f, t in zip(frequency, loop)]
    (HERE / name).write_text("\n".join(lines) + "\n")


frequency = np.logspace(0, 9, 361)
s = 2j * np.pi * frequency
write("one_crossing.dat", frequency, 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 2e7))))

# the same loop with a peak of Q = 40 at 30 MHz, which brings it back above unity
w0 = 2 * np.pi * 3e7
write("resonance.dat", frequency, 1e4 / (1 + s / (2 * np.pi * 100)) * w0 ** 2 / (s ** 2 + s * w0 / 40 + w0 ** 2)
      / (1 + s / (2 * np.pi * 1e8)))

(HERE / "garbled.dat").write_text(" frequency real(t) imag(t)\n 1.0 2.0 x\n")
(HERE / "two_columns.dat").write_text(" 1.0 2.0\n 2.0 3.0\n")
(HERE / "falling_frequency.dat").write_text(" 2.0 1e3 0\n 1.0 1e2 0\n")
(HERE / "single_point.dat").write_text(" 1.0 1e3 0\n")
(HERE / "never_crosses.dat").write_text(" 1.0 1e3 0\n 1e6 1e2 0\n")
