"""Device table."""

import json
import math
import shutil

import pytest

from auric import devices, simulate

CASES = devices.ROOT / "tests" / "cases"
SMALL = CASES / "devices_small.json"


@pytest.fixture(scope="module")
def table():
    return devices.load()


@pytest.fixture(scope="module")
def small():
    return devices.load(SMALL)


def direct_figures(folder, corner, points):
    """On-resistance and drain current of each (model, w, l, node_v, vgs, vds) by a plain op of its own."""
    vdd = float(simulate.corner_row(corner)["vdd"])
    lines = [f"* direct check at {corner}", simulate.corner_header(corner).rstrip(), "vdd vdd 0 {vdd}"]
    for index, (model, w, l, node_v, vgs, vds) in enumerate(points):
        pfet = model.startswith("pfet")
        gate_on, body = ("0", "vdd") if pfet else ("vdd", "0")
        # 1 mV across the channel, centred on the node voltage
        lines += [f"vd{index} d{index} 0 {node_v + 0.0005}", f"vs{index} s{index} 0 {node_v - 0.0005}",
                  devices.Instance(f"xr{index}", model, w, l).line(f"d{index}", gate_on, f"s{index}", body)]
        gate, drain = (vdd - vgs, vdd - vds) if pfet else (vgs, vds)
        lines += [f"vg{index} g{index} 0 {gate}", f"vc{index} c{index} 0 {drain}",
                  devices.Instance(f"xc{index}", model, w, l).line(f"c{index}", f"g{index}", body, body)]
    prints = [f"print i(vd{index}) i(vs{index}) i(vc{index})" for index in range(len(points))]
    deck = "\n".join(lines + [".control", "op"] + prints + ["quit", ".endc", ".end", ""])
    values = simulate.figures(simulate.run(deck, folder))
    results = []
    for index in range(len(points)):
        channel = (abs(values[f"i(vd{index})"]) + abs(values[f"i(vs{index})"])) / 2
        results.append((1e-3 / channel, abs(values[f"i(vc{index})"])))
    return results


# Against a second simulation

def test_off_grid_point_against_ngspice(table, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # the last point is off every axis of the table, node voltage and bias included
    points = [("nfet_01v8_lvt", 2.5, 0.3, 0.65, 0.83, 0.47), ("pfet_01v8_lvt", 2.5, 0.4, 1.15, 0.83, 0.47),
              ("nfet_01v8_lvt", 2.5, 0.3, 0.6625, 0.8625, 0.4875)]
    direct = direct_figures(tmp_path / "direct", "ss_cold", points)
    for (model, w, l, node_v, vgs, vds), (ron, current) in zip(points, direct):
        ron_table = table.ron(model, w, l, node_v, "ss_cold")
        current_table = table.current(model, w, l, vgs, vds, "ss_cold")
        print(f"{model} {w}/{l} at ss_cold: ron {ron_table:.5g} ohm from the table, {ron:.5g} ohm direct; "
              f"current {current_table:.5g} A from the table, {current:.5g} A direct")
        assert ron_table == pytest.approx(ron, rel=0.05)
        assert current_table == pytest.approx(current, rel=0.05)


@pytest.mark.parametrize("model, l, node_v, expected", [
    ("nfet_01v8_lvt", 0.15, 0.6, 2.5e3),
    ("pfet_01v8_lvt", 0.35, 0.9, 26e3),
])
def test_architecture_switch_points(table, model, l, node_v, expected):
    ron = table.ron(model, 1.0, l, node_v, "ss_cold")
    print(f"{model} 1/{l} at {node_v} V, ss_cold: {ron:.4g} ohm against {expected:.4g} ohm")
    assert ron == pytest.approx(expected, rel=0.15)


def test_gate_charge_matches_integrated_cgg(table):
    """The logic gate charge is the integral of cgg over vgs at vds = 0, from two separate runs."""
    for corner in ("tt", "ss_cold", "ff_hot"):
        grid = table.corners[corner]["grid"]
        for model in devices.MODELS:
            l = devices.lengths(model)[0]
            capacitance = [table.cgg(model, 1.0, l, vgs, 0.0, corner) for vgs in grid]
            integral = sum((grid[index + 1] - grid[index]) * (capacitance[index] + capacitance[index + 1]) / 2
                           for index in range(len(grid) - 1))
            charge = table.gate_charge(model, 1.0, l, None, corner)
            print(f"{model} 1/{l} at {corner}: gate charge {charge:.4g} C, integrated cgg {integral:.4g} C")
            assert integral == pytest.approx(charge, rel=0.02)


def test_table_header(table):
    assert table.data["command"] == devices.COMMAND
    assert "generated" in table.data["generated"]
    assert table.data["commit"]
    assert set(table.corners) == set(simulate.corners())


def test_prefix_is_optional(table):
    assert table.ron("sky130_fd_pr__nfet_01v8", 1.0, 0.15, 0.5, "tt") == table.ron("nfet_01v8", 1.0, 0.15, 0.5, "tt")


# Interpolation by hand on tests/cases/devices_small.json

def test_ron_by_hand(small):
    # per um: sqrt(1000 * 4000) = 2000 at 0.2 um, 4000 at 0.4 um, half of each at 2 um; the geometric mean
    # of 2000, 1000, 4000 and 2000 is 2000 ohm um, over w = 4/3 um
    assert small.ron("nfet_01v8_lvt", 4 / 3, 0.3, 0.75, "tt") == pytest.approx(1500, rel=1e-9)


def test_current_by_hand(small):
    # vds 1.35: 2e-9 at vgs 0 and 8e-6 at vgs 0.9, so sqrt(2e-9 * 8e-6) at vgs 0.45
    per_um = math.sqrt(2e-9 * 8e-6)
    assert small.current("nfet_01v8_lvt", 2.0, 0.2, 0.45, 1.35, "tt") == pytest.approx(2 * per_um, rel=1e-9)
    assert small.current("nfet_01v8_lvt", 2.0, 0.2, -0.45, -1.35, "tt") == pytest.approx(2 * per_um, rel=1e-9)
    # 0.3 um sits 2/3 of the way from 0.2 to 0.4 um in 1/l, and the 0.4 um table holds half the current
    assert small.current("nfet_01v8_lvt", 1.0, 0.3, 0.45, 1.35, "tt") == pytest.approx(per_um * 0.5 ** (2 / 3),
                                                                                       rel=1e-9)


def test_cgg_by_hand(small):
    # 0.2 um: 1e-15 at vgs 0, (2e-15 + 1.5e-15) / 2 at vgs 0.9, so 1.375e-15; twice that at 0.4 um
    assert small.cgg("nfet_01v8_lvt", 1.0, 0.3, 0.45, 0.45, "tt") == pytest.approx(2.0625e-15, rel=1e-9)


def test_charges_and_threshold_by_hand(small):
    assert small.gate_charge("nfet_01v8_lvt", 2.0, 0.3, 0.7, "tt") == pytest.approx(5e-15, rel=1e-9)
    assert small.gate_charge("nfet_01v8_lvt", 2.0, 0.3, None, "tt") == pytest.approx(3e-15, rel=1e-9)
    assert small.junction_charge("nfet_01v8_lvt", 3.0, "tt", fingers=2) == pytest.approx(3.2e-15, rel=1e-9)
    assert small.vth("nfet_01v8_lvt", 0.25, "tt") == pytest.approx(0.525, rel=1e-9)


def test_edges_of_the_small_table(small):
    assert small.ron("nfet_01v8_lvt", 1.0, 0.2, 1.0, "tt") == pytest.approx(4000)
    assert small.ron("nfet_01v8_lvt", 1.0, 0.4, 0.5, "tt") == pytest.approx(2000)
    assert small.current("nfet_01v8_lvt", 1.0, 0.4, 1.8, 1.8, "tt") == pytest.approx(2e-5)


# Failures

def test_requests_at_the_edges_pass(table):
    assert table.current("nfet_01v8_lvt", 0.42, 0.5, 1.62, 1.62, "ss_cold") > 0
    assert table.ron("pfet_01v8_lvt", 0.42, 0.35, 1.5, "ss_cold") > 0
    assert table.ron("nfet_01v8_lvt", 0.42, 0.15, 0.3, "ff_hot") > 0
    assert table.gate_charge("nfet_01v8", 4.0, 0.5, 1.3, "tt") > 0


@pytest.mark.parametrize("call, named", [
    (lambda table: table.ron("nfet_01v8_lvt", 1.0, 0.15, 0.29, "tt"), "0.29"),
    (lambda table: table.ron("nfet_01v8_lvt", 1.0, 0.15, 1.501, "tt"), "1.501"),
    (lambda table: table.gate_charge("nfet_01v8_lvt", 1.0, 0.15, 1.31, "tt"), "1.31"),
    (lambda table: table.current("nfet_01v8_lvt", 1.0, 0.15, 1.621, 0.5, "ss_cold"), "1.621"),
    (lambda table: table.gm("nfet_01v8_lvt", 1.0, 0.15, 0.5, 1.99, "ff_hot"), "1.99"),
    (lambda table: table.cgg("pfet_01v8", 1.0, 0.15, 0.5, -1.81, "tt"), "-1.81"),
    (lambda table: table.ron("nfet_05v0_nvt", 1.0, 0.9, 0.5, "tt"), "nfet_05v0_nvt"),
    (lambda table: table.vth("sky130_fd_pr__nfet_g5v0d10v5", 0.5, "tt"), "nfet_g5v0d10v5"),
    (lambda table: table.ron("nfet_01v8", 1.0, 0.149, 0.5, "tt"), "0.149"),
    (lambda table: table.ron("nfet_01v8", 1.0, 0.501, 0.5, "tt"), "0.501"),
    (lambda table: table.gds("pfet_01v8_lvt", 1.0, 0.25, 0.5, 0.5, "tt"), "0.25"),
    (lambda table: table.ron("nfet_01v8", 0.41, 0.15, 0.5, "tt"), "0.41"),
    (lambda table: table.ron("nfet_01v8", 1.0, 0.15, 0.5, "sf"), "sf"),
    (lambda table: table.junction_charge("pfet_01v8", 1.0, "nokit_tt"), "nokit_tt"),
    (lambda table: table.junction_charge("pfet_01v8", 0.0, "tt"), "0.0"),
])
def test_out_of_table_requests_fail(table, call, named):
    with pytest.raises(devices.DeviceError, match=named.replace(".", r"\.")):
        call(table)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "device-table.json"
    with pytest.raises(devices.DeviceError, match="no table"):
        devices.load(path)


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: "[1, 2, 3]",
    lambda text: text.replace('"corners"', '"corner"'),
    lambda text: text.replace('"ron": [[[1000, 4000]', '"ron": [[[1000]'),
    lambda text: text.replace('"cgg": [[[[1e-15, 1e-15, 1e-15]', '"cgg": [[[[1e-15, 1e-15]'),
    lambda text: text.replace("[1000, 4000]", "[0, 4000]"),
    lambda text: text.replace('"vth": [[0.5, 0.5]', '"vth": [["0.5", 0.5]'),
    lambda text: text.replace('"lengths": [0.2, 0.4]', '"lengths": [0.4, 0.2]'),
    lambda text: text.replace('"junction_charge": {"width"', '"junction_charge": {"area"'),
])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "device-table.json"
    text = SMALL.read_text()
    garbled = garble(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(devices.DeviceError, match=str(path)):
        devices.load(path)


def test_rewritten_table_is_read_again(tmp_path):
    path = tmp_path / "device-table.json"
    data = json.loads(SMALL.read_text())
    path.write_text(json.dumps(data))
    first = devices.load(path).vth("nfet_01v8_lvt", 0.2, "tt")
    data["corners"]["tt"]["models"]["nfet_01v8_lvt"]["vth"] = [[0.4, 0.4], [0.6, 0.6]]
    path.write_text(json.dumps(data) + " ")
    assert (first, devices.load(path).vth("nfet_01v8_lvt", 0.2, "tt")) == (0.5, 0.4)


def test_unreadable_simulator_output_fails(tmp_path):
    (tmp_path / "grid.txt").write_text("v(gn) v(dn) x\n0 0 0 1e-3\n0 0 zero 1e-3\n")
    with pytest.raises(devices.DeviceError, match="unreadable"):
        devices.read_columns(tmp_path / "grid.txt", ["v(gn)", "v(dn)", "x"])
    with pytest.raises(devices.DeviceError, match="wrote no"):
        devices.read_columns(tmp_path / "ron.txt", ["v(np)"])


def test_threshold_that_is_never_crossed_fails():
    with pytest.raises(devices.DeviceError, match="does not cross"):
        devices.threshold([0.0, 0.5, 1.0], [1e-12, 1e-9, 1e-7], 1e-6, "nfet_01v8 1/0.15 at tt")
    assert devices.threshold([0.0, 0.5, 1.0], [1e-8, 1e-7, 1e-5], 1e-6, "x") == pytest.approx(0.75)
