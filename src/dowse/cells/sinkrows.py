"""Compare rows for the sink benches: both sink cells against dowse.cells.sinks and their requirements."""

from __future__ import annotations

import math
import re

from dowse import kit, spec
from dowse.cells import sinks
from dowse.cells.common import CellError, Row, dc_rule

BENCHES = ("sinks", "sinkstart")
SIM_LINE = re.compile(r"^(sinks|sinkstart) (\w+): (.*)$")
PREFIXES = {sinks.CELL: "sink", sinks.IP_CELL: "ipsink"}

VDS_TOLERANCE_MV = 5.0
CONDUCTANCE_FACTOR = 3.0
GAIN_TOLERANCE_DB = 6.0
CONDUCTANCE_LIMIT_PS = {sinks.CELL: 150.0, sinks.IP_CELL: 1000.0}
PHASE_MARGIN_DEG = 45.0
GAIN_MARGIN_DB = 10.0
START_TOLERANCE_MV = 5.0
THD_LIMIT_DB = -40.0


def predictions(design: spec.DesignSpec) -> dict[str, dict[str, sinks.Figures]]:
    """The model of each cell at each corner, at the DC level."""
    sizes = sinks.design_sizes(design)
    rule = dc_rule(design)
    return {corner: {cell.cell: sinks.figures(cell, corner, rule.level(kit.CORNERS[corner].vdd))
                     for cell in (sizes.sink, sizes.ip_sink)}
            for corner in kit.CORNERS}


def rows(runs, model: dict[str, dict[str, sinks.Figures]], copies: int = 1) -> list[Row]:
    """Rows of every corner. A figure that is missing with no failed run gives a row that cannot pass.

    The vc sink's current error reaches IP through M1 and the m copies of M2, as its conductance
    does, so its harmonics count copies = m + 1 times against the IP current's fundamental.
    """
    if not isinstance(copies, int) or isinstance(copies, bool) or copies < 1:
        raise CellError(f"copies must be a whole number of 1 or more, not {copies!r}")
    found = []
    for corner in kit.CORNERS:
        if corner not in runs:
            raise CellError(f"no bench figures for {corner}")
        figures = runs[corner]
        failed = figures.get("failed", [])
        for failure in failed:
            found.append(Row(corner, "run", "", failure, False))

        def value(bench, name, worst):
            band = figures.get(name)
            if band is None:
                if not any(text.startswith(f"{bench}:") for text in failed):
                    found.append(Row(corner, "run", "", f"{bench} printed no {name}", False))
                return None
            return band[1] if worst == "greatest" else band[0]

        for cell, prefix in PREFIXES.items():
            f = model[corner][cell]

            vds = value("sinks", f"{prefix}_vds_mv", "least")
            if vds is not None:
                found.append(Row(corner, f"{cell}: bottom VDS at the DC level, mV", f"{f.bottom_vds * 1e3:.2f}",
                                 f"{vds:.2f}", abs(vds - f.bottom_vds * 1e3) <= VDS_TOLERANCE_MV,
                                 key="dowse:predict:sink_vds"))

            conductance = value("sinks", f"{prefix}_g_ps", "greatest")
            if conductance is not None:
                predicted = f.conductance * 1e12
                holds = conductance > 0 and predicted / CONDUCTANCE_FACTOR <= conductance <= predicted * CONDUCTANCE_FACTOR
                found.append(Row(corner, f"{cell}: conductance at the DC level, pS", f"{predicted:.2f}",
                                 f"{conductance:.2f}", holds, key="dowse:predict:sink_g"))
                limit = CONDUCTANCE_LIMIT_PS[cell]
                found.append(Row(corner, f"{cell}: conductance within its share, pS", f"{limit:g}",
                                 f"{conductance:.2f}", abs(conductance) <= limit, key="dowse:sizing:sink_g"))

            gain = value("sinks", f"{prefix}_gain_db", "least")
            if gain is not None:
                found.append(Row(corner, f"{cell}: booster gain at 0.1 Hz, dB", f"{f.gain_db:.1f}", f"{gain:.1f}",
                                 abs(gain - f.gain_db) <= GAIN_TOLERANCE_DB, key="dowse:predict:sink_gain"))

            booster = value("sinks", f"{prefix}_booster_na", "greatest")
            if booster is not None:
                found.append(Row(corner, f"{cell}: booster current, nA", f"{sinks.BOOSTER_BUDGET * 1e9:.0f}",
                                 f"{booster:.1f}", booster <= sinks.BOOSTER_BUDGET * 1e9,
                                 key="dowse:sizing:sink_booster"))

            margin = value("sinks", f"{prefix}_pm_deg", "least")
            if margin is not None:
                found.append(Row(corner, f"{cell}: phase margin, deg", f"{PHASE_MARGIN_DEG:g}", f"{margin:.1f}",
                                 margin >= PHASE_MARGIN_DEG, key="dowse:sizing:sink_pm"))
            gain_margin = value("sinks", f"{prefix}_gm_db", "least")
            if gain_margin is not None:
                found.append(Row(corner, f"{cell}: gain margin, dB", f"{GAIN_MARGIN_DB:g}", f"{gain_margin:.1f}",
                                 gain_margin >= GAIN_MARGIN_DB, key="dowse:sizing:sink_gm"))

            start = value("sinkstart", f"{prefix}_start_vds_mv", "least")
            if start is not None:
                band = figures[f"{prefix}_start_vds_mv"]
                off = max(abs(band[0] - 100.0), abs(band[1] - 100.0))
                found.append(Row(corner, f"{cell}: bottom VDS after start-up off 100 mV, mV",
                                 f"{START_TOLERANCE_MV:g}", f"{off:.3f}", off <= START_TOLERANCE_MV,
                                 key="dowse:sizing:sink_start"))

        thd = value("sinkstart", "sink_thd_db", "greatest")
        if thd is not None:
            at_ip = thd + 20 * math.log10(copies)
            found.append(Row(corner, f"{sinks.CELL}: harmonics x{copies} re the IP current, dB",
                             f"{THD_LIMIT_DB:g}", f"{at_ip:.1f}", math.isfinite(at_ip) and at_ip <= THD_LIMIT_DB,
                             key="dowse:sizing:sink_thd"))
    return found


def main(argv=None) -> int:
    """Print the rows of a printout of the sink benches against the model."""
    import argparse
    import sys
    from pathlib import Path

    from dowse.cells.common import print_rows, read_runs

    parser = argparse.ArgumentParser(prog="python -m dowse.cells.sinkrows", description=main.__doc__)
    parser.add_argument("design", type=Path)
    parser.add_argument("printout", type=Path)
    args = parser.parse_args(argv)
    try:
        design = spec.load(args.design)
        runs = read_runs(args.printout.read_text(), SIM_LINE)
        print_rows(rows(runs, predictions(design), design.m + 1))
    except (OSError, CellError, spec.SpecError) as error:
        print(f"sinkrows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
