"""Command line: pacsink startpoint | size | netlist | layout | benches."""

import importlib
import sys

COMMANDS = {
    "startpoint": "pacsink.startpoint",
    "netlist": "pacsink.netlist",
    "layout": "pacsink.layout",
    "benches": "pacsink.benches",
    "size": "pacsink.size",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print("usage: pacsink {" + ",".join(COMMANDS) + "} [options]", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
