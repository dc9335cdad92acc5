"""Comparator noise bench."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from auric import ROOT, equations, measure, netlist, probit, simulate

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
    """A place for a noise source.

    A sampling switch gets a voltage in series with all its devices, on the net that stays driven while it is
    off; a source per device would drive the terminal capacitance of a weak device with its large 4kT R.
    A switch that conducts while the latch decides gets a current between its two nets. A saturated latch
    device takes 4kT gamma/gm as the drain current gm v, since a voltage in series with its gate moves the
    charge of the floating top plate and reached the drain 10 % low. A gate place only refers the
    integration case to xp - xn.
    """
    index: int
    devices: list
    terminal: str
    side: str = ""

    @property
    def device(self):
        return self.devices[0]

    @property
    def label(self):
        return "+".join(device.name for device in self.devices)

    @property
    def is_current(self):
        return self.terminal == "current"

    @property
    def name(self):
        return f"{'i' if self.is_current else 'v'}noise{self.index}"

    @property
    def node(self):
        return f"noise{self.index}"

    @property
    def net(self):
        if self.terminal == "channel":
            return self.side
        return self.device.gate if self.terminal == "gate" else self.device.drain

    @property
    def ends(self):
        if self.terminal == "current" and len(self.devices) == 1 and self.device.is_latch:
            return self.device.drain, self.device.source
        return tuple(sorted(self.device.channel))

    def port(self):
        if self.is_current:
            return f"%id({self.ends[0]} {self.ends[1]})"
        return f"%vd({self.net} {self.node})"


def driven_side(nets):
    def rank(net):
        return DRIVEN.index(net) if net in DRIVEN else len(DRIVEN) + (net in RAILS)
    return min(sorted(nets), key=rank)


def channel_groups(devices):
    groups = {}
    for device in devices:
        groups.setdefault(device.channel, []).append(device)
    return groups


def candidates(cell):
    """Every switch, and the gate, the drain current and the channel of every StrongARM device."""
    places = []
    for channel, group in channel_groups([device for device in cell.devices if device.is_switch]).items():
        places += [(group, "channel", driven_side(channel)), (group, "current", "")]
    latch = [device for device in cell.devices if device.is_latch]
    for device in latch:
        places += [([device], "gate", ""), ([device], "current", "")]
    for channel, group in channel_groups(latch).items():
        places.append((group, "channel", driven_side(channel)))
    return [Candidate(index, *place) for index, place in enumerate(places)]


def body(cell, places, element):
    """Lines of the subcircuit body with every place cut open, and the element of each at the end."""
    position = {"drain": 1, "gate": 2, "source": 3}
    cut = {}
    for place in places:
        if place.is_current:
            continue
        for device in place.devices:
            if place.terminal == "gate":
                terminal = "gate"
            else:
                terminal = "drain" if base(device.drain) == place.side else "source"
            cut.setdefault(device.line, []).append((position[terminal], place.node))
    lines = []
    for k in range(cell.start + 1, cell.end):
        fields = cell.lines[k].split()
        for index, node in cut.get(k, []):
            fields[index] = node
        lines.append(" ".join(fields) if k in cut else cell.lines[k])
    return lines + [element(place) for place in places]


def subcircuit(cell, places, element, extra=()):
    return "\n".join([cell.lines[cell.start], *body(cell, places, element), *extra, cell.lines[cell.end], ""])


def zero_source(place):
    if place.is_current:
        return f"{place.name} {place.ends[0]} {place.ends[1]} dc 0 ac 0"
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
    gain: float = 1.0

    @property
    def rms(self):
        """Rms of a source that holds a new Gaussian value every STEP, for one-sided density 2 rms^2 STEP."""
        return math.sqrt(self.density / (2 * STEP))

    @property
    def gate_rms(self):
        """The rms as a voltage, for a drain current the voltage at the gate that gives it."""
        return self.rms / self.gain


def inverted(values):
    """ngspice prints vgs and vth of a pfet with the signs of an nfet."""
    return values["vgs"] > values["vth"]


def conductance(devices, op):
    """Conductance of a switch whose devices share two nets, zero unless one of them is inverted."""
    values = [op[device.name.lower()] for device in devices]
    if not any(inverted(value) for value in values):
        return 0.0
    return sum(value["gds"] for value in values)


def check_sources(sources):
    """A source above SOURCE_LIMIT rms fails the run."""
    large = [source for source in sources if source.gate_rms > SOURCE_LIMIT]
    if large:
        names = ", ".join(f"{source.place.label} {1e3 * source.gate_rms:.1f} mV" for source in large)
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
        for device in place.devices:
            seen.setdefault(device.name, device)
    return list(seen.values())


def finish(output, name):
    if "noise case done" not in output:
        raise NoiseError(f"noise: the {name} case did not finish")


def sample_case(cell, places, corner, folder, caps, trip):
    """Sampling switches with clk1 and clk1a high; the output is the sampled charge over Ctot, p side minus n side."""
    switches = [place for place in places if place.device.is_switch and not place.is_current]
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
    switches = [place for place in places if place.device.is_switch and place.is_current]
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
    latch = [place for place in latch if place.terminal != "gate"]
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


def switch_conductors(places, op, case):
    """Switches that conduct in a case, each with the conductance of all its devices."""
    found = []
    for place in places:
        total = conductance(place.devices, op)
        if total > 0:
            kind = "G" if place.is_current else "R_on"
            found.append(Conductor(place, case, total, kind, [op[device.name.lower()] for device in place.devices]))
    return found


def latch_conductors(places, op):
    """Saturated StrongARM devices get a drain current sized by gm, those in triode a channel source sized by gds."""
    devices = devices_of(places)
    tail = sum(abs(op[device.name.lower()]["id"]) for device in devices if device.is_input)
    if not tail > 0:
        raise NoiseError("noise: the input pair carries no current at the integration bias")
    current = {place.device.name: place for place in places if place.is_current}
    channel = {device.name: place for place in places if place.terminal == "channel" for device in place.devices}
    found, triode = [], {}
    for device in devices:
        values = op[device.name.lower()]
        if abs(values["id"]) < SHARE * tail:
            continue
        if abs(values["vds"]) >= abs(values["vdsat"]):
            if not values["gm"] > 0:
                raise NoiseError(f"noise: {device.name} conducts at the integration bias with gm {values['gm']:.3e} S")
            found.append(Conductor(current[device.name], "integration", values["gm"], "gm", [values]))
        else:
            triode.setdefault(channel[device.name].index, (channel[device.name], []))[1].append(values)
    for place, values in triode.values():
        total = sum(value["gds"] for value in values)
        if not total > 0:
            raise NoiseError(f"noise: {place.label} conducts in triode with gds {total:.3e} S")
        found.append(Conductor(place, "integration", total, "R_on", values))
    return found


DEVICE_CONDUCTANCE = re.compile(r"^real\(i\(vsense(\d+)\)\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def device_noise(cell, conductors, corner, folder):
    """Each conductor's small-signal conductance from drain to source and the kit's drain noise density over BAND,
    both summed over its devices, each device alone at its bias with its series resistance."""
    copies, owners = [], []
    for position, conductor in enumerate(conductors):
        for device, values in zip(conductor.place.devices, conductor.op):
            nodes = values["nodes"]
            copies.append({"index": len(copies), "model": device.model,
                           "parameters": " ".join(cell.lines[device.line].split()[6:]),
                           "drain": nodes[device.drain], "gate": nodes[device.gate],
                           "source": nodes[device.source], "body": nodes[device.body]})
            owners.append(position)
    text = netlist.render("noise_devices.sp.j2", header=corner.header, copies=copies, sweep=SWEEP,
                          conductance_sweep=CAPACITANCE_SWEEP.replace("1meg", "1k"))
    output = run_deck(text, folder, "devices")
    finish(output, "devices")
    printed = {int(index): number(value, f"conductance of copy {index}")
               for index, value in DEVICE_CONDUCTANCE.findall(output)}
    width = BAND[1] - BAND[0]
    conductance_sum = [0.0] * len(conductors)
    noise_sum = [0.0] * len(conductors)
    for copy, owner in zip(copies, owners):
        if copy["index"] not in printed:
            raise NoiseError(f"noise: the conductance of copy {copy['index']} was not printed")
        conductance_sum[owner] += abs(printed[copy["index"]])
        frequency, density = read_noise(folder / "devices", f"device_{copy['index']}.txt")
        noise_sum[owner] += band_integral(frequency, density, BAND) / width
    result = []
    for conductor, total, density in zip(conductors, conductance_sum, noise_sum):
        gain = conductor.conductance if conductor.kind == "gm" else total
        gamma = density / (4 * corner.kt * gain)
        if not gain > 0 or not 0.2 < gamma < 5:
            raise NoiseError(f"noise: {conductor.place.label} alone has gamma {gamma:.3g}, "
                             "outside 0.2 to 5, so its bias or its copy is wrong")
        result.append({"conductance": total, "density": density, "gamma": gamma})
    return result


def sized(conductors, measured, kt, kit):
    """Sources of the conductors. A switch gets 4kT over its measured conductance, or with kit set the kit's own
    drain noise over that conductance squared; a saturated latch device gets the kit's drain noise as a current."""
    sources = []
    for conductor, device in zip(conductors, measured):
        if conductor.kind == "gm":
            reason = (f"4kT gamma/gm at the gate as a drain current, gm {conductor.conductance:.4g} S, "
                      f"gamma {device['gamma']:.3f}")
            sources.append(Source(conductor.place, conductor.case, device["density"], reason, conductor.conductance))
            continue
        resistance = 1 / device["conductance"]
        if conductor.kind == "G":
            density = device["density"] if kit else 4 * kt / resistance
            reason = f"4kT/R_on across the switch, R_on {resistance:.4g} Ohm (the kit gives gamma {device['gamma']:.3f})"
            sources.append(Source(conductor.place, conductor.case, density, reason, device["conductance"]))
            continue
        density = device["density"] * resistance ** 2 if kit else 4 * kt * resistance
        reason = f"4kT R_on in series, R_on {resistance:.4g} Ohm (the kit gives gamma {device['gamma']:.3f})"
        sources.append(Source(conductor.place, conductor.case, density, reason))
    return sources


@dataclass
class Static:
    capacitances: dict
    cases: dict
    sources: list
    kit_sources: list
    checks: list
    loop: float
    hand: dict
    spice_sample: float


def group_conductance(op, devices, nets):
    """Conductance of the switch between two nets."""
    total = conductance([device for device in devices if device.channel == frozenset(nets)], op)
    if not total > 0:
        raise NoiseError(f"noise: no device conducts between {nets[0]} and {nets[1]} while the latch integrates")
    return total


def cross_threshold(latch, op):
    """The higher threshold of the cross-coupled nfets, which the drains must fall by before they take over."""
    cross = [device for device in latch if base(device.gate) in ("op", "on") and "nfet" in device.model]
    if not cross:
        raise NoiseError("noise: no cross-coupled nfet found in the latch")
    return max(op[device.name.lower()]["vth"] for device in cross)


def hand_noise(static_caps, redistribution, integration, places, gammas_of_inputs, temp_c):
    """The hand equation at this corner from the operating points and capacitances of the static cases."""
    caps = static_caps["hold"]
    total, ci, cr = caps.mean("total"), caps.mean("input"), caps.mean("reference")
    latch = devices_of([place for place in places if place.device.is_latch])
    op = integration.op
    side = [device for device in latch if device.is_input and base(device.gate) == "xp"]
    gm = sum(op[device.name.lower()]["gm"] for device in side)
    current = sum(abs(op[device.name.lower()]["id"]) for device in side)
    threshold = cross_threshold(latch, op)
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


def contribution(source, cases):
    """Power that a source gives the output of its case: the whole sweep for the sample case, else BAND."""
    case = cases[source.case]
    divisor = case.extra.get("reference", 1.0)
    band = None if source.case == "sample" else BAND
    return source.density * band_integral(case.frequency, case.gains[source.place.index] / divisor, band)


def reaching(sources, cases):
    """The sources whose noise reaches the decision; the weakest ones that together give under SHARE of their
    case's output go, such as the common-mode link, whose noise moves all four bottom plates alike."""
    kept, dropped = [], []
    for name in ("sample", "redistribution", "integration"):
        members = sorted(((contribution(source, cases), source) for source in sources if source.case == name),
                         key=lambda pair: pair[0])
        total = sum(power for power, _ in members)
        running = 0.0
        for power, source in members:
            running += power
            if total > 0 and running < SHARE * total:
                dropped.append((source, power / total))
            else:
                kept.append(source)
    return kept, dropped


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
    switches = [place for place in places if place.device.is_switch]
    latch = [place for place in places if place.device.is_latch and place.terminal != "gate"]
    decision = switch_conductors([place for place in switches if place.is_current], cases["redistribution"].op,
                                 "redistribution")
    taken = {conductor.place.label for conductor in decision}
    sample = [conductor for conductor in switch_conductors([place for place in switches if not place.is_current],
                                                           cases["sample"].op, "sample")
              if conductor.place.label not in taken]
    conductors = sample + decision + latch_conductors(latch, cases["integration"].op)
    measured = device_noise(cell, conductors, corner, folder)
    # A switch at vds = 0 is a resistor in equilibrium, so the transient gives it 4kT R_on, which the sample
    # check holds to 2kT/Ctot. The kit's drain noise there is lower, so the checks against .noise size
    # every source from the kit's own noise of its devices.
    sources = sized(conductors, measured, corner.kt, kit=False)
    sources, dropped = reaching(sources, cases)
    for source, share in dropped:
        say(f"noise: no source on {source.place.label} ({source.place.device.model}), {source.case} case: "
            f"it would give {100 * share:.3f} % of that case's noise, {1e3 * source.gate_rms:.3f} mV rms")
    kept = {source.place.index for source in sources}
    kit_sources = [source for source in sized(conductors, measured, corner.kt, kit=True) if source.place.index in kept]
    for source in sources:
        say(f"noise: source {source.place.name} on {source.place.label} ({source.place.device.model}) "
            f"{source.place.terminal} {source.place.net}, {source.case} case, {source.reason}, "
            f"{1e3 * source.gate_rms:.3f} mV rms")
    check_sources(sources)
    checks, spice_sample = static_checks(caps, cases, sources, kit_sources, corner.kt)
    loop = slowest_loop(cases["sample"].frequency, cases["sample"].gains,
                        [source for source in sources if source.case == "sample"])
    inputs = [device["gamma"] for conductor, device in zip(conductors, measured)
              if conductor.kind == "gm" and conductor.place.device.is_input]
    if not inputs:
        raise NoiseError("noise: no input-pair device is saturated at the integration bias")
    hand = hand_noise(caps, cases["redistribution"], cases["integration"], places, inputs, corner.temp)
    return Static(caps, cases, sources, kit_sources, checks, loop, hand, spice_sample)


# transient

def search(cell, corner, folder):
    """The noise-free trip point and the top-plate levels as the latch starts, from a search as in the threshold bench."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cell.spice"
    path.write_text(subcircuit(cell, [], zero_source))
    text = netlist.render("noise_search.sp.j2", header=corner.header, cell=path, probes=cell.probes,
                          bench=netlist.BENCH, clock=netlist.CLOCK, decisions=SEARCH_DECISIONS)
    results = read_measures(run_deck(text, folder, "search"))
    for name in ("upper_turned_down", "upper_turned_up"):
        if not measure_value(results, name) > 0:
            raise NoiseError("noise: the trip search never turned, so it left its window")
    offset = measure_value(results, "upper_offset")
    trip = (netlist.BENCH["vrefp"] - netlist.BENCH["vrefn"]) / 4 + offset
    return trip, {"xp": measure_value(results, "xp_level"), "xn": measure_value(results, "xn_level")}


def read_measures(output):
    try:
        return measure.read(output)
    except measure.MeasureError as error:
        raise NoiseError(f"noise: {error}") from None


def measure_value(results, name):
    try:
        return measure.figure(results, name)
    except measure.MeasureError as error:
        raise NoiseError(f"noise: {error}") from None


@dataclass
class Cycle:
    input: float
    measured: bool
    expected: int = None


def ramp_cycles(trip, half_span, decisions, settle):
    """Settling cycles, the ramp, then a full-scale cycle of each sign that must decide high and low."""
    start = trip - half_span
    cycles = [Cycle(start, False) for _ in range(settle)]
    cycles += [Cycle(trip + half_span * (2 * k / (decisions - 1) - 1), True) for k in range(decisions)]
    cycles += [Cycle(0.8, True, 1), Cycle(-0.8, True, 0)]
    return cycles


def full_windows(cycles):
    """Open and close times in ns of sources that run through every cycle, settling cycles included.

    This is the full form that the windows are compared with: each source carries a new value every STEP
    from one STEP after the start of the run to its end, so nothing is left out before a sample.
    """
    period, step_ns = netlist.BENCH["period_ns"], STEP * 1e9
    return [(k * period + step_ns, (k + 1) * period) for k in range(len(cycles))]


def windows(cycles, case, loop):
    """Open and close times in ns of the noise window of a case in every measured cycle.

    A sampling window opens at least five time constants of the slowest sampling loop before the fall of
    clk1a and never later than the rise of clk1. It closes at the rise of clk2, because the local clock gates
    open the top-plate switches well after the clk1a pin falls, and a series source injects nothing once its
    switch is off. The shorts and anchors carry noise from the end of the clk1 fall to the latch reset, and
    the latch devices while clkl is high.
    """
    period, edge = netlist.BENCH["period_ns"], netlist.BENCH["edge_ns"]
    clock = netlist.CLOCK
    found = []
    for k, cycle in enumerate(cycles):
        if not cycle.measured:
            continue
        start = k * period
        if case == "sample":
            length = max(5 * loop * 1e9, clock["clk1a"]["fall"] - clock["clk1"]["rise"])
            found.append((start + clock["clk1a"]["fall"] - length, start + clock["clk2"]["rise"]))
        elif case == "redistribution":
            found.append((start + clock["clk1"]["fall"] + edge, start + clock["clkl"]["fall"]))
        else:
            found.append((start + clock["clkl"]["rise"] + edge, start + clock["clkl"]["fall"]))
    for (_, close), (opening, _) in zip(found, found[1:]):
        if opening <= close:
            raise NoiseError(f"noise: the {case} windows overlap, so a sampling loop is slower than the clock allows")
    if found and found[0][0] <= 0:
        raise NoiseError(f"noise: the first {case} window opens before the run starts")
    return found


def window_table(sources, spans, seed):
    """Rows of time and one Gaussian value a source every STEP inside each window, zero at its ends."""
    generator = np.random.default_rng(seed)
    step_ns = STEP * 1e9
    blocks = []
    for opening, close in spans:
        count = int(math.ceil((close - opening) / step_ns - 1e-9))
        times = opening + step_ns * np.arange(count + 1)
        times[-1] = close
        values = generator.standard_normal((count + 1, len(sources))) * np.array([s.rms for s in sources])
        values[0] = 0
        values[-1] = 0
        blocks.append(np.column_stack([times * 1e-9, values]))
    table = np.vstack([np.zeros((1, len(sources) + 1)), *blocks])
    return table


def filesource_lines(name, sources, path):
    ports = " ".join(source.place.port() for source in sources)
    zeros = " ".join("0" for _ in sources)
    ones = " ".join("1" for _ in sources)
    return [f"a{name} [{ports}] {name}_model",
            f'.model {name}_model filesource (file="{path}" amploffset=[{zeros}] amplscale=[{ones}] '
            f"timeoffset=0 timescale=1 timerelative=false amplstep=false)"]


# filesource reads at most about 500 characters of a line and only warns about the rest
FILE_COLUMNS = 24


def window_sources(name, sources, spans, seed, folder):
    """Seeded windowed values of the sources in files of at most FILE_COLUMNS, and the elements that read them."""
    lines = []
    table = window_table(sources, spans, seed)
    for start in range(0, len(sources), FILE_COLUMNS):
        members = sources[start:start + FILE_COLUMNS]
        part = f"{name}_{start // FILE_COLUMNS}"
        path = Path(folder) / f"{part}.txt"
        columns = [0, *range(1 + start, 1 + start + len(members))]
        np.savetxt(path, table[:, columns], fmt="%.12e " + " ".join(["%.5e"] * len(members)))
        lines += filesource_lines(part, members, path)
    return lines


def noisy_cell(cell, sources, cycles, loop, folder, seed, full=False):
    """The cell with its sources, seeded piecewise-linear values in windows (or through every cycle), from files."""
    places = [source.place for source in sources]
    extra = []
    for offset, case in enumerate(("sample", "redistribution", "integration")):
        members = [source for source in sources if source.case == case]
        if members:
            spans = full_windows(cycles) if full else windows(cycles, case, loop)
            extra += window_sources(f"noise_{case}", members, spans, seed + offset, folder)
    return subcircuit(cell, places, lambda place: f"* {place.name}: {place.label} {place.terminal}", extra)


def ramp(cell, sources, corner, folder, trip, half_span, decisions, loop, seed=1, injected=None, full=False):
    """Run the ramp with every source on and return the inputs and decisions of the ramp cycles."""
    cycles = ramp_cycles(trip, half_span, decisions, netlist.BENCH["settle_cycles"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "noisy_cell.spice"
    path.write_text(noisy_cell(cell, sources, cycles, loop, folder, seed, full))
    levels = [cycle.input for cycle in cycles]
    if injected:
        # a known input noise for the tests, one Gaussian value a cycle on top of the ramp
        generator = np.random.default_rng(seed + 10)
        levels = [level + float(value) for level, value in zip(levels, generator.standard_normal(len(cycles)) * injected)]
    # every 10 ps value of a windowed source must be a time point; a run without sources keeps the bench step
    step_ps = round(STEP * 1e12) if sources else netlist.BENCH["max_step_ps"]
    text = netlist.render("noise_ramp.sp.j2", header=corner.header, cell=path, probes=cell.probes,
                          bench=netlist.BENCH, clock=netlist.CLOCK, cycles=cycles, levels=levels, step_ps=step_ps)
    output = run_deck(text, folder, "ramp")
    if "error occured during reading" in output:
        raise NoiseError("noise: ngspice could not read a source file of the windowed sources")
    return decide(read_measures(output), cycles, corner.vdd)


def decide(results, cycles, vdd):
    """Decisions of the measured cycles; an output that is no clean logic level or a latch that never split fails."""
    inputs, decisions = [], []
    for k, cycle in enumerate(cycles):
        if not cycle.measured:
            continue
        q, qb = measure_value(results, f"q{k}"), measure_value(results, f"qb{k}")
        split = measure_value(results, f"op{k}") - measure_value(results, f"on{k}")
        high = q > 0.9 * vdd and qb < 0.1 * vdd
        low = q < 0.1 * vdd and qb > 0.9 * vdd
        if not (high or low):
            raise NoiseError(f"noise: cycle {k} left q at {q:.3f} V and qb at {qb:.3f} V, no decision")
        if abs(split) < vdd / 2:
            raise NoiseError(f"noise: in cycle {k} the latch outputs were {split:.3f} V apart before reset, undecided")
        if cycle.expected is not None:
            if int(high) != cycle.expected:
                raise NoiseError(f"noise: the full-scale input of {cycle.input:+.1f} V decided "
                                 f"{'high' if high else 'low'} with every source on")
            continue
        inputs.append(cycle.input)
        decisions.append(1 if high else 0)
    return np.array(inputs), np.array(decisions)


def fit(inputs, decisions):
    try:
        return probit.fit(inputs, decisions)
    except probit.ProbitError as error:
        raise NoiseError(f"noise: {error}") from None


def measure_noise(netlist_text, corner, folder, decisions=DECISIONS, seed=1, say=print, full=False):
    """The whole bench at one corner: search, static cases and checks, the ramp and its probit fit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = read_cell(netlist_text)
    places = candidates(cell)
    say(f"noise: {corner.name}, {len(cell.devices)} transistors, {len(places)} places for sources, "
        f"{cell.dropped} wire resistors joined")
    trip, levels = search(cell, corner, folder)
    say(f"noise: trip point {1e3 * trip:.4f} mV without noise, top plates at {levels['xp']:.4f} V and "
        f"{levels['xn']:.4f} V as the latch starts")
    static = static_cases(cell, places, corner, folder, levels, trip, say)
    for check in static.checks:
        say(check.line())
    say(f"noise: sample case, .noise of the sampled charge {1e6 * math.sqrt(static.spice_sample):.4g} uV rms "
        f"(the kit's own switch noise, not checked)")
    opening = max(5 * static.loop, (netlist.CLOCK["clk1a"]["fall"] - netlist.CLOCK["clk1"]["rise"]) * 1e-9)
    say(f"noise: slowest sampling loop {1e9 * static.loop:.3f} ns, the sampling window opens "
        f"{1e9 * opening:.3f} ns before the clk1a fall (5 tau {5e9 * static.loop:.3f} ns)")
    hand = static.hand
    say("noise: hand equation " + ", ".join(f"{name} {1e3 * value:.4f} mV" for name, value in hand["terms"].items())
        + f", T_int {1e12 * hand['integration_s']:.1f} ps, total {1e3 * hand['total']:.4f} mV")
    failed = [check for check in static.checks if not check.passed]
    if failed:
        raise NoiseError(f"noise: {len(failed)} static check{'s' if len(failed) > 1 else ''} failed")
    half_span = SPAN * hand["total"]
    say(f"noise: {decisions} decisions from {1e3 * (trip - half_span):.4f} mV to {1e3 * (trip + half_span):.4f} mV")
    if full:
        say("noise: full sources, a new value every 10 ps through every cycle (study form, not the sign-off's)")
    inputs, decided = ramp(cell, static.sources, corner, folder / "ramp", trip, half_span, decisions, static.loop,
                           seed, full=full)
    result = fit(inputs, decided)
    result.update({"hand": hand["total"], "trip": trip})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric noise",
                                     description="Input-referred noise of the comparator on an extracted netlist. "
                                     "Under signoff it reads the corner and the netlist that signoff gives.")
    parser.add_argument("--netlist", help="netlist that holds the subcircuit comparator (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the specification (default: $SIGNOFF_CORNER)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/noise/CORNER)")
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="decisions on the ramp (default 200)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the windowed sources (default 1)")
    parser.add_argument("--full-sources", action="store_true",
                        help="run every source through every cycle instead of in its windows, to compare the two")
    args = parser.parse_args(argv)
    try:
        if args.netlist or args.corner:
            if not (args.netlist and args.corner):
                raise NoiseError("noise: give both --netlist and --corner")
            corner = corner_from_limits(args.corner)
            netlist_path = Path(args.netlist)
            folder = Path(args.folder or ROOT / "build" / "noise" / args.corner).resolve()
        else:
            corner = corner_from_signoff(os.environ)
            netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(args.folder or os.environ["SIGNOFF_DIR"]).resolve()
        if not netlist_path.is_file():
            raise NoiseError(f"noise: no netlist {netlist_path}")
        result = measure_noise(netlist_path.read_text(), corner, folder, args.decisions, args.seed,
                               say=lambda line: print(line, flush=True), full=args.full_sources)
    except NoiseError as error:
        print(error, file=sys.stderr, flush=True)
        return 1
    print(f"noise: sigma {1e3 * result['sigma']:.4f} mV, relative standard error {100 * result['relative_error']:.1f} %, "
          f"95 % upper bound {1e3 * result['upper_bound']:.4f} mV, hand equation {1e3 * result['hand']:.4f} mV")
    print(f"input_noise_mv = {1e3 * result['upper_bound']:.6g}")
    print(f"sigma_mv = {1e3 * result['sigma']:.6g}")
    print(f"standard_error_percent = {100 * result['relative_error']:.4g}")
    print(f"hand_noise_mv = {1e3 * result['hand']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
