"""Parasitic report of an extracted netlist."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from auric import symmetry, trip

PAIRS = tuple(pair for pair in symmetry.PAIRS + symmetry.MIRROR_EXTRA)
SWITCH_CLOCKS = ("s1", "s1b", "s1a", "s1ab", "s2", "s2b", "sl", "slb")
LATCH_NODES = ("op", "on", "dp", "dn")
GROUND = "vss"
PRINT_FLOOR_FF = 0.05

# layout targets of the project
TOP_PLATE_LIMIT_FF = 15.0
TOP_PLATE_COUPLING_LIMIT_FF = 1.0
SWITCH_CLOCK_LIMIT_FF = 40.0
LATCH_NODE_LIMIT_FF = 3.0
BALANCE_LIMIT = 0.05


class ParasiticError(ValueError):
    pass


@dataclass
class Extraction:
    couplings: dict = field(default_factory=dict)
    mim: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    resistors: int = 0

    def between(self, a, b):
        return self.couplings.get(frozenset((a, b)), 0.0)

    def wiring(self, net):
        return sum(value for key, value in self.couplings.items() if net in key)

    def neighbours(self, net):
        found = {}
        for key, value in self.couplings.items():
            if net in key:
                found[next(iter(key - {net}))] = value
        return found

    def plates(self, a, b):
        return self.mim.get(frozenset((a, b)), 0.0)


def base(net):
    """The schematic net of an extracted piece, such as xp__label2xt2."""
    return net.lower().split("__")[0]


def mim_ff(line, words):
    params = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        width = float(params["w"]) + trip.MIM_EDGE_UM
        length = float(params["l"]) + trip.MIM_EDGE_UM
        units = int(float(params.get("m", 1)))
    except (KeyError, ValueError):
        raise ParasiticError(f"parasitics: MIM capacitor not understood: {line}") from None
    return trip.MIM_AREA_FF_PER_UM2 * width * length * units


def read(path):
    path = Path(path)
    try:
        lines = symmetry.netlist_lines(path)
    except symmetry.SymmetryError as error:
        raise ParasiticError(f"parasitics: {error}") from None

    extraction = Extraction()
    capacitors = 0
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].startswith(".") or words[0].startswith("*"):
            continue
        if kind == "c":
            if len(words) != 4:
                raise ParasiticError(f"parasitics: capacitor line not understood: {line}")
            try:
                value = symmetry.farads(words[3].lower()) * 1e15
            except ValueError:
                raise ParasiticError(f"parasitics: capacitor value not understood: {line}") from None
            a, b = base(words[1]), base(words[2])
            extraction.nets.update((a, b))
            capacitors += 1
            if a != b:
                key = frozenset((a, b))
                extraction.couplings[key] = extraction.couplings.get(key, 0.0) + value
        elif kind == "r":
            extraction.resistors += 1
            extraction.nets.update(base(word) for word in words[1:3])
        elif kind == "x":
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop() if nets else ""
            extraction.nets.update(base(net) for net in nets)
            if model == "sky130_fd_pr__cap_mim_m3_1":
                if len(nets) != 2:
                    raise ParasiticError(f"parasitics: MIM capacitor not understood: {line}")
                key = frozenset(base(net) for net in nets)
                extraction.mim[key] = extraction.mim.get(key, 0.0) + mim_ff(line, words)
        else:
            extraction.nets.update(base(word) for word in words[1:] if "=" not in word)
    if not capacitors:
        raise ParasiticError(f"parasitics: {path} holds no wiring capacitors")
    missing = sorted(net for pair in PAIRS[:6] for net in pair if net not in extraction.nets)
    if missing:
        raise ParasiticError(f"parasitics: {path} has no net {', '.join(missing)}")
    return extraction


def referral_gain(extraction, top, own_input, own_reference, other_top):
    """Ctot / Ci of one top plate, with the coupling to the other top plate counted twice."""
    ci = extraction.plates(top, own_input)
    cr = extraction.plates(top, own_reference)
    if ci <= 0:
        raise ParasiticError(f"parasitics: no input capacitor on {top}")
    shared = extraction.between(top, other_top)
    total = ci + cr + extraction.wiring(top) + shared
    return {"ci": ci, "cr": cr, "wiring": extraction.wiring(top), "shared": shared, "total": total,
            "gain": total / ci}


def gains(extraction):
    return {"xp": referral_gain(extraction, "xp", "cip", "crp", "xn"),
            "xn": referral_gain(extraction, "xn", "cin", "crn", "xp")}


def balance(extraction):
    """Total wiring of each p net against its n image."""
    rows = []
    for p, n in PAIRS:
        if p not in extraction.nets or n not in extraction.nets:
            continue
        cp, cn = extraction.wiring(p), extraction.wiring(n)
        larger = max(cp, cn)
        rows.append({"pair": (p, n), "p": cp, "n": cn, "imbalance": abs(cp - cn) / larger if larger else 0.0})
    return rows


@dataclass
class Target:
    name: str
    figure: float
    limit: float
    unit: str
    where: str

    @property
    def met(self):
        return self.figure <= self.limit

    def describe(self):
        if self.unit == "%":
            figure, limit = f"{100 * self.figure:.1f} %", f"{100 * self.limit:.0f} %"
        else:
            figure, limit = f"{self.figure:.2f} fF", f"{self.limit:.0f} fF"
        return f"{self.name:22s} {figure:>10s}  limit {limit:>6s}  {self.where:14s} {'met' if self.met else 'missed'}"


def largest(values):
    """The greatest entry of a name-to-figure table, the first name on a tie."""
    if not values:
        raise ParasiticError("parasitics: nothing to pick the worst from")
    name = max(sorted(values), key=lambda key: values[key])
    return name, values[name]


def targets(extraction):
    top_net, top = largest({net: extraction.wiring(net) for net in ("xp", "xn")})
    latch_net, latch = largest({net: extraction.wiring(net) for net in LATCH_NODES})
    pairs = {"/".join(row["pair"]): row["imbalance"] for row in balance(extraction)}
    pair, imbalance = largest(pairs)
    clocks = sum(extraction.wiring(net) for net in SWITCH_CLOCKS)
    return [
        Target("top_plate_wiring", top, TOP_PLATE_LIMIT_FF, "fF", top_net),
        Target("top_plate_coupling", extraction.between("xp", "xn"), TOP_PLATE_COUPLING_LIMIT_FF, "fF", "xp-xn"),
        Target("switch_clock_wiring", clocks, SWITCH_CLOCK_LIMIT_FF, "fF", "s nets together"),
        Target("latch_node_wiring", latch, LATCH_NODE_LIMIT_FF, "fF", latch_net),
        Target("pair_balance", imbalance, BALANCE_LIMIT, "%", pair),
    ]


def report(extraction, source):
    lines = [f"parasitics: {source}, {len(extraction.couplings)} coupled net pairs, "
             f"{extraction.resistors} wire resistors", ""]

    # per-net wiring
    lines.append(f"{'net':8s} {'wiring fF':>10s} {'to vss':>8s}  couplings to other nets (fF, {PRINT_FLOOR_FF} fF and up)")
    for net in sorted(extraction.nets, key=lambda name: (-extraction.wiring(name), name)):
        total = extraction.wiring(net)
        if total < PRINT_FLOOR_FF or net == GROUND:
            continue
        others = sorted(((value, other) for other, value in extraction.neighbours(net).items()
                         if other != GROUND and value >= PRINT_FLOOR_FF), reverse=True)
        text = ", ".join(f"{other} {value:.2f}" for value, other in others)
        lines.append(f"{net:8s} {total:10.2f} {extraction.between(net, GROUND):8.2f}  {text}")

    # p/n pairs
    lines += ["", f"{'pair':10s} {'p fF':>8s} {'n fF':>8s} {'imbalance':>10s}"]
    for row in balance(extraction):
        lines.append(f"{'/'.join(row['pair']):10s} {row['p']:8.2f} {row['n']:8.2f} {100 * row['imbalance']:9.1f} %")
    failures = [result for result in symmetry.compare(extraction.couplings, extraction.nets) if result.failed]
    lines.append(f"couplings of a p net and its n image apart by more than {100 * symmetry.RELATIVE_LIMIT:.0f} % "
                 f"and {symmetry.ABSOLUTE_LIMIT_FF} fF: {len(failures)}")

    # input referral
    lines.append("")
    for top, figures in gains(extraction).items():
        lines.append(f"{top}: Ci {figures['ci']:.1f} fF, Cr {figures['cr']:.1f} fF, wiring {figures['wiring']:.1f} fF "
                     f"of which {figures['shared']:.1f} fF to the other top plate (counted twice), "
                     f"Ctot/Ci {figures['gain']:.3f} without device capacitance")

    # layout targets
    lines += ["", "layout targets"]
    lines += [target.describe() for target in targets(extraction)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric parasitics",
                                     description="Wiring capacitance, p/n balance and input referral of a netlist.")
    parser.add_argument("netlist", help="extracted netlist, for example build/signoff/comparator/netlists/comparator.spice")
    parser.add_argument("--check", action="store_true", help="exit 1 when a layout target is missed")
    options = parser.parse_args(argv)
    try:
        extraction = read(options.netlist)
        lines = report(extraction, options.netlist)
        missed = [target.name for target in targets(extraction) if not target.met]
    except (ParasiticError, symmetry.SymmetryError) as error:
        print(f"parasitics: FAIL ({error})", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missed:
        print(f"parasitics: targets missed: {', '.join(missed)}")
        return 1 if options.check else 0
    print("parasitics: every layout target met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
