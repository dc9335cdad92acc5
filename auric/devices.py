"""Device tables per corner."""

import argparse
import bisect
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from auric import ROOT, benchmark, simulate

PREFIX = "sky130_fd_pr__"
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.25, 0.35, 0.5)
# Narrow-width terms and the width bins of the models move the per-um figures by up to 30 % between 1 and
# 4 um, so every figure is taken at several widths and interpolated in 1/w.
WIDTHS = (0.42, 1.0, 2.0, 4.0)
# the low-Vt pfet is drawn from 0.35 um
SHORTEST = {"pfet_01v8_lvt": 0.35}
# The resistance near threshold changes tenfold in 0.1 V, so the node voltage steps by 25 mV.
NODE_STEP = 0.025
NODE_VOLTAGES = tuple(round(NODE_STEP * step, 3) for step in range(12, 61))
CHARGE_VOLTAGES = (0.5, 0.9, 1.3)
STEP = 0.05
THRESHOLD_STEP = 0.005
# the low-Vt pfet passes 1 uA per um below |vgs| = 0.05 V at ff_hot, so the threshold sweep starts below zero
THRESHOLD_START = -0.3
THRESHOLD_CURRENT = 1e-6
ACROSS = 1e-3
DIGITS = 5

# Magic draws a single finger with a 0.29 um drain (contact and its enclosure), so area 0.29 um2 and
# perimeter 2 W + 0.58 um for W um
DRAIN_LENGTH = 0.29

# ramps of the charge transient; the junction ramp runs twice, at two speeds, to take out the leakage
RAMP_START = 50e-12
RAMP_END = 550e-12
SLOW_RAMP_END = 1050e-12
CHARGE_END = 1300e-12
TRAN_STEP = 5e-12

# The op variable cgg of BSIM4 leaves out the overlap and fringe capacitance, about 40 % of the gate at
# 0.15 um, so cgg is read from the gate current of slow ramps instead, one ramp for each drain voltage.
RAMP = 500e-12
HOLD = 100e-12
EDGE = 50e-12
OVERSHOOT = 0.1

TABLE = ROOT / "build" / "devices" / "device-table.json"
FOLDER = ROOT / "build" / "devices"
COMMAND = "python -m auric.devices --table"
WORKERS = 2
TIMEOUT = 900


class DeviceError(RuntimeError):
    pass


def short_name(model):
    name = str(model).lower().removeprefix(PREFIX)
    if name not in MODELS:
        raise DeviceError(f"devices: unknown model {model}; the table holds {', '.join(MODELS)}")
    return name


def lengths(model):
    return tuple(length for length in LENGTHS if length >= SHORTEST.get(model, 0.0))


def is_pfet(model):
    return model.startswith("pfet")


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def grid(vdd):
    """Bias points from 0 in 0.05 V steps, ending exactly at vdd."""
    count = math.floor(vdd / STEP + 1e-9)
    points = [round(STEP * index, 10) for index in range(count + 1)]
    if vdd - points[-1] > 1e-9:
        points.append(vdd)
    return points


# Simulation

@dataclass
class Instance:
    name: str
    model: str
    width: float
    length: float

    @property
    def op(self):
        return f"@m.{self.name}.m{PREFIX}{self.model}"

    def line(self, drain, gate, source, body):
        area = rounded(DRAIN_LENGTH * self.width)
        perimeter = rounded(2 * (self.width + DRAIN_LENGTH))
        return (f"{self.name} {drain} {gate} {source} {body} {PREFIX}{self.model} w={self.width} l={self.length} "
                f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def devices():
    return [(model, length, width) for model in MODELS for length in lengths(model) for width in WIDTHS]


def deck(corner, vdd):
    """One deck for a corner: on-resistance, DC grid, threshold and the charge transient."""
    lines = [f"* device table at {corner}", simulate.corner_header(corner).rstrip()]
    rail = {True: "vdd", False: "0"}
    steps = len(grid(vdd)) - 1
    ramps = capacitance_ramps(vdd)
    ron, dc, gate, junction = [], [], [], []
    first_node = round(NODE_VOLTAGES[0] / NODE_STEP)

    # supply and sweep drivers
    lines += [
        "vdd vdd 0 {vdd}",
        f"vnx nx 0 {first_node}",
        f"bnp np 0 v={NODE_STEP}*v(nx)+{ACROSS / 2}",
        f"bnm nm 0 v={NODE_STEP}*v(nx)-{ACROSS / 2}",
        "vgx gx 0 0",
        "vdx dx 0 0",
        f"bgn gn 0 v=min({STEP}*v(gx),{vdd})+v(gramp)",
        f"bdn dn 0 v=min({STEP}*v(dx),{vdd})+v(dramp)",
        f"bgp gp 0 v={vdd}-min({STEP}*v(gx),{vdd})-v(gramp)",
        f"bdp dp 0 v={vdd}-min({STEP}*v(dx),{vdd})-v(dramp)",
        f"vgt gramp 0 pwl({ramps['gate']})",
        f"vdt dramp 0 pwl({ramps['drain']})",
        f"vrise rise 0 pwl(0 0 {RAMP_START} 0 {RAMP_END} {vdd})",
        f"vfall fall 0 pwl(0 {vdd} {RAMP_START} {vdd} {RAMP_END} 0)",
        f"vrise2 rise2 0 pwl(0 0 {RAMP_START} 0 {SLOW_RAMP_END} {vdd})",
        f"vfall2 fall2 0 pwl(0 {vdd} {RAMP_START} {vdd} {SLOW_RAMP_END} 0)",
    ]
    for voltage in CHARGE_VOLTAGES:
        lines.append(f"vb{int(voltage * 10)} b{int(voltage * 10)} 0 {voltage}")

    for index, (model, length, width) in enumerate(devices()):
        pfet = is_pfet(model)
        body = rail[pfet]

        # on-resistance with 1 mV across, the leakage of both junctions cancels in the mean current
        device = Instance(f"xr{index}", model, width, length)
        lines += [f"vrd{index} np rd{index} 0", f"vrs{index} rs{index} nm 0",
                  device.line(f"rd{index}", rail[not pfet], f"rs{index}", body)]
        ron.append((model, length, width, f"i(vrd{index})", f"i(vrs{index})"))

        # DC grid with the source at its rail
        device = Instance(f"xd{index}", model, width, length)
        lines += [f"vgd{index} {'gp' if pfet else 'gn'} gd{index} 0",
                  device.line("dp" if pfet else "dn", f"gd{index}", body, body)]
        dc.append((model, length, width, device.op, f"i(vgd{index})"))

        # gate charge from the off rail to the on rail
        for bias in CHARGE_VOLTAGES + (None,):
            tag = f"{index}_{'logic' if bias is None else int(bias * 10)}"
            channel = body if bias is None else f"b{int(bias * 10)}"
            device = Instance(f"xg{tag}", model, width, length)
            lines += [f"vg{tag} {'fall' if pfet else 'rise'} g{tag} 0",
                      device.line(channel, f"g{tag}", channel, body)]
            gate.append((model, length, width, bias, f"i(vg{tag})"))

    # junction charge of an off device at the shortest length, at two widths to split off the finger ends
    for model in MODELS:
        pfet = is_pfet(model)
        body = rail[pfet]
        for width in (1.0, 2.0):
            for speed, suffix in (("fast", ""), ("slow", "2")):
                tag = f"{model}_{int(width)}_{speed}"
                device = Instance(f"xj{tag}", model, width, lengths(model)[0])
                lines += [f"vj{tag} {'fall' if pfet else 'rise'}{suffix} j{tag} 0",
                          device.line(f"j{tag}", body, body, body)]
                junction.append((model, width, speed, f"i(vj{tag})"))

    ron_vectors = ["v(np)", "v(nm)"] + [name for item in ron for name in item[3:]]
    dc_vectors = ["v(gn)", "v(dn)"] + [f"{item[3]}[{key}]" for item in dc for key in ("id", "gm", "gds")]
    vth_vectors = ["v(gn)", "v(dn)"] + [f"{item[3]}[{key}]" for item in dc for key in ("id", "vth")]
    charge_vectors = ([item[-1] for item in gate] + [item[-1] for item in junction] + ["v(gramp)", "v(dramp)"]
                      + [item[-1] for item in dc])
    saves = sorted(set(ron_vectors + dc_vectors + vth_vectors + charge_vectors))
    half = vdd / 2 / STEP
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(saves),
        f"dc vnx {first_node} {first_node + len(NODE_VOLTAGES) - 1} 1",
        "wrdata ron.txt " + " ".join(ron_vectors),
        f"dc vgx 0 {steps} 1 vdx 0 {steps} 1",
        "wrdata grid.txt " + " ".join(dc_vectors),
        f"alter vdx dc={half:.6f}",
        f"dc vgx {THRESHOLD_START / STEP:.6f} {vdd / STEP:.6f} {THRESHOLD_STEP / STEP}",
        "wrdata threshold.txt " + " ".join(vth_vectors),
        "alter vdx dc=0",
        f"tran {TRAN_STEP} {ramps['end']} 0 {TRAN_STEP}",
        "wrdata charge.txt " + " ".join(charge_vectors),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), {"ron": ron, "dc": dc, "gate": gate, "junction": junction,
                              "vectors": {"ron": ron_vectors, "dc": dc_vectors, "threshold": vth_vectors,
                                          "charge": charge_vectors}}


def capacitance_ramps(vdd):
    """Gate and drain waveforms of the cgg transient, and the instants at which each grid point is passed."""
    points = grid(vdd)
    low, high = -OVERSHOOT, vdd + OVERSHOOT
    start = CHARGE_END + 2 * HOLD
    gate, drain, instants = [(0, 0), (start, low)], [(0, 0)], []
    previous = 0.0
    for index, vds in enumerate(points):
        begin = start + index * (HOLD + RAMP)
        drain += [(begin, previous), (begin + EDGE, vds)]
        previous = vds
        rising = index % 2 == 0
        first, last = (low, high) if rising else (high, low)
        gate += [(begin + HOLD, first), (begin + HOLD + RAMP, last)]
        instants.append([begin + HOLD + RAMP * abs(vgs - first) / (high - low) for vgs in points])
    end = start + len(points) * (HOLD + RAMP) + HOLD
    text = {name: " ".join(f"{time:.6g} {value:.6g}" for time, value in wave) for name, wave in
            (("gate", gate), ("drain", drain))}
    return {"gate": text["gate"], "drain": text["drain"], "instants": instants, "end": end,
            "slope": (high - low) / RAMP}


def sample(times, values, instant):
    index = bisect.bisect_left(times, instant)
    if index <= 0 or index >= len(times):
        raise DeviceError(f"devices: no transient point near {instant:g} s")
    share = (instant - times[index - 1]) / (times[index] - times[index - 1])
    return blend(values[index - 1], values[index], share)


def read_columns(path, names):
    """Columns of a wrdata file written with one scale and a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"devices: ngspice wrote no {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != len(names) + 1:
        raise DeviceError(f"devices: {path} has {len(rows[0]) if rows else 0} columns, expected {len(names) + 1}")
    try:
        values = [[float(field) for field in row] for row in rows[1:]]
    except ValueError as error:
        raise DeviceError(f"devices: unreadable line in {path}: {error}") from error
    if not values or any(len(row) != len(names) + 1 for row in values):
        raise DeviceError(f"devices: {path} has short or missing rows")
    columns = list(zip(*values))
    return columns[0], {name: columns[index + 1] for index, name in enumerate(names)}


def integral(times, currents):
    return sum((times[index + 1] - times[index]) * (currents[index + 1] + currents[index]) / 2
               for index in range(len(times) - 1))


def threshold(gates, currents, target, what):
    """Gate voltage at which the current first reaches target, log-interpolated."""
    for index in range(1, len(gates)):
        low, high = currents[index - 1], currents[index]
        if low < target <= high and low > 0:
            share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return gates[index - 1] + share * (gates[index] - gates[index - 1])
    raise DeviceError(f"devices: the current of {what} does not cross {target:g} A per um in the threshold sweep")


def simulate_corner(corner, folder):
    """Run one corner and return its part of the table."""
    row = simulate.corner_row(corner)
    vdd = float(row["vdd"])
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ron.txt", "grid.txt", "threshold.txt", "charge.txt"):
        (folder / stale).unlink(missing_ok=True)
    text, plan = deck(corner, vdd)
    started = time.monotonic()
    try:
        output = simulate.run(text, folder, timeout=TIMEOUT)
    except simulate.SimulationError as error:
        raise DeviceError(str(error)) from error

    # ngspice goes on after a parse error in the control block and prints it as PPerror
    problems = [line.strip() for line in output.splitlines() if "error" in line.lower()]
    if problems:
        raise DeviceError(f"devices: ngspice reported an error at {corner} in {folder}: {problems[0]}")
    seconds = time.monotonic() - started
    vectors = plan["vectors"]
    points = grid(vdd)
    models = {model: {"lengths": list(lengths(model)), "widths": list(WIDTHS)} for model in MODELS}

    def put(model, key, length, width, value):
        table = models[model].setdefault(key, [[None] * len(WIDTHS) for _ in lengths(model)])
        table[lengths(model).index(length)][WIDTHS.index(width)] = value

    # on-resistance
    _, columns = read_columns(folder / "ron.txt", vectors["ron"])
    if len(columns["v(np)"]) != len(NODE_VOLTAGES):
        raise DeviceError(f"devices: {corner} on-resistance sweep has {len(columns['v(np)'])} points")
    for model, length, width, drain, source in plan["ron"]:
        values = []
        for into, out in zip(columns[drain], columns[source]):
            current = abs(into + out) / 2 / width
            if not current > 0:
                raise DeviceError(f"devices: no current through {model} {width}/{length} at {corner}")
            values.append(rounded(ACROSS / current))
        put(model, "ron", length, width, values)

    # DC grid, gate voltage inner
    _, columns = read_columns(folder / "grid.txt", vectors["dc"])
    size = len(points)
    if len(columns["v(gn)"]) != size * size:
        raise DeviceError(f"devices: {corner} DC grid has {len(columns['v(gn)'])} points, expected {size * size}")
    for model, length, width, op, _ in plan["dc"]:
        for key, name in (("id", "current"), ("gm", "gm"), ("gds", "gds")):
            column = columns[f"{op}[{key}]"]
            table = [[rounded(abs(column[drain * size + gate_index]) / width) for drain in range(size)]
                     for gate_index in range(size)]
            put(model, name, length, width, table)

    # threshold at vdd/2 across
    _, columns = read_columns(folder / "threshold.txt", vectors["threshold"])
    gates = columns["v(gn)"]
    middle = min(range(len(gates)), key=lambda index: abs(gates[index] - vdd / 2))
    for model, length, width, op, _ in plan["dc"]:
        currents = [abs(value) / width for value in columns[f"{op}[id]"]]
        what = f"{model} {width}/{length} at {corner}"
        put(model, "vth", length, width, rounded(threshold(gates, currents, THRESHOLD_CURRENT, what)))
        put(model, "vth_model", length, width, rounded(abs(columns[f"{op}[vth]"][middle])))

    # gate charge per um
    times, columns = read_columns(folder / "charge.txt", vectors["charge"])
    ramps = capacitance_ramps(vdd)
    if abs(times[-1] - ramps["end"]) > TRAN_STEP:
        raise DeviceError(f"devices: {corner} transient ended at {times[-1]:g} s")
    early = bisect.bisect_right(times, CHARGE_END)
    charges = {}
    for model, length, width, bias, name in plan["gate"]:
        charges[model, length, width, bias] = rounded(abs(integral(times[:early], columns[name][:early])) / width)
    for model, length, width in devices():
        put(model, "gate_charge", length, width, [charges[model, length, width, bias] for bias in CHARGE_VOLTAGES])
        put(model, "gate_charge_logic", length, width, charges[model, length, width, None])

    # Leakage adds charge in proportion to the ramp time, so the charge at zero ramp time is 2 Q(T) - Q(2T).
    split = {}
    for model, width, speed, name in plan["junction"]:
        end = bisect.bisect_right(times, (RAMP_END if speed == "fast" else SLOW_RAMP_END) + 1e-15)
        charge = abs(integral(times[:end], columns[name][:end]))
        split.setdefault(model, {}).setdefault(width, 0.0)
        split[model][width] += 2 * charge if speed == "fast" else -charge
    for model, pair in split.items():
        width = pair[2.0] - pair[1.0]
        models[model]["junction_charge"] = {"width": rounded(width), "ends": rounded(pair[1.0] - width)}

    # cgg per um from the ramps, drain voltage outer
    for model, length, width, _, name in plan["dc"]:
        current = columns[name]
        table = [[rounded(abs(sample(times, current, ramps["instants"][drain][gate_index])) / ramps["slope"] / width)
                  for drain in range(size)] for gate_index in range(size)]
        put(model, "cgg", length, width, table)

    print(f"devices: {corner} done in {seconds:.1f} s", flush=True)
    return {"process": row["process"], "vdd": vdd, "temp": row["temp"], "grid": points, "models": models,
            "seconds": round(seconds, 1)}


def write_table(path=TABLE, corners=None, folder=FOLDER, workers=WORKERS):
    names = list(corners or simulate.corners())
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(names, pool.map(lambda name: simulate_corner(name, folder), names)))
    data = {
        "generated": f"generated by {COMMAND}; do not edit",
        "command": COMMAND,
        "commit": benchmark.commit(),
        "units": {"ron": "ohm um", "gate_charge": "C per um", "junction_charge": "C per um of width and per finger",
                  "current": "A per um", "gm": "S per um", "gds": "S per um", "cgg": "F per um", "vth": "V"},
        "lengths": list(LENGTHS),
        "widths": list(WIDTHS),
        "node_voltages": list(NODE_VOLTAGES),
        "charge_voltages": list(CHARGE_VOLTAGES),
        "drain": {"area_um2_per_um": DRAIN_LENGTH, "perimeter_um_per_um": 2.0, "perimeter_um_ends": 2 * DRAIN_LENGTH},
        "threshold_current_a_per_um": THRESHOLD_CURRENT,
        "corners": results,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # one line for each model at each corner, and exponents without a leading zero
    text = "{\n" + ",\n".join(f" {json.dumps(key)}:{json.dumps(value)}" for key, value in data.items()
                              if key != "corners")
    parts = []
    for corner, row in results.items():
        head = json.dumps({key: value for key, value in row.items() if key != "models"}, separators=(",", ":"))[:-1]
        models = ",\n".join(f"  {json.dumps(name)}:{json.dumps(entry, separators=(',', ':'))}"
                            for name, entry in row["models"].items())
        parts.append(f" {json.dumps(corner)}:{head},\"models\":{{\n{models}}}}}")
    text += ',\n "corners":{\n' + ",\n".join(parts) + "\n}}\n"
    path.write_text(re.sub(r"e([-+])0(\d)", r"e\1\2", text))
    return path, time.monotonic() - started


# Table

def bracket(points, value, what):
    """Neighbouring indices of value in ascending points and its share of the step between them."""
    if not points[0] - 1e-9 <= value <= points[-1] + 1e-9:
        raise DeviceError(f"devices: {what} is outside the table ({points[0]:g} to {points[-1]:g})")
    if len(points) == 1:
        return 0, 0, 0.0
    index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
    share = (value - points[index]) / (points[index + 1] - points[index])
    return index, index + 1, min(max(share, 0.0), 1.0)


def blend(low, high, share):
    return low + share * (high - low)


def log_blend(low, high, share):
    if low > 0 and high > 0:
        return math.exp(blend(math.log(low), math.log(high), share))
    return blend(low, high, share)


class Table:
    """Per-um device figures at every corner, interpolated for one instance of width w and length l."""

    def __init__(self, data, path):
        self.data = data
        self.path = path
        self.corners = data["corners"]
        self.node_voltages = data["node_voltages"]
        self.charge_voltages = data["charge_voltages"]

    def entry(self, model, corner):
        name = short_name(model)
        if corner not in self.corners:
            raise DeviceError(f"devices: unknown corner {corner}; the table holds {', '.join(self.corners)}")
        if name not in self.corners[corner]["models"]:
            raise DeviceError(f"devices: the table holds no {name} at {corner}")
        return name, self.corners[corner], self.corners[corner]["models"][name]

    def weights(self, entry, name, w, l, inverse_length=False):
        """(length index, width index, weight) of the four table points around w and l.

        Widths are interpolated in 1/w, and a device wider than the widest one in the table is extrapolated
        in 1/w, which stays bounded because 1/w only falls to zero.
        """
        lengths_ = entry["lengths"]
        first, second, along = bracket(lengths_, l, f"length {l} um of {name}")
        if inverse_length and second != first:
            along = (1 / l - 1 / lengths_[first]) / (1 / lengths_[second] - 1 / lengths_[first])
        widths = entry["widths"]
        if not w >= widths[0] - 1e-9:
            raise DeviceError(f"devices: width {w} um of {name} is below the table ({widths[0]:g} um)")
        if len(widths) == 1:
            narrow, wide, across = 0, 0, 0.0
        else:
            narrow = min(bisect.bisect_right(widths, w) - 1, len(widths) - 2)
            wide = narrow + 1
            across = (1 / w - 1 / widths[narrow]) / (1 / widths[wide] - 1 / widths[narrow])
        return [(first, narrow, (1 - along) * (1 - across)), (first, wide, (1 - along) * across),
                (second, narrow, along * (1 - across)), (second, wide, along * across)]

    def ron(self, model, w, l, node_v, corner):
        """On-resistance in ohms; log R is interpolated linearly in node voltage, length and 1/w."""
        name, _, entry = self.entry(model, corner)
        low, high, share = bracket(self.node_voltages, node_v, f"node voltage {node_v} V of {name} at {corner}")
        total = 0.0
        for length, width, weight in self.weights(entry, name, w, l):
            row = entry["ron"][length][width]
            total += weight * blend(math.log(row[low]), math.log(row[high]), share)
        return math.exp(total) / w

    def gate_charge(self, model, w, l, node_v, corner):
        """Gate charge in coulombs from the off rail to the on rail; node_v None is the logic case."""
        name, _, entry = self.entry(model, corner)
        if node_v is not None:
            low, high, share = bracket(self.charge_voltages, node_v, f"node voltage {node_v} V of {name} at {corner}")
        total = 0.0
        for length, width, weight in self.weights(entry, name, w, l):
            if node_v is None:
                total += weight * entry["gate_charge_logic"][length][width]
            else:
                row = entry["gate_charge"][length][width]
                total += weight * blend(row[low], row[high], share)
        return total * w

    def junction_charge(self, model, w, corner, fingers=1):
        """Drain charge in coulombs of an off device swung across the supply."""
        name, _, entry = self.entry(model, corner)
        if not w > 0:
            raise DeviceError(f"devices: width {w} um of {name} must be positive")
        charge = entry["junction_charge"]
        return charge["width"] * w + charge["ends"] * fingers

    def grid_value(self, key, model, w, l, vgs, vds, corner):
        name, row, entry = self.entry(model, corner)
        points = row["grid"]
        gate_low, gate_high, gate_share = bracket(points, abs(vgs), f"|vgs| {vgs} V of {name} at {corner}")
        drain_low, drain_high, drain_share = bracket(points, abs(vds), f"|vds| {vds} V of {name} at {corner}")

        # Below threshold current, gm and gds grow exponentially with vgs and with the threshold shift
        # between lengths, so they are interpolated in log except along vds; cgg is interpolated linearly.
        logarithmic = key != "cgg"
        values = []
        for length, width, weight in self.weights(entry, name, w, l, inverse_length=logarithmic):
            table = entry[key][length][width]
            near = blend(table[gate_low][drain_low], table[gate_low][drain_high], drain_share)
            far = blend(table[gate_high][drain_low], table[gate_high][drain_high], drain_share)
            values.append((weight, log_blend(near, far, gate_share) if logarithmic else blend(near, far, gate_share)))
        if logarithmic and all(value > 0 for _, value in values):
            return math.exp(sum(weight * math.log(value) for weight, value in values)) * w
        return sum(weight * value for weight, value in values) * w

    def current(self, model, w, l, vgs, vds, corner):
        return self.grid_value("current", model, w, l, vgs, vds, corner)

    def gm(self, model, w, l, vgs, vds, corner):
        return self.grid_value("gm", model, w, l, vgs, vds, corner)

    def gds(self, model, w, l, vgs, vds, corner):
        return self.grid_value("gds", model, w, l, vgs, vds, corner)

    def cgg(self, model, w, l, vgs, vds, corner):
        return self.grid_value("cgg", model, w, l, vgs, vds, corner)

    def vth(self, model, l, corner, w=1.0):
        """|vgs| for 1 uA per um at |vds| = vdd/2, source and bulk at the rail."""
        name, _, entry = self.entry(model, corner)
        return sum(weight * entry["vth"][length][width] for length, width, weight in self.weights(entry, name, w, l))


def check(data, path):
    """Shape of every corner and model, so a garbled table fails at load and not in the middle of a search."""
    # the numbers of a grid row are not checked one by one, to keep the load short
    def shaped(value, *sizes):
        if not sizes:
            return isinstance(value, (int, float)) and not isinstance(value, bool)
        if not isinstance(value, list) or len(value) != sizes[0]:
            return False
        if len(sizes) == 1 and sizes[0] > 8:
            return not value or shaped(value[0])
        return all(shaped(item, *sizes[1:]) for item in value)

    try:
        for key in ("corners", "node_voltages", "charge_voltages"):
            if key not in data:
                raise DeviceError(f"devices: {path} has no {key}")
        if not data["corners"]:
            raise DeviceError(f"devices: {path} holds no corner")
        voltages, charges = len(data["node_voltages"]), len(data["charge_voltages"])
        for corner, row in data["corners"].items():
            size = len(row["grid"])
            for name, entry in row["models"].items():
                where = f"{name} at {corner} in {path}"
                count, widths = len(entry["lengths"]), len(entry["widths"])
                if not count or not widths or entry["lengths"] != sorted(entry["lengths"]) \
                        or entry["widths"] != sorted(entry["widths"]):
                    raise DeviceError(f"devices: lengths or widths of {where} are missing or out of order")
                shapes = {"ron": (voltages,), "gate_charge": (charges,), "gate_charge_logic": (), "vth": (),
                          "current": (size, size), "gm": (size, size), "gds": (size, size), "cgg": (size, size)}
                for key, inner in shapes.items():
                    if not shaped(entry[key], count, widths, *inner):
                        raise DeviceError(f"devices: {key} of {where} has the wrong shape")
                if any(not value > 0 for line in entry["ron"] for values in line for value in values):
                    raise DeviceError(f"devices: on-resistance of {where} is not positive")
                float(entry["junction_charge"]["width"]) + float(entry["junction_charge"]["ends"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DeviceError(f"devices: {path} is garbled ({type(error).__name__}: {error})") from error


@lru_cache(maxsize=8)
def read(path, stamp):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise DeviceError(f"devices: there is no table at {path}; write it with {COMMAND}") from error
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeviceError(f"devices: {path} is garbled ({error})") from error
    if not isinstance(data, dict):
        raise DeviceError(f"devices: {path} is garbled (not a JSON object)")
    check(data, path)
    return Table(data, Path(path))


def load(path=TABLE):
    """The table at path, read once for each version of the file."""
    try:
        status = os.stat(path)
        stamp = (status.st_mtime_ns, status.st_size)
    except OSError:
        stamp = None
    return read(os.fspath(path), stamp)


# Command

def summary(table):
    lines = []
    size = table.path.stat().st_size
    lines.append(f"table {table.path} ({size / 1e6:.2f} MB), commit {table.data.get('commit')}")
    lines.append(f"ron nfet_01v8_lvt 1/0.15 at 0.6 V, ss_cold: "
                 f"{table.ron('nfet_01v8_lvt', 1, 0.15, 0.6, 'ss_cold') / 1e3:.3g} kOhm (architecture 2.5 kOhm)")
    lines.append(f"ron pfet_01v8_lvt 1/0.35 at 0.9 V, ss_cold: "
                 f"{table.ron('pfet_01v8_lvt', 1, 0.35, 0.9, 'ss_cold') / 1e3:.3g} kOhm (architecture 26 kOhm)")
    for model in ("nfet_01v8", "pfet_01v8"):
        lines.append(f"vth {model} 1/0.15 at ss_cold: {table.vth(model, 0.15, 'ss_cold'):.3f} V at 1 uA per um")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric devices", description="per-um device figures at every corner")
    parser.add_argument("--table", action="store_true", help=f"simulate every corner and write {TABLE.relative_to(ROOT)}")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--output", type=Path, default=TABLE, help="table to write or read")
    parser.add_argument("--workers", type=int, default=WORKERS, help="corners at a time")
    args = parser.parse_args(argv)
    try:
        if args.table:
            path, seconds = write_table(args.output, args.corner, workers=args.workers)
            print(f"devices: wrote {path} in {seconds:.0f} s")
        print(summary(load(args.output)))
    except (DeviceError, simulate.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
