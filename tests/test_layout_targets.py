"""Layout targets on the extraction of the built layout."""

import shutil
import subprocess

import pytest

from auric import ROOT, parasitics

GDS = ROOT / "build" / "gds" / "comparator.gds"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"


@pytest.fixture(scope="module")
def figures():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the layout cannot be extracted")
    if not GDS.is_file():
        pytest.fail(f"no layout at {GDS}; run make layout first")
    print("layout targets: signoff extract signoff/comparator.toml", flush=True)
    done = subprocess.run(["signoff", "extract", "signoff/comparator.toml"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    if done.returncode != 0 or not EXTRACTED.is_file():
        pytest.fail(f"signoff extract failed:\n{done.stdout}\n{done.stderr}")
    if EXTRACTED.stat().st_mtime < GDS.stat().st_mtime:
        pytest.fail(f"{EXTRACTED} is older than the layout")
    try:
        extraction = parasitics.read(EXTRACTED)
    except parasitics.ParasiticError as error:
        pytest.fail(str(error))
    found = {item.name: item for item in parasitics.targets(extraction)}
    for item in found.values():
        print("layout targets:", item.describe())
    return found


def test_top_plate_wiring_target(figures):
    assert figures["top_plate_wiring"].met, figures["top_plate_wiring"].describe()


def test_top_plate_coupling_target(figures):
    assert figures["top_plate_coupling"].met, figures["top_plate_coupling"].describe()


def test_switch_clock_wiring_target(figures):
    assert figures["switch_clock_wiring"].met, figures["switch_clock_wiring"].describe()


def test_latch_node_wiring_target(figures):
    assert figures["latch_node_wiring"].met, figures["latch_node_wiring"].describe()


def test_pair_balance_target(figures):
    assert figures["pair_balance"].met, figures["pair_balance"].describe()
