from pathlib import Path

import klayout.db as kdb
import pytest

from rudder.layout import export, npc, resistor

ROOT = Path(__file__).resolve().parents[1]
# every GDS that the build draws; the mim unit has no poly
DRAWN = ["rp_nsw_4u", "rp_psw_12u", "rp_drv_inv_3", "tree_pump", "osc_compare", "osc_toggle", "light_lockout",
         "relax_osc"]
# a 0.17 um licon at the origin on a poly pad
LICON = (0, 0, 170, 170)


def gds(path, shapes, tops=1):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for k in range(tops):
        cell = layout.create_cell(f"c{k}")
        for layer, boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(*layer)).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def around(box, left, bottom, right, top):
    x0, y0, x1, y1 = box
    return (x0 - left, y0 - bottom, x1 + right, y1 + top)


def pad(tmp_path, npc_boxes, name="c.gds"):
    return gds(tmp_path / name, {npc.LICON: [LICON], npc.POLY: [around(LICON, 80, 80, 80, 80)],
                                 npc.NPC: npc_boxes})


def test_enclosure_of_a_tenth_passes(tmp_path):
    assert npc.check(pad(tmp_path, [around(LICON, 100, 100, 100, 100)])) == (1, [])


@pytest.mark.parametrize("side, spot", [(0, (0.0, 0.085)), (1, (0.085, 0.0)), (2, (0.17, 0.085)), (3, (0.085, 0.17))])
def test_enclosure_just_short_on_one_side_fails_there(tmp_path, side, spot):
    # 95 nm on one side (left, bottom, right, top): the spot is the middle of the licon's edge on that side
    sides = [100] * 4
    sides[side] = 95
    assert npc.check(pad(tmp_path, [around(LICON, *sides)])) == (1, [spot])


def test_flush_and_missing_npc_fail(tmp_path):
    assert npc.check(pad(tmp_path, [around(LICON, 100, 100, 100, 0)]))[1] == [(0.085, 0.17)]
    assert npc.check(pad(tmp_path, [], name="bare.gds"))[1] == [(0.085, 0.085)]


def test_npc_in_two_abutting_pieces_is_one_enclosure(tmp_path):
    x0, y0, x1, y1 = around(LICON, 100, 100, 100, 100)
    assert npc.check(pad(tmp_path, [(x0, y0, x1, 85), (x0, 85, x1, y1)])) == (1, [])


def test_licon_off_poly_is_not_held(tmp_path):
    path = gds(tmp_path / "diff.gds", {npc.LICON: [LICON], (65, 20): [around(LICON, 60, 60, 60, 60)]})
    assert npc.check(path) == (0, [])


def test_spots_come_in_order_whichever_is_drawn_first(tmp_path):
    far = (1000, 0, 1170, 170)
    shapes = {npc.POLY: [around(LICON, 80, 80, 80, 80), around(far, 80, 80, 80, 80)],
              npc.NPC: [around(LICON, 100, 100, 100, 95), around(far, 95, 100, 100, 100)]}
    one = npc.check(gds(tmp_path / "a.gds", shapes | {npc.LICON: [LICON, far]}))
    two = npc.check(gds(tmp_path / "b.gds", shapes | {npc.LICON: [far, LICON]}))
    assert one == two == (2, [(0.085, 0.17), (1.0, 0.085)])


def test_missing_garbled_and_ambiguous_gds_fail(tmp_path):
    with pytest.raises(npc.NpcError, match="no such GDS"):
        npc.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(npc.NpcError, match="not a readable GDS"):
        npc.check(garbled)
    with pytest.raises(npc.NpcError, match="2 top cells"):
        npc.check(gds(tmp_path / "two.gds", {npc.LICON: [LICON]}, tops=2))


def test_resistor_heads_are_enclosed(tmp_path):
    # three segments, six slots, each 80 nm inside the poly's end under the array's npc 95 nm past the poly
    path = tmp_path / "r.gds"
    export.write_gds(resistor.xhigh_po("r", 202, span=70), path)
    assert npc.check(path) == (6, [])


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_keeps_licon_15(name):
    count, spots = npc.check(ROOT / "build" / "gds" / f"{name}.gds")
    assert count > 0
    assert spots == [], f"{name}: {len(spots)} licons on poly enclosed by npc by under 0.1 um, first at {spots[:3]}"
