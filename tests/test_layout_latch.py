"""Latch block layout tests."""

import copy
import re

import pytest

from auric import sizing
from auric.layout import latch

PORTS = ("clkl", "q", "qb")
BOX = re.compile(r"box values (\S+)um (\S+)um (\S+)um (\S+)um")


def nominal():
    return sizing.load()


def changed(*edits):
    data = copy.deepcopy(nominal())
    for dotted, value in edits:
        *path, key = dotted.split(".")
        node = data
        for part in path:
            node = node[part]
        node[key] = value
    return data


def draw_script(data, x0=0.0, y0=0.0):
    script = []
    latch.draw(script, data, x0, y0)
    return script


def shapes(script, layer):
    found = []
    for previous, line in zip(script, script[1:]):
        if line == f"paint {layer}":
            found.append(tuple(float(value) for value in BOX.match(previous).groups()))
    return found


def input_fingers(script):
    fingers = []
    for line in script:
        words = line.split()
        if words and words[0] == "latch_device" and words[1].startswith(("minp", "minn", "mdummy")):
            params = dict(zip(words[5::2], words[6::2]))
            params = {key.strip("{}"): value.strip("{}") for key, value in params.items()}
            fingers.append((words[1], float(words[3]), float(words[4]), float(params["w"]), float(params["l"])))
    return sorted(fingers, key=lambda finger: finger[1])


def centroids(fingers):
    sums = {}
    for name, x, y, w, l in fingers:
        if name.startswith("mdummy"):
            continue
        net = "xp" if name.startswith("minp") else "xn"
        total = sums.setdefault(net, [0.0, 0.0, 0.0])
        total[0] += w * l * x
        total[1] += w * l * y
        total[2] += w * l
    return {net: (mx / area, my / area) for net, (mx, my, area) in sums.items()}


@pytest.mark.parametrize("counts, pattern", [((2, 2), "ABBA"), ((4, 4), "ABBAABBA"), ((3, 2), "ABABA"),
                                             ((2, 3), "ABBBA"), ((2, 4), "ABBBBA")])
def test_pattern_is_a_palindrome(counts, pattern):
    assert latch.finger_pattern(*counts) == pattern


@pytest.mark.parametrize("counts", [(1, 1), (3, 3), (0, 2), (2, 0)])
def test_pattern_without_centroid_fails(counts):
    with pytest.raises(ValueError):
        latch.finger_pattern(*counts)


@pytest.mark.parametrize("edits", [
    (),
    (("latch.input_n.w", 4.0),),
    (("latch.input_p.w", 4.0),),
    (("latch.input_p.fingers", 2), ("latch.input_n.fingers", 2)),
    (("latch.input_p.fingers", 2), ("latch.input_n.fingers", 2), ("latch.input_n.w", 4.0)),
    (("latch.input_p.fingers", 3), ("latch.input_n.fingers", 2), ("latch.input_p.w", 1.0)),
])
def test_input_gates_share_one_centroid(edits):
    fingers = input_fingers(draw_script(changed(*edits), 3.0, 5.0))
    points = centroids(fingers)
    assert points["xp"] == pytest.approx(points["xn"], abs=1e-6)
    assert fingers[0][0].startswith("mdummy") and fingers[-1][0].startswith("mdummy")


def test_wide_fault_keeps_the_finger_order():
    order = [name.split("_")[0] for name, *_ in input_fingers(draw_script(nominal()))]
    wide = [name.split("_")[0] for name, *_ in input_fingers(draw_script(changed(("latch.input_n.w", 4.0))))]
    assert order == wide



@pytest.mark.parametrize("edits", [(), (("latch.tail.w", 1.0),), (("latch.input_n.w", 4.0),)])
def test_pins_end_on_the_top_edge(edits):
    script = []
    x0, y0 = 3.0, 5.0
    block = latch.draw(script, changed(*edits), x0, y0)
    top = round(y0 + block["height"], 3)
    for net in latch.PINS_UP:
        layer, x = block["pins"][net]
        assert layer == ("met4" if net in ("xp", "xn") else "met2")
        assert x0 < x < x0 + block["width"]
        found = shapes(script, layer.replace("met", "metal"))
        stubs = [box for box in found if box[3] == top and box[0] <= x - 0.149 and box[2] >= x + 0.149]
        assert stubs, f"no {layer} stub of {net} ends at the top edge"
    xs = sorted(x for _, x in block["pins"].values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 0.44


MIRRORED = [("mcnp", "mcnn"), ("mcpp", "mcpn"), ("mrop", "mron"), ("mrdp", "mrdn"), ("mtailp", "mtailn"),
            ("mnb1", "mnq1"), ("mnb2", "mnq2"), ("mpb1", "mpq1"), ("mpb2", "mpq2"), ("gqn", "gqbn"),
            ("gqp", "gqbp"), ("gbpn", "gbnn"), ("gbpp", "gbnp"), ("gbpdn", "gbndn"), ("gbpdp", "gbndp")]


def devices(script):
    found = {}
    for line in script:
        words = line.split()
        if words and words[0] == "latch_device":
            params = " ".join(words[5:]).strip("{}").split()
            found[words[1]] = (float(words[3]), float(words[4]), dict(zip(params[::2], params[1::2])))
    return found


@pytest.mark.parametrize("edits", [(), (("latch.tail.w", 1.0),), (("latch.input_n.w", 4.0),)])
def test_strongarm_and_sr_latch_mirror_about_the_block_axis(edits):
    x0 = 3.0
    script = []
    block = latch.draw(script, changed(*edits), x0, 5.0)
    axis = x0 + block["width"] / 2
    found = devices(script)
    for left, right in MIRRORED:
        (x_left, y_left, params_left), (x_right, y_right, params_right) = found[left], found[right]
        assert x_left < axis < x_right
        assert x_left + x_right == pytest.approx(2 * axis, abs=0.006), (left, right)
        assert y_left == pytest.approx(y_right)
        assert params_left == params_right


@pytest.mark.parametrize("edits", [(), (("latch.input_n.w", 4.0),),
                                   (("latch.input_p.fingers", 2), ("latch.input_n.fingers", 2),
                                    ("latch.input_p.w", 4.0))])
def test_drain_exits_pass_one_riser_of_each_input(edits):
    # dp and dn leave the pair through mirrored gaps, each between an xp and an xn finger
    layout = latch.LatchLayout(latch.Block([], 0.0, 0.0), changed(*edits))
    layout.draw()
    live = layout.fingers[1:-1]
    for side in (-1, 1):
        gap = side * layout.exit_x
        left = max((finger for finger in live if finger.offset < gap), key=lambda finger: finger.offset)
        right = min((finger for finger in live if finger.offset > gap), key=lambda finger: finger.offset)
        assert {left.letter, right.letter} == {"A", "B"}
        assert gap == pytest.approx((left.offset + right.offset) / 2)


@pytest.mark.parametrize("tail_w, half", [(2.0, "1.0"), (1.0, "0.5")])
def test_tail_is_split_into_two_halves(tail_w, half):
    found = devices(draw_script(changed(("latch.tail.w", tail_w))))
    assert found["mtailp"][2]["w"] == found["mtailn"][2]["w"] == half


def test_tail_too_narrow_to_split_fails():
    with pytest.raises(ValueError, match="latch.tail.w"):
        draw_script(changed(("latch.tail.w", 0.6)))


def test_pins_mirror_about_the_block_axis():
    block = latch.draw([], nominal(), 0.0, 0.0)
    pins = {net: x for net, (_, x) in block["pins"].items()}
    for left, right in (("xp", "xn"), ("vss", "vdd")):
        assert pins[left] + pins[right] == pytest.approx(block["width"], abs=0.006)
    assert pins["vss"] < pins["xp"] < pins["xn"] < pins["vdd"]


def test_inputs_rise_where_the_level_above_asks():
    block = latch.draw([], nominal(), 0.0, 0.0, lift=3.0)
    pins = {net: x for net, (_, x) in block["pins"].items()}
    assert pins["xp"] == pytest.approx(block["width"] / 2 - 3.0, abs=0.006)
    assert pins["xn"] == pytest.approx(block["width"] / 2 + 3.0, abs=0.006)
    with pytest.raises(ValueError):
        latch.draw([], nominal(), 0.0, 0.0, lift=block["width"] / 2)


def test_ports_are_labelled():
    script = draw_script(nominal())
    ports = [line.split()[1] for line, after in zip(script, script[1:])
             if line.startswith("label ") and after == "port make"]
    assert sorted(ports) == sorted(PORTS)


def port_labels(script):
    found = {}
    for box, line, after in zip(script, script[1:], script[2:]):
        if line.startswith("label ") and after == "port make":
            words = line.split()
            x1, y1, x2, y2 = (float(value) for value in BOX.match(box).groups())
            found[words[1]] = (words[3], (x1 + x2) / 2, (y1 + y2) / 2)
    return found


@pytest.mark.parametrize("edits", [(), (("output.wp", 1.0),), (("output.wn", 0.42), ("output.l", 0.3))])
def test_outputs_are_labelled_on_their_drivers(edits):
    x0 = 3.0
    script = []
    block = latch.draw(script, changed(*edits), x0, 5.0)
    found = devices(script)
    labels = port_labels(script)
    for net, driver in (("q", "gq"), ("qb", "gqb")):
        layer, x, _ = labels[net]
        assert layer == "metal1"
        assert abs(x - found[driver + "n"][0]) < 0.6 and abs(x - found[driver + "p"][0]) < 0.6
    assert labels["q"][1] + labels["qb"][1] == pytest.approx(2 * x0 + block["width"], abs=0.006)
    assert labels["q"][2] == labels["qb"][2]


def test_driver_sizes_follow_the_output_group():
    found = devices(draw_script(changed(("output.wn", 0.84), ("output.wp", 3.0))))
    for name, w in (("gqn", "0.84"), ("gqbn", "0.84"), ("gqp", "3.0"), ("gqbp", "3.0")):
        assert found[name][2]["w"] == w


def test_buffer_sizes_follow_the_buffer_group():
    found = devices(draw_script(changed(("buffer.wn", 0.84), ("buffer.wp", 2.0))))
    for name in ("gbpn", "gbpdn", "gbnn", "gbndn"):
        assert found[name][2]["w"] == "0.84"
    for name in ("gbpp", "gbpdp", "gbnp", "gbndp"):
        assert found[name][2]["w"] == "2.0"


def test_buffers_sit_over_their_own_half():
    x0 = 3.0
    block = latch.draw([], nominal(), x0, 5.0)
    found = devices(draw_script(nominal(), x0, 5.0))
    axis = x0 + block["width"] / 2
    assert found["gbpdn"][0] < found["gbpn"][0] < axis < found["gbnn"][0] < found["gbndn"][0]
    assert found["gbpp"][1] > found["mcpp"][1] and found["gbnp"][1] > found["mcpn"][1]


@pytest.mark.parametrize("edits", [(), (("latch.input_n.w", 4.0),), (("latch.input_p.w", 4.0),)])
def test_block_is_no_wider_than_the_array(edits):
    # A latch block wider than the 41.18 um of the first array would set the width of the cell.
    block = latch.draw([], changed(*edits), 0.0, 0.0)
    assert block["width"] <= 41.18


def test_block_fits_its_budget():
    block = latch.draw([], nominal(), 0.0, 0.0)
    assert block["width"] <= 45.0
    assert block["height"] <= 16.0


@pytest.mark.parametrize("dotted", ["latch.input_n.fingers", "sr.nand_p.w", "clock.first.l", "output.wp", "buffer.wn"])
def test_missing_key_is_named(dotted):
    data = copy.deepcopy(nominal())
    *path, key = dotted.split(".")
    node = data
    for part in path:
        node = node[part]
    del node[key]
    with pytest.raises(sizing.SizingError, match=re.escape(dotted)):
        latch.draw([], data, 0.0, 0.0)


def test_missing_group_is_named():
    data = copy.deepcopy(nominal())
    del data["latch"]["tail"]
    with pytest.raises(sizing.SizingError, match="latch.tail"):
        latch.draw([], data, 0.0, 0.0)


@pytest.mark.parametrize("edits", [(), (("latch.cross_n.w", 2.0), ("latch.cross_n.l", 0.3))])
def test_spine_lands_on_the_reset_drain_and_exits_miss_the_gate_risers(edits):
    layout = latch.LatchLayout(latch.Block([], 0.0, 0.0), changed(*edits))
    layout.draw()
    reset_l = layout.reset[1]
    drain = layout.reset_x + reset_l / 2 + latch.CONTACT_SHIFT
    assert abs(layout.spine_x - drain) < latch.ROW_WIDTH + 0.01
    risers = [x - layout.center for xs in layout.risers.values() for x in xs]
    assert all(abs(abs(x) - layout.exit_x) > 0.3 for x in risers)
