"""Batch ngspice runs."""

import argparse
import copy
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from auric import ROOT, measure, netlist, pdk, sizing

LIMITS = ROOT / "signoff" / "comparator.limits.toml"
PROCESS_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}

# figures that each bench must print
BENCH_FIGURES = {
    "threshold": ("upper_error_mv", "lower_error_mv"),
    "decision": ("decision_time_ns",),
    "power": ("supply_current_ua",),
    "kickback": ("kickback_mv",),
    "range": ("wrong_decisions",),
    "load": ("input_capacitance_ff",),
}

PARAMETER_PREFIX = "auric_"
MARKER = "auric batch"
ERROR_LINE = re.compile(r"^\s*(pp)?error\b|simulation\(s\) aborted|timestep too small|simulation interrupted",
                        re.IGNORECASE)
# a measure that fails prints an error line too, but leaves the circuit and the next runs alone
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def models():
    try:
        return pdk.models()
    except pdk.KitError as error:
        raise SimulationError(str(error)) from error


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def corner_row(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise SimulationError(f"simulate: no corner {name}")
    return table[name]


def corner_header(name, path=LIMITS, section_suffix=""):
    """Model, supply and temperature lines of one corner of the specification."""
    corner = corner_row(name, path)
    lines = [f".lib {models()} {PROCESS_SECTIONS[corner['process']]}{section_suffix}"]
    lines.append(f".param vdd={corner['vdd']}")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"


def mismatch_header(name, path=LIMITS):
    """Model lines of a corner with mismatch, without a seed; each batch run sets its own with setseed."""
    return corner_header(name, path, "_mm")


@dataclass
class Process:
    """One ngspice process: what it printed, how it ended and the CPU time it used."""
    output: str
    returncode: int | None
    cpu_seconds: float
    timed_out: bool
    log: Path
    limit: float = 0.0


def execute(deck, folder, timeout, deck_name="deck.sp", log_name="run.log"):
    """Run ngspice on one deck in its own folder with one thread, and count its CPU time."""
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise SimulationError(f"simulate: {tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk.write_spiceinit(folder)
    (folder / deck_name).write_text(deck)
    log = folder / log_name
    # Line-buffered stdout keeps the errors on stderr in order with the batch markers.
    with open(log, "w") as stream:
        child = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_name], cwd=folder,
                                 stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        ended = {}

        def reap():
            _, status, usage = os.wait4(child.pid, 0)
            ended["code"] = os.waitstatus_to_exitcode(status)
            ended["cpu"] = usage.ru_utime + usage.ru_stime

        reaper = threading.Thread(target=reap)
        reaper.start()
        reaper.join(timeout)
        timed_out = reaper.is_alive()
        if timed_out:
            child.kill()
            reaper.join()
        child.returncode = ended["code"]
    return Process(log.read_text(errors="replace"), ended["code"], ended["cpu"], timed_out, log, timeout)


def run(deck, folder, timeout=600):
    """Run one deck in its own folder with one thread and return what ngspice printed."""
    folder = Path(folder)
    process = execute(deck, folder, timeout)
    if process.timed_out:
        raise SimulationError(f"simulate: ngspice ran past {timeout} s in {folder}")
    # a .control line that does not parse prints PPerror and the run goes on
    errors = [line for line in process.output.splitlines() if line.lstrip().lower().startswith(("error", "pperror"))]
    if process.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit {process.returncode}"
        raise SimulationError(f"simulate: ngspice failed in {folder}: {reason}")
    return process.output


def figures(output):
    """Every 'name = number' line that ngspice printed, as floats."""
    values = {}
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        name = parts[0].strip().lower()
        token = parts[1].split()[0] if parts[1].split() else ""
        try:
            values[name] = float(token)
        except ValueError:
            continue
    return values


# batch decks

def parameter_names(data, prefix=""):
    """Map each dotted sizing key to the name of its deck parameter."""
    names = {}
    for key, value in data.items():
        dotted = f"{prefix}{key}"
        if isinstance(value, dict):
            names.update(parameter_names(value, dotted + "."))
        else:
            names[dotted] = PARAMETER_PREFIX + dotted.replace(".", "_")
    return names


def parameter_values(data, keys):
    """Deck parameter name and value of the named sizing keys, written so that ngspice reads back the same number."""
    return {name: repr(sizing.lookup(data, dotted)) for dotted, name in parameter_names(data).items() if dotted in keys}


def varying_keys(runs):
    """The sizing keys whose values differ between the runs of a batch."""
    return {dotted for dotted in parameter_names(runs[0].sizing)
            if len({repr(sizing.lookup(item.sizing, dotted)) for item in runs}) > 1}


def parameterised_cell(data, keys):
    """The cell from its template, with the named sizing keys as references to deck parameters.

    Only the keys that differ between runs become parameters. A device line with a parameter takes its
    mismatch draws in another order, and a count as a parameter writes m=1 mult=1 on single devices, so a
    key that every run shares stays a number and a mismatch batch of one sizing draws as the single decks do.
    """
    references = copy.deepcopy(data)
    for dotted, name in parameter_names(data).items():
        if dotted not in keys:
            continue
        *groups, leaf = dotted.split(".")
        node = references
        for part in groups:
            node = node[part]
        node[leaf] = "{" + name + "}"
    return netlist.cell(references)


def bench_text(bench):
    """Title and body of a bench rendered from its template, without the closing .end."""
    template = netlist.TEMPLATES / f"bench_{bench}.sp.j2"
    if not template.is_file():
        raise SimulationError(f"simulate: no bench template {template.name}")
    return split_deck(netlist.bench(template)[1])


def bench_figures(bench):
    if bench not in BENCH_FIGURES:
        raise SimulationError(f"simulate: no figures are listed for the {bench} bench")
    return BENCH_FIGURES[bench]


def single_deck(bench, data, corner):
    """The one-candidate deck of a bench, laid out as the sign-off runs it: title, models, cell, bench."""
    title, body = bench_text(bench)
    return "\n".join([title, corner_header(corner), netlist.cell(data), body, ".end", ""])


def split_deck(text):
    """Title line and body of a plain deck, with its closing .end taken off."""
    title, _, body = text.partition("\n")
    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError("simulate: the bench deck does not end with .end")
    return title, "\n".join(lines[:-1]).rstrip() + "\n"


@dataclass
class Run:
    """One candidate in a batch deck: its sizes and, for a mismatch sample, its seed."""
    label: str
    sizing: dict
    seed: int | None = None


@dataclass
class Outcome:
    """Figures of one run, or the reason it failed; a failed run carries no figures."""
    label: str
    figures: dict = field(default_factory=dict)
    reason: str | None = None
    log: Path | None = None

    @property
    def failed(self):
        return self.reason is not None


def batch_deck(title, header, body, runs):
    """One deck for many runs: the models load once, and a control loop sets each run's sizes and resets."""
    names = parameter_names(runs[0].sizing)
    for item in runs:
        if parameter_names(item.sizing) != names:
            raise SimulationError(f"simulate: {item.label} has other sizing keys than {runs[0].label}")
    keys = varying_keys(runs)
    first = parameter_values(runs[0].sizing, keys)
    lines = [title.rstrip(), header.rstrip()]
    if first:
        lines.append("* sizes of the first run; the control section sets each run's own before its reset")
        lines += [f".param {name}={value}" for name, value in first.items()]
    lines += [parameterised_cell(runs[0].sizing, keys).rstrip(), "", body.rstrip(), "", ".control"]
    for index, item in enumerate(runs):
        values = parameter_values(item.sizing, keys)
        lines.append(f"echo {MARKER} begin {index}")
        lines += [f"alterparam {name}={value}" for name, value in values.items()]
        if item.seed is not None:
            lines.append(f"setseed {item.seed}")
        lines += ["reset", "run", f"echo {MARKER} end {index}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def first_error(lines):
    """The first error line with the short lines that follow it, which name the cause."""
    for number, line in enumerate(lines):
        if ERROR_LINE.search(line) and not MEASURE_ERROR.match(line):
            words = [line.strip()]
            for after in lines[number + 1:number + 4]:
                if after.strip() and len(after.strip()) < 100:
                    words.append(after.strip())
            return " / ".join(words[:3])
    return None


def read_figures(item, lines, required, log):
    """Outcome of one run whose segment holds no ngspice error."""
    try:
        results = measure.read("\n".join(lines))
    except measure.MeasureError as problem:
        return Outcome(item.label, reason=str(problem), log=log)
    failed = [name for name, value in results.items() if value is None]
    if failed:
        return Outcome(item.label, reason=f"measure {failed[0]} failed", log=log)
    missing = [name for name in required if name not in results]
    if missing:
        return Outcome(item.label, reason=f"{missing[0]} was not printed", log=log)
    if not results:
        return Outcome(item.label, reason="no figure was printed", log=log)
    return Outcome(item.label, figures=results, log=log)


def read_batch(process, runs, required):
    """Outcomes of the runs that one process decided, and the index from which the rest must run again.

    A run is decided when its segment is complete, or when ngspice went wrong in it. Every run after an
    ngspice error is run again in a new process, because a failed reset can leave the old circuit in place
    and print its figures again. A failed measure in a clean segment leaves the next runs alone.
    """
    if process.timed_out:
        reason = f"time-out: ngspice ran past {process.limit:g} s, so no run of this deck is trusted"
        return [Outcome(item.label, reason=reason, log=process.log) for item in runs], None
    lines = process.output.splitlines()
    begins, ends = {}, {}
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 4 and " ".join(words[:2]) == MARKER and words[3].isdigit():
            index = int(words[3])
            if words[2] == "begin" and index not in begins:
                begins[index] = number
            elif words[2] == "end" and index not in ends:
                ends[index] = number
    stopped = f"ngspice stopped before the end of the run (exit {process.returncode})"
    outcomes = []
    start = 0
    for index, item in enumerate(runs):
        if index not in begins:
            if index == 0:
                error = first_error(lines)
                outcomes.append(Outcome(item.label, reason=f"ngspice: {error}" if error else stopped,
                                        log=process.log))
                return outcomes, 1
            return outcomes, index
        before = lines[start:begins[index]]
        if index == 0 and first_error(before):
            # the first parse carries the first run's sizes
            outcomes.append(Outcome(item.label, reason=f"ngspice: {first_error(before)}", log=process.log))
            return outcomes, 1
        if index not in ends or ends[index] < begins[index]:
            segment = lines[begins[index] + 1:]
            error = first_error(segment)
            outcomes.append(Outcome(item.label, reason=f"ngspice: {error}" if error else stopped,
                                    log=process.log))
            return outcomes, index + 1
        segment = lines[begins[index] + 1:ends[index]]
        error = first_error(segment)
        if error:
            outcomes.append(Outcome(item.label, reason=f"ngspice: {error}", log=process.log))
            return outcomes, index + 1
        outcomes.append(read_figures(item, segment, required, process.log))
        start = ends[index] + 1
    if process.returncode != 0:
        reason = f"ngspice exited with {process.returncode} after the runs, so none is trusted"
        return [Outcome(item.label, reason=reason, log=process.log) for item in runs], None
    return outcomes, None


@dataclass
class Batch:
    """Outcomes in the order of the runs, and the ngspice processes that made them."""
    outcomes: list
    processes: list

    @property
    def cpu_seconds(self):
        return sum(process.cpu_seconds for process in self.processes)

    def outcome(self, label):
        for outcome in self.outcomes:
            if outcome.label == label:
                return outcome
        raise KeyError(label)


def run_batch(title, header, body, runs, folder, required=(), workers=1, timeout=600):
    """Run many candidates in few ngspice processes, one folder and one process at a time per worker.

    The time-out is per run, so a process of n runs may take n times as long.
    """
    runs = list(runs)
    if not runs:
        return Batch([], [])
    labels = [item.label for item in runs]
    if len(set(labels)) != len(labels):
        raise SimulationError("simulate: two runs of a batch share a label")
    workers = max(1, min(workers, len(runs)))
    size, extra = divmod(len(runs), workers)
    shares, begin = [], 0
    for worker in range(workers):
        end = begin + size + (1 if worker < extra else 0)
        shares.append(runs[begin:end])
        begin = end

    def work(worker):
        share, outcomes, processes = shares[worker], [], []
        while share:
            attempt = len(processes) + 1
            deck = batch_deck(title, header, body, share)
            process = execute(deck, Path(folder) / f"worker{worker}", timeout * len(share),
                              deck_name=f"batch{attempt}.sp", log_name=f"batch{attempt}.log")
            processes.append(process)
            decided, rest = read_batch(process, share, required)
            outcomes += decided
            share = share[rest:] if rest is not None else []
        return outcomes, processes

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(work, range(workers)))
    outcomes = [outcome for result in results for outcome in result[0]]
    processes = [process for result in results for process in result[1]]
    return Batch(outcomes, processes)


def simulate_batch(bench, candidates, corner, folder, workers=1, timeout=600):
    """Run a bench on many candidate sizings at one corner; candidates maps a label to a sizing."""
    title, body = bench_text(bench)
    runs = [Run(label, data) for label, data in candidates.items()]
    return run_batch(title, corner_header(corner), body, runs, folder, bench_figures(bench), workers, timeout)


def mismatch_batch(bench, data, corner, samples, folder, workers=1, timeout=600):
    """Run a bench on one sizing with mismatch samples 1 to samples, each drawing its own."""
    title, body = bench_text(bench)
    runs = [Run(f"sample{seed}", data, seed) for seed in range(1, samples + 1)]
    return run_batch(title, mismatch_header(corner), body, runs, folder, bench_figures(bench), workers, timeout)


def worst(outcomes, name, larger_is_worse=True):
    """The worst value of one figure over outcomes such as corners; a failed or missing one fails."""
    outcomes = list(outcomes)
    if not outcomes:
        raise SimulationError(f"simulate: no outcome to take the worst {name} from")
    values = []
    for outcome in outcomes:
        if outcome.failed:
            raise SimulationError(f"simulate: {outcome.label} failed: {outcome.reason}")
        if name not in outcome.figures:
            raise SimulationError(f"simulate: {outcome.label} has no {name}")
        values.append(outcome.figures[name])
    return max(values) if larger_is_worse else min(values)


def plural(count, noun, ending="s"):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}{ending}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric simulate",
                                     description="Run a bench on several sizings in one ngspice deck a worker.")
    parser.add_argument("sizings", nargs="*", help="sizing files (default designs/comparator/sizing.toml)")
    parser.add_argument("--bench", default="threshold", choices=sorted(BENCH_FIGURES), help="bench to run")
    parser.add_argument("--corner", default="tt", help="corner of the specification (default tt)")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples of the one sizing given; 0 runs the sizings without mismatch")
    parser.add_argument("--workers", type=int, default=1, help="ngspice processes at once (default 1)")
    parser.add_argument("--timeout", type=float, default=600, help="seconds a run may take (default 600)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "batch"), help="run folders (default build/batch)")
    args = parser.parse_args(argv)
    paths = args.sizings or [str(sizing.SIZING_PATH)]
    try:
        candidates = {Path(path).stem if len(paths) == 1 else f"c{index}_{Path(path).stem}": sizing.load(path)
                      for index, path in enumerate(paths)}
        if args.samples:
            if len(candidates) != 1:
                raise SimulationError("simulate: mismatch samples take one sizing")
            print(f"simulate: {args.bench} bench, {args.samples} mismatch samples at {args.corner}", flush=True)
            result = mismatch_batch(args.bench, next(iter(candidates.values())), args.corner, args.samples,
                                    args.folder, args.workers, args.timeout)
        else:
            print(f"simulate: {args.bench} bench, {plural(len(candidates), 'sizing')} at {args.corner}", flush=True)
            result = simulate_batch(args.bench, candidates, args.corner, args.folder, args.workers, args.timeout)
    except (SimulationError, sizing.SizingError) as error:
        print(error, file=sys.stderr)
        return 1
    names = BENCH_FIGURES[args.bench]
    for outcome in result.outcomes:
        if outcome.failed:
            print(f"{outcome.label}: failed, {outcome.reason}")
        else:
            print(f"{outcome.label}: " + ", ".join(f"{name} {outcome.figures[name]:.6g}" for name in names))
    print(f"simulate: {plural(len(result.processes), 'ngspice process', 'es')}, {result.cpu_seconds:.1f} CPU s")
    return 1 if any(outcome.failed for outcome in result.outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
