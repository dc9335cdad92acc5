"""Guard ring and common-centroid rules."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# sky130 GDS layers (layer, datatype)
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "psdm": (94, 20),
}

# Magic writes plain and port labels on the label purpose and the pin box on
# purpose 16, and other tools put the text on the pin purpose.
LABEL_LAYERS = {
    "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
}

INPUT_NETS = ("xp", "xn")
RING_NET = "vss"
TOLERANCE_UM = 0.01


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    passed: bool
    figures: str
    reason: str = ""
    values: dict = field(default_factory=dict)

    def line(self):
        verdict = "PASS" if self.passed else f"FAIL ({self.reason})"
        return f"{self.rule}: {self.figures}  {verdict}"


@dataclass
class Ring:
    enclosed: db.Region
    contacts: int
    net: object
    names: list

    @property
    def tied(self):
        return RING_NET in self.names


def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise RuleError(f"no cell {cell_name} in {path} (top cells: {tops})")
    return layout, cell


def read_labels(layout, cell):
    labels = []
    for conductor, sources in LABEL_LAYERS.items():
        for layer, datatype in sources:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.append((text.string, conductor, db.Point(text.x, text.y)))
    return labels


class Connectivity:
    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {
            name: self.l2n.make_polygon_layer(layout.layer(*number), name)
            for name, number in LAYERS.items()
        }
        self.flat = {
            name: db.Region(cell.begin_shapes_rec(layout.layer(*number)))
            for name, number in LAYERS.items()
        }

        # Split diffusion at the gates
        layers = self.layers
        source_drain = layers["diff"] - layers["poly"]
        self.l2n.register(source_drain, "source_drain")

        # Connect poly and diffusion up to met1
        conductors = [layers["poly"], source_drain, layers["tap"], layers["licon"],
                      layers["li1"], layers["mcon"], layers["met1"]]
        for conductor in conductors:
            self.l2n.connect(conductor)
        for lower in (layers["poly"], source_drain, layers["tap"]):
            self.l2n.connect(lower, layers["licon"])
        self.l2n.connect(layers["licon"], layers["li1"])
        self.l2n.connect(layers["li1"], layers["mcon"])
        self.l2n.connect(layers["mcon"], layers["met1"])
        self.l2n.extract_netlist()

    def probe(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def gates(self, nets):
        poly = db.Region()
        for net in nets:
            poly += self.l2n.shapes_of_net(net, self.layers["poly"], True)
        return (poly & self.flat["diff"]).merged()


def label_nets(connectivity, labels):
    nets = {}
    for text, conductor, point in labels:
        net = connectivity.probe(conductor, point)
        if net is not None:
            nets.setdefault(text, {})[net.cluster_id] = net
    return nets


def find_rings(connectivity, nets):
    flat = connectivity.flat
    p_tap = (flat["tap"] & flat["psdm"]).merged()
    closed, open_shapes = [], []
    for polygon in p_tap.each():
        if polygon.holes() == 0:
            open_shapes.append(polygon)
            continue
        shape = db.Region(polygon)
        contacts = flat["licon"].interacting(shape)
        net = None
        if not contacts.is_empty():
            center = next(iter(contacts.each())).bbox().center()
            net = connectivity.probe("licon", center)
        names = []
        if net is not None:
            names = sorted(text for text, found in nets.items() if net.cluster_id in found)
        closed.append(Ring(shape.holes().merged(), contacts.count(), net, names))
    return closed, open_shapes


def centroid(region):
    area = moment_x = moment_y = 0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for points in contours:
            for start, end in zip(points, points[1:] + points[:1]):
                cross = start.x * end.y - end.x * start.y
                area += cross
                moment_x += (start.x + end.x) * cross
                moment_y += (start.y + end.y) * cross
    return moment_x / (3 * area), moment_y / (3 * area)


def describe_ring(ring, split_over=0):
    if split_over:
        return f"closed yes, but the gates sit in {split_over} separate rings"
    if ring is None:
        return "closed no, net none"
    net = ",".join(ring.names) or "unlabelled"
    return f"closed yes, net {net}, contacts {ring.contacts}"


def check(path, cell_name="comparator", log=None):
    log = log or (lambda message: None)

    # Read the layout and its top-cell labels
    layout, cell = read_cell(path, cell_name)
    labels = read_labels(layout, cell)
    cell.flatten(-1, True)
    dbu = layout.dbu
    log(f"rules: read {path}, cell {cell_name}, {len(labels)} labels on li1 and met1")

    # Trace the labelled nets
    connectivity = Connectivity(layout, cell)
    nets = label_nets(connectivity, labels)
    rings, open_shapes = find_rings(connectivity, nets)
    log(f"rules: {len(rings)} closed p+ tap rings, {len(open_shapes)} open p+ tap shapes")

    # Collect the gates on xp and xn
    problem = ""
    gates = {}
    for name in INPUT_NETS:
        if name not in nets:
            problem = problem or f"no label {name} on li1 or met1 over a shape in {cell_name}"
            gates[name] = db.Region()
            continue
        gates[name] = connectivity.gates(nets[name].values())
        if gates[name].is_empty():
            problem = problem or f"net {name} reaches no transistor gate"
    if not problem and set(nets["xp"]) & set(nets["xn"]):
        problem = "xp and xn are one net"
    log(f"rules: {gates['xp'].count()} xp gates, {gates['xn'].count()} xn gates in the cell")

    # Keep the gates inside a closed ring
    ring = None
    split_over = 0
    inputs = {name: db.Region() for name in INPUT_NETS}
    if not problem:
        enclosed = db.Region()
        for candidate in rings:
            enclosed += candidate.enclosed
        inputs = {name: gates[name].inside(enclosed.merged()) for name in INPUT_NETS}
        if inputs["xp"].is_empty() or inputs["xn"].is_empty():
            problem = "no closed p+ tap ring encloses both xp and xn gates"
            pair_box = (gates["xp"] + gates["xn"]).bbox()
            if any(pair_box.inside(shape.bbox()) for shape in open_shapes):
                problem += ", and the p+ tap around them has a gap"

    # Pick the ring holding every input gate, tied rings first
    if not problem:
        pair = inputs["xp"] + inputs["xn"]
        holding = [candidate for candidate in rings if (pair - candidate.enclosed).is_empty()]
        if not holding:
            split_over = sum(not candidate.enclosed.interacting(pair).is_empty() for candidate in rings)
            problem = "the xp and xn gates are split over more than one ring"
        else:
            holding.sort(key=lambda candidate: (not candidate.tied, candidate.enclosed.area()))
            ring = holding[0]

    # Judge the guard ring
    figures = describe_ring(ring, split_over)
    if ring is None:
        guard = Result("guard_ring", False, figures, problem)
    elif ring.contacts == 0:
        guard = Result("guard_ring", False, figures, "ring has no licon contact")
    elif not ring.tied:
        guard = Result("guard_ring", False, figures, f"ring is not on the net labelled {RING_NET}")
    else:
        counts = f"encloses {inputs['xp'].count()} xp and {inputs['xn'].count()} xn gates"
        guard = Result("guard_ring", True, f"{figures}, {counts}")
    guard.values = {"closed": ring is not None, "tied": bool(ring and ring.tied)}

    # Judge the common centroid
    if ring is None:
        common = Result("common_centroid", False, "xp none, xn none", problem)
        return [guard, common]
    points = {name: centroid(inputs[name]) for name in INPUT_NETS}
    points = {name: (round(x * dbu, 6) + 0.0, round(y * dbu, 6) + 0.0) for name, (x, y) in points.items()}
    distance = math.dist(points["xp"], points["xn"])
    figures = ", ".join(
        f"{name} ({x:.4f}, {y:.4f}) um over {inputs[name].count()} gates"
        for name, (x, y) in points.items()
    )
    figures += f", distance {distance:.4f} um, limit {TOLERANCE_UM} um"

    # Allow a rounding margin well below the 1 nm GDS grid
    passed = distance <= TOLERANCE_UM + 1e-9
    reason = "" if passed else "the xp and xn gate centroids are apart"
    common = Result("common_centroid", passed, figures, reason, {"distance_um": distance, **points})
    return [guard, common]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="auric rules",
                                     description="Guard ring and common-centroid rules on a GDS.")
    parser.add_argument("gds", help="layout, for example build/gds/comparator.gds")
    parser.add_argument("--cell", default="comparator", help="top cell (default comparator)")
    args = parser.parse_args(argv)

    print(f"rules: checking {args.gds}, cell {args.cell}", flush=True)
    try:
        results = check(args.gds, args.cell, log=lambda message: print(message, flush=True))
    except RuleError as error:
        print(f"rules: FAIL ({error})")
        return 1
    for result in results:
        print(result.line())
    passed = all(result.passed for result in results)
    print("rules: pass" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
