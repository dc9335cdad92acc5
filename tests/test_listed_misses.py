"""The listed-miss hook of conftest.py."""

import shutil
from pathlib import Path

import pytest

from auric import ROOT

CASES = ROOT / "tests" / "cases"
CONFTEST = Path(__file__).resolve().parent / "conftest.py"

# the hook under test, loaded from tests/conftest.py and pointed at one pending file
HOOK = """\
import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("listed_misses_under_test", {conftest!r})
module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(module)


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    module.mark_listed_misses(session, items, {pending!r}, {folder!r})
"""


def run(pytester, pending_name, *arguments):
    shutil.copy(CASES / "misses_cases.py", pytester.path / "test_cases.py")
    pending = pytester.path / "pending"
    if pending_name is not None:
        shutil.copy(CASES / pending_name, pending)
    pytester.makeconftest(HOOK.format(conftest=str(CONFTEST), pending=str(pending), folder=str(pytester.path)))
    print(f"listed misses: {pending_name} with {' '.join(arguments)}")
    result = pytester.runpytest("-p", "no:cacheprovider", "-rA", *arguments)
    print(result.stdout.str()[-2000:])
    return result


def test_assertion_on_listed_miss_is_expected(pytester):
    result = run(pytester, "misses_pending_assertion", "-k", "over")
    result.assert_outcomes(xfailed=3)
    assert result.ret == pytest.ExitCode.OK
    result.stdout.fnmatch_lines(["*auric:miss:figure_over_its_bar reads 2.13 against a bar of 2.0*"])


def test_crash_of_listed_miss_fails(pytester):
    result = run(pytester, "misses_pending_crash", "-k", "crashes")
    result.assert_outcomes(failed=1)
    result.stdout.fnmatch_lines(["*RuntimeError: the simulator crashed*"])


def test_missing_figure_of_listed_miss_fails(pytester):
    result = run(pytester, "misses_pending_no_figure", "-k", "no_figure")
    result.assert_outcomes(failed=1)
    result.stdout.fnmatch_lines(["*Failed: the figure was not measured*"])


def test_pass_of_listed_miss_fails(pytester):
    result = run(pytester, "misses_pending_passes", "-k", "within")
    result.assert_outcomes(failed=1)
    result.stdout.fnmatch_lines(["*XPASS(strict)*auric:miss:figure_within_its_bar*"])


def test_row_without_case_fails(pytester):
    result = run(pytester, "misses_pending_no_case", "-k", "over_its")
    result.assert_outcomes(xfailed=1, failed=1)
    result.stdout.fnmatch_lines(["*auric:miss:never_written in * has no test case test_never_written*"])


def test_row_without_case_fails_when_nothing_else_runs(pytester):
    result = run(pytester, "misses_pending_no_case", "-k", "nothing_matches_this")
    result.assert_outcomes(failed=1)
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_row_listed_twice_fails(pytester):
    result = run(pytester, "misses_pending_twice", "-k", "over_its")
    result.assert_outcomes(xfailed=1, failed=1)
    result.stdout.fnmatch_lines(["*auric:miss:figure_over_its_bar is listed twice*"])


def test_deselected_case_still_counts_as_present(pytester):
    result = run(pytester, "misses_pending_assertion", "-k", "within")
    result.assert_outcomes(passed=1)


def test_unlisted_assertion_fails(pytester):
    result = run(pytester, "misses_pending_none", "-k", "over_its")
    result.assert_outcomes(failed=1)


def test_missing_pending_file_fails(pytester):
    result = run(pytester, None, "-k", "within")
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(["*there is no pending file at*"])
