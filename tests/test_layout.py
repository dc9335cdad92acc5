"""Layout generator tests"""

import re
import shutil
import tomllib
from types import SimpleNamespace

import pytest

from auric import layout, sizing
from auric.layout import caps, clocks, decap, switches

SIZING = sizing.SIZING_PATH


def garbled(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("ci_units", [2, 4, 6])
def test_input_capacitors_share_a_centroid(ci_units):
    rows = caps.arrangement(ci_units, 1)
    assert caps.centroid(rows, "cip") == caps.centroid(rows, "cin")
    assert [len(row) for row in rows] == [ci_units + 1] * 2


@pytest.mark.parametrize("ci_units, cr_units", [(2, 1), (4, 1), (4, 2)])
def test_reference_capacitors_sit_symmetric_about_the_centre(ci_units, cr_units):
    rows = caps.arrangement(ci_units, cr_units)
    columns = len(rows[0]) - 1
    p_x, p_y = caps.centroid(rows, "crp")
    n_x, n_y = caps.centroid(rows, "crn")
    assert p_x + n_x == pytest.approx(columns) or p_x == pytest.approx(n_x)
    assert p_y + n_y == pytest.approx(1.0)


def test_row_b_mirrors_row_a():
    row_a, row_b = caps.arrangement(4, 1)
    assert row_a == ["cip", "cin", "crp", "cip", "cin"]
    assert row_b == ["cin", "cip", "crn", "cin", "cip"]


def test_moved_unit_breaks_the_centroid():
    row_a, row_b = caps.arrangement(4, 1)
    row_a[0], row_a[1] = row_a[1], row_a[0]
    assert caps.centroid((row_a, row_b), "cip") != caps.centroid((row_a, row_b), "cin")


def test_unit_counts_match_the_sizing():
    for ci_units, cr_units in [(2, 1), (4, 1), (3, 2)]:
        rows = caps.arrangement(ci_units, cr_units)
        units = rows[0] + rows[1]
        assert units.count("cip") == units.count("cin") == ci_units
        assert units.count("crp") == units.count("crn") == cr_units


@pytest.mark.parametrize("wn, wp, expected", [
    (5.0, 5.0, (2, 2.5, 2.5)),
    (2.5, 2.5, (1, 2.5, 2.5)),
    (2.55, 1.0, (2, 1.275, 0.5)),
    (0.84, 5.0, (2, 0.42, 2.5)),
    (0.83, 5.0, (1, 0.83, 5.0)),
])
def test_fingers_stay_legal(wn, wp, expected):
    assert switches.fingers(wn, wp) == expected


def test_anchors_hold_the_plates_at_vcmb():
    anchors = [gate for gate in switches.GATES if gate[1] == "anchor"]
    assert len(anchors) == 4
    assert all("vcmb" in gate[2:] and "vcm" not in gate[2:] for gate in anchors)
    assert switches.CLOCKS["anchor"] == ("s1b", "s1")
    driven = {net for _, first, second in clocks.CHAINS for net in (first, second)}
    for n_clock, p_clock in switches.CLOCKS.values():
        assert n_clock in driven and p_clock in driven


def test_every_clock_pin_has_its_gate_pair():
    assert sorted(clock for clock, _, _ in clocks.CHAINS) == ["clk1", "clk1a", "clk2"]
    assert set(clocks.devices(sizing.load())) == {"gate_first_n", "gate_first_p", "gate_second_n", "gate_second_p"}


def test_supply_risers_reach_their_taps():
    block = SimpleNamespace(ntap_y=0.2, ptap_y=9.0)
    assert switches.SwitchBlock.riser_reach(block, "vdd") == 0.2
    assert switches.SwitchBlock.riser_reach(block, "vss") == 9.0
    with pytest.raises(KeyError):
        switches.SwitchBlock.riser_reach(block, "s1")


def test_common_mode_devices_follow_the_sizing():
    data = sizing.load()
    wanted = decap.devices(data)
    assert wanted["link"][1]["l"] == data["common_mode"]["isolation"]["l"]
    assert wanted["decap"][1]["nf"] == data["common_mode"]["decoupling"]["fingers"]
    assert wanted["decap"][1]["viasrc"] == wanted["decap"][1]["viagate"] == 0


def test_common_mode_devices_refuse_a_missing_key():
    with pytest.raises(sizing.SizingError, match=r"\[common_mode.isolation\]"):
        decap.devices({})
    with pytest.raises(sizing.SizingError, match="common_mode.isolation.l"):
        decap.devices({"common_mode": {"isolation": {"w": 0.42}}})
    with pytest.raises(sizing.SizingError, match="common_mode.decoupling.fingers"):
        decap.devices({"common_mode": {"isolation": {"w": 0.42, "l": 4.0},
                                       "decoupling": {"w": 10.0, "l": 2.5}}})


def test_choose_x_keeps_clearance_in_either_order():
    assert layout.choose_x(1.0, [1.2, 0.1], [], 0.5) == pytest.approx(0.7)
    assert layout.choose_x(1.0, [0.1, 1.2], [], 0.5) == pytest.approx(0.7)
    assert layout.choose_x(1.0, [0.8], [], 0.5) == pytest.approx(1.3)
    assert layout.choose_x(1.0, [1.2], [], 0.5) == pytest.approx(0.7)
    assert layout.choose_x(1.0, [], [(0.5, 2.0)], 0.4) == pytest.approx(0.3)


def test_metal_names():
    assert layout.metal("met2") == "metal2"
    assert layout.metal("metal3") == "metal3"
    with pytest.raises(layout.LayoutError, match="met7"):
        layout.metal("met7")


def test_read_mag_scales_to_um(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< checkpaint >>\nrect 0 0 9 9\n"
                    "<< metal1 >>\nrect -29 532 29 578\n<< end >>\n")
    assert layout.read_mag(path) == {"metal1": [(-0.145, 2.66, 0.145, 2.89)]}


def test_read_ports_follows_the_index(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("flabel metal2 0 0 9 9 0 FreeSans 160 0 0 0 inn\nport 2 nsew\n"
                    "rlabel metal1 0 0 9 9 0 xp\n"
                    "flabel metal2 0 0 9 9 0 FreeSans 160 0 0 0 inp\nport 1 nsew\n")
    assert layout.read_ports(path) == ["inp", "inn"]


@pytest.mark.parametrize("old, new, key", [
    ("ci_units = 4", 'ci_units = "four"', "capacitor.ci_units"),
    ("cr_units = 1", "cr_units = 1.5", "capacitor.cr_units"),
    ("[switch.top]\nwn = 5.0", "[switch.top]\nwm = 5.0", "switch.top"),
    ("unit_w = 2.8", "unit_w = 1.9", "capacitor.unit_w"),
    ("[common_mode.decoupling]\nw = 10.0", "[common_mode.decoupling]\nwidth = 10.0",
     "common_mode.decoupling"),
])
def test_garbled_sizing_names_the_key(tmp_path, capsys, old, new, key):
    path = garbled(tmp_path, old, new)
    with pytest.raises(sizing.SizingError, match=re.escape(key)):
        layout.build_layout(path, tmp_path / "build")
    assert layout.main(["--sizing", str(path), "--build", str(tmp_path / "build")]) == 1
    assert key in capsys.readouterr().err
    assert not (tmp_path / "build" / "gds").exists()


def test_counts_refuse_a_missing_group():
    with pytest.raises(sizing.SizingError, match=r"\[capacitor\]"):
        caps.counts({})
    with pytest.raises(sizing.SizingError, match="capacitor.cr_units"):
        caps.counts({"capacitor": {"ci_units": 4}})


def test_missing_magic_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="magic is not on PATH"):
        layout.magic_command(tmp_path / "script.tcl")


def require_magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the layout cannot be built")


@pytest.mark.parametrize("variant", ["nominal", "ci2"])
def test_magic_builds_the_layout(tmp_path, monkeypatch, variant):
    require_magic()
    monkeypatch.setenv("HOME", "")
    path = SIZING if variant == "nominal" else garbled(tmp_path, "ci_units = 4", "ci_units = 2")
    paths, summary = layout.build_layout(path, tmp_path / "build")
    for key in ("gds", "mag", "lef"):
        assert paths[key].stat().st_size > 0
    assert layout.read_ports(paths["mag"]) == list(layout.PORTS)
    assert summary["width"] * summary["height"] < 2500
    units = tomllib.loads(path.read_text())["capacitor"]["ci_units"]
    assert paths["script"].read_text().count("identify Ccip_") == units
