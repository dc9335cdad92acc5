"""Netlist and bench rendering from the Jinja2 templates."""

import argparse
import sys
from pathlib import Path

import jinja2

from auric import PACKAGE, ROOT, sizing

TEMPLATES = PACKAGE / "templates"
CELL_NETLIST = ROOT / "designs" / "comparator" / "comparator.spice"
BENCHES = ROOT / "benches"

# bench conditions shared by every deck
BENCH = {
    "vcm": 0.9,
    "vrefp": 1.3,
    "vrefn": 0.5,
    "period_ns": 10.0,
    "edge_ns": 0.1,
    "load_ff": 20,
    "max_step_ps": 50,
    "settle_cycles": 2,
}

# benches whose peaks are shorter than the shared step; the kickback peak at vcm lasts
# about 100 ps after the rise of clkl, and a 50 ps step cuts it
MAX_STEP_PS = {"kickback": 10}

# clock edges within the period, in ns; width is rise to start of fall
CLOCK = {
    name: {"rise": rise, "fall": fall, "width": round(fall - rise - BENCH["edge_ns"], 3)}
    for name, rise, fall in [
        ("clk1", 0.2, 4.8),
        ("clk1a", 0.2, 4.6),
        ("clk2", 5.2, 9.8),
        ("clkl", 5.8, 9.6),
    ]
}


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


def bench_templates():
    return sorted(TEMPLATES.glob("bench_*.sp.j2"))


def bench(template):
    name = template.name.removeprefix("bench_").removesuffix(".sp.j2")
    conditions = dict(BENCH, max_step_ps=MAX_STEP_PS.get(name, BENCH["max_step_ps"]))
    return name, render(template.name, name=name, bench=conditions, clock=CLOCK)


def write_benches(folder=BENCHES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for template in bench_templates():
        name, text = bench(template)
        (folder / f"{name}.sp").write_text(text)
        print(f"netlist: wrote {folder / name}.sp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric netlist", description="Render the cell netlist and the benches.")
    parser.add_argument("--sizing", default=str(sizing.SIZING_PATH),
                        help="sizing file (default designs/comparator/sizing.toml)")
    parser.add_argument("--out", default=str(CELL_NETLIST),
                        help="cell netlist (default designs/comparator/comparator.spice)")
    args = parser.parse_args(argv)
    try:
        data = sizing.load(args.sizing)
    except sizing.SizingError as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.out).write_text(cell(data))
    print(f"netlist: wrote {args.out}")
    write_benches()
    return 0


if __name__ == "__main__":
    sys.exit(main())
