"""Batch ngspice runs."""

import shutil
import subprocess
import tomllib
from pathlib import Path

from auric import ROOT, pdk

LIMITS = ROOT / "signoff" / "comparator.limits.toml"
PROCESS_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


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


def corner_header(name, path=LIMITS):
    """Model, supply and temperature lines of one corner of the specification."""
    table = corners(path)
    if name not in table:
        raise SimulationError(f"simulate: no corner {name}")
    corner = table[name]
    lines = [f".lib {models()} {PROCESS_SECTIONS[corner['process']]}"]
    lines.append(f".param vdd={corner['vdd']}")
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"


def run(deck, folder, timeout=600):
    """Run one deck in its own folder with one thread and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("simulate: ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk.write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"simulate: ngspice ran past {timeout} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit {result.returncode}"
        raise SimulationError(f"simulate: ngspice failed in {folder}: {reason}")
    return output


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
