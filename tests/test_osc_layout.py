from pathlib import Path

import numpy as np
import pytest

from rudder.layout import analog, export
from rudder.kit import ParameterError
from rudder.layout.assemble import RouteError
from rudder.layout.templates import mos_geometry
from rudder.layout.oscillator import PLANS

ROOT = Path(__file__).resolve().parents[1]
HEAD = ".subckt cell A B VSS VO\n"
TAIL = ".ends cell\n"


def cell(*lines):
    return analog.parse(HEAD + "\n".join(lines) + "\n" + TAIL)


def test_device_lines_are_read_with_their_sizes():
    circuit = cell("xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                   "+ ad=0.1 as=0.1",
                   "* a comment",
                   "xp B A VO VO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35")
    first, second = circuit.devices
    assert (first.drain, first.gate, first.source, first.body, first.model) == ("A", "B", "VSS", "VSS", "nfet_01v8")
    assert (second.model, second.w, second.l) == ("pfet_01v8_lvt", 2.0, 0.35)
    assert circuit.nets == ["A", "B", "VSS", "VO"]


@pytest.mark.parametrize("line, words", [
    ("xn A B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "drain, gate, source and body, not 3"),
    ("xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42", "l missing"),
    ("xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42u l=0.15", "not a plain number"),
    ("xn A B VSS VSS sky130_fd_pr__nfet_01v8 w= l=0.15", "not key=value"),
    ("xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 VO", "follows the parameters"),
    ("xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2", "repeat the instance"),
    ("xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=2", "unknown parameter nf"),
    ("xn A B VSS VSS nfet w=0.42 l=0.15", "not a sky130_fd_pr device"),
    ("mn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "neither a subcircuit call"),
])
def test_garbled_device_line_is_refused(line, words):
    with pytest.raises(analog.NetlistError, match=words):
        cell(line)


def test_unknown_device_is_refused():
    with pytest.raises(analog.NetlistError, match="device nfet_g5v0d10v5 is unknown"):
        cell("xn A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5")


@pytest.mark.parametrize("line", ["", "xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"])
def test_cell_without_its_ends_is_refused(line):
    with pytest.raises(analog.NetlistError, match="no .ends|holds no device"):
        analog.parse(HEAD + line + "\n" + (TAIL if not line else ""))


@pytest.mark.parametrize("model, w, l, words", [
    ("pfet_01v8_lvt", 0.42, 0.345, "l = 0.345 um is under the model minimum of 0.35 um"),
    ("nfet_01v8", 0.355, 0.15, "w = 0.355 um is under the model minimum of 0.36 um"),
    ("nfet_01v8", 0.42, 0.145, "under the model minimum of 0.15 um"),
    ("nfet_01v8_lvt", 0.415, 0.15, "under the model minimum of 0.42 um"),
])
def test_device_under_the_kit_minimum_is_refused(model, w, l, words):
    with pytest.raises(analog.NetlistError, match=words):
        cell(f"xn A B VSS VSS sky130_fd_pr__{model} w={w} l={l}")


@pytest.mark.parametrize("model, w, l", [("pfet_01v8_lvt", 0.42, 0.35), ("nfet_01v8", 0.36, 0.15)])
def test_device_at_the_kit_minimum_is_read(model, w, l):
    assert cell(f"xn A B VSS VSS sky130_fd_pr__{model} w={w} l={l}").devices[0].l == l


def test_toggle_against_a_hand_count():
    # 13 nfet_01v8 and 13 pfet_01v8; nets: the five ports, enb rstb sb mas masb masf qm q sf qb
    circuit = analog.read(ROOT / "cells" / "osc_toggle.spice")
    models = [device.model for device in circuit.devices]
    assert (models.count("nfet_01v8"), models.count("pfet_01v8"), len(models)) == (13, 13, 26)
    assert circuit.ports == ["RST", "VO", "VSS", "EN", "CLK"]
    assert sorted(circuit.nets) == sorted(["RST", "VO", "VSS", "EN", "CLK", "enb", "rstb", "sb", "mas", "masb", "masf",
                                           "qm", "q", "sf", "qb"])
    assert not circuit.passives


def test_compare_keeps_its_passives_and_is_refused_until_they_have_templates():
    circuit = analog.read(ROOT / "cells" / "osc_compare.spice")
    assert len(circuit.devices) == 37
    assert [passive.name for passive in circuit.passives] == ["xdivh", "xdivl", "xdivc"]
    with pytest.raises(RouteError, match="xdivh .*xdivl .*xdivc"):
        analog.generate(PLANS["osc_compare"])


@pytest.fixture(scope="module")
def toggle():
    return analog.generate(PLANS["osc_toggle"])


def test_every_net_of_the_toggle_has_a_pin_or_a_track(toggle):
    design, routes = toggle
    circuit = routes["circuit"]
    rails = set(routes["rails"])
    assert rails == {"VSS", "VO"}
    for net in circuit.nets:
        assert routes["tracks"][net] or net in rails, net
    # every net that reaches both rows has a track in both channels
    both = {device.gate for device in circuit.devices if device.polarity == "n"} & \
           {device.gate for device in circuit.devices if device.polarity == "p"}
    assert all(len(routes["tracks"][net]) == 2 for net in both)
    pins = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    assert pins == {"RST": "met3", "EN": "met3", "CLK": "met3", "VSS": "met1", "VO": "met1"}


def test_each_port_label_lies_on_metal_of_its_layer(toggle):
    design, _routes = toggle
    shapes = export.shapes(design)
    for pin in design.pins.values():
        box = np.sort(np.asarray(pin.xy), axis=0)
        covered = [xy for layer, xy in shapes if layer[0] == pin.layer[0]
                   and (np.sort(xy, axis=0)[0] <= box[0]).all() and (np.sort(xy, axis=0)[1] >= box[1]).all()]
        assert covered, pin.netname


def test_toggle_size_against_a_hand_sum(toggle):
    # across, the wider p row: 8 pfets tied to VO of 0.92 um and 5 with three drops of 1.38 um, 12 gaps of
    # 0.92 um, and the well 0.105 um past both ends; up: rows of 0.68 + 2.38 um (the 0.84 um nfet) and
    # 0.68 + 2.72 um (the 1.26 um pfet), channels of 12 and 13 tracks at 0.74 um with a met1 pitch over the
    # first, and the top track 0.2 um under the top of its channel
    design, _routes = toggle
    (x0, y0), (x1, y1) = export.summary(design)["bbox"]
    assert (x0, x1) == (-105, 8 * 920 + 5 * 1380 + 12 * 920 + 105)
    assert y1 == (680 + 2380) + 12 * 740 + 340 + (680 + 2720) + 13 * 740 - 200


def test_plan_that_leaves_a_device_out_is_refused():
    plan = dict(PLANS["osc_toggle"])
    plan["rows"] = [plan["rows"][0], {"tap": "VO", "devices": plan["rows"][1]["devices"][1:]}]
    with pytest.raises(RouteError, match="leaves out xenp"):
        analog.generate(plan)


def test_row_of_mixed_polarity_is_refused():
    plan = dict(PLANS["osc_toggle"])
    plan["rows"] = [{"tap": "VSS", "devices": [*plan["rows"][0]["devices"], "xenp"]},
                    {"tap": "VO", "devices": plan["rows"][1]["devices"][1:]}]
    with pytest.raises(RouteError, match="mixes n and p"):
        analog.generate(plan)


def test_nfet_with_its_body_off_the_row_tap_is_refused(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(HEAD + "xn A B VSS A sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" + TAIL)
    plan = {"name": "cell", "schematic": path, "rows": [{"tap": "VSS", "devices": ["xn"]}]}
    with pytest.raises(RouteError, match="body on A, but its row taps VSS; an nfet's body is the substrate"):
        analog.generate(plan)


def _boxes(design, layer):
    return [tuple(np.sort(np.asarray(xy), axis=0).ravel()) for kind, xy in export.shapes(design) if kind[0] == layer]


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


@pytest.fixture(scope="module")
def string(tmp_path_factory):
    # a diode string's first two devices, the lower one on its own source, between two devices on the rail
    path = tmp_path_factory.mktemp("string") / "cell.spice"
    path.write_text(HEAD + "xl2 A A VO VO sky130_fd_pr__pfet_01v8_lvt w=2 l=2\n"
                    "xl1 VSS VSS A A sky130_fd_pr__pfet_01v8_lvt w=2 l=2\n"
                    "xp B A VO VO sky130_fd_pr__pfet_01v8 w=0.42 l=0.18\n"
                    "xn B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" + TAIL)
    plan = {"name": "cell", "schematic": path,
            "rows": [{"tap": "VSS", "devices": ["xn"]}, {"tap": "VO", "devices": ["xl2", "xl1", "xp"]}]}
    return analog.generate(plan)


def test_device_on_its_own_body_gets_its_own_tap_on_that_net(string):
    design, routes = string
    assert routes["wells"] == {"xl1": "A"}
    assert [net for net, _box in routes["taps"]] == ["VSS", "VO", "A", "VO"]
    # the own tap's bar carries a via1 up to A's drop, and A has a track in both channels
    own = routes["taps"][2][1]
    assert any(_inside(cut, own) for cut in _boxes(design, "via1"))
    assert [index for index, _y in routes["tracks"]["A"]] == [0, 1]


def test_own_well_keeps_its_spacing_from_the_rail_wells(string):
    design, routes = string
    wells = _boxes(design, "nwell")
    around = [next(box for box in wells if _inside(tap, box)) for _net, tap in routes["taps"][1:]]
    own = around.pop(1)
    assert min(max(own[0] - box[2], box[0] - own[2]) for box in around) >= analog.WELL_SPACE


def test_compact_long_device_width_against_a_hand_sum():
    # first column 0.23 um in, 0.14 um to the gate, 20 um of gate, 0.14 um to the last column and 0.23 um to the
    # edge: 20.74 um, rounded up to 46 poly pitches; by the pitch rule two pitches of 45 x 0.46 um
    params = {"device": "nfet_01v8", "w": 0.42, "l": 20}
    assert mos_geometry(params | {"compact": True})["bbox"][1][0] == 46 * 460
    assert mos_geometry(params)["bbox"][1][0] == 2 * 45 * 460


@pytest.mark.parametrize("l, compact", [(0.18, 2 * 460), (0.185, 3 * 460)])
def test_compact_applies_just_past_one_poly_pitch(l, compact):
    params = {"device": "pfet_01v8", "w": 0.42, "l": l}
    assert mos_geometry(params | {"compact": True})["bbox"][1][0] == compact
    assert mos_geometry(params)["bbox"][1][0] == (2 * 460 if l == 0.18 else 2 * 920)


def test_compact_that_is_not_a_flag_is_refused():
    with pytest.raises(ParameterError, match="compact = 'yes' is neither"):
        mos_geometry({"device": "pfet_01v8", "w": 0.42, "compact": "yes"})
