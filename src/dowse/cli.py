"""The dowse command."""

import sys

from dowse.cells import a1, a2, a2cases, followers, gate, sinks
from dowse.devices import sweep
from dowse.simulation import loopbench
from dowse.study import design, loopsim, windowsim
from dowse.layout import route

COMMANDS = {
    "a2": a2.main,
    "a2cases": a2cases.main,
    "amplifiers": a1.main,
    "gate": gate.main,
    "loopbench": loopbench.main,
    "loopsim": loopsim.main,
    "netlist": followers.main,
    "route": route.main,
    "sinks": sinks.main,
    "study": design.main,
    "tables": sweep.main,
    "windowsim": windowsim.main,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: dowse {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
