"""Cell netlist and sizing file."""

import re
import tomllib

import pytest

from auric import netlist, sizing

SIZING_TEXT = sizing.SIZING_PATH.read_text()


def devices(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            nodes = fields[1:fields.index(model)]
            params = dict(field.split("=") for field in fields[fields.index(model) + 1:])
            rows.append((fields[0], nodes, model.removeprefix("sky130_fd_pr__"), params))
    return rows


def write_sizing(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_committed_netlist_is_current():
    print("rendering the cell from sizing.toml")
    assert netlist.CELL_NETLIST.read_text() == netlist.cell(sizing.load())


def test_committed_benches_are_current():
    for template in netlist.bench_templates():
        name, text = netlist.bench(template)
        print(f"comparing benches/{name}.sp")
        assert (netlist.BENCHES / f"{name}.sp").read_text() == text


def test_capacitors_multiply_with_m():
    rows = [row for row in devices(netlist.cell(sizing.load())) if row[2] == "cap_mim_m3_1"]
    units = {name: int(params.get("m", 1)) for name, _, _, params in rows}
    assert units == {"XCip": 4, "XCin": 4, "XCrp": 1, "XCrn": 1}


def test_every_multiple_draws_mismatch_for_each_finger():
    rows = devices(netlist.cell(sizing.load()))
    multiples = [(name, params) for name, _, _, params in rows if int(params.get("m", 1)) > 1]
    assert {"Xminp", "Xminn", "XCip", "XCin"} <= {name for name, _ in multiples}
    for name, params in multiples:
        assert params.get("mult") == params["m"], name


def test_capacitor_top_plates_face_latch():
    rows = [row for row in devices(netlist.cell(sizing.load())) if row[2] == "cap_mim_m3_1"]
    assert {name: nodes[0] for name, nodes, _, _ in rows} == {
        "XCip": "xp", "XCin": "xn", "XCrp": "xp", "XCrn": "xn"}


def test_mid_supply_switches_are_low_vt_gates():
    rows = devices(netlist.cell(sizing.load()))
    mid_supply = {"inp", "inn", "refp", "refn", "vcm", "cip", "cin", "crp", "crn", "xp", "xn"}
    switches = [row for row in rows if row[1][0] in mid_supply and row[2] != "cap_mim_m3_1"]
    assert len(switches) == 2 * 12
    for name, nodes, model, _ in switches:
        assert model.endswith("_lvt"), name
    pairs = {}
    for name, nodes, model, _ in switches:
        pairs.setdefault(name[:-1], set()).add(model[:4])
    assert all(kinds == {"nfet", "pfet"} for kinds in pairs.values())


def test_every_clock_pin_enters_a_gate():
    rows = devices(netlist.cell(sizing.load()))
    for pin in ["clk1", "clk1a", "clk2", "clkl"]:
        users = [row for row in rows if pin in row[1]]
        assert len(users) == 2
        assert all(row[1][1] == pin and row[1][2] in ("vss", "vdd") for row in users)


def test_missing_key_is_named(tmp_path):
    text = SIZING_TEXT.replace("unit_l = ", "# unit_l = ", 1)
    with pytest.raises(sizing.SizingError, match="capacitor.unit_l"):
        sizing.load(write_sizing(tmp_path, text))


def test_missing_group_is_named(tmp_path):
    text = SIZING_TEXT.replace("[switch.input_short]", "[switch.input_shorts]")
    with pytest.raises(sizing.SizingError, match=r"switch\.input_short\]"):
        sizing.load(write_sizing(tmp_path, text))


def test_garbled_value_is_named(tmp_path):
    text = re.sub(r"(\[latch.tail\]\nw = )[0-9.]+", r'\1"wide"', SIZING_TEXT)
    with pytest.raises(sizing.SizingError, match="latch.tail.w"):
        sizing.load(write_sizing(tmp_path, text))


def test_fractional_count_is_refused(tmp_path):
    text = SIZING_TEXT.replace("ci_units = 4", "ci_units = 4.5")
    with pytest.raises(sizing.SizingError, match="ci_units"):
        sizing.load(write_sizing(tmp_path, text))


def test_width_just_below_model_range_is_refused(tmp_path):
    text = re.sub(r"(\[switch.anchor\]\nwn = )[0-9.]+", r"\g<1>0.41", SIZING_TEXT)
    with pytest.raises(sizing.SizingError, match="switch.anchor.wn"):
        sizing.load(write_sizing(tmp_path, text))
    text = re.sub(r"(\[switch.anchor\]\nwn = )[0-9.]+", r"\g<1>0.42", SIZING_TEXT)
    assert sizing.load(write_sizing(tmp_path, text))["switch"]["anchor"]["wn"] == 0.42


def test_unknown_key_is_refused(tmp_path):
    text = SIZING_TEXT.replace("[latch.tail]\n", "[latch.tail]\nmult = 2\n")
    with pytest.raises(sizing.SizingError, match="latch.tail.mult"):
        sizing.load(write_sizing(tmp_path, text))


@pytest.mark.parametrize("added, named", [
    ("[foo]\nw = 1.0\n", r"unknown group \[foo\]"),
    ("[latch.extra]\nw = 1.0\n", r"unknown group \[latch\.extra\]"),
    ("[switch.anchor.extra]\nwn = 1.0\n", r"unknown group \[switch\.anchor\.extra\]"),
    ("[sr.nand_n.spare]\n", r"unknown group \[sr\.nand_n\.spare\]"),
])
def test_unknown_group_is_refused(tmp_path, added, named):
    print(f"adding {added.splitlines()[0]}")
    with pytest.raises(sizing.SizingError, match=named):
        sizing.load(write_sizing(tmp_path, SIZING_TEXT + "\n" + added))


def test_loose_keys_outside_a_group_are_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="unknown key spare"):
        sizing.load(write_sizing(tmp_path, "spare = 1\n" + SIZING_TEXT))
    text = SIZING_TEXT.replace("# StrongARM latch\n", "[latch]\nspare = 1\n\n")
    with pytest.raises(sizing.SizingError, match="unknown key latch.spare"):
        sizing.load(write_sizing(tmp_path, text))


def test_missing_and_unparsed_files_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="no file"):
        sizing.load(tmp_path / "absent.toml")
    with pytest.raises(sizing.SizingError, match="does not parse"):
        sizing.load(write_sizing(tmp_path, "[capacitor\nunit_w = 2"))


def test_generator_stops_with_message(tmp_path, capsys):
    path = write_sizing(tmp_path, re.sub(r"(\[sr.nand_p\]\n)w = [0-9.]+\n", r"\1", SIZING_TEXT))
    assert netlist.main(["--sizing", str(path), "--out", str(tmp_path / "cell.spice")]) == 1
    assert "sr.nand_p.w" in capsys.readouterr().err
    assert not (tmp_path / "cell.spice").exists()


def test_sizing_file_parses_as_plain_toml():
    assert tomllib.loads(SIZING_TEXT)["capacitor"]["cr_units"] == 1
