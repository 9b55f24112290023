"""Netlists rendered from the design point."""

import argparse
import sys
from pathlib import Path

from pacsink import cells, design
from pacsink.cells import icell

BUILD = design.ROOT / "build" / "netlist"


def environment():
    return cells.environment()


def render_icell(point):
    return icell.render(point)


def render_dummy(point):
    return icell.render_dummy(point)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacsink netlist")
    parser.add_argument("--design", default=str(design.DESIGN_FILE))
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    try:
        point = design.load(args.design)
    except design.DesignError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.registry().items():
        target = out / f"{name}.spice"
        target.write_text(cell.render(point))
        print(f"netlist: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
