"""Transmission-gate switch rows"""

import math

from auric.layout import LayoutError
from auric.layout.caps import bbox, groups
from auric.sizing import SizingError

# Left to right, with the nets on the left and right strips of the first finger; further fingers
# alternate. The switches of one clock sit together so its lines stay short: the anchors, the
# sampling switches split around the top-plate switches on the axis, and the shorts.
GATES = [
    ("sacip", "anchor", "cip", "vcmb"),
    ("sacrn", "anchor", "vcmb", "crn"),
    ("sacrp", "anchor", "crp", "vcmb"),
    ("sacin", "anchor", "vcmb", "cin"),
    ("sip", "input", "inp", "cip"),
    ("srp", "reference", "refn", "crp"),
    ("stp", "top", "vcm", "xp"),
    ("stn", "top", "vcm", "xn"),
    ("srn", "reference", "crn", "refp"),
    ("sin", "input", "inn", "cin"),
    ("shr", "reference_short", "crp", "crn"),
    ("shi", "input_short", "cip", "cin"),
]
AXIS = ("stp", "stn")
CLOCKS = {"input": ("s1", "s1b"), "reference": ("s1", "s1b"), "top": ("s1a", "s1ab"),
          "input_short": ("s2", "s2b"), "reference_short": ("s2", "s2b"), "anchor": ("s1b", "s1")}
GROUPS = ("input", "reference", "input_short", "reference_short", "anchor", "top")
# Gap tracks from the p row up, one track each. A pair shares a track where its nets lie apart, and
# the bottom-plate pairs nest so that each net sees its image's neighbours.
STACK = [("vcm",), ("refn", "refp"), ("inp", "inn"), ("xp", "xn"), ("cip",), ("crn",), ("crp",), ("cin",),
         ("vcmb",)]

FINGER_MAX = 2.5
WIDTH_MIN = 0.42
TRACK = 0.37
TRACK_PITCH = 0.52
LINE_PITCH = 0.8
LINE_FLOOR = 0.75
LINE_CLEAR = 0.54
LINE_TRACKS = 6
DIFF_SPACE = 0.34
SWITCH_SPACE = 0.5
RISER = 0.34
RISER_CLEAR = 0.72


def switch_size(data, group):
    node = data.get("switch", {}).get(group) if isinstance(data.get("switch"), dict) else None
    if not isinstance(node, dict):
        raise SizingError(f"sizing: missing group [switch.{group}]")
    values = []
    for key in ("wn", "ln", "wp", "lp"):
        if key not in node:
            raise SizingError(f"sizing: missing key switch.{group}.{key}")
        values.append(node[key])
    return values


def fingers(wn, wp):
    """Finger count and finger widths of a transmission gate."""
    count = max(1, math.ceil(max(wn, wp) / FINGER_MAX - 1e-9))
    count = max(1, min(count, int(wn / WIDTH_MIN + 1e-9), int(wp / WIDTH_MIN + 1e-9)))
    return count, round(wn / count, 3), round(wp / count, 3)


def devices(data):
    """Generator cells that the switch rows need, keyed by group and type."""
    wanted = {}
    for group in GROUPS:
        wn, ln, wp, lp = switch_size(data, group)
        count, finger_n, finger_p = fingers(wn, wp)
        wanted[f"n_{group}"] = ("sky130_fd_pr__nfet_01v8_lvt", {
            "w": finger_n, "l": ln, "nf": 1, "m": 1, "guard": 0, "topc": 1, "botc": 0})
        wanted[f"p_{group}"] = ("sky130_fd_pr__pfet_01v8_lvt", {
            "w": finger_p, "l": lp, "nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 1})
    return wanted


class Device:
    """Geometry of one generator transistor around its origin."""

    def __init__(self, measured, kind):
        layers = measured["layers"]
        self.cell = measured["cell"]
        diff = "ndiff" if kind == "n" else "pdiff"
        self.diff = bbox(layers[diff])
        pieces = groups(layers["metal1"])
        strips = sorted((box for box in pieces if box[1] < self.diff[3] and box[3] > self.diff[1]),
                        key=lambda box: box[0])
        pads = [box for box in pieces if box not in strips]
        if len(strips) != 2 or len(pads) != 1:
            raise ValueError(f"transistor {self.cell}: expected two contact strips and one gate pad")
        self.left, self.right = strips
        self.pad = pads[0]
        self.nwell = bbox(layers["nwell"]) if "nwell" in layers else None


class SwitchBlock:
    def __init__(self, data, geometry, snap):
        self.snap = snap
        self.groups = {}
        for group in GROUPS:
            wn, ln, wp, lp = switch_size(data, group)
            count, _, _ = fingers(wn, wp)
            n = Device(geometry[f"n_{group}"], "n")
            p = Device(geometry[f"p_{group}"], "p")
            width = max(n.diff[2] - n.diff[0], p.diff[2] - p.diff[0])
            self.groups[group] = {"count": count, "n": n, "p": p,
                                  "pitch": snap(width + DIFF_SPACE)}

        # Lay out the finger centres
        self.fingers = []
        x = 0.0
        for name, group, left, right in GATES:
            info = self.groups[group]
            if self.fingers:
                x += SWITCH_SPACE
            for finger in range(info["count"]):
                if finger:
                    x += info["pitch"]
                else:
                    x += info["pitch"] / 2
                nets = (left, right) if finger % 2 == 0 else (right, left)
                self.fingers.append({"switch": name, "group": group, "x": x, "nets": nets})
            x += info["pitch"] / 2
        self.row_width = snap(x)
        self.axis = snap(sum(self.place_of(AXIS)) / 2)

    def terminals(self):
        """Strip bridges as (net, x centre) in row coordinates."""
        points = []
        for finger in self.fingers:
            info = self.groups[finger["group"]]
            for side, net in zip(("left", "right"), finger["nets"]):
                n, p = getattr(info["n"], side), getattr(info["p"], side)
                low, high = min(n[0], p[0]), max(n[2], p[2])
                points.append((net, finger["x"] + (low + high) / 2, finger["x"] + low,
                               finger["x"] + high))
        return points

    def span(self, net):
        xs = [x for name, x, _, _ in self.terminals() if name == net]
        return min(xs), max(xs)

    def runs(self, side):
        """Neighbouring fingers whose gates on one side share a clock, as lists of x per clock."""
        found = {}
        previous = None
        for finger in self.fingers:
            n_clock, p_clock = CLOCKS[finger["group"]]
            net = n_clock if side == "n" else p_clock
            if net != previous:
                found.setdefault(net, []).append([])
            found[net][-1].append(finger["x"])
            previous = net
        return found

    def place_of(self, names):
        """Outer ends of the fingers of the named switches, in row coordinates."""
        xs = [finger["x"] for finger in self.fingers if finger["switch"] in names]
        return min(xs), max(xs)

    def plan_lines(self, feeds):
        """Give each run of gates a line beside its pads, and link runs and clock gate outputs.

        feeds lists (side, net, x) points where a clock gate output lands. A link stays on the line
        beside the pads while no other clock is in the way, and moves one track further out otherwise.
        """
        self.lines = {}
        self.drops = {}
        for side in ("n", "p"):
            runs = {net: sorted([self.x0 + min(xs), self.x0 + max(xs)] for xs in groups_of_x)
                    for net, groups_of_x in self.runs(side).items()}
            lines = [[net, low, high, 0] for net, spans in runs.items() for low, high in spans]
            links = []
            for net, spans in runs.items():
                for first, second in zip(spans, spans[1:]):
                    links.append((second[0] - first[1], net, first[1], second[0], (first[1], second[0])))
            for feed_side, net, x in feeds:
                if feed_side != side:
                    continue
                if net not in runs:
                    raise LayoutError(f"no {side} line of {net} for its clock gate")
                low, high = min(runs[net], key=lambda span: max(span[0] - x, x - span[1], 0))
                if low <= x <= high:
                    continue
                end = low if x < low else high
                links.append((abs(x - end), net, min(x, end), max(x, end), (end,)))
            drops = []
            for _, net, low, high, ends in sorted(links):
                track = next((track for track in range(LINE_TRACKS)
                              if self.track_free(lines, drops, net, low, high, ends, track)), None)
                if track is None:
                    raise LayoutError(f"no free {side} track to link {net} from {low:.2f} to {high:.2f} um")
                lines.append([net, low, high, track])
                drops.extend((x, track) for x in ends if track)
            self.lines[side] = lines
            self.drops[side] = drops
        self.line_count = {side: 1 + max(line[3] for line in lines) for side, lines in self.lines.items()}

    @staticmethod
    def track_free(lines, drops, net, low, high, ends, track):
        """Whether a link may run on track without touching another clock or its drops."""
        for other, other_low, other_high, other_track in lines:
            if other != net and other_track == track and \
                    low - LINE_CLEAR < other_high and other_low < high + LINE_CLEAR:
                return False
            if other != net and 0 < other_track < track and \
                    any(other_low - LINE_CLEAR < x < other_high + LINE_CLEAR for x in ends):
                return False
        return all(not (0 < track < depth and low - LINE_CLEAR < x < high + LINE_CLEAR) for x, depth in drops)

    def landing(self, side, net, x):
        """Height of the line of net that covers x on one side."""
        heights = self.n_line_y if side == "n" else self.p_line_y
        for name, low, high, track in self.lines[side]:
            if name == net and low - 1e-6 <= x <= high + 1e-6:
                return heights[track]
        raise LayoutError(f"no {side} line of {net} at x = {x:.2f} um")

    def layout(self, x_left, y_bottom, links, edges, feeds=()):
        """Fix every height from the bottom up.

        links maps each gap net to the x positions where it leaves the block.
        """
        snap = self.snap
        self.x0 = snap(x_left)
        self.y_bottom = snap(y_bottom)
        self.links = links
        self.plan_lines(feeds)

        # Collect the gap nets and their spans
        intervals = {}
        for net, x, _, _ in self.terminals():
            intervals.setdefault(net, []).append(self.x0 + x)
        for net, xs in links.items():
            intervals.setdefault(net, []).extend(xs)
        self.intervals = {net: (max(min(xs) - 0.2, edges[0]), min(max(xs) + 0.2, edges[1]))
                          for net, xs in intervals.items()}

        # Stack the gap tracks in a fixed order
        self.track_of = {}
        for index, nets in enumerate(STACK):
            spans = [self.intervals[net] for net in nets]
            if not free(spans[0], spans[1:]):
                raise LayoutError(f"the gap spans of {' and '.join(nets)} overlap")
            self.track_of.update(dict.fromkeys(nets, index))
        self.track_count = len(STACK)

        # Stack the heights from the bottom, leaving room under the p lines for the gate outputs to turn
        self.ntap_y = snap(self.y_bottom + 0.18 + 0.205)
        count = self.line_count["p"]
        lowest = self.ntap_y + 0.145 + LINE_FLOOR + TRACK / 2
        self.p_line_y = [snap(lowest + (count - 1 - index) * LINE_PITCH) for index in range(count)]
        self.turn_y = snap(self.ntap_y + 0.145 + LINE_FLOOR / 2)
        clear = self.p_line_y[0] + TRACK / 2 + 0.34
        below = max(info["p"].diff[3] - info["p"].pad[1] for info in self.groups.values())
        self.p_diff_top = snap(clear + below)
        self.p_pad_bottom = snap(clear)
        first = self.p_diff_top + 0.3 + TRACK / 2
        self.gap_y = [snap(first + index * TRACK_PITCH) for index in range(self.track_count)]
        nwell_top = max(info["p"].nwell[3] - info["p"].diff[3] for info in self.groups.values())
        self.nwell_top = snap(self.p_diff_top + nwell_top)
        self.n_diff_bottom = snap(max(self.gap_y[-1] + TRACK / 2 + 0.3, self.nwell_top + 0.34))
        above = max(info["n"].pad[3] - info["n"].diff[1] for info in self.groups.values())
        pad_top = self.n_diff_bottom + above
        self.n_pad_top = snap(pad_top)
        self.n_line_y = [snap(pad_top + 0.34 + TRACK / 2 + index * LINE_PITCH)
                         for index in range(self.line_count["n"])]
        self.ptap_y = snap(self.n_line_y[-1] + TRACK / 2 + 0.3 + 0.145)
        self.y_top = snap(self.ptap_y + 0.145 + 0.2)
        self.height = snap(self.y_top - self.y_bottom)

    def draw(self, canvas, script, place, supplies, edges, labels):
        """supplies maps vdd and vss to the x of their risers."""
        snap = self.snap
        x0 = self.x0

        # Place the fingers with every gate pad at one height, next to the clock lines
        origins = []
        for index, finger in enumerate(self.fingers):
            info = self.groups[finger["group"]]
            x = snap(x0 + finger["x"])
            n, p = info["n"], info["p"]
            origin = (snap(self.n_pad_top - n.pad[3]), snap(self.p_pad_bottom - p.pad[1]))
            place(script, n.cell, f"{finger['switch']}n_{index}", x, origin[0])
            place(script, p.cell, f"{finger['switch']}p_{index}", x, origin[1])
            origins.append(origin)

        # Bridge n and p strips across the gap and tap them onto their tracks
        terminals = iter(self.terminals())
        for finger, (n_origin, p_origin) in zip(self.fingers, origins):
            info = self.groups[finger["group"]]
            bottom = p_origin + info["p"].diff[3] - 0.2
            top = n_origin + info["n"].diff[1] + 0.2
            for net, x, low, high in (next(terminals), next(terminals)):
                canvas.rect("metal1", x0 + low, bottom, x0 + high, top)
                canvas.via("via1", x0 + x, self.gap_y[self.track_of[net]])
        for net, (low, high) in self.intervals.items():
            y = self.gap_y[self.track_of[net]]
            canvas.rect("metal2", low, y - TRACK / 2, high, y + TRACK / 2)

        # Connect every gate to the line beside its pads
        for finger in self.fingers:
            info = self.groups[finger["group"]]
            x = snap(x0 + finger["x"])
            pad = info["n"].pad
            pad_y = self.n_pad_top - pad[3]
            line = self.n_line_y[0]
            canvas.rect("metal1", x + pad[0], pad_y + pad[1], x + pad[2], line + 0.16)
            canvas.via("via1", x, line)
            pad = info["p"].pad
            pad_y = self.p_pad_bottom - pad[1]
            line = self.p_line_y[0]
            canvas.rect("metal1", x + pad[0], line - 0.16, x + pad[2], pad_y + pad[3])
            canvas.via("via1", x, line)

        # Draw the lines and drop each link to the runs it joins
        for side, heights in (("n", self.n_line_y), ("p", self.p_line_y)):
            for net, low, high, track in self.lines[side]:
                y = heights[track]
                canvas.rect("metal2", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
            for x, track in self.drops[side]:
                canvas.rect("metal2", x - TRACK / 2, min(heights[track], heights[0]) - TRACK / 2,
                            x + TRACK / 2, max(heights[track], heights[0]) + TRACK / 2)

        # Draw the well and taps
        first, last = x0 - 0.2, x0 + self.row_width + 0.2
        canvas.rect("nwell", first - 0.4, self.y_bottom, last + 0.4, self.nwell_top)
        tap(canvas, "nsubdiff", "nsubdiffcont", first, last, self.ntap_y)
        tap(canvas, "psubdiff", "psubdiffcont", first, last, self.ptap_y)

        # Carry each tap rail over to its supply riser
        for net, y in (("vdd", self.ntap_y), ("vss", self.ptap_y)):
            x = supplies[net]
            canvas.rect("metal1", min(x - 0.2, first + 0.2), y - 0.145, max(x + 0.2, last - 0.2), y + 0.145)
        labels.append(("vdd", "metal1", first + 0.3, self.ntap_y - 0.1, first + 0.6, self.ntap_y + 0.1))
        labels.append(("vss", "metal1", first + 0.3, self.ptap_y - 0.1, first + 0.6, self.ptap_y + 0.1))

        # Pin the ports at the cell edges
        for net, side in (("inp", 0), ("refn", 0), ("vcm", 0), ("inn", 1), ("refp", 1)):
            y = self.gap_y[self.track_of[net]]
            x = edges[side]
            inner = x + 0.5 if side == 0 else x - 0.5
            labels.append((net, "metal2", x, y - TRACK / 2, inner, y + TRACK / 2))

    def riser_reach(self, net):
        """Height where a supply riser from the channel ends."""
        if net == "vdd":
            return self.ntap_y
        if net == "vss":
            return self.ptap_y
        raise KeyError(net)


def free(span, taken, clearance=0.35):
    return all(span[0] > high + clearance or span[1] < low - clearance for low, high in taken)


def tap(canvas, diffusion, contact, x1, x2, y):
    canvas.rect(diffusion, x1, y - 0.205, x2, y + 0.205)
    canvas.rect(contact, x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085)
    canvas.rect("locali", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
    canvas.rect("viali", x1 + 0.2, y - 0.085, x2 - 0.2, y + 0.085)
    canvas.rect("metal1", x1 + 0.17, y - 0.145, x2 - 0.17, y + 0.145)
