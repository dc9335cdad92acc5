"""Hand-over views of the comparator."""

import argparse
import sys
from pathlib import Path

from auric import ROOT

SYMBOL = ROOT / "designs" / "comparator" / "comparator.sym"
PORTS = ["inp", "inn", "refp", "refn", "vcm", "clk1", "clk1a", "clk2", "clkl", "q", "qb", "vdd", "vss"]
DIRECTIONS = {"q": "out", "qb": "out", "vdd": "inout", "vss": "inout"}
PITCH = 20
HALF_WIDTH = 80
LEAD = 20


def pin_positions():
    """Where each pin's wire ends, in xschem units: inputs left, outputs right, supplies top and bottom."""
    inputs = [port for port in PORTS if DIRECTIONS.get(port, "in") == "in"]
    top = -(len(inputs) - 1) * PITCH / 2
    positions = {port: (-HALF_WIDTH - LEAD, top + index * PITCH) for index, port in enumerate(inputs)}
    positions["q"] = (HALF_WIDTH + LEAD, -PITCH / 2)
    positions["qb"] = (HALF_WIDTH + LEAD, PITCH / 2)
    height = -top + PITCH
    positions["vdd"] = (0, -height - LEAD)
    positions["vss"] = (0, height + LEAD)
    return positions, height


def number(value):
    return f"{value:g}"


def symbol():
    positions, height = pin_positions()
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        'spice_sym_def=".include comparator.spice"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 {-HALF_WIDTH} {number(-height)} {HALF_WIDTH} {number(-height)} {HALF_WIDTH} {number(height)} "
        f"{-HALF_WIDTH} {number(height)} {-HALF_WIDTH} {number(-height)} {{}}",
    ]
    for port in PORTS:
        x, y = positions[port]
        if port in ("vdd", "vss"):
            edge = -height if port == "vdd" else height
            lines.append(f"L 4 {number(x)} {number(y)} {number(x)} {number(edge)} {{}}")
        else:
            edge = -HALF_WIDTH if x < 0 else HALF_WIDTH
            lines.append(f"L 4 {number(x)} {number(y)} {number(edge)} {number(y)} {{}}")
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                     f"{{name={port} dir={DIRECTIONS.get(port, 'in')}}}")
    for port in PORTS:
        x, y = positions[port]
        if port in ("vdd", "vss"):
            offset = 5 if port == "vdd" else -15
            lines.append(f"T {{{port}}} {number(x + 5)} {number(y + LEAD + offset)} 0 0 0.2 0.2 {{}}")
        elif x < 0:
            lines.append(f"T {{{port}}} {-HALF_WIDTH + 5} {number(y - 6)} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {HALF_WIDTH - 5} {number(y - 6)} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-HALF_WIDTH + 5} {number(-height - 25)} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH + 5} {number(height + 5)} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m auric.views")
    parser.add_argument("--symbol", default=str(SYMBOL))
    args = parser.parse_args(argv)
    Path(args.symbol).write_text(symbol())
    print(f"views: wrote {args.symbol}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
