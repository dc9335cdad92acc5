"""Sign-off figures as a short report."""

import argparse
import csv
import dataclasses
import fnmatch
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from auric import ROOT

RUN = ROOT / "build" / "signoff" / "comparator"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
PENDING = ROOT / "signoff" / "pending"
REPORT = ROOT / "runs" / "signoff-comparator.md"
COMMAND = "signoff run signoff/comparator.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SIZES = ("area_um2", "width_um", "height_um")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
FIRST = "run `make signoff` first, since the figures come from its run"
READING = ("Each figure has three significant digits. A row with mismatch gives mean minus and plus three sigma of its "
           "samples at each corner. A binding row is met when every corner is inside its limit, and a stretch row is "
           "judged against its own limit but gates nothing.")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ReportError(ValueError):
    pass


@dataclasses.dataclass
class Judged:
    """One row of the specification with its figures and its mark."""

    spec: dict
    figures: dict
    status: str
    why: str = ""
    reason: str = ""
    from_logs: bool = False

    @property
    def name(self):
        return self.spec["name"]

    @property
    def stretch(self):
        return bool(self.spec.get("stretch"))

    @property
    def is_size(self):
        return is_size(self.spec)


@dataclasses.dataclass
class Run:
    """What a sign-off run left in its folder, judged against the specification."""

    folder: Path
    verdict: str
    checks: dict
    specs: list
    rows: list
    corners: list
    changed: list
    inputs: int = 0
    uncommitted: list = ()
    commit: str = "unknown"


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Numbers

def significant(value):
    """The value with three significant digits, without an exponent where that reads well."""
    rounded = float(f"{value:.3g}")
    if rounded == 0:
        return "0"
    if not 1e-3 <= abs(rounded) < 1e6:
        return f"{rounded:.2e}"
    places = max(0, 2 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{places}f}"


def cell(values, unit=""):
    """A corner's figures as one table cell: the value, or the least and greatest of several."""
    if values is None:
        return "not measured"
    if isinstance(values, str):
        return f"no value ({values})"
    if len(values) == 1:
        text = significant(values[0])
    else:
        text = f"{significant(min(values))} to {significant(max(values))}"
    return f"{text} {unit}".strip()


def bound(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = f"at most {spec['max']:g}"
    return f"{text} {unit}".strip()


def inside(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


# Inputs

def read_values(path):
    """{row: {"unit", "corners": {corner: [values]}}} from the figures file of a run."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no file {shown(path)}; {FIRST}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ReportError(f"{shown(path)} does not start with the columns {','.join(COLUMNS)}")
    table = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ReportError(f"line {number} of {shown(path)} has {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ReportError(f"line {number} of {shown(path)}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ReportError(f"line {number} of {shown(path)}: {value!r} is not finite")
        corner = where.split(",")[0].strip()
        table.setdefault(row, {"unit": unit, "corners": {}})["corners"].setdefault(corner, []).append(number_value)
    if not table:
        raise ReportError(f"{shown(path)} holds no figure")
    return table


def read_run(path):
    """The report.json of a run, which must hold its verdict and its checks."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no file {shown(path)}; {FIRST}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{shown(path)} is not JSON ({error})") from None
    if not isinstance(data, dict) or not data.get("verdict"):
        raise ReportError(f"{shown(path)} has no verdict, so it is not the report of a finished run; {FIRST}")
    if data["verdict"] not in VERDICTS:
        raise ReportError(f"{shown(path)} has the unknown verdict {data['verdict']!r}")
    if not isinstance(data.get("checks"), dict) or not data["checks"]:
        raise ReportError(f"{shown(path)} has no checks")
    for name, check in data["checks"].items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise ReportError(f"{shown(path)}: the check {name} has no status or no items")
    return data


def verdict_line(data):
    """The last line that signoff printed for this run, rebuilt from its report.json."""
    checks = data["checks"]

    def named(*states):
        return [name for name, check in checks.items() if check["status"] in states]

    verdict, name = data["verdict"], data.get("name", "")
    passed, failed = named("pass"), named("fail", "error")
    parts = [f"{len(passed)} passed"]
    if verdict == "FAIL" and not passed and not failed:
        parts[0] += ", and a run that judges nothing fails"
    for words, names in (("failed", failed), ("open", named("open")), ("not applicable", named("n/a")),
                         ("not run", data.get("not_run") or [])):
        if names:
            parts.append(f"{words}: {', '.join(names)}")
    return f"SIGNOFF {verdict} {name}{'' if verdict == 'PASS' else ' (not signed off)'}: {'; '.join(parts)}"


def read_pending(path):
    """[(key, reason)] of the pending file; a row without a reason is an error."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no file {shown(path)}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ReportError(f"line {number} of {shown(path)} names {key} without a reason")
        found.append((key, reason.strip()))
    return found


def pending_reason(pending, design, row):
    keys = [f"{design}:spec:{row}", f"{design}:spec"]
    for key, reason in pending:
        if any(fnmatch.fnmatchcase(wanted, key) for wanted in keys):
            return reason
    return ""


def limits(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    return list(data["spec"]), [corner["name"] for corner in data["corner"]]


def is_size(spec):
    return spec["figure"].rpartition(".")[2] in SIZES


def printed(log, name):
    """Every value printed as 'name = value' in a run log: floats, or the word printed in place of a number."""
    found = []
    for text in re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", Path(log).read_text(), re.MULTILINE | re.IGNORECASE):
        found.append(float(text) if NUMBER.fullmatch(text) else text)
    return found


def run_folder(bench_folder, corner, sample=None):
    point = f"{corner} sample {sample}" if sample else corner
    return Path(bench_folder) / re.sub(r"[^\w.+-]", "_", point)


def read_samples(spec_folder, bench, names, corner, count):
    """{name: [value of each sample]} at one corner, from each sample's run.log."""
    found = {name: [] for name in names}
    for sample in range(1, count + 1):
        log = run_folder(Path(spec_folder) / bench, corner, sample) / "run.log"
        if not log.is_file():
            raise ReportError(f"no file {shown(log)}; the run has no sample {sample} of {bench} at {corner}")
        for name in names:
            values = [value for value in printed(log, name) if isinstance(value, float)]
            if len(values) != 1 or not math.isfinite(values[0]):
                raise ReportError(f"{shown(log)} has no single value of {name}")
            found[name].append(values[0])
    return found


def from_logs(spec, corners, spec_folder):
    """Per-corner figures of a row that the figures file leaves out, from its bench logs."""
    bench, _, name = spec["figure"].partition(".")
    found = {}
    for corner in corners:
        if spec.get("samples"):
            try:
                values = read_samples(spec_folder, bench, [name], corner, spec["samples"])[name]
            except ReportError:
                continue
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            found[corner] = [mean - 3 * sigma, mean + 3 * sigma]
            continue
        log = run_folder(Path(spec_folder) / bench, corner) / "run.log"
        if not log.is_file():
            continue
        values = printed(log, name)
        numbers = [value for value in values if isinstance(value, float) and math.isfinite(value)]
        if values and len(numbers) == len(values):
            found[corner] = numbers
        elif values:
            found[corner] = next(str(value) for value in values if value not in numbers)
    return found


# Judging

def judge(spec, figures, corners):
    """(met, why): whether every corner of the row has a figure inside its limit, and if not, why."""
    if is_size(spec):
        corners = list(figures) or ["layout"]
    else:
        corners = spec.get("corners", corners)
    numbers = {corner: figures[corner] for corner in corners if isinstance(figures.get(corner), list)}
    outside = [corner for corner, values in numbers.items() if not all(inside(spec, value) for value in values)]
    printed_only = [f"{corner} ({figures[corner]})" for corner in corners if isinstance(figures.get(corner), str)]
    absent = [corner for corner in corners if corner not in figures]
    parts = []
    if outside:
        side = "outside" if "min" in spec and "max" in spec else "below" if "min" in spec else "above"
        limit = bound(spec).removeprefix("at least ").removeprefix("at most ")
        parts.append(f"{side} {limit} at {', '.join(outside)}")
    if printed_only:
        parts.append(f"no value at {', '.join(printed_only)}")
    if absent:
        parts.append("not measured" + ("" if len(absent) == len(corners) else f" at {', '.join(absent)}"))
    return not parts, "; ".join(parts)


def judge_rows(table, specs, corners, pending, design, spec_folder=None, pending_name="signoff/pending"):
    judged = []
    for spec in specs:
        entry = table.get(spec["name"])
        figures, logged = (dict(entry["corners"]) if entry else {}), False
        if not entry and spec_folder and not is_size(spec):
            figures = from_logs(spec, spec.get("corners", corners), spec_folder)
            logged = bool(figures)
        met, why = judge(spec, figures, corners)
        if spec.get("stretch"):
            status = "stretch, " + ("met" if met else "not measured" if not figures else "not met")
            judged.append(Judged(spec, figures, status, why, from_logs=logged))
            continue
        reason = "" if met else pending_reason(pending, design, spec["name"])
        if not met and not reason:
            raise ReportError(f"the row {spec['name']} is open ({why}) and {pending_name} gives no reason for "
                              f"{design}:spec:{spec['name']}")
        judged.append(Judged(spec, figures, "met" if met else "open", why, reason, logged))
    return judged


def agree_with_run(judged, data):
    """The run's own spec items must say the same of every binding row."""
    items = {item["name"]: item for item in data["checks"].get("spec", {}).get("items", [])}
    for row in judged:
        item = items.get(row.name)
        if row.stretch or item is None:
            continue
        if (item["status"] == "pass") != (row.status == "met"):
            raise ReportError(f"the row {row.name} reads {row.status} here, and the run's spec check has it "
                              f"{item['status']} ({item.get('text', '')})")


def changed_inputs(data, root=ROOT):
    """The run's input files that differ in the checkout now, or are gone."""
    changed = []
    for name, digest in sorted((data.get("inputs") or {}).items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def uncommitted_inputs(data, root=ROOT):
    """The run's input files that the commit of the checkout holds with other contents."""
    differ = []
    for name, digest in sorted((data.get("inputs") or {}).items()):
        try:
            done = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=root, capture_output=True)
        except OSError:
            return []
        if done.returncode == 0 and hashlib.sha256(done.stdout).hexdigest() != digest:
            differ.append(name)
    return differ


def read(folder=RUN, limits_path=LIMITS, pending_path=PENDING, root=ROOT):
    """Everything the report and the datasheet show of the run in this folder."""
    folder = Path(folder)
    table = read_values(folder / "spec" / "values.csv")
    data = read_run(folder / "report.json")
    specs, corners = limits(limits_path)
    judged = judge_rows(table, specs, corners, read_pending(pending_path), data.get("name") or "comparator",
                        folder / "spec", shown(pending_path))
    agree_with_run(judged, data)
    return Run(folder, verdict_line(data), data["checks"], specs, judged, corners, changed_inputs(data, root),
               len(data.get("inputs") or {}), uncommitted_inputs(data, root), commit_of(root))


# Markdown

def input_files(names):
    return ("The input file " if len(names) == 1 else "The input files ") + ", ".join(f"`{name}`" for name in names)


def verdict_lines(run):
    lines = [f"The run ended with `{run.verdict}`. Only a last line of `SIGNOFF PASS` is signed off.", "",
             "| Check | Result | Items passed |", "|---|---|---|"]
    for name, check in run.checks.items():
        passed = sum(item.get("status") == "pass" for item in check["items"])
        lines.append(f"| {name} | {check['status']} | {passed} of {len(check['items'])} |")
    if run.changed:
        lines += ["", f"{input_files(run.changed)} of the run {'differs' if len(run.changed) == 1 else 'differ'} "
                  "in the checkout now, so the figures may be stale."]
    elif run.inputs:
        lines += ["", f"The {run.inputs} input files of the run, as signoff hashed them at its end, are unchanged in "
                  "the checkout."]
    if run.uncommitted:
        lines += ["", f"{input_files(run.uncommitted)} of the run "
                  f"{'differs' if len(run.uncommitted) == 1 else 'differ'} from commit {run.commit}, so the run was "
                  "made with uncommitted changes."]
    return lines


def figure_lines(run, note=None):
    """The figures table, the size rows, a note under them and the open rows with their reasons."""
    rows = [row for row in run.rows if not row.is_size]
    lines = ["| Row | Limit | " + " | ".join(run.corners) + " | Status |",
             "|---|---|" + "---|" * len(run.corners) + "---|"]
    for row in rows:
        unit = row.spec.get("unit", "")
        applies = row.spec.get("corners", run.corners)
        cells = [cell(row.figures.get(corner), unit) if corner in applies else "not a corner of the row"
                 for corner in run.corners]
        lines.append(f"| {row.name} | {bound(row.spec)} | " + " | ".join(cells) + f" | {row.status} |")
    sizes = [row for row in run.rows if row.is_size]
    if sizes:
        lines += ["", "| Row | Limit | Value | Status |", "|---|---|---|---|"]
        for row in sizes:
            values = [value for figure in row.figures.values() for value in figure]
            lines.append(f"| {row.name} | {bound(row.spec)} | {cell(values or None, row.spec.get('unit', ''))} "
                         f"| {row.status} |")
    if note:
        lines += ["", note]
    logged = [row.name for row in run.rows if row.from_logs]
    if logged:
        lines += ["", f"The run's figures file leaves out {' and '.join(logged)}, because a run of "
                  f"{'that row' if len(logged) == 1 else 'each of those rows'} printed no number. "
                  "Those figures are read from each corner's `run.log`."]
    open_rows = [row for row in run.rows if row.status == "open"]
    if open_rows:
        lines += ["", "### Open rows", "", "| Row | Why it is open | Reason in `signoff/pending` |", "|---|---|---|"]
        lines += [f"| {row.name} | {row.why} | {row.reason} |" for row in open_rows]
    return lines


def markdown(run, commit=None, command=COMMAND):
    lines = [
        "# Comparator sign-off figures",
        "",
        f"Generated by `python3 -m auric.report` (`make datasheet`) from the run of `{command}` in "
        f"`{shown(run.folder)}`, with the checkout at commit {commit or run.commit}. Do not edit it by hand.",
        "",
        "## Verdict",
        "",
        *verdict_lines(run),
        "",
        "## Figures",
        "",
        READING,
        "",
        *figure_lines(run),
    ]
    return "\n".join(lines) + "\n"


def commit_of(root=ROOT):
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric report", description="Write the sign-off figures as a report.")
    parser.add_argument("--run", default=str(RUN),
                        help="the folder of a sign-off run (default build/signoff/comparator)")
    parser.add_argument("--out", default=str(REPORT), help="report file (default runs/signoff-comparator.md)")
    args = parser.parse_args(argv)
    print(f"report: reading the sign-off run in {shown(args.run)}")
    try:
        run = read(args.run)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    # write the report
    Path(args.out).write_text(markdown(run))
    print(f"report: {run.verdict}")
    print(f"report: wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
