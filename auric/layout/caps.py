"""Capacitor array layout"""

import itertools

from auric.sizing import SizingError

SWAP = {"cip": "cin", "cin": "cip", "crp": "crn", "crn": "crp"}
TOP_NET = {"cip": "xp", "crp": "xp", "cin": "xn", "crn": "xn"}
BOTTOM_NETS = ("cip", "crp", "crn", "cin")
NET_SIDES = ("xp", "xn")

LINE = 0.3
LINE_SPACE = 0.32
PLATE_SPACE = 1.16
# the metal4 space kept between the top-plate lines of xp and xn in one channel
NET_SPACE = 1.2
# extra row pitch that keeps the top-plate lines further from the plates they pass
CHANNEL_ROOM = 0.6
# weight of a plate of the other net passed by a line, in um of wire
PASSING = 1.0
EXIT_CHOICES = 3
TRACK = 0.28
TRACK_PITCH = 0.48
RISER = 0.23


def counts(data):
    group = data.get("capacitor") if isinstance(data, dict) else None
    if not isinstance(group, dict):
        raise SizingError("sizing: missing group [capacitor]")
    values = {}
    for key in ("ci_units", "cr_units"):
        if key not in group:
            raise SizingError(f"sizing: missing key capacitor.{key}")
        value = group[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"sizing: capacitor.{key} = {value!r} is not a whole count of at least 1")
        values[key] = value
    return values["ci_units"], values["cr_units"]


def arrangement(ci_units, cr_units):
    """Two rows of unit names, left to right; row B mirrors row A with p and n swapped."""
    half = ci_units // 2
    left = ["cip" if index % 2 == 0 else "cin" for index in range(half)]
    right = [SWAP[name] for name in reversed(left)]
    centre = ["crp" if index % 2 == 0 else "crn" for index in range(cr_units)]

    # Put an odd Ci unit beside the reference units, alternating sides with the Cr run
    if ci_units % 2:
        centre = ["cip"] + centre if len(left) % 2 == 0 else centre + ["cip"]
    row_a = left + centre + right
    row_b = [SWAP[name] for name in row_a]
    return row_a, row_b


def centroid(rows, name):
    points = [(column, row) for row, units in enumerate(rows)
              for column, unit in enumerate(units) if unit == name]
    count = len(points)
    return (sum(p[0] for p in points) / count, sum(p[1] for p in points) / count)


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def groups(rects):
    """Bounding boxes of rectangles that touch one another."""
    boxes = []
    for rect in rects:
        merged = list(rect)
        changed = True
        while changed:
            changed = False
            for other in boxes[:]:
                if (other[0] <= merged[2] and merged[0] <= other[2]
                        and other[1] <= merged[3] and merged[1] <= other[3]):
                    merged = [min(merged[0], other[0]), min(merged[1], other[1]),
                              max(merged[2], other[2]), max(merged[3], other[3])]
                    boxes.remove(other)
                    changed = True
        boxes.append(tuple(merged))
    return boxes


class Unit:
    """Geometry of one generator MIM unit around its origin."""

    def __init__(self, measured):
        layers = measured["layers"]
        self.cell = measured["cell"]
        self.metal3 = bbox(layers["metal3"])
        self.capm = bbox(layers["mimcap"])
        plates = groups(layers["metal4"])
        self.top = max(plates, key=lambda box: _overlap(box, self.capm))
        others = [box for box in plates if box != self.top]
        if len(others) != 1:
            raise ValueError(f"MIM unit {self.cell}: expected one bottom-plate contact on metal4")
        self.strip = others[0]


def _overlap(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return max(width, 0) * max(height, 0)


class CapArray:
    """Common-centroid array of Ci and Cr with a ring of dummy units."""

    def __init__(self, data, unit, snap):
        self.snap = snap
        self.ci_units, self.cr_units = counts(data)
        self.unit = unit
        self.rows = arrangement(self.ci_units, self.cr_units)
        self.columns = len(self.rows[0]) + 2
        m3 = unit.metal3
        self.pitch_x = snap(m3[2] - m3[0] + PLATE_SPACE)
        reach = max(unit.strip[3], -unit.strip[1], unit.top[3], -unit.top[1])
        plates = m3[3] - m3[1] + PLATE_SPACE
        one = snap(max(2 * reach + 2 * LINE_SPACE + LINE, plates) + CHANNEL_ROOM)
        self.stub_x = min(max(0.0, unit.top[0] + 0.3), unit.top[2] - 0.3)
        # Space the rows (dummy, A, B, dummy) from the top down
        self.row_offsets = [0.0, one, snap(2 * one), snap(3 * one)]
        self.exit_drop = snap(PLATE_SPACE + 0.3)

    def layout(self, x_left, y_bottom):
        unit = self.unit
        snap = self.snap
        self.column_x = [snap(x_left - unit.metal3[0] + index * self.pitch_x)
                         for index in range(self.columns)]
        last_m3 = snap(self.column_x[-1] + unit.metal3[2])
        self.y_exit = snap(y_bottom + 0.2)
        bottom_m3 = snap(self.y_exit + self.exit_drop)
        bottom_row = snap(bottom_m3 - unit.metal3[1])
        total = self.row_offsets[-1]
        self.row_y = [snap(bottom_row + total - offset) for offset in self.row_offsets]
        self.top_edge = snap(self.row_y[0] + unit.metal3[3])
        self.x_left = snap(x_left)
        self.x_right = last_m3
        self.width = snap(self.x_right - self.x_left)
        self.height = snap(self.top_edge - y_bottom)
        self.bottom_m3 = bottom_m3

        # Put one channel of top-plate lines above row A, one between the rows and one under row B
        y_top, y_a, y_b, y_bottom_row = self.row_y
        self.channel_y = [snap((y_top + y_a) / 2), snap((y_a + y_b) / 2), snap((y_b + y_bottom_row) / 2)]

        # Find the bottom-plate risers and collection tracks
        x_first = snap(unit.capm[2] + 0.26)
        self.riser_offset = (x_first, snap(x_first + 0.55))
        self.track_y = {net: snap(y_bottom_row + (1.5 - index) * TRACK_PITCH)
                        for index, net in enumerate(BOTTOM_NETS)}
        self.risers = []
        for row, units in enumerate(self.rows):
            for column, name in enumerate(units, start=1):
                x = snap(self.column_x[column] + self.riser_offset[row])
                self.risers.append((name, x, self.row_y[row + 1]))

    def gaps(self):
        """Centres of the metal3 gaps between neighbouring columns, left to right."""
        m3 = self.unit.metal3
        return [self.snap((self.column_x[column - 1] + m3[2] + self.column_x[column] + m3[0]) / 2)
                for column in range(1, self.columns)]

    def plan_top_plates(self, targets):
        """Choose the channels that the top plates join so the two routes never cross.

        Each unit joins the channel above it, below it or both. A net whose channels are not joined
        through its own plates rises between them in the outermost gap on its side (xp left, xn
        right), and each net leaves the lowest channel in a gap near its target. Every channel
        holds one line per net, apart in x. The pair of routes with the least wire wins, counting
        each plate of the other net that a line passes and the difference between the two.
        """
        gaps = self.gaps()
        rises = {"xp": gaps[0], "xn": gaps[-1]}
        units = [(row, self.snap(self.column_x[column] + self.stub_x), TOP_NET[name])
                 for row, names in enumerate(self.rows) for column, name in enumerate(names, start=1)]
        options = {}
        for net in NET_SIDES:
            own = [(row, x) for row, x, owner in units if owner == net]
            others = [(row, x) for row, x, owner in units if owner != net]
            found = []
            for exit in sorted(gaps, key=lambda x: abs(x - targets[net]))[:EXIT_CHOICES]:
                for choice in itertools.product(((0,), (1,), (0, 1)), repeat=len(own)):
                    spans, rising, length = self.route(own, choice, exit, rises[net])
                    passed = sum(1 for row, x in others for channel in (row, row + 1)
                                 if spans[channel] and spans[channel][0] <= x <= spans[channel][1])
                    length += abs(exit - targets[net])
                    found.append((length + PASSING * passed, length, spans, rising, choice, exit))
            options[net] = sorted(found, key=lambda option: option[0])
        best = None
        for first in options["xp"]:
            if best and first[0] + options["xn"][0][0] >= best[0]:
                break
            for second in options["xn"]:
                if best and first[0] + second[0] >= best[0]:
                    break
                cost = first[0] + second[0] + abs(first[1] - second[1])
                if (best is None or cost < best[0]) and self.routes_apart(first, second, rises):
                    best = (cost, first, second)
        if best is None:
            raise ValueError("no crossing-free route for the top plates")
        plan = {"units": units, "rises": rises}
        for net, (_, _, spans, rising, choice, exit) in zip(NET_SIDES, best[1:]):
            plan[net] = {"spans": spans, "rising": rising, "choice": choice, "exit": exit}
        self.top_plan = plan
        return {net: plan[net]["exit"] for net in NET_SIDES}

    def route(self, own, choice, exit, rise):
        """Channel spans, rise and wire length of one net for one choice of channels per unit."""
        points = [[], [], [exit]]
        group = {2: 2}
        for (row, x), sides in zip(own, choice):
            for side in sides:
                points[row + side].append(x)
                group.setdefault(row + side, row + side)
        for (row, x), sides in zip(own, choice):
            if len(sides) == 2:
                old, new = group[row + 1], group[row]
                group = {channel: new if mark == old else mark for channel, mark in group.items()}
        rising = None
        pitch = self.row_offsets[1]
        length = pitch / 2 * sum(len(sides) for sides in choice)
        if len(set(group.values())) > 1:
            tied = [min((channel for channel in group if group[channel] == mark),
                        key=lambda channel: min(abs(x - rise) for x in points[channel]))
                    for mark in set(group.values())]
            for channel in tied:
                points[channel].append(rise)
            rising = (min(tied), max(tied))
            length += pitch * (rising[1] - rising[0])
        spans = [(min(xs), max(xs)) if xs else None for xs in points]
        return spans, rising, length + sum(high - low for low, high in (span for span in spans if span))

    @staticmethod
    def routes_apart(first, second, rises):
        """Whether two routes keep apart in every channel and past each rise."""
        for one, other in zip(first[2], second[2]):
            if one and other and one[0] - NET_SPACE < other[1] and other[0] - NET_SPACE < one[1]:
                return False
        for net, route, other in (("xp", first, second), ("xn", second, first)):
            if route[3]:
                for channel in range(route[3][0], route[3][1] + 1):
                    span = other[2][channel]
                    if span and span[0] - NET_SPACE < rises[net] < span[1] + NET_SPACE:
                        return False
        return True

    def blocked_exits(self):
        """x ranges where an exit riser would meet a bottom-plate riser."""
        return [(x - 0.5, x + 0.5) for _, x, _ in self.risers]

    def draw(self, canvas, script, exits, spine_bottom, place):
        unit = self.unit
        snap = self.snap
        y_top, y_a, y_b, y_low = self.row_y

        # Place every unit
        for row in range(4):
            for column in range(self.columns):
                name = self._name(row, column)
                place(script, unit.cell, f"C{name}_{row}_{column}",
                      self.column_x[column], self.row_y[row])

        # Tie dummy plates together and to their own bottom plates
        for row in range(4):
            for column in range(self.columns):
                if not self._dummy(row, column):
                    continue
                x, y = self.column_x[column], self.row_y[row]
                canvas.rect("metal4", x + unit.top[2] - 0.1, y - 0.5, x + unit.strip[0] + 0.1, y + 0.5)
                if column + 1 < self.columns and self._dummy(row, column + 1):
                    canvas.rect("metal3", x + unit.metal3[2] - 0.01, y + unit.metal3[1],
                                self.column_x[column + 1] + unit.metal3[0] + 0.01, y + unit.metal3[3])
                if row + 1 < 4 and self._dummy(row + 1, column):
                    canvas.rect("metal3", x + unit.metal3[0], self.row_y[row + 1] + unit.metal3[3] - 0.01,
                                x + unit.metal3[2], y + unit.metal3[1] + 0.01)

        # Bring every bottom plate down to its collection track
        spans = {net: [] for net in BOTTOM_NETS}
        for name, x, y in self.risers:
            canvas.via("via2", x, y)
            canvas.via("via1", x, y)
            track = self.track_y[name]
            canvas.rect("metal1", x - RISER / 2, track, x + RISER / 2, y)
            canvas.via("via1", x, track)
            spans[name].append(x)

        # Drop each track to its exit below the array
        for net, x in exits.items():
            track = self.track_y[net]
            canvas.rect("metal1", x - RISER / 2, self.y_exit, x + RISER / 2, track)
            canvas.via("via1", x, track)
            canvas.via("via1", x, self.y_exit)
            canvas.via("via2", x, self.y_exit, pad=0.5)
            spans[net].append(x)
        for net, xs in spans.items():
            if xs:
                track = self.track_y[net]
                canvas.rect("metal2", min(xs) - 0.16, track - TRACK / 2, max(xs) + 0.16, track + TRACK / 2)

        # Join the top plates to their channels and each route to its rise and exit
        plan = self.top_plan
        stub_half = 0.3
        for net in NET_SIDES:
            route = plan[net]
            own = [(row, x) for row, x, owner in plan["units"] if owner == net]
            for (row, x), sides in zip(own, route["choice"]):
                y = self.row_y[row + 1]
                for side in sides:
                    line = self.channel_y[row + side]
                    plate = y + (unit.top[3] if line > y else unit.top[1])
                    canvas.rect("metal4", x - stub_half, plate, x + stub_half, line)
            for channel, span in enumerate(route["spans"]):
                if span:
                    y = self.channel_y[channel]
                    canvas.rect("metal4", span[0] - stub_half, y - LINE / 2, span[1] + stub_half, y + LINE / 2)
            if route["rising"]:
                x = plan["rises"][net]
                high, low = (self.channel_y[channel] for channel in route["rising"])
                canvas.rect("metal4", x - LINE / 2, low - LINE / 2, x + LINE / 2, high + LINE / 2)
            x = route["exit"]
            canvas.rect("metal4", x - LINE / 2, spine_bottom - LINE / 2, x + LINE / 2, self.channel_y[2])

    def _dummy(self, row, column):
        return row in (0, 3) or column in (0, self.columns - 1)

    def _name(self, row, column):
        if self._dummy(row, column):
            return "dummy"
        return self.rows[row - 1][column - 1]
