"""The auric command."""

import importlib
import sys

COMMANDS = {
    "netlist": ("auric.netlist", "render the cell netlist and the bench decks"),
    "layout": ("auric.layout", "write the layout with Magic"),
    "rules": ("auric.rules", "check the guard ring and the common centroid on a GDS"),
    "symmetry": ("auric.symmetry", "compare the parasitics of p and n nets in an extracted netlist"),
    "trip": ("auric.trip", "trip point by hand from an extracted netlist"),
    "mismatch": ("auric.mismatch", "mismatch estimate of the trip points"),
    "loading": ("auric.loading", "total-loading model of the pipeline"),
    "report": ("auric.report", "sign-off figures as a short report"),
    "views": ("auric.views", "write the xschem symbol"),
    "equations": ("auric.equations", "A_VT fit and hand equations"),
}


def usage():
    lines = ["usage: auric COMMAND [ARGS]", "", "commands:"]
    lines += [f"  {name:10s}{about}" for name, (_, about) in COMMANDS.items()]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(usage())
        return 0 if argv else 2
    if argv[0] not in COMMANDS:
        print(f"auric: unknown command {argv[0]}\n{usage()}", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]][0])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
