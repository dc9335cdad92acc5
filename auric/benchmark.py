"""Batch simulation benchmark."""

import argparse
import copy
import math
import os
import random
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from auric import ROOT, netlist, simulate, sizing

REPORT = ROOT / "runs" / "batch-benchmark.md"
BENCHES = ("threshold", "decision")
WIDTH_KEYS = {"w", "wn", "wp"}
LENGTH_KEYS = {"l", "ln", "lp"}
# the long channels of the common-mode link are fixed by design, not searched
FIXED_GROUPS = {"common_mode.isolation", "common_mode.decoupling"}


class BenchmarkError(RuntimeError):
    pass


def draw_candidates(count, seed, base=None):
    """Sizings around the current one: widths times 0.75 to 1.33, lengths times 1 to 1.33, counts kept.

    The unit capacitor stays square, and the two sides of the input pair stay alike, as the search keeps them.
    """
    base = sizing.load() if base is None else base
    generator = random.Random(seed)
    candidates = {}
    for index in range(count):
        data = copy.deepcopy(base)
        for dotted, keys in sizing.SCHEMA.items():
            if dotted in FIXED_GROUPS:
                continue
            group = sizing.lookup(data, dotted)
            for key, least in keys.items():
                if key in WIDTH_KEYS:
                    factor = math.exp(generator.uniform(math.log(0.75), math.log(1.33)))
                elif key in LENGTH_KEYS:
                    factor = generator.uniform(1.0, 1.33)
                elif key == "unit_w":
                    factor = generator.uniform(0.85, 1.15)
                else:
                    continue
                group[key] = max(least, round(group[key] * factor, 2))
        data["capacitor"]["unit_l"] = data["capacitor"]["unit_w"]
        data["latch"]["input_n"] = dict(data["latch"]["input_p"])
        candidates[f"c{index:02d}"] = sizing.check(data)
    return candidates


def single_outcome(label, process, required):
    """Outcome of one deck of one candidate, judged as a batch run is."""
    if process.timed_out:
        return simulate.Outcome(label, reason="time-out", log=process.log)
    lines = process.output.splitlines()
    error = simulate.first_error(lines)
    if error:
        return simulate.Outcome(label, reason=f"ngspice: {error}", log=process.log)
    if process.returncode != 0:
        return simulate.Outcome(label, reason=f"ngspice exited with {process.returncode}", log=process.log)
    return simulate.read_figures(simulate.Run(label, {}), lines, required, process.log)


def largest_difference(first, second, names):
    """The largest absolute difference of each figure between two sets of outcomes of the same candidates.

    A candidate that passed in one set and failed in the other is listed, never skipped.
    """
    largest = {name: 0.0 for name in names}
    disagree = []
    for label, one in first.items():
        other = second[label]
        if one.failed or other.failed:
            if one.failed != other.failed:
                disagree.append(label)
            continue
        for name in names:
            largest[name] = max(largest[name], abs(one.figures[name] - other.figures[name]))
    return largest, disagree


def side_by_side_deck(copies, corner="tt"):
    """Threshold bench with several copies of the current cell in one transient, each with its own harness.

    A cost probe only: the copies are renamed in the rendered text, not rendered by the templates.
    """
    title, body = simulate.bench_text("threshold")
    lines = body.splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("* upper cell"))
    tran = next(number for number, line in enumerate(lines) if line.startswith(".tran"))
    shared, cells, measures = lines[:first], lines[first:tran], lines[tran + 1:]
    cell = netlist.cell(sizing.load())
    parts = [title, simulate.corner_header(corner)]
    instances, results = [], []
    for index in range(copies):
        name = f"comparator_c{index}"
        parts.append(re.sub(r"^(\.subckt|\.ends) comparator\b", rf"\1 {name}", cell, flags=re.MULTILINE))

        def rename(line):
            return re.sub(r"(upper|lower)", rf"c{index}_\1", line).replace(" comparator", f" {name}")

        instances += [rename(line) for line in cells]
        results += [rename(line) for line in measures]
    return "\n".join(parts + shared + instances + [lines[tran]] + results + [".end", ""])


def models_only_deck(corner="tt"):
    return "\n".join(["* models only", simulate.corner_header(corner), "vdd vdd 0 {vdd}", "rload vdd 0 1k",
                      ".op", ".end", ""])


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def measure_all(candidates, corner, folder, processes, timeout, copies):
    """Every ngspice process of the benchmark, at most `processes` at once.

    Each bench's batch goes in first and its single decks right after it, so the two methods run in the same
    minutes and share whatever else loads the machine.
    """
    folder = Path(folder)
    jobs = {}
    started = time.monotonic()

    def report(name, process):
        print(f"benchmark: {name} done, {process.cpu_seconds:.1f} CPU s, "
              f"{time.monotonic() - started:.0f} s since the start", flush=True)

    with ThreadPoolExecutor(processes) as pool:
        for bench in BENCHES:
            def batch(bench=bench):
                result = simulate.simulate_batch(bench, candidates, corner, folder / "batch" / bench, 1, timeout)
                print(f"benchmark: {bench} batch done, {len(result.processes)} process, "
                      f"{result.cpu_seconds:.1f} CPU s", flush=True)
                return result
            jobs[("batch", bench)] = pool.submit(batch)
            for label, data in candidates.items():
                def single(bench=bench, label=label, data=data):
                    process = simulate.execute(simulate.single_deck(bench, data, corner),
                                               folder / "single" / bench / label, timeout)
                    report(f"{bench} {label} alone", process)
                    return process
                jobs[("single", bench, label)] = pool.submit(single)

        def load():
            process = simulate.execute(models_only_deck(corner), folder / "models", timeout)
            report("models-only deck", process)
            return process
        jobs[("models",)] = pool.submit(load)
        for count in copies:
            def probe(count=count):
                process = simulate.execute(side_by_side_deck(count, corner), folder / "side" / f"copies{count}",
                                           timeout * count)
                report(f"side-by-side threshold deck of {count}", process)
                return process
            jobs[("side", count)] = pool.submit(probe)
        return {key: job.result() for key, job in jobs.items()}


def analysis_seconds(output):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", output)
    return sum(float(value) for value in found) if found else None


def load_average():
    try:
        return f"{os.getloadavg()[0]:.1f}"
    except OSError:
        return "unknown"


def write_report(path, candidates, corner, results, seed, copies, started, revision, elapsed, argv):
    lines = [
        "# Batch simulation benchmark",
        "",
        f"Generated by `{' '.join(['python -m auric.benchmark', *argv])}` (auric/benchmark.py); do not edit.",
        "",
        f"The run started {started[0]} at commit {revision} on a machine of {os.cpu_count()} shared cores "
        f"and took {elapsed / 60:.1f} min of wall time. The load average of the machine was {started[1]} at the "
        f"start and {load_average()} at the end, other users' runs included. It drew {len(candidates)} candidates with seed {seed} "
        "around `designs/comparator/sizing.toml` (every width times 0.75 to 1.33, every length times 1 to 1.33, "
        "the unit capacitor times 0.85 to 1.15, the two sides of the input pair alike, counts and the "
        "common-mode link kept) and simulated their "
        f"schematic netlists at {corner} on the threshold and decision benches rendered from the templates.",
        "",
        "- One process per candidate: the deck of `auric.simulate.single_deck`, laid out as the sign-off "
        "runs it (title, models, cell, bench).",
        "- Batch: every candidate in one ngspice process (`auric.simulate.simulate_batch`, one worker), a "
        "control loop that sets each candidate's sizes with `alterparam`, resets and runs the bench.",
        "",
        "CPU seconds are user plus system time of the ngspice processes (from `os.wait4`), with at most three "
        "processes at once, one thread each.",
        "",
        "| Bench | Method | ngspice processes | Candidates with figures | CPU s | Candidate-corner "
        "simulations per CPU s | Batch over single |",
        "|---|---|---|---|---|---|---|",
    ]
    summary = {}
    for bench in BENCHES:
        batch = results[("batch", bench)]
        singles = {label: results[("single", bench, label)] for label in candidates}
        required = simulate.BENCH_FIGURES[bench]
        single_outcomes = {label: single_outcome(label, process, required) for label, process in singles.items()}
        batch_outcomes = {outcome.label: outcome for outcome in batch.outcomes}
        single_cpu = sum(process.cpu_seconds for process in singles.values())
        single_rate = len(candidates) / single_cpu
        batch_rate = len(candidates) / batch.cpu_seconds
        passed_single = sum(not outcome.failed for outcome in single_outcomes.values())
        passed_batch = sum(not outcome.failed for outcome in batch_outcomes.values())
        lines.append(f"| {bench} | one process per candidate | {len(singles)} | {passed_single} | "
                     f"{single_cpu:.1f} | {single_rate:.4f} | |")
        lines.append(f"| {bench} | batch | {len(batch.processes)} | {passed_batch} | {batch.cpu_seconds:.1f} | "
                     f"{batch_rate:.4f} | {batch_rate / single_rate:.2f} |")
        largest, disagree = largest_difference(batch_outcomes, single_outcomes, required)
        analysis = [analysis_seconds(process.output) for process in singles.values()]
        summary[bench] = {
            "largest": largest, "disagree": disagree,
            "failed": {label: outcome.reason for label, outcome in single_outcomes.items() if outcome.failed},
            "batch_failed": {label: outcome.reason for label, outcome in batch_outcomes.items() if outcome.failed},
            "single_cpu": single_cpu / len(candidates),
            "batch_cpu": batch.cpu_seconds / len(candidates),
            "analysis": sum(analysis) / len(analysis) if None not in analysis else None,
            "ratio": batch_rate / single_rate,
        }
    lines += ["", "## Figures", "",
              "Each candidate's figures from the batch against those of its own deck:", "",
              "| Bench | Figure | Largest difference | Candidates that failed in one method only |",
              "|---|---|---|---|"]
    for bench in BENCHES:
        for name, value in summary[bench]["largest"].items():
            lines.append(f"| {bench} | {name} | {value:.6g} | {', '.join(summary[bench]['disagree']) or 'none'} |")
    for bench in BENCHES:
        for label, reason in summary[bench]["failed"].items():
            lines.append(f"\n{bench} {label} failed alone: {reason}; in the batch: "
                         f"{summary[bench]['batch_failed'].get(label, 'passed')}.")
    models = results[("models",)]
    lines += ["", "## Where the time goes", "",
              "| Probe | CPU s | Analysis, s | Analysis per candidate, s |", "|---|---|---|---|",
              f"| models only, one resistor, .op | {models.cpu_seconds:.1f} | | |"]
    for bench in BENCHES:
        analysis = summary[bench]["analysis"]
        shown = "not printed" if analysis is None else f"{analysis:.1f}"
        lines.append(f"| {bench}, one candidate alone, mean of {len(candidates)} | "
                     f"{summary[bench]['single_cpu']:.1f} | {shown} | {shown} |")
    per_copy = {}
    for count in copies:
        process = results[("side", count)]
        analysis = analysis_seconds(process.output)
        printed = sum(1 for name in simulate.figures(process.output) if name.endswith("_error_mv"))
        if analysis is not None:
            per_copy[count] = analysis / count
        shown = ("not printed", "not printed") if analysis is None else (f"{analysis:.1f}",
                                                                         f"{analysis / count:.1f}")
        copies_of = "1 copy" if count == 1 else f"{count} copies"
        lines.append(f"| threshold, {copies_of} of the current cell side by side in one transient, "
                     f"{printed} of {2 * count} figures printed | {process.cpu_seconds:.1f} | {shown[0]} | "
                     f"{shown[1]} |")
    lines += ["", "ngspice counts its analysis in CPU seconds of its own process, and the rest of a single deck's CPU "
              "time is loading the models and reading the netlist.", ""]
    for bench in BENCHES:
        row = summary[bench]
        if row["analysis"] is None:
            lines.append(f"The {bench} decks printed no analysis time, so their share of model loading is unknown.")
            continue
        lines.append(
            f"A {bench} deck of one candidate spent {row['single_cpu'] - row['analysis']:.1f} CPU s outside its "
            f"analysis and {row['analysis']:.1f} s in it, so a batch that loaded the models for free could run "
            f"at most {row['single_cpu'] / row['analysis']:.2f} times as many candidates per CPU second. The batch "
            f"spent {row['batch_cpu']:.1f} CPU s a candidate and ran {row['ratio']:.2f} times as many, against the "
            "goal of 10.")
        lines.append("")
    if len(per_copy) > 1:
        fewest, most = min(per_copy), max(per_copy)
        lines += [f"Side by side in one transient, the analysis took {per_copy[fewest]:.1f} s a copy with "
                  f"{fewest} {'copy' if fewest == 1 else 'copies'} and {per_copy[most]:.1f} s a copy with {most} "
                  "copies. The side-by-side decks are a "
                  "cost probe made by renaming the rendered threshold deck, and `auric.simulate` does not use "
                  "them."]
    lines.append("")
    Path(path).write_text("\n".join(lines))
    print(f"benchmark: wrote {path}", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="auric benchmark",
                                     description="CPU cost of batch ngspice against one process per candidate.")
    parser.add_argument("--candidates", type=int, default=20, help="candidates drawn (default 20)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draw (default 1)")
    parser.add_argument("--corner", default="tt", help="corner of the specification (default tt)")
    parser.add_argument("--processes", type=int, default=3, help="ngspice processes at once (default 3)")
    parser.add_argument("--copies", default="1,3",
                        help="copies of the side-by-side probe, comma-separated (default 1,3; empty for none)")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds one run may take (default 1800)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "benchmark"), help="run folders")
    parser.add_argument("--out", default=str(REPORT), help="report (default runs/batch-benchmark.md)")
    args = parser.parse_args(argv)
    try:
        copies = [int(word) for word in args.copies.split(",") if word.strip()]
        candidates = draw_candidates(args.candidates, args.seed)
        print(f"benchmark: {len(candidates)} candidates, seed {args.seed}, {args.corner}, "
              f"{args.processes} processes at once", flush=True)
        started, revision, begin = (time.strftime("%Y-%m-%d %H:%M"), load_average()), commit(), time.monotonic()
        results = measure_all(candidates, args.corner, args.folder, args.processes, args.timeout, copies)
        write_report(args.out, candidates, args.corner, results, args.seed, copies, started, revision,
                     time.monotonic() - begin, argv)
    except (BenchmarkError, simulate.SimulationError, sizing.SizingError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
