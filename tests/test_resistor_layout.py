import klayout.db as kdb
import numpy as np
import pytest

from rudder.kit import KitError, ParameterError
from rudder.layout import export, resistor
from rudder.layout.tech import RULES


def boxes(design, layer):
    return sorted(tuple(int(v) for v in np.sort(np.asarray(xy), axis=0).ravel())
                  for (name, _purpose), xy in export.shapes(design) if name == layer)


def region(design, layer):
    return kdb.Region([kdb.Box(*box) for box in boxes(design, layer)])


def pin(design, net):
    shape = design.pins[net]
    return shape.layer[0], tuple(int(v) for v in np.sort(np.asarray(shape.xy), axis=0).ravel())


def test_length_under_the_least_body_is_refused():
    with pytest.raises(ParameterError, match="under the kit's least body of 0.5 um"):
        resistor.xhigh_po("r", 0.495)
    resistor.xhigh_po("r", 0.5)


@pytest.mark.parametrize("l", [100.002, 100.0025])
def test_length_off_the_manufacturing_grid_is_refused(l):
    with pytest.raises(ParameterError, match="off the 5 nm manufacturing grid"):
        resistor.xhigh_po("r", l)


def test_span_shorter_than_a_head_is_refused():
    # a head is the 2 um licon slot and 80 nm of poly past it
    assert resistor.HEAD == 2080
    with pytest.raises(ParameterError, match="shorter than a head of 2.08 um"):
        resistor.segments(10, span=2.075)
    assert resistor.segments(10, span=2.08) == [2000] * 5


@pytest.mark.parametrize("params, words", [
    ({"l": "100u"}, "not a number"),
    ({"l": float("nan")}, "finite"),
    ({"l": 100, "span": "100"}, "not a number"),
    ({"l": 100, "w": 0.69}, "draws w = 0.35 um only"),
    ({"l": 100, "w": None}, "not a number"),
])
def test_garbled_or_foreign_parameter_is_refused(params, words):
    with pytest.raises(ParameterError, match=words):
        resistor.xhigh_po("r", **params)
    with pytest.raises(ParameterError, match=words):
        resistor.footprint(**params)


def test_missing_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        resistor.xhigh_po("r", 100, kit="nokit")


def test_segments_of_a_length_that_does_not_split_evenly():
    # 202 um in ceil(202 / 70) = 3: 40400 grid steps leave 2 over, which the first two take
    assert resistor.segments(202, span=70) == [67335, 67335, 67330]
    assert resistor.segments(202, span=202) == [202000]
    assert resistor.segments(202, span=201.995) == [101000, 101000]
    assert resistor.segments(1500) == [1500000]


def test_long_body_is_drawn_as_fifteen_straight_segments_of_the_whole_length():
    # 1500 um at a span of 100 um: ceil(1500 / 100) = 15 segments, each a poly strip of 100 + 2 x 2.08 um
    # with its body marker over exactly 100 um
    design = resistor.xhigh_po("r", 1500, span=100)
    bodies = boxes(design, "polyres")
    strips = boxes(design, "poly")
    assert len(bodies) == len(strips) == 15
    assert sum(y1 - y0 for _x0, y0, _x1, y1 in bodies) == 1500000
    assert {x1 - x0 for x0, _y0, x1, _y1 in bodies} == {350}
    assert {y1 - y0 for _x0, y0, _x1, y1 in strips} == {104160}
    assert len(boxes(design, "licon")) == 30


def test_each_slot_meets_the_body_and_stands_80_nm_inside_the_poly_end():
    # as the kit's resistor: 202 um at a span of 70 um, three segments of 67.33 um, each strip 67.33 + 2 x 2.08 um
    design = resistor.xhigh_po("r", 202, span=70)
    bodies, strips, slots = boxes(design, "polyres"), boxes(design, "poly"), boxes(design, "licon")
    for (_bx0, by0, _bx1, by1), (x0, y0, x1, y1) in zip(bodies, strips):
        mine = sorted(s for s in slots if x0 <= s[0] and s[2] <= x1)
        assert [(s[0] - x0, s[2] - x0) for s in mine] == [(80, 270)] * 2
        assert [(s[1], s[3]) for s in mine] == [(y0 + 80, by0), (by1, y1 - 80)]


def test_segments_stand_at_the_resistor_spacing():
    # 350 um bodies 210 nm apart, the precision resistors' least spacing, which also clears li of free heads
    design = resistor.xhigh_po("r", 1500, span=100)
    lefts = [x0 for x0, _y0, _x1, _y1 in boxes(design, "poly")]
    assert set(np.diff(lefts)) == {350 + RULES["xres_space"]} == {560}


def test_heads_are_joined_into_one_series_chain():
    # 15 segments, 30 heads: 14 joins on li and the two free ends make 16 li islands; every join sits on
    # two neighbouring strips, above after an even segment and below after an odd one
    design = resistor.xhigh_po("r", 1500, span=100)
    islands = list(region(design, "li").merged().each())
    assert len(islands) == 16
    strips = boxes(design, "poly")
    middle = (strips[0][1] + strips[0][3]) / 2
    touched = []
    for island in islands:
        box = island.bbox()
        touched.append(([k for k, strip in enumerate(strips) if box.left <= strip[0] and strip[2] <= box.right],
                        box.bottom > middle))
    joins = sorted((k, above) for k, above in touched if len(k) == 2)
    assert joins == [([k, k + 1], k % 2 == 0) for k in range(14)]
    assert sorted(k for k, _above in touched if len(k) == 1) == [[0], [14]]


def test_pins_are_on_met1_over_the_chain_ends_for_an_odd_count():
    # 15 segments: A from the lowest head of the first, B from the top head of the last to the upper edge;
    # each stays over its head's li, which reaches 80 nm past the 2.08 um head into the body
    design = resistor.xhigh_po("r", 1500, span=100)
    strips = boxes(design, "poly")
    width, height = resistor.footprint(1500, span=100)
    layer_a, (ax0, ay0, ax1, ay1) = pin(design, "A")
    layer_b, (bx0, by0, bx1, by1) = pin(design, "B")
    assert layer_a == layer_b == "met1"
    assert strips[0][0] < ax0 < ax1 < strips[0][2] and ay0 == 0 and ay1 <= strips[0][1] + 2160
    assert strips[-1][0] < bx0 < bx1 < strips[-1][2] and by1 == round(height * 1000)
    assert by0 >= strips[-1][3] - 2160
    assert len(boxes(design, "mcon")) == 2 * 6


def test_pins_share_the_lower_edge_for_an_even_count():
    # 202 um at a span of 60 um: four segments of 50.5 um, so the chain ends below
    design = resistor.xhigh_po("r", 202, span=60)
    strips = boxes(design, "poly")
    (_la, a), (_lb, b) = pin(design, "A"), pin(design, "B")
    assert len(strips) == 4
    assert a[1] == b[1] == 0
    assert strips[0][0] < a[0] and a[2] < strips[0][2]
    assert strips[-1][0] < b[0] and b[2] < strips[-1][2]


@pytest.mark.parametrize("l, span", [(100, None), (202, 70), (202, 60), (1500, 100), (0.5, None), (60, 25)])
def test_footprint_equals_the_drawn_box_on_the_placement_grid(l, span):
    design = resistor.xhigh_po("r", l, span=span)
    (x0, y0), (x1, y1) = export.summary(design)["bbox"]
    width, height = resistor.footprint(l, span=span)
    assert (x0, y0) == (0, 0)
    assert (x1, y1) == (round(width * 1000), round(height * 1000))
    assert x1 % 460 == 0 and y1 % 340 == 0


def test_footprint_by_hand():
    # 1500 in 15: 14 x 560 + 350 = 8190 across, URPM 200 past it and 420 more to the edge, 9430 on the
    # 460 nm grid is 9660; up 100 + 4.16 + 2 x 0.62 = 105.4 um, exactly 310 met1 pitches. A single
    # segment is held by the URPM's 1.27 um width: 1270 + 840 = 2110, 2300 on the grid.
    assert resistor.footprint(1500, span=100) == (9.66, 105.4)
    assert resistor.footprint(100) == (2.3, 105.4)


def test_urpm_takes_the_greater_of_its_width_and_its_overhang():
    # one segment: the 1.27 um URPM width binds; two segments (910 nm): the 200 nm overhang gives 1310
    one = boxes(resistor.xhigh_po("r", 10), "urpm")
    two = boxes(resistor.xhigh_po("r", 10, span=5), "urpm")
    assert [x1 - x0 for x0, _y0, x1, _y1 in one] == [1270]
    assert [x1 - x0 for x0, _y0, x1, _y1 in two] == [910 + 2 * 200]


def test_implants_and_urpm_enclose_every_strip_and_keep_half_their_spacing_inside_the_box():
    design = resistor.xhigh_po("r", 202, span=70)
    poly = region(design, "poly")
    for layer, margin in (("psdm", 110), ("npc", 95), ("urpm", 200)):
        assert (poly.sized(margin) - region(design, layer)).is_empty()
    (urpm,) = boxes(design, "urpm")
    (box,) = boxes(design, "boundary")
    assert min(urpm[0] - box[0], urpm[1] - box[1], box[2] - urpm[2], box[3] - urpm[3]) >= 420
