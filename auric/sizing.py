"""Sizing file reader."""

import math
import tomllib
from pathlib import Path

from auric import ROOT

SIZING_PATH = ROOT / "designs" / "comparator" / "sizing.toml"

# keys of every device group, and the least value each may take
SCHEMA = {
    "capacitor": {"unit_w": 2.0, "unit_l": 2.0, "ci_units": 1, "cr_units": 1},
    "latch.tail": {"w": 0.42, "l": 0.15},
    "latch.input_p": {"w": 0.42, "l": 0.15, "fingers": 1},
    "latch.input_n": {"w": 0.42, "l": 0.15, "fingers": 1},
    "latch.cross_n": {"w": 0.42, "l": 0.15},
    "latch.cross_p": {"w": 0.42, "l": 0.15},
    "latch.reset_p": {"w": 0.42, "l": 0.15},
    "sr.nand_n": {"w": 0.42, "l": 0.15},
    "sr.nand_p": {"w": 0.42, "l": 0.15},
    "switch.input": {"wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.35},
    "switch.reference": {"wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.35},
    "switch.input_short": {"wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.35},
    "switch.reference_short": {"wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.35},
    "common_mode.isolation": {"w": 0.42, "l": 0.15},
    "common_mode.decoupling": {"w": 0.42, "l": 0.15, "fingers": 1},
    "switch.anchor": {"wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.35},
    "switch.top": {"wn": 0.42, "ln": 0.15, "wp": 0.42, "lp": 0.35},
    "buffer": {"wn": 0.42, "wp": 0.42, "l": 0.15},
    "output": {"wn": 0.42, "wp": 0.42, "l": 0.15},
    "clock.first": {"wn": 0.42, "wp": 0.42, "l": 0.15},
    "clock.second": {"wn": 0.42, "wp": 0.42, "l": 0.15},
}

COUNT_KEYS = {"ci_units", "cr_units", "fingers"}


class SizingError(ValueError):
    pass


def lookup(data, dotted, missing="missing key {}"):
    """The group or value at a dotted name, or a SizingError that names it."""
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizingError("sizing: " + missing.format(dotted))
        node = node[part]
    return node


def _group(data, dotted):
    node = lookup(data, dotted, "missing group [{}]")
    if not isinstance(node, dict):
        raise SizingError(f"sizing: [{dotted}] is not a table")
    return node


def check(data):
    """Raise SizingError naming the first missing, unknown or garbled key."""
    for dotted, keys in SCHEMA.items():
        group = _group(data, dotted)
        for key, least in keys.items():
            name = f"{dotted}.{key}"
            if key not in group:
                raise SizingError(f"sizing: missing key {name}")
            value = group[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"sizing: {name} = {value!r} is not a number")
            if key in COUNT_KEYS and not isinstance(value, int):
                raise SizingError(f"sizing: {name} = {value!r} is not a whole count")
            if not math.isfinite(value) or value < least:
                raise SizingError(f"sizing: {name} = {value!r} is below {least}")
        unknown = set(k for k, v in group.items() if not isinstance(v, dict)) - set(keys)
        if unknown:
            raise SizingError(f"sizing: unknown key {dotted}.{sorted(unknown)[0]}")
    refuse_unknown_groups(data)
    return data


def refuse_unknown_groups(node, prefix=""):
    """Raise SizingError naming the first table or key that no device group owns."""
    for key, value in node.items():
        dotted = f"{prefix}{key}"
        if dotted in SCHEMA:
            if isinstance(value, dict):
                extra = sorted(name for name, item in value.items() if isinstance(item, dict))
                if extra:
                    raise SizingError(f"sizing: unknown group [{dotted}.{extra[0]}]")
            continue
        if not any(name.startswith(dotted + ".") for name in SCHEMA):
            if isinstance(value, dict):
                raise SizingError(f"sizing: unknown group [{dotted}]")
            raise SizingError(f"sizing: unknown key {dotted}")
        if not isinstance(value, dict):
            raise SizingError(f"sizing: {dotted} must be a table of device groups")
        refuse_unknown_groups(value, dotted + ".")


def load(path=SIZING_PATH):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing: no file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing: {path} does not parse: {error}") from error
    return check(data)
