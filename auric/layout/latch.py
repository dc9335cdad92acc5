"""Latch block layout"""

from dataclasses import dataclass, field

from auric.sizing import lookup

GRID = 0.005

# one-finger generator device, measured from Magic's sky130 cells (um)
GATE_OFFSET = {"nfet": 0.155, "pfet": 0.18}
PAD_GAP = {"nfet": 0.19, "pfet": 0.235}
PAD_HEIGHT = 0.17
CONTACT_SHIFT = 0.145
DIFF_MARGIN = 0.29

# side columns, rails and pins (um)
N_BOTTOM = 0.8
COLUMN_SPACE = 0.35
TAP_WIDTH = 0.29
TAP_CLEARANCE = 0.35
TRACK_PITCH = 0.65
STUB_WIDTH = 0.3
EDGE = 2.7
OUTER_X = 0.35
CLOCK_ROWS = 4
CLOCK_PITCH = 0.8
CLOCK_EDGE = 0.8
SUPPLY_X = 1.95

# input pair and StrongARM core (um)
FINGER_SPACE = 0.27
PAIR_BOTTOM = 1.2
INPUT_PITCH = 1.0
DEVICE_SPACE = 0.27
CROSS_PITCH = 0.9
ROW_WIDTH = 0.14
SPINE_CLEAR = 0.8
RAIL_CLEAR = 0.6
WELL_SPACE = 0.52
QUAD_PITCH = 0.33

PINS_UP = ("xp", "xn", "vdd", "vss")
OUTPUTS = ("q", "qb")
NFET_MIN_W = 0.42


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def size(sizing, dotted):
    return lookup(sizing, dotted)


def finger_pattern(count_p, count_n):
    """Palindrome of A (xp) and B (xn) fingers, so both centroids sit in the middle."""
    if count_p < 1 or count_n < 1:
        raise ValueError("the input pair needs at least one finger a side")
    if count_p % 2 and count_n % 2:
        raise ValueError(f"{count_p} + {count_n} input fingers have no common centroid in one row, "
                         "make one of the counts even")
    half = []
    remaining = {"A": count_p // 2, "B": count_n // 2}
    letter = "A"
    while remaining["A"] or remaining["B"]:
        if not remaining[letter]:
            letter = "B" if letter == "A" else "A"
        half.append(letter)
        remaining[letter] -= 1
        if len(half) % 2:
            letter = "B" if letter == "A" else "A"
    middle = ["A"] if count_p % 2 else ["B"] if count_n % 2 else []
    return "".join(half + middle + half[::-1])


@dataclass
class Device:
    x: float
    bottom: float
    top: float
    length: float
    kind: str
    gate: str

    def column(self, side):
        return snap(self.x + side * (self.length / 2 + CONTACT_SHIFT))

    @property
    def pad(self):
        gap = PAD_GAP[self.kind]
        if self.gate == "top":
            return snap(self.top + gap), snap(self.top + gap + PAD_HEIGHT)
        return snap(self.bottom - gap - PAD_HEIGHT), snap(self.bottom - gap)

    @property
    def pad_y(self):
        low, high = self.pad
        return snap((low + high) / 2)


@dataclass
class Column:
    """An n device and a p device sharing one gate."""
    name: str
    gate: str
    drain: int
    n: tuple = None
    p: tuple = None
    p_name: str = None
    x: float = 0.0
    output: float = 0.0
    devices: tuple = field(default=(None, None))

    @property
    def names(self):
        if self.p_name:
            return self.name, self.p_name
        if self.n and self.p:
            return self.name + "n", self.name + "p"
        return self.name, self.name

    @property
    def length(self):
        return max(device[2] for device in (self.n, self.p) if device)

    @property
    def half_width(self):
        return self.length / 2 + DIFF_MARGIN

    @property
    def gate_x(self):
        return snap(self.x - self.drain * (self.length / 2 + 0.225))


@dataclass
class Finger:
    letter: str
    name: str
    w: float
    l: float
    offset: float
    drain: int
    pad: float = 0.0

    @property
    def net(self):
        return {"A": "xp", "B": "xn"}.get(self.letter, "vss")

    @property
    def drain_net(self):
        return {"A": "dp", "B": "dn"}.get(self.letter, "vss")

    def strip(self, side):
        return snap(self.offset + side * (self.l / 2 + CONTACT_SHIFT))


class Block:
    """Magic commands for shapes given relative to the block corner."""

    def __init__(self, script, x0, y0):
        self.script = script
        self.x0 = x0
        self.y0 = y0

    def box(self, x1, y1, x2, y2):
        xa, xb = sorted((x1, x2))
        ya, yb = sorted((y1, y2))
        self.script.append(f"box values {snap(self.x0 + xa)}um {snap(self.y0 + ya)}um "
                           f"{snap(self.x0 + xb)}um {snap(self.y0 + yb)}um")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.script.append(f"paint {layer}")

    def square(self, layer, x, y, half):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def label(self, text, layer, x, y, port=False):
        self.box(x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        self.script.append(f"label {text} c {layer}")
        if port:
            self.script.append("port make")

    def device(self, name, model, w, l, x, bottom, gate, strips=True):
        kind = "pfet" if model.startswith("pfet") else "nfet"
        offset = GATE_OFFSET[kind] if gate == "top" else -GATE_OFFSET[kind]
        origin = snap(bottom + w / 2 + offset)
        top_contact, bottom_contact = (1, 0) if gate == "top" else (0, 1)
        vias = "" if strips else " viasrc 0 viadrn 0"
        self.script.append(
            f"latch_device {name} sky130_fd_pr__{model} {snap(self.x0 + x)} {snap(self.y0 + origin)} "
            f"{{w {w} l {l} nf 1 guard 0 topc {top_contact} botc {bottom_contact} "
            f"full_metal 1 viagate 0{vias}}}")
        return Device(x, bottom, snap(bottom + w), l, kind, gate)

    def mcon(self, x, y, half_x=0.16, half_y=0.16):
        self.square("locali", x, y, 0.085)
        self.square("viali", x, y, 0.085)
        self.paint("metal1", x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y):
        self.square("metal1", x, y, 0.16)
        self.square("via1", x, y, 0.13)
        self.square("metal2", x, y, 0.16)

    def via2(self, x, y):
        self.square("metal2", x, y, 0.185)
        self.square("via2", x, y, 0.14)
        self.square("metal3", x, y, 0.165)

    def via3(self, x, y):
        self.paint("metal3", x - 0.19, y - 0.165, x + 0.19, y + 0.165)
        self.square("via3", x, y, 0.16)
        self.square("metal4", x, y, 0.17)

    def tap(self, tap, contact, x1, y1, x2, y2):
        self.paint(tap, x1, y1, x2, y2)
        if x2 - x1 > y2 - y1:
            self.paint(contact, x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06)
        else:
            self.paint(contact, x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12)
        self.paint("locali", x1, y1, x2, y2)


def tcl_procedures(script):
    # Generate each device size once, then place copies by the device origin
    script.extend([
        "proc latch_device {name type x y params} {",
        "    global latch_cells",
        "    set key \"$type $params\"",
        "    if {![info exists latch_cells($key)]} {",
        "        box values 0 0 0 0",
        "        magic::gencell sky130::$type latch_scratch {*}$params",
        "        set latch_cells($key) [instance list celldef latch_scratch]",
        "        select cell latch_scratch",
        "        delete",
        "    }",
        "    box values 0 0 0 0",
        "    getcell $latch_cells($key) child 0 0 parent ${x}um ${y}um",
        "    identify $name",
        "}",
    ])


# Names of the two halves of the core, p side on the left
SIDES = {
    -1: {"out": "op", "cross": "mcnp", "cross_p": "mcpp", "reset": "mrop", "reset_d": "mrdp", "tail": "mtailp"},
    1: {"out": "on", "cross": "mcnn", "cross_p": "mcpn", "reset": "mron", "reset_d": "mrdn", "tail": "mtailn"},
}


class LatchLayout:
    def __init__(self, block, sizing, lift=None):
        self.block = block
        self.lift = lift
        get = lambda key: size(sizing, key)
        self.first = (get("clock.first.wn"), get("clock.first.wp"), get("clock.first.l"))
        self.second = (get("clock.second.wn"), get("clock.second.wp"), get("clock.second.l"))
        self.tail = (get("latch.tail.w"), get("latch.tail.l"))
        self.input_p = (get("latch.input_p.w"), get("latch.input_p.l"), get("latch.input_p.fingers"))
        self.input_n = (get("latch.input_n.w"), get("latch.input_n.l"), get("latch.input_n.fingers"))
        self.cross_n = (get("latch.cross_n.w"), get("latch.cross_n.l"))
        self.cross_p = (get("latch.cross_p.w"), get("latch.cross_p.l"))
        self.reset = (get("latch.reset_p.w"), get("latch.reset_p.l"))
        self.nand_n = (get("sr.nand_n.w"), get("sr.nand_n.l"))
        self.nand_p = (get("sr.nand_p.w"), get("sr.nand_p.l"))
        self.driver = (get("output.wn"), get("output.wp"), get("output.l"))
        self.buffer = (get("buffer.wn"), get("buffer.wp"), get("buffer.l"))
        self.pattern = finger_pattern(self.input_p[2], self.input_n[2])
        self.pins = {}
        self.outputs = {}

    def columns(self):
        first_wn, first_wp, first_l = self.first
        second_wn, second_wp, second_l = self.second

        def gate_pair(clock, middle, output):
            return [
                Column(f"g{output}a", clock, 1, n=("nfet_01v8", first_wn, first_l, "vss", middle),
                       p=("pfet_01v8", first_wp, first_l, "vdd", middle)),
                Column(f"g{output}b", middle, 1, n=("nfet_01v8", second_wn, second_l, "vss", output),
                       p=("pfet_01v8", second_wp, second_l, "vdd", output)),
            ]

        # Gates of clkl beside the core, the left list from the outside in
        left = []
        right = gate_pair("clkl", "slb", "sl")
        return left, right

    def logic(self):
        """Buffers, SR latch and output drivers of each side, from the axis outward."""
        buffer_wn, buffer_wp, buffer_l = self.buffer
        nand_nw, nand_nl = self.nand_n
        nand_pw, nand_pl = self.nand_p
        driver_wn, driver_wp, driver_l = self.driver

        def inverter(name, gate, output, wn, wp, l, side):
            return Column(name, gate, side, n=("nfet_01v8", wn, l, "vss", output),
                          p=("pfet_01v8", wp, l, "vdd", output))

        cells = {}
        for side, (out, buffered, delayed, first, second, latch, node, other, driver, port) in (
                (-1, ("op", "opb", "opd", "mnb2", "mnb1", "qbi", "nb", "qi", "gq", "q")),
                (1, ("on", "onb", "ond", "mnq2", "mnq1", "qi", "nq", "qbi", "gqb", "qb"))):
            p_first, p_second = ("mpb1", "mpb2") if side < 0 else ("mpq1", "mpq2")
            name = "gb" + out[1]
            cells[side] = [
                inverter(name, out, buffered, buffer_wn, buffer_wp, buffer_l, side),
                inverter(name + "d", buffered, delayed, buffer_wn, buffer_wp, buffer_l, side),
                Column(first, delayed, side, n=("nfet_01v8", nand_nw, nand_nl, "vss", node),
                       p=("pfet_01v8", nand_pw, nand_pl, "vdd", latch), p_name=p_first),
                Column(second, other, side, n=("nfet_01v8", nand_nw, nand_nl, node, latch),
                       p=("pfet_01v8", nand_pw, nand_pl, "vdd", latch), p_name=p_second),
                inverter(driver, latch, port, driver_wn, driver_wp, driver_l, side),
            ]
        return cells

    # Plan

    def plan(self):
        self.left, self.right = self.columns()
        self.cells = self.logic()
        self.plan_pair()
        self.plan_core()
        self.plan_logic()
        self.plan_sides()

    def plan_pair(self):
        sizes = {"A": self.input_p, "B": self.input_n}
        letters = "D" + self.pattern + "D"
        counts = {"A": 0, "B": 0, "D": 0}
        fingers = []
        x = 0.0
        for index, letter in enumerate(letters):
            w, l, _ = sizes[letter if letter != "D" else self.pattern[0]]
            if fingers:
                x = snap(x + fingers[-1].l / 2 + DIFF_MARGIN + FINGER_SPACE + l / 2 + DIFF_MARGIN)
            counts[letter] += 1
            name = {"A": "minp", "B": "minn", "D": "mdummy"}[letter] + f"_{counts[letter]}"
            fingers.append(Finger(letter, name, w, l, x, 1))
        middle = snap((fingers[0].offset + fingers[-1].offset) / 2)
        for finger in fingers:
            finger.offset = snap(finger.offset - middle)

        # Face each drain to a drain of its own side, or else inward to a tail contact
        for index in range(1, len(fingers) - 1):
            finger = fingers[index]
            if fingers[index + 1].letter == finger.letter:
                finger.drain = 1
            elif fingers[index - 1].letter == finger.letter:
                finger.drain = -1
            else:
                finger.drain = -1 if finger.offset > 1e-6 else 1
        self.fingers = fingers
        live = fingers[1:-1]

        # Centre the fingers on one line so both centroids share it
        widths = [finger.w for finger in live]
        self.finger_center = snap(PAIR_BOTTOM + max(widths) / 2)
        self.tail_y = snap(PAIR_BOTTOM - 0.335)
        low = snap(self.finger_center - min(widths) / 2)
        high = snap(self.finger_center + min(widths) / 2)
        self.exit_y = snap(high - 0.16)
        self.drain_y = {"dp": snap(self.exit_y - 0.42)}
        self.drain_y["dn"] = snap(max(min(low + 0.35, self.drain_y["dp"] - 0.45), low + 0.005))
        if self.drain_y["dp"] - self.drain_y["dn"] < 0.4:
            raise ValueError("the input fingers are too narrow for the dp and dn rows, widen latch.input_p.w "
                             "or latch.input_n.w")
        top = snap(self.finger_center + max(finger.w for finger in fingers) / 2)

        # Ring over the gate pads, input rows on it
        self.ring_top = snap(top + 0.66)
        self.input_rows = (snap(top + 0.6), snap(top + 0.6 + INPUT_PITCH))
        edge = fingers[-1].offset + fingers[-1].l / 2 + DIFF_MARGIN
        self.ring_half = snap(edge + TAP_CLEARANCE + TAP_WIDTH)

        # Input rows cross between the middle fingers
        offsets = [finger.offset for finger in live]
        right = min(offset for offset in offsets if offset > 1e-6)
        left = max(offset for offset in offsets if offset < right - 1e-6)
        self.input_cross = snap((left + right) / 2)

    def plan_core(self):
        _, cross_nl = self.cross_n
        cross_pw, cross_pl = self.cross_p
        reset_w, reset_l = self.reset
        reset_half = reset_l / 2 + DIFF_MARGIN
        cross_half = cross_pl / 2 + DIFF_MARGIN

        # dp and dn rise through mirrored gaps beside the middle fingers, where each passes one xp and one
        # xn riser, so that their swing kicks both inputs alike
        live = self.fingers[1:-1]
        gaps = sorted(snap((a.offset + b.offset) / 2) for a, b in zip(live, live[1:]))
        # A longer cross gate pulls the spine in, and the spine must still land on an output reset drain
        # and no exit may take a gap where a pair of joined gates has its riser
        lowest = DEVICE_SPACE / 2 + reset_half + reset_l / 2 + CONTACT_SHIFT - ROW_WIDTH
        joined = {snap((a.offset + b.offset) / 2) for a, b in zip(live, live[1:]) if a.letter == b.letter}
        self.exit_x = min(gap for gap in gaps
                          if gap > 1.0 and gap - cross_nl - 2 * CONTACT_SHIFT > lowest and gap not in joined)
        strips = [finger.strip(finger.drain) for finger in live if finger.drain_net == "dn"]
        self.dn_exit = min(strips, key=lambda x: (abs(x - self.exit_x), x))
        self.cross_x = snap(self.exit_x - cross_nl / 2 - CONTACT_SHIFT)
        self.spine_x = snap(self.cross_x - cross_nl / 2 - CONTACT_SHIFT)

        # Output resets between the spines, drain resets in a well beside the n cross pair
        self.reset_x = snap(max(DEVICE_SPACE / 2 + reset_half, self.spine_x - reset_l / 2 - CONTACT_SHIFT))
        self.cross_p_x = snap(self.reset_x + reset_half + DEVICE_SPACE + cross_half)
        self.reset_d_x = snap(self.cross_x + cross_nl / 2 + DIFF_MARGIN + WELL_SPACE + reset_half)
        self.reset_strap = snap(self.reset_d_x + reset_l / 2 + CONTACT_SHIFT + 0.4)

        # n row, crossing rows and p row
        self.n_bottom = snap(self.input_rows[1] + 0.4)
        self.n_top = snap(self.n_bottom + self.cross_n[0])
        self.cross_rows = {"op": snap(self.n_top + 0.41), "on": snap(self.n_top + 0.41 + CROSS_PITCH)}
        self.p_bottom = snap(self.cross_rows["on"] + 0.335)
        self.p_top = snap(self.p_bottom + max(cross_pw, reset_w))
        self.cross_contact = snap(self.spine_x - 0.4)
        self.sl_row = (snap(self.p_top + 0.25), snap(self.p_top + 0.42))
        self.sl_x = snap(self.cross_p_x + cross_pl / 2 + CONTACT_SHIFT + 0.115 + 0.14 + 0.16)
        self.sl_y = snap(self.p_top - 0.25)
        self.rail_y = snap(self.p_top + 0.55)

        # Tail halves beside the ring
        tail_half = snap(self.tail[0] / 2)
        if tail_half < NFET_MIN_W:
            raise ValueError(f"latch.tail.w = {self.tail[0]} cannot be split into two legal halves")
        self.tail_half = tail_half
        self.tail_x = snap(self.ring_half + TAP_CLEARANCE + self.tail[1] / 2 + DIFF_MARGIN)
        self.core_half = snap(max(self.tail_x + self.tail[1] / 2 + DIFF_MARGIN, self.reset_strap + 0.5))

    def plan_logic(self):
        wp = max(column.p[1] for cells in self.cells.values() for column in cells)
        wn = max(column.n[1] for cells in self.cells.values() for column in cells)
        self.logic_p = snap(self.rail_y + 0.7)
        self.logic_top = snap(self.logic_p + wp)
        self.gate_y = snap(self.logic_p + wp + 0.51)
        self.logic_n = snap(self.logic_p + wp + 0.975)
        self.logic_tap = snap(self.logic_n + wn + 0.3)
        self.quad_rows = (snap(self.gate_y + 0.55 + 2 * QUAD_PITCH), snap(self.gate_y + 0.55))

        # From the op and on risers outward
        for side, cells in self.cells.items():
            x = None
            for cell in cells:
                half = cell.half_width
                if x is None:
                    x = snap(self.spine_x + SPINE_CLEAR + cell.length / 2 + CONTACT_SHIFT)
                else:
                    x = snap(x + previous + COLUMN_SPACE + half)
                cell.x = snap(side * x)
                previous = half
        self.logic_half = snap(x + previous + 0.5)

    def plan_sides(self):
        # Side columns clear of the clock stubs beside the ring
        self.stub_side = -1
        inner = max(self.core_half, self.logic_half)
        if any(column.p[4] in PINS_UP for column in self.left + self.right):
            inner = max(inner, self.ring_half + CLOCK_EDGE + (CLOCK_ROWS - 1) * CLOCK_PITCH + 0.5)
        reach = []
        for columns, side in ((self.left[::-1], -1), (self.right, 1)):
            x = inner + COLUMN_SPACE
            previous = 0.0
            for index, column in enumerate(columns):
                x = snap(x + previous + (COLUMN_SPACE if index else 0.0) + column.half_width)
                column.x = snap(side * x)
                previous = column.half_width
            reach.append(x)
        half = snap(max(max(reach) + EDGE, inner + EDGE))
        self.center = half
        self.width = snap(2 * half)
        for column in self.left + self.right:
            column.x = snap(self.center + column.x)
        for cells in self.cells.values():
            for cell in cells:
                cell.x = snap(self.center + cell.x)
        self.ring_left = snap(self.center - self.ring_half)
        self.ring_right = snap(self.center + self.ring_half)

        # Side columns: n devices on the vss rail, p devices under the vdd rail
        self.side_n_top = snap(N_BOTTOM + max((column.n[1] for column in self.left + self.right), default=1.0))
        self.jog_y = snap(self.side_n_top + 0.8)
        self.sl_track = snap(self.jog_y + 0.5)

        # Clock rows over the vdd rail
        self.outer_y = (snap(self.p_top + 0.05), snap(self.p_top + 0.05 + TRACK_PITCH))
        self.shield_y = snap(self.outer_y[1] + TRACK_PITCH)
        self.clock_y = [snap(self.shield_y + (index + 1) * TRACK_PITCH) for index in range(CLOCK_ROWS)]
        self.vss_y = snap(self.logic_tap + TAP_WIDTH / 2)
        self.height = snap(max(self.clock_y[-1] + 0.465, self.logic_tap + TAP_WIDTH + 0.3))

    # Input pair

    def draw_pair(self):
        block, center = self.block, self.center
        half = ROW_WIDTH / 2
        rows = {}
        tails = []
        self.risers = {}
        for finger in self.fingers:
            x = snap(center + finger.offset)
            bottom = snap(self.finger_center - finger.w / 2)
            device = block.device(finger.name, "nfet_01v8_lvt", finger.w, finger.l, x, bottom, "top", strips=False)

            # Tie every dummy terminal to the ring and the rail
            if finger.letter == "D":
                block.paint("locali", x - 0.085, device.pad[0], x + 0.085, self.ring_top + 0.1)
                for side in (-1, 1):
                    column = device.column(side)
                    block.paint("locali", column - 0.085, 0.3, column + 0.085, device.bottom)
                continue

            # Drain to its row, source to the tail row
            finger.pad = device.pad_y
            drain = snap(center + finger.strip(finger.drain))
            rows.setdefault(finger.drain_net, []).append(drain)
            block.mcon(drain, self.drain_y[finger.drain_net], 0.145, 0.115)
            source = snap(center + finger.strip(-finger.drain))
            block.paint("locali", source - 0.085, self.tail_y - 0.085, source + 0.085, device.bottom)
            tails.append(source)

        # Neighbouring gates of one input joined on poly, one riser each
        runs = []
        for finger in self.fingers[1:-1]:
            if runs and runs[-1][-1].letter == finger.letter:
                runs[-1].append(finger)
            else:
                runs.append([finger])
        for run in runs:
            first, last = run[0], run[-1]
            x = snap(center + (first.offset + last.offset) / 2)
            net, y = first.net, self.input_y(first.net, x)
            contact = first.pad
            if len(run) > 1:
                top = snap(self.finger_center + first.w / 2)
                contact = snap(top + 0.335)
                block.paint("poly", center + first.offset - 0.165, top + 0.11, center + last.offset + 0.165, top + 0.44)
                block.paint("poly", x - 0.165, contact - 0.165, x + 0.165, contact + 0.165)
                block.paint("locali", x - 0.165, contact - 0.085, x + 0.165, contact + 0.085)
                block.square("polycont", x, contact, 0.085)
            block.mcon(x, contact, 0.13, 0.145)
            block.paint("metal1", x - 0.13, contact, x + 0.13, y)
            block.via1(x, y)
            block.label(net, "metal1", x, contact)
            self.risers.setdefault(net, []).append(x)

        # The dn row runs as far as the dp row so that both cross the same gates and tail contacts
        reach = max(abs(x - center) for x in rows["dp"]) - 0.23
        rows["dn"] += [snap(center - reach), snap(center + reach)]
        for net, xs in rows.items():
            y = self.drain_y[net]
            block.paint("metal1", min(xs) - 0.145, y - half, max(xs) + 0.145, y + half)

        # Tail row under the fingers
        block.paint("locali", min(tails) - 0.085, self.tail_y - 0.085, max(tails) + 0.085, self.tail_y + 0.085)
        self.tail_ends = {-1: min(tails), 1: max(tails)}
        for x in self.tail_ends.values():
            block.mcon(x, self.tail_y, 0.145, 0.115)

        # Guard ring closed on the rail tap
        left, right = self.ring_left, self.ring_right
        for x in (left, right - TAP_WIDTH):
            block.tap("psubdiff", "psubdiffcont", x, 0.15, x + TAP_WIDTH, self.ring_top)
        block.tap("psubdiff", "psubdiffcont", left, self.ring_top, right, self.ring_top + TAP_WIDTH)
        block.label("vss", "locali", (left + right) / 2, self.ring_top + TAP_WIDTH / 2)

        # dp up from its row, dn from the top of a contact over the dp row
        x = snap(center - self.exit_x)
        block.paint("metal1", x - 0.115, self.drain_y["dp"], x + 0.115, self.n_bottom)
        for drain in rows["dp"]:
            if abs(drain - x) < 0.5:
                block.paint("metal1", min(drain, x) - 0.115, self.drain_y["dp"] - 0.115, max(drain, x) + 0.115,
                            self.drain_y["dp"] + 0.115)
        contact, x = snap(center + self.dn_exit), snap(center + self.exit_x)
        block.mcon(contact, self.exit_y, 0.115, 0.145)
        block.paint("metal1", min(contact, x) - 0.115, self.exit_y - 0.145, max(contact, x) + 0.115,
                    self.exit_y + 0.145)
        block.paint("metal1", x - 0.115, self.exit_y, x + 0.115, self.n_bottom)

    def input_y(self, net, x):
        left = x < self.center + self.input_cross + 1e-6
        low, high = self.input_rows
        return low if (net == "xp") == left else high

    def draw_inputs(self):
        """Join the gate risers on two rows that trade places between the middle fingers.

        xp runs on the lower row left of the crossing and xn on the lower row right of it, so the
        risers of both inputs reach either row. xn bridges over xp on metal3 at the crossing.
        """
        block = self.block
        low, high = self.input_rows
        middle = snap((low + high) / 2)
        cross = snap(self.center + self.input_cross)
        risers = self.risers

        # Exits at the ring edges, or where the level above wants its input lines
        if self.lift is None:
            exit_p, exit_n = snap(self.ring_left - 0.15), snap(self.ring_right + 0.15)
        else:
            if not 0.0 < self.lift <= self.ring_half - 0.15:
                raise ValueError(f"the inputs cannot rise {self.lift} um from the block axis, "
                                 f"the input rows end {self.ring_half - 0.15} um out")
            exit_p, exit_n = snap(self.center - self.lift), snap(self.center + self.lift)

        # Lower rows reaching as far out on both sides, each over one riser of the other input
        outer = max(self.center - exit_p, self.center - min(risers["xp"]), max(risers["xn"]) - self.center)
        row_p, row_n = snap(self.center - outer), snap(self.center + outer)

        # xp turning up at the crossing
        turn = snap(cross)
        block.paint("metal2", row_p - 0.15, low - 0.15, turn + 0.15, low + 0.15)
        block.paint("metal2", turn - 0.15, low - 0.15, turn + 0.15, high + 0.15)
        block.paint("metal2", turn - 0.15, high - 0.15, max(risers["xp"]) + 0.15, high + 0.15)

        # xn bridging down over it, its upper row as long as the image of the xp row
        start, end = snap(cross - 0.5), snap(cross + 0.5)
        reach = min(min(risers["xn"]), snap(2 * cross - max(risers["xp"])))
        block.paint("metal2", reach - 0.15, high - 0.15, start + 0.15, high + 0.15)
        block.paint("metal2", start - 0.15, middle, start + 0.15, high)
        block.via2(start, middle)
        block.paint("metal3", start - 0.15, middle - 0.15, end + 0.15, middle + 0.15)
        block.via2(end, middle)
        block.paint("metal2", end - 0.15, low, end + 0.15, middle)
        block.paint("metal2", end - 0.15, low - 0.15, row_n + 0.15, low + 0.15)

        # Straight up on metal4 to the top of the block
        for net, x in (("xp", exit_p), ("xn", exit_n)):
            block.via2(x, low)
            block.via3(x, low)
            block.square("metal3", x, low, 0.25)
            block.paint("metal4", x - 0.15, low, x + 0.15, self.height)
            self.pins[net] = ("met4", x)

    # StrongARM core

    def draw_core(self):
        block, center = self.block, self.center
        cross_nw, cross_nl = self.cross_n
        cross_pw, cross_pl = self.cross_p
        reset_w, reset_l = self.reset
        reset_bottom = snap(self.p_top - reset_w)
        for side, names in SIDES.items():
            other = SIDES[-side]
            at = lambda offset: snap(center + side * offset)
            n_device = block.device(names["cross"], "nfet_01v8", cross_nw, cross_nl, at(self.cross_x), self.n_bottom,
                                    "top")
            p_device = block.device(names["cross_p"], "pfet_01v8", cross_pw, cross_pl, at(self.cross_p_x),
                                    self.p_bottom, "bottom")
            reset = block.device(names["reset"], "pfet_01v8", reset_w, reset_l, at(self.reset_x), reset_bottom, "top")
            reset_d = block.device(names["reset_d"], "pfet_01v8", reset_w, reset_l, at(self.reset_d_x),
                                   snap(n_device.top - reset_w), "top")

            # Drain spine into the output reset
            spine = at(self.spine_x)
            block.paint("metal1", spine - 0.115, n_device.top, spine + 0.115, reset.bottom)
            jumper = snap((reset.bottom + reset.top) / 2)
            block.paint("metal1", min(p_device.column(-side), reset.column(side)) - 0.115, jumper - 0.115,
                        max(p_device.column(-side), reset.column(side)) + 0.115, jumper + 0.115)

            # Gate along its crossing row, under the own spine
            y = self.cross_rows[other["out"]]
            contact = at(self.cross_contact)
            block.paint("locali", n_device.x - 0.085, n_device.pad[0], n_device.x + 0.085, y + 0.085)
            block.paint("locali", p_device.x - 0.085, y - 0.085, p_device.x + 0.085, p_device.pad[1])
            block.paint("locali", min(p_device.x, contact) - 0.085, y - 0.085, max(p_device.x, contact) + 0.085,
                        y + 0.085)
            block.mcon(contact, y, 0.115, 0.145)
            far = snap(center - side * self.spine_x)
            block.paint("metal1", min(contact, far) - 0.115, y - 0.115, max(contact, far) + 0.115, y + 0.115)

            # Drain node to its reset
            link = snap((reset_d.bottom + reset_d.top) / 2)
            source, node = n_device.column(side), reset_d.column(-side)
            block.paint("metal1", min(source, node) - 0.115, link - 0.115, max(source, node) + 0.115, link + 0.115)
            block.paint("nwell", reset_d.x - reset_l / 2 - DIFF_MARGIN - 0.18, reset_d.bottom - 0.18,
                        reset_d.x + reset_l / 2 + DIFF_MARGIN + 0.18, snap(self.n_top + 0.45))

            # p sources to the vdd rail
            for device, strip in ((p_device, side), (reset, -side)):
                x = device.column(strip)
                block.paint("metal1", x - 0.115, device.top, x + 0.115, self.rail_y + 0.2)
            x, strap = reset_d.column(side), at(self.reset_strap)
            block.paint("metal1", min(x, strap) - 0.115, reset_d.top - 0.055, max(x, strap) + 0.115,
                        reset_d.top + 0.175)
            block.paint("metal1", strap - 0.115, reset_d.top - 0.055, strap + 0.115, self.rail_y + 0.2)

            # Tail half
            tail_x = at(self.tail_x)
            tail = block.device(names["tail"], "nfet_01v8", self.tail_half, self.tail[1], tail_x, N_BOTTOM, "top")
            drain, source = tail.column(-side), tail.column(side)
            block.paint("metal1", source - 0.115, 0.3, source + 0.115, tail.bottom)
            row_end = self.tail_ends[side]
            block.paint("metal1", min(row_end, drain) - 0.115, self.tail_y - 0.115, max(row_end, drain) + 0.115,
                        self.tail_y + 0.115)

            # sl from the tail gate to the drain reset, and up to the reset row
            gate = snap(tail.top + 0.4)
            block.paint("locali", tail_x - 0.085, tail.pad[0], tail_x + 0.085, gate + 0.085)
            block.mcon(tail_x, gate, 0.16, 0.16)
            block.via1(tail_x, gate)
            contact = snap(reset_d.top + 0.6)
            block.paint("metal2", tail_x - 0.15, gate, tail_x + 0.15, contact + 0.15)
            block.paint("locali", reset_d.x - 0.085, reset_d.pad[0], reset_d.x + 0.085, contact + 0.085)
            block.mcon(reset_d.x, contact, 0.16, 0.16)
            block.via1(reset_d.x, contact)
            block.paint("metal2", min(reset_d.x, tail_x) - 0.15, contact - 0.15, max(reset_d.x, tail_x) + 0.15,
                        contact + 0.15)
            end = at(self.sl_x)
            block.paint("metal1", min(end, reset_d.x) - 0.115, contact - 0.115, max(end, reset_d.x) + 0.115,
                        contact + 0.115)
            block.paint("metal1", end - 0.115, contact, end + 0.115, self.sl_y)
            block.paint("locali", end - 0.085, self.sl_y, end + 0.085, self.sl_row[1])
            block.mcon(end, self.sl_y, 0.115, 0.145)

        # sl row over the output resets
        block.paint("locali", center - self.sl_x - 0.085, self.sl_row[0], center + self.sl_x + 0.085, self.sl_row[1])

    def draw_sl_feed(self, column):
        # sl from its clock gate to the n-side riser
        x, target = column.output, snap(self.center + self.tail_x)
        y = self.sl_track
        self.block.via1(x, y)
        self.block.paint("metal2", min(x, target) - 0.15, y - 0.15, max(x, target) + 0.15, y + 0.15)

    # Buffers, SR latch and drivers over the vdd rail

    def draw_logic(self):
        block = self.block
        for side, cells in self.cells.items():
            previous = None
            for cell in cells:
                n_name, p_name = cell.names
                _, wn, ln, n_source, n_drain = cell.n
                _, wp, lp, _, p_drain = cell.p
                p_device = block.device(p_name, "pfet_01v8", wp, lp, cell.x, snap(self.logic_top - wp), "top")
                n_device = block.device(n_name, "nfet_01v8", wn, ln, cell.x, self.logic_n, "bottom")
                cell.devices = (n_device, p_device)
                pad_half = max(0.165, ln / 2, lp / 2)
                for layer in ("poly", "locali"):
                    block.paint(layer, cell.x - pad_half, p_device.pad[0], cell.x + pad_half, n_device.pad[1])

                # Sources to the rails
                x_p, x_n = p_device.column(-cell.drain), n_device.column(-cell.drain)
                block.paint("metal1", x_p - 0.115, self.rail_y + 0.2, x_p + 0.115, p_device.bottom)
                if n_source == "vss":
                    block.paint("metal1", x_n - 0.115, n_device.top, x_n + 0.115, self.vss_y)

                # Drains joined across the gate row
                x_d = p_device.column(cell.drain)
                if n_drain == p_drain:
                    block.paint("metal1", x_d - 0.115, p_device.top, x_d + 0.115, n_device.bottom)
                    cell.output = x_d
                    if n_drain in OUTPUTS:
                        block.label(n_drain, "metal1", x_d, self.gate_y, port=True)

                # Gate contact on the source side
                gate_x = cell.gate_x
                if previous is None:
                    gate_x = snap(self.center + side * self.spine_x)
                block.paint("locali", min(cell.x, gate_x) - 0.085, self.gate_y - 0.085,
                            max(cell.x, gate_x) + 0.085, self.gate_y + 0.085)
                block.mcon(gate_x, self.gate_y, 0.13, 0.145)
                if previous is not None and previous.output and cell.gate in (previous.n[4], previous.p[4]):
                    block.paint("metal1", min(previous.output, gate_x) - 0.13, self.gate_y - 0.13,
                                max(previous.output, gate_x) + 0.13, self.gate_y + 0.13)
                previous = cell

            # Series node of the NAND and its p drain on the latch node
            first, second = cells[2], cells[3]
            n_first, p_first = first.devices
            n_second, _ = second.devices
            a, b = n_first.column(first.drain), n_second.column(-second.drain)
            y = snap((n_first.bottom + min(n_first.top, n_second.top)) / 2)
            block.paint("metal1", min(a, b) - 0.115, y - 0.115, max(a, b) + 0.115, y + 0.115)
            a = p_first.column(first.drain)
            y = snap((p_first.bottom + p_first.top) / 2)
            block.via1(a, y)
            block.via1(second.output, y)
            block.paint("metal2", min(a, second.output) - 0.15, y - 0.15, max(a, second.output) + 0.15, y + 0.15)

            # op or on up to the first buffer gate
            spine = snap(self.center + side * self.spine_x)
            block.paint("metal1", spine - 0.115, snap(self.p_top - 0.1), spine + 0.115, self.gate_y)

        # Each latch node leaves its NAND on the upper row and reaches the far NAND on the lower row, so
        # both rows carry both nodes. qbi turns down on metal3 at the axis and qi bridges over it.
        high, low = self.quad_rows
        middle = snap((high + low) / 2)
        for side in (-1, 1):
            source = self.cells[side][3].output
            target = self.cells[-side][3].gate_x
            for x, y in ((source, high), (target, low)):
                block.via1(x, self.gate_y)
                block.paint("metal2", x - 0.15, self.gate_y, x + 0.15, y)
                block.via2(x, y)
            block.label(self.cells[side][3].p[4], "metal1", source, self.gate_y)
        turn, start, end = snap(self.center - 0.35), snap(self.center - 1.05), snap(self.center + 0.35)
        qbi, qi = self.cells[-1][3].output, self.cells[1][3].output
        block.paint("metal3", qbi - 0.165, high - 0.165, turn + 0.165, high + 0.165)
        block.paint("metal3", turn - 0.165, low - 0.165, turn + 0.165, high + 0.165)
        block.paint("metal3", turn - 0.165, low - 0.165, self.cells[1][3].gate_x + 0.165, low + 0.165)
        block.paint("metal3", end - 0.165, high - 0.165, qi + 0.165, high + 0.165)
        block.via3(end, high)
        block.paint("metal4", end - 0.17, middle - 0.17, end + 0.17, high + 0.17)
        block.paint("metal4", start - 0.17, middle - 0.17, end + 0.17, middle + 0.17)
        block.paint("metal4", start - 0.17, low - 0.17, start + 0.17, middle + 0.17)
        block.via3(start, low)
        block.paint("metal3", self.cells[-1][3].gate_x - 0.165, low - 0.165, start + 0.165, low + 0.165)

        # Tap over the n devices, tied to the vss riser on metal3
        left = min(cell.x for cells in self.cells.values() for cell in cells) - 0.6
        right = max(cell.x for cells in self.cells.values() for cell in cells) + 0.6
        tap = self.logic_tap
        block.tap("psubdiff", "psubdiffcont", left, tap, right, tap + TAP_WIDTH)
        block.paint("metal1", 0, self.vss_y - 0.2, self.width, self.vss_y + 0.2)
        for x in (SUPPLY_X, snap(self.width - OUTER_X)):
            block.via1(x, self.vss_y)

        # Well over the p devices
        block.paint("nwell", left, self.rail_y - 0.15, right, snap(self.logic_top + 0.2))

    # Clock gates beside the core

    def gate_contact(self, column, y):
        self.block.paint("locali", column.x, y - 0.085, column.gate_x, y + 0.085)
        self.block.mcon(column.gate_x, y)

    def draw_column(self, column, previous):
        block = self.block
        n_name, p_name = column.names
        n_device = p_device = None
        if column.n:
            model, w, l, _, _ = column.n
            n_device = block.device(n_name, model, w, l, column.x, N_BOTTOM, "top")
        if column.p:
            model, w, l, _, _ = column.p
            p_device = block.device(p_name, model, w, l, column.x, snap(self.p_top - w), "bottom")
        column.devices = (n_device, p_device)

        # Join the gate pads and reach down to the gate contact
        pads = [device.pad for device in column.devices if device]
        low = min(pad[0] for pad in pads)
        high = max(pad[1] for pad in pads)
        contact_y = self.jog_y
        block.paint("locali", column.x - 0.085, min(low, contact_y - 0.085), column.x + 0.085, high)

        # Tie sources to the rails
        if n_device:
            x = n_device.column(-column.drain)
            block.paint("metal1", x - 0.115, 0.3, x + 0.115, n_device.bottom)
        if p_device:
            x = p_device.column(-column.drain)
            block.paint("metal1", x - 0.115, p_device.top, x + 0.115, self.rail_y + 0.2)

        # Join the drains through the gap
        p_net = column.p[4]
        x_n, x_p = n_device.column(column.drain), p_device.column(column.drain)
        joint = snap(self.side_n_top + 0.2)
        block.paint("metal1", x_n - 0.115, n_device.top, x_n + 0.115, joint + 0.115)
        block.paint("metal1", x_n - 0.115, joint - 0.115, x_p + 0.115, joint + 0.115)
        block.paint("metal1", x_p - 0.115, joint - 0.115, x_p + 0.115, p_device.bottom)
        column.output = x_p

        # Keep clock-gate outputs for routing
        if p_net in PINS_UP:
            self.outputs[p_net] = column.output

        # Feed the gate from its clock pin or the stage before
        self.gate_contact(column, contact_y)
        if column.gate.startswith("clk"):
            x = column.gate_x
            block.via1(x, contact_y)
            block.paint("metal2", x - STUB_WIDTH / 2, 0, x + STUB_WIDTH / 2, contact_y)
            block.label(column.gate, "metal2", x, 0.3, port=True)
        else:
            block.paint("metal1", previous.output - 0.115, contact_y - 0.13, column.gate_x, contact_y + 0.13)

    def draw_rails(self):
        block = self.block
        width, rail = self.width, self.rail_y

        # Lay the vss rail over a p tap along the whole block
        block.tap("psubdiff", "psubdiffcont", 0.1, 0.15, width - 0.1, 0.44)
        block.paint("viali", 0.3, 0.21, width - 0.3, 0.38)
        block.paint("metal1", 0, 0.1, width, 0.58)

        # Lay the vdd rail over an n tap in one well, open where op and on rise through it
        side_p = min((snap(self.p_top - column.p[1]) for column in self.left + self.right), default=self.p_bottom)
        block.paint("nwell", 0.3, snap(self.n_top + 0.4), width - 0.3, rail + 0.57)
        block.paint("nwell", 0.3, snap(side_p - 0.55), self.center - self.core_half, rail + 0.57)
        block.paint("nwell", self.center + self.core_half, snap(side_p - 0.55), width - 0.3, rail + 0.57)
        block.tap("nsubdiff", "nsubdiffcont", 0.5, rail + 0.09, width - 0.5, rail + 0.38)
        outer, inner = snap(self.spine_x + 0.115 + RAIL_CLEAR), snap(self.spine_x - 0.115 - 0.2)
        pieces = ((0, self.center - outer), (self.center - inner, self.center + inner), (self.center + outer, width))
        for x1, x2 in pieces:
            block.paint("metal1", x1, rail, x2, rail + 0.48)
            block.paint("viali", max(x1, 0.5) + 0.2, rail + 0.155, min(x2, width - 0.5) - 0.2, rail + 0.325)

        # Lift both supplies at both ends, so that each input pin runs between a vss and a vdd stub
        for x in (SUPPLY_X, snap(width - OUTER_X)):
            block.via1(x, 0.34)
            block.paint("metal2", x - 0.15, 0.18, x + 0.15, self.height)
        for x in (OUTER_X, snap(width - SUPPLY_X)):
            block.via1(x, rail + 0.24)
            block.paint("metal2", x - 0.15, self.outer_y[0] - 0.4, x + 0.15, self.height)
        self.pins["vss"] = ("met2", SUPPLY_X)
        self.pins["vdd"] = ("met2", snap(width - SUPPLY_X))

    def draw(self):
        self.plan()
        self.draw_rails()
        self.draw_pair()
        self.draw_inputs()
        self.draw_core()
        self.draw_logic()
        for columns in (self.left, self.right):
            previous = None
            for column in columns:
                self.draw_column(column, previous)
                previous = column
        sl = next((column for column in self.right if column.p and column.p[4] == "sl"), None)
        if sl is not None:
            self.draw_sl_feed(sl)
        pins = {net: (layer, snap(self.block.x0 + x)) for net, (layer, x) in self.pins.items()}
        return {"width": self.width, "height": self.height, "pins": pins}


def draw(script, sizing, x0, y0, lift=None):
    """lift, when given, is how far from the block axis xp and xn rise to the top edge."""
    tcl_procedures(script)
    return LatchLayout(Block(script, x0, y0), sizing, lift).draw()
