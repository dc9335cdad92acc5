"""Listed misses from signoff/pending."""

import pytest

from auric import ROOT

PENDING = ROOT / "signoff" / "pending"


def listed_misses():
    misses = {}
    for line in PENDING.read_text().splitlines():
        if line.startswith("auric:miss:"):
            key, _, reason = line.partition(" ")
            misses[key.removeprefix("auric:miss:")] = reason.strip()
    return misses


def pytest_collection_modifyitems(items):
    # A listed miss still runs; it must keep failing until its row is removed.
    misses = listed_misses()
    for item in items:
        name = (item.originalname or item.name).removeprefix("test_")
        if name in misses:
            item.add_marker(pytest.mark.xfail(reason=f"auric:miss:{name} {misses[name]}", strict=True))
