"""Hand model of the comparator rows."""

import math

import pytest

from auric import equations, hand, sizing

FEMTO = 1e-15


class Table:
    """Device figures that make each term easy to work out by hand."""

    def __init__(self, resistance=1e3, gate=0.0, junction=1e-16, gm=1e-4, current=1e-5):
        self.resistance = resistance
        self.gate = gate
        self.junction = junction
        self.gm_value = gm
        self.current_value = current

    def ron(self, model, w, l, node_v, corner):
        value = self.resistance(node_v) if callable(self.resistance) else self.resistance
        return value / w

    def gate_charge(self, model, w, l, node_v, corner):
        return self.gate * w * l

    def junction_charge(self, model, w, corner):
        return self.junction * w

    def current(self, model, w, l, vgs, vds, corner):
        return self.current_value * w * vgs

    def gm(self, model, w, l, vgs, vds, corner):
        return self.gm_value * w

    def cgg(self, model, w, l, vgs, vds, corner):
        return 1 * FEMTO * w * l

    def vth(self, model, l, corner):
        return 0.45


class Wiring:
    def __init__(self, values=None):
        self.values = values or {}

    def capacitance(self, net, data):
        return self.values.get(net, 0.0) * FEMTO

    def area(self, data):
        return self.values.get("area", 2000.0)


AVT = {"input_pair": {"avt_mv_um": 7.0}, "cross_n": {"avt_mv_um": 9.0}, "cross_p": {"avt_mv_um": 5.0}}


@pytest.fixture(scope="module")
def data():
    return sizing.load()


def test_supply_of_one_wired_net_is_c_v_f(data):
    bare = hand.predict(data, "tt", (Table(), Wiring(), AVT))
    wired = hand.predict(data, "tt", (Table(), Wiring({"sl": 10.0}), AVT))
    assert wired["supply_current_ua"] - bare["supply_current_ua"] == pytest.approx(1e6 * 100e6 * 10e-15 * 1.8)


def test_supply_counts_a_switch_gate_once_a_cycle(data):
    gate = 2e-15
    wired = hand.predict(data, "tt", (Table(gate=gate), Wiring(), AVT))
    top, second = data["switch"]["top"], data["clock"]["second"]
    nets = hand.clock_nets(hand.Cell(data, "tt", Table(gate=gate), Wiring()))
    drains = 1e-16 * (second["wn"] + second["wp"])
    assert nets["s1a"] == pytest.approx(2 * gate * top["wn"] * top["ln"] + drains)
    assert wired["terms"]["clock_ua"] == pytest.approx(1e6 * 100e6 * sum(nets.values()))


def test_memory_is_the_rc_residual_of_the_history(data):
    result = hand.predict(data, "tt", (Table(resistance=5e3), Wiring(), AVT))
    terms = result["terms"]
    ci, total = terms["ci_ff"] * FEMTO, terms["ctot_ff"] * FEMTO
    cr = hand.mim_f(data, data["capacitor"]["cr_units"])
    top = 5e3 / data["switch"]["top"]["wn"] / 2
    source = 5e3 / data["switch"]["input"]["wn"] / 2
    loop = top * total + source * ci
    assert terms["sampling_loop_ps"] == pytest.approx(1e12 * loop)
    expected = (ci + cr) / total * math.exp(-4.4e-9 / loop) * total / ci
    assert result["memory_mv"] == pytest.approx(1e3 * expected)


@pytest.mark.parametrize("order", [(0.5, 0.9, 1.3), (1.3, 0.9, 0.5)])
def test_slowest_node_of_a_switch_sets_the_loop_in_either_order(data, monkeypatch, order):
    monkeypatch.setitem(hand.SWITCH_NODES, "switch.input", order)
    table = Table(resistance=lambda node: 1e3 if node != 0.5 else 8e3)
    cell = hand.Cell(data, "tt", table, Wiring())
    assert cell.worst_ron("switch.input") == pytest.approx(cell.ron("switch.input", 0.5))


def test_memory_above_the_overdrive_leaves_no_decision(data):
    result = hand.predict(data, "ss_cold", (Table(resistance=5e5), Wiring(), AVT))
    assert result["memory_mv"] > 1.0
    assert result["decision_time_ns"] == math.inf


def test_threshold_sigma_is_the_root_sum_of_squares(data):
    result = hand.predict(data, "tt", (Table(), Wiring(), AVT))
    terms = result["terms"]
    pair = data["latch"]["input_n"]
    gain, integration = terms["referral_gain"], terms["integration_gain"]
    input_pair = gain * 7.0 / math.sqrt(pair["w"] * pair["fingers"] * pair["l"])
    cross_n = gain / integration * 9.0 / math.sqrt(1.0 * 0.15)
    cross_p = gain / integration ** 2 * 5.0 / math.sqrt(1.0 * 0.15)
    assert terms["sigma_input_pair_mv"] == pytest.approx(input_pair)
    assert result["threshold_sigma_mv"] == pytest.approx(math.sqrt(input_pair ** 2 + cross_n ** 2 + cross_p ** 2))


def test_wiring_on_xp_raises_the_referral_gain(data):
    bare = hand.predict(data, "tt", (Table(), Wiring(), AVT))["terms"]
    wired = hand.predict(data, "tt", (Table(), Wiring({"xp": 20.0, "xp-xn": 3.0}), AVT))["terms"]
    assert wired["ctot_ff"] - bare["ctot_ff"] == pytest.approx(23.0)
    assert wired["referral_gain"] == pytest.approx(bare["referral_gain"] + 23.0 / bare["ci_ff"])


def test_missing_operating_point_value_fails(data):
    with pytest.raises(equations.EquationError, match="gm"):
        hand.predict(data, "tt", (Table(gm=float("nan")), Wiring(), AVT))


def test_missing_size_fails(data):
    broken = {key: value for key, value in data.items() if key != "buffer"}
    with pytest.raises(equations.EquationError, match="buffer"):
        hand.predict(broken, "tt", (Table(), Wiring(), AVT))


def test_missing_avt_entry_fails(data):
    with pytest.raises(equations.EquationError, match="cross_p"):
        hand.predict(data, "tt", (Table(), Wiring(), {"input_pair": AVT["input_pair"], "cross_n": AVT["cross_n"]}))


def test_unknown_corner_fails(data):
    with pytest.raises(equations.EquationError, match="nokit"):
        hand.predict(data, "nokit", (Table(), Wiring(), AVT))


def test_table_errors_become_equation_errors(data):
    class Broken(Table):
        def ron(self, *args):
            raise RuntimeError("devices: no table")

    with pytest.raises(equations.EquationError, match="no table"):
        hand.predict(data, "tt", (Broken(), Wiring(), AVT))


def test_area_comes_from_the_fit(data):
    assert hand.predict(data, "tt", (Table(), Wiring({"area": 2501.0}), AVT))["area_um2"] == 2501.0
