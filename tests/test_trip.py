"""Trip point by hand from extracted capacitances."""

import pytest

from auric import trip

UNIT = "sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85"
NETLIST = f"""* two sides
X1 xp cip {UNIT} m=4
X2 xn cin {UNIT} m=4
X3 xp crp {UNIT}
X4 xn crn {UNIT}
C1 xp vss 11f
C2 xn vss 11f
"""


def test_mim_ratio_gives_a_fifth_of_vref():
    value, sides = trip.predicted_trip(NETLIST)
    assert value == pytest.approx(0.2)
    assert sides[0] == pytest.approx(sides[1])


def test_coupling_to_own_plate_adds_and_to_the_far_plate_subtracts():
    # 18 fF per unit, so Ci is 72 fF and Cr 18 fF
    extra = NETLIST + "C5 xp crp 2f\nC6 xp cin 0.004p\n"
    _, sides = trip.predicted_trip(extra)
    assert sides[0] == pytest.approx(0.8 * 20.0 / 68.0)
    assert sides[1] == pytest.approx(0.2)


def test_units_parse():
    assert trip.farads_to_ff("1.5e-15") == pytest.approx(1.5)
    assert trip.farads_to_ff("250a") == pytest.approx(0.25)
    assert trip.farads_to_ff("0.1p") == pytest.approx(100.0)


def test_garbled_and_empty_netlists_fail(tmp_path):
    with pytest.raises(trip.TripError, match="does not parse"):
        trip.predicted_trip(NETLIST + "C9 xp vss ten\n")
    with pytest.raises(trip.TripError, match="no capacitance"):
        trip.predicted_trip("* empty\n")
    with pytest.raises(trip.TripError, match="no input capacitance"):
        trip.predicted_trip("C1 xp vss 1f\n")
    assert trip.main([str(tmp_path / "absent.spice")]) == 1
