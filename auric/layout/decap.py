"""Anchor node link and decoupling"""

from auric.layout.caps import bbox, groups
from auric.layout.switches import Device
from auric.sizing import SizingError

LINK_SPACE = 0.6
GATE_ROUTE = 0.3
TAP_SPACE = 0.3
BAR = 0.17


def size(data, group, keys):
    node = data.get("common_mode", {}).get(group) if isinstance(data.get("common_mode"), dict) else None
    if not isinstance(node, dict):
        raise SizingError(f"sizing: missing group [common_mode.{group}]")
    for key in keys:
        if key not in node:
            raise SizingError(f"sizing: missing key common_mode.{group}.{key}")
    return [node[key] for key in keys]


def devices(data):
    """Generator cells of the vcm to vcmb link and the vcmb decoupling capacitor."""
    link_w, link_l = size(data, "isolation", ("w", "l"))
    decap_w, decap_l, fingers = size(data, "decoupling", ("w", "l", "fingers"))
    return {
        "link": ("sky130_fd_pr__nfet_01v8_lvt", {
            "w": link_w, "l": link_l, "nf": 1, "m": 1, "guard": 0, "topc": 1, "botc": 0}),
        # Keep the capacitor on local interconnect so the array risers can pass over it on metal1
        "decap": ("sky130_fd_pr__nfet_01v8", {
            "w": decap_w, "l": decap_l, "nf": fingers, "m": 1, "guard": 0, "topc": 1, "botc": 0,
            "viasrc": 0, "viadrn": 0, "viagate": 0}),
    }


class Decap:
    """Geometry of the local-interconnect decoupling transistor around its origin."""

    def __init__(self, measured):
        layers = measured["layers"]
        self.cell = measured["cell"]
        self.diff = bbox(layers["ndiff"])
        self.poly = bbox(layers["poly"])
        self.contact = bbox(layers["polycont"])
        pieces = groups(layers["locali"])
        self.strips = sorted((box for box in pieces if box[3] < self.contact[1]), key=lambda box: box[0])
        if len(self.strips) < 2:
            raise ValueError(f"transistor {self.cell}: expected source and drain strips on locali")


class CommonMode:
    """The vcm to vcmb link beside the switch rows and the vcmb decoupling above them."""

    def __init__(self, geometry, snap):
        self.snap = snap
        self.link = Device(geometry["link"], "n")
        self.decap = Decap(geometry["decap"])
        diff = self.link.diff
        self.reserve = snap(LINK_SPACE + (diff[2] - diff[0]) + LINK_SPACE + GATE_ROUTE + 0.3)

    def place_link(self, row_left):
        """Fix the link centre and return the x of its vcm and vcmb strips."""
        link = self.link
        self.link_x = self.snap(row_left - LINK_SPACE - link.diff[2])
        self.gate_x = self.snap(self.link_x + link.diff[0] - LINK_SPACE - GATE_ROUTE / 2)
        return {"vcm": self.snap(self.link_x + sum(link.left[::2]) / 2),
                "vcmb": self.snap(self.link_x + sum(link.right[::2]) / 2)}

    def draw_link(self, canvas, script, place, block):
        snap = self.snap
        link = self.link
        x = self.link_x
        y = snap(block.n_diff_bottom - link.diff[1])
        place(script, link.cell, "mcmiso", x, y)

        # Drop both strips to their gap tracks
        for strip, net in ((link.left, "vcm"), (link.right, "vcmb")):
            track = block.gap_y[block.track_of[net]]
            canvas.rect("metal1", x + strip[0], track - 0.2, x + strip[2], y + strip[3])
            canvas.via("via1", snap(x + (strip[0] + strip[2]) / 2), track)

        # Tie the gate to the vdd tap rail
        pad = link.pad
        half = GATE_ROUTE / 2
        canvas.rect("metal1", self.gate_x - half, y + pad[1], x + pad[2], y + pad[3])
        canvas.rect("metal1", self.gate_x - half, block.ntap_y - 0.145, self.gate_x + half, y + pad[3])
        canvas.rect("metal1", self.gate_x - half, block.ntap_y - 0.145, block.x0, block.ntap_y + 0.145)

        # Extend the row's substrate tap over the link
        first = snap(x + link.diff[0] - 0.2)
        tap_y = block.ptap_y
        canvas.rect("psubdiff", first, tap_y - 0.205, block.x0, tap_y + 0.205)
        canvas.rect("psubdiffcont", first + 0.12, tap_y - 0.085, block.x0, tap_y + 0.085)
        canvas.rect("locali", first + 0.04, tap_y - 0.085, block.x0, tap_y + 0.085)

    def decap_span(self, centre):
        """x range of the gate bar, where the vcmb riser may land."""
        contact = self.decap.contact
        return centre + contact[0] + 0.2, centre + contact[2] - 0.2

    def draw_decap(self, canvas, script, place, block, centre, riser_x, via_y):
        """Place the capacitor on the row's substrate tap and join its gate to the vcmb riser."""
        snap = self.snap
        decap = self.decap
        y = snap(block.ptap_y + 0.205 + TAP_SPACE - decap.diff[1])
        place(script, decap.cell, "mcmdec", centre, y)

        # Run every strip down onto the tap
        for strip in decap.strips:
            canvas.rect("locali", centre + strip[0], block.ptap_y, centre + strip[2], y + strip[3])

        # Join the gate contacts and drop to the riser
        contact = decap.contact
        gate_y = snap(y + (contact[1] + contact[3]) / 2)
        canvas.rect("locali", centre + contact[0], y + contact[1], centre + contact[2], y + contact[3])
        canvas.via("viali", riser_x, gate_y)
        canvas.rect("metal1", riser_x - 0.15, via_y, riser_x + 0.15, gate_y + 0.115)
        canvas.via("via1", riser_x, via_y)
        canvas.via("via2", riser_x, via_y)
        return snap(y + decap.poly[3])
