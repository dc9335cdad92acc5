"""Layout probes judged by signoff's drc."""

import json
import re
import shutil
import subprocess
import sys
import time
import tomllib

import pytest

from auric import ROOT
from auric.layout import switches

TIMEOUT_S = 600
# a rule's count as signoff words it, e.g. "KLayout: 4 of 'm3.2 : min. m3 spacing : 0.3um' at ..."
RULE_COUNT = re.compile(r"^(KLayout|Magic): (\d+) of '([^']+)'")


def copy_checkout(target):
    """Copy the files git sees in the checkout, tracked or new and not ignored, and nothing from build/."""
    # New files count too: a tracked template may already include one that is not committed yet.
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True)
    if listed.returncode != 0:
        pytest.fail(f"git ls-files exited with {listed.returncode}: {listed.stderr.strip()}")
    count = 0
    for name in sorted(set(filter(None, listed.stdout.split("\0")))):
        source = ROOT / name
        if name.startswith("build/") or not source.is_file():
            continue
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target / name)
        count += 1
    if count == 0:
        pytest.fail(f"git lists no files in {ROOT}")
    return count


def set_input_short(copy, width):
    path = copy / "designs" / "comparator" / "sizing.toml"
    text = path.read_text()
    section = re.search(r"^\[switch\.input_short\]\n(?:(?!\[).*\n)*", text, flags=re.M)
    if section is None:
        pytest.fail(f"{path} has no [switch.input_short] table")
    body = section.group(0)
    for key in ("wn", "wp"):
        body, count = re.subn(rf"^{key} = \S+$", f"{key} = {width}", body, flags=re.M)
        if count != 1:
            pytest.fail(f"[switch.input_short] in {path} has {count} lines of {key}")
    path.write_text(text[: section.start()] + body + text[section.end():])
    table = tomllib.loads(path.read_text())["switch"]["input_short"]
    if (table["wn"], table["wp"]) != (width, width):
        pytest.fail(f"{path} reads wn = {table['wn']} and wp = {table['wp']} after the edit")


def step(command, folder, label):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not installed")
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{label} took more than {TIMEOUT_S} s")
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    print(f"probe: {label} exited with {done.returncode} after {time.monotonic() - started:.1f} s")
    for line in done.stdout.splitlines()[-6:]:
        print(f"probe:   {line}")
    return done


def drc_check(folder):
    """The drc entry of the copy's report; a missing report or entry fails the test."""
    path = folder / "build" / "signoff" / "comparator" / "report.json"
    if not path.is_file():
        pytest.fail(f"signoff wrote no {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{path} is not JSON: {error}")
    check = report.get("checks", {}).get("drc")
    if not isinstance(check, dict) or "status" not in check:
        pytest.fail(f"{path} has no drc check with a status")
    return check


def rule_errors(check):
    """Each failing item as (tool, count, rule); an item that is no rule count fails the test."""
    errors = []
    for item in check.get("items", []):
        if item.get("status") == "pass":
            continue
        match = RULE_COUNT.match(item.get("text", ""))
        if item.get("status") != "fail" or match is None:
            pytest.fail(f"drc item {item.get('name')} is {item.get('status')}, not a rule count: {item.get('text')}")
        errors.append((match.group(1), int(match.group(2)), match.group(3)))
    return errors


def test_switch_row_four_finger_short(tmp_path):
    started = time.monotonic()
    copy = tmp_path / "checkout"
    print(f"probe: copied {copy_checkout(copy)} files to {copy}")
    count, _, _ = switches.fingers(8.0, 8.0)
    if count != 4:
        pytest.fail(f"8 um now draws {count} switch fingers, not the four that the listed miss names")
    set_input_short(copy, 8.0)
    print("probe: switch.input_short wn and wp set to 8.0 um, four fingers")
    for module in ("auric.netlist", "auric.layout"):
        done = step([sys.executable, "-m", module], copy, module)
        if done.returncode != 0:
            pytest.fail(f"{module} exited with {done.returncode}, see {copy / module}.log")
    done = step(["signoff", "run", "signoff/comparator.toml", "--only", "drc"], copy, "signoff")
    check = drc_check(copy)
    if check["status"] not in ("pass", "fail"):
        pytest.fail(f"drc is {check['status']}: {check.get('items')}")
    errors = rule_errors(check)
    if check["status"] == "fail" and not errors:
        pytest.fail(f"drc failed with no failing item (signoff exited with {done.returncode})")
    for tool, count, rule in errors:
        print(f"probe: {tool}: {count} of '{rule}'")
    print(f"probe: drc {check['status']} after {time.monotonic() - started:.1f} s in all")
    assert check["status"] == "pass", f"drc in the copy: {errors}"
    assert not errors


def set_input_fingers(copy, count):
    path = copy / "designs" / "comparator" / "sizing.toml"
    text = path.read_text()
    for side in ("input_p", "input_n"):
        section = re.search(rf"^\[latch\.{side}\]\n(?:(?!\[).*\n)*", text, flags=re.M)
        if section is None:
            pytest.fail(f"{path} has no [latch.{side}] table")
        body, changed = re.subn(r"^fingers = \S+$", f"fingers = {count}", section.group(0), flags=re.M)
        if changed != 1:
            pytest.fail(f"[latch.{side}] in {path} has {changed} lines of fingers")
        text = text[: section.start()] + body + text[section.end():]
    path.write_text(text)


def lay_out_and_extract(tmp_path, count):
    copy = tmp_path / "checkout"
    print(f"probe: copied {copy_checkout(copy)} files to {copy}")
    set_input_fingers(copy, count)
    print(f"probe: latch.input_p and latch.input_n set to {count} fingers")
    for module in ("auric.netlist", "auric.layout"):
        done = step([sys.executable, "-m", module], copy, module)
        assert done.returncode == 0, f"{module} exited with {done.returncode}, see {copy / module}.log"
    done = step(["signoff", "extract", "signoff/comparator.toml"], copy, "extract")
    assert done.returncode == 0, f"signoff extract exited with {done.returncode}, see {copy / 'extract.log'}"


def test_input_pair_of_six_fingers_matches_its_layout(tmp_path):
    lay_out_and_extract(tmp_path, 6)


def test_input_pair_of_two_fingers_lays_out(tmp_path):
    lay_out_and_extract(tmp_path, 2)


def test_noise_static_checks_hold_on_a_search_candidate(tmp_path):
    copy = tmp_path / "checkout"
    print(f"probe: copied {copy_checkout(copy)} files to {copy}")
    shutil.copy2(ROOT / "tests" / "cases" / "sizing_seed3_trial79.toml", copy / "designs" / "comparator" / "sizing.toml")
    print("probe: sizing of trial 79 of seed 3 of the search")
    for module in ("auric.netlist", "auric.layout"):
        done = step([sys.executable, "-m", module], copy, module)
        if done.returncode != 0:
            pytest.fail(f"{module} exited with {done.returncode}, see {copy / module}.log")
    done = step(["signoff", "extract", "signoff/comparator.toml"], copy, "extract")
    if done.returncode != 0:
        pytest.fail(f"signoff extract exited with {done.returncode}, see {copy / 'extract.log'}")
    done = step([sys.executable, "-m", "auric.noise", "--netlist", "build/extracted/comparator.spice", "--corner",
                 "ss_cold", "--decisions", "20", "--folder", str(copy / "build" / "noise")], copy, "noise")
    checks = [line for line in (done.stdout + done.stderr).splitlines() if "(within 10 %)" in line]
    for line in checks:
        print(f"probe: {line}")
    if len(checks) != 3:
        pytest.fail(f"the noise bench printed {len(checks)} static checks, not 3; see {copy / 'noise.log'}")
    assert all(line.endswith(": pass") for line in checks)
