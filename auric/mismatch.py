"""Mismatch estimate of the trip points."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from auric import ROOT, netlist, simulate, sizing

FIGURES = simulate.BENCH_FIGURES["threshold"]
BENCH_FIGURES = {name: simulate.BENCH_FIGURES[name] for name in ("threshold", "decision", "power", "kickback")}


class MismatchError(RuntimeError):
    pass


def header(corner, seed):
    """Models of a corner, with mismatch unless the seed is 0."""
    table = simulate.corners()
    if corner not in table:
        raise MismatchError(f"mismatch: no corner {corner}")
    row = table[corner]
    library = simulate.models()
    section = f"{row['process']}_mm" if seed else row["process"]
    return "\n".join([
        f".lib {library} {section}",
        f".option seed={seed}",
        f".temp {row['temp']}",
        f".param vdd={row['vdd']}",
        ""])


def bench_body(name="threshold"):
    text = (netlist.BENCHES / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    return title, body


def parse(output, names=FIGURES):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MismatchError(f"mismatch: {name} was not printed")
        try:
            values[name] = float(match.group(1))
        except ValueError as error:
            raise MismatchError(f"mismatch: {name} = {match.group(1)} does not parse") from error
    return values


def statistics(samples, names=FIGURES):
    """Mean, sigma and mean plus and minus three sigma of each figure over every sample."""
    if len(samples) < 2:
        raise MismatchError("mismatch: at least two samples are needed")
    result = {}
    for name in names:
        values = [sample[name] for sample in samples]
        if any(not math.isfinite(value) for value in values):
            raise MismatchError(f"mismatch: a sample of {name} is not a number")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        result[name] = {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}
    return result


def estimate(cell, corner, samples, folder, workers, bench="threshold"):
    title, body = bench_body(bench)
    names = BENCH_FIGURES[bench]

    def one(seed):
        deck = "\n".join([title, header(corner, seed), cell, body])
        output = simulate.run(deck, Path(folder) / f"{bench}_{corner}_{seed}")
        return parse(output, names)

    if samples == 0:
        return one(0)
    with ThreadPoolExecutor(workers) as pool:
        return statistics(list(pool.map(one, range(1, samples + 1))), names)


def estimate_batch(data, corner, samples, folder, workers, bench="threshold"):
    """The same estimate from batch decks, one ngspice process a worker; each sample draws as its own deck would."""
    names = BENCH_FIGURES[bench]
    result = simulate.mismatch_batch(bench, data, corner, samples, folder, workers)
    for outcome in result.outcomes:
        if outcome.failed:
            raise MismatchError(f"mismatch: {outcome.label} failed: {outcome.reason}")
    print(f"mismatch: {simulate.plural(len(result.processes), 'ngspice process', 'es')}, "
          f"{result.cpu_seconds:.1f} CPU s", flush=True)
    return statistics([outcome.figures for outcome in result.outcomes], names)


def override(data, assignments):
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        *groups, leaf = key.split(".")
        group = data
        for part in groups:
            group = group[part]
        if leaf not in group:
            raise MismatchError(f"mismatch: no sizing key {key}")
        group[leaf] = int(value) if isinstance(group[leaf], int) else float(value)
    return sizing.check(data)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric mismatch",
                                     description="Run a bench on the schematic with mismatch samples.")
    parser.add_argument("--corner", default="tt", help="corner of the specification (default tt)")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples; 0 runs once without mismatch")
    parser.add_argument("--bench", default="threshold", choices=sorted(BENCH_FIGURES), help="bench to run")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="ngspice runs at once")
    parser.add_argument("--batch", action="store_true",
                        help="run the samples in batch decks, the models loaded once a worker")
    parser.add_argument("--folder", default=str(ROOT / "build" / "mismatch"),
                        help="run folders (default build/mismatch)")
    parser.add_argument("set", nargs="*", help="sizing overrides such as latch.input_p.l=0.6")
    args = parser.parse_args(argv)
    try:
        data = override(sizing.load(), args.set)
        print(f"mismatch: {args.bench} bench, {args.samples} samples at {args.corner} {' '.join(args.set)}",
              flush=True)
        if args.batch and args.samples:
            result = estimate_batch(data, args.corner, args.samples, args.folder, args.workers, args.bench)
        else:
            result = estimate(netlist.cell(data), args.corner, args.samples, args.folder, args.workers, args.bench)
    except (MismatchError, sizing.SizingError, simulate.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1
    if args.samples == 0:
        for name, value in result.items():
            print(f"{name}: {value:.4g}")
        return 0
    for name, row in result.items():
        print(f"{name}: mean {row['mean']:.2f} sigma {row['sigma']:.2f} "
              f"mean-3sigma {row['low']:.2f} mean+3sigma {row['high']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
