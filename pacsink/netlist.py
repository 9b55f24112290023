"""Netlists rendered from the design point."""

import argparse
import sys
from pathlib import Path

import jinja2

from pacsink import design

TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILD = design.ROOT / "build" / "netlist"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_icell(point):
    template = environment().get_template("icell.spice.j2")
    return template.render(cell=point["icell"], models=design.ICELL_DEVICES)


def render_dummy(point):
    template = environment().get_template("icell_dummy.spice.j2")
    return template.render(cell=point["icell"], models=design.ICELL_DEVICES)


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
    for name, text in (("icell", render_icell(point)), ("icell_dummy", render_dummy(point))):
        target = out / f"{name}.spice"
        target.write_text(text)
        print(f"netlist: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
