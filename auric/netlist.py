"""Netlist and bench rendering from the Jinja2 templates."""

import argparse
import sys
from pathlib import Path

import jinja2

from auric import ROOT, sizing

TEMPLATES = ROOT / "auric" / "templates"
CELL_NETLIST = ROOT / "designs" / "comparator" / "comparator.spice"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template, **values):
    return environment().get_template(template).render(**values)


def cell(sizing_data):
    return render("comparator.spice.j2", title="comparator", sizing=sizing_data)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric netlist")
    parser.add_argument("--sizing", default=str(sizing.SIZING_PATH))
    parser.add_argument("--out", default=str(CELL_NETLIST))
    args = parser.parse_args(argv)
    try:
        data = sizing.load(args.sizing)
    except sizing.SizingError as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.out).write_text(cell(data))
    print(f"netlist: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
