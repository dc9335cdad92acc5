"""The auric command."""

import importlib
import sys
from pathlib import Path

from auric import ROOT

COMMANDS = {
    "netlist": ("auric.netlist", "render the cell netlist and the bench decks from the sizing file"),
    "layout": ("auric.layout", "draw the layout with Magic into build/"),
    "rules": ("auric.rules", "check the guard ring and the common centroid on a GDS"),
    "parasitics": ("auric.parasitics", "wiring capacitance, p/n balance and layout targets of an extracted netlist"),
    "symmetry": ("auric.symmetry", "compare the parasitics of p and n nets in an extracted netlist"),
    "trip": ("auric.trip", "trip point by hand from an extracted netlist"),
    "mismatch": ("auric.mismatch", "run a bench on the schematic with mismatch samples"),
    "simulate": ("auric.simulate", "run a bench on many sizings or mismatch samples in one ngspice deck"),
    "benchmark": ("auric.benchmark", "CPU cost of batch ngspice against one process per candidate"),
    "loading": ("auric.loading", "total-loading model of the pipeline"),
    "report": ("auric.report", "sign-off figures as a short report"),
    "views": ("auric.views", "write the xschem symbol and, after a sign-off run, the datasheet"),
    "equations": ("auric.equations", "A_VT fit and hand equations"),
    "noise": ("auric.noise", "input-referred noise of the comparator on a netlist, the sign-off's noise bench"),
    "wiring": ("auric.wiring", "fit the wiring capacitance of each net over laid-out sizings"),
    "devices": ("auric.devices", "per-um device figures at every corner for the hand model"),
    "hand": ("auric.hand", "hand figures of every row for a sizing, or a scan over the search space"),
    "search": ("auric.search", "sizing search with the hand model, batch ngspice and the layout in the loop"),
}


def usage():
    lines = ["usage: auric COMMAND [ARGS]", "", "commands:"]
    lines += [f"  {name:10s}{about}" for name, (_, about) in COMMANDS.items()]
    lines += ["", "'auric COMMAND --help' lists the options of a command.", checkout()]
    return "\n".join(lines)


def checkout():
    if Path.cwd().resolve().is_relative_to(ROOT):
        return f"checkout: {ROOT}"
    return f"checkout: {ROOT} (no checkout holds the current folder)"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0
    if argv[0] not in COMMANDS:
        print(f"auric: unknown command {argv[0]}\n{usage()}", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]][0])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
