# Dowse

Dowse sizes active capacitance multipliers on IHP SG13G2 at 1.2 V. The block it builds is the
grounded-to-floating multiplier of Bonteanu's converter ("A Circuit Solution for the Conversion
of a Grounded Capacitor to a Floating Capacitor", sections 2 and 3). The first one is m = 9 on a
grounded 10 pF cmim, so its terminals IP and IN see Ceq = (m + 1) C = 100 pF. IP must carry
10 pF or more to ground (Cext), the condition of the specification's t1_margin and kick rows,
and with less the input loop can oscillate. From a short design file
(`designs/capmult_m9.toml`) Dowse writes the netlists, testbenches and layouts, and `signoff`
judges them after extraction over corners and mismatch.

## Set-up

Two commands, from the project's root:

    make          # makes the venv .venv if needed, sweeps the gm/ID tables, builds every netlist and layout
    make test     # runs the tests and the comparisons, then `signoff run signoff/capmult.toml`

`make` makes its own venv in `.venv` with the system's `python3` (set `BASE_PYTHON` to use
another) and installs Dowse there with its test and doc extras. It does so again whenever
`pyproject.toml` is newer than the last install. No other set-up step is needed. The first
`make` also sweeps the gm/ID tables into `build/tables` (`doc/tables.rst`), which takes about
40 s on two cores, and later runs reuse them.

`make study` prints the design study of the core (the window of v(IP) at every corner and
crossing, the DC rule of IP and the predicted loop margins, `doc/study.rst`) and runs its two
second simulations. It is not part of `make` and takes about a minute.

`make a1-bench` runs A1's own bench, its loop bench, the THD of the follower row's current and
a start-up from a supply ramp with `signoff sim` at the five corners, on the schematic and after
extraction, and holds them against the two predictions of
`dowse amplifiers`: one from the gm/ID tables alone for the schematic bench, and one with the
wiring capacitance of the extracted cell (`signoff extract`) for the bench after extraction
(`doc/a1.rst`). In the extracted view it extracts every cell of the loop first, so that the loop
bench runs with every cell extracted. It took about 7 minutes on 8 cores and is not part of
`make test`.
`make a2-bench` does the same for A2 and its RC on s2 with `dowse a2` (`doc/a2.rst`), with the
benches of the RC alone and of a supply fall, and adds the offset over 40 mismatch samples, the
conductance that A2 adds at IP over 120 samples at tt and slow_cold, and `dowse a2cases`, which
runs the fixed offset cases of `tests/cases/a2`, the THD of the M2 current and the current of
A2's input well. It took 10 minutes on 8 cores.
`make a1-compare` and `make a2-compare` redo only the comparisons from the committed printouts.
`make test` runs both, and then `dowse gate`, which fails when a compared row misses its
tolerance with no `dowse:predict` or `dowse:sizing` row of `signoff/pending` naming it, or when a
pending row's compared rows all hold.

`dowse sinks designs/capmult_m9.toml` sizes the regulated NMOS sinks at vc, vr and IP with their
boosters, after the working study in `doc/review/boosters`, and prints their model at every
corner; `--netlist DIR` writes their netlists. `make` builds them and their layouts as the cells
capmult_sink and capmult_ip_sink, which signoff's DRC, LVS and extraction cover, and
`make sinks-bench` runs their benches at the five corners in both views and holds them against
the model (`doc/sinks.rst`, about 4 minutes).

`make bench` times the gm/ID lookup and the three reports on the array path against the scalar
reference path and writes `doc/bench.txt`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that
failed stands in `signoff/pending`, which lists what is not built or not met yet.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS, parasitic extraction and the benches over corners and mismatch |
| ngspice 45 | every simulation, with the kit's `.spiceinit` copied beside each deck |
| KLayout | placing the kit's PCells (library SG13_dev) |
| Magic, netgen | used by `signoff` for extraction and LVS |
| the IHP SG13G2 kit | models, PCells and rule decks, under `$PDK_ROOT/ihp-sg13g2` |

The tools and the kit come with the machine. The Python packages come from PyPI into the venv,
at or above the versions that were tested:

| package | tested | from |
|---|---|---|
| numpy | 2.4.6 | PyPI |
| scipy | 1.17.1 | PyPI |
| gdstk | 1.0.3 | PyPI |
| pytest | 9.2.0 | PyPI |
| matplotlib | 3.11.2 | PyPI, for the plots in `doc/` (`make tables-doc`) |

The KLayout Python package named in the requirements is not installed, because the placement
runs inside the KLayout application, which loads the kit's PCell library.

## Layout

| folder | holds |
|---|---|
| `designs/` | design files |
| `src/dowse/` | the `dowse` command, the kit (`kit.py`), the design file (`spec.py`) and loop margins (`margins.py`) |
| `src/dowse/devices/` | the gm/ID tables, their lookup and the mismatch fit |
| `src/dowse/equations/` | the design equations: operating points, headroom and loops |
| `src/dowse/cells/` | A1, A2 with its RC on s2 and its offset cases, the capacitors and the followers, with their shared parts, and the gate of the comparisons against the pending list |
| `src/dowse/simulation/` | the ngspice runner, its readers, the loop bench, the crossings of a written loop, THD and the extracted-netlist reader |
| `src/dowse/study/` | the design study and its two second simulations |
| `src/dowse/layout/` | placement, wiring and the floorplans |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `views/` | the written netlists, committed and held equal to the build by signoff |
| `doc/` | the design review table, the gm/ID tables and the notes on each cell |
| `tests/` | pytest tests, with `tests/cases/` for inputs written here |

The locked limits and the starting pending list are copied from the project's lock by `make
lock` and `make lock-pending`, which CI never calls.
