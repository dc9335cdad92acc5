"""Local clock gates"""

from auric.layout.caps import bbox, groups
from auric.layout.switches import AXIS
from auric.sizing import SizingError

# Each clock pin drives two inverters side by side under the switches they serve, the first
# output feeding the second.
CHAINS = (("clk1", "s1b", "s1"), ("clk2", "s2b", "s2"), ("clk1a", "s1ab", "s1a"))
STAGES = ("first", "second")
# The output of each pair sits halfway between the last finger of the first switch and the first of
# the second: s1a on the axis, s1 and s2 in the middle of the anchors and the shorts, far from the
# top-plate trunks, so that a clock edge after sampling moves xp and xn alike.
PLACES = {"clk1": ("sacrn", "sacrp"), "clk1a": AXIS, "clk2": ("shi", "shi")}

PITCH = 1.1
TAP_HEIGHT = 0.41
TAP_SPACE = 0.3
CONTACT_RISE = 0.65
PAD_CLEAR = 1.35
TOP_SPACE = 0.3
CLOCK_ROWS = (0.9, 1.65)
STRIP = 0.23
# the gate contact sits this far outside the source strip, in the gap where the strip does not reach
CONTACT_SHIFT = 0.08


def size(data, stage):
    node = data.get("clock", {}).get(stage) if isinstance(data.get("clock"), dict) else None
    if not isinstance(node, dict):
        raise SizingError(f"sizing: missing group [clock.{stage}]")
    for key in ("wn", "wp", "l"):
        if key not in node:
            raise SizingError(f"sizing: missing key clock.{stage}.{key}")
    return node["wn"], node["wp"], node["l"]


def devices(data):
    """Generator cells of the two inverter stages, gates contacted towards each other on li."""
    wanted = {}
    for stage in STAGES:
        wn, wp, l = size(data, stage)
        wanted[f"gate_{stage}_n"] = ("sky130_fd_pr__nfet_01v8", {
            "w": wn, "l": l, "nf": 1, "m": 1, "guard": 0, "topc": 1, "botc": 0, "viagate": 0})
        wanted[f"gate_{stage}_p"] = ("sky130_fd_pr__pfet_01v8", {
            "w": wp, "l": l, "nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 1, "viagate": 0})
    return wanted


class Gate:
    """Geometry of one inverter transistor around its origin."""

    def __init__(self, measured, kind):
        layers = measured["layers"]
        self.cell = measured["cell"]
        self.diff = bbox(layers["ndiff" if kind == "n" else "pdiff"])
        self.contact = bbox(layers["polycont"])
        self.nwell = bbox(layers["nwell"]) if "nwell" in layers else None
        strips = sorted(groups(layers["metal1"]), key=lambda box: box[0])
        if len(strips) != 2:
            raise ValueError(f"transistor {self.cell}: expected two contact strips")
        self.left, self.right = strips

    def column(self, side):
        strip = self.right if side > 0 else self.left
        return (strip[0] + strip[2]) / 2


class ClockGates:
    """Inverter columns under the switch rows, n devices below and p devices above."""

    def __init__(self, geometry, snap):
        self.snap = snap
        self.stages = {stage: (Gate(geometry[f"gate_{stage}_n"], "n"), Gate(geometry[f"gate_{stage}_p"], "p"))
                       for stage in STAGES}
        n_height = max(n.diff[3] - n.diff[1] for n, _ in self.stages.values())
        p_height = max(p.diff[3] - p.diff[1] for _, p in self.stages.values())
        self.n_bottom = TAP_HEIGHT + TAP_SPACE
        self.n_top = self.n_bottom + n_height
        self.contact = snap(self.n_top + CONTACT_RISE)
        self.p_top = snap(self.n_top + PAD_CLEAR + p_height)
        self.height = snap(self.p_top + TOP_SPACE)

    def layout(self, places, y_bottom):
        """Put the output of each clock's pair on its place and return the x of every output."""
        snap = self.snap
        self.y0 = snap(y_bottom)
        self.columns = []
        for clock, middle, output in CHAINS:
            for index, stage in enumerate(STAGES):
                n, p = self.stages[stage]
                x = snap(places[clock] - self.stages["second"][1].column(1) + (index - 1) * PITCH)
                self.columns.append({"x": x, "stage": stage, "input": clock if stage == "first" else middle,
                                     "output": middle if stage == "first" else output,
                                     "drain": snap(x + p.column(1)), "gate": snap(x + n.column(-1) - CONTACT_SHIFT)})
        self.columns.sort(key=lambda column: column["x"])
        self.outputs = {column["output"]: column["drain"] for column in self.columns}
        self.inputs = {column["input"]: column["gate"] for column in self.columns if column["stage"] == "first"}
        return self.outputs

    def draw(self, canvas, script, place, turn_y, vdd_y):
        """Draw the columns; every output rises on metal2 to turn_y and vdd reaches the rail at vdd_y."""
        snap = self.snap
        y0 = self.y0
        tap_y = y0 + TAP_HEIGHT / 2
        n_bottom = y0 + self.n_bottom
        p_top = y0 + self.p_top
        contact = y0 + self.contact
        previous = None
        for column in self.columns:
            x = column["x"]
            n, p = self.stages[column["stage"]]
            place(script, n.cell, f"g{column['output']}n", x, snap(n_bottom - n.diff[1]))
            place(script, p.cell, f"g{column['output']}p", x, snap(p_top - p.diff[3]))
            n_top = n_bottom + n.diff[3] - n.diff[1]
            p_bottom = p_top - (p.diff[3] - p.diff[1])

            # Join both gates on li and bring them to a contact on the source side
            n_pad = snap(n_bottom - n.diff[1] + n.contact[1])
            p_pad = snap(p_top - p.diff[3] + p.contact[3])
            canvas.rect("locali", x - 0.085, n_pad, x + 0.085, p_pad)
            gate = column["gate"]
            canvas.rect("locali", gate - 0.085, contact - 0.085, x + 0.085, contact + 0.085)
            canvas.rect("viali", gate - 0.085, contact - 0.085, gate + 0.085, contact + 0.085)
            canvas.rect("metal1", gate - 0.16, contact - 0.16, gate + 0.16, contact + 0.16)

            # Tie the sources to the rails
            source = snap(x + n.column(-1))
            canvas.rect("metal1", source - STRIP / 2, tap_y, source + STRIP / 2, n_top - 0.1)
            source = snap(x + p.column(-1))
            canvas.rect("metal1", source - STRIP / 2, p_bottom + 0.1, source + STRIP / 2, vdd_y)

            # Join the drains across the gap and lift the output
            drain_n, drain_p = snap(x + n.column(1)), column["drain"]
            canvas.rect("metal1", drain_n - STRIP / 2, n_top - 0.1, drain_n + STRIP / 2, contact + 0.13)
            canvas.rect("metal1", min(drain_n, drain_p) - STRIP / 2, contact - 0.13,
                        max(drain_n, drain_p) + STRIP / 2, contact + 0.13)
            canvas.rect("metal1", drain_p - STRIP / 2, contact - 0.13, drain_p + STRIP / 2, p_bottom + 0.1)
            canvas.via("via1", drain_p, p_top - 0.16)
            canvas.rect("metal2", drain_p - 0.16, p_top - 0.16, drain_p + 0.16, turn_y)

            # Feed the second stage from the first
            if column["stage"] == "second":
                canvas.rect("metal1", previous - STRIP / 2, contact - 0.13, gate, contact + 0.13)
            previous = drain_p

        # Lay the tap under the n devices and the well over the p devices
        left = self.columns[0]["x"] - PITCH / 2 - 0.2
        right = self.columns[-1]["x"] + PITCH / 2 + 0.2
        canvas.rect("psubdiff", left, y0, right, y0 + TAP_HEIGHT)
        canvas.rect("psubdiffcont", left + 0.12, tap_y - 0.085, right - 0.12, tap_y + 0.085)
        canvas.rect("locali", left + 0.04, tap_y - 0.085, right - 0.04, tap_y + 0.085)
        canvas.rect("viali", left + 0.2, tap_y - 0.085, right - 0.2, tap_y + 0.085)
        canvas.rect("metal1", left + 0.17, tap_y - 0.145, right - 0.17, tap_y + 0.145)
        well = min(p.nwell[1] - p.diff[3] for _, p in self.stages.values())
        canvas.rect("nwell", left, p_top + well, right, y0 + self.height)
        self.span = (left, right)
        self.tap_y = snap(tap_y)

    def draw_inputs(self, canvas):
        """Drop every clock from its row to the first stage; returns the row height and x of each clock."""
        rows = {}
        for index, (clock, x) in enumerate(self.inputs.items()):
            y = self.snap(self.y0 + CLOCK_ROWS[index % 2])
            canvas.via("via1", x, self.y0 + self.contact)
            canvas.rect("metal2", x - 0.15, y, x + 0.15, self.y0 + self.contact)
            canvas.via("via2", x, y)
            rows[clock] = (y, x)
        return rows
