"""Compare rows for the a1thd bench: THD of the follower row current with IP driven."""

from __future__ import annotations

import re

from dowse import kit
from dowse.cells.common import CellError, Row

BENCH = "a1thd"
SIM_LINE = re.compile(rf"^({BENCH}) (\w+): (.*)$")
FIGURE = "a1_thd_pct"

# The thd row of the specification is -40 dB. The cell bench holds the core ideal, so A1 is held
# to 0.7 of it, about 3 dB below the row, to leave room for the rest of the block.
THD_LIMIT_PCT = 1.0
THD_MARGIN = 0.7
THD_TARGET_PCT = THD_LIMIT_PCT * THD_MARGIN
KEY = "dowse:sizing:a1_thd"


def rows(runs) -> list[Row]:
    """One row per corner, the worst THD of the row current against the target.

    A corner whose a1thd run failed is left to the caller's run rows. A corner with no figure and
    no failure gets a row without a key, so that it cannot pass.
    """
    found = []
    for corner in kit.CORNERS:
        if corner not in runs:
            raise CellError(f"no bench figures for {corner}")
        figures = runs[corner]
        band = figures.get(FIGURE)
        if band is None:
            if not any(text.startswith(f"{BENCH}:") for text in figures.get("failed", [])):
                found.append(Row(corner, "run", "", f"{BENCH} printed no {FIGURE}", False))
            continue
        worst = band[1]
        found.append(Row(corner, "row current THD at 10 kHz, 200 mV peak, %", f"{THD_TARGET_PCT:.3f}",
                         f"{worst:.3f}", worst <= THD_TARGET_PCT, key=KEY))
    return found
