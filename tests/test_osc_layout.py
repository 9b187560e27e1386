from pathlib import Path

import numpy as np
import pytest

from rudder.layout import analog, export
from rudder.kit import ParameterError
from rudder.layout.assemble import RouteError
from rudder.layout.templates import mos_geometry
from rudder.layout import oscillator
from rudder.layout.oscillator import PLANS, TOP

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


@pytest.fixture(scope="module")
def compare():
    return analog.generate(PLANS["osc_compare"])


def test_compare_places_its_passives_over_its_top_channel(compare):
    design, routes = compare
    circuit = routes["circuit"]
    assert len(circuit.devices) == 37
    assert [passive.name for passive in circuit.passives] == ["xdivh", "xdivl", "xdivc"]
    pins = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    assert pins == {"RAMP": "met3", "VO": "met3", "VSS": "met3", "EN": "met3", "RST": "met3", "ref": "met3"}
    # the divider's nets reach the top channel, where the passives drop
    top = len(PLANS["osc_compare"]["rows"]) - 1
    for net in ("top", "ref", "divm", "VSS"):
        assert top in [index for index, _y in routes["tracks"][net]], net
    # one capm, 6 um square, and the resistors' 60 and 8 segments of 25 and 25.25 um
    assert [np.ptp(np.asarray(xy), axis=0).tolist() for layer, xy in export.shapes(design) if layer[0] == "capm"] == [[6000, 6000]]
    bodies = sorted(int(np.ptp(np.asarray(xy), axis=0)[1]) for layer, xy in export.shapes(design) if layer[0] == "polyres")
    assert bodies == [25000] * 60 + [25250] * 8


def _compare_with(passives):
    return dict(PLANS["osc_compare"]) | {"passives": passives}


def test_plan_that_places_an_unknown_passive_is_refused():
    passives = PLANS["osc_compare"]["passives"] | {"xdivx": {"kind": "mim"}}
    with pytest.raises(RouteError, match="places xdivx, which its schematic lacks"):
        analog.generate(_compare_with(passives))


def test_plan_that_leaves_a_passive_out_is_refused():
    passives = {name: spec for name, spec in PLANS["osc_compare"]["passives"].items() if name != "xdivc"}
    with pytest.raises(RouteError, match="passives that its plan does not place: xdivc"):
        analog.generate(_compare_with(passives))


def test_passive_under_the_wrong_template_is_refused():
    passives = PLANS["osc_compare"]["passives"] | {"xdivc": {"kind": "xhigh_po", "span": 25}}
    with pytest.raises(RouteError, match="xdivc is a cap_mim_m3_1, which the 'xhigh_po' template does not draw"):
        analog.generate(_compare_with(passives))


@pytest.mark.parametrize("span, count", [(25.25, 8), (25.245, 10)])
def test_resistor_takes_an_even_count_of_segments(span, count):
    # 202 um fits 8 segments of 25.25 um; a span just under takes 9, made up to 10
    passive = analog.Passive("xr", ["A", "B", "VSS"], "res_xhigh_po_0p35", {"l": 202.0}, 1)
    part = analog._resistor(passive, span, "sky130A")
    bodies = [xy for layer, xy in export.shapes(part.design) if layer[0] == "polyres"]
    assert len(bodies) == count
    assert part.pins == {"A": "A", "B": "B"}
    assert not [xy for layer, xy in export.shapes(part.design) if layer[0] == "boundary"]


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
    assert pins == {"RST": "met3", "EN": "met3", "CLK": "met3", "VSS": "met3", "VO": "met3"}


def test_each_port_label_lies_on_metal_of_its_layer(toggle):
    design, _routes = toggle
    shapes = export.shapes(design)
    for pin in design.pins.values():
        box = np.sort(np.asarray(pin.xy), axis=0)
        covered = [xy for layer, xy in shapes if layer[0] == pin.layer[0]
                   and (np.sort(xy, axis=0)[0] <= box[0]).all() and (np.sort(xy, axis=0)[1] >= box[1]).all()]
        assert covered, pin.netname


def test_toggle_size_against_a_hand_sum(toggle):
    # across, the wider p row: the 0.92 um drop of VO from its tap, 8 pfets tied to VO of 0.92 um and 5 with
    # three drops of 1.38 um, 12 gaps of 0.92 um, and the well 0.105 um past the right end; at the left, a
    # rail's track with its one drop at 0.23 um has 0.165 um of via pad each side and, to be 0.75 um long for
    # the met3 area rule, runs on 0.42 um further; up: rows of 0.68 + 2.38 um (the 0.84 um nfet) and
    # 0.68 + 2.72 um (the 1.26 um pfet), channels of 13 and 14 tracks at 0.73 um with a met1 pitch over the
    # first, and the top track 0.2 um under the top of its channel
    design, _routes = toggle
    (x0, y0), (x1, y1) = export.summary(design)["bbox"]
    assert (x0, x1) == (230 - 165 - 420, 920 + 8 * 920 + 5 * 1380 + 12 * 920 + 105)
    assert y1 == (680 + 2380) + 13 * 730 + 340 + (680 + 2720) + 14 * 730 - 200


def test_short_track_is_lengthened_onto_the_grid():
    # a 330 nm track must be 240000 / 330 = 727 nm long and 20 nm more; 747 nm is off the 5 nm grid
    block = analog.Block("cell")
    channel = analog.Channel(block, ["A"], 0, wire=330)
    channel.drop("A", 230, -2000)
    channel.finish()
    tracks = [np.sort(np.asarray(rect.xy), axis=0) for rect in block.design.rects.values() if rect.layer[0] == "met3"
              and np.ptp(np.asarray(rect.xy), axis=0)[0] > 330]
    (left, _low), (right, _high) = tracks[0]
    assert (left, right) == (230 - 165 - 420, 230 + 165)
    assert left % 5 == 0 and right - left == 750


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


RECORD = {"resistor": {"w_um": 0.35, "l_um": 100.0},
          "timing": {"unit_um": 2.75, "base_units": 5, "step_um": 3.11, "switch_um": [0.42, 0.84, 1.68], "reset_um": 2.0}}


@pytest.fixture(scope="module")
def top():
    return oscillator.relax_osc(RECORD)


def test_top_ports_lie_on_metal_in_the_top_cell(top):
    design, info = top
    pins = {pin.netname: pin for pin in design.pins.values()}
    assert sorted(pins) == sorted(["VPH", "VO", "VSS", "T0", "T1", "T2", "CLK"])
    shapes = export.shapes(design)
    for net, pin in pins.items():
        box = np.sort(np.asarray(pin.xy), axis=0)
        assert pin.layer[0] in ("met3", "met4"), net
        assert any(layer[0] == pin.layer[0] and (np.sort(xy, axis=0)[0] <= box[0]).all()
                   and (np.sort(xy, axis=0)[1] >= box[1]).all() for layer, xy in shapes), net


def test_top_stacks_its_blocks_right_of_the_lockout(top):
    _design, info = top
    blocks = info["blocks"]
    assert blocks["lockout"] == (0, 0, 183445, 258495)
    assert blocks["lockout"][2] < blocks["column"][0] < blocks["column"][2] < blocks["timing"][0]
    assert blocks["timing"][3] < blocks["xcmp"][1] and blocks["xcmp"][3] < blocks["xtog"][1]
    # ramp's vertical is the one next to the blocks, and CLK and the trim lines have none
    assert max(info["column"], key=info["column"].get) == "ramp"
    assert min(info["column"], key=info["column"].get) == "VPH"
    assert not {"CLK", "T0", "T1", "T2"} & set(info["column"])
    assert not oscillator.clashes(info["wires"], info["stubs"])


@pytest.fixture(scope="module")
def lockout_pins():
    from rudder.layout import lockout
    return {pin.netname: np.sort(np.asarray(pin.xy), axis=0).ravel() for pin in lockout.light_lockout().pins.values()}


def _covers(box, x0, y0, x1, y1):
    return box[0] <= x0 and box[1] <= y0 and x1 <= box[2] and y1 <= box[3]


@pytest.mark.parametrize("port, net", [("VPH", "VPH"), ("VO", "VO"), ("VSS", "VSS"), ("EN", "en")])
def test_lockout_net_reaches_its_vertical(top, lockout_pins, port, net):
    design, info = top
    x0, y0, _x1, _y1 = info["blocks"]["lockout"]
    pin = lockout_pins[port] + [x0, y0, x0, y0]
    y = (pin[1] + pin[3]) // 2
    x = info["column"][net]
    boxes = {layer: _boxes(design, layer) for layer in ("met3", "via3", "met4")}
    # one met3 wire from the pin's right end over the column to the vertical, a via3 there, and the vertical
    assert any(_covers(box, pin[2] - 10, y - 10, x + 10, y + 10) and box[1] >= pin[1] and box[3] <= pin[3]
               for box in boxes["met3"]), port
    assert any(_covers(box, x - 10, y - 10, x + 10, y + 10) for box in boxes["via3"]), port
    assert any(_covers(box, x - 10, y - 10, x + 10, y + 10) and box[3] - box[1] > 1000 for box in boxes["met4"]), port


def test_top_size_against_its_parts_by_hand(top):
    # across: the lockout's 183.445 um up to 399 poly pitches, two pitches, six verticals and a pitch on 0.92 um,
    # the blocks' gap of 2.04 um, and the widest block; up: the lockout, which is taller than the stack
    design, info = top
    blocks = info["blocks"]
    widest = max(blocks[name][2] - blocks[name][0] for name in ("timing", "xcmp", "xtog"))
    stack = sum(blocks[name][3] - blocks[name][1] for name in ("timing", "xcmp", "xtog")) + 2 * 2040
    (x0, y0), (x1, y1) = export.summary(design)["bbox"]
    assert (x0, y0) == (0, 0)
    assert x1 == 399 * 460 + 2 * 460 + 7 * 920 + 2040 + widest
    assert stack < 258495 and y1 == 258495
    # the stack stands no higher than the lockout's top
    assert blocks["xtog"][3] <= 258495


@pytest.mark.parametrize("apart, clash", [(oscillator.WIRE_PITCH - 5, True), (oscillator.WIRE_PITCH, False)])
def test_lockout_wire_beside_a_stub_clashes_just_under_the_pitch(apart, clash):
    wire = ("VO", 10000, 0, 5000)
    assert bool(oscillator.clashes([wire], [("CLK", 10000 + apart, 4000, 9000)])) is clash
    # a wire of the same net, or one that ends before the stub starts, never clashes
    assert not oscillator.clashes([wire], [("VO", 10000 + apart, 4000, 9000), ("CLK", 10000, 5000, 9000)])


def test_lockout_net_without_a_vertical_is_refused():
    plan = TOP | {"column": ["ramp", "VSS", "rst", "en", "VO"]}
    with pytest.raises(RouteError, match="VPH join blocks of relax_osc but have no vertical"):
        oscillator.relax_osc(RECORD, plan=plan)


def _stand_in(monkeypatch, pins):
    from rudder.layout.assemble import Block
    block = Block("light_lockout")
    block.rect("met3", 0, 0, 1000, 1000)
    for net, layer in pins.items():
        block.port(net, layer, (0, 0, 1000, 1000))
    monkeypatch.setattr(oscillator.lockout, "light_lockout", lambda kit="sky130A": block.design)


def test_lockout_port_off_met3_is_refused(monkeypatch):
    _stand_in(monkeypatch, {"VPH": "met2", "VO": "met3", "VSS": "met3", "EN": "met3"})
    with pytest.raises(RouteError, match="the lockout's port VPH is on met2, not on met3"):
        oscillator.relax_osc(RECORD)


def test_lockout_without_a_port_is_refused(monkeypatch):
    _stand_in(monkeypatch, {"VPH": "met3", "VSS": "met3"})
    with pytest.raises(RouteError, match="the lockout has no port EN, VO"):
        oscillator.relax_osc(RECORD)


def test_timing_block_groups_each_mim_bank_on_one_array():
    ports, cells, primitives = oscillator.top_instances(oscillator.oscnet.write(RECORD, oscillator.CELLS))
    plan = oscillator.timing_plan(ports, cells, primitives)
    assert plan["passives"]["xcb"]["units"] == [f"xcb{index}" for index in range(5)]
    assert [len(plan["passives"][f"xct{bit}"]["units"]) for bit in range(3)] == [1, 2, 4]
    assert plan["rows"][0]["devices"] == ["xst0", "xst1", "xst2", "xreset"]
    assert sorted(plan["circuit"].ports) == sorted(["VPH", "ramp", "VSS", "T0", "T1", "T2", "rst"])


def test_top_plan_that_places_an_unknown_instance_is_refused():
    plan = TOP | {"cells": TOP["cells"] | {"xbuf": "osc_toggle"}}
    with pytest.raises(RouteError, match="places xbuf, which its netlist lacks"):
        oscillator.relax_osc(RECORD, plan=plan)


def test_top_plan_that_leaves_an_instance_out_is_refused():
    plan = TOP | {"cells": {"xcmp": "osc_compare"}}
    with pytest.raises(RouteError, match="holds xtog, which its plan does not place"):
        oscillator.relax_osc(RECORD, plan=plan)


def test_shared_net_without_a_vertical_is_refused():
    plan = TOP | {"column": ["ramp", "VSS", "rst", "VO", "VPH"]}
    with pytest.raises(RouteError, match="en join blocks of relax_osc but have no vertical"):
        oscillator.relax_osc(RECORD, plan=plan)


def test_netlist_without_the_top_is_refused():
    with pytest.raises(RouteError, match="no .subckt relax_osc"):
        oscillator.top_instances(".subckt other A\n.ends\n")


def test_routed_output_pin_takes_its_wire_width():
    # the driver's met2 output runs from y = 1.7 to 3.4 um at x = 0.69 um and is 0.14 um wide
    from rudder.layout import cells
    pin = cells.driver_inverter("rp_drv_inv_3", 3).pins["OUT"]
    assert np.sort(np.asarray(pin.xy), axis=0).ravel().tolist() == [620, 1700, 760, 3400]
