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

# rows, tracks and spacings (um)
N_BOTTOM = 0.8
COLUMN_SPACE = 0.35
FINGER_SPACE = 0.35
TAP_WIDTH = 0.29
TAP_CLEARANCE = 0.35
TRACK_PITCH = 0.65
INPUT_PITCH = 0.6
STUB_WIDTH = 0.3
EDGE = 2.7
OUTER_X = 0.35
PIN_X = 1.15
CLOCK_ROWS = 4
CLOCK_PITCH = 0.8
CLOCK_EDGE = 0.8
SUPPLY_X = 1.95
BUFFER_AXIS = 1.5
BUFFER_PITCH = 1.08

PINS_UP = ("xp", "xn", "vdd", "vss")
OUTPUTS = ("q", "qb")
NFET_MIN_W = 0.42

# Each pair trades rows at the block axis, the p net lying on the lower row left of it
TWINS = (("dp", "dn"), ("qbi", "qi"), ("op", "on"))
CROSS_GAP = 0.65
CROSS_HALF = 0.4
CENTER_SPACE = 0.8
BRIDGE_HALF = {"metal1": 0.16, "metal2": 0.185, "metal3": 0.165, "metal4": 0.17}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def size(sizing, dotted):
    return lookup(sizing, dotted)


def span(columns):
    return sum(2 * column.half_width for column in columns) + COLUMN_SPACE * (len(columns) - 1)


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
        self.driver = (get("output.wn"), get("output.wp"), get("output.l"))
        self.buffer = (get("buffer.wn"), get("buffer.wp"), get("buffer.l"))
        self.pattern = finger_pattern(self.input_p[2], self.input_n[2])
        self.pins = {}
        self.track_x = {}
        self.riser_x = {}
        self.vias = []
        self.outputs = {}

    def columns(self):
        first_wn, first_wp, first_l = self.first
        second_wn, second_wp, second_l = self.second
        tail_w, tail_l = self.tail
        cross_nw, cross_nl = self.cross_n
        cross_pw, cross_pl = self.cross_p
        reset_w, reset_l = self.reset
        nand_nw, nand_nl = self.nand_n
        nand_pw, nand_pl = self.nand_p
        driver_wn, driver_wp, driver_l = self.driver

        def gate_pair(clock, middle, output):
            return [
                Column(f"g{output}a", clock, 1, n=("nfet_01v8", first_wn, first_l, "vss", middle),
                       p=("pfet_01v8", first_wp, first_l, "vdd", middle)),
                Column(f"g{output}b", middle, 1, n=("nfet_01v8", second_wn, second_l, "vss", output),
                       p=("pfet_01v8", second_wp, second_l, "vdd", output)),
            ]

        # Split the tail so that each half of the StrongARM carries one
        tail_half = snap(tail_w / 2)
        if tail_half < NFET_MIN_W:
            raise ValueError(f"latch.tail.w = {tail_w} cannot be split into two legal halves")

        # Drive each output from the side of the NAND gate that feeds it
        def driver(name, gate, output, drain):
            return Column(name, gate, drain, n=("nfet_01v8", driver_wn, driver_l, "vss", output),
                          p=("pfet_01v8", driver_wp, driver_l, "vdd", output))

        # Mirror the StrongARM and the SR latch about the input pair
        left = [
            driver("gq", "qbi", "q", -1),
            Column("mnb1", "qi", -1, n=("nfet_01v8", nand_nw, nand_nl, "nb", "qbi"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "qbi"), p_name="mpb2"),
            Column("mnb2", "opd", -1, n=("nfet_01v8", nand_nw, nand_nl, "vss", "nb"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "qbi"), p_name="mpb1"),
            Column("mrdp", "sl", 1, p=("pfet_01v8", reset_w, reset_l, "vdd", "dp")),
            Column("mtailp", "sl", 1, n=("nfet_01v8", tail_half, tail_l, "vss", "tail"),
                   p=("pfet_01v8", reset_w, reset_l, "vdd", "op"), p_name="mrop"),
            Column("mcnp", "on", 1, n=("nfet_01v8", cross_nw, cross_nl, "dp", "op"),
                   p=("pfet_01v8", cross_pw, cross_pl, "vdd", "op"), p_name="mcpp"),
        ]
        right = [
            Column("mcnn", "op", -1, n=("nfet_01v8", cross_nw, cross_nl, "dn", "on"),
                   p=("pfet_01v8", cross_pw, cross_pl, "vdd", "on"), p_name="mcpn"),
            Column("mtailn", "sl", -1, n=("nfet_01v8", tail_half, tail_l, "vss", "tail"),
                   p=("pfet_01v8", reset_w, reset_l, "vdd", "on"), p_name="mron"),
            Column("mrdn", "sl", -1, p=("pfet_01v8", reset_w, reset_l, "vdd", "dn")),
            Column("mnq2", "ond", 1, n=("nfet_01v8", nand_nw, nand_nl, "vss", "nq"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "qi"), p_name="mpq1"),
            Column("mnq1", "qbi", 1, n=("nfet_01v8", nand_nw, nand_nl, "nq", "qi"),
                   p=("pfet_01v8", nand_pw, nand_pl, "vdd", "qi"), p_name="mpq2"),
            driver("gqb", "qi", "qb", 1),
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
        high = [snap(start + index * TRACK_PITCH) for index in range(5)]
        self.tracks = {"tail": (low[0], low[0]), "dp": (low[1], low[2]), "dn": (low[2], low[1]),
                       "qbi": (high[0], high[1]), "qi": (high[1], high[0]), "sl": (high[2], high[2]),
                       "op": (high[3], high[4]), "on": (high[4], high[3]),
                       "opd": (high[3], high[3]), "ond": (high[3], high[3])}
        self.jog_y = high[2]
        self.p_bottom = snap(high[-1] + 0.7)
        self.p_top = snap(self.p_bottom + max(column.p[1] for column in columns if column.p))

        # Keep the input tracks above the gap tracks so op and on couple alike to xp and xn
        self.finger_center = snap(N_BOTTOM + finger_w / 2)
        self.riser_y = snap(N_BOTTOM + finger_w + PAD_GAP["nfet"] + PAD_HEIGHT + 0.3)
        self.ring_top = snap(self.riser_y + 0.335)
        self.xn_y = snap(max(self.ring_top + TAP_WIDTH + 0.4, high[-1] + 0.65))
        self.xp_y = snap(self.xn_y + INPUT_PITCH)
        self.rail_y = snap(max(self.p_top + 0.3, self.xp_y + 0.46))

        # Carry the inputs to the block ends above the clock-gate outputs, and the clocks above them
        self.outer_y = (snap(self.p_top + 0.05), snap(self.p_top + 0.05 + TRACK_PITCH))
        self.shield_y = snap(self.outer_y[1] + TRACK_PITCH)
        self.clock_y = [snap(self.shield_y + (index + 1) * TRACK_PITCH) for index in range(CLOCK_ROWS)]
        self.height = snap(max(self.rail_y + 0.6, self.clock_y[-1] + 0.465))

        # Stack the buffers above the vdd rail over the ring, p devices first
        buffer_wn, buffer_wp, _ = self.buffer
        self.buffer_p = snap(self.rail_y + 0.7)
        self.buffer_gate = snap(self.buffer_p + buffer_wp + 0.51)
        self.buffer_n = snap(self.buffer_p + buffer_wp + 0.975)
        self.buffer_tap = snap(self.buffer_n + buffer_wn + 0.3)
        self.height = snap(max(self.height, self.buffer_tap + TAP_WIDTH + 0.3))

        # Place the columns and the ring from left to right, the shorter half starting further in
        x = snap(EDGE + max(0.0, span(self.right) - span(self.left)))
        for index, column in enumerate(self.left):
            if index:
                x = snap(x + self.left[index - 1].half_width + column.half_width + COLUMN_SPACE)
            column.x = x
        self.ring_left = snap(x + self.left[-1].half_width + 0.18 + TAP_CLEARANCE)
        finger_half = finger_l / 2 + DIFF_MARGIN
        pitch = snap(2 * finger_half + FINGER_SPACE)
        first = snap(self.ring_left + TAP_WIDTH + TAP_CLEARANCE + finger_half)
        self.finger_x = [snap(first + index * pitch) for index in range(len(self.pattern) + 2)]

        # Open the middle of an even row so the input tracks can cross clear of the gate risers
        self.split = len(self.pattern) % 2 == 0
        if self.split:
            middle = len(self.pattern) // 2 + 1
            space = self.center_space(middle - 1, pitch)
            self.finger_x[middle:] = [snap(x + space) for x in self.finger_x[middle:]]
        self.ring_right = snap(self.finger_x[-1] + finger_half + TAP_CLEARANCE + TAP_WIDTH)
        x = snap(self.ring_right + TAP_CLEARANCE + 0.18)
        for index, column in enumerate(self.right):
            step = self.right[index - 1].half_width + COLUMN_SPACE if index else 0
            x = snap(x + step + column.half_width)
            column.x = x
        self.center = snap((self.ring_left + self.ring_right) / 2)
        self.width = snap(2 * self.center)

        # Move the clock stubs out over the StrongARM when a short input row leaves no room for the buffers
        reach = BUFFER_AXIS + BUFFER_PITCH + self.buffer[2] / 2 + CONTACT_SHIFT + 0.185
        self.stub_side = 1
        if self.ring_left + CLOCK_EDGE + (CLOCK_ROWS - 1) * CLOCK_PITCH + 0.45 > self.center - reach:
            self.stub_side = -1
        if self.width < x + self.right[-1].half_width + 0.5:
            raise ValueError("the right half of the latch block is wider than the left")

    def center_space(self, index, pitch):
        """Gap added at the middle of an even input row.

        Widen the gap when a middle finger is too narrow to reach the tail row, because its via
        then lands between the dp and dn rows and would push their crossing past a finger, which
        joins that finger to the wrong row.
        """
        w, l, _ = self.input_p if self.pattern[index - 1] == "A" else self.input_n
        net = "tail" if index % 2 == 0 else "dp"
        bottom = self.finger_center - w / 2
        via = min(max(self.tracks[net][0], bottom + 0.16), bottom + w - 0.16)
        rows = self.tracks["dp"]
        if not min(rows) - 0.4 < via < max(rows) + 0.4:
            return CENTER_SPACE
        inner = pitch - l - 2 * CONTACT_SHIFT
        return max(CENTER_SPACE, snap(2 * (CROSS_HALF + 0.5) + 0.05 - inner))

    def track_y(self, net, x):
        left, right = self.tracks[net]
        return left if x < self.center else right

    def connect(self, net, x, low, high):
        # Drop from the terminal on metal2 when the track lies outside it
        if net not in self.tracks:
            return
        track = self.track_y(net, x)
        via = min(max(track, low + 0.16), high - 0.16)
        self.block.via1(x, via)
        if abs(via - track) > 1e-6:
            self.block.paint("metal2", x - 0.14, via, x + 0.14, track)
            self.vias.append((x, via))
        self.block.via2(x, track)
        self.track_x.setdefault(net, []).append(x)
        self.vias.append((x, track))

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
        contact_y = self.track_y(column.gate, column.x) if column.gate in self.tracks else self.jog_y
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
            if n_net in self.tracks and self.track_y(n_net, x_n) < joint:
                self.connect(n_net, x_n, n_device.bottom, joint)
            else:
                self.connect(n_net, x_p, joint, p_device.bottom)
            column.output = x_p
            if n_net in OUTPUTS:
                block.label(n_net, "metal1", x_n, joint, port=True)
        else:
            if n_device:
                self.connect(n_net, n_device.column(column.drain), n_device.bottom, n_device.top)
            if p_device:
                column.output = p_device.column(column.drain)
                self.connect(p_net, column.output, p_device.bottom, p_device.top)

        # Keep clock-gate outputs for routing
        if p_net in PINS_UP:
            self.outputs[p_net] = column.output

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
        columns = {column.name: column for column in self.left + self.right}
        for left, right in (("mnb1", "mnb2"), ("mnq2", "mnq1")):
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
            track = self.input_y(net, x)
            block.paint("locali", x - 0.085, pad_low, x + 0.085, self.riser_y)
            block.mcon(x, self.riser_y)
            block.paint("metal1", x - 0.13, self.riser_y, x + 0.13, track)
            block.via1(x, track)
            block.label(net, "metal1", x, self.riser_y)
            self.riser_x.setdefault(net, []).append(x)

            # Flip every other finger so drains face drains and sources face sources
            side = -1 if index % 2 else 1
            self.connect("tail", device.column(side), device.bottom, device.top)
            self.connect("dp" if letter == "A" else "dn", device.column(-side), device.bottom, device.top)

        # Close the guard ring on the tap under the vss rail
        left, right = self.ring_left, self.ring_right
        for x in (left, right - TAP_WIDTH):
            block.tap("psubdiff", "psubdiffcont", x, 0.15, x + TAP_WIDTH, self.ring_top)
        block.tap("psubdiff", "psubdiffcont", left, self.ring_top, right, self.ring_top + TAP_WIDTH)
        block.label("vss", "locali", (left + right) / 2, self.ring_top + TAP_WIDTH / 2)

        # Twist the input tracks at the axis
        x_p = snap(left + TAP_WIDTH / 2)
        x_n = snap(right - TAP_WIDTH / 2)
        half = STUB_WIDTH / 2
        reach = max(abs(x - self.center) for xs in self.riser_x.values() for x in xs) + 0.3
        if self.split:
            risers = [(x, self.xn_y) for xs in self.riser_x.values() for x in xs]
            extents = ((self.center - reach, self.center + reach), (x_p, x_n))
            self.cross(("xn", "xp"), "metal2", 0.16, (self.xn_y, self.xp_y), extents,
                       (self.block.via2, "metal3"), (self.block.via1, "metal1"), risers, 0.45,
                       copy=(self.block.via1, "metal1"))
        else:
            owner = "xn" if self.pattern[len(self.pattern) // 2] == "B" else "xp"
            spans = {"xp": (x_p, self.center + reach), "xn": (self.center - reach, x_n)}
            rows = {net: (self.input_y(net, -1e9), self.input_y(net, 1e9)) for net in ("xp", "xn")}
            self.twist("metal2", "metal3", self.block.via2, 0.16, rows, spans, owner)

        # Lift the inputs straight up from the ring edges to the top of the block
        for net, x in (("xp", x_p), ("xn", x_n)):
            block.paint("metal2", x - half, self.xp_y - 0.16, x + half, self.height)
            self.pins[net] = ("met2", x)

    def draw_buffers(self):
        block, center = self.block, self.center
        wn, wp, l = self.buffer
        gate_y = self.buffer_gate
        tap_y = snap(self.buffer_tap + TAP_WIDTH / 2)
        names = {-1: (("gbp", "op", "opb"), ("gbpd", "opb", "opd")),
                 1: (("gbn", "on", "onb"), ("gbnd", "onb", "ond"))}
        for side in (-1, 1):
            previous = None
            for index, (name, gate, output) in enumerate(names[side]):
                x = snap(center + side * (BUFFER_AXIS + index * BUFFER_PITCH))
                p_device = block.device(name + "p", "pfet_01v8", wp, l, x, self.buffer_p, "top")
                n_device = block.device(name + "n", "nfet_01v8", wn, l, x, self.buffer_n, "bottom")

                # Join the gate pads to a contact on the source side
                drain, source = side, -side
                gate_x = snap(x + source * (l / 2 + 0.225))
                pad_half = max(0.165, l / 2)
                block.paint("poly", x - pad_half, p_device.pad[1], x + pad_half, n_device.pad[0])
                block.paint("locali", x - pad_half, p_device.pad[1], x + pad_half, n_device.pad[0])
                block.paint("locali", x, gate_y - 0.085, gate_x, gate_y + 0.085)
                block.mcon(gate_x, gate_y)

                # Tie the sources to the vdd rail and the tap above
                x_source = p_device.column(source)
                block.paint("metal1", x_source - 0.115, self.rail_y + 0.2, x_source + 0.115, p_device.top)
                block.paint("metal1", x_source - 0.115, n_device.bottom, x_source + 0.115, tap_y)

                # Join the drains across the gate row
                x_drain = p_device.column(drain)
                block.paint("metal1", x_drain - 0.115, p_device.bottom, x_drain + 0.115, n_device.top)
                if previous is None:
                    self.buffer_input(gate, gate_x)
                else:
                    block.paint("metal1", previous - 0.115, gate_y - 0.13, gate_x, gate_y + 0.13)
                previous = x_drain
            self.buffer_output(output, previous)
            block.label(output, "metal1", previous, snap((p_device.bottom + p_device.top) / 2))

        # Lay the tap above the n devices and tie it down to the vss shield
        left = snap(center - BUFFER_AXIS - BUFFER_PITCH - 0.6)
        right = snap(center + BUFFER_AXIS + BUFFER_PITCH + 0.6)
        block.tap("psubdiff", "psubdiffcont", left, self.buffer_tap, right, self.buffer_tap + TAP_WIDTH)
        block.paint("viali", left + 0.2, tap_y - 0.085, right - 0.2, tap_y + 0.085)
        block.paint("metal1", left, tap_y - 0.2, right, tap_y + 0.2)
        block.via1(center, tap_y)
        block.paint("metal2", center - 0.15, self.shield_y, center + 0.15, tap_y)
        block.via2(center, self.shield_y)

        # Give the p devices a well and an n tap under the vdd rail
        rail = self.rail_y
        block.paint("nwell", left, rail - 0.15, right, snap(self.buffer_p + wp + 0.2))
        block.tap("nsubdiff", "nsubdiffcont", left + 0.2, rail + 0.09, right - 0.2, rail + 0.38)
        block.paint("viali", left + 0.4, rail + 0.155, right - 0.4, rail + 0.325)

    def buffer_input(self, net, x):
        # Rise from the lower op or on row on metal4, clear of the crossings at the axis
        track = self.track_y(net, x)
        self.block.via3(x, track)
        self.block.paint("metal4", x - 0.17, track - 0.17, x + 0.17, self.buffer_gate + 0.17)
        self.stack(x, self.buffer_gate)
        self.track_x.setdefault(net, []).append(x)
        self.vias.append((x, track))

    def buffer_output(self, net, x):
        # Run across on metal4 and drop onto the NAND gate row above its contact
        target = next(column.gate_x for column in self.left + self.right if column.gate == net)
        track = self.track_y(net, target)
        y = self.buffer_gate
        self.stack(x, y)
        self.block.paint("metal4", min(x, target) - 0.17, y - 0.17, max(x, target) + 0.17, y + 0.17)
        self.block.paint("metal4", target - 0.17, track - 0.17, target + 0.17, y + 0.17)
        self.block.via3(target, track)
        self.block.paint("metal3", target - 0.38, track - 0.165, target + 0.38, track + 0.165)

    def stack(self, x, y):
        self.block.via1(x, y)
        self.block.via2(x, y)
        self.block.via3(x, y)
        self.block.square("metal3", x, y, 0.25)

    def input_y(self, net, x):
        left = x < self.center
        return self.xp_y if (net == "xp") == left else self.xn_y

    def twist(self, layer, bridge_layer, bridge_via, half, rows, spans, owner):
        """Draw two nets that trade rows at the axis.

        rows maps each net to its (left, right) row, spans to its (low, high) x.
        The owner jogs on its own layer at the axis, the other net bridges over it.
        """
        block, center = self.block, self.center
        for net, (low, high) in spans.items():
            left_y, right_y = rows[net]
            if net == owner:
                block.paint(layer, low - half, left_y - half, center + 0.15, left_y + half)
                block.paint(layer, center - 0.15, right_y - half, high + half, right_y + half)
                block.paint(layer, center - 0.15, min(left_y, right_y) - half, center + 0.15,
                            max(left_y, right_y) + half)
                continue
            start, end = snap(center - CROSS_GAP), snap(center + CROSS_GAP)
            block.paint(layer, low - half, left_y - half, start + half, left_y + half)
            block.paint(layer, end - half, right_y - half, high + half, right_y + half)
            bridge_via(start, left_y)
            bridge_via(end, right_y)
            block.paint(bridge_layer, start - 0.15, min(left_y, right_y) - 0.15, start + 0.15,
                        max(left_y, right_y) + 0.15)
            block.paint(bridge_layer, start - 0.15, right_y - 0.15, end + 0.15, right_y + 0.15)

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

        # Lift both supplies at both ends, so that each input pin runs between a vss and a vdd stub
        for x in (SUPPLY_X, snap(width - OUTER_X)):
            block.via1(x, 0.34)
            block.paint("metal2", x - 0.15, 0.18, x + 0.15, self.height)
        for x in (OUTER_X, snap(width - SUPPLY_X)):
            block.via1(x, rail + 0.24)
            block.paint("metal2", x - 0.15, self.outer_y[0] - 0.4, x + 0.15, self.height)

        # Screen the input rows from the clock rows above them with a vss row
        block.via2(SUPPLY_X, self.shield_y)
        block.paint("metal3", SUPPLY_X - 0.165, self.shield_y - 0.165, width - SUPPLY_X + 0.165,
                    self.shield_y + 0.165)
        self.pins["vss"] = ("met2", SUPPLY_X)
        self.pins["vdd"] = ("met2", snap(width - SUPPLY_X))

    def draw_tracks(self):
        # Run every track the same distance either side of the axis
        reach = {net: max(abs(x - self.center) for x in xs) for net, xs in self.track_x.items()}
        for pair in TWINS:
            reach.update(dict.fromkeys(pair, max(reach[net] for net in pair)))
        for net in ("tail", "sl"):
            y = self.tracks[net][0]
            self.block.paint("metal3", self.center - reach[net] - 0.165, y - 0.165,
                             self.center + reach[net] + 0.165, y + 0.165)

        # Twist each p and n pair at the axis. The op and on bridges run along the lower row to
        # keep their metal2 away from the input rows above.
        for pair in TWINS:
            rows = self.tracks[pair[0]]
            extents = ((self.center - reach[pair[0]] - 0.165, self.center + reach[pair[0]] + 0.165),) * 2
            self.cross(pair, "metal3", 0.165, rows, extents, (self.block.via3, "metal4"),
                       (self.block.via2, "metal2"), self.vias, 0.5, upper=pair != ("op", "on"),
                       copy=(self.block.via2, "metal2"), reach=reach[pair[0]] - 1.0)

        # Name the latch nodes at the far ends of their tracks
        for net, side in (("qi", 1), ("qbi", -1)):
            x = self.center + side * reach[net]
            self.block.label(net, "metal3", x, self.track_y(net, x))

    def cross(self, pair, layer, half, rows, extents, up, down, obstacles, clearance, upper=True, copy=None,
              reach=2.0):
        """Swap the rows of two nets with a gap of the same size in both rows.

        The net on the lower row at the left bridges on the layer above and the other net on the
        layer below, both along one row (the upper one unless told). The first net also gets a
        short stub on the layer below, so that both carry some of it beside the gap.
        """
        block = self.block
        low, high = rows
        size = CROSS_HALF

        # Move the crossing off the axis only when a via or riser is in the way
        def clear(x):
            return all(abs(other_x - x) >= size + clearance or not low - 0.4 < other_y < high + 0.4
                       for other_x, other_y in obstacles)

        candidates = (snap(self.center + sign * step * 0.05) for step in range(int(reach / 0.05))
                      for sign in (1, -1))
        x = next((x for x in candidates if clear(x)), None)
        if x is None:
            raise ValueError(f"no room to cross {pair[0]} and {pair[1]}")
        start, end = snap(x - size), snap(x + size)

        # Rows either side of the gap
        for y, (outer_left, outer_right) in zip(rows, extents):
            block.paint(layer, outer_left, y - half, start, y + half)
            block.paint(layer, end, y - half, outer_right, y + half)

        # Bridge the nets along one row, the upper net turning at the start or the end
        along, other = (high, low) if upper else (low, high)
        up_turn, down_turn = (start, end) if upper else (end, start)
        for (via, bridge), turn in ((up, up_turn), (down, down_turn)):
            width = BRIDGE_HALF[bridge]
            via(turn, other)
            via(start + end - turn, along)
            block.paint(bridge, turn - width, low - width, turn + width, high + width)
            block.paint(bridge, start - width, along - width, end + width, along + width)

        # Give the upper net its stub of the lower layer
        if copy:
            via, bridge = copy
            width = BRIDGE_HALF[bridge]
            step = 0.35 if along > other else -0.35
            via(up_turn, other)
            block.paint(bridge, up_turn - width, other, up_turn + width, along - step)

    def draw(self):
        self.plan()
        self.draw_rails()
        previous = None
        for column in self.left + self.right:
            self.draw_column(column, previous)
            previous = column
        self.draw_stacks()
        self.draw_buffers()
        self.draw_pair()
        self.draw_tracks()
        pins = {net: (layer, snap(self.block.x0 + x)) for net, (layer, x) in self.pins.items()}
        return {"width": self.width, "height": self.height, "pins": pins}


def draw(script, sizing, x0, y0):
    tcl_procedures(script)
    return LatchLayout(Block(script, x0, y0), sizing).draw()
