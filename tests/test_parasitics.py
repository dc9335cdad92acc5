"""Parasitic report and layout targets."""

from pathlib import Path

import pytest

from auric import parasitics

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "parasitics_known.spice"

# MIM of the case, 2 fF/um2 over 2.95 um square units
CI_FF = 2.0 * 2.95 * 2.95 * 4
CR_FF = 2.0 * 2.95 * 2.95


def variant(tmp_path, name, value=None, drop=False, text=None):
    lines = KNOWN.read_text().splitlines()
    if text is None:
        index = next(k for k, line in enumerate(lines) if line.split()[:1] == [name])
        if drop:
            del lines[index]
        else:
            words = lines[index].split()
            lines[index] = " ".join(words[:3] + [value])
        text = "\n".join(lines) + "\n"
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


def target(path, name):
    return next(item for item in parasitics.targets(parasitics.read(path)) if item.name == name)


def test_known_wiring_is_summed_over_pieces():
    extraction = parasitics.read(KNOWN)
    print("parasitics: xp", extraction.wiring("xp"), "fF, s nets",
          sum(extraction.wiring(net) for net in parasitics.SWITCH_CLOCKS), "fF")
    assert extraction.wiring("xp") == pytest.approx(9.5)
    assert extraction.wiring("xn") == pytest.approx(9.5)
    assert extraction.between("xp", "vcm") == pytest.approx(1.0)
    assert extraction.resistors == 2
    assert sum(extraction.wiring(net) for net in parasitics.SWITCH_CLOCKS) == pytest.approx(39.0)
    assert extraction.wiring("dp") == pytest.approx(2.3)
    assert all(item.met for item in parasitics.targets(extraction))


def test_referral_gain_by_hand():
    figures = parasitics.gains(parasitics.read(KNOWN))["xp"]
    assert figures["ci"] == pytest.approx(CI_FF)
    assert figures["cr"] == pytest.approx(CR_FF)
    assert figures["gain"] == pytest.approx((CI_FF + CR_FF + 9.5 + 0.5) / CI_FF)


@pytest.mark.parametrize("name, line, under, over", [
    ("top_plate_wiring", "Cxpvss", "11.49f", "11.51f"),
    ("top_plate_coupling", "Cxpxn", "0.99f", "1.01f"),
    ("switch_clock_wiring", "Cs1", "10.99f", "11.01f"),
    ("latch_node_wiring", "Cdpvss", "2.19f", "2.21f"),
    ("pair_balance", "Ccrpvss", "1.05f", "1.06f"),
])
def test_each_target_just_inside_and_just_past(tmp_path, name, line, under, over):
    inside = target(variant(tmp_path, line, under), name)
    past = target(variant(tmp_path, line, over), name)
    print(f"parasitics: {name} {inside.figure:.4f} met, {past.figure:.4f} missed, limit {past.limit}")
    assert inside.met
    assert not past.met


@pytest.mark.parametrize("line", ["Ccrpvss", "Ccrnvss"])
def test_imbalance_is_the_same_from_either_side(tmp_path, line):
    item = target(variant(tmp_path, line, "1.2f"), "pair_balance")
    assert item.where == "crp/crn"
    assert item.figure == pytest.approx(0.2 / 1.2)


@pytest.mark.parametrize("first, second", [("dp", "dn"), ("dn", "dp")])
def test_worst_latch_node_in_either_order(tmp_path, first, second):
    text = KNOWN.read_text().replace(f"C{first}vss {first} vss 1.5f", f"C{first}vss {first} vss 2.5f")
    item = target(variant(tmp_path, None, text=text), "latch_node_wiring")
    assert item.where == first
    assert item.figure == pytest.approx(3.3)


@pytest.mark.parametrize("values", [{"xp": 1.0, "xn": 2.0}, {"xn": 2.0, "xp": 1.0}])
def test_largest_in_either_order(values):
    assert parasitics.largest(values) == ("xn", 2.0)


def test_largest_of_nothing_fails():
    with pytest.raises(parasitics.ParasiticError):
        parasitics.largest({})


@pytest.mark.parametrize("old, new, message", [
    ("Cxpvss xp vss 6f", "Cxpvss xp vss 6q", "capacitor value not understood"),
    ("Cxpvss xp vss 6f", "Cxpvss xp vss", "capacitor line not understood"),
    ("cap_mim_m3_1 w=2.8 l=2.8 m=4", "cap_mim_m3_1 l=2.8 m=4", "MIM capacitor not understood"),
    ("Cxpvss xp vss 6f", "+ xp vss 6f", "continuation"),
])
def test_garbled_lines_fail(tmp_path, old, new, message):
    text = KNOWN.read_text()
    if new.startswith("+"):
        text = text.replace(text.splitlines()[0] + "\n", "")
        text = new + "\n" + text
    else:
        text = text.replace(old, new, 1)
    with pytest.raises(parasitics.ParasiticError, match=message):
        parasitics.read(variant(tmp_path, None, text=text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(parasitics.ParasiticError, match="no netlist"):
        parasitics.read(tmp_path / "absent.spice")
    with pytest.raises(parasitics.ParasiticError, match="empty"):
        parasitics.read(variant(tmp_path, None, text="\n"))
    without_wiring = "\n".join(line for line in KNOWN.read_text().splitlines() if not line.startswith("C"))
    with pytest.raises(parasitics.ParasiticError, match="no wiring capacitors"):
        parasitics.read(variant(tmp_path, None, text=without_wiring))
    without_xn = "\n".join(line for line in KNOWN.read_text().splitlines() if " xn" not in line)
    with pytest.raises(parasitics.ParasiticError, match="no net xn"):
        parasitics.read(variant(tmp_path, None, text=without_xn))


def test_missing_input_capacitor_fails(tmp_path):
    text = KNOWN.read_text().replace("XC1 xp cip", "XC1 xp cin")
    with pytest.raises(parasitics.ParasiticError, match="no input capacitor on xp"):
        parasitics.gains(parasitics.read(variant(tmp_path, None, text=text)))


def test_command_prints_the_table_and_fails_on_a_bad_netlist(tmp_path, capsys):
    assert parasitics.main([str(KNOWN)]) == 0
    out = capsys.readouterr().out
    assert "xp" in out and "every layout target met" in out
    assert parasitics.main([str(tmp_path / "absent.spice")]) == 1
    assert "FAIL" in capsys.readouterr().err
    missed = variant(tmp_path, "Cxpxn", "2f")
    assert parasitics.main([str(missed)]) == 0
    assert parasitics.main(["--check", str(missed)]) == 1
