from pathlib import Path

import klayout.db as kdb
import pytest

from rudder.layout import cells, export, templates
from rudder.layout.tech import KitError, ParameterError, kit_path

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


def test_leaf_cell_extent_against_hand_sum():
    # rp_nsw_4u: lvtn reaches 180 nm past the diffusion (75 nm in from each pitch edge) across five pitches;
    # up, the tap's psdm starts at 340 - 205 - 125 = 10 and the npc of the gate track at 680 + 2040 + 185 = 2905
    design = cells.build("rp_nsw_4u")
    (x0, y0), (x1, y1) = export.summary(design)["bbox"]
    assert (x0, x1) == (75 - 180, 5 * 460 - 75 + 180)
    assert (y0, y1) == (10, 2905)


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
