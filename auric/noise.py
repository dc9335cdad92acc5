"""Comparator noise bench."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from auric import equations, measure, netlist, pdk, probit, simulate

CELL = "comparator"
PORTS = ("inp", "inn", "refp", "refn", "vcm", "clk1", "clk1a", "clk2", "clkl", "q", "qb", "vdd", "vss")
RAILS = ("vdd", "vss")
SWITCH_GATES = ("s1", "s1b", "s1a", "s1ab", "s2", "s2b", "vdd", "vss")
LATCH_NETS = ("tail", "dp", "dn", "op", "on")
INPUT_GATES = ("xp", "xn")
# a series source sits on the side of a switch that is driven when the switch is off
DRIVEN = ("inp", "inn", "refp", "refn", "vcm", "vcmb", "cip", "cin", "crp", "crn", "xp", "xn")
PROBES = ("xp", "xn", "cip", "cin", "crp", "crn", "dp", "dn", "op", "on")
OP_VALUES = ("gm", "gds", "id", "vds", "vgs", "vth", "vdsat")

GAMMA = 1.0
STEP = 10e-12
SOURCE_LIMIT = 0.020
AGREEMENT = 0.10
SHARE = 0.01
DECISIONS = 200
SEARCH_DECISIONS = 14
SPAN = 4.0
SWEEP = "dec 20 1k 1T"
BAND = (1e7, 1e10)
CAPACITANCE_SWEEP = "lin 1 1meg 1meg"
HOLD_INDUCTANCE = "1e6"


class NoiseError(RuntimeError):
    pass


def base(node):
    """The net a node belongs to; wire resistance splits a net into NET__* pieces."""
    return node.split("__", 1)[0].lower()


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    line: int

    @property
    def channel(self):
        return frozenset((base(self.drain), base(self.source)))

    @property
    def vector(self):
        return f"@m.{self.name.lower()}.m{self.model.lower()}"

    @property
    def is_switch(self):
        nets = {base(self.drain), base(self.source)}
        return base(self.gate) in SWITCH_GATES and not nets & set(RAILS)

    @property
    def is_latch(self):
        return bool({base(self.drain), base(self.source)} & set(LATCH_NETS))

    @property
    def is_input(self):
        return self.is_latch and base(self.gate) in INPUT_GATES


@dataclass
class Cell:
    lines: list
    start: int
    end: int
    devices: list
    probes: dict
    dropped: int = 0


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def joined(lines, start, end):
    """The subcircuit body with the pieces of each net joined and the wire resistance between them dropped.

    Every node becomes its net, so a capacitance stays between the nets it couples, and an element
    whose ends fall on one net goes.
    """
    body, dropped = [], 0
    for k in range(start + 1, end):
        fields = lines[k].split()
        if not fields or fields[0][0] in "*":
            continue
        kind = fields[0][0].lower()
        if kind in "rc":
            if len(fields) < 4:
                raise NoiseError(f"noise: line {k + 1} of the netlist does not parse: {lines[k]}")
            ends = [base(node) for node in fields[1:3]]
            if ends[0] == ends[1]:
                dropped += kind == "r"
                continue
            body.append(" ".join([fields[0], *ends, *fields[3:]]))
        elif kind == "x":
            nodes = [index for index, token in enumerate(fields[1:], 1) if "=" not in token][:-1]
            body.append(" ".join(base(token) if index in nodes else token for index, token in enumerate(fields)))
        else:
            raise NoiseError(f"noise: line {k + 1} of the netlist holds an element the bench does not know: {lines[k]}")
    return body, dropped


def read_cell(text):
    """The comparator subcircuit of a netlist with its nets joined, and its transistors."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise NoiseError(f"noise: the netlist holds {len(starts)} subcircuits named {CELL}, not one")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise NoiseError(f"noise: the subcircuit {CELL} has no .ends")
    ports = tuple(token.lower() for token in lines[start].split()[2:] if "=" not in token)
    if ports != PORTS:
        raise NoiseError(f"noise: the ports of {CELL} are {' '.join(ports)}, not {' '.join(PORTS)}")
    body, dropped = joined(lines, start, ends[0])
    lines = [f".subckt {CELL} {' '.join(PORTS)}", *body, ".ends"]
    devices, nets = [], set()
    for k, line in enumerate(lines[1:-1], 1):
        fields = line.split()
        nets.update(token for token in fields[1:] if "=" not in token)
        if fields[0][0] in "xX" and len(fields) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", fields[5]):
            devices.append(Device(fields[0], fields[5], *fields[1:5], line=k))
    if not devices:
        raise NoiseError(f"noise: the subcircuit {CELL} holds no transistor")
    missing = [net for net in PROBES if net not in nets]
    if missing:
        raise NoiseError(f"noise: the netlist has no net {', '.join(missing)}")
    return Cell(lines, 0, len(lines) - 1, devices, {net: net for net in PROBES}, dropped)


@dataclass
class Candidate:
    """A place for a noise source: in series with a gate, or with a channel on its driven side."""
    index: int
    device: Device
    terminal: str

    @property
    def name(self):
        return f"vnoise{self.index}"

    @property
    def node(self):
        return f"noise{self.index}"

    @property
    def net(self):
        return getattr(self.device, self.terminal)


def driven_side(device):
    def rank(terminal):
        net = base(getattr(device, terminal))
        return DRIVEN.index(net) if net in DRIVEN else len(DRIVEN) + (net in RAILS)
    return min(("drain", "source"), key=rank)


def candidates(cell):
    """Every switch channel, and the gate and the channel of every StrongARM device."""
    places = []
    for device in cell.devices:
        if device.is_switch:
            places.append((device, driven_side(device)))
        elif device.is_latch:
            places.append((device, "gate"))
            places.append((device, "source"))
    return [Candidate(index, device, terminal) for index, (device, terminal) in enumerate(places)]


def body(cell, places, element):
    """Lines of the subcircuit body with every place cut open and the element of each put in."""
    position = {"drain": 1, "gate": 2, "source": 3}
    cut = {}
    for place in places:
        cut.setdefault(place.device.line, []).append(place)
    lines = []
    for k in range(cell.start + 1, cell.end):
        line = cell.lines[k]
        if k in cut:
            fields = line.split()
            for place in cut[k]:
                fields[position[place.terminal]] = place.node
                lines.append(element(place))
            line = " ".join(fields)
        lines.append(line)
    return lines


def subcircuit(cell, places, element, extra=()):
    return "\n".join([cell.lines[cell.start], *body(cell, places, element), *extra, cell.lines[cell.end], ""])


def zero_source(place):
    return f"{place.name} {place.net} {place.node} dc 0 ac 0"


@dataclass
class Corner:
    name: str
    temp: float
    vdd: float
    header: str

    @property
    def kt(self):
        return equations.BOLTZMANN * (self.temp + 273.15)


def corner_from_signoff(environment):
    """The corner that signoff runs the command at."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise NoiseError(f"noise: {', '.join(missing)} not set; run under signoff or give --netlist and --corner")
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise NoiseError(f"noise: no header file {header}")
    return Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]),
                  float(environment["SIGNOFF_VDD"]), f".include {header}")


def corner_from_limits(name):
    """A corner of the specification, with the models of auric.simulate."""
    table = simulate.corners()
    if name not in table:
        raise NoiseError(f"noise: no corner {name} in {simulate.LIMITS}")
    row = table[name]
    return Corner(name, float(row["temp"]), float(row["vdd"]),
                  simulate.corner_header(name) + ".option seed=1\n")


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return simulate.run(text, folder / name, timeout=3600)
    except simulate.SimulationError as error:
        raise NoiseError(str(error)) from error


# static cases

OP_LINE = re.compile(r"^@m\.([^.\s]+)\.\S+\[(\w+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
NODE_LINE = re.compile(r"^v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"noise: {what} = {text} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"noise: {what} = {text} is not finite")
    return value


def read_op(output, devices):
    """Operating-point values of each device and the voltage of each of its nodes, all of which must be printed."""
    values = {}
    for name, key, value in OP_LINE.findall(output):
        values.setdefault(name, {})[key] = number(value, f"@m.{name}[{key}]")
    nodes = {name.lower(): number(value, f"v({name})") for name, value in NODE_LINE.findall(output)}
    result = {}
    for device in devices:
        got = values.get(device.name.lower(), {})
        missing = [key for key in OP_VALUES if key not in got]
        missing += [f"v({node})" for node in terminals(device) if node.lower() not in nodes]
        if missing:
            raise NoiseError(f"noise: the operating point of {device.name} lacks {', '.join(missing)}")
        result[device.name.lower()] = dict(got, nodes={node: nodes[node.lower()] for node in terminals(device)})
    return result


def terminals(device):
    return (device.drain, device.gate, device.source, device.body)


def read_columns(path, vectors, complex_values):
    """Frequency and the values of each vector written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise: ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"noise: {path.name} does not parse ({error})") from None
    width = 3 if complex_values else 2
    if table.size == 0 or table.shape[1] != width * vectors:
        raise NoiseError(f"noise: {path.name} holds {table.shape[1] if table.size else 0} columns, "
                         f"not {width * vectors}")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"noise: {path.name} holds a value that is not a number")
    frequency = table[:, 0]
    if complex_values:
        return frequency, [table[:, width * k + 1] + 1j * table[:, width * k + 2] for k in range(vectors)]
    return frequency, [table[:, width * k + 1] for k in range(vectors)]


def band_integral(frequency, values, band=None):
    """Trapezoidal integral over frequency, within the band if one is given."""
    frequency = np.asarray(frequency)
    values = np.asarray(values)
    if band:
        keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
        frequency, values = frequency[keep], values[keep]
    if frequency.size < 2:
        raise NoiseError("noise: fewer than two frequencies in the band")
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


@dataclass
class Case:
    name: str
    clocks: dict
    holds: list = field(default_factory=list)
    extra: list = field(default_factory=list)
    noise: dict = None
    ac_runs: list = field(default_factory=list)
    devices: list = field(default_factory=list)


def case_deck(case, cell, places, corner, inputs):
    text = netlist.render(
        "noise_case.sp.j2", case=case.name, header=corner.header,
        cell=body(cell, places, zero_source), bench=netlist.BENCH, inputs=inputs, clocks=case.clocks,
        holds=case.holds, extra=case.extra,
        op_vectors=[f"{device.vector}[{key}]" for device in case.devices for key in OP_VALUES]
        + sorted({f"v({node})" for device in case.devices for node in terminals(device)}),
        noise=case.noise, sweep=SWEEP, ac_runs=case.ac_runs)
    return text


def clocks(sample=False, top=False, redistribute=False, latch=False):
    return {"clk1": sample, "clk1a": top, "clk2": redistribute, "clkl": latch}


def trip_inputs(trip):
    return {"inp": netlist.BENCH["vcm"] + trip / 2, "inn": netlist.BENCH["vcm"] - trip / 2}


SIDES = {"p": {"top": "xp", "input": "vinp", "reference": "vrefn", "bottom": "cip", "reference_bottom": "crp"},
         "n": {"top": "xn", "input": "vinn", "reference": "vrefp", "bottom": "cin", "reference_bottom": "crn"}}


@dataclass
class Capacitances:
    total: dict
    input: dict
    reference: dict
    input_bottom: dict
    reference_bottom: dict

    def mean(self, name):
        values = getattr(self, name)
        return (values["p"] + values["n"]) / 2


def capacitance_case(cell, places, corner, folder):
    """Ctot, Ci and Cr of each side, with the top plates held, first with clk1a high and then as they open."""
    runs = []
    for state in ("sample", "hold"):
        for side, nets in SIDES.items():
            hold = f"i(vhold_{nets['top']})"
            runs.append({"file": f"{state}_total_{side}.txt", "sweep": CAPACITANCE_SWEEP,
                         "sources": [(f"vhold_{nets['top']}", 1, 0)], "vectors": [hold]})
            for kind in ("input", "reference"):
                source = nets[kind]
                runs.append({"file": f"{state}_{kind}_{side}.txt", "sweep": CAPACITANCE_SWEEP,
                             "sources": [(source, 1, 0)], "vectors": [hold, f"i({source})"]})
    runs[len(runs) // 2]["before"] = ["alter vclk1a dc=0"]
    level = netlist.BENCH["vcm"]
    case = Case("capacitance", clocks(sample=True, top=True),
                holds=[{"net": net, "node": cell.probes[net], "level": level, "through": None} for net in INPUT_GATES],
                ac_runs=runs)
    output = run_deck(case_deck(case, cell, places, corner, trip_inputs(0.2)), folder, "capacitance")
    finish(output, "capacitance")
    omega = 2 * math.pi * 1e6
    run_folder = folder / "capacitance"
    states = {}
    for state in ("sample", "hold"):
        values = {name: {} for name in ("total", "input", "reference", "input_bottom", "reference_bottom")}
        for side in SIDES:
            _, (hold,) = read_columns(run_folder / f"{state}_total_{side}.txt", 1, True)
            values["total"][side] = -hold[0].imag / omega
            for kind in ("input", "reference"):
                _, (hold, own) = read_columns(run_folder / f"{state}_{kind}_{side}.txt", 2, True)
                values[kind][side] = hold[0].imag / omega
                values[f"{kind}_bottom"][side] = -own[0].imag / omega
        for name, sides in values.items():
            for side, value in sides.items():
                if not value > 0:
                    raise NoiseError(f"noise: the {name} capacitance of side {side} reads {value:.3e} F ({state})")
        states[state] = Capacitances(**values)
    return states

@dataclass
class Source:
    place: Candidate
    case: str
    density: float
    reason: str

    @property
    def rms(self):
        """Rms of a source that holds a new Gaussian value every STEP, for one-sided density 2 rms^2 STEP."""
        return math.sqrt(self.density / (2 * STEP))


def inverted(values):
    """ngspice prints vgs and vth of a pfet with the signs of an nfet."""
    return values["vgs"] > values["vth"]


def conducting_switches(devices, op):
    """Switch devices that conduct: their channel group has an inverted device, and they carry at least SHARE of it."""
    groups = {}
    for device in devices:
        groups.setdefault(device.channel, []).append(device)
    conducting = []
    for group in groups.values():
        if not any(inverted(op[device.name.lower()]) for device in group):
            continue
        total = sum(op[device.name.lower()]["gds"] for device in group)
        conducting += [device for device in group if op[device.name.lower()]["gds"] >= SHARE * total]
    return conducting


def check_sources(sources):
    """A source above SOURCE_LIMIT rms fails the run."""
    large = [source for source in sources if source.rms > SOURCE_LIMIT]
    if large:
        names = ", ".join(f"{source.place.device.name} {1e3 * source.rms:.1f} mV" for source in large)
        raise NoiseError(f"noise: sources above {1e3 * SOURCE_LIMIT:.0f} mV rms: {names}")


@dataclass
class Check:
    """A static check in powers, printed as rms values or densities."""
    name: str
    predicted: float
    reference: float
    scale: float
    unit: str
    against: str

    @property
    def error(self):
        return self.predicted / self.reference - 1

    @property
    def passed(self):
        return abs(self.error) <= AGREEMENT

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        shown = [self.scale * math.sqrt(value) for value in (self.predicted, self.reference)]
        return (f"noise: {self.name}: sources {shown[0]:.4g} {self.unit}, {self.against} {shown[1]:.4g} {self.unit}, "
                f"power {100 * self.error:+.1f} % (within {100 * AGREEMENT:.0f} %): {verdict}")


def transfer_runs(places, vector):
    return [{"file": f"ac_{place.index}.txt", "sweep": SWEEP, "sources": [(place.name, 1, 0)], "vectors": [vector]}
            for place in places]


def read_transfers(folder, places):
    """|H|^2 of each place from its own unit source."""
    gains = {}
    for place in places:
        frequency, (values,) = read_columns(folder / f"ac_{place.index}.txt", 1, True)
        gains[place.index] = np.abs(values) ** 2
    return frequency, gains


def read_noise(folder, name="noise.txt"):
    frequency, (values,) = read_columns(folder / name, 1, False)
    if np.any(values < 0):
        raise NoiseError(f"noise: {name} holds a negative density")
    return frequency, values ** 2


def slowest_loop(frequency, gains, sources):
    """Time constant of the slowest loop that a source sees: 1 / (2 pi f) where |H|^2 falls to half its low value."""
    slowest = 0.0
    for source in sources:
        gain = gains[source.place.index]
        if gain[0] <= 0 or gain[-1] > gain[0] / 2:
            continue
        below = np.nonzero(gain <= gain[0] / 2)[0][0]
        corner = np.interp(gain[0] / 2, gain[below - 1:below + 1][::-1], frequency[below - 1:below + 1][::-1])
        slowest = max(slowest, 1 / (2 * math.pi * corner))
    if slowest == 0:
        raise NoiseError("noise: no sampling source has a loop corner in the sweep")
    return slowest


@dataclass
class CaseResult:
    op: dict
    frequency: np.ndarray
    gains: dict
    noise: np.ndarray
    extra: dict = field(default_factory=dict)


def devices_of(places):
    seen = {}
    for place in places:
        seen.setdefault(place.device.name, place.device)
    return list(seen.values())


def finish(output, name):
    if "noise case done" not in output:
        raise NoiseError(f"noise: the {name} case did not finish")


def sample_case(cell, places, corner, folder, caps, trip):
    """Sampling switches with clk1 and clk1a high; the output is the sampled charge over Ctot, p side minus n side."""
    switches = [place for place in places if place.device.is_switch]
    terms = []
    for side, nets in SIDES.items():
        ai = caps["sample"].input[side] / caps["sample"].total[side]
        ar = caps["sample"].reference[side] / caps["sample"].total[side]
        terms.append(f"(v({cell.probes[nets['top']]}) - {ai:.6f} * v({cell.probes[nets['bottom']]}) "
                     f"- {ar:.6f} * v({cell.probes[nets['reference_bottom']]}))")
    case = Case("sample", clocks(sample=True, top=True),
                extra=[f"bcharge charge 0 v = {terms[0]} - {terms[1]}"],
                noise={"output": "v(charge)", "input": "vinp", "file": "noise.txt"},
                ac_runs=transfer_runs(switches, "v(charge)"), devices=devices_of(switches))
    output = run_deck(case_deck(case, cell, places, corner, trip_inputs(trip)), folder, "sample")
    finish(output, "sample")
    frequency, gains = read_transfers(folder / "sample", switches)
    _, density = read_noise(folder / "sample")
    return CaseResult(read_op(output, case.devices), frequency, gains, density)


def redistribution_case(cell, places, corner, folder, levels, trip):
    """Bottom-plate shorts and anchors with clk2 high and the latch in reset; the output is xp - xn."""
    switches = [place for place in places if place.device.is_switch]
    output_vector = f"v({cell.probes['xp']},{cell.probes['xn']})"
    holds = [{"net": net, "node": cell.probes[net], "level": f"{levels[net]:.6f}", "through": HOLD_INDUCTANCE}
             for net in INPUT_GATES]
    case = Case("redistribution", clocks(redistribute=True), holds=holds,
                noise={"output": output_vector, "input": "vhold_xp", "file": "noise.txt"},
                ac_runs=transfer_runs(switches, output_vector), devices=devices_of(switches))
    output = run_deck(case_deck(case, cell, places, corner, trip_inputs(trip)), folder, "redistribution")
    finish(output, "redistribution")
    frequency, gains = read_transfers(folder / "redistribution", switches)
    _, density = read_noise(folder / "redistribution")
    return CaseResult(read_op(output, case.devices), frequency, gains, density)


def integration_case(cell, places, corner, folder, levels, trip):
    """StrongARM devices with clkl high, top plates at their level and drains and outputs held at vdd.

    The output is the difference of the currents into dp and dn, and a source of +1/2 on every p input gate
    and -1/2 on every n input gate gives its transfer from xp - xn.
    """
    latch = [place for place in places if place.device.is_latch]
    inputs = [place for place in latch if place.device.is_input and place.terminal == "gate"]
    holds = [{"net": net, "node": cell.probes[net], "level": f"{levels[net]:.6f}", "through": None}
             for net in INPUT_GATES]
    holds += [{"net": net, "node": cell.probes[net], "level": "{vdd}", "through": None} for net in LATCH_NETS[1:]]
    extra = ["hsense_p sense_p 0 vhold_dp 1", "hsense_n diff sense_p vhold_dn -1"]
    reference = [(place.name, 0.5, 180 if base(place.device.gate) == "xn" else 0) for place in inputs]
    runs = transfer_runs(latch, "v(diff)")
    runs.append({"file": "reference.txt", "sweep": SWEEP, "sources": reference, "vectors": ["v(diff)"]})
    runs.append({"file": "drain.txt", "sweep": CAPACITANCE_SWEEP, "sources": [("vhold_dp", 1, 0)],
                 "vectors": ["i(vhold_dp)"]})
    case = Case("integration", clocks(redistribute=True, latch=True), holds=holds, extra=extra,
                noise={"output": "v(diff)", "input": "vhold_xp", "file": "noise.txt"},
                ac_runs=runs, devices=devices_of(latch))
    output = run_deck(case_deck(case, cell, places, corner, trip_inputs(trip)), folder, "integration")
    finish(output, "integration")
    run_folder = folder / "integration"
    frequency, gains = read_transfers(run_folder, latch)
    _, density = read_noise(run_folder)
    _, (transfer,) = read_columns(run_folder / "reference.txt", 1, True)
    _, (drain,) = read_columns(run_folder / "drain.txt", 1, True)
    drain_capacitance = -drain[0].imag / (2 * math.pi * 1e6)
    if not drain_capacitance > 0:
        raise NoiseError(f"noise: the capacitance at dp reads {drain_capacitance:.3e} F")
    return CaseResult(read_op(output, case.devices), frequency, gains, density,
                      {"reference": np.abs(transfer) ** 2, "drain_capacitance": drain_capacitance})


# source sizing

@dataclass
class Conductor:
    """A conducting device with the place of its source and the conductance that sizes it."""
    place: Candidate
    case: str
    conductance: float
    kind: str
    op: dict


def switch_conductors(devices, op, places, case):
    by_device = {place.device.name: place for place in places if place.device.is_switch}
    found = []
    for device in conducting_switches(devices, op):
        values = op[device.name.lower()]
        if not values["gds"] > 0:
            raise NoiseError(f"noise: {device.name} conducts in the {case} case with gds {values['gds']:.3e} S")
        found.append(Conductor(by_device[device.name], case, values["gds"], "R_on", values))
    return found


def latch_conductors(devices, op, places):
    """Saturated StrongARM devices get a gate source sized by gm, those in triode a channel source sized by gds."""
    tail = sum(abs(op[device.name.lower()]["id"]) for device in devices if device.is_input)
    if not tail > 0:
        raise NoiseError("noise: the input pair carries no current at the integration bias")
    gate = {place.device.name: place for place in places if place.terminal == "gate"}
    channel = {place.device.name: place for place in places if place.device.is_latch and place.terminal != "gate"}
    found = []
    for device in devices:
        values = op[device.name.lower()]
        if abs(values["id"]) < SHARE * tail:
            continue
        saturated = abs(values["vds"]) >= abs(values["vdsat"])
        key = "gm" if saturated else "gds"
        if not values[key] > 0:
            raise NoiseError(f"noise: {device.name} conducts at the integration bias with {key} {values[key]:.3e} S")
        if saturated:
            found.append(Conductor(gate[device.name], "integration", values["gm"], "gm", values))
        else:
            found.append(Conductor(channel[device.name], "integration", values["gds"], "R_on", values))
    return found


def device_gammas(cell, conductors, corner, folder):
    """gamma of each conductor: the kit's drain noise of the device alone at its bias over 4kT g, averaged over BAND."""
    copies = []
    for index, conductor in enumerate(conductors):
        device = conductor.place.device
        nodes = conductor.op["nodes"]
        copies.append({"index": index, "model": device.model,
                       "parameters": " ".join(cell.lines[device.line].split()[6:]),
                       "drain": nodes[device.drain], "gate": nodes[device.gate],
                       "source": nodes[device.source], "body": nodes[device.body]})
    text = netlist.render("noise_devices.sp.j2", header=corner.header, copies=copies, sweep=SWEEP)
    output = run_deck(text, folder, "devices")
    finish(output, "devices")
    gammas = []
    for copy, conductor in zip(copies, conductors):
        frequency, density = read_noise(folder / "devices", f"device_{copy['index']}.txt")
        width = BAND[1] - BAND[0]
        gamma = band_integral(frequency, density, BAND) / width / (4 * corner.kt * conductor.conductance)
        if not 0.2 < gamma < 5:
            raise NoiseError(f"noise: {conductor.place.device.name} alone has gamma {gamma:.3g}, "
                             "outside 0.2 to 5, so its bias or its copy is wrong")
        gammas.append(gamma)
    return gammas


def sized(conductors, gammas, kt):
    sources = []
    for conductor, gamma in zip(conductors, gammas):
        density = 4 * kt * gamma / conductor.conductance
        if conductor.kind == "gm":
            reason = f"4kT gamma/gm, gm {conductor.conductance:.4g} S, gamma {gamma:.3f}"
        else:
            reason = f"4kT gamma R_on, R_on {1 / conductor.conductance:.4g} Ohm, gamma {gamma:.3f}"
        sources.append(Source(conductor.place, conductor.case, density, reason))
    return sources


@dataclass
class Static:
    capacitances: dict
    cases: dict
    sources: list
    checks: list
    loop: float
    hand: dict
    spice_sample: float


def group_conductance(op, devices, nets):
    """Conductance of the conducting devices between two nets."""
    group = [device for device in devices if device.channel == frozenset(nets)]
    conducting = conducting_switches(group, op)
    total = sum(op[device.name.lower()]["gds"] for device in conducting)
    if not total > 0:
        raise NoiseError(f"noise: no device conducts between {nets[0]} and {nets[1]} while the latch integrates")
    return total


def hand_noise(static_caps, redistribution, integration, places, gammas_of_inputs, temp_c):
    """The hand equation at this corner from the operating points and capacitances of the static cases."""
    caps = static_caps["hold"]
    total, ci, cr = caps.mean("total"), caps.mean("input"), caps.mean("reference")
    latch = devices_of([place for place in places if place.device.is_latch])
    op = integration.op
    side = [device for device in latch if device.is_input and base(device.gate) == "xp"]
    gm = sum(op[device.name.lower()]["gm"] for device in side)
    current = sum(abs(op[device.name.lower()]["id"]) for device in side)
    cross = [device for device in latch if base(device.gate) in ("op", "on") and "nfet" in device.model]
    if not cross:
        raise NoiseError("noise: no cross-coupled nfet found in the latch")
    threshold = max(op[device.name.lower()]["vth"] for device in cross)
    integrate = equations.integration_time_s(integration.extra["drain_capacitance"], threshold, current)
    gamma = sum(gammas_of_inputs) / len(gammas_of_inputs)
    switches = devices_of([place for place in places if place.device.is_switch])
    networks = []
    for name, (p, n), own, weight in [("input_short", ("cip", "cin"), ci, 1.0),
                                      ("reference_short", ("crp", "crn"), cr, (cr / ci) ** 2)]:
        short = group_conductance(redistribution.op, switches, (p, n))
        anchors = [group_conductance(redistribution.op, switches, (plate, "vcmb")) for plate in (p, n)]
        resistance = 1 / (short + 1 / (1 / anchors[0] + 1 / anchors[1]))
        bottom = getattr(caps, "input_bottom" if own is ci else "reference_bottom")
        plate = (bottom["p"] + bottom["n"]) / 2 - own + own * (total - own) / total
        networks.append((name, resistance, plate / 2, integrate, weight))
    pair = equations.input_pair_noise_v2(gm, gamma, integrate, temp_c)
    result = equations.comparator_noise_v(ci, cr, total, temp_c, networks, pair)
    result.update({"integration_s": integrate, "gm": gm, "gamma": gamma, "ctot": total, "ci": ci, "cr": cr,
                   "resistances": {name: resistance for name, resistance, *_ in networks}})
    return result


def static_checks(static_caps, cases, sources, kit_sources, kt):
    by_case, by_case_kit = {}, {}
    for source in sources:
        by_case.setdefault(source.case, []).append(source)
    for source in kit_sources:
        by_case_kit.setdefault(source.case, []).append(source)
    refer = static_caps["hold"].mean("total") / static_caps["hold"].mean("input")
    checks = []

    sample = cases["sample"]
    predicted = sum(source.density * band_integral(sample.frequency, sample.gains[source.place.index])
                    for source in by_case.get("sample", []))
    reference = sum(kt / static_caps["sample"].total[side] for side in SIDES)
    checks.append(Check("sample case, sampled charge over Ctot, p side minus n side", predicted, reference,
                        1e6, "uV rms", "2kT/Ctot"))
    spice_sample = band_integral(sample.frequency, sample.noise)

    width = BAND[1] - BAND[0]
    for name, weight in [("redistribution", None), ("integration", "reference")]:
        case = cases[name]
        divisor = case.extra[weight] if weight else np.ones_like(case.frequency)
        predicted = sum(source.density * band_integral(case.frequency, case.gains[source.place.index] / divisor, BAND)
                        for source in by_case_kit.get(name, []))
        measured = band_integral(case.frequency, case.noise / divisor, BAND)
        checks.append(Check(f"{name} case, density at xp - xn referred to the input by Ctot/Ci, "
                            f"{BAND[0]:.0e} to {BAND[1]:.0e} Hz, sources at the kit's gamma", predicted / width,
                            measured / width, 1e9 * refer, "nV/rtHz", ".noise"))
    return checks, spice_sample


def static_cases(cell, places, corner, folder, levels, trip, say):
    caps = capacitance_case(cell, places, corner, folder)
    say(f"noise: Ctot {1e15 * caps['hold'].mean('total'):.2f} fF, Ci {1e15 * caps['hold'].mean('input'):.2f} fF, "
        f"Cr {1e15 * caps['hold'].mean('reference'):.2f} fF as the top plates open; "
        f"Ctot {1e15 * caps['sample'].mean('total'):.2f} fF while they sample")
    cases = {"sample": sample_case(cell, places, corner, folder, caps, trip),
             "redistribution": redistribution_case(cell, places, corner, folder, levels, trip),
             "integration": integration_case(cell, places, corner, folder, levels, trip)}
    switches = devices_of([place for place in places if place.device.is_switch])
    latch = devices_of([place for place in places if place.device.is_latch])
    decision = switch_conductors(switches, cases["redistribution"].op, places, "redistribution")
    taken = {conductor.place.device.name for conductor in decision}
    sample = [conductor for conductor in switch_conductors(switches, cases["sample"].op, places, "sample")
              if conductor.place.device.name not in taken]
    conductors = sample + decision + latch_conductors(latch, cases["integration"].op, places)
    kit = device_gammas(cell, conductors, corner, folder)
    # A channel at vds = 0 is a resistor of 1/gds in equilibrium, so the transient gives it 4kT R_on (gamma 1),
    # which the sample check holds to 2kT/Ctot. The kit's drain noise there is lower, so the checks against
    # .noise size every source with the kit's own gamma of that device.
    gammas = [1.0 if conductor.kind == "R_on" and conductor.case != "integration" else gamma
              for conductor, gamma in zip(conductors, kit)]
    sources = sized(conductors, gammas, corner.kt)
    kit_sources = sized(conductors, kit, corner.kt)
    for source in sources:
        say(f"noise: source {source.place.name} on {source.place.device.name} ({source.place.device.model}) "
            f"{source.place.terminal} {source.place.net}, {source.case} case, {source.reason}, "
            f"{1e3 * source.rms:.3f} mV rms")
    check_sources(sources)
    checks, spice_sample = static_checks(caps, cases, sources, kit_sources, corner.kt)
    loop = slowest_loop(cases["sample"].frequency, cases["sample"].gains,
                        [source for source in sources if source.case == "sample"])
    inputs = [gamma for conductor, gamma in zip(conductors, gammas)
              if conductor.kind == "gm" and conductor.place.device.is_input]
    if not inputs:
        raise NoiseError("noise: no input-pair device is saturated at the integration bias")
    hand = hand_noise(caps, cases["redistribution"], cases["integration"], places, inputs, corner.temp)
    return Static(caps, cases, sources, checks, loop, hand, spice_sample)
