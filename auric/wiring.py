"""Wiring capacitance fit"""

import argparse
import concurrent.futures
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear
from scipy.stats import qmc

from auric import PACKAGE, ROOT, parasitics, sizing
from auric.layout import latch as latch_layout
from auric.layout import switches as switch_layout

FIT = ROOT / "runs" / "wiring-fit.toml"
SPACE = ROOT / "designs" / "comparator" / "space.toml"
WORK = ROOT / "build" / "wiring"
GENERATOR = PACKAGE / "layout"
EXTRACTED = Path("build") / "extracted" / "comparator.spice"
CONFIG = "signoff/comparator.toml"
COMMITTED = "committed"
GOOD_LEAST = 6
WORKERS = 2
STEP_TIMEOUT = 900
SNAP_UM = 0.01

# Nets of the hand model. The first inverter of every local clock gate drives switch gates itself
# (s1b, s1ab, s2b) or only the second inverter (slb), so the clock list holds every gate node.
COUPLINGS = {"xp-xn": ("xp", "xn"), "xp-cip": ("xp", "cip"), "xp-crp": ("xp", "crp")}
BOTTOM_PLATES = ("cip", "cin", "crp", "crn")
LOGIC = ("tail", "opb", "opd", "qi", "qbi", "q")
# the layout's area in um2 is fitted beside the nets, with the same features
AREA = "area"
AREA_LINE = re.compile(r"^layout: [\d.]+ x [\d.]+ um, ([\d.]+) um2$", re.M)
NETS = ("xp", "xn", *COUPLINGS, *parasitics.SWITCH_CLOCKS, *parasitics.LATCH_NODES, *BOTTOM_PLATES, *LOGIC, AREA)


class WiringError(ValueError):
    pass


# Switch gates of each clock net, as (instances, dotted width)
SWITCH_GATES = {
    "s1": [(2, "switch.input.wn"), (2, "switch.reference.wn"), (4, "switch.anchor.wp")],
    "s1b": [(2, "switch.input.wp"), (2, "switch.reference.wp"), (4, "switch.anchor.wn")],
    "s1ab": [(2, "switch.top.wp")],
}
SECOND_INVERTER = [(1, "clock.second.wn"), (1, "clock.second.wp")]
SWITCH_GROUPS = {"input": 2, "reference": 2, "top": 2, "input_short": 1, "reference_short": 1, "anchor": 4}


def getter(data, feature):
    """Size lookup for one feature of a sizing as auric.sizing.load returns it."""
    def get(dotted):
        try:
            value = sizing.lookup(data, dotted)
        except sizing.SizingError:
            raise WiringError(f"wiring: feature {feature} needs {dotted}, which the sizing does not hold") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WiringError(f"wiring: feature {feature} needs a number at {dotted}, not {value!r}")
        return value
    return get


def array_span(get):
    units = 2 * (get("capacitor.ci_units") + get("capacitor.cr_units"))
    return math.sqrt(units) * get("capacitor.unit_w")


def array_area(get):
    return array_span(get) ** 2


def input_row(get):
    pitch = get("latch.input_n.l") + 2 * latch_layout.DIFF_MARGIN + latch_layout.FINGER_SPACE
    return (2 * get("latch.input_n.fingers") + 2) * pitch


def switch_fingers(get):
    total = 0
    for group, count in SWITCH_GROUPS.items():
        wn, wp = get(f"switch.{group}.wn"), get(f"switch.{group}.wp")
        total += count * switch_layout.fingers(wn, wp)[0]
    return total


def gate_width(clock):
    pairs = SWITCH_GATES[clock] + (SECOND_INVERTER if clock.endswith("b") else [])
    return lambda get: sum(count * get(key) for count, key in pairs)


def wider(group):
    return lambda get: max(get(f"switch.{group}.wn"), get(f"switch.{group}.wp"))


def total(*keys):
    return lambda get: sum(get(key) for key in keys)


# name: (function of a size lookup, unit, meaning)
FEATURES = {
    "array_span": (array_span, "um", "unit side times the square root of the active unit count"),
    "input_row": (input_row, "um", "length of the input pair row with its two dummy fingers"),
    "array_area": (array_area, "um2", "square of the array span"),
    "input_width": (total("latch.input_n.w"), "um", "width of one input finger"),
    "switch_fingers": (switch_fingers, "finger", "switch fingers of the whole switch row"),
    "s1_gates": (gate_width("s1"), "um", "switch gate width on s1"),
    "s1b_gates": (gate_width("s1b"), "um", "switch and second-inverter gate width on s1b"),
    "s1ab_gates": (gate_width("s1ab"), "um", "switch and second-inverter gate width on s1ab"),
    "top_switch": (wider("top"), "um", "wider device of a top-plate switch"),
    "short_switch": (wider("input_short"), "um", "wider device of the input short"),
    "second_inverter": (total("clock.second.wn", "clock.second.wp"), "um", "n and p width of a second clock inverter"),
    "cross_width": (total("latch.cross_n.w", "latch.cross_p.w"), "um", "cross-coupled n and p width of one side"),
    "latch_core": (total("latch.cross_n.w", "latch.cross_p.w", "latch.reset_p.w"), "um",
                   "cross-coupled and reset width on one output"),
}

# Features of each net. They were chosen on the sizings of --fit --sizings 32 --seed 2, a draw apart from
# the one that the fixture is fitted on.
CHOICE = {
    "xp": ("array_span", "input_row"),
    "xn": ("array_span", "input_row"),
    "xp-xn": ("array_span", "input_row"),
    "s1": ("switch_fingers", "s1_gates"),
    "s1b": ("switch_fingers", "s1b_gates"),
    "s1a": ("top_switch", "second_inverter"),
    "s1ab": ("top_switch", "s1ab_gates"),
    "s2": ("short_switch", "second_inverter"),
    "s2b": ("short_switch", "second_inverter"),
    "sl": ("input_row", "cross_width"),
    "slb": ("input_width", "cross_width"),
    "op": ("latch_core",),
    "on": ("latch_core",),
    "dp": ("input_row",),
    "dn": ("input_row",),
    **{net: ("array_span", "switch_fingers") for net in BOTTOM_PLATES},
    "xp-cip": ("array_span",),
    "xp-crp": ("array_span",),
    "tail": ("input_row",),
    # the buffers and the SR latch are not searched, so their wiring is one figure
    **{net: () for net in LOGIC if net != "tail"},
    AREA: ("array_area", "switch_fingers"),
}


def feature_value(name, data):
    if name not in FEATURES:
        raise WiringError(f"wiring: unknown feature {name}")
    function, _, _ = FEATURES[name]
    return float(function(getter(data, name)))


# Sizings

def flatten(data, prefix=""):
    flat = {}
    for key, value in data.items():
        if isinstance(value, dict):
            flat.update(flatten(value, f"{prefix}{key}."))
        else:
            flat[f"{prefix}{key}"] = value
    return flat


def unflatten(flat):
    data = {}
    for dotted, value in flat.items():
        node = data
        *groups, key = dotted.split(".")
        for group in groups:
            node = node.setdefault(group, {})
        node[key] = value
    return data


def read_space(text, source):
    try:
        space = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"wiring: {source} does not parse: {error}") from None
    ranges = space.get("range")
    if not isinstance(ranges, dict) or not ranges:
        raise WiringError(f"wiring: {source} has no [range] entries")
    for dotted, bounds in ranges.items():
        if (not isinstance(bounds, list) or len(bounds) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in bounds)
                or bounds[0] >= bounds[1]):
            raise WiringError(f"wiring: {source} range {dotted} = {bounds!r} is not [least, greatest]")
    ties = space.get("tie", {})
    if not isinstance(ties, dict) or not all(isinstance(v, str) for v in ties.values()):
        raise WiringError(f"wiring: {source} [tie] must map sizes to sizes")
    return ranges, ties


def read_choices(text, source):
    """Sizes of the search space that take one of a list of values."""
    try:
        choices = tomllib.loads(text).get("choice", {})
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"wiring: {source} does not parse: {error}") from None
    for dotted, values in choices.items():
        if (not isinstance(values, list) or not values
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)):
            raise WiringError(f"wiring: {source} choice {dotted} = {values!r} is not a list of values")
    return choices


def draw(count, seed, base, ranges, ties, choices=None):
    """Latin hypercube sizings over the ranges and choices, every other size as in base (flat dicts)."""
    choices = choices or {}
    for dotted in [*ranges, *choices, *ties, *ties.values()]:
        if dotted not in base:
            raise WiringError(f"wiring: the search space names {dotted}, which the sizing does not hold")
    points = qmc.LatinHypercube(d=len(ranges) + len(choices), rng=seed).random(count)
    drawn = []
    for point in points:
        values = dict(base)
        for (dotted, options), share in zip(choices.items(), point[len(ranges):]):
            values[dotted] = options[min(len(options) - 1, int(share * len(options)))]
        for (dotted, (low, high)), share in zip(ranges.items(), point):
            if dotted.rsplit(".", 1)[-1] in sizing.COUNT_KEYS:
                values[dotted] = min(int(high), int(low) + int(share * (int(high) - int(low) + 1)))
            else:
                values[dotted] = round(round((low + share * (high - low)) / SNAP_UM) * SNAP_UM, 2)
        for target, source in ties.items():
            values[target] = values[source]
        drawn.append(values)
    return drawn


def number_text(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def rewrite(text, values):
    """The sizing file text with the given sizes replaced, comments and order kept."""
    group = None
    done = set()
    lines = []
    for line in text.splitlines():
        header = re.match(r"\s*\[([^\[\]]+)\]\s*(#.*)?$", line)
        assignment = re.match(r"(\s*)([A-Za-z_][\w-]*)(\s*=\s*)([^#\s]+)(.*)$", line)
        if header:
            group = header.group(1).strip()
        elif assignment and group and f"{group}.{assignment.group(2)}" in values:
            indent, key, equals, _, rest = assignment.groups()
            dotted = f"{group}.{key}"
            line = indent + key + equals + number_text(values[dotted]) + rest
            done.add(dotted)
        lines.append(line)
    missing = sorted(set(values) - done)
    if missing:
        raise WiringError(f"wiring: the sizing file has no line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def sizing_text(base_text, values):
    """Rewrite and check that the file reads back as exactly these sizes."""
    base = flatten(tomllib.loads(base_text))
    text = rewrite(base_text, {key: value for key, value in values.items() if base.get(key) != value})
    data = sizing.check(tomllib.loads(text))
    if flatten(data) != values:
        raise WiringError("wiring: a rewritten sizing file does not read back as drawn")
    return text


# Layout and extraction in copies of the project

@dataclass
class Sample:
    name: str
    sizes: dict
    wiring: dict
    reason: str = ""

    @property
    def good(self):
        return not self.reason

    @property
    def data(self):
        return unflatten(self.sizes)


def generator_files(folder=GENERATOR):
    files = sorted(Path(folder).glob("*.py"))
    if not files:
        raise WiringError(f"wiring: no layout generator sources in {folder}")
    return files


def generator_hash(folder=GENERATOR):
    digest = hashlib.sha256()
    for path in generator_files(folder):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def git(*words):
    result = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True)
    if result.returncode != 0:
        raise WiringError(f"wiring: git {' '.join(words)} failed: {result.stderr.decode().strip()}")
    return result.stdout


def steps():
    if shutil.which("signoff") is None:
        raise WiringError("wiring: signoff is not on PATH")
    return (("netlist", [sys.executable, "-m", "auric.netlist"]),
            ("layout", [sys.executable, "-m", "auric.layout"]),
            ("extract", ["signoff", "extract", CONFIG]))


def prepare(folder, archive, text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    (folder / sizing.SIZING_PATH.relative_to(ROOT)).write_text(text)


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def extract(name, folder, sizes, commands, say=print):
    """Lay out and extract one copy, and read the wiring of every net."""
    log = []
    for step, command in commands:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=STEP_TIMEOUT,
                                    stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            reason = f"{step} did not finish within {STEP_TIMEOUT} s"
            say(f"wiring: {name} failed, {reason}")
            return Sample(name, sizes, {}, reason)
        log.append(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
        (folder / "wiring.log").write_text("\n".join(log))
        if result.returncode != 0:
            reason = f"{step} exited with {result.returncode}: {last_line(result.stderr or result.stdout)}"
            say(f"wiring: {name} failed, {reason}")
            return Sample(name, sizes, {}, reason)
        say(f"wiring: {name} {step} done")

    try:
        extraction = parasitics.read(folder / EXTRACTED)
    except parasitics.ParasiticError as error:
        say(f"wiring: {name} failed, {error}")
        return Sample(name, sizes, {}, str(error))
    missing = [net for net in NETS if net not in extraction.nets and net not in COUPLINGS and net != AREA]
    if missing:
        reason = f"the extracted netlist has no net {', '.join(missing)}"
        say(f"wiring: {name} failed, {reason}")
        return Sample(name, sizes, {}, reason)
    areas = AREA_LINE.findall("\n".join(log))
    if len(areas) != 1:
        reason = f"the layout printed {len(areas)} area lines, not one"
        say(f"wiring: {name} failed, {reason}")
        return Sample(name, sizes, {}, reason)
    wiring = {net: extraction.between(*COUPLINGS[net]) if net in COUPLINGS else extraction.wiring(net)
              for net in NETS if net != AREA}
    wiring[AREA] = float(areas[0])
    say(f"wiring: {name} xp {wiring['xp']:.2f} fF, s nets "
        f"{sum(wiring[net] for net in parasitics.SWITCH_CLOCKS):.2f} fF")
    return Sample(name, sizes, wiring)


def run_sizings(count, seed, work=WORK, say=print):
    """Draw the sizings, lay out and extract each in its own copy, two at a time."""
    commands = steps()
    archive = git("archive", "HEAD")
    base_text = git("show", f"HEAD:{sizing.SIZING_PATH.relative_to(ROOT).as_posix()}").decode()
    space_text = git("show", f"HEAD:{SPACE.relative_to(ROOT).as_posix()}").decode()
    ranges, ties = read_space(space_text, f"{SPACE.relative_to(ROOT)} at HEAD")
    choices = read_choices(space_text, f"{SPACE.relative_to(ROOT)} at HEAD")
    base = flatten(sizing.check(tomllib.loads(base_text)))
    sizings = {COMMITTED: base}
    sizings.update({f"lhs{index}": values
                    for index, values in enumerate(draw(count, seed, base, ranges, ties, choices), start=1)})

    # Copy the project once a sizing
    folders = {}
    for name, values in sizings.items():
        folders[name] = Path(work) / name
        prepare(folders[name], archive, sizing_text(base_text, values))
    copied = generator_hash(folders[COMMITTED] / GENERATOR.relative_to(PACKAGE.parent))
    if copied != generator_hash():
        raise WiringError("wiring: auric/layout differs from HEAD; commit it first, because the copies are made from HEAD")
    say(f"wiring: {len(sizings)} sizings in {work}, {WORKERS} at a time")

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(extract, name, folders[name], values, commands, say) for name, values in sizings.items()]
        samples = [job.result() for job in jobs]
    return samples, [*ranges, *choices]


# Fit

@dataclass
class NetFit:
    net: str
    features: tuple
    intercept_ff: float
    slopes: tuple
    rms_ff: float = 0.0
    largest_error: float = 0.0
    worst: str = ""
    clamped: dict = field(default_factory=dict)
    leave_one_out: float = 0.0
    committed_error: float = None
    domain: tuple = ()

    def predict_ff(self, data):
        return self.intercept_ff + sum(slope * feature_value(name, data)
                                       for name, slope in zip(self.features, self.slopes))


def solve(matrix, values):
    """Least squares with the slopes held non-negative; the slopes that had to be held and their free values."""
    free = np.linalg.lstsq(matrix, values, rcond=None)[0]
    if (free[1:] >= 0).all():
        return free, {}
    bounds = ([-np.inf] + [0.0] * (matrix.shape[1] - 1), [np.inf] * matrix.shape[1])
    result = lsq_linear(matrix, values, bounds=bounds, method="bvls")
    held = {}
    coefficients = result.x.copy()
    for index in range(1, matrix.shape[1]):
        if result.active_mask[index] != 0:
            coefficients[index] = 0.0
            held[index - 1] = float(free[index])
    return coefficients, held


def fit_net(net, features, samples):
    values = np.array([sample.wiring[net] for sample in samples], dtype=float)
    for sample, value in zip(samples, values):
        if not value > 0:
            raise WiringError(f"wiring: {net} has no wiring in sizing {sample.name}")
    columns = [[feature_value(name, sample.data) for name in features] for sample in samples]
    matrix = np.column_stack([np.ones(len(samples)), np.array(columns, dtype=float)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise WiringError(f"wiring: the features {', '.join(features)} of {net} do not vary independently "
                          f"over the sizings")
    coefficients, held = solve(matrix, values)
    errors = np.abs(matrix @ coefficients - values) / values

    # Predict each sizing from a fit on the others
    unseen = []
    for index in range(len(samples)):
        keep = np.arange(len(samples)) != index
        others, _ = solve(matrix[keep], values[keep])
        unseen.append(abs(matrix[index] @ others - values[index]) / values[index])

    names = [sample.name for sample in samples]
    worst = int(np.argmax(errors))
    domain = tuple((float(low), float(high)) for low, high in zip(matrix[:, 1:].min(axis=0), matrix[:, 1:].max(axis=0)))
    return NetFit(net, tuple(features), float(coefficients[0]), tuple(float(v) for v in coefficients[1:]),
                  rms_ff=float(np.sqrt(np.mean((matrix @ coefficients - values) ** 2))),
                  largest_error=float(errors[worst]), worst=names[worst],
                  clamped={features[index]: value for index, value in held.items()},
                  leave_one_out=float(max(unseen)),
                  committed_error=float(errors[names.index(COMMITTED)]) if COMMITTED in names else None,
                  domain=domain)


def fit_table(samples, choice=None):
    choice = CHOICE if choice is None else choice
    good = [sample for sample in samples if sample.good]
    if len(good) < GOOD_LEAST:
        raise WiringError(f"wiring: {len(good)} good sizings of {len(samples)}, a fit needs at least {GOOD_LEAST}")
    for sample in good:
        missing = [net for net in choice if net not in sample.wiring]
        if missing:
            raise WiringError(f"wiring: sizing {sample.name} has no figure for {', '.join(missing)}")
    return {net: fit_net(net, features, good) for net, features in choice.items()}


# Fixture

def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_]+", key) else json.dumps(key)


def write_fixture(path, header, fits, samples):
    lines = [f"# {line}" for line in header["comments"]] + [""]
    for key in ("command", "seed", "sizings", "commit", "generator_sha256", "generator_files"):
        lines.append(f"{key} = {toml_value(header[key])}")
    if header.get("refit"):
        lines.append(f"refit = {toml_value(header['refit'])}")

    # Coefficients and errors of every net
    for net, fit in fits.items():
        lines += ["", f"[net.{toml_key(net)}]", f"features = {toml_value(list(fit.features))}",
                  f"intercept_ff = {toml_value(fit.intercept_ff)}",
                  f"slopes_ff = {toml_value(list(fit.slopes))}",
                  f"slope_units = {toml_value([f'fF/{FEATURES[name][1]}' for name in fit.features])}",
                  f"feature_least = {toml_value([low for low, _ in fit.domain])}",
                  f"feature_greatest = {toml_value([high for _, high in fit.domain])}",
                  f"rms_ff = {toml_value(fit.rms_ff)}", f"largest_error = {toml_value(fit.largest_error)}",
                  f"worst = {toml_value(fit.worst)}", f"leave_one_out_error = {toml_value(fit.leave_one_out)}"]
        if fit.committed_error is not None:
            lines.append(f"committed_error = {toml_value(fit.committed_error)}")
        if fit.clamped:
            lines.append(f"held_at_zero = {toml_value(list(fit.clamped))}")
            lines.append(f"free_slopes_ff = {toml_value(list(fit.clamped.values()))}")

    # Figures of every sizing
    for sample in samples:
        lines += ["", "[[sizing]]", f"name = {toml_value(sample.name)}",
                  f"status = {toml_value('good' if sample.good else 'failed')}"]
        if not sample.good:
            lines.append(f"reason = {toml_value(sample.reason)}")
        lines += ["", "[sizing.sizes]"]
        lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in sample.sizes.items()]
        if sample.good:
            lines += ["", "[sizing.wiring_ff]"]
            lines += [f"{toml_key(net)} = {toml_value(value)}" for net, value in sample.wiring.items()]
    Path(path).write_text("\n".join(lines) + "\n")


class Fit:
    def __init__(self, path, header, fits, samples):
        self.path = path
        self.header = header
        self.fits = fits
        self.samples = samples

    @property
    def nets(self):
        return tuple(self.fits)

    def _net(self, net):
        if net not in self.fits:
            raise WiringError(f"wiring: {self.path} has no fit for net {net}")
        return self.fits[net]

    def capacitance(self, net, data):
        """Wiring capacitance of a net in farads for a sizing."""
        if net == AREA:
            raise WiringError("wiring: the area is no capacitance; ask area() for it")
        return self._net(net).predict_ff(data) * 1e-15

    def area(self, data):
        """Area of the layout in um2 for a sizing."""
        return self._net(AREA).predict_ff(data)

    def error(self, net):
        return self._net(net).largest_error


def garbled(path, what):
    return WiringError(f"wiring: {path} is garbled: {what}")


def entry(table, key, kind, path, where):
    if key not in table:
        raise garbled(path, f"{where} has no {key}")
    value = table[key]
    kinds = (int, float) if kind is float else kind
    if isinstance(value, bool) or not isinstance(value, kinds):
        raise garbled(path, f"{where}.{key} = {value!r}")
    return value


def numbers(table, key, path, where):
    values = entry(table, key, list, path, where)
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        raise garbled(path, f"{where}.{key} = {values!r}")
    return tuple(float(v) for v in values)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"wiring: no fit at {path}; run python -m auric.wiring --fit")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise garbled(path, str(error)) from None


def read_header(table, path):
    header = {key: entry(table, key, kind, path, "the header")
              for key, kind in (("command", str), ("seed", int), ("sizings", int), ("commit", str),
                                ("generator_sha256", str), ("generator_files", list))}
    header["refit"] = table.get("refit", "")
    return header


def read_samples(table, path):
    samples = []
    for index, item in enumerate(entry(table, "sizing", list, path, "the file")):
        where = f"sizing {index + 1}"
        if not isinstance(item, dict):
            raise garbled(path, f"{where} is not a table")
        name = entry(item, "name", str, path, where)
        status = entry(item, "status", str, path, where)
        if status not in ("good", "failed"):
            raise garbled(path, f"{where} has status {status!r}")
        sizes = entry(item, "sizes", dict, path, where)
        wiring = entry(item, "wiring_ff", dict, path, where) if status == "good" else {}
        for key, value in [*sizes.items(), *wiring.items()]:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise garbled(path, f"{where} ({name}) has {key} = {value!r}")
        reason = "" if status == "good" else entry(item, "reason", str, path, where)
        samples.append(Sample(name, sizes, {net: float(value) for net, value in wiring.items()}, reason))
    return samples


def read_net(net, item, path):
    where = f"net.{net}"
    if not isinstance(item, dict):
        raise garbled(path, f"{where} is not a table")
    features = entry(item, "features", list, path, where)
    unknown = [name for name in features if name not in FEATURES]
    if unknown:
        raise garbled(path, f"{where} has unknown features {unknown}")
    slopes = numbers(item, "slopes_ff", path, where)
    least = numbers(item, "feature_least", path, where)
    greatest = numbers(item, "feature_greatest", path, where)
    if not len(slopes) == len(least) == len(greatest) == len(features):
        raise garbled(path, f"{where} has slopes or feature bounds that do not match its {len(features)} features")
    held = item.get("held_at_zero", [])
    free = item.get("free_slopes_ff", [])
    committed = item.get("committed_error")
    return NetFit(net, tuple(features), float(entry(item, "intercept_ff", float, path, where)), slopes,
                  rms_ff=float(entry(item, "rms_ff", float, path, where)),
                  largest_error=float(entry(item, "largest_error", float, path, where)),
                  worst=entry(item, "worst", str, path, where), clamped=dict(zip(held, free)),
                  leave_one_out=float(entry(item, "leave_one_out_error", float, path, where)),
                  committed_error=None if committed is None else float(committed),
                  domain=tuple(zip(least, greatest)))


def load(path=FIT):
    """The fitted wiring model of every net."""
    path = Path(path)
    table = read(path)
    header = read_header(table, path)
    nets = entry(table, "net", dict, path, "the file")
    if not nets:
        raise garbled(path, "no [net] tables")
    fits = {net: read_net(net, item, path) for net, item in nets.items()}
    return Fit(path, header, fits, read_samples(table, path))


# Report

def fit_lines(fits):
    lines = [f"{'net':6s} {'a fF':>6s}  {'slopes, fF per um or per finger':50s} {'rms fF':>6s} {'largest':>8s} "
             f"{'worst':>9s} {'unseen':>7s} {'committed':>9s}"]
    for net, fit in fits.items():
        slopes = ", ".join(f"{slope:.3f} {name}" + (" (held)" if name in fit.clamped else "")
                           for name, slope in zip(fit.features, fit.slopes))
        committed = "" if fit.committed_error is None else f"{100 * fit.committed_error:.1f} %"
        lines.append(f"{net:6s} {fit.intercept_ff:6.2f}  {slopes:50s} {fit.rms_ff:6.3f} "
                     f"{100 * fit.largest_error:6.1f} % {fit.worst:>9s} {100 * fit.leave_one_out:5.1f} % "
                     f"{committed:>9s}")
    for net, fit in fits.items():
        for name, value in fit.clamped.items():
            lines.append(f"{net}: free least squares gave {value:.3f} fF/{FEATURES[name][1]} on {name}, "
                         f"so that slope is held at zero and the rest is refitted")
    lines.append("largest: in-sample relative error over the good sizings, at the sizing named by worst")
    lines.append("unseen: largest error of a good sizing predicted by a fit on the others (leave one out)")
    committed = [(fit.committed_error, net) for net, fit in fits.items() if fit.committed_error is not None]
    if committed:
        error, net = max(committed)
        lines.append(f"committed sizing: in-sample error at most {100 * error:.1f} % ({net})")
    return lines


def sizing_lines(samples, keys):
    names = [sample.name for sample in samples]
    lines = [f"{'size':28s} " + " ".join(f"{name:>9s}" for name in names)]
    for key in keys:
        lines.append(f"{key:28s} " + " ".join(f"{sample.sizes.get(key, math.nan):9g}" for sample in samples))
    for sample in samples:
        if not sample.good:
            lines.append(f"{sample.name} failed: {sample.reason}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric wiring",
                                     description="Fit the wiring capacitance of the comparator nets over sizings.")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--fit", action="store_true", help="lay out and extract the sizings, fit and write the fixture")
    action.add_argument("--refit", action="store_true", help="refit from the figures held in the fixture")
    parser.add_argument("--sizings", type=int, default=8, help="Latin hypercube sizings besides the committed one")
    parser.add_argument("--seed", type=int, default=1, help="seed of the Latin hypercube")
    parser.add_argument("--out", default=str(FIT), help="fixture (default runs/wiring-fit.toml)")
    options = parser.parse_args(argv)
    try:
        if options.fit:
            if options.sizings < 1:
                raise WiringError("wiring: --sizings must be at least 1")
            command = f"python -m auric.wiring --fit --sizings {options.sizings} --seed {options.seed}"
            commit = git("rev-parse", "HEAD").decode().strip()
            samples, ranged = run_sizings(options.sizings, options.seed)
            header = {"command": command, "seed": options.seed, "sizings": options.sizings, "commit": commit,
                      "generator_sha256": generator_hash(),
                      "generator_files": [f"auric/layout/{path.name}" for path in generator_files()]}
        else:
            table = read(options.out)
            header, samples = read_header(table, options.out), read_samples(table, options.out)
            ranged = [key for key in (samples[0].sizes if samples else {})
                      if any(sample.sizes.get(key) != samples[0].sizes[key] for sample in samples)]
            if not options.refit:
                print("\n".join(sizing_lines(samples, ranged) + [""] + fit_lines(load(options.out).fits)))
                return 0
            header["refit"] = "python -m auric.wiring --refit"
        print("\n".join(sizing_lines(samples, ranged)))
        fits = fit_table(samples)
    except WiringError as error:
        print(f"wiring: FAIL ({error})", file=sys.stderr)
        return 1

    header["comments"] = [
        f"Wiring capacitance of the comparator nets, generated by {header['command']}; do not edit",
        f"Layouts of commit {header['commit'][:12]} by auric.layout, extracted by signoff extract {CONFIG}",
    ]
    if header.get("refit"):
        header["comments"].append(f"Refitted by {header['refit']} from the figures below, without new layouts")
    write_fixture(options.out, header, fits, samples)
    print("")
    print("\n".join(fit_lines(fits)))
    good = sum(sample.good for sample in samples)
    print(f"wiring: {good} good sizings of {len(samples)}, wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
