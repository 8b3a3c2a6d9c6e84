"""The dowse command."""

import sys

from dowse import a2, amplifiers, loopbench, loopsim, netlist, study, tables, windowsim
from dowse.layout import route

COMMANDS = {
    "a2": a2.main,
    "amplifiers": amplifiers.main,
    "loopbench": loopbench.main,
    "loopsim": loopsim.main,
    "netlist": netlist.main,
    "route": route.main,
    "study": study.main,
    "tables": tables.main,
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
