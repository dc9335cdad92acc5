"""Comparator layout generator"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from auric import ROOT, pdk, sizing

BUILD = ROOT / "build"
CELL = "comparator"
GRID = 0.005
PORTS = ("inp", "inn", "refp", "refn", "vcm", "clk1", "clk1a", "clk2", "clkl",
         "q", "qb", "vdd", "vss")
MAGIC_TIMEOUT = 600
GATE_SPACE = 0.4
CLOCK_TURN = 0.8
# the exit vias carry 0.5 um pads
EXIT_CLEAR = 0.82
PIN_REACH = 0.5
# height of the trunk jogs above the array exits, and the room kept between a trunk and a clock riser
JOG = 0.75
TRUNK_CLEAR = 1.5
TRUNK_APART = 6.0
# the supply risers stand this far inside the cell edges, clear of the switch rows and the vcm link
SUPPLY_INSET = 4.84

# via cut areas as Magic draws them, and the metal pad around each
VIAS = {
    "viali": ("locali", "metal1", 0.17, 0.17, 0.23),
    "via1": ("metal1", "metal2", 0.26, 0.32, 0.32),
    "via2": ("metal2", "metal3", 0.28, 0.37, 0.49),
    "via3": ("metal3", "metal4", 0.32, 0.49, 0.49),
}
STACK = ("locali", "metal1", "metal2", "metal3", "metal4")


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):g}um"


class Canvas:
    """Paint and label commands for one Magic script."""

    def __init__(self, script):
        self.script = script

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise LayoutError(f"empty {layer} rectangle at ({x1}, {y1})")
        self.script.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.script.append(f"paint {layer}")

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, name, x, y, pad=None):
        lower, upper, cut, lower_pad, upper_pad = VIAS[name]
        if lower != "locali":
            self.square(lower, x, y, pad or lower_pad)
        self.square(upper, x, y, pad or upper_pad)
        self.square(name, x, y, cut)

    def stack(self, bottom, top, x, y):
        """Vias from layer bottom up to layer top at one point."""
        low, high = STACK.index(bottom), STACK.index(top)
        names = {"locali": "viali", "metal1": "via1", "metal2": "via2", "metal3": "via3"}
        for layer in STACK[low:high]:
            self.via(names[layer], x, y)

    def label(self, name, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.script.append(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")
        self.script.append("port make")


def tool_env():
    env = dict(os.environ)
    if not env.get("HOME") or not Path(env["HOME"]).is_dir():
        env["HOME"] = tempfile.gettempdir()
    return env


def magic_command(script_path):
    try:
        rcfile = pdk.magicrc()
    except pdk.KitError as error:
        raise LayoutError(str(error)) from error
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)]


def run_magic(script_path, log_path, workdir):
    command = magic_command(script_path)
    try:
        result = subprocess.run(command, cwd=workdir, env=tool_env(), stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic did not finish within {MAGIC_TIMEOUT} s on {script_path}") from error
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"magic exited with {result.returncode} on {script_path}, see {log_path}")
    return result.stdout + result.stderr


def read_mag(path):
    """Rectangles of a .mag file by layer, in um."""
    layers = {}
    layer = None
    scale = 1.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = int(words[1]) / int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in (None, "checkpaint"):
            x1, y1, x2, y2 = (int(word) * scale * 0.01 for word in words[1:5])
            layers.setdefault(layer, []).append(tuple(round(v, 4) for v in (x1, y1, x2, y2)))
    return layers


def measure(devices, workdir):
    """Draw every device once and read back its geometry.

    devices maps a key to (generator name, parameter dict).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("*.mag"):
        old.unlink()
    script = ["cellname create measure_top", "load measure_top"]
    for key, (generator, params) in devices.items():
        words = " ".join(f"{name} {value}" for name, value in params.items())
        script.append(f"set cell [magic::gencell_makecell sky130::{generator} {words}]")
        script.append(f'puts "MEASURE {key} $cell"')
    script.append("writeall force")
    script.append("quit -noprompt")
    script_path = workdir / "measure.tcl"
    script_path.write_text("\n".join(script) + "\n")
    output = run_magic(script_path, workdir / "measure.log", workdir)
    cells = {}
    for line in output.splitlines():
        if line.startswith("MEASURE "):
            _, key, name = line.split()
            cells[key] = name
    geometry = {}
    for key in devices:
        if key not in cells:
            raise LayoutError(f"magic drew no cell for device {key}, see {workdir / 'measure.log'}")
        path = workdir / f"{cells[key]}.mag"
        if not path.is_file():
            raise LayoutError(f"magic wrote no {path}")
        geometry[key] = {"cell": cells[key], "layers": read_mag(path)}
    return geometry


def place(script, cell, name, x, y):
    script.append(f"getcell {cell} child 0 0 parent {um(x)} {um(y)}")
    script.append(f"identify {name}")


def output_paths(build):
    return {
        "script": build / "layout" / f"{CELL}.tcl",
        "gds": build / "gds" / f"{CELL}.gds",
        "mag": build / "mag" / f"{CELL}.mag",
        "lef": build / "lef" / f"{CELL}.lef",
    }


def choose_x(target, points, ranges, clearance, mirror=None, step=0.05):
    """The x nearest target that keeps clearance from points and stays out of ranges.

    With mirror set, the reflection of x about mirror must be clear as well.
    """
    def clear(x):
        return all(abs(x - point) >= clearance - 1e-6 for point in points) and \
            all(not (low - clearance / 2 < x < high + clearance / 2) for low, high in ranges)

    for count in range(4000):
        for x in (snap(target + count * step), snap(target - count * step)):
            if not clear(x):
                continue
            if mirror is None:
                return x
            image = snap(2 * mirror - x)
            if clear(image) and abs(image - x) >= clearance - 1e-6:
                return x
    raise LayoutError(f"no free riser position near x = {target:.2f} um")


def draw(script, data, workdir, say=print):
    """Append the whole comparator to script and return its outline."""
    from auric.layout import caps, clocks, decap, latch, switches

    canvas = Canvas(script)
    caps.counts(data)
    wanted = switches.devices(data)
    wanted.update(decap.devices(data))
    wanted.update(clocks.devices(data))
    unit_w, unit_l = data["capacitor"]["unit_w"], data["capacitor"]["unit_l"]
    wanted["unit"] = ("sky130_fd_pr__cap_mim_m3_1", {"w": unit_w, "l": unit_l, "nx": 1, "ny": 1})
    geometry = measure(wanted, workdir)
    for key, (generator, params) in wanted.items():
        words = " ".join(f"{name} {value}" for name, value in params.items())
        script.append(f"set cell [magic::gencell_makecell sky130::{generator} {words}]")
        script.append(f'if {{$cell ne "{geometry[key]["cell"]}"}} {{error "generator drew $cell for {key}"}}')
    array = caps.CapArray(data, caps.Unit(geometry["unit"]), snap)
    block = switches.SwitchBlock(data, geometry, snap)
    common = decap.CommonMode(geometry, snap)
    gates = clocks.ClockGates(geometry, snap)

    # Size the latch block once to learn its outline
    trial = latch.draw([], data, 0.0, 0.0)
    latch_width, latch_height = trial["width"], trial["height"]

    # Centre the blocks on one axis, the top-plate switches of the row on it
    array.layout(0.0, 0.0)
    reach = max(block.axis, block.row_width - block.axis) + common.reserve
    width = max(array.width, 2 * reach, latch_width)
    centre = snap(width / 2)
    array.layout(snap(centre - array.width / 2), 0.0)
    row_left = snap(centre - block.axis)
    latch_left = snap(centre - latch_width / 2)
    left = min(array.x_left, centre - reach, latch_left)
    right = max(array.x_right, centre + reach, latch_left + latch_width)
    say(f"layout: array {array.columns} x 4 units, {len(block.fingers)} switch fingers")

    # Put each clock's gates under the switches it drives
    gates_y = snap(latch_height + GATE_SPACE)
    places = {clock: row_left + (block.place_of([first])[1] + block.place_of([second])[0]) / 2
              for clock, (first, second) in clocks.PLACES.items()}
    outputs = gates.layout(places, gates_y)
    n_clocks, p_clocks = (set(found) for found in zip(*switches.CLOCKS.values()))
    sides = {net: [side for side, found in (("n", n_clocks), ("p", p_clocks)) if net in found] for net in outputs}
    feeds = [(side, net, x) for net, x in outputs.items() for side in sides[net]]
    crossing = [x for net, x in outputs.items() if "n" in sides[net]]

    # Keep the top-plate trunks apart and clear of the clock risers, as near the reset switches as that allows
    resets = [x for net, x, _, _ in block.terminals() if net == "xp"]
    target = min(row_left + sum(resets) / len(resets), centre - TRUNK_APART / 2)
    step = choose_x(target, crossing, [], TRUNK_CLEAR, mirror=centre)
    trunks = {"xp": step, "xn": snap(2 * centre - step)}

    # Draw the latch block at the bottom, its inputs rising under the trunks
    pins = latch.draw(script, data, latch_left, 0.0, lift=snap(centre - trunks["xp"]))["pins"]
    missing = [net for net in ("xp", "xn", "vdd", "vss") if net not in pins]
    if missing:
        raise LayoutError(f"latch block gives no pin for {', '.join(missing)}")
    pin_x = {net: snap(pins[net][1]) for net in pins}
    pin_layer = {net: metal(pins[net][0]) for net in pins}
    top_of_latch = snap(latch_height)
    supply_x = {"vss": snap(min(pin_x["vss"], left + SUPPLY_INSET)),
                "vdd": snap(max(pin_x["vdd"], right - SUPPLY_INSET))}

    # Place the bottom-plate risers in mirror pairs, clear of the clock risers and the trunks
    long_feeds = crossing + [supply_x["vss"]] + list(trunks.values())
    exits = {}
    for net, image in (("cip", "cin"), ("crp", "crn")):
        low, high = block.span(net)
        target = row_left + (low + high) / 2
        exits[net] = choose_x(target, long_feeds + list(exits.values()), array.blocked_exits(),
                              EXIT_CLEAR, mirror=centre)
        exits[image] = snap(2 * centre - exits[net])
    links = {net: [x] for net, x in exits.items()}
    for net, x in trunks.items():
        links[net] = [x]
    for net in ("inp", "refn"):
        links[net] = [left]
    for net in ("inn", "refp"):
        links[net] = [right]

    # Run vcm to both edges to load xp and xn alike
    links["vcm"] = [left, right]

    # Bring vcmb to the link at the left edge and to the capacitor riser in the middle
    strips = common.place_link(row_left)
    low, high = common.decap_span(centre)
    busy = long_feeds + list(exits.values())
    vcmb_x = choose_x(centre, busy, array.blocked_exits(), switches.RISER_CLEAR + 0.3)
    if not low <= vcmb_x <= high:
        raise LayoutError(f"no free vcmb riser over the decoupling gate bar near x = {centre:.2f} um")
    links["vcmb"] = [strips["vcmb"], vcmb_x]

    # Stack the switch rows and the array above the clock gates
    block.layout(row_left, gates_y + gates.height, links, (left, right), feeds)
    array.layout(array.x_left, block.y_top)
    channel_y = snap(top_of_latch + 0.3)
    jog_y = snap(array.y_exit + JOG)
    spines = array.plan_top_plates(trunks)
    labels = []
    array.draw(canvas, script, exits, jog_y, place)
    block.draw(canvas, script, place, supply_x, (left, right), labels)

    # Raise the bottom plates to the array exits
    for net, x in exits.items():
        y = block.gap_y[block.track_of[net]]
        canvas.via("via2", x, y)
        canvas.rect("metal3", x - switches.RISER / 2, y - 0.2, x + switches.RISER / 2, array.y_exit)

    # Run each top-plate trunk from the latch input up past its reset switch to the array
    for net, x in trunks.items():
        pin = pin_x[net]
        extend_pin(canvas, pin_layer[net], pin, top_of_latch)
        canvas.stack(pin_layer[net], "metal4", pin, channel_y)
        canvas.rect("metal4", min(pin, x) - 0.245, channel_y - 0.245, max(pin, x) + 0.245, channel_y + 0.245)
        canvas.rect("metal4", x - 0.15, channel_y, x + 0.15, jog_y + 0.15)
        canvas.stack("metal2", "metal4", x, block.gap_y[block.track_of[net]])
        canvas.rect("metal4", min(x, spines[net]) - 0.15, jog_y - 0.15, max(x, spines[net]) + 0.15, jog_y + 0.15)

    # Carry the supplies from the latch pins out to their risers
    for net in ("vdd", "vss"):
        pin, x = pin_x[net], supply_x[net]
        layer = pin_layer[net]
        extend_pin(canvas, layer, pin, top_of_latch)
        canvas.stack(layer, "metal2", pin, channel_y)
        canvas.rect("metal2", min(pin, x) - 0.15, channel_y - 0.15, max(pin, x) + 0.15, channel_y + 0.15)
        canvas.stack("metal2", "metal3", x, channel_y)
        reach = block.riser_reach(net)
        top = array.bottom_m3 + 0.4 if net == "vss" else reach + 0.2
        canvas.rect("metal3", x - switches.RISER / 2, channel_y - 0.2, x + switches.RISER / 2, top)
        canvas.via("via2", x, reach)
        canvas.via("via1", x, reach)

    # Draw the clock gates and lift each output to its lines
    gates.draw(canvas, script, place, block.turn_y, block.ntap_y)
    for net, x in outputs.items():
        heights = {side: block.landing(side, net, x) for side in sides[net]}
        canvas.via("via2", x, block.turn_y)
        wide = max(block.turn_y, heights.get("p", block.turn_y))
        # Fill between via pads that sit too close for the notch between them
        if wide > block.turn_y:
            half = 0.245 if wide - block.turn_y < 0.8 else switches.RISER / 2
            canvas.rect("metal3", x - half, block.turn_y, x + half, wide)
        if "n" in heights:
            canvas.via("via3", x, wide)
            canvas.rect("metal4", x - 0.15, wide, x + 0.15, heights["n"] + 0.2)
            canvas.via("via3", x, heights["n"])
        for y in heights.values():
            canvas.via("via2", x, y)

    # Tie the gate tap to the vss riser
    vss_x = supply_x["vss"]
    canvas.rect("metal1", vss_x - 0.2, gates.tap_y - 0.145, gates.span[0] + 0.3, gates.tap_y + 0.145)
    canvas.via("via1", vss_x, gates.tap_y)
    canvas.rect("metal2", vss_x - 0.16, channel_y, vss_x + 0.16, gates.tap_y)

    # Bring each clock pin in from the nearer edge, under the supply riser on metal2
    turned = {left: 0, right: 0}
    for clock, (y, x) in gates.draw_inputs(canvas).items():
        edge = left if x < centre else right
        turned[edge] += 1
        if edge == left:
            turn = supply_x["vss"] + turned[edge] * CLOCK_TURN
        else:
            turn = supply_x["vdd"] - turned[edge] * CLOCK_TURN
        low, high = min(x, turn), max(x, turn)
        # A clock that passes a top-plate trunk runs on to the mirror image of its far end, so its edges
        # move xp and xn alike
        if any(low < trunk < high for trunk in trunks.values()):
            low, high = min(low, snap(2 * centre - high)), max(high, snap(2 * centre - low))
        canvas.rect("metal3", low - 0.15, y - 0.15, high + 0.15, y + 0.15)
        canvas.via("via2", turn, y)
        canvas.rect("metal2", min(edge, turn), y - 0.15, max(edge, turn), y + 0.15)
        inner = edge + 0.5 if edge == left else edge - 0.5
        labels.append((clock, "metal2", edge, y - 0.15, inner, y + 0.15))

    # Draw the vcm link and the vcmb decoupling capacitor
    common.draw_link(canvas, script, place, block)
    via_y = array.y_exit
    common.draw_decap(canvas, script, place, block, centre, vcmb_x, via_y)
    gap = block.gap_y[block.track_of["vcmb"]]
    canvas.via("via2", vcmb_x, gap)
    canvas.rect("metal3", vcmb_x - switches.RISER / 2, gap - 0.2, vcmb_x + switches.RISER / 2, via_y + 0.2)

    # Label the ports
    for name, layer, x1, y1, x2, y2 in labels:
        canvas.label(name, layer, x1, y1, x2, y2)

    height = array.top_edge
    say(f"layout: latch {latch_width:.2f} x {latch_height:.2f} um, switches {block.row_width:.2f} x "
        f"{block.height:.2f} um, array {array.width:.2f} x {array.height:.2f} um")
    return {"left": left, "right": right, "width": snap(right - left), "height": snap(height),
            "pins": {name: (layer, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
                     for name, layer, x1, y1, x2, y2 in labels}}


def metal(name):
    """Magic layer name for met1 to met4 or metal1 to metal4."""
    number = name.removeprefix("metal").removeprefix("met")
    layer = f"metal{number}"
    if layer not in STACK:
        raise LayoutError(f"latch pin on unknown layer {name}")
    return layer


def extend_pin(canvas, layer, x, top):
    canvas.rect(layer, x - 0.15, top - 0.1, x + 0.15, top + PIN_REACH)


def write_script(data, build, say=print):
    paths = output_paths(build)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    say("layout: measuring generator devices")
    script = ["drc off", "snap internal", f"cellname create {CELL}", f"load {CELL}"]
    summary = draw(script, data, build / "layout" / "devices", say)
    script.append("select top cell")
    for index, name in enumerate(PORTS, start=1):
        script.append(f"port {name} index {index}")
    script += [
        f"cd {paths['mag'].parent}",
        "writeall force",
        f"gds write {paths['gds']}",
        f"lef write {paths['lef']}",
        'puts "LAYOUT DONE"',
        "quit -noprompt",
    ]
    paths["script"].write_text("\n".join(script) + "\n")
    return paths, summary


LEF_HEADER = "# Generated by Magic lef write from python3 -m auric.layout; do not edit.\n"


def build_layout(sizing_path=None, build=BUILD, say=print):
    data = sizing.load(sizing_path) if sizing_path else sizing.load()
    build = Path(build)
    paths, summary = write_script(data, build, say)
    for key in ("gds", "mag", "lef"):
        if paths[key].exists():
            paths[key].unlink()
    say(f"layout: wrote {paths['script']}")
    say("layout: running magic")
    log = paths["script"].with_suffix(".log")
    output = run_magic(paths["script"], log, paths["script"].parent)
    if "LAYOUT DONE" not in output:
        raise LayoutError(f"magic stopped before the end of {paths['script']}, see {log}")
    for key in ("gds", "mag", "lef"):
        if not paths[key].is_file() or paths[key].stat().st_size == 0:
            raise LayoutError(f"magic did not write {paths[key]}, see {log}")
        say(f"layout: wrote {paths[key]}")

    # Mark the LEF as generated, because a copy of it is committed
    lef = paths["lef"].read_text()
    paths["lef"].write_text(LEF_HEADER + lef)

    # Check the port order and read the outline back from the LEF
    found = read_ports(paths["mag"])
    if found != list(PORTS):
        raise LayoutError(f"ports of {paths['mag']} are {' '.join(found)}, expected {' '.join(PORTS)}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", paths["lef"].read_text(), re.MULTILINE)
    if not size:
        raise LayoutError(f"no SIZE line in {paths['lef']}")
    summary["width"], summary["height"] = float(size.group(1)), float(size.group(2))
    width, height = summary["width"], summary["height"]
    say(f"layout: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return paths, summary


def read_ports(mag_path):
    """Port names of a .mag file in index order."""
    found = {}
    lines = Path(mag_path).read_text().splitlines()
    for line, following in zip(lines, lines[1:]):
        match = re.match(r"port (\d+) ", following)
        if line.startswith(("flabel", "rlabel")) and match:
            found[int(match.group(1))] = line.split()[-1]
    return [found[index] for index in sorted(found)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric layout",
                                     description="Draw the comparator layout with Magic.")
    parser.add_argument("--sizing", help="sizing file (default designs/comparator/sizing.toml)")
    parser.add_argument("--build", default=str(BUILD), help="output folder (default build/)")
    options = parser.parse_args(argv)
    try:
        build_layout(options.sizing, Path(options.build))
    except (LayoutError, sizing.SizingError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    return 0
