"""Parasitic symmetry check tests."""

import pytest

from auric import ROOT, symmetry

CASES = ROOT / "tests" / "cases"

BALANCED = {
    ("xp", "cip"): 20.0, ("xn", "cin"): 20.0,
    ("xp", "crp"): 5.0, ("xn", "crn"): 5.0,
    ("cip", "inp"): 2.5, ("cin", "inn"): 2.5,
    ("dp", "tail"): 2.0, ("dn", "tail"): 2.0,
    ("op", "sl"): 1.5, ("on", "sl"): 1.5,
    ("op", "dp"): 0.4, ("on", "dn"): 0.4,
    ("op", "xp"): 0.2, ("on", "xn"): 0.2,
    ("op", "qb"): 0.3, ("on", "q"): 0.3,
    ("op", "qbi"): 0.3, ("on", "qi"): 0.3,
    ("crp", "refn"): 0.6, ("crn", "refp"): 0.6,
    ("op", "on"): 0.7,
}


def write(name, couplings, devices=True, extra=()):
    lines = ["* test netlist", ".subckt comparator inp inn refp refn q qb vdd vss"]
    if devices:
        lines += ["X0 dp xp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3",
                  "X1 dn xn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3",
                  "X2 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                  "X3 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    for index, ((a, b), value) in enumerate(couplings.items()):
        lines.append(f"C{index} {a} {b} {value}f")
    lines += list(extra) + [".ends comparator"]
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"symmetry_{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(key, value):
    couplings = dict(BALANCED)
    couplings[key] = value
    return couplings


def failures(path):
    return symmetry.check(path, say=lambda line: None)


def test_balanced_netlist_passes(capsys):
    path = write("balanced", BALANCED)
    assert symmetry.main([str(path)]) == 0
    assert "symmetry: PASS" in capsys.readouterr().out


@pytest.mark.parametrize("key, image", [
    (("xp", "cip"), ("xn", "cin")),
    (("cip", "inp"), ("cin", "inn")),
    (("xp", "crp"), ("xn", "crn")),
    (("dp", "tail"), ("dn", "tail")),
    (("op", "sl"), ("on", "sl")),
    (("op", "xp"), ("on", "xn")),
    (("op", "qb"), ("on", "q")),
    (("op", "qbi"), ("on", "qi")),
])
@pytest.mark.parametrize("order", ["p", "n"])
def test_unbalanced_pair_fails(key, image, order):
    bigger = key if order == "p" else image
    couplings = changed(bigger, BALANCED[bigger] * 1.5)
    path = write(f"unbalanced_{bigger[0]}_{bigger[1]}", couplings)
    found = failures(path)
    assert found
    assert symmetry.main([str(path)]) == 1


@pytest.mark.parametrize("order", ["p", "n"])
def test_coupling_with_no_image_fails(order):
    extra = {("op", "clkl") if order == "p" else ("on", "clkl"): 0.2}
    path = write(f"no_image_{order}", {**BALANCED, **extra})
    found = failures(path)
    assert [result.other for result in found if result.other != symmetry.TOTAL] == ["clkl"]


@pytest.mark.parametrize("order", ["p", "n"])
@pytest.mark.parametrize("base, step, fails", [
    (10.0, 0.31, True),
    (10.0, 0.29, False),
    (1.0, 0.06, True),
    (1.0, 0.04, False),
])
def test_limit_edges(order, base, step, fails):
    couplings = dict(BALANCED)
    couplings[("dp", "tail")] = base + (step if order == "p" else 0.0)
    couplings[("dn", "tail")] = base + (step if order == "n" else 0.0)
    path = write(f"edge_{base:g}_{step:g}_{order}", couplings)
    found = [result for result in failures(path) if result.other == "tail"]
    assert bool(found) == fails


def test_small_couplings_are_not_judged():
    couplings = {**BALANCED, ("op", "clk1"): 0.09}
    path = write("below_floor", couplings)
    assert failures(path) == []


@pytest.mark.parametrize("text, femtofarads", [
    ("1.5f", 1.5), ("1500a", 1.5), ("0.0015p", 1.5), ("1.5e-15", 1.5), ("1.5E-15", 1.5), (".5f", 0.5),
    ("2", 2e15),
])
def test_units(text, femtofarads):
    assert symmetry.farads(text) * 1e15 == pytest.approx(femtofarads)


def test_mixed_units_add_up():
    couplings = dict(BALANCED)
    del couplings[("op", "sl")]
    extra = ["C90 op sl 1e-15", "C91 sl op 500a", "C92 on sl 0.0005p"]
    path = write("mixed_units", couplings, extra=extra)
    found = [result for result in failures(path) if result.other == "sl"]
    assert found and found[0].p_ff == pytest.approx(1.5) and found[0].n_ff == pytest.approx(2.0)


def test_missing_file_fails(capsys):
    assert symmetry.main([str(CASES / "symmetry_absent.spice")]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_empty_file_fails():
    path = CASES / "symmetry_empty.spice"
    CASES.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    assert symmetry.main([str(path)]) == 1


def test_netlist_without_capacitors_fails():
    path = write("no_capacitors", {})
    assert symmetry.main([str(path)]) == 1


@pytest.mark.parametrize("line", ["C99 op sl 1.2x", "C99 op sl", "C99 op sl 1f 2f", "C99 op sl fF"])
def test_garbled_capacitor_fails(line):
    path = write("garbled", BALANCED, extra=[line])
    with pytest.raises(symmetry.SymmetryError):
        symmetry.read_netlist(path)
    assert symmetry.main([str(path)]) == 1


def test_missing_pair_net_fails():
    couplings = {key: value for key, value in BALANCED.items() if "dn" not in key}
    path = write("no_dn", couplings, devices=False)
    with pytest.raises(symmetry.SymmetryError, match="dn"):
        failures(path)
