"""Design review cases simulated on the schematic."""

import shutil
import subprocess

import jinja2
import numpy as np
from auric import ROOT, netlist, simulate, sizing

FAULTS = ROOT / "tests" / "faults"

def patched_cell(tmp_path, patch):
    """Render the cell from a copy of the templates with a deliberate test bug applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "auric" / "templates", copy / "auric" / "templates")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    environment = netlist.environment()
    environment.loader = jinja2.FileSystemLoader(copy / "auric" / "templates")
    return environment.get_template("comparator.spice.j2").render(title="comparator", sizing=sizing.load())


def decisions(cell, folder, corner, inputs, lower=False):
    """Decisions and the xp, xn common mode 0.4 ns into the decision, one input a cycle."""
    points = " ".join(f"{k * 10}n {v} {k * 10 + 9.99}n {v}" for k, v in enumerate(inputs))
    deck = "\n".join([
        "* lower comparator decisions",
        simulate.corner_header(corner),
        cell,
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vcm vcm 0 0.9",
        "vrefp refp 0 1.3",
        "vrefn refn 0 0.5",
        "vclk1 clk1 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 4.5n 10n)",
        "vclk1a clk1a 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 4.3n 10n)",
        "vclk2 clk2 0 pulse(0 {vdd} 5.2n 0.1n 0.1n 4.5n 10n)",
        "vclkl clkl 0 pulse(0 {vdd} 5.8n 0.1n 0.1n 3.7n 10n)",
        f"vd vd 0 pwl({points})",
        "binp inp 0 v=0.9+v(vd)/2",
        "binn inn 0 v=0.9-v(vd)/2",
        f"xdut inp inn {'refn refp' if lower else 'refp refn'} vcm clk1 clk1a clk2 clkl q qb vdd vss comparator",
        "cq q 0 20f",
        "cqb qb 0 20f",
        ".control",
        f"tran 50p {len(inputs) * 10}n",
        "let common = (v(xdut.xp) + v(xdut.xn)) / 2",
        "wrdata decisions.txt v(q) common",
        ".endc",
        ".end",
        ""])
    simulate.run(deck, folder)
    data = np.loadtxt(folder / "decisions.txt")
    late = [np.argmin(abs(data[:, 0] - (k * 10 + 9.5) * 1e-9)) for k in range(len(inputs))]
    deciding = [np.argmin(abs(data[:, 0] - (k * 10 + 6.3) * 1e-9)) for k in range(len(inputs))]
    return [bool(data[index, 1] > 0.8) for index in late], [data[index, 3] for index in deciding]


# inputs around the lower trip point of -0.2 V, each after a full-scale history
INPUTS = [0.8, -0.15, -0.8, -0.25, 0.8, -0.1, -0.8, -0.3]
EXPECTED = [vd > -0.2 for vd in INPUTS]


def test_lower_comparator_samples_its_references(tmp_path):
    print("simulating the lower comparator at ss_cold")
    cell = netlist.cell(sizing.load())
    assert decisions(cell, tmp_path, "ss_cold", INPUTS, lower=True)[0] == EXPECTED


def test_single_device_reference_switches_fail_lower_comparator(tmp_path):
    print("simulating single-device reference switches at ss_cold")
    cell = patched_cell(tmp_path, "reference_single_device.patch")
    assert "nfet_01v8 w=" in cell
    assert decisions(cell, tmp_path / "run", "ss_cold", INPUTS, lower=True)[0] != EXPECTED


# inputs around the upper trip point of +0.2 V, each after a full-scale history
NEAR_UPPER = [-0.8, 0.205, 0.8, 0.195, -0.8, 0.203, 0.8, 0.197]


def test_anchored_common_mode_holds_the_input_pair(tmp_path):
    print("simulating the upper comparator at tt and ss_cold")
    cell = netlist.cell(sizing.load())
    for corner in ["tt", "ss_cold"]:
        decided, levels = decisions(cell, tmp_path / corner, corner, NEAR_UPPER)
        print(corner, "common mode during the decision", [round(level, 3) for level in levels])
        assert decided == [vd > 0.2 for vd in NEAR_UPPER]
        assert min(levels[1:]) > 0.68


def test_floating_bottom_plates_lose_the_common_mode(tmp_path):
    print("simulating the cell without common-mode anchors at tt")
    cell = patched_cell(tmp_path, "no_common_mode_anchor.patch")
    assert "Xsacipn" not in cell
    _, levels = decisions(cell, tmp_path / "run", "tt", NEAR_UPPER)
    print("common mode during the decision", [round(level, 3) for level in levels])
    assert max(levels[1:]) < 0.68


# half a millivolt either side of the upper trip point, after full-scale histories of both signs
HALF_MILLIVOLT = [-0.8, 0.2005, 0.8, 0.1995, -0.8, 0.2005, 0.8, 0.1995]


def test_decision_does_not_follow_the_previous_one(tmp_path):
    print("simulating decisions half a millivolt from the trip point at tt")
    cell = netlist.cell(sizing.load())
    decided, _ = decisions(cell, tmp_path, "tt", HALF_MILLIVOLT)
    assert decided == [vd > 0.2 for vd in HALF_MILLIVOLT]


def test_unbuffered_sr_latch_makes_the_latch_repeat_itself(tmp_path):
    print("simulating the SR latch on op and on without buffers at tt")
    cell = patched_cell(tmp_path, "sr_without_buffers.patch")
    assert "Xmpq1 qi on vdd vdd sky130_fd_pr__pfet_01v8 w=1.0" in cell
    decided, _ = decisions(cell, tmp_path / "run", "tt", HALF_MILLIVOLT)
    assert decided[1::2] == [False, True, False, True]
