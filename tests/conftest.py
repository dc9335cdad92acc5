"""Listed misses from signoff/pending."""

import ast
from pathlib import Path

import pytest

from auric import ROOT

pytest_plugins = ["pytester"]

PENDING = ROOT / "signoff" / "pending"
TESTS = Path(__file__).resolve().parent
PREFIX = "auric:miss:"


def listed_misses(pending):
    """Map each auric:miss: name to its reason, and list the rows that can't stand."""
    misses, problems = {}, []
    for line in Path(pending).read_text().splitlines():
        if not line.startswith(PREFIX):
            continue
        key, *reason = line.split(maxsplit=1)
        name = key.removeprefix(PREFIX)
        if name in misses:
            problems.append((name, f"{PREFIX}{name} is listed twice in {pending}"))
        misses[name] = " ".join(reason).strip()
    return misses, problems


def defined_tests(folder):
    """Names of the test functions in the test files under folder, whether collected or not."""
    names = set()
    for path in sorted(Path(folder).rglob("*.py")):
        if not (path.name.startswith("test_") or path.name.endswith("_test.py")):
            continue
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError:
            # pytest reports the file itself when it collects it
            continue
        for node in ast.walk(tree):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name.startswith("test_"):
                names.add(node.name.removeprefix("test_"))
    return names


class ListedMissWithoutCase(pytest.Item):
    """A pending row whose test case is nowhere; it fails the run."""

    def __init__(self, *, message, **kwargs):
        super().__init__(**kwargs)
        self.message = message

    def runtest(self):
        pytest.fail(self.message, pytrace=False)

    def reportinfo(self):
        return self.path, None, self.name


def mark_listed_misses(session, items, pending, folder):
    """Mark each listed miss as a strict expected failure on an AssertionError; add a failing item for each row without its case."""
    pending = Path(pending)
    if not pending.is_file():
        raise pytest.UsageError(f"listed misses: there is no pending file at {pending}")
    misses, problems = listed_misses(pending)
    present = set()
    for item in items:
        if not isinstance(item, pytest.Function):
            continue
        name = item.originalname.removeprefix("test_")
        present.add(name)
        if name in misses:
            # Only a failed assertion on a measured figure is the listed miss; a crash or a missing figure still fails.
            item.add_marker(pytest.mark.xfail(
                reason=f"{PREFIX}{name} {misses[name]}", raises=AssertionError, strict=True))
    defined = present | defined_tests(folder)
    for name in misses:
        if name not in defined:
            problems.append((name, f"{PREFIX}{name} in {pending} has no test case test_{name} under {folder}"))
    for name, message in problems:
        items.append(ListedMissWithoutCase.from_parent(
            session, name=f"{PREFIX}{name}", nodeid=f"{pending.name}::{PREFIX}{name}", path=pending, message=message))


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    # last, so that -k and deselection never drop a row without its case
    mark_listed_misses(session, items, PENDING, TESTS)
