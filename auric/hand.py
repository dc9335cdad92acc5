"""Hand model of the comparator rows."""

import argparse
import functools
import math
import sys
from pathlib import Path

from auric import equations, sizing, simulate, trip

NFET = "nfet_01v8"
PFET = "pfet_01v8"
NFET_LVT = "nfet_01v8_lvt"
PFET_LVT = "pfet_01v8_lvt"

FREQUENCY = 100e6
LOAD_F = 20e-15
OVERDRIVE_V = 1e-3
FULL_SCALE_V = 1.0
REFERENCE_V = 0.8
HALF_PERIOD_S = 5e-9

# clock window in which the top plates sample, from the pin edges of the bench
SAMPLE_WINDOW_S = 4.4e-9

# thermal noise factor of the input pair at the integration bias, as the noise bench's static case reads it
GAMMA = 1.5

# share of a switching inverter's output delay per R_eq C, for a step input
DELAY_FACTOR = 0.69

# Measured over hand delay of each part of the decision at tt on the extracted cell of commit dfdca35
# (runs/agreement.md). The step-input figures leave out the slow edges that each stage hands on.
DELAY_SCALE = {"clock_gate": 1.95, "integration": 3.0, "regeneration": 1.67, "logic": 3.10}

# node voltages at which the switches of each group conduct on the upper cell
SWITCH_NODES = {
    "switch.input": (0.5, 0.9, 1.3),
    "switch.reference": (0.5, 1.3),
    "switch.top": (0.9,),
    "switch.input_short": (0.9,),
    "switch.reference_short": (0.9,),
    "switch.anchor": (0.9,),
}

# largest relative error of each figure against ngspice on the extracted cell over the five corners
# (runs/agreement.md); the mean threshold error is known only to a few mV
ERROR = {
    "supply_current_ua": 0.19,
    "decision_time_ns": 0.05,
    "memory_mv": 0.5,
    "threshold_sigma_mv": 0.41,
    "threshold_mean_mv": 3.0,
    "noise_mv": 0.58,
    "area_um2": 0.105,
}


class Corner:
    def __init__(self, row):
        self.name = row["name"]
        self.vdd = float(row["vdd"])
        self.temp = float(row["temp"])


@functools.cache
def corner(name):
    try:
        return Corner(simulate.corner_row(name))
    except simulate.SimulationError as error:
        raise equations.EquationError(f"hand: {error}") from None


@functools.cache
def default_parts():
    from auric import devices, wiring
    return devices.load(), wiring.load(), equations.load_fit()


def size(data, dotted):
    try:
        return float(sizing.lookup(data, dotted))
    except sizing.SizingError as error:
        raise equations.EquationError(f"hand: {error}") from None


def mim_f(data, units):
    width = size(data, "capacitor.unit_w") + trip.MIM_EDGE_UM
    length = size(data, "capacitor.unit_l") + trip.MIM_EDGE_UM
    return trip.MIM_AREA_FF_PER_UM2 * width * length * units * 1e-15


def positive(name, value):
    if not (isinstance(value, float) or isinstance(value, int)) or not math.isfinite(value) or value <= 0:
        raise equations.EquationError(f"hand: {name} is {value}, not a positive number")
    return float(value)


class Cell:
    """Device figures of one sizing at one corner, from the device table and the wiring fit."""

    def __init__(self, data, corner_name, table, wiring):
        self.data = data
        self.corner = corner(corner_name)
        self.table = table
        self.wiring = wiring
        self.vdd = self.corner.vdd

    def wire(self, net):
        return self.wiring.capacitance(net, self.data)

    def ron(self, group, node_v):
        """On-resistance of a transmission gate of a switch group with both devices driven to the rails."""
        nfet = self.table.ron(NFET_LVT, size(self.data, f"{group}.wn"), size(self.data, f"{group}.ln"), node_v,
                              self.corner.name)
        pfet = self.table.ron(PFET_LVT, size(self.data, f"{group}.wp"), size(self.data, f"{group}.lp"), node_v,
                              self.corner.name)
        return positive(f"on-resistance of {group} at {node_v} V", 1 / (1 / nfet + 1 / pfet))

    def worst_ron(self, group):
        return max(self.ron(group, node) for node in SWITCH_NODES[group])

    def switch_gate_charge(self, group, device):
        """Charge into the gates of one device of a switch group, averaged over the nodes it passes."""
        model, w, l = (NFET_LVT, "wn", "ln") if device == "n" else (PFET_LVT, "wp", "lp")
        nodes = SWITCH_NODES[group]
        return sum(self.table.gate_charge(model, size(self.data, f"{group}.{w}"), size(self.data, f"{group}.{l}"),
                                          node, self.corner.name) for node in nodes) / len(nodes)

    def logic_gate_charge(self, model, w, l):
        return self.table.gate_charge(model, w, l, None, self.corner.name)

    def junction(self, model, w):
        return self.table.junction_charge(model, w, self.corner.name)

    def inverter_gate(self, group):
        l = size(self.data, f"{group}.l")
        return (self.logic_gate_charge(NFET, size(self.data, f"{group}.wn"), l)
                + self.logic_gate_charge(PFET, size(self.data, f"{group}.wp"), l))

    def inverter_drain(self, group):
        return self.junction(NFET, size(self.data, f"{group}.wn")) + self.junction(PFET, size(self.data, f"{group}.wp"))

    def saturation_current(self, model, w, l):
        return positive(f"saturation current of {model} {w}/{l}",
                        self.table.current(model, w, l, self.vdd, self.vdd, self.corner.name))

    def inverter_delay(self, model, w, l, charge):
        """Delay of an inverter output that moves the charge through one device, 0.69 R_eq C."""
        resistance = 0.75 * self.vdd / self.saturation_current(model, w, l)
        return DELAY_FACTOR * resistance * charge / self.vdd


def clock_nets(cell):
    """Charge drawn from vdd a cycle by each local clock net, gates, junctions and wiring."""
    gate = cell.switch_gate_charge
    first, second = cell.inverter_drain("clock.first"), cell.inverter_drain("clock.second")
    into_second = cell.inverter_gate("clock.second")
    l_tail, l_reset = size(cell.data, "latch.tail.l"), size(cell.data, "latch.reset_p.l")
    latch_clock = (cell.logic_gate_charge(NFET, size(cell.data, "latch.tail.w"), l_tail)
                   + 4 * cell.logic_gate_charge(PFET, size(cell.data, "latch.reset_p.w"), l_reset))
    gates = {
        "s1b": into_second + 2 * gate("switch.input", "p") + 2 * gate("switch.reference", "p")
        + 4 * gate("switch.anchor", "n"),
        "s1": 2 * gate("switch.input", "n") + 2 * gate("switch.reference", "n") + 4 * gate("switch.anchor", "p"),
        "s1ab": into_second + 2 * gate("switch.top", "p"),
        "s1a": 2 * gate("switch.top", "n"),
        "s2b": into_second + gate("switch.input_short", "p") + gate("switch.reference_short", "p"),
        "s2": gate("switch.input_short", "n") + gate("switch.reference_short", "n"),
        "slb": into_second,
        "sl": latch_clock,
    }
    charges = {}
    for net, charge in gates.items():
        drains = first if net.endswith("b") else second
        charges[net] = charge + drains + cell.wire(net) * cell.vdd
    return charges


def latch_nodes(cell):
    """Capacitance of dp and op, each side alike, from gates, junctions and wiring."""
    data = cell.data
    fingers = size(data, "latch.input_n.fingers")
    w_in = size(data, "latch.input_n.w") * fingers
    w_cn, l_cn = size(data, "latch.cross_n.w"), size(data, "latch.cross_n.l")
    w_cp, l_cp = size(data, "latch.cross_p.w"), size(data, "latch.cross_p.l")
    w_reset = size(data, "latch.reset_p.w")
    drain = (cell.junction(NFET_LVT, w_in) + cell.junction(NFET, w_cn) + cell.junction(PFET, w_reset)) / cell.vdd
    output = (cell.logic_gate_charge(NFET, w_cn, l_cn) + cell.logic_gate_charge(PFET, w_cp, l_cp)
              + cell.inverter_gate("buffer")
              + cell.junction(NFET, w_cn) + cell.junction(PFET, w_cp) + cell.junction(PFET, w_reset)) / cell.vdd
    return {"dp": drain + cell.wire("dp"), "op": output + cell.wire("op")}


def buffer_nets(cell):
    """Charge of the two buffer nets on the side that falls, and their capacitances."""
    nand = cell.logic_gate_charge(NFET, size(cell.data, "sr.nand_n.w"), size(cell.data, "sr.nand_n.l")) \
        + cell.logic_gate_charge(PFET, size(cell.data, "sr.nand_p.w"), size(cell.data, "sr.nand_p.l"))
    first = cell.inverter_gate("buffer") + cell.inverter_drain("buffer")
    second = nand + cell.inverter_drain("buffer")
    return {"opb": first, "opd": second}


def capacitor_network(cell):
    """Ci and Cr with the wiring that runs beside them, and the differential Ctot at xp.

    Wiring from xp to its own bottom plates adds to Ci and Cr, and the coupling to xn counts twice for a
    differential signal.
    """
    data = cell.data
    ci = mim_f(data, size(data, "capacitor.ci_units")) + cell.wire("xp-cip")
    cr = mim_f(data, size(data, "capacitor.cr_units")) + cell.wire("xp-crp")
    # input-pair gates at their threshold, since the tail is off while the charge moves
    fingers = size(data, "latch.input_n.fingers")
    l_in = size(data, "latch.input_n.l")
    vth = cell.table.vth(NFET_LVT, l_in, cell.corner.name)
    gate = cell.table.cgg(NFET_LVT, size(data, "latch.input_n.w") * fingers, l_in, vth, cell.vdd - 0.9 + vth,
                          cell.corner.name)
    top = (cell.junction(NFET_LVT, size(data, "switch.top.wn"))
           + cell.junction(PFET_LVT, size(data, "switch.top.wp"))) / cell.vdd
    parasitic = cell.wire("xp") - cell.wire("xp-cip") - cell.wire("xp-crp") + cell.wire("xp-xn") + gate + top
    return ci, cr, ci + cr + parasitic


def integration_bias(cell, vx=0.9):
    """Tail voltage, current and gm of one input-pair side as the latch starts integrating."""
    data = cell.data
    fingers = size(data, "latch.input_n.fingers")
    w_in, l_in = size(data, "latch.input_n.w") * fingers, size(data, "latch.input_n.l")
    w_tail, l_tail = size(data, "latch.tail.w"), size(data, "latch.tail.l")
    corner_name = cell.corner.name

    # bisect the tail node between the pair's and the tail's current
    low, high = 0.0, vx - 0.05
    for _ in range(40):
        middle = (low + high) / 2
        tail = cell.table.current(NFET, w_tail, l_tail, cell.vdd, middle, corner_name)
        pair = 2 * cell.table.current(NFET_LVT, w_in, l_in, vx - middle, cell.vdd - middle, corner_name)
        if tail > pair:
            high = middle
        else:
            low = middle
    node = (low + high) / 2
    current = cell.table.current(NFET_LVT, w_in, l_in, vx - node, cell.vdd - node, corner_name)
    gm = cell.table.gm(NFET_LVT, w_in, l_in, vx - node, cell.vdd - node, corner_name)
    return {"tail_v": node, "current": positive("input-pair current", current), "gm": positive("input-pair gm", gm)}


def predict(data, corner_name, parts=None):
    """Every row's hand figure for one sizing at one corner; any missing figure is an EquationError."""
    try:
        return figures(data, corner_name, parts or default_parts())
    except equations.EquationError:
        raise
    except (RuntimeError, ValueError, LookupError, ArithmeticError) as error:
        raise equations.EquationError(f"hand: {corner_name}: {error}") from None


def figures(data, corner_name, parts):
    table, wiring, avt = parts
    cell = Cell(data, corner_name, table, wiring)
    vdd, temp = cell.vdd, cell.corner.temp
    terms = {}

    # supply current
    clocks = clock_nets(cell)
    nodes = latch_nodes(cell)
    buffers = buffer_nets(cell)
    latch_charge = (2 * nodes["dp"] + nodes["op"]) * vdd
    charge = sum(clocks.values()) + latch_charge + sum(buffers.values())
    supply = FREQUENCY * charge
    terms["clock_ua"] = 1e6 * FREQUENCY * sum(clocks.values())
    terms.update({f"clock_{net}_ua": 1e6 * FREQUENCY * charge for net, charge in clocks.items()})
    terms["clock_wiring_ua"] = 1e6 * FREQUENCY * vdd * sum(cell.wire(net) for net in clocks)
    terms["latch_ua"] = 1e6 * FREQUENCY * (latch_charge + sum(buffers.values()))

    # capacitors and integration
    ci, cr, total = capacitor_network(cell)
    gain = total / ci
    bias = integration_bias(cell)
    threshold = cell.table.vth(NFET, size(data, "latch.cross_n.l"), corner_name)
    integrate = equations.integration_time_s(nodes["dp"], threshold, bias["current"])
    integration_gain = bias["gm"] * integrate / nodes["dp"]
    terms.update({"drain_ff": 1e15 * nodes["dp"], "output_ff": 1e15 * nodes["op"], "gm_over_id": bias["gm"] / bias["current"],
                  "tail_ua": 2e6 * bias["current"]})
    terms.update({"ci_ff": 1e15 * ci, "ctot_ff": 1e15 * total, "referral_gain": gain,
                  "integration_time_ps": 1e12 * integrate, "integration_gain": integration_gain})

    # sampling memory
    loop = cell.worst_ron("switch.top") * total + cell.worst_ron("switch.input") * ci
    history = (ci + cr) / total * FULL_SCALE_V
    memory = history * math.exp(-SAMPLE_WINDOW_S / loop) * gain
    terms["sampling_loop_ps"] = 1e12 * loop

    # decision time
    overdrive = OVERDRIVE_V - memory
    decision = math.inf
    if overdrive > 0:
        first = cell.inverter_delay(NFET, size(data, "clock.first.wn"), size(data, "clock.first.l"),
                                    clocks["slb"])
        second = cell.inverter_delay(PFET, size(data, "clock.second.wp"), size(data, "clock.second.l"),
                                     clocks["sl"])
        w_cn, l_cn = size(data, "latch.cross_n.w"), size(data, "latch.cross_n.l")
        w_cp, l_cp = size(data, "latch.cross_p.w"), size(data, "latch.cross_p.l")
        half = vdd / 2
        gm_cross = (cell.table.gm(NFET, w_cn, l_cn, half, half, corner_name)
                    + cell.table.gm(PFET, w_cp, l_cp, half, half, corner_name))
        tau = nodes["op"] / positive("gm of the cross-coupled pair", gm_cross)
        initial = integration_gain * overdrive / gain
        regenerate = tau * math.log(half / initial) if initial < half else 0.0
        logic = decision_logic(cell, buffers)
        parts = {"clock_gate": first + second, "integration": integrate, "regeneration": regenerate, "logic": logic}
        decision = sum(DELAY_SCALE[name] * value for name, value in parts.items())
        terms.update({f"{name}_ps": 1e12 * DELAY_SCALE[name] * value for name, value in parts.items()})
        terms["regeneration_tau_ps"] = 1e12 * tau
    if decision > HALF_PERIOD_S:
        decision = math.inf

    # threshold error
    sigma = threshold_sigma(data, avt, gain, integration_gain)
    terms.update({f"sigma_{name}_mv": 1e3 * value for name, value in sigma["terms"].items()})

    # noise
    noise = noise_terms(cell, ci, cr, total, integrate, bias["gm"], temp)
    terms.update({f"noise_{name}_mv": 1e3 * value for name, value in noise["terms"].items()})

    return {
        "supply_current_ua": 1e6 * supply,
        "decision_time_ns": 1e9 * decision,
        "memory_mv": 1e3 * memory,
        "threshold_sigma_mv": 1e3 * sigma["total"],
        "threshold_mean_mv": 1e3 * (REFERENCE_V * cr / ci - REFERENCE_V * size(data, "capacitor.cr_units")
                                     / size(data, "capacitor.ci_units")),
        "noise_mv": 1e3 * noise["total"],
        "area_um2": wiring.area(data),
        "terms": terms,
    }


def decision_logic(cell, buffers):
    """Delay from op falling to the later output: buffer, buffer, two NANDs and the output driver."""
    data = cell.data
    l = size(data, "buffer.l")
    opb = cell.inverter_delay(PFET, size(data, "buffer.wp"), l, buffers["opb"])
    opd = cell.inverter_delay(NFET, size(data, "buffer.wn"), l, buffers["opd"])
    nand_n, nand_p = size(data, "sr.nand_n.w"), size(data, "sr.nand_p.w")
    l_nand = size(data, "sr.nand_n.l")
    output = cell.logic_gate_charge(NFET, size(data, "output.wn"), size(data, "output.l")) \
        + cell.logic_gate_charge(PFET, size(data, "output.wp"), size(data, "output.l"))
    nand_node = cell.logic_gate_charge(NFET, nand_n, l_nand) + cell.logic_gate_charge(PFET, nand_p, l_nand) \
        + output + cell.junction(NFET, nand_n) + 2 * cell.junction(PFET, nand_p)
    rise = cell.inverter_delay(PFET, nand_p, l_nand, nand_node)
    fall = 2 * cell.inverter_delay(NFET, nand_n, l_nand, nand_node)
    load = LOAD_F * cell.vdd + cell.junction(NFET, size(data, "output.wn")) \
        + cell.junction(PFET, size(data, "output.wp"))
    drive = cell.inverter_delay(PFET, size(data, "output.wp"), size(data, "output.l"), load)
    return opb + opd + rise + fall + drive


def threshold_sigma(data, avt, gain, integration_gain):
    """Input-referred sigma of the trip point, root sum of squares over the matched pairs."""
    fingers = size(data, "latch.input_n.fingers")
    try:
        fits = {name: avt[name] for name in ("input_pair", "cross_n", "cross_p")}
    except KeyError as error:
        raise equations.EquationError(f"hand: the A_VT fit has no {error.args[0]}") from None
    pairs = {
        "input_pair": (fits["input_pair"], size(data, "latch.input_n.w") * fingers, size(data, "latch.input_n.l"),
                       gain),
        "cross_n": (fits["cross_n"], size(data, "latch.cross_n.w"), size(data, "latch.cross_n.l"),
                    gain / integration_gain),
        "cross_p": (fits["cross_p"], size(data, "latch.cross_p.w"), size(data, "latch.cross_p.l"),
                    gain / integration_gain ** 2),
    }
    terms = {}
    for name, (fit, width, length, sensitivity) in pairs.items():
        try:
            avt_v_um = 1e-3 * float(fit["avt_mv_um"])
        except (KeyError, TypeError, ValueError):
            raise equations.EquationError(f"hand: the A_VT fit has no avt_mv_um for {name}") from None
        terms[name] = sensitivity * equations.pelgrom_sigma_v(avt_v_um, width, length)
    return {"terms": terms, "total": math.sqrt(sum(value ** 2 for value in terms.values()))}


def noise_terms(cell, ci, cr, total, integrate, gm, temp):
    """Top-plate, bottom-plate switch and input-pair terms of the noise equation."""
    anchor = cell.ron("switch.anchor", 0.9)
    networks = []
    for name, group, own in [("input_short", "switch.input_short", ci), ("reference_short", "switch.reference_short", cr)]:
        resistance = 1 / (1 / cell.ron(group, 0.9) + 1 / (2 * anchor))
        plate = own * (total - own) / total + cell.wire("cip" if own is ci else "crp")
        networks.append((name, resistance, plate / 2, integrate, 1.0 if own is ci else (cr / ci) ** 2))
    pair = equations.input_pair_noise_v2(gm, GAMMA, integrate, temp)
    return equations.comparator_noise_v(ci, cr, total, temp, networks, pair)


# limits of the binding rows that the hand model predicts
LIMITS = {"supply_current_ua": 40.0, "decision_time_ns": 2.0, "threshold_error_mv": 30.0, "noise_mv": 0.8}


def worst_figures(data, parts=None):
    """Each row's worst hand figure over the corners, with the threshold error as |mean| + 3 sigma."""
    worst = {name: 0.0 for name in LIMITS}
    where = {}
    for name in simulate.corners():
        result = predict(data, name, parts)
        result["threshold_error_mv"] = abs(result["threshold_mean_mv"]) + 3 * result["threshold_sigma_mv"]
        for row in LIMITS:
            if result[row] > worst[row] or row not in where:
                worst[row], where[row] = result[row], name
    return worst, where


def scan(count, seed, say=print):
    """Hand figures of sizings drawn over the search space, and how many meet each row."""
    from auric import wiring
    text = wiring.SPACE.read_text()
    ranges, ties = wiring.read_space(text, "space.toml")
    choices = wiring.read_choices(text, "space.toml")
    base = wiring.flatten(sizing.load())
    rows = []
    for values in wiring.draw(count, seed, base, ranges, ties, choices):
        try:
            worst, where = worst_figures(wiring.unflatten(values))
        except equations.EquationError as error:
            say(f"hand: a drawn sizing failed: {error}")
            continue
        rows.append((values, worst, where))
    say(f"hand: {len(rows)} of {count} drawn sizings have every figure (seed {seed})")
    for row, limit in LIMITS.items():
        met = sum(1 for _, worst, _ in rows if worst[row] <= limit)
        least = min(rows, key=lambda item: item[1][row])
        say(f"hand: {row} at most {limit:g}: {met} sizings, least {least[1][row]:.4g} at {least[2][row]}")
    feasible = [item for item in rows if all(item[1][row] <= limit for row, limit in LIMITS.items())]
    say(f"hand: {len(feasible)} sizings meet every row")
    front = sorted(rows, key=lambda item: item[1]["noise_mv"])
    best = []
    for item in front:
        if not best or item[1]["supply_current_ua"] < best[-1][1]["supply_current_ua"]:
            best.append(item)
    say("hand: least noise for each supply current (worst corner of each row)")
    for _, worst, where in best:
        say("hand:   " + ", ".join(f"{row} {worst[row]:.4g} ({where[row]})" for row in LIMITS))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric hand", description="Hand figures of every comparator row for a sizing.")
    parser.add_argument("--sizing", default=str(sizing.SIZING_PATH), help="sizing file (default: the committed one)")
    parser.add_argument("--corner", action="append", help="corner of the specification (default: every corner)")
    parser.add_argument("--scan", type=int, metavar="N",
                        help="draw N sizings over designs/comparator/space.toml and count those that meet each row")
    parser.add_argument("--seed", type=int, default=1, help="seed of the drawn sizings (default 1)")
    args = parser.parse_args(argv)
    try:
        if args.scan:
            scan(args.scan, args.seed)
            return 0
        data = sizing.load(Path(args.sizing))
        names = args.corner or list(simulate.corners())
        for name in names:
            result = predict(data, name)
            print(f"hand: {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result.items() if key != "terms"))
            print(f"hand: {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in result["terms"].items()))
    except (equations.EquationError, sizing.SizingError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
