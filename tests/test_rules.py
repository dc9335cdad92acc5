"""Guard ring and common-centroid rule tests."""


import klayout.db as db
import pytest

from auric import ROOT, rules

CASES = ROOT / "tests" / "cases"
COMPARATOR_GDS = ROOT / "build" / "gds" / "comparator.gds"

LAYERS = dict(rules.LAYERS, nsdm=(93, 44), li1_label=(67, 5), met1_label=(68, 5))
PITCH = 1.0
GATE_LENGTH = 0.3
CONTACT = 0.17
TAP_WIDTH = 0.4


class Drawing:
    def __init__(self, cell_name="comparator"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def contact(self, layer, x, y):
        half = CONTACT / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def write(self, name):
        CASES.mkdir(parents=True, exist_ok=True)
        path = CASES / f"{name}.gds"
        self.layout.write(str(path))
        return path


def draw_pair(drawing, pattern, shifts, heights, origin=0.0):
    """Draw the fingers with dummies at both ends and return the pair's outline."""
    fingers = "D" + pattern + "D"
    tallest = max(heights.values())
    top_bar = 1.0 + tallest / 2 + 0.8
    bottom_bar = 1.0 - tallest / 2 - 0.8
    positions = {"A": [], "B": []}

    # Draw diffusion and gate poly of each finger
    for index, device in enumerate(fingers):
        x = origin + index * PITCH + shifts.get(index - 1, 0.0)
        height = heights.get(device, tallest)
        drawing.box("diff", origin + index * PITCH - 0.35, 1.0 - height / 2,
                    origin + index * PITCH + 0.65, 1.0 + height / 2)
        low, high = 1.0 - height / 2 - 0.13, 1.0 + height / 2 + 0.13
        if device == "A":
            high = top_bar + 0.2
        elif device == "B":
            low = bottom_bar - 0.2
        drawing.box("poly", x, low, x + GATE_LENGTH, high)
        if device in positions:
            positions[device].append(x + GATE_LENGTH / 2)
    drawing.box("nsdm", origin - 0.5, 1.0 - tallest / 2 - 0.15,
                origin + len(fingers) * PITCH - 0.2, 1.0 + tallest / 2 + 0.15)
    outline = (origin - 1.5, bottom_bar - 1.0, origin + len(fingers) * PITCH + 0.8, top_bar + 1.0)

    # Tie the A gates to xp on li1 and the B gates to xn on met1
    if positions["A"]:
        tie_gates(drawing, positions["A"], top_bar, "xp", on_met1=False)
    if positions["B"]:
        tie_gates(drawing, positions["B"], bottom_bar, "xn", on_met1=True)
    return outline


def tie_gates(drawing, positions, y, net, on_met1):
    for x in positions:
        drawing.contact("licon", x, y)
        if on_met1:
            drawing.contact("mcon", x, y)
    left, right = min(positions) - 0.2, max(positions) + 0.2
    drawing.box("li1", left, y - 0.17, right, y + 0.17)
    if on_met1:
        drawing.box("met1", left, y - 0.2, right, y + 0.2)
        drawing.label("met1_label", net, (left + right) / 2, y)
    else:
        drawing.label("li1_label", net, (left + right) / 2, y)


def draw_ring(drawing, outline, margin=0.0, gap=None, contacted=True, tied=True):
    left, bottom, right, top = outline
    left, bottom, right, top = left - margin, bottom - margin, right + margin, top + margin
    middle = (left + right) / 2
    sides = [
        db.DBox(left - TAP_WIDTH, bottom - TAP_WIDTH, right + TAP_WIDTH, bottom),
        db.DBox(left - TAP_WIDTH, bottom, left, top),
        db.DBox(right, bottom, right + TAP_WIDTH, top),
    ]
    top_closed = [db.DBox(left - TAP_WIDTH, top, right + TAP_WIDTH, top + TAP_WIDTH)]
    top_open = [db.DBox(left - TAP_WIDTH, top, middle - 0.2, top + TAP_WIDTH),
                db.DBox(middle + 0.2, top, right + TAP_WIDTH, top + TAP_WIDTH)]

    # Draw the p+ tap, opening the tap or the implant when asked
    for side in sides + (top_open if gap == "tap" else top_closed):
        drawing.box("tap", side.left, side.bottom, side.right, side.top)
    for side in sides + (top_open if gap == "psdm" else top_closed):
        implant = side.enlarged(0.125, 0.125)
        drawing.box("psdm", implant.left, implant.bottom, implant.right, implant.top)

    # Cover the ring with contacted li1
    for side in sides + top_closed:
        drawing.box("li1", side.left, side.bottom, side.right, side.top)
        if not contacted:
            continue
        center = side.center()
        if side.width() > side.height():
            for step in range(1, int(side.width() / 0.5)):
                drawing.contact("licon", side.left + step * 0.5, center.y)
        else:
            for step in range(1, int(side.height() / 0.5)):
                drawing.contact("licon", center.x, side.bottom + step * 0.5)

    # Strap the bottom side in met1 and label it
    strap = sides[0]
    drawing.box("met1", strap.left, strap.bottom, strap.right, strap.top)
    for step in range(1, int(strap.width() / 0.5)):
        drawing.contact("mcon", strap.left + step * 0.5, strap.center().y)
    if tied:
        drawing.label("met1_label", "vss", strap.center().x, strap.center().y)


def write_case(name, pattern="ABBA", shifts=None, heights=None, rings=({},),
               vss_elsewhere=False, drop_label=None):
    drawing = Drawing()
    heights = heights or {"A": 2.0, "B": 2.0}
    outline = draw_pair(drawing, pattern, shifts or {}, heights)
    for ring in rings:
        draw_ring(drawing, outline, **ring)
    if vss_elsewhere:
        left, bottom = outline[0] - 4.0, outline[1] - 4.0
        drawing.box("met1", left, bottom, left + 1.0, bottom + 1.0)
        drawing.label("met1_label", "vss", left + 0.5, bottom + 0.5)
    if drop_label:
        layer = drawing.layout.layer(*LAYERS["li1_label"])
        other = drawing.layout.layer(*LAYERS["met1_label"])
        for index in (layer, other):
            shapes = drawing.cell.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                if shape.text_string == drop_label:
                    shapes.erase(shape)
    return drawing.write(name)


def run(path, capsys, *options):
    status = rules.main([str(path), *options])
    output = capsys.readouterr().out
    print(output)
    return status, output


def results(path):
    return rules.check(path)


# Passing patterns

def test_abba_pair_passes(capsys):
    path = write_case("rules_abba")
    status, output = run(path, capsys)
    assert status == 0
    assert "guard_ring: closed yes, net vss" in output
    assert "distance 0.0000 um" in output


def test_cross_pattern_of_four_fingers_passes():
    guard, common = results(write_case("rules_abbaabba", pattern="ABBAABBA"))
    assert guard.passed and common.passed
    assert "over 4 gates" in common.figures


def test_unequal_widths_in_same_pattern_pass():
    guard, common = results(write_case("rules_wide_xn", heights={"A": 1.0, "B": 2.0}))
    assert guard.passed and common.passed
    assert common.values["distance_um"] < 1e-6


# Guard ring

def test_ring_with_tap_gap_fails(capsys):
    path = write_case("rules_tap_gap", rings=({"gap": "tap"},))
    status, output = run(path, capsys)
    assert status == 1
    assert "guard_ring: closed no" in output
    assert "has a gap" in output
    assert "common_centroid: xp none" in output


def test_ring_with_psdm_gap_fails():
    guard, common = results(write_case("rules_psdm_gap", rings=({"gap": "psdm"},)))
    assert not guard.passed and not guard.values["closed"]
    assert not common.passed


def test_ring_not_tied_to_vss_fails(capsys):
    path = write_case("rules_untied", rings=({"tied": False},), vss_elsewhere=True)
    status, output = run(path, capsys)
    assert status == 1
    assert "not on the net labelled vss" in output
    assert "common_centroid" in output and "distance 0.0000 um" in output


def test_ring_without_contacts_fails():
    guard, _ = results(write_case("rules_uncontacted", rings=({"contacted": False},)))
    assert not guard.passed
    assert "no licon contact" in guard.reason


def test_pair_split_over_two_rings_fails(capsys):
    drawing = Drawing()
    for pattern, origin in (("AA", 0.0), ("BB", 12.0)):
        outline = draw_pair(drawing, pattern, {}, {"A": 2.0, "B": 2.0}, origin)
        draw_ring(drawing, outline)
    status, output = run(drawing.write("rules_split"), capsys)
    assert status == 1
    assert "2 separate rings" in output


@pytest.mark.parametrize("tied_ring", [0, 1])
def test_nested_rings_pick_the_tied_ring(tied_ring):
    rings = ({"tied": tied_ring == 0}, {"margin": 2.0, "tied": tied_ring == 1})
    guard, common = results(write_case(f"rules_nested_{tied_ring}", rings=rings))
    assert guard.passed, guard.reason
    assert "net vss" in guard.figures
    assert common.passed


# Common centroid

def test_moved_finger_fails(capsys):
    path = write_case("rules_moved", shifts={0: 0.5})
    status, output = run(path, capsys)
    assert status == 1
    assert "guard_ring: closed yes, net vss" in output
    assert "distance 0.2500 um" in output


@pytest.mark.parametrize("shift, passed", [(0.018, True), (0.022, False)])
def test_centroid_limit(shift, passed):
    _, common = results(write_case(f"rules_limit_{int(shift * 1000)}", shifts={0: shift}))
    assert common.values["distance_um"] == pytest.approx(shift / 2, abs=1e-6)
    assert common.passed is passed


@pytest.mark.parametrize("finger, shift", [(0, 0.022), (1, 0.022), (0, -0.022), (3, -0.022)])
def test_centroid_offset_in_both_orders_fails(finger, shift):
    name = f"rules_order_{finger}_{'plus' if shift > 0 else 'minus'}"
    _, common = results(write_case(name, shifts={finger: shift}))
    assert common.values["distance_um"] == pytest.approx(0.011, abs=1e-6)
    assert not common.passed


# Unreadable or incomplete input

def test_missing_gds_fails(capsys):
    path = CASES / "rules_absent.gds"
    path.unlink(missing_ok=True)
    status, output = run(path, capsys)
    assert status == 1
    assert "no GDS file" in output


def test_garbled_gds_fails(capsys):
    good = write_case("rules_garbled_source")
    path = CASES / "rules_garbled.gds"
    data = good.read_bytes()
    path.write_bytes(data[: len(data) // 2] + b"\xff" * 64)
    status, output = run(path, capsys)
    assert status == 1
    assert "cannot read" in output


def test_missing_cell_fails(capsys):
    status, output = run(write_case("rules_other_cell"), capsys, "--cell", "nocell")
    assert status == 1
    assert "no cell nocell" in output


def test_missing_xn_label_fails(capsys):
    status, output = run(write_case("rules_no_xn", drop_label="xn"), capsys)
    assert status == 1
    assert "no label xn" in output


# Real layout

def test_comparator_gds(capsys):
    if not COMPARATOR_GDS.is_file():
        pytest.fail(f"{COMPARATOR_GDS} is missing; make test builds it with make layout first")
    status, output = run(COMPARATOR_GDS, capsys)
    assert status == 0, output
