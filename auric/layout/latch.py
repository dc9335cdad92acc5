"""Latch block layout"""

from dataclasses import dataclass, field

from auric.sizing import SizingError

GRID = 0.005

# one-finger generator device, measured from Magic's sky130 cells (um)
GATE_OFFSET = {"nfet": 0.155, "pfet": 0.18}
PAD_GAP = {"nfet": 0.19, "pfet": 0.235}
PAD_HEIGHT = 0.17
CONTACT_SHIFT = 0.145
DIFF_MARGIN = 0.29

# rows, tracks and spacings (um)
N_BOTTOM = 0.8
COLUMN_SPACE = 0.5
FINGER_SPACE = 0.35
TAP_WIDTH = 0.29
TAP_CLEARANCE = 0.35
TRACK_PITCH = 0.65
INPUT_PITCH = 0.6
STUB_WIDTH = 0.3
EDGE = 1.2

PINS_UP = ("xp", "xn", "s1", "s1b", "s1a", "s1ab", "s2", "s2b", "vdd", "vss")
BALANCED = (("op", "on"),)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def size(sizing, dotted):
    node = sizing
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizingError(f"sizing: missing key {dotted}")
        node = node[part]
    return node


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


@dataclass
class Column:
    """An n device under a p device, sharing one gate."""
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

    def device(self, name, model, w, l, x, bottom, gate):
        kind = "pfet" if model.startswith("pfet") else "nfet"
        offset = GATE_OFFSET[kind] if gate == "top" else -GATE_OFFSET[kind]
        origin = snap(bottom + w / 2 + offset)
        top_contact, bottom_contact = (1, 0) if gate == "top" else (0, 1)
        self.script.append(
            f"latch_device {name} sky130_fd_pr__{model} {snap(self.x0 + x)} {snap(self.y0 + origin)} "
            f"{{w {w} l {l} nf 1 guard 0 topc {top_contact} botc {bottom_contact} "
            f"full_metal 1 viagate 0}}")
        return Device(x, bottom, snap(bottom + w), l, kind, gate)

    def mcon(self, x, y):
        self.square("locali", x, y, 0.085)
        self.square("viali", x, y, 0.085)
        self.square("metal1", x, y, 0.16)

    def via1(self, x, y):
        self.square("metal1", x, y, 0.16)
        self.square("via1", x, y, 0.13)
        self.square("metal2", x, y, 0.16)

    def via2(self, x, y):
        self.square("metal2", x, y, 0.185)
        self.square("via2", x, y, 0.14)
        self.square("metal3", x, y, 0.165)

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


class LatchLayout:
    def __init__(self, block, sizing):
        self.block = block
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
        self.pattern = finger_pattern(self.input_p[2], self.input_n[2])
        self.pins = {}
        self.track_x = {}

    def columns(self):
        first_wn, first_wp, first_l = self.first
        second_wn, second_wp, second_l = self.second
        tail_w, tail_l = self.tail
        cross_nw, cross_nl = self.cross_n
        cross_pw, cross_pl = self.cross_p
        reset_w, reset_l = self.reset
        nand_nw, nand_nl = self.nand_n
        nand_pw, nand_pl = self.nand_p

        def gate_pair(clock, middle, output):
            return [
                Column(f"g{output}a", clock, 1, n=("nfet_01v8", first_wn, first_l, "vss", middle),
                       p=("pfet_01v8", first_wp, first_l, "vdd", middle)),
                Column(f"g{output}b", middle, 1, n=("nfet_01v8", second_wn, second_l, "vss", output),
                       p=("pfet_01v8", second_wp, second_l, "vdd", output)),
            ]

        # Mirror the p and n halves of the StrongARM about the input pair
        left = gate_pair("clk1", "s1b", "s1") + gate_pair("clk1a", "s1ab", "s1a") + gate_pair("clk2", "s2b", "s2") + [
            Column("mrdp", "sl", 1, p=("pfet_01v8", reset_w, reset_l, "vdd", "dp")),
            Column("mtail", "sl", 1, n=("nfet_01v8", tail_w, tail_l, "vss", "tail"),
                   p=("pfet_01v8", reset_w, reset_l, "vdd", "op"), p_name="mrop"),
            Column("mcnp", "on", 1, n=("nfet_01v8", cross_nw, cross_nl, "dp", "op"),
                   p=("pfet_01v8", cross_pw, cross_pl, "vdd", "op"), p_name="mcpp"),
        ]
        right = [
            Column("mcnn", "op", -1, n=("nfet_01v8", cross_nw, cross_nl, "dn", "on"),
                   p=("pfet_01v8", cross_pw, cross_pl, "vdd", "on"), p_name="mcpn"),
            Column("mron", "sl", -1, p=("pfet_01v8", reset_w, reset_l, "vdd", "on")),
            Column("mrdn", "sl", -1, p=("pfet_01v8", reset_w, reset_l, "vdd", "dn")),
            Column("mnq2", "on", 1, n=("nfet_01v8", nand_nw, nand_nl, "vss", "nq"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "q"), p_name="mpq1"),
            Column("mnq1", "qb", 1, n=("nfet_01v8", nand_nw, nand_nl, "nq", "q"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "q"), p_name="mpq2"),
            Column("mnb1", "q", -1, n=("nfet_01v8", nand_nw, nand_nl, "nb", "qb"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "qb"), p_name="mpb2"),
            Column("mnb2", "op", -1, n=("nfet_01v8", nand_nw, nand_nl, "vss", "nb"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "qb"), p_name="mpb1"),
        ] + gate_pair("clkl", "slb", "sl")
        return left, right

    def plan(self):
        self.left, self.right = self.columns()
        columns = self.left + self.right
        finger_l = max(self.input_p[1], self.input_n[1])
        finger_w = max(self.input_p[0], self.input_n[0])

        # Stack the rows and the metal3 tracks from the vss rail up
        self.n_top = snap(N_BOTTOM + max(column.n[1] for column in columns if column.n))
        low = [snap(N_BOTTOM + 0.25 + index * TRACK_PITCH) for index in range(3)]
        start = max(self.n_top + 0.65, low[-1] + TRACK_PITCH)
        high = [snap(start + index * TRACK_PITCH) for index in range(3)]
        self.tracks = {"tail": low[0], "dp": low[1], "dn": low[2], "q": low[0], "qb": low[1],
                       "sl": high[0], "op": high[1], "on": high[2]}
        self.jog_y = high[1]
        self.p_bottom = snap(high[-1] + 0.7)
        self.p_top = snap(self.p_bottom + max(column.p[1] for column in columns if column.p))

        # Keep the input tracks above the gap tracks so op and on couple alike to xp and xn
        self.finger_center = snap(N_BOTTOM + finger_w / 2)
        self.riser_y = snap(N_BOTTOM + finger_w + PAD_GAP["nfet"] + PAD_HEIGHT + 0.3)
        self.ring_top = snap(self.riser_y + 0.335)
        self.xn_y = snap(max(self.ring_top + TAP_WIDTH + 0.4, high[-1] + 0.625))
        self.xp_y = snap(self.xn_y + INPUT_PITCH)
        self.rail_y = snap(max(self.p_top + 0.3, self.xp_y + 0.46))
        self.height = snap(self.rail_y + 0.6)

        # Place the columns and the ring from left to right
        x = EDGE
        for index, column in enumerate(self.left):
            if index:
                x = snap(x + self.left[index - 1].half_width + column.half_width + COLUMN_SPACE)
            column.x = x
        self.ring_left = snap(x + self.left[-1].half_width + 0.18 + TAP_CLEARANCE)
        finger_half = finger_l / 2 + DIFF_MARGIN
        pitch = snap(2 * finger_half + FINGER_SPACE)
        first = snap(self.ring_left + TAP_WIDTH + TAP_CLEARANCE + finger_half)
        self.finger_x = [snap(first + index * pitch) for index in range(len(self.pattern) + 2)]
        self.ring_right = snap(self.finger_x[-1] + finger_half + TAP_CLEARANCE + TAP_WIDTH)
        x = snap(self.ring_right + TAP_CLEARANCE + 0.18)
        for index, column in enumerate(self.right):
            step = self.right[index - 1].half_width + COLUMN_SPACE if index else 0
            x = snap(x + step + column.half_width)
            column.x = x
        self.width = snap(x + self.right[-1].half_width + EDGE)

    def connect(self, net, x, low, high):
        # Drop from the terminal on metal2 when the track lies outside it
        if net not in self.tracks:
            return
        track = self.tracks[net]
        via = min(max(track, low + 0.16), high - 0.16)
        self.block.via1(x, via)
        if abs(via - track) > 1e-6:
            self.block.paint("metal2", x - 0.14, via, x + 0.14, track)
        self.block.via2(x, track)
        self.track_x.setdefault(net, []).append(x)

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
        track = self.tracks.get(column.gate, 0)
        contact_y = track if track > self.n_top else self.jog_y
        block.paint("locali", column.x - 0.085, min(low, contact_y - 0.085), column.x + 0.085, high)

        # Tie sources to the rails or their tracks
        if n_device:
            net, x = column.n[3], n_device.column(-column.drain)
            if net == "vss":
                block.paint("metal1", x - 0.115, 0.3, x + 0.115, n_device.bottom)
            else:
                self.connect(net, x, n_device.bottom, n_device.top)
        if p_device:
            net, x = column.p[3], p_device.column(-column.drain)
            if net == "vdd":
                block.paint("metal1", x - 0.115, p_device.top, x + 0.115, self.rail_y + 0.2)
            else:
                self.connect(net, x, p_device.bottom, p_device.top)

        # Join the drains through the gap when they share a net
        n_net = column.n[4] if column.n else None
        p_net = column.p[4] if column.p else None
        if n_net and n_net == p_net:
            x_n, x_p = n_device.column(column.drain), p_device.column(column.drain)
            joint = snap(self.n_top + 0.2)
            block.paint("metal1", x_n - 0.115, n_device.top, x_n + 0.115, joint + 0.115)
            block.paint("metal1", x_n - 0.115, joint - 0.115, x_p + 0.115, joint + 0.115)
            block.paint("metal1", x_p - 0.115, joint - 0.115, x_p + 0.115, p_device.bottom)
            if self.tracks.get(n_net, joint) < joint:
                self.connect(n_net, x_n, n_device.bottom, joint)
            else:
                self.connect(n_net, x_p, joint, p_device.bottom)
            column.output = x_p
        else:
            if n_device:
                self.connect(n_net, n_device.column(column.drain), n_device.bottom, n_device.top)
            if p_device:
                column.output = p_device.column(column.drain)
                self.connect(p_net, column.output, p_device.bottom, p_device.top)

        # Bring clock-gate outputs up to the top edge
        if p_net in PINS_UP:
            x = column.output
            block.via1(x, self.p_top - 0.16)
            block.paint("metal2", x - STUB_WIDTH / 2, self.p_top - 0.32, x + STUB_WIDTH / 2, self.height)
            self.pins[p_net] = ("met2", x)

        # Feed the gate from its track, its clock pin or the stage before
        self.gate_contact(column, contact_y)
        if column.gate in self.tracks:
            self.connect(column.gate, column.gate_x, contact_y - 0.16, contact_y + 0.16)
        elif column.gate.startswith("clk"):
            x = column.gate_x
            block.via1(x, contact_y)
            block.paint("metal2", x - STUB_WIDTH / 2, 0, x + STUB_WIDTH / 2, contact_y)
            block.label(column.gate, "metal2", x, 0.3, port=True)
        else:
            block.paint("metal1", previous.output - 0.115, contact_y - 0.13, column.gate_x, contact_y + 0.13)

    def draw_stacks(self):
        # Join the series nodes of the two NAND gates
        columns = {column.name: column for column in self.right}
        for left, right in (("mnq2", "mnq1"), ("mnb1", "mnb2")):
            device_a, device_b = columns[left].devices[0], columns[right].devices[0]
            x_a, x_b = device_a.column(1), device_b.column(-1)
            y = snap((N_BOTTOM + min(device_a.top, device_b.top)) / 2)
            self.block.paint("metal1", x_a - 0.115, y - 0.115, x_b + 0.115, y + 0.115)

    def draw_pair(self):
        block = self.block
        letters = "D" + self.pattern + "D"
        sizes = {"A": self.input_p, "B": self.input_n}
        counts = {"A": 0, "B": 0, "D": 0}
        for index, letter in enumerate(letters):
            kind = letter if letter != "D" else self.pattern[0]
            w, l, _ = sizes[kind]
            x = self.finger_x[index]
            counts[letter] += 1
            name = {"A": "minp", "B": "minn", "D": "mdummy"}[letter] + f"_{counts[letter]}"
            device = block.device(name, "nfet_01v8_lvt", w, l, x, snap(self.finger_center - w / 2), "top")
            pad_low, _ = device.pad

            # Tie every dummy terminal to the ring and the rail
            if letter == "D":
                block.paint("locali", x - 0.085, pad_low, x + 0.085, self.ring_top + 0.1)
                for side in (-1, 1):
                    column = device.column(side)
                    block.paint("locali", column - 0.085, 0.3, column + 0.085, device.bottom)
                continue

            # Raise the gate to its input track
            net = "xp" if letter == "A" else "xn"
            track = self.xp_y if letter == "A" else self.xn_y
            block.paint("locali", x - 0.085, pad_low, x + 0.085, self.riser_y)
            block.mcon(x, self.riser_y)
            block.paint("metal1", x - 0.13, self.riser_y, x + 0.13, track)
            block.via1(x, track)
            block.label(net, "metal1", x, self.riser_y)

            # Mirror source and drain about the middle of the row
            side = -1 if index < len(letters) / 2 else 1
            self.connect("tail", device.column(side), device.bottom, device.top)
            self.connect("dp" if letter == "A" else "dn", device.column(-side), device.bottom, device.top)

        # Close the guard ring on the tap under the vss rail
        left, right = self.ring_left, self.ring_right
        for x in (left, right - TAP_WIDTH):
            block.tap("psubdiff", "psubdiffcont", x, 0.15, x + TAP_WIDTH, self.ring_top)
        block.tap("psubdiff", "psubdiffcont", left, self.ring_top, right, self.ring_top + TAP_WIDTH)
        block.label("vss", "locali", (left + right) / 2, self.ring_top + TAP_WIDTH / 2)

        # Run the input tracks the same length and lift them to the top edge
        x_p = snap(left + TAP_WIDTH / 2)
        x_n = snap(right - TAP_WIDTH / 2)
        half = STUB_WIDTH / 2
        block.paint("metal2", x_p - half, self.xp_y - 0.16, self.finger_x[-1] + 0.3, self.xp_y + 0.16)
        block.paint("metal2", self.finger_x[0] - 0.3, self.xn_y - 0.16, x_n + half, self.xn_y + 0.16)
        block.paint("metal2", x_p - half, self.xp_y - 0.16, x_p + half, self.height)
        block.paint("metal2", x_n - half, self.xn_y - 0.16, x_n + half, self.height)
        self.pins["xp"] = ("met2", x_p)
        self.pins["xn"] = ("met2", x_n)

    def draw_rails(self):
        block = self.block
        width, rail = self.width, self.rail_y

        # Lay the vss rail over a p tap along the whole block
        block.tap("psubdiff", "psubdiffcont", 0.1, 0.15, width - 0.1, 0.44)
        block.paint("viali", 0.3, 0.21, width - 0.3, 0.38)
        block.paint("metal1", 0, 0.1, width, 0.58)

        # Lay the vdd rail over n taps in the two wells beside the ring
        for x1, x2 in ((0.3, self.ring_left - TAP_CLEARANCE), (self.ring_right + TAP_CLEARANCE, width - 0.3)):
            block.paint("nwell", x1, self.p_bottom - 0.55, x2, rail + 0.57)
            block.tap("nsubdiff", "nsubdiffcont", x1 + 0.2, rail + 0.09, x2 - 0.2, rail + 0.38)
            block.paint("viali", x1 + 0.4, rail + 0.155, x2 - 0.4, rail + 0.325)
        block.paint("metal1", 0, rail, width, rail + 0.48)

        # Lift both supplies to the top edge at the block ends
        block.via1(0.35, 0.34)
        block.paint("metal2", 0.2, 0.18, 0.5, self.height)
        block.via1(width - 0.35, rail + 0.24)
        block.paint("metal2", width - 0.5, rail + 0.08, width - 0.2, self.height)
        self.pins["vss"] = ("met2", 0.35)
        self.pins["vdd"] = ("met2", snap(width - 0.35))

    def draw_tracks(self):
        # Give each pair of latch nodes the same metal3 length
        spans = {net: (min(xs), max(xs)) for net, xs in self.track_x.items()}
        for pair in BALANCED:
            low = min(spans[net][0] for net in pair)
            high = max(spans[net][1] for net in pair)
            spans.update({net: (low, high) for net in pair})
        for net, (low, high) in spans.items():
            y = self.tracks[net]
            self.block.paint("metal3", low - 0.165, y - 0.165, high + 0.165, y + 0.165)
        for net in ("q", "qb"):
            low, high = spans[net]
            self.block.label(net, "metal3", (low + high) / 2, self.tracks[net], port=True)

    def draw(self):
        self.plan()
        self.draw_rails()
        previous = None
        for column in self.left + self.right:
            self.draw_column(column, previous)
            previous = column
        self.draw_stacks()
        self.draw_pair()
        self.draw_tracks()
        pins = {net: (layer, snap(self.block.x0 + x)) for net, (layer, x) in self.pins.items()}
        return {"width": self.width, "height": self.height, "pins": pins}


def draw(script, sizing, x0, y0):
    tcl_procedures(script)
    return LatchLayout(Block(script, x0, y0), sizing).draw()
