"""Sizing search."""

import argparse
import copy
import csv
import importlib
import importlib.util
import math
import os
import shlex
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import optuna
from optuna.storages.journal import JournalFileBackend
from optuna.trial import TrialState

from auric import ROOT, simulate, sizing
from auric.benchmark import commit

SPACE = ROOT / "designs" / "comparator" / "space.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
CONFIG = "signoff/comparator.toml"
RUNS = ROOT / "runs"
BUILD = ROOT / "build" / "search"

# widths and lengths move on a 10 nm grid, as sizing.toml writes them
STEP_UM = 0.01

# Guard bands against the scatter of the sign-off's own figures. A true noise of 0.535 mV passes the
# 200-decision upper bound at 95 %, and a 400-decision point estimate must then be at most 0.46 mV. A noise
# figure of the hand model is a true noise and is held to the first. The 3-sigma figure of 40 samples
# scatters by about 0.375 sigma.
NOISE_TARGET_MV = 0.46
NOISE_TRUE_MV = 0.535
THRESHOLD_SIGMAS = 3 + 1.65 * 0.375
# Decision time and supply current from levels 1 and 2 are held this far under their limits. Level 2 fell
# short of the sign-off figures of the committed sizing by up to 15.3 % and 8.0 % (runs/search-agreement.md).
# Level 3 gives the sign-off's own figures, which are held to the limits.
DECISION_MARGIN = 0.16
SUPPLY_MARGIN = 0.08
PREDICTION_MARGIN = {"decision_time_ns": DECISION_MARGIN, "supply_current_ua": SUPPLY_MARGIN}
# the overdrive of the decision bench, which a residue of the previous cycle must stay under
MEMORY_LIMIT_MV = 1.0

SIMULATED_CORNERS = ("tt", "ss_cold", "ff_hot")
SHORT_CORNERS = ("tt",)
LEVEL2_BENCHES = ("threshold", "decision", "power")
LEVEL3_BENCHES = ("threshold", "decision", "power", "kickback", "range", "load")
MISMATCH_SAMPLES = 40
NOISE_DECISIONS = 400

# every fifth level-1 reject, by count, goes on to level 2
REJECT_SHARE = 5
CONSTRAINT_CAP = 1000.0

HAND_FIGURES = ("supply_current_ua", "decision_time_ns", "memory_mv", "threshold_sigma_mv", "threshold_mean_mv",
                "noise_mv")
WIRED_NETS = ("xp", "xn", "s1", "s1b", "s1a", "s1ab", "s2", "s2b", "sl", "slb", "op", "on", "dp", "dn")
# p and n images of the nets of the cell
MIRROR = {"xp": "xn", "cip": "cin", "crp": "crn", "op": "on", "dp": "dn", "opb": "onb", "opd": "ond", "q": "qb",
          "qi": "qbi"}
MIRROR |= {n: p for p, n in MIRROR.items()}

# figures of the search at each corner, each taken from the highest level that measured it
POSITIVE = {"supply_current_ua", "decision_time_ns", "memory_mv", "noise_mv", "upper_sigma_mv", "lower_sigma_mv",
            "kickback_mv", "wrong_decisions", "area_um2"}
CELL_CORNER = "cell"
INFINITE = {"decision_time_ns"}


class SearchError(RuntimeError):
    pass


def limits(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in data["spec"]}
    return [corner["name"] for corner in data["corner"]], rows


# search space

@dataclass(frozen=True)
class Variable:
    name: str
    least: float
    greatest: float
    count: bool
    choices: tuple = ()

    def suggest(self, trial):
        if self.choices:
            return trial.suggest_categorical(self.name, list(self.choices))
        if self.count:
            return trial.suggest_int(self.name, int(self.least), int(self.greatest))
        return round(trial.suggest_float(self.name, self.least, self.greatest, step=STEP_UM), 2)


@dataclass
class Space:
    variables: list
    ties: dict
    base: dict

    def sizing(self, values):
        """The committed sizing with the searched sizes put in and the tied ones copied."""
        data = copy.deepcopy(self.base)
        for variable in self.variables:
            assign(data, variable.name, values[variable.name])
        for target, source in self.ties.items():
            assign(data, target, sizing.lookup(data, source))
        return sizing.check(data)

    def sizes(self, data):
        names = [variable.name for variable in self.variables] + list(self.ties)
        return {name: sizing.lookup(data, name) for name in names}


def assign(data, dotted, value):
    *groups, leaf = dotted.split(".")
    node = sizing.lookup(data, ".".join(groups)) if groups else data
    if not isinstance(node, dict) or leaf not in node:
        raise SearchError(f"search: the sizing has no {dotted}")
    node[leaf] = value


def load_space(path=SPACE, base=None):
    """Variables and ties of the search space; every size not named stays as in the committed sizing."""
    path = Path(path)
    base = sizing.load() if base is None else base
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"search: can't read {path}: {error}") from error
    unknown = sorted(set(data) - {"range", "choice", "tie"})
    if unknown:
        raise SearchError(f"search: {path} has a table [{unknown[0]}] that the search does not know")
    if not data.get("range"):
        raise SearchError(f"search: {path} has no [range]")
    variables = []
    for name, bounds in list(data["range"].items()) + list(data.get("choice", {}).items()):
        try:
            current = sizing.lookup(base, name)
        except sizing.SizingError as error:
            raise SearchError(f"search: {path}: {error}") from error
        if not isinstance(current, (int, float)) or isinstance(current, bool):
            raise SearchError(f"search: {path}: {name} is not a size")
        if any(variable.name == name for variable in variables):
            raise SearchError(f"search: {path}: {name} is given twice")
        if name in data.get("choice", {}):
            count = name.rsplit(".", 1)[-1] in sizing.COUNT_KEYS
            if (not isinstance(bounds, list) or len(bounds) < 2 or len(set(bounds)) != len(bounds)
                    or not all(isinstance(value, int if count else (int, float)) and not isinstance(value, bool)
                               for value in bounds)):
                raise SearchError(f"search: {path}: {name} must list two or more distinct "
                                  + ("whole counts" if count else "sizes"))
            variables.append(Variable(name, min(bounds), max(bounds), count, tuple(bounds)))
            continue
        if (not isinstance(bounds, list) or len(bounds) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in bounds)):
            raise SearchError(f"search: {path}: {name} must be [least, greatest]")
        least, greatest = bounds
        count = name.rsplit(".", 1)[-1] in sizing.COUNT_KEYS
        if count and not all(isinstance(value, int) for value in bounds):
            raise SearchError(f"search: {path}: {name} is a count and takes whole bounds")
        if not least < greatest:
            raise SearchError(f"search: {path}: {name} has least {least} not below greatest {greatest}")
        variables.append(Variable(name, least, greatest, count))
    names = {variable.name for variable in variables}
    ties = {}
    for target, source in data.get("tie", {}).items():
        if target in names:
            raise SearchError(f"search: {path}: {target} is both searched and tied")
        for dotted in (target, source):
            try:
                sizing.lookup(base, dotted)
            except sizing.SizingError as error:
                raise SearchError(f"search: {path}: {error}") from error
        ties[target] = source
    return Space(variables, ties, base)


# figures and rows

def key(name, corner):
    return f"{name}@{corner}"


def split_key(text):
    name, _, corner = text.partition("@")
    return name, corner


@dataclass(frozen=True)
class Row:
    """A binding row as the search holds it: a target under the limit and the figures it reads at a corner."""
    name: str
    target: float
    unit: str
    figures: tuple
    magnitude: bool = False

    def value(self, figures, factors):
        """The row's figure at one corner, each figure times its factor from evidence()."""
        parts = []
        for name in self.figures:
            value = abs(figures[name]) if self.magnitude or name.endswith("_mean_mv") else figures[name]
            parts.append(value * factors.get(name, 1.0))
        if len(parts) == 2:
            return parts[0] + THRESHOLD_SIGMAS * parts[1]
        return parts[0]


def rows(path=LIMITS):
    """Every binding row of the specification with its guard band, and the memory screen of level 1."""
    _, spec = limits(path)

    def greatest(name):
        if name not in spec or "max" not in spec[name]:
            raise SearchError(f"search: the specification has no upper limit for {name}")
        return float(spec[name]["max"])

    return (
        Row("noise", NOISE_TARGET_MV, "mV", ("noise_mv",)),
        Row("threshold_error_upper", greatest("threshold_error_upper"), "mV", ("upper_mean_mv", "upper_sigma_mv")),
        Row("threshold_error_lower", greatest("threshold_error_lower"), "mV", ("lower_mean_mv", "lower_sigma_mv")),
        Row("threshold_nominal_upper", greatest("threshold_nominal_upper"), "mV", ("upper_nominal_mv",), True),
        Row("threshold_nominal_lower", greatest("threshold_nominal_lower"), "mV", ("lower_nominal_mv",), True),
        Row("decision_time", greatest("decision_time"), "ns", ("decision_time_ns",)),
        Row("supply_current", greatest("supply_current"), "uA", ("supply_current_ua",)),
        Row("kickback", greatest("kickback"), "mV", ("kickback_mv",)),
        Row("range", greatest("range"), "decisions", ("wrong_decisions",)),
        Row("area", greatest("area"), "um2", ("area_um2",)),
        Row("memory", MEMORY_LIMIT_MV, "mV", ("memory_mv",)),
    )


def evidence(levels):
    """Figures at each corner from the highest level that has them, and the factor that each is judged with.

    levels maps a level (1, 2 or 3) to (figures, errors), errors being the relative error of each figure of the
    hand model. A hand figure is divided by one plus its error, a predicted decision time or supply current
    by one minus its margin, and a predicted noise is scaled from the true-noise bound to the target of a
    measured point estimate. A decision time simulated at a corner replaces the hand memory figure there,
    because the decision bench runs after a full-scale cycle of the other sign.
    """
    figures, factors = {}, {}
    for level in sorted(levels):
        values, errors = levels[level]
        for text, value in values.items():
            name = split_key(text)[0]
            figures[text] = value
            factors[text] = 1 / (1 + errors.get(name, 0.0))
            if level < 3:
                factors[text] /= 1 - PREDICTION_MARGIN.get(name, 0.0)
                if name == "noise_mv":
                    factors[text] *= NOISE_TARGET_MV / NOISE_TRUE_MV
        if level > 1:
            for text in values:
                name, corner = split_key(text)
                if name == "decision_time_ns":
                    figures.pop(key("memory_mv", corner), None)
    return figures, factors


def judge(figures, factors, table):
    """Margin of each row (target minus its worst corner), None for a row that no figure bears on."""
    corners = sorted({split_key(text)[1] for text in figures})
    margins, worst = {}, {}
    for row in table:
        values = []
        for corner in corners:
            names = [key(name, corner) for name in row.figures]
            if row.name == "area":
                names = [key("area_um2", CELL_CORNER)]
            if all(name in figures for name in names):
                at = {split_key(name)[0]: figures[name] for name in names}
                scale = {split_key(name)[0]: factors.get(name, 1.0) for name in names}
                values.append((row.value(at, scale), corner))
            if row.name == "area":
                break
        if not values:
            margins[row.name] = None
            continue
        value, corner = max(values, key=lambda item: (item[0], item[1]))
        worst[row.name] = (value, corner)
        margins[row.name] = row.target - value
    return margins, worst


def feasible(margins):
    return all(margin is None or margin >= 0 for margin in margins.values())


def objectives(figures):
    """Worst supply current and worst noise over the corners, as predicted or measured, without margins."""
    result = []
    for name in ("supply_current_ua", "noise_mv"):
        values = [value for text, value in figures.items() if split_key(text)[0] == name]
        if not values:
            raise SearchError(f"search: no {name} to rank the candidate by")
        result.append(max(values))
    return result


def constraints(margins, table, failed):
    """Optuna's constraint value of each row, at most zero when the row is met; a failed candidate violates one.

    A violation counts at most CONSTRAINT_CAP times its target, because NSGA-II ranks infeasible candidates by
    the sum of their violations, and an infinite decision time would leave every other row out of that sum.
    """
    values = {}
    for row in table:
        margin = margins.get(row.name)
        scale = row.target if row.target > 0 else 1.0
        values[row.name] = 0.0 if margin is None else min(-margin / scale, CONSTRAINT_CAP)
    values["failed"] = 1.0 if failed else 0.0
    return values


def check_figure(name, value, where):
    """A figure must be a finite number, and a quantity that can't be negative must not be.

    A decision time may be infinite, for a latch that the hand model finds never decides right, and then
    misses its row.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        return f"{where} gave {name} = {value!r}, not a finite number"
    if math.isinf(value) and not (name in INFINITE and value > 0):
        return f"{where} gave {name} = {value!r}, not a finite number"
    if name in POSITIVE and value < 0:
        return f"{where} gave a negative {name} ({value:g})"
    return None


# level 1: hand model

def hand_level(hand, data, corners):
    """Hand figures at every corner, or the reason the model gave none."""
    missing = [name for name in HAND_FIGURES if name not in hand.ERROR]
    if missing:
        raise SearchError(f"search: the hand model's ERROR has no {missing[0]}")
    figures = {}
    for corner in corners:
        try:
            predicted = hand.predict(data, corner)
        except ImportError as error:
            raise SearchError(f"search: the hand model can't load its parts: {error}") from error
        except Exception as error:
            # the hand model's EquationError, and any other fault of its own, fails the candidate alone
            return None, f"hand model at {corner}: {type(error).__name__}: {error}"
        if not isinstance(predicted, dict):
            return None, f"hand model at {corner} gave {type(predicted).__name__}, not a dict"
        for name in HAND_FIGURES:
            if name not in predicted:
                return None, f"hand model at {corner} gave no {name}"
            problem = check_figure(name, predicted[name], f"hand model at {corner}")
            if problem:
                return None, problem
        value = {name: float(predicted[name]) for name in HAND_FIGURES}
        figures[key("supply_current_ua", corner)] = value["supply_current_ua"]
        figures[key("decision_time_ns", corner)] = value["decision_time_ns"]
        figures[key("memory_mv", corner)] = value["memory_mv"]
        figures[key("noise_mv", corner)] = value["noise_mv"]
        # a hand model that knows the layout's area judges the area row too
        if "area_um2" in predicted:
            problem = check_figure("area_um2", predicted["area_um2"], "hand model")
            if problem:
                return None, problem
            figures[key("area_um2", CELL_CORNER)] = float(predicted["area_um2"])
        for side in ("upper", "lower"):
            figures[key(f"{side}_mean_mv", corner)] = value["threshold_mean_mv"]
            figures[key(f"{side}_nominal_mv", corner)] = value["threshold_mean_mv"]
            figures[key(f"{side}_sigma_mv", corner)] = value["threshold_sigma_mv"]
    return figures, None


def check_hand(hand, data, corners):
    """Stop before the study when the hand model gives no figures for the committed sizing.

    A model that can't run there (no device table, say) would otherwise fail every candidate one by one.
    """
    figures, reason = hand_level(hand, data, corners)
    if reason:
        raise SearchError(f"search: the hand model gives no figures for the committed sizing, {reason}")
    return figures


def hand_slack(hand):
    """Relative error of each search figure that level 1 gives."""
    error = {name: float(value) for name, value in hand.ERROR.items()}
    for name, value in error.items():
        if not math.isfinite(value) or value < 0:
            raise SearchError(f"search: the hand model's error of {name} is {value!r}")
    return {
        "supply_current_ua": error["supply_current_ua"],
        "decision_time_ns": error["decision_time_ns"],
        "memory_mv": error["memory_mv"],
        "noise_mv": error["noise_mv"],
        "upper_mean_mv": error["threshold_mean_mv"],
        "lower_mean_mv": error["threshold_mean_mv"],
        "upper_nominal_mv": error["threshold_mean_mv"],
        "lower_nominal_mv": error["threshold_mean_mv"],
        "upper_sigma_mv": error["threshold_sigma_mv"],
        "lower_sigma_mv": error["threshold_sigma_mv"],
        "area_um2": error.get("area_um2", 0.0),
    }


# level 2: batch ngspice on the schematic with the fitted wiring

BENCH_NAMES = {
    "threshold": {"upper_error_mv": ("upper_mean_mv", "upper_nominal_mv"),
                  "lower_error_mv": ("lower_mean_mv", "lower_nominal_mv")},
    "decision": {"decision_time_ns": ("decision_time_ns",)},
    "power": {"supply_current_ua": ("supply_current_ua",)},
}


def with_wiring(data, wiring):
    """The sizing with the fitted wiring in farads, which the cell template writes as capacitors.

    A net's fit is its whole wiring, so each coupling that the fit gives ("xp-xn") is written between its two
    nets and taken off their grounded part. The fit holds one side of some matched pairs, and the other side
    gets the same value.
    """
    nets = tuple(getattr(wiring, "nets", WIRED_NETS))
    missing = [net for net in WIRED_NETS if net not in nets]
    if missing:
        raise SearchError(f"the wiring fit has no net {missing[0]}")
    values = {}
    for net in nets:
        value = wiring.capacitance(net, data)
        problem = check_figure("capacitance", value, f"wiring of {net}")
        if problem:
            raise SearchError(problem)
        if value > 1e-12:
            raise SearchError(f"wiring of {net} is {value:g} F, not a capacitance in farads")
        values[net] = float(value)
    grounded = {net: value for net, value in values.items() if "-" not in net}
    for net in list(grounded):
        image = MIRROR.get(net)
        if image and image not in grounded:
            grounded[image] = grounded[net]
    couplings = {}
    for mirrored in (False, True):
        for name, value in values.items():
            if "-" not in name:
                continue
            pair = tuple(name.split("-"))
            if mirrored:
                pair = tuple(MIRROR.get(net, net) for net in pair)
            if len(pair) != 2 or not all(net in grounded for net in pair):
                raise SearchError(f"the wiring fit couples {name}, and the search knows no such pair of nets")
            couplings.setdefault(frozenset(pair), (pair, value))
    for pair, value in couplings.values():
        for net in pair:
            grounded[net] -= value
    negative = [net for net, value in grounded.items() if value < 0]
    if negative:
        raise SearchError(f"the wiring fit gives {negative[0]} less wiring than its couplings")
    wired = copy.deepcopy(data)
    wired["wiring"] = grounded | {f"{a}__{b}": value for (a, b), value in couplings.values()}
    return wired


@dataclass
class Level2:
    figures: dict
    reasons: dict
    runs: int
    cpu_seconds: float


def simulated_level(candidates, wiring, corners, folder, workers, timeout, run=simulate.simulate_batch,
                    keep_going=False):
    """Figures of each candidate from batch decks, one a bench and corner, and the first reason it failed.

    A candidate that failed leaves the later decks unless keep_going is set. Without a wiring fit (None) the
    plain schematic is simulated.
    """
    figures = {label: {} for label in candidates}
    reasons = {}
    wired = {}
    for label, data in candidates.items():
        if wiring is None:
            wired[label] = data
            continue
        try:
            wired[label] = with_wiring(data, wiring)
        except SearchError as error:
            reasons[label] = str(error)
        except Exception as error:
            # a fault of the wiring fit fails the candidate, as a failed deck does
            reasons[label] = f"wiring: {type(error).__name__}: {error}"
    runs, cpu = 0, 0.0
    for corner in corners:
        for bench in LEVEL2_BENCHES:
            batch_candidates = {label: data for label, data in wired.items() if keep_going or label not in reasons}
            if not batch_candidates:
                continue
            where = f"{bench} at {corner}"
            try:
                batch = run(bench, batch_candidates, corner, Path(folder) / f"{bench}-{corner}", workers, timeout)
            except Exception as error:
                for label in batch_candidates:
                    reasons.setdefault(label, f"{where}: {type(error).__name__}: {error}")
                continue
            runs += len(batch_candidates)
            cpu += batch.cpu_seconds
            outcomes = {outcome.label: outcome for outcome in batch.outcomes}
            for label in batch_candidates:
                outcome = outcomes.get(label)
                if outcome is None:
                    reasons.setdefault(label, f"{where}: the batch returned no outcome")
                    continue
                if outcome.failed:
                    reasons.setdefault(label, f"{where}: {outcome.reason}")
                    continue
                for printed, names in BENCH_NAMES[bench].items():
                    problem = (f"{where}: {printed} was not printed" if printed not in outcome.figures
                               else check_figure(printed, outcome.figures[printed], where))
                    if problem:
                        reasons.setdefault(label, problem)
                        break
                    for name in names:
                        figures[label][key(name, corner)] = float(outcome.figures[printed])
    return Level2(figures, reasons, runs, cpu)


# level 3: layout in the loop, measured by signoff

@dataclass
class Command:
    returncode: int | None
    cpu_seconds: float
    timed_out: bool
    log: Path


def run_command(arguments, cwd, log, timeout):
    """Run a command with its output in a log, and count the CPU time of it and the children it waited for."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        stream.write("$ " + shlex.join(str(part) for part in arguments) + "\n")
        stream.flush()
        try:
            child = subprocess.Popen([str(part) for part in arguments], cwd=cwd, stdin=subprocess.DEVNULL,
                                     stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            stream.write(f"{error}\n")
            return Command(None, 0.0, False, log)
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
            # the whole session, so that ngspice and Magic under the command stop too
            os.killpg(child.pid, 9)
            reaper.join()
        child.returncode = ended["code"]
    return Command(ended["code"], ended["cpu"], timed_out, log)


def toml_text(data, prefix=""):
    """The sizing as TOML, every device group a table."""
    lines = []
    plain = {name: value for name, value in data.items() if not isinstance(value, dict)}
    if plain:
        lines += [f"[{prefix}]"] if prefix else []
        lines += [f"{name} = {value!r}" for name, value in plain.items()]
        lines.append("")
    for name, value in data.items():
        if isinstance(value, dict):
            lines.append(toml_text(value, f"{prefix}.{name}" if prefix else name))
    return "\n".join(lines)


def sizing_file(data, title):
    text = f"# {title}\n# Generated by auric.search; do not edit.\n\n" + toml_text(data).rstrip() + "\n"
    if tomllib.loads(text) != data:
        raise SearchError("search: the sizing does not read back as written")
    return text


# signoff rows, the bench figure each judges, and the search figure it gives
SIGNOFF_ROWS = {
    "supply_current": ("power", "supply_current_ua", "supply_current_ua"),
    "decision_time": ("decision", "decision_time_ns", "decision_time_ns"),
    "threshold_nominal_upper": ("threshold", "upper_error_mv", "upper_nominal_mv"),
    "threshold_nominal_lower": ("threshold", "lower_error_mv", "lower_nominal_mv"),
    "kickback": ("kickback", "kickback_mv", "kickback_mv"),
    "range": ("range", "wrong_decisions", "wrong_decisions"),
    "noise": ("noise", "input_noise_mv", "noise_bound_mv"),
}
SAMPLED_ROWS = {"threshold_error_upper": "upper", "threshold_error_lower": "lower"}
BENCH_ROWS = {
    "threshold": ("threshold_nominal_upper", "threshold_nominal_lower"),
    "decision": ("decision_time",),
    "power": ("supply_current",),
    "kickback": ("kickback",),
    "range": ("range",),
    "load": (),
    "noise": ("noise",),
}


def read_values(path):
    """Values of a signoff values.csv as {(row, corner): [(value, where), ...]}; a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"signoff wrote no {path}")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SearchError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise SearchError(f"{path} line {reader.line_num}: {line['value']!r} is not a number") from error
            corner = (line["where"] or "").split(",")[0].strip()
            values.setdefault((line["row"], corner), []).append((value, line["where"]))
    return values


def sampled(values, row, corner, samples):
    """Mean and sigma of a 3sigma row from its two values, mean minus and plus three sigma, of the given samples."""
    found = values.get((row, corner), [])
    wheres = {where for _, where in found}
    if len(found) != 2 or wheres != {f"{corner}, 3sigma of {samples} samples"}:
        return None
    low, high = sorted(value for value, _ in found)
    return (low + high) / 2, (high - low) / 6


def layout_area(log):
    """Area that auric.layout reports for the cell's bounding box."""
    for line in reversed(Path(log).read_text(errors="replace").splitlines()):
        words = line.split()
        if len(words) >= 2 and words[0] == "layout:" and words[-1] == "um2":
            try:
                return float(words[-2])
            except ValueError:
                return None
    return None


@dataclass
class Layout:
    figures: dict
    reason: str | None
    runs: int
    cpu_seconds: float
    folder: Path


class LayoutLevel:
    """Lay a candidate out in a copy of the project and measure it with signoff, as the sign-off does."""

    def __init__(self, corners, benches=LEVEL3_BENCHES, samples=MISMATCH_SAMPLES, noise=False, cores=2,
                 timeout=14400, run=run_command, root=ROOT):
        self.corners = list(corners)
        self.benches = list(benches) + (["noise"] if noise else [])
        self.samples = samples if "threshold" in self.benches else 0
        self.noise = noise
        self.cores = cores
        self.timeout = timeout
        self.run = run
        self.root = Path(root)

    def sim(self, benches, out, samples=None):
        command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(self.corners), "-j", str(self.cores),
                   "--out", f"build/search-sim/{out}"]
        return command + (["--samples", str(samples)] if samples is not None else [])

    def steps(self):
        python = sys.executable
        steps = [
            ("netlist", [python, "-m", "auric.netlist"]),
            ("views", [python, "-m", "auric.views"]),
            ("layout", [python, "-m", "auric.layout"]),
            ("extract", ["signoff", "extract", CONFIG]),
        ]
        # only the threshold rows have samples, and signoff sim draws them for every bench it is given
        if "threshold" in self.benches:
            steps.append(("threshold", self.sim(["threshold"], "threshold", self.samples)))
        others = [bench for bench in self.benches if bench != "threshold"]
        if others:
            steps.append(("benches", self.sim(others, "benches")))
        return steps

    def prepare(self, data, folder):
        """A copy of the committed project with the candidate's sizing in place."""
        project = Path(folder) / "project"
        if project.exists():
            shutil.rmtree(project)
        project.mkdir(parents=True)
        archive = subprocess.run(["git", "archive", "HEAD"], cwd=self.root, capture_output=True)
        if archive.returncode != 0:
            raise SearchError(f"git archive HEAD failed: {archive.stderr.decode(errors='replace').strip()}")
        unpacked = subprocess.run(["tar", "-x", "-C", str(project)], input=archive.stdout, capture_output=True)
        if unpacked.returncode != 0:
            raise SearchError(f"tar failed: {unpacked.stderr.decode(errors='replace').strip()}")
        (project / "designs" / "comparator" / "sizing.toml").write_text(
            sizing_file(data, "Comparator sizing of a search candidate"))
        # the noise bench runs .venv/bin/python from the project's root
        venv = self.root / ".venv"
        if venv.is_dir():
            (project / ".venv").symlink_to(venv)
        if self.noise:
            config = project / CONFIG
            text = config.read_text()
            command = 'command = ".venv/bin/python -m auric.noise"'
            if command not in text:
                raise SearchError(f"the noise bench command of {CONFIG} is not {command}")
            config.write_text(text.replace(command, command[:-1] + f' --decisions {NOISE_DECISIONS}"'))
        return project

    def __call__(self, data, folder):
        folder = Path(folder)
        cpu = 0.0
        try:
            project = self.prepare(data, folder)
        except (OSError, SearchError, sizing.SizingError) as error:
            return Layout({}, f"copy of the project: {error}", 0, cpu, folder)
        figures, reasons = {}, []
        for name, arguments in self.steps():
            result = self.run(arguments, project, folder / f"{name}.log", self.timeout)
            cpu += result.cpu_seconds
            if result.timed_out:
                reasons.append(f"{name}: time-out after {self.timeout:g} s (log {result.log})")
                break
            # a missed row makes signoff sim exit non-zero, so its figures decide, not its exit status
            if name not in ("threshold", "benches"):
                if result.returncode != 0:
                    reasons.append(f"{name} exited with {result.returncode} (log {result.log})")
                    break
                if name == "layout":
                    area = layout_area(result.log)
                    if area is None:
                        reasons.append(f"layout printed no area (log {result.log})")
                        break
                    figures[key("area_um2", CELL_CORNER)] = area
                continue
            # each signoff sim call is read whatever the one before gave, so that its figures are on record
            spec = project / "build" / "search-sim" / name / "spec"
            try:
                values = read_values(spec / "values.csv")
            except SearchError as error:
                reasons.append(f"{name}: signoff sim exited with {result.returncode}, {error}")
                continue
            reason = self.read(name, values, spec, figures, result.log)
            if reason:
                reasons.append(reason)
        return Layout(figures, reasons[0] if reasons else None, self.count(project), cpu, folder)

    def count(self, project):
        """Runs of signoff sim, each a bench at a corner or one mismatch sample of it."""
        folder = project / "build" / "search-sim"
        return sum(1 for _ in folder.glob("*/spec/*/*/run.log")) if folder.is_dir() else 0

    def read(self, step, values, spec, figures, log):
        """Put the figures of one signoff sim call into figures, and give the first that is missing.

        A row's figure comes from values.csv, or from the line that signoff printed for its run where the
        figures file leaves the row out, as it does for a row of which some run gave no value.
        """
        benches = ["threshold"] if step == "threshold" else [bench for bench in self.benches if bench != "threshold"]
        lines = printed(log)
        problems = []
        for bench in benches:
            for corner in self.corners:
                line_values, line = lines.get((bench, corner), ({}, None))
                if bench == "threshold" and self.samples:
                    for row, side in SAMPLED_ROWS.items():
                        found = sampled(values, row, corner, self.samples)
                        if found is None:
                            problems.append(f"signoff sim gave no {row} of {self.samples} samples at {corner} "
                                            f"(see {spec / bench})")
                            continue
                        figures[key(f"{side}_mean_mv", corner)], figures[key(f"{side}_sigma_mv", corner)] = found
                for row in BENCH_ROWS[bench]:
                    _, printed_name, name = SIGNOFF_ROWS[row]
                    found = values.get((row, corner), [])
                    if len(found) > 1:
                        problems.append(f"signoff sim gave {len(found)} values of {row} at {corner}")
                        continue
                    value = found[0][0] if found else line_values.get(printed_name)
                    if value is None:
                        problems.append(f"signoff sim: {line}" if line else
                                        f"signoff sim gave no {row} at {corner} (see {spec / bench / corner})")
                        continue
                    problem = check_figure(name, value, f"signoff sim at {corner}")
                    if problem:
                        problems.append(problem)
                        continue
                    figures[key(name, corner)] = value
                if bench == "noise" and key("noise_bound_mv", corner) in figures:
                    # the row holds the upper confidence bound, and the guard band is on the point estimate
                    point = line_values.get("sigma_mv")
                    problem = check_figure("sigma_mv", point, f"signoff sim noise at {corner}")
                    if problem:
                        problems.append(problem)
                        continue
                    figures[key("noise_mv", corner)] = point
        return problems[0] if problems else None


def printed(log):
    """What signoff sim printed for each run, as {(bench, corner): (figures, line)}."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) != 2 or words[0] in ("row", "$"):
            continue
        values = {}
        for part in rest.split(", "):
            name, equals, text = part.partition("=")
            if not equals:
                continue
            try:
                values[name.strip()] = float(text)
            except ValueError:
                continue
        found[(words[0], words[1])] = (values, line.strip())
    return found


# study

@dataclass
class Settings:
    seed: int
    batches: int
    batch_size: int
    finalists: int
    corners: tuple
    folder: Path
    csv_path: Path
    summary_path: Path
    workers: int = 2
    timeout: float = 600
    worker: int = 0
    noise: bool = False
    short: bool = False
    command: str = ""
    baseline: bool = False

    @property
    def study_name(self):
        return f"comparator-baseline-seed{self.seed}" if self.baseline else f"comparator-seed{self.seed}"

    @property
    def journal(self):
        return self.folder / "journal.log"

    @property
    def sampler_seed(self):
        # another worker on the same study draws its own candidates
        return self.seed + 1000 * self.worker

    @property
    def trials(self):
        return self.batches * self.batch_size

    def fixed(self):
        """Settings that a resumed study must share with the one in the journal."""
        return {"seed": self.seed, "batch_size": self.batch_size, "corners": list(self.corners)}


def journal_storage(path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return optuna.storages.JournalStorage(JournalFileBackend(str(path)))


def open_study(settings):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if settings.baseline:
        sampler = optuna.samplers.TPESampler(seed=settings.sampler_seed)
        directions = ["minimize"]
    else:
        sampler = optuna.samplers.NSGAIISampler(population_size=settings.batch_size, seed=settings.sampler_seed)
        directions = ["minimize", "minimize"]
    study = optuna.create_study(storage=journal_storage(settings.journal), sampler=sampler,
                                study_name=settings.study_name, directions=directions, load_if_exists=True)
    held = study.user_attrs.get("settings")
    if held is None:
        study.set_user_attr("settings", settings.fixed())
    elif held != settings.fixed():
        raise SearchError(f"search: {settings.journal} holds a study with {held}, not {settings.fixed()}; "
                          "start it afresh with --fresh or give the same settings")
    return study


def run_trials(settings, study, space, evaluate, say=print, report=None):
    """Ask the study for batches until it holds its count of trials, evaluate each batch and tell the results.

    A worker first takes up the trials that it left running, so that a resumed study loses none. The count is
    read from the study, so several workers on one journal stop together near it.
    """
    label = f"worker {settings.worker}"
    while True:
        trials = study.get_trials(deepcopy=False)
        left = [trial for trial in trials if trial.state == TrialState.RUNNING
                and trial.user_attrs.get("worker") == label]
        if left:
            batch = [optuna.trial.Trial(study, trial._trial_id) for trial in left[:settings.batch_size]]
            say(f"search: {label} takes up {len(batch)} trials it left running")
        else:
            room = settings.trials - len(trials)
            if room <= 0:
                return
            batch = []
            for _ in range(min(settings.batch_size, room)):
                trial = study.ask()
                trial.set_user_attr("worker", label)
                batch.append(trial)
        sizes = {trial.number: {variable.name: variable.suggest(trial) for variable in space.variables}
                 for trial in batch}
        # an interrupted batch stays running, and this worker takes it up again when the study resumes
        results = evaluate(sizes, study)
        for trial in batch:
            attributes, values = results[trial.number]
            for name, value in attributes.pop("constraints", {}).items():
                trial.set_constraint(name, value)
            for name, value in attributes.items():
                trial.set_user_attr(name, value)
            if values is None:
                study.tell(trial, state=TrialState.FAIL)
            else:
                study.tell(trial, values)
        say((report or progress)(study, settings))


def trial_entries(study):
    """Each finished trial as the reports see it, with its level-3 record merged in."""
    layouts = {name: value for name, value in study.user_attrs.items() if name.startswith("layout:")}
    entries = []
    for trial in study.get_trials(deepcopy=False):
        attributes = dict(trial.user_attrs)
        entry = {
            "trial": trial.number,
            "state": trial.state.name.lower(),
            "worker": attributes.get("worker", ""),
            "batch": attributes.get("batch", ""),
            "level": attributes.get("level", 0 if trial.state != TrialState.COMPLETE else 1),
            "screen": attributes.get("screen", ""),
            "sent_on": attributes.get("sent_on", False),
            "feasible": bool(attributes.get("feasible", False)) and trial.state == TrialState.COMPLETE,
            "reason": attributes.get("reason") or ("" if trial.state != TrialState.RUNNING else "still running"),
            "sizes": attributes.get("sizes", dict(trial.params)),
            "figures": {level: attributes.get(f"figures{level}", {}) for level in (1, 2)},
            "margins": attributes.get("margins", {}),
            "objectives": list(trial.values) if trial.values else None,
            "cost": {1: (attributes.get("runs1", 0), attributes.get("cpu1", 0.0)),
                     2: (attributes.get("runs2", 0), attributes.get("cpu2", 0.0)),
                     3: (0, 0.0)},
            "feasible2": bool(attributes.get("feasible", False)) and attributes.get("level") == 2,
        }
        layout = layouts.get(f"layout:{trial.number}")
        if layout:
            entry["level"] = 3
            entry["figures"][3] = layout["figures"]
            entry["margins"] = layout["margins"]
            entry["feasible"] = layout["feasible"]
            entry["reason"] = layout["reason"] or ""
            entry["objectives"] = layout["objectives"]
            entry["cost"][3] = (layout["runs"], layout["cpu"])
        entries.append(entry)
    return entries


def ranked(entries, table):
    """Entries best first: feasible ones, the highest level, the first Pareto front, then the least sum of each
    objective over its target, then the sizes; the order in which the trials came plays no part."""
    targets = {row.name: row.target for row in table}
    scored = [entry for entry in entries if entry["objectives"]]

    def front(entry, group):
        mine = entry["objectives"]
        beaten = 0
        for other in group:
            theirs = other["objectives"]
            if all(b <= a for a, b in zip(mine, theirs)) and any(b < a for a, b in zip(mine, theirs)):
                beaten = 1
                break
        return beaten

    def order(entry):
        group = [other for other in scored
                 if other["feasible"] == entry["feasible"] and other["level"] == entry["level"]]
        supply, noise = entry["objectives"]
        return (not entry["feasible"], -entry["level"], front(entry, group),
                supply / targets["supply_current"] + noise / targets["noise"],
                tuple(sorted((name, float(value)) for name, value in entry["sizes"].items())))

    return sorted(scored, key=order)


def best(entries, table):
    order = ranked(entries, table)
    return order[0] if order and order[0]["feasible"] else None


def progress(study, settings):
    entries = trial_entries(study)
    table = rows()
    done = [entry for entry in entries if entry["state"] != "running"]
    simulated = sum(1 for entry in done if entry["level"] >= 2)
    feasible = [entry for entry in done if entry["feasible"]]
    line = (f"search: seed {settings.seed}, {len(done)} of {settings.trials} trials done, {simulated} simulated, "
            f"{len(feasible)} feasible")
    top = best(done, table)
    if top:
        supply, noise = top["objectives"]
        return line + f"; best trial {top['trial']} (level {top['level']}): {supply:.2f} uA, {noise:.3f} mV"
    near = closest(done, table)
    if near:
        supply, noise = near["objectives"]
        missed = sorted(name for name, margin in near["margins"].items() if margin is not None and margin < 0)
        line += (f"; closest trial {near['trial']} (level {near['level']}): {supply:.2f} uA, {noise:.3f} mV, "
                 f"misses {', '.join(missed) or 'none'}" + (" and failed" if near["reason"] else ""))
    return line


def closest(entries, table):
    """The trial that misses the fewest rows and then the least in sum, failed ones last."""
    order = nearest(entries, table)
    return order[0] if order else None


def nearest(entries, table):
    """Trials by the number of rows they miss, then by the summed miss, failed ones last."""
    targets = {row.name: row.target if row.target > 0 else 1.0 for row in table}

    def order(entry):
        missed = {name: -margin / targets[name] for name, margin in entry["margins"].items()
                  if margin is not None and margin < 0}
        return (bool(entry["reason"]), len(missed), sum(min(value, CONSTRAINT_CAP) for value in missed.values()),
                tuple(sorted((name, float(value)) for name, value in entry["sizes"].items())))

    scored = [entry for entry in entries if entry["objectives"] and entry["margins"]]
    return sorted(scored, key=order)


@dataclass
class Search:
    """The three levels, each run on the candidates that passed the one below."""
    settings: Settings
    space: Space
    hand: object
    wiring: object
    simulate: object = simulate.simulate_batch
    layout: object = None
    table: tuple = field(default_factory=rows)
    all_corners: tuple = field(default_factory=lambda: tuple(limits()[0]))

    def __post_init__(self):
        self.slack = hand_slack(self.hand)

    def evaluate(self, batch, study):
        """Attributes and objectives of each trial of a batch, keyed by trial number."""
        rejects = sum(1 for trial in study.get_trials(deepcopy=False)
                      if trial.state == TrialState.COMPLETE and trial.user_attrs.get("screen") == "reject")
        first = min(batch)
        results, level1, candidates = {}, {}, {}
        for number in sorted(batch):
            attributes = {"batch": first, "level": 1}
            try:
                data = self.space.sizing(batch[number])
            except (SearchError, sizing.SizingError) as error:
                attributes.update(screen="failed", reason=f"sizing: {error}", feasible=False)
                results[number] = (attributes, None)
                continue
            attributes["sizes"] = self.space.sizes(data)
            started = time.process_time()
            figures, reason = hand_level(self.hand, data, self.all_corners)
            attributes["cpu1"] = time.process_time() - started
            attributes["runs1"] = len(self.all_corners)
            if reason:
                attributes.update(screen="failed", reason=f"level 1: {reason}", feasible=False)
                results[number] = (attributes, None)
                continue
            attributes["figures1"] = figures
            margins, _ = judge(*evidence({1: (figures, self.slack)}), self.table)
            if feasible(margins):
                attributes["screen"] = "pass"
                candidates[number] = data
            else:
                attributes["screen"] = "reject"
                attributes["sent_on"] = (rejects + 1) % REJECT_SHARE == 0
                rejects += 1
                if attributes["sent_on"]:
                    candidates[number] = data
            level1[number] = (attributes, figures, margins)
        simulated = None
        if candidates:
            folder = self.settings.folder / f"w{self.settings.worker}-trials{first:04d}"
            simulated = simulated_level({f"t{number}": data for number, data in candidates.items()}, self.wiring,
                                        self.settings.corners, folder, self.settings.workers, self.settings.timeout,
                                        self.simulate)
        for number, (attributes, figures, margins) in level1.items():
            levels = {1: (figures, self.slack)}
            reason = None
            if number in candidates:
                label = f"t{number}"
                attributes["level"] = 2
                attributes["runs2"] = simulated.runs / len(candidates)
                attributes["cpu2"] = simulated.cpu_seconds / len(candidates)
                attributes["figures2"] = simulated.figures[label]
                levels[2] = (simulated.figures[label], {})
                reason = simulated.reasons.get(label)
                margins, _ = judge(*evidence(levels), self.table)
            failed = reason is not None
            attributes["reason"] = f"level 2: {reason}" if failed else ""
            attributes["margins"] = margins
            attributes["feasible"] = not failed and feasible(margins) and attributes["level"] == 2
            attributes["constraints"] = constraints(margins, self.table, failed)
            results[number] = (attributes, objectives(evidence(levels)[0]))
        return results

    def finalists(self, study):
        """The best trials that passed level 2, or while none did, the simulated ones that miss the least."""
        entries = trial_entries(study)
        # a trial already laid out counts, so a resumed study lays out no more than asked
        laid = [entry for entry in entries if entry["level"] == 3]
        simulated = [entry for entry in entries if entry["level"] == 2 and not entry["reason"]]
        passed = [entry for entry in simulated if entry["feasible"]]
        chosen = ranked(passed, self.table) if passed else nearest(simulated, self.table)
        return (laid + chosen)[:self.settings.finalists]

    def lay_out(self, study, entry, say=print):
        number = entry["trial"]
        trial = study.get_trials(deepcopy=False)[number]
        data = self.space.sizing({variable.name: trial.user_attrs["sizes"][variable.name]
                                  for variable in self.space.variables})
        folder = self.settings.folder / f"layout-trial{number}"
        say(f"search: level 3 on trial {number} in {folder}")
        outcome = self.layout(data, folder)
        levels = {1: (trial.user_attrs["figures1"], self.slack), 2: (trial.user_attrs["figures2"], {}),
                  3: (outcome.figures, {})}
        margins, _ = judge(*evidence(levels), self.table)
        figures = evidence(levels)[0]
        record = {
            "figures": outcome.figures, "margins": margins, "reason": f"level 3: {outcome.reason}" if outcome.reason
            else "", "feasible": outcome.reason is None and feasible(margins), "objectives": objectives(figures),
            "runs": outcome.runs, "cpu": outcome.cpu_seconds, "folder": str(outcome.folder),
        }
        study.set_user_attr(f"layout:{number}", record)
        verdict = "feasible" if record["feasible"] else f"not feasible {record['reason']}".rstrip()
        say(f"search: level 3 on trial {number}: {verdict}, {record['objectives'][0]:.2f} uA, "
            f"{record['objectives'][1]:.3f} mV, {outcome.runs} runs, {outcome.cpu_seconds:.0f} CPU s")
        return record


def climb(settings, study, space, method, say=print, report=None):
    """Run the study's batches, then level 3 on the finalists that have no layout yet."""
    run_trials(settings, study, space, method.evaluate, say, report)
    if settings.finalists:
        chosen = method.finalists(study)
        if not chosen:
            say("search: no trial was simulated at level 2 without failing, so level 3 has no finalist")
        for entry in chosen:
            if f"layout:{entry['trial']}" not in study.user_attrs:
                method.lay_out(study, entry, say)
    elif not settings.short:
        say("search: --finalists 0, level 3 is left out")


# baseline: plain TPE on the schematic

def worst_supply(figures):
    values = [value for text, value in figures.items() if split_key(text)[0] == "supply_current_ua"]
    return max(values) if values else None


@dataclass
class Baseline:
    """Optuna's TPE on the same variables, with every trial simulated on the schematic without wiring.

    Level 2 has no noise bench, so the one objective is the worst supply current, the rows that level 2
    measures are the constraints, and noise is left to level 3.
    """
    settings: Settings
    space: Space
    simulate: object = simulate.simulate_batch
    layout: object = None
    table: tuple = field(default_factory=rows)

    def evaluate(self, batch, study):
        first = min(batch)
        results, candidates = {}, {}
        for number in sorted(batch):
            try:
                candidates[number] = self.space.sizing(batch[number])
            except (SearchError, sizing.SizingError) as error:
                results[number] = ({"batch": first, "level": 0, "reason": f"sizing: {error}", "feasible": False},
                                   None)
        if not candidates:
            return results
        folder = self.settings.folder / f"w{self.settings.worker}-trials{first:04d}"
        simulated = simulated_level({f"t{number}": data for number, data in candidates.items()}, None,
                                    self.settings.corners, folder, self.settings.workers, self.settings.timeout,
                                    self.simulate)
        for number, data in candidates.items():
            label = f"t{number}"
            figures = simulated.figures[label]
            reason = simulated.reasons.get(label)
            margins, _ = judge(*evidence({2: (figures, {})}), self.table)
            attributes = {
                "batch": first, "level": 2, "sizes": self.space.sizes(data), "figures2": figures,
                "runs2": simulated.runs / len(candidates), "cpu2": simulated.cpu_seconds / len(candidates),
                "reason": f"level 2: {reason}" if reason else "", "margins": margins,
                "feasible": reason is None and feasible(margins),
                "constraints": constraints(margins, self.table, reason is not None),
            }
            supply = worst_supply(figures)
            results[number] = (attributes, None if supply is None else [supply])
        return results

    def finalists(self, study):
        """The trials of least supply current that met every row at level 2, or while none did, the nearest."""
        entries = trial_entries(study)
        # a trial already laid out counts, as in the study
        laid = [entry for entry in entries if entry["level"] == 3]
        simulated = [entry for entry in entries if entry["level"] == 2 and not entry["reason"]]
        passed = [entry for entry in simulated if entry["feasible"]]
        if passed:
            chosen = sorted(passed, key=lambda entry: (entry["objectives"][0], tuple(sorted(entry["sizes"].items()))))
        else:
            chosen = nearest(simulated, self.table)
        return (laid + chosen)[:self.settings.finalists]

    def lay_out(self, study, entry, say=print):
        number = entry["trial"]
        trial = study.get_trials(deepcopy=False)[number]
        data = self.space.sizing({variable.name: trial.user_attrs["sizes"][variable.name]
                                  for variable in self.space.variables})
        folder = self.settings.folder / f"layout-trial{number}"
        say(f"search: baseline level 3 on trial {number} in {folder}")
        outcome = self.layout(data, folder)
        levels = {2: (trial.user_attrs["figures2"], {}), 3: (outcome.figures, {})}
        figures, factors = evidence(levels)
        margins, _ = judge(figures, factors, self.table)
        supply = worst_supply(figures)
        record = {
            "figures": outcome.figures, "margins": margins,
            "reason": f"level 3: {outcome.reason}" if outcome.reason else "",
            "feasible": outcome.reason is None and feasible(margins),
            "objectives": [supply] if supply is not None else list(trial.values or []),
            "runs": outcome.runs, "cpu": outcome.cpu_seconds, "folder": str(outcome.folder),
        }
        study.set_user_attr(f"layout:{number}", record)
        verdict = "met every row it judged" if record["feasible"] else f"not feasible {record['reason']}".rstrip()
        say(f"search: baseline level 3 on trial {number}: {verdict}, {outcome.runs} runs, "
            f"{outcome.cpu_seconds:.0f} CPU s")
        return record


def baseline_progress(study, settings):
    done = [entry for entry in trial_entries(study) if entry["state"] != "running"]
    failed = sum(1 for entry in done if entry["reason"])
    met = [entry for entry in done if entry["feasible"]]
    line = (f"search: baseline seed {settings.seed}, {len(done)} of {settings.trials} trials done, {failed} failed, "
            f"{len(met)} met every row that level 2 measures")
    if met:
        least = min(met, key=lambda entry: entry["objectives"][0])
        line += f"; least supply current {least['objectives'][0]:.2f} uA (trial {least['trial']})"
    return line


# reports

def csv_rows(entries, table):
    """One row a trial: sizes, level reached, figures of each level, margins and failure reason."""
    sizes = sorted({name for entry in entries for name in entry["sizes"]})
    figures = {level: sorted({name for entry in entries for name in entry["figures"].get(level, {})})
               for level in (1, 2, 3)}
    header = (["trial", "worker", "batch", "state", "level", "screen", "sent_on", "feasible", "reason",
               "supply_current_ua", "noise_mv"] + sizes + [f"margin_{row.name}" for row in table]
              + [f"level{level}_{name}" for level in (1, 2, 3) for name in figures[level]]
              + [f"level{level}_{what}" for level in (1, 2, 3) for what in ("runs", "cpu_s")])
    lines = [header]
    for entry in sorted(entries, key=lambda item: item["trial"]):
        objectives_ = ((entry["objectives"] or []) + ["", ""])[:2]
        line = [entry["trial"], entry["worker"], entry["batch"], entry["state"], entry["level"], entry["screen"],
                entry["sent_on"], entry["feasible"], entry["reason"], *[number(value) for value in objectives_]]
        line += [entry["sizes"].get(name, "") for name in sizes]
        line += [number(entry["margins"].get(row.name)) for row in table]
        line += [number(entry["figures"].get(level, {}).get(name)) for level in (1, 2, 3) for name in figures[level]]
        for level in (1, 2, 3):
            runs, cpu = entry["cost"][level]
            line += [number(runs), f"{cpu:.3f}"]
        lines.append(line)
    return lines


def number(value):
    if value is None or value == "":
        return ""
    if isinstance(value, bool):
        return str(value)
    return f"{value:.6g}"


def write_csv(path, entries, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(csv_rows(entries, table))


def totals(entries):
    counts = {level: [0, 0.0, 0] for level in (1, 2, 3)}
    for entry in entries:
        for level in (1, 2, 3):
            runs, cpu = entry["cost"][level]
            if runs or cpu:
                counts[level][0] += runs
                counts[level][1] += cpu
                counts[level][2] += 1
    return counts


def summary(settings, entries, table, runs, base):
    """The summary of a study in Markdown; runs are the command and commit of each start of the study."""
    top = best(entries, table)
    finished = [entry for entry in entries if entry["state"] != "running"]
    corners_ = ", ".join(settings.corners)
    lines = [f"# Sizing search, seed {settings.seed}", ""]
    if len(runs) == 1:
        lines += [f"Generated by `{runs[0]['command']}` at commit {runs[0]['commit']}; do not edit.", ""]
    else:
        lines += ["Generated by these runs of the study, in order; do not edit.", ""]
        lines += [f"- `{run['command']}` at commit {run['commit']} ({run['worker']})" for run in runs] + [""]
    laid = [entry for entry in entries if entry["level"] == 3]
    if settings.short:
        level3 = "left out (--short)"
    elif not settings.finalists:
        level3 = "left out (--finalists 0)"
    else:
        level3 = (f"to run on the best {settings.finalists} that passed level 2 (or, while none did, the "
                  f"{settings.finalists} simulated at level 2 with the least summed miss), "
                  + ("with" if settings.noise else "without") + f" the noise bench, and ran on {len(laid)}")
    lines += [
        f"The study ran {len(finished)} trials in batches of {settings.batch_size} with NSGA-II (sampler seed "
        f"{settings.sampler_seed}), from the journal `{settings.journal.relative_to(ROOT) if settings.journal.is_relative_to(ROOT) else settings.journal}`. "
        f"Level 1 is the hand model at every corner, level 2 batch ngspice on the schematic with the fitted wiring "
        f"at {corners_}, and level 3 was {level3}.", ""]
    lines += [f"`{settings.csv_path.name}` beside this file holds every trial with its sizes, level, figures, "
              "margins and reason.", ""]
    if settings.short:
        lines += ["This is the short form: level 3 (layout in the loop) was left out, so no figure here comes "
                  "from a layout.", ""]
    near = closest(finished, table) if top is None else None
    if top is None and near is None:
        lines += ["No trial was feasible.", ""]
    elif top is None:
        supply, noise = near["objectives"]
        units = {row.name: row.unit for row in table}
        missed = [f"{name} by {-margin:.3g} {units[name]}" for name, margin in sorted(near["margins"].items())
                  if margin is not None and margin < 0]
        lines += [f"No trial was feasible. The closest, trial {near['trial']} at level {near['level']} with "
                  f"{supply:.2f} uA and {noise:.3f} mV, misses " + ", ".join(missed)
                  + (f", and failed ({near['reason']})." if near["reason"] else "."), ""]
    else:
        supply, noise = top["objectives"]
        lines += [f"## Best feasible sizing", "",
                  f"Trial {top['trial']} is the best feasible one, at level {top['level']}, with a worst supply "
                  f"current of {supply:.2f} uA and a worst noise of {noise:.3f} mV.", "",
                  "| Size | Searched | Committed |", "|---|---|---|"]
        for name, value in sorted(top["sizes"].items()):
            lines.append(f"| {name} | {value:g} | {sizing.lookup(base, name):g} |")
        lines += ["", "| Row | Target | Margin |", "|---|---|---|"]
        for row in table:
            margin = top["margins"].get(row.name)
            lines.append(f"| {row.name} | {row.target:.4g} {row.unit} | "
                         + ("not judged at this level" if margin is None else f"{margin:.4g} {row.unit}") + " |")
        lines += ["", "Figures of the trial at each level (level 1 from the hand model):", "",
                  "| Level | Figure | Corner | Value |", "|---|---|---|---|"]
        for level in (1, 2, 3):
            for name, value in sorted(top["figures"].get(level, {}).items()):
                figure, corner = split_key(name)
                lines.append(f"| {level} | {figure} | {corner} | {value:.4g} |")
        lines.append("")
    counts = totals(entries)
    lines += ["## Cost", "",
              "| Level | Candidates | Candidate-corner runs | CPU s |", "|---|---|---|---|",
              f"| 1, hand model | {counts[1][2]} | {counts[1][0]:.0f} (no simulation) | {counts[1][1]:.2f} |",
              f"| 2, batch ngspice | {counts[2][2]} | {counts[2][0]:.0f} | {counts[2][1]:.1f} |",
              f"| 3, layout and signoff sim | {counts[3][2]} | {counts[3][0]:.0f} | {counts[3][1]:.1f} |", ""]
    rejects = [entry for entry in finished if entry["screen"] == "reject"]
    sent = [entry for entry in rejects if entry["sent_on"]]
    false = [entry for entry in sent if entry["level"] >= 2 and not entry["reason"]
             and all(margin is None or margin >= 0 for margin in entry["margins"].values())]
    decided = [entry for entry in sent if entry["level"] >= 2 and not entry["reason"]]
    failed = [entry for entry in finished if entry["reason"]]
    lines += ["## Screen and failures", "",
              f"Level 1 rejected {len(rejects)} trials, and {len(sent)} of them (one in {REJECT_SHARE}, by count) went "
              f"on to level 2 anyway. {len(sent) - len(decided)} of those failed there, so level 2 decided "
              f"{len(decided)}, and {len(false)} of those met every row at level 2"
              + (f", a false-reject rate of {len(false)} in {len(decided)}." if decided
                 else ", so the false-reject rate was not measured in this study."),
              "",
              f"{len(failed)} trials failed at some level, and the CSV gives the reason of each"
              + (". The first ten are:\n" if len(failed) > 10 else ":\n" if failed else ".")
              + "".join(f"\n- Trial {entry['trial']}: {entry['reason']}" for entry in failed[:10]), ""]
    laid = [entry for entry in laid if entry["figures"].get(3)]
    if laid:
        lines += ["## Layout level", "",
                  "Each trial laid out in the loop, judged on the figures that signoff sim printed for its extracted "
                  "layout. A threshold row is |mean| + "
                  f"{THRESHOLD_SIGMAS:.4g} sigma of its 40 samples, and the memory row of the hand model is left "
                  "out, because the decision bench measures what it stands for.", "",
                  "| Trial | Row | Worst figure | Corner | Target | Met |", "|---|---|---|---|---|---|"]
        every_corner = list(limits()[0])
        for entry in laid:
            figures3 = entry["figures"][3]
            _, worst = judge(*evidence({3: (figures3, {})}), table)
            for row in table:
                if row.name == "memory":
                    continue
                corners_ = [CELL_CORNER] if row.name == "area" else every_corner
                names = ["area_um2"] if row.name == "area" else row.figures
                missing = [corner for corner in corners_ if not all(key(name, corner) in figures3 for name in names)]
                if row.name not in worst:
                    lines.append(f"| {entry['trial']} | {row.name} | no value | | {row.target:g} | no |")
                    continue
                value, corner = worst[row.name]
                met = "yes" if value <= row.target and not missing else "no"
                if missing:
                    met += f", no value at {', '.join(missing)}"
                lines.append(f"| {entry['trial']} | {row.name} | {value:.4g} | {corner} | {row.target:g} | {met} |")
        lines.append("")
        lines += ["## Level 2 against level 3", "",
                  "The margins on decision time and supply current must cover these differences.", "",
                  "| Trial | Figure | Corner | Level 2 | Level 3 | Difference |", "|---|---|---|---|---|---|"]
        for entry in laid:
            for name, value in sorted(entry["figures"][2].items()):
                figure, corner = split_key(name)
                if figure in ("supply_current_ua", "decision_time_ns") and name in entry["figures"][3]:
                    other = entry["figures"][3][name]
                    lines.append(f"| {entry['trial']} | {figure} | {corner} | {value:.4g} | {other:.4g} | "
                                 f"{100 * (value - other) / other:+.1f} % |")
        lines.append("")
    lines += ["## Guard bands", "",
              f"Noise is held to a 400-decision point estimate of {NOISE_TARGET_MV} mV at every corner, or a "
              f"predicted true noise of {NOISE_TRUE_MV} mV, and each threshold error "
              f"to |mean| + {THRESHOLD_SIGMAS:.4g} sigma within its limit. A decision time or supply current from "
              f"level 1 or 2 is held {100 * DECISION_MARGIN:.0f} % or {100 * SUPPLY_MARGIN:.0f} % under its limit, "
              "while level 3 gives the sign-off's own figures, which are held to the limits. Level 1 gives each hand "
              "figure the benefit of the hand model's own measured error.", ""]
    return "\n".join(lines)


def record_run(study, settings, revision):
    """Note in the study which command and commit started it, once a start."""
    count = sum(1 for name in study.user_attrs if name.startswith("run:"))
    study.set_user_attr(f"run:{count:03d}", {"command": settings.command, "commit": revision,
                                             "worker": f"worker {settings.worker}"})


def study_runs(study):
    return [value for name, value in sorted(study.user_attrs.items()) if name.startswith("run:")]


def write_reports(settings, study, table, base, say=print):
    entries = trial_entries(study)
    write_csv(settings.csv_path, entries, table)
    runs = study_runs(study) or [{"command": settings.command, "commit": commit(), "worker": "worker 0"}]
    settings.summary_path.write_text(summary(settings, entries, table, runs, base))
    say(f"search: wrote {settings.csv_path} ({len(entries)} trials) and {settings.summary_path}")
    return entries


# benchmark against plain TPE

BENCHMARK = RUNS / "search-benchmark.md"
# memory is the screen of level 1, not a row of the specification
SCREENS = ("memory",)
LEVEL_NAMES = {
    "search": {1: "1, hand model", 2: "2, schematic with wiring", 3: "3, layout and signoff sim"},
    "baseline": {2: "2, schematic without wiring", 3: "3, layout and signoff sim"},
}


@dataclass
class MethodRun:
    name: str
    settings: Settings
    entries: list
    process_cpu: float


def level2_rows(table):
    """Rows that level 2 measures without help from another level."""
    measured = {name for bench in BENCH_NAMES.values() for names in bench.values() for name in names}
    return [row.name for row in table if set(row.figures) <= measured]


def unjudged(entry, table):
    return [row.name for row in table if row.name not in SCREENS and entry["margins"].get(row.name) is None]


def missed_rows(margins, table):
    units = {row.name: row.unit for row in table}
    return [f"{name} by {-margin:.3g} {units[name]}" for name, margin in sorted(margins.items())
            if margin is not None and margin < 0]


def passed(entry, table):
    """A trial passes level 3 when its layout meets every row of the specification and none is left unjudged."""
    if entry["level"] != 3 or entry["reason"] or not entry["feasible"]:
        return False
    margins = [entry["margins"].get(row.name) for row in table if row.name not in SCREENS]
    return all(margin is not None and margin >= 0 for margin in margins)


def first_pass(entries, table):
    """The passing trial that the study drew first, whatever order the entries come in."""
    found = [entry for entry in entries if passed(entry, table)]
    return min(found, key=lambda entry: entry["trial"]) if found else None


def spent(entries, upto=None):
    """Trials, runs and CPU seconds at each level, of the trials numbered up to upto or of every trial.

    A layout's cost counts with its trial, so the cost up to a pass holds the layouts of every trial drawn
    before it, in whatever order level 3 took them.
    """
    counts = {level: {"trials": 0, "runs": 0.0, "cpu": 0.0} for level in (1, 2, 3)}
    for entry in entries:
        if upto is not None and entry["trial"] > upto:
            continue
        for level in (1, 2, 3):
            runs, cpu = entry["cost"][level]
            for value in (runs, cpu):
                if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                        or value < 0):
                    raise SearchError(f"search: trial {entry['trial']} has a level-{level} cost of {value!r}")
            if runs or cpu:
                counts[level]["trials"] += 1
                counts[level]["runs"] += runs
                counts[level]["cpu"] += cpu
    return counts


def simulations(counts):
    return counts[2]["runs"] + counts[3]["runs"]


def cpu_seconds(counts):
    return sum(counts[level]["cpu"] for level in (1, 2, 3))


def screened(entries, table):
    """Each level-1 reject sent on to level 2 with its verdict there, True when it met every row level 2 measures.

    The verdict is None for a trial that failed at level 2. A trial without a level-2 figure for one of those
    rows and without a reason is a garbled record and stops the report.
    """
    names = level2_rows(table)
    verdicts = []
    for entry in entries:
        if entry["screen"] != "reject" or not entry["sent_on"] or entry["state"] == "running":
            continue
        if entry["level"] < 2:
            raise SearchError(f"search: trial {entry['trial']} was sent on to level 2 and has no level-2 record")
        if entry["level"] == 2 and entry["reason"]:
            verdicts.append((entry, None, entry["reason"]))
            continue
        margins, _ = judge(*evidence({2: (entry["figures"].get(2, {}), {})}), table)
        missing = [name for name in names if margins.get(name) is None]
        if missing:
            raise SearchError(f"search: trial {entry['trial']} has no level-2 figure for {missing[0]}")
        missed = missed_rows({name: margins[name] for name in names}, table)
        verdicts.append((entry, not missed, "misses " + ", ".join(missed) if missed else "met every row"))
    return verdicts


def near_text(run, table):
    """The closest trial of a method, taken among the trials at the highest level that it reached."""
    finished = [entry for entry in run.entries if entry["state"] != "running"]
    top = max((entry["level"] for entry in finished), default=0)
    near = closest([entry for entry in finished if entry["level"] == top], table)
    if near is None:
        return f"The {run.name} has no trial with margins to compare."
    missed = missed_rows(near["margins"], table)
    left = unjudged(near, table)
    return (f"The closest trial of the {run.name} at level {top}, the highest it reached, is trial {near['trial']}, "
            f"which misses " + (", ".join(missed) if missed else "no row")
            + (f" and leaves {', '.join(left)} unjudged" if left else "")
            + (f". It failed ({near['reason']})." if near["reason"] else "."))


def failures(entries):
    """Reasons of the failed trials with the count of each, most first."""
    counts = {}
    for entry in entries:
        if entry["reason"] and entry["state"] != "running":
            counts[entry["reason"]] = counts.get(entry["reason"], 0) + 1
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def cost_text(counts):
    return f"{simulations(counts):.0f} simulations and {cpu_seconds(counts):.0f} CPU s"


def benchmark_report(command, revision, settings, runs, table):
    """The benchmark in Markdown; runs are the search and the baseline, in that order."""
    search_run, baseline_run = runs
    total = {run.name: spent(run.entries) for run in runs}
    first = {run.name: first_pass(run.entries, table) for run in runs}
    upto = {run.name: spent(run.entries, first[run.name]["trial"]) if first[run.name] else None for run in runs}
    lines = [
        f"Generated by `{command}` at commit {revision}; do not edit.", "",
        f"# Search benchmark, seed {settings.seed}", "",
        f"The sizing search and a plain Optuna TPE baseline were each run afresh on the variables of "
        f"`designs/comparator/space.toml`, with sampler seed {settings.sampler_seed}, "
        f"{simulate.plural(settings.batches, 'batch', 'es')} of {settings.batch_size} trials and "
        f"{simulate.plural(settings.finalists, 'finalist')} at level 3. Level 2 "
        f"ran batch ngspice with the threshold, decision and power benches at {', '.join(settings.corners)}. Level 3 "
        f"laid each finalist out in a copy of the project and ran `signoff extract` and `signoff sim` at every "
        f"corner, " + ("with" if settings.noise else "without") + " the noise bench, for both methods.", "",
        "| Method | Sampler | Level 1 | Level 2 | Objectives |", "|---|---|---|---|---|",
        f"| Search | NSGA-II | hand model at every corner, one reject in {REJECT_SHARE} sent on | schematic with the "
        "fitted wiring | worst supply current and worst noise |",
        "| Baseline | TPE | none | schematic without wiring capacitors | worst supply current |", "",
        "Both methods hold every row to the same guard bands. Each takes as finalists its best trials that met "
        "every row at level 2 or, while none did, the simulated trials with the least summed miss. Level 2 has no "
        "noise bench, so the constraints of the baseline are the rows that level 2 measures ("
        + ", ".join(level2_rows(table)) + ") and noise is left to level 3. A candidate passes level 3 when it meets "
        "every row of the specification there and none is left unjudged.", ""]
    if not settings.noise:
        lines += ["Without the noise bench, level 3 of the search judges noise by the hand model's figure. The "
                  "baseline has no noise figure at any level, so no baseline candidate can pass level 3 in this "
                  "run.", ""]

    # result
    lines += ["## Result", ""]
    passing = [run.name for run in runs if first[run.name]]
    if not passing:
        lines.append(f"No candidate passed level 3 in either method within {settings.trials} trials, so no ratio "
                     f"of cost is given. By the count limit the search had spent {cost_text(total['search'])}, and "
                     f"the baseline {cost_text(total['baseline'])}.")
    elif len(passing) == 2:
        ratios = []
        for measure, what in ((simulations, "simulations"), (cpu_seconds, "CPU seconds")):
            mine, theirs = measure(upto["search"]), measure(upto["baseline"])
            ratios.append(f"{theirs / mine:.1f} times the {what}" if mine > 0 else f"the {what} of a search that "
                          "spent none")
        lines.append(f"The search had its first pass at level 3 with trial {first['search']['trial']}, after "
                     f"{cost_text(upto['search'])}. The baseline had its first pass with trial "
                     f"{first['baseline']['trial']}, after {cost_text(upto['baseline'])}. The baseline took "
                     f"{ratios[0]} and {ratios[1]} of the search, against a goal of ten.")
    else:
        one = passing[0]
        other = "baseline" if one == "search" else "search"
        lines.append(f"Only the {one} had a candidate pass level 3, trial {first[one]['trial']} after "
                     f"{cost_text(upto[one])}. The {other} had none within {settings.trials} trials, by "
                     f"which it had spent {cost_text(total[other])}, so no ratio is given.")
    for run in runs:
        if not first[run.name]:
            lines += ["", near_text(run, table)]
    lines += ["", "| Method | Trials at level 2 | Met level 2 | Trials at level 3 | First pass at level 3 | "
              "Trials drawn to it | Simulations to it | CPU s to it |", "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        reached = sum(1 for entry in run.entries if entry["level"] == 3)
        simulated = [entry for entry in run.entries if entry["level"] >= 2]
        met = sum(1 for entry in simulated if entry["feasible2"])
        found = first[run.name]
        if found:
            cells = [f"trial {found['trial']}", str(found["trial"] + 1), f"{simulations(upto[run.name]):.0f}",
                     f"{cpu_seconds(upto[run.name]):.0f}"]
        else:
            cells = ["none", "", "", ""]
        lines.append(f"| {run.name.capitalize()} | {len(simulated)} | {met} | {reached} | " + " | ".join(cells)
                     + " |")
    lines += ["", "A trial met level 2 when it did not fail there and met every row as its method judges it at that "
              "level, which in the search includes noise and memory from the hand model."]

    # cost by level
    lines += ["", "## Cost by level", "",
              "| Method | Level | Trials | Runs | CPU s |", "|---|---|---|---|---|"]
    for run in runs:
        counts = total[run.name]
        for level, title in LEVEL_NAMES[run.name].items():
            kind = "hand evaluations" if level == 1 else "simulations"
            lines.append(f"| {run.name.capitalize()} | {title} | {counts[level]['trials']} | "
                         f"{counts[level]['runs']:.0f} {kind} | {counts[level]['cpu']:.{2 if level == 1 else 1}f} |")
        done = sum(1 for entry in run.entries if entry["state"] != "running")
        lines.append(f"| {run.name.capitalize()} | all levels | {done} | {simulations(counts):.0f} simulations | "
                     f"{cpu_seconds(counts):.1f} |")
    per_trial = {name: total[name][2]["cpu"] / total[name][2]["trials"] if total[name][2]["trials"] else None
                 for name in total}
    lines += ["", "A simulation is one bench at one corner for one candidate, and each mismatch sample counts as "
              "one. A hand evaluation is the hand model at one corner. The CPU seconds are those of ngspice, Magic "
              "and signoff under each level, and of the hand model at level 1."
              + (" Level 2 took " + " and ".join(f"{per_trial[name]:.1f} CPU s a trial in the {name}"
                                                 for name in per_trial if per_trial[name] is not None) + "."
                 if any(value is not None for value in per_trial.values()) else "")
              + f" The Python process of each method (Optuna's sampler, writing decks and reading logs, and the "
              f"hand model in the search) used {search_run.process_cpu:.1f} CPU s in the search and "
              f"{baseline_run.process_cpu:.1f} CPU s in the baseline, which the table leaves out except for level 1.",
              ""]

    # failures
    lines += ["## Failures", ""]
    reasons = {run.name: failures(run.entries) for run in runs}
    if any(reasons.values()):
        lines += ["A trial that failed at a level is never a pass, and a trial that failed at level 2 is no finalist.",
                  "", "| Method | Reason | Trials |", "|---|---|---|"]
        lines += [f"| {run.name.capitalize()} | {reason} | {count} |" for run in runs
                  for reason, count in reasons[run.name]]
    else:
        lines.append("No trial failed at any level.")
    lines.append("")

    # laid-out trials
    lines += ["## Level 3", ""]
    if not settings.finalists:
        lines += ["Level 3 was left out (--finalists 0).", ""]
    laid = [(run, entry) for run in runs for entry in run.entries if entry["level"] == 3]
    for run in runs:
        if settings.finalists and not any(entry["level"] == 3 for entry in run.entries):
            lines.append(f"The {run.name} sent no trial to level 3, because every trial that it simulated "
                         "failed at level 2.")
            lines.append("")
    if laid:
        lines += ["| Method | Trial | Passed | Missed rows | Rows not judged | Failure | Simulations | CPU s |",
                  "|---|---|---|---|---|---|---|---|"]
        for run, entry in laid:
            runs3, cpu3 = entry["cost"][3]
            lines.append(f"| {run.name.capitalize()} | {entry['trial']} | {'yes' if passed(entry, table) else 'no'} | "
                         f"{', '.join(missed_rows(entry['margins'], table)) or 'none'} | "
                         f"{', '.join(unjudged(entry, table)) or 'none'} | {entry['reason'] or 'none'} | "
                         f"{runs3:.0f} | {cpu3:.0f} |")
        lines.append("")

    # screen
    verdicts = screened(search_run.entries, table)
    finished = [entry for entry in search_run.entries if entry["state"] != "running"]
    rejects = sum(1 for entry in finished if entry["screen"] == "reject")
    passes = sum(1 for entry in finished if entry["screen"] == "pass")
    failed = sum(1 for _, met, _ in verdicts if met is None)
    met = sum(1 for _, verdict, _ in verdicts if verdict)
    measured = ", ".join(level2_rows(table))
    lines += ["## Level 1 screen", "",
              f"Level 1 of the search passed {passes} of its {len(finished)} trials and rejected {rejects}. "]
    decided = len(verdicts) - failed
    if verdicts:
        lines[-1] += (f"Of the rejects, {len(verdicts)} (one in {REJECT_SHARE}, by count) were sent on to level 2 "
                      f"anyway. {failed} of those failed there, and {met} met every row that level 2 measures "
                      f"({measured}). ")
        if decided:
            lines[-1] += (f"The false-reject rate of level 1 is therefore {met} in {len(verdicts)} "
                          f"({100 * met / len(verdicts):.0f} %)"
                          + (f", or {met} in the {decided} that level 2 decided ({100 * met / decided:.0f} %)."
                             if failed else ".")
                          + " Noise is not measured at level 2, so a reject that met every row there may still "
                          "miss noise.")
        else:
            lines[-1] += ("Level 2 decided none of them, so the false-reject rate of level 1 was not measured in "
                          "this run.")
    else:
        lines[-1] += "No reject was sent on to level 2, so the false-reject rate of level 1 was not measured."
    lines.append("")
    if verdicts:
        lines += ["| Trial | At level 2 |", "|---|---|"]
        lines += [f"| {entry['trial']} | {text} |" for entry, _, text in verdicts]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def baseline_summary(settings, entries, table, runs):
    """Summary of a baseline study alone, in Markdown."""
    lines = [f"# Plain TPE baseline, seed {settings.seed}", ""]
    lines += [f"Generated by these runs, in order; do not edit.", ""]
    lines += [f"- `{run['command']}` at commit {run['commit']} ({run['worker']})" for run in runs] + [""]
    finished = [entry for entry in entries if entry["state"] != "running"]
    laid = [entry for entry in finished if entry["level"] == 3]
    lines += [f"The baseline ran {len(finished)} trials in batches of {settings.batch_size} with Optuna's TPE "
              f"(sampler seed {settings.sampler_seed}) on the variables of the search, with no hand model. Every "
              f"trial was simulated on the schematic without wiring capacitors at {', '.join(settings.corners)}, "
              "with the worst supply current as the objective and the rows that level 2 measures as constraints. "
              f"Level 3 ran on {len(laid)} of them, " + ("with" if settings.noise else "without")
              + " the noise bench.", "",
              f"`{settings.csv_path.name}` beside this file holds every trial.", ""]
    top = first_pass(finished, table)
    near = closest(finished, table)
    if top:
        lines += [f"Trial {top['trial']} passed level 3.", ""]
    elif near:
        lines += [f"No trial passed level 3. The closest, trial {near['trial']} at level {near['level']}, misses "
                  + (", ".join(missed_rows(near["margins"], table)) or "no row")
                  + (f" and leaves {', '.join(unjudged(near, table))} unjudged" if unjudged(near, table) else "")
                  + (f", and failed ({near['reason']})." if near["reason"] else "."), ""]
    else:
        lines += ["No trial passed level 3, and none has margins to compare.", ""]
    counts = spent(finished)
    lines += ["| Level | Trials | Simulations | CPU s |", "|---|---|---|---|"]
    for level, title in LEVEL_NAMES["baseline"].items():
        lines.append(f"| {title} | {counts[level]['trials']} | {counts[level]['runs']:.0f} | "
                     f"{counts[level]['cpu']:.1f} |")
    return "\n".join(lines) + "\n"


# agreement of level 2 with the sign-off

AGREEMENT = RUNS / "search-agreement.md"
AGREEMENT_FIGURES = ("supply_current_ua", "decision_time_ns", "upper_nominal_mv", "lower_nominal_mv")


def agreement(wiring, folder, workers, timeout, command, revision, corners=SIMULATED_CORNERS, layout=None,
              run=None, say=print):
    """Level 2 and level 3 on the committed sizing, side by side, as the report that sets the margins."""
    data = sizing.load()
    say(f"search: level 2 on the committed sizing at {', '.join(corners)}")
    level2 = simulated_level({"committed": data}, wiring, corners, Path(folder) / "level2", workers, timeout,
                             run or simulate.simulate_batch, keep_going=True)
    say(f"search: level 2 took {level2.cpu_seconds:.0f} CPU s" + (f", {level2.reasons['committed']}"
                                                                   if "committed" in level2.reasons else ""))
    say("search: level 3 on the committed sizing")
    layout = layout or LayoutLevel(corners, benches=("threshold", "decision", "power"), samples=0, cores=workers)
    level3 = layout(data, Path(folder) / "level3")
    say(f"search: level 3 took {level3.cpu_seconds:.0f} CPU s" + (f", {level3.reason}" if level3.reason else ""))
    first, second = level2.figures["committed"], level3.figures
    lines = ["# Level 2 against the sign-off", "",
             f"Generated by `{command}` at commit {revision}; do not edit.", "",
             "The committed sizing was simulated at level 2 of the search (batch ngspice on the schematic, with the "
             "wiring fit of `runs/wiring-fit.toml` written into the cell as capacitors) and at level 3 (its layout "
             "in a copy of the project, `signoff extract` and `signoff sim`, which give the sign-off's own "
             "figures). The difference is level 2 minus level 3, over level 3.", "",
             "| Figure | Corner | Level 2 | Level 3 | Difference |", "|---|---|---|---|---|"]
    shortfall = {}
    for name in AGREEMENT_FIGURES:
        for corner in corners:
            one, other = first.get(key(name, corner)), second.get(key(name, corner))
            text = [f"{value:.4g}" if value is not None else "no value" for value in (one, other)]
            difference = ""
            if one is not None and other is not None:
                if name.endswith("_mv"):
                    difference = f"{one - other:+.2f} mV"
                else:
                    difference = f"{100 * (one - other) / other:+.1f} %"
                    shortfall[name] = max(shortfall.get(name, 0.0), (other - one) / other)
            lines.append(f"| {name} | {corner} | {text[0]} | {text[1]} | {difference} |")
    lines.append("")
    for what, reason in (("Level 2", level2.reasons.get("committed")), ("Level 3", level3.reason)):
        if reason:
            lines += [f"{what} gave no value where the table says so: {reason}.", ""]
    for name, margin in (("decision_time_ns", DECISION_MARGIN), ("supply_current_ua", SUPPLY_MARGIN)):
        if name in shortfall:
            lines.append(f"Level 2 fell short of level 3 by at most {100 * shortfall[name]:.1f} % in {name}, and "
                         f"the search holds a predicted {name} {100 * margin:.0f} % under its limit.")
    AGREEMENT.write_text("\n".join(lines).rstrip() + "\n")
    say(f"search: wrote {AGREEMENT}")
    return shortfall


# baseline and benchmark runs

def run_baseline(settings, space, layout, revision, fresh=False, run=simulate.simulate_batch, say=print):
    """The baseline study with level 3 on its finalists, and its CSV and summary."""
    if fresh and settings.journal.exists():
        settings.journal.unlink()
    method = Baseline(settings, space, simulate=run, layout=layout)
    study = open_study(settings)
    record_run(study, settings, revision)
    climb(settings, study, space, method, say, baseline_progress)
    entries = trial_entries(study)
    write_csv(settings.csv_path, entries, method.table)
    settings.summary_path.write_text(baseline_summary(settings, entries, method.table, study_runs(study)))
    say(f"search: wrote {settings.csv_path} ({len(entries)} trials) and {settings.summary_path}")
    return entries


def benchmark(settings, space, hand, wiring, layout, revision, path=BENCHMARK, run=simulate.simulate_batch,
              say=print):
    """Run the search and the baseline afresh with the same seed and counts, then write the benchmark report."""
    table = rows()
    results = []
    for name in ("search", "baseline"):
        folder = settings.folder / name
        prefix = "search-baseline" if name == "baseline" else "search"
        method_settings = replace(settings, folder=folder, baseline=name == "baseline",
                                  csv_path=folder / f"{prefix}-seed{settings.seed}.csv",
                                  summary_path=folder / f"{prefix}-seed{settings.seed}.md")
        say(f"search: benchmark, the {name} afresh in {folder}")
        started = time.process_time()
        if name == "baseline":
            entries = run_baseline(method_settings, space, layout, revision, fresh=True, run=run, say=say)
        else:
            if method_settings.journal.exists():
                method_settings.journal.unlink()
            method = Search(method_settings, space, hand, wiring, simulate=run, layout=layout, table=table)
            study = open_study(method_settings)
            record_run(study, method_settings, revision)
            climb(method_settings, study, space, method, say)
            entries = write_reports(method_settings, study, table, space.base, say)
        results.append(MethodRun(name, method_settings, entries, time.process_time() - started))
    text = benchmark_report(settings.command, revision, settings, results, table)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    for result in results:
        found = first_pass(result.entries, table)
        upto = f"trial {found['trial']} after {cost_text(spent(result.entries, found['trial']))}" if found else ""
        say(f"search: benchmark, {result.name}: "
            + (f"first pass at level 3 with {upto}" if found else "no candidate passed level 3")
            + f"; {cost_text(spent(result.entries))} in all")
    say(f"search: wrote {path}")
    return results


# command

def load_module(name):
    """A module by name, or from a Python file."""
    if name.endswith(".py"):
        path = Path(name).resolve()
        spec = importlib.util.spec_from_file_location(path.stem, path)
        if spec is None or not path.is_file():
            raise SearchError(f"search: no file {path}")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return importlib.import_module(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric search",
                                     description="Search the comparator sizing with the layout in the loop.")
    parser.add_argument("--seed", type=int, help="seed of the study and its sampler")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--agreement", action="store_true",
                       help=f"compare level 2 with level 3 on the committed sizing and write {AGREEMENT.name}")
    modes.add_argument("--baseline", action="store_true",
                       help="plain Optuna TPE on the same variables, every trial on the schematic without wiring "
                            "(build/search/baseline-seedN)")
    modes.add_argument("--benchmark", action="store_true",
                       help=f"run the search and the baseline afresh with the same seed and counts and write "
                            f"{BENCHMARK.name}")
    parser.add_argument("--batches", type=int, default=10, help="batches of the study (default 10)")
    parser.add_argument("--batch-size", type=int, default=12, help="trials a batch, the NSGA-II population (default 12)")
    parser.add_argument("--finalists", type=int, default=2,
                        help="best trials of level 2 that go on to level 3 (default 2; 0 leaves level 3 out)")
    parser.add_argument("--corners", default=",".join(SIMULATED_CORNERS),
                        help=f"corners of level 2 (default {','.join(SIMULATED_CORNERS)})")
    parser.add_argument("--noise", action="store_true",
                        help=f"run the noise bench at level 3 with {NOISE_DECISIONS} decisions (about 20 min a corner)")
    parser.add_argument("--short", action="store_true",
                        help="two batches of 8 at tt and no level 3, for CI")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--worker", type=int, default=0, help="number of this worker on a shared journal (default 0)")
    parser.add_argument("--timeout", type=float, default=600, help="seconds a level-2 run may take (default 600)")
    parser.add_argument("--fresh", action="store_true", help="delete the study's journal and start again")
    parser.add_argument("--report", action="store_true",
                        help="write the CSV and summary again from the study's journal, running nothing")
    parser.add_argument("--out", help="folder of the journal and runs (default build/search/seedN, or "
                                      "baseline-seedN or benchmark-seedN there)")
    parser.add_argument("--hand", default="auric.hand", help="hand model, a module or a .py file (default auric.hand)")
    parser.add_argument("--wiring", default="auric.wiring",
                        help="wiring fit, a module or a .py file with load() (default auric.wiring)")
    args = parser.parse_args(argv)
    command = "auric search " + shlex.join(argv if argv is not None else sys.argv[1:])
    revision = commit()
    if args.agreement:
        try:
            shortfall = agreement(load_module(args.wiring).load(), BUILD / "agreement", args.workers, args.timeout,
                                  command, revision, say=lambda line: print(line, flush=True))
        except (ImportError, SearchError, simulate.SimulationError, sizing.SizingError) as error:
            print(f"search: {error}", file=sys.stderr)
            return 1
        return 0 if {"decision_time_ns", "supply_current_ua"} <= set(shortfall) else 1
    if args.seed is None:
        parser.error("--seed is required")
    if args.short:
        args.batches, args.batch_size, args.finalists = 2, 8, 0
        args.corners = ",".join(SHORT_CORNERS)
    kind = "benchmark-" if args.benchmark else "baseline-" if args.baseline else ""
    name = f"{kind}seed{args.seed}" + ("-short" if args.short else "")
    folder = Path(args.out) if args.out else BUILD / name
    reports = folder if args.short or args.out or args.baseline else RUNS
    prefix = "search-baseline" if args.baseline else "search"
    settings = Settings(
        seed=args.seed, batches=args.batches, batch_size=args.batch_size, finalists=args.finalists,
        corners=tuple(corner.strip() for corner in args.corners.split(",") if corner.strip()), folder=folder,
        csv_path=reports / f"{prefix}-seed{args.seed}.csv", summary_path=reports / f"{prefix}-seed{args.seed}.md",
        workers=args.workers, timeout=args.timeout, worker=args.worker, noise=args.noise, short=args.short,
        command=command, baseline=args.baseline)
    say = lambda line: print(line, flush=True)  # noqa: E731
    try:
        corners_, _ = limits()
        unknown = [corner for corner in settings.corners if corner not in corners_]
        if unknown or not settings.corners:
            raise SearchError(f"search: no corner {unknown[0] if unknown else '(none given)'} in the specification")
        if settings.batch_size < 2 or settings.batches < 1 or settings.finalists < 0:
            raise SearchError("search: a batch holds at least 2 trials and a study at least one batch")
        space = load_space()
        level3 = LayoutLevel(corners_, noise=args.noise, cores=args.workers)
        if args.baseline:
            say(f"search: baseline seed {settings.seed}, TPE, {settings.batches} batches of {settings.batch_size}, "
                f"level 2 on the schematic without wiring at {', '.join(settings.corners)}, no hand model")
            run_baseline(settings, space, level3, revision, args.fresh, say=say)
            return 0
        hand = load_module(args.hand)
        wiring = load_module(args.wiring).load()
        check_hand(hand, space.base, corners_)
        if args.benchmark:
            say(f"search: benchmark of seed {settings.seed}, {settings.batches} batches of {settings.batch_size}, "
                f"{settings.finalists} finalists, level 3 " + ("with" if settings.noise else "without")
                + " the noise bench")
            benchmark(settings, space, hand, wiring, level3, revision, reports / BENCHMARK.name, say=say)
            return 0
        if args.fresh and settings.journal.exists():
            settings.journal.unlink()
        search = Search(settings, space, hand, wiring, layout=level3)
        print(f"search: seed {settings.seed}, {settings.batches} batches of {settings.batch_size}, level 2 at "
              f"{', '.join(settings.corners)}, hand model {args.hand}, wiring {args.wiring}", flush=True)
        if settings.short:
            print("search: short form, level 3 (layout in the loop) is left out", flush=True)
        study = open_study(settings)
        if args.report:
            write_reports(settings, study, search.table, space.base, lambda line: print(line, flush=True))
            return 0
        record_run(study, settings, revision)
        climb(settings, study, space, search, say)
        entries = write_reports(settings, study, search.table, space.base, say)
    except ImportError as error:
        print(f"search: can't import a level's model: {error}", file=sys.stderr)
        return 1
    except (SearchError, sizing.SizingError, simulate.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1
    # a study that found no feasible sizing has still run, and says so in its summary
    top = best(entries, search.table)
    if top is None:
        print(f"search: no feasible sizing in {len(entries)} trials")
        return 0
    print(f"search: best feasible trial {top['trial']} at level {top['level']}: "
          f"{top['objectives'][0]:.2f} uA, {top['objectives'][1]:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
