"""Trip point by hand from an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

# MIM density and edge growth of cap_mim_m3_1 at the nominal corner
MIM_AREA_FF_PER_UM2 = 2.0
MIM_EDGE_UM = 0.15

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


class TripError(ValueError):
    pass


def farads_to_ff(token):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)[fF]?", token)
    if not match:
        raise TripError(f"trip: capacitance {token!r} does not parse")
    value = float(match.group(1))
    return value * UNITS[match.group(2)] if match.group(2) else value * 1e15


def couplings(text):
    """Capacitance between each pair of nets in fF, MIM units included."""
    pairs = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            value = farads_to_ff(fields[3])
        elif fields[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in fields:
            params = dict(field.split("=") for field in fields if "=" in field)
            width = float(params["w"]) + MIM_EDGE_UM
            length = float(params["l"]) + MIM_EDGE_UM
            value = MIM_AREA_FF_PER_UM2 * width * length * int(params.get("m", 1))
        else:
            continue
        key = tuple(sorted(fields[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise TripError("trip: no capacitance in the netlist")
    return pairs


def predicted_trip(text, vref=0.8):
    """Trip point of the upper cell from the charge each bottom plate moves onto xp and xn."""
    pairs = couplings(text)

    def coupling(a, b):
        return pairs.get(tuple(sorted((a, b))), 0.0)

    trips = []
    for top, own, other, own_ref, other_ref in [
            ("xp", "cip", "cin", "crp", "crn"), ("xn", "cin", "cip", "crn", "crp")]:
        ci = coupling(top, own) - coupling(top, other)
        cr = coupling(top, own_ref) - coupling(top, other_ref)
        if ci <= 0:
            raise TripError(f"trip: no input capacitance on {top}")
        trips.append(vref * cr / ci)
    return sum(trips) / 2, trips


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric trip", description="Trip point by hand from the capacitances.")
    parser.add_argument("netlist", help="extracted SPICE netlist, for example "
                        "build/signoff/comparator/netlists/comparator.spice")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise TripError(f"trip: no file {path}")
        trip, sides = predicted_trip(path.read_text())
    except TripError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"trip: p side {1000 * sides[0]:.2f} mV, n side {1000 * sides[1]:.2f} mV, mean {1000 * trip:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
