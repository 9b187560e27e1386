from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from rudder.kit import KitError, ParameterError, kit_path
from rudder.layout import cells, export, templates
from rudder.layout.assemble import Block, Channel, RouteError, via_shapes

ROOT = Path(__file__).resolve().parents[1]


def mos(**params):
    return templates.draw_mos({"device": "nfet_01v8_lvt", "w": 1.0, "nf": 2} | params)


def test_width_under_model_minimum_is_refused():
    with pytest.raises(ParameterError, match="under the model minimum of 0.42 um"):
        mos(w=0.415)
    mos(w=0.42)


def test_pfet_width_under_model_minimum_is_refused():
    with pytest.raises(ParameterError, match="under the model minimum"):
        mos(device="pfet_01v8", w=0.4)


@pytest.mark.parametrize("nf", [2.5, 2.0, "2", True, 0])
def test_finger_count_must_be_whole(nf):
    with pytest.raises(ParameterError, match="nf"):
        mos(nf=nf)


@pytest.mark.parametrize("params, words", [
    ({"w": "1u"}, "not a number"),
    ({"w": float("nan")}, "finite"),
    ({"w": 1.0002}, "manufacturing grid"),
    ({"wdith": 1.0}, "unknown template parameter wdith"),
    ({"device": "nfet_01v8_lvt_x"}, "has no template"),
])
def test_garbled_parameter_is_refused(params, words):
    with pytest.raises(ParameterError, match=words):
        mos(**params)


def test_missing_parameter_is_refused():
    with pytest.raises(ParameterError, match="w is missing"):
        templates.draw_mos({"device": "nfet_01v8_lvt"})


def test_kit_not_on_this_machine_is_refused():
    with pytest.raises(KitError, match="nokit is not installed"):
        kit_path("nokit")
    with pytest.raises(KitError, match="nokit"):
        cells.nmos_switch("x", 4.0, 4, kit="nokit")


def test_cell_splits_width_into_fingers_on_grid():
    with pytest.raises(ParameterError, match="does not split"):
        cells.nmos_switch("x", 1.0, 3)


def test_mos_shapes_and_box_against_hand_count():
    # w = 1 um, two fingers: three contact columns of three licons each (920 nm of room at a 340 nm pitch),
    # one poly licon and one mcon per gate, one mcon per column
    drawing, box = mos()
    layers = [element.layer[0] for element in drawing.elements.values()]
    assert layers.count("licon") == 3 * 3 + 2
    assert layers.count("mcon") == 3 + 2
    assert layers.count("poly") == 2 + 1
    # across: (nf + 1) poly pitches; up: source 340, diff 680..1680, gate track ceil((1680 + 305) / 340) = 6 tracks
    assert box == ((0, 0), (3 * 460, 6 * 340 + 340))


def test_power_device_has_an_mcon_on_every_licon_and_met1_on_every_column():
    # w = 1 um, two fingers: at the 190 nm mcon spacing three licons fit a column (1 + (920 - 170) // 360),
    # each with its mcon; one poly licon and mcon per gate; three column strips and three bars on met1
    drawing, box = mos(power=True)
    layers = [element.layer[0] for element in drawing.elements.values()]
    assert layers.count("licon") == 3 * 3 + 2
    assert layers.count("mcon") == 3 * 3 + 2
    assert layers.count("met1") == 3 + 3
    # up: top licon at 1540, its met1 end 1685, spacing 140 and the via pad 130 put the drain bar at
    # ceil(1955 / 340) = 6 tracks and the gate two tracks over it
    geometry = templates.mos_geometry({"device": "nfet_01v8_lvt", "w": 1.0, "nf": 2, "power": True})
    assert geometry["rows"] == [820, 1180, 1540]
    assert (geometry["drain"], geometry["gate"]) == (6 * 340, 8 * 340)
    assert box == ((0, 0), (3 * 460, 8 * 340 + 340))


def test_power_columns_reach_their_own_bar_only():
    # the outer (source) columns run from the source bar to 60 nm past their top mcon (1540 + 85 + 60); the
    # drain column from 60 nm under its lowest mcon (820 - 85 - 60) up to the drain bar
    drawing, _box = mos(power=True)
    strips = sorted(tuple(element.xy[:, 0].tolist() + element.xy[:, 1].tolist())
                    for element in drawing.elements.values()
                    if element.layer[0] == "met1" and element.xy[1][0] - element.xy[0][0] < 460)
    assert [(y0, y1) for _x0, _x1, y0, y1 in strips] == [(340, 1685), (675, 2040), (340, 1685)]


def test_driver_pfet_keeps_the_least_pitch_at_exactly_the_contact_to_gate_space():
    # 0.18 um gates on a 460 nm pitch leave (460 - 180) / 2 - 85 = 55 nm from each contact to the gate;
    # 0.19 um would be 50 nm and takes two pitches
    from rudder.kit import GATE_ROOM
    from rudder.layout.tech import RULES
    assert GATE_ROOM == RULES["licon"] // 2 + RULES["gate_to_licon"]
    drawing, _box = mos(device="pfet_01v8", w=0.84, l=0.18, nf=3)
    gates = [element.xy for element in drawing.elements.values() if element.layer[0] == "poly" and element.xy[1][0] - element.xy[0][0] == 180]
    contacts = [element.xy for element in drawing.elements.values() if element.layer[0] == "licon" and element.xy[0][1] < 900]
    assert len(gates) == 3
    assert min(abs(c[b][0] - g[a][0]) for g in gates for c in contacts for a, b in ((0, 1), (1, 0))) == 55
    assert templates.mos_geometry({"device": "pfet_01v8", "w": 0.84, "l": 0.18})["pitch"] == 460
    assert templates.mos_geometry({"device": "pfet_01v8", "w": 0.84, "l": 0.19})["pitch"] == 920


@pytest.mark.parametrize("power", ["yes", 1, None])
def test_power_flag_must_be_true_or_false(power):
    with pytest.raises(ParameterError, match="neither true nor false"):
        mos(power=power)


def test_leaf_cell_extent_against_hand_sum():
    # rp_nsw_4u: lvtn reaches 180 nm past the diffusion (75 nm in from each pitch edge) across five pitches;
    # up, the tap's psdm starts at 340 - 205 - 125 = 10 and, as a power device with its gate on track 8,
    # the npc of the gate track at 680 + 2720 + 185 = 3585
    design = cells.build("rp_nsw_4u")
    (x0, y0), (x1, y1) = export.summary(design)["bbox"]
    assert (x0, x1) == (75 - 180, 5 * 460 - 75 + 180)
    assert (y0, y1) == (10, 3585)


METALS = {(67, 5): (67, 20), (68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}


def schematic_ports(name):
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return set(line.split()[2:])
    raise AssertionError(f"cells/{name}.spice has no .subckt line")


@pytest.mark.parametrize("name", sorted(cells.LEAF_CELLS))
def test_every_schematic_port_is_labelled_on_metal_in_the_top_cell(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    export.write_gds(cells.build(name), path, top=name)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == name
    found = {}
    for label, drawn in METALS.items():
        metal = kdb.Region(top.shapes(layout.layer(*drawn)))
        for shape in top.shapes(layout.layer(*label)).each():
            point = shape.text.trans.disp
            found[shape.text.string] = not (metal & kdb.Region(kdb.Box(point, point).enlarged(1))).is_empty()
    assert found == {port: True for port in schematic_ports(name)}


def test_unknown_leaf_cell_is_refused():
    with pytest.raises(ParameterError, match="no leaf cell"):
        cells.build("rp_nothing")


def via3_centres(shapes):
    return [((xy[0][0] + xy[1][0]) // 2, (xy[0][1] + xy[1][1]) // 2)
            for layer, xy in ((layer, np.sort(np.asarray(xy), axis=0)) for layer, xy in shapes) if layer[0] == "via3"]


def test_met4_landing_holds_the_bottom_plate_on_a_via3_array():
    # a 1.5 um landing under a 1 um met3 strip: (1500 - 2 * 65 - 200) // 400 + 1 = 3 columns and
    # (1000 - 2 * 90 - 200) // 400 + 1 = 2 rows of via3 under BOT; TOP comes down from its spine on met4 alone
    design = cells.mim_array("x", 1, 2, landing="met4", tap=False)
    pins = {pin.netname: np.sort(np.asarray(pin.xy), axis=0) for pin in design.pins.values()}
    assert {net: pins[net][0][1] < 12 * 340 - 1000 for net in ("TOP", "BOT")} == {"TOP": True, "BOT": True}
    below = [(x, y) for x, y in via3_centres(export.shapes(design)) if y < 12 * 340]
    for net, count in (("BOT", 6), ("TOP", 0)):
        (x0, _y0), (x1, _y1) = pins[net]
        assert sum(x0 <= x <= x1 for x, _y in below) == count, net
    with pytest.raises(ParameterError, match="lands on met1 or met4"):
        cells.mim_array("x", 1, 2, landing="met2")


def test_strap_lands_on_as_many_via3_as_a_wide_track_holds():
    # tracks 1 + 0.4 um apart put b at 700 + 1400 = 2100; a 1 um track holds two rows of via3 and a 1.5 um
    # strap three columns, centred on the strap
    block = Block("x", "sky130A")
    channel = Channel(block, ["a", "b"], 0, wire=1000)
    channel.strap("b", 10000, 20000, 1500)
    centres = via3_centres((element.layer, element.xy) for element in block.design.elements.values())
    assert sorted(centres) == [(x, y) for x in (9600, 10000, 10400) for y in (2100 - 200, 2100 + 200)]
    with pytest.raises(RouteError, match="under the least width"):
        Channel(block, ["a"], 0, wire=200)


def test_wide_drop_stacks_two_via2_cuts_along_the_drop():
    # cuts 400 nm apart on a 200 nm cut and 200 nm space; met2 pad turned along the drop: 280 wide, 200 + 400 + 170 tall
    shapes = via_shapes(0, 0, "met2", "met3", upright=("met2",), cuts=2)
    cuts = [box for layer, box in shapes if layer == "via2"]
    assert cuts == [(-100, -300, 100, -100), (-100, 100, 100, 300)]
    pad = [box for layer, box in shapes if layer == "met2"][0]
    assert (pad[2] - pad[0], pad[3] - pad[1]) >= (280, 770)
