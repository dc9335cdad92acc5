"""Parasitic symmetry check"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

PAIRS = (("xp", "xn"), ("cip", "cin"), ("crp", "crn"), ("dp", "dn"), ("op", "on"), ("inp", "inn"))

# Nets that trade places when the comparator is mirrored
MIRROR_EXTRA = (("refn", "refp"), ("q", "qb"), ("qi", "qbi"), ("nq", "nb"), ("opb", "onb"), ("opd", "ond"))

RELATIVE_LIMIT = 0.03
ABSOLUTE_LIMIT_FF = 0.05
FLOOR_FF = 0.1
TOTAL = "(total)"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class SymmetryError(Exception):
    pass


@dataclass
class Comparison:
    pair: tuple
    other: str
    p_ff: float
    n_ff: float

    @property
    def larger(self):
        return max(self.p_ff, self.n_ff)

    @property
    def mismatch(self):
        return abs(self.p_ff - self.n_ff)

    @property
    def limit(self):
        return max(RELATIVE_LIMIT * self.larger, ABSOLUTE_LIMIT_FF)

    @property
    def judged(self):
        return self.larger >= FLOOR_FF

    @property
    def failed(self):
        return self.judged and self.mismatch > self.limit + 1e-9

    def describe(self):
        p, n = self.pair
        if self.other == TOTAL:
            return f"{p} total {self.p_ff:.3f} fF, {n} total {self.n_ff:.3f} fF"
        image = mirror(self.other)
        return f"{p}-{self.other} {self.p_ff:.3f} fF, {n}-{image} {self.n_ff:.3f} fF"


def mirror_map():
    table = {}
    for p, n in PAIRS + MIRROR_EXTRA:
        table[p], table[n] = n, p
    return table


def mirror(net):
    return mirror_map().get(net, net)


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    # Join continuation lines before anything else reads them
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SymmetryError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def netlist_lines(path):
    """The logical lines of a netlist file, which must exist and hold something."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"no netlist at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SymmetryError(f"{path} is empty")
    return logical_lines(text)


def read_netlist(path):
    """Capacitance between every pair of nets in fF, and every net seen."""
    couplings = {}
    nets = set()
    count = 0
    for line in netlist_lines(path):
        words = line.lower().split()
        if words[0].startswith("."):
            continue
        if words[0].startswith("c"):
            if len(words) != 4:
                raise SymmetryError(f"capacitor line not understood: {line}")
            try:
                value = farads(words[3]) * 1e15
            except ValueError:
                raise SymmetryError(f"capacitor value not understood: {line}") from None
            count += 1
            a, b = words[1], words[2]
            nets.update((a, b))
            if a != b:
                key = frozenset((a, b))
                couplings[key] = couplings.get(key, 0.0) + value
            continue
        nets.update(word for word in words[1:] if "=" not in word)
    if not count:
        raise SymmetryError(f"{path} holds no capacitors")
    return couplings, nets


def coupling(couplings, a, b):
    return couplings.get(frozenset((a, b)), 0.0)


def compare(couplings, nets):
    """Every coupling of each p net against its mirror image on the n net."""
    missing = sorted(net for pair in PAIRS for net in pair if net not in nets)
    if missing:
        raise SymmetryError(f"netlist has no net {', '.join(missing)}")

    results = []
    done = set()
    for p, n in PAIRS:
        neighbours = set()
        for key in couplings:
            if p in key or n in key:
                neighbours.update(key)
        for other in sorted(neighbours - {p, n}):
            image = mirror(other)

            # Skip a comparison already made from the other pair
            key = frozenset((frozenset((p, other)), frozenset((n, image))))
            if key in done:
                continue
            done.add(key)
            results.append(Comparison((p, n), other, coupling(couplings, p, other),
                                      coupling(couplings, n, image)))
        totals = [sum(value for key, value in couplings.items() if net in key) for net in (p, n)]
        results.append(Comparison((p, n), TOTAL, *totals))
    return results


def worst(results, pair):
    mine = [result for result in results if result.pair == pair]
    return max(mine, key=lambda result: (result.mismatch / result.limit if result.judged else 0.0,
                                         result.mismatch))


def check(path, say=print):
    couplings, nets = read_netlist(path)
    say(f"symmetry: read {path}, {len(couplings)} coupled net pairs")
    results = compare(couplings, nets)
    say(f"{'pair':8} {'worst coupling':44} {'fF':>7} {'limit':>7}")
    for pair in PAIRS:
        result = worst(results, pair)
        verdict = "FAIL" if result.failed else "ok"
        say(f"{'/'.join(pair):8} {result.describe():44} {result.mismatch:7.3f} {result.limit:7.3f}  {verdict}")
    return [result for result in results if result.failed]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric symmetry",
                                     description="Compare the parasitic coupling of the p and n nets.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    options = parser.parse_args(argv)
    try:
        failures = check(options.netlist)
    except SymmetryError as error:
        print(f"symmetry: FAIL ({error})", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"symmetry: FAIL (cannot read {options.netlist}: {error})", file=sys.stderr)
        return 1
    if failures:
        for result in sorted(failures, key=lambda result: -result.mismatch):
            print(f"symmetry: over the limit: {result.describe()}, "
                  f"mismatch {result.mismatch:.3f} fF, limit {result.limit:.3f} fF")
        print(f"symmetry: FAIL ({len(failures)} couplings unbalanced)")
        return 1
    print("symmetry: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
