from pathlib import Path

import numpy as np
import pytest

from rudder.kit import ParameterError
from rudder.layout import export, lockout
from rudder.layout.assemble import RouteError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lockout"


@pytest.fixture(scope="module")
def devices():
    return lockout.read_devices(ROOT / "cells" / "light_lockout.spice")


def netlist(tmp_path, *lines):
    path = tmp_path / "part.spice"
    path.write_text("\n".join([".subckt part VO VSS", *lines, ".ends"]) + "\n")
    return lockout.read_devices(path)


def size(design):
    (x0, y0), (x1, y1) = export.summary(design)["bbox"]
    return x1 - x0, y1 - y0


def pins(design):
    return sorted({pin.netname: pin.layer[0] for pin in design.pins.values()}.items())


# structures as the netlist holds them, against a count by hand

def test_strings_from_the_netlist(devices):
    assert lockout.diode_chain(devices, "XL") == {"count": 17, "w": 16, "l": 16, "taps": {5: "l5"}}
    assert lockout.diode_chain(devices, "XH") == {"count": 16, "w": 8, "l": 20, "taps": {5: "h5", 12: "h12"}}


def test_banks_from_the_netlist(devices):
    unit = (14, 14)
    assert lockout.bank(devices, "l5") == [("VO", [unit] * 5), ("VSS", [unit] * 12 + [(13.4, 13.4)])]
    assert lockout.bank(devices, "h5") == [("VO", [unit] * 5), ("VSS", [unit] * 11 + [(12.9, 12.9)])]
    assert lockout.bank(devices, "h12") == [("VO", [unit] * 20)]
    assert lockout.bank(devices, "px") == [("VSS", [(22, 22)])]


def test_stack_and_kick_from_the_netlist(devices):
    assert lockout.series_stack(devices, "XB") == {"count": 160, "w": 0.42, "l": 18, "gate": "h12"}
    assert lockout.resistor_chain(devices, "XRp") == {"count": 5, "w": 0.35, "l": 160}


def test_structures_leave_the_logic(devices):
    made = lockout.structures(devices)
    assert tuple(made) == lockout.CELLS
    taken = {d.name for _ports, parts, _build in made.values() for d in parts}
    assert len(devices) == 290
    # 17 + 16 strings, 18 + 17 + 20 + 1 capacitors, 160 stack, 5 resistors
    assert len(taken) == 254
    rest = [d for d in devices if d.name not in taken]
    assert len(rest) == 36
    assert not any(d.model == lockout.MIM for d in rest)


@pytest.mark.parametrize("cell", lockout.CELLS)
def test_lvs_schematic_is_the_lockout_part(cell):
    assert (CASES / f"{cell}.spice").read_text() == lockout.schematic(cell)


# refusals

def test_bank_with_plates_swapped_is_refused(tmp_path):
    parts = netlist(tmp_path, "XC1 l5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14",
                    "XC2 VO l5 sky130_fd_pr__cap_mim_m3_1 w=14 l=14")
    with pytest.raises(ParameterError, match="XC2 has l5 on its bottom plate"):
        lockout.bank(parts, "l5")
    assert lockout.bank(parts[:1], "l5") == [("VO", [(14, 14)])]


def test_bank_of_three_bottom_plates_is_refused():
    groups = [("VO", [(14, 14)]), ("VSS", [(14, 14)]), ("VPH", [(14, 14)])]
    with pytest.raises(ParameterError, match="one or two bottom plates, not 3"):
        lockout.tap_bank("x", "l5", groups)
    lockout.tap_bank("x", "l5", groups[:2])


def test_unit_whose_via_rows_miss_the_row_is_refused():
    # 12 um keeps two via rows, 8 um has one
    lockout.tap_bank("x", "l5", [("VO", [(14, 14), (12, 12)])])
    with pytest.raises(ParameterError, match="via rows miss"):
        lockout.tap_bank("x", "l5", [("VO", [(14, 14), (8, 8)])])


def test_string_that_is_not_a_diode_is_refused(tmp_path):
    parts = netlist(tmp_path, "XL1 VSS VSS n1 n1 sky130_fd_pr__pfet_01v8_lvt w=16 l=16",
                    "XL2 n1 VSS VO VO sky130_fd_pr__pfet_01v8_lvt w=16 l=16")
    with pytest.raises(ParameterError, match="XL2 .* is not a diode on n1"):
        lockout.diode_chain(parts, "XL")


def test_string_of_two_sizes_is_refused(tmp_path):
    parts = netlist(tmp_path, "XL1 VSS VSS n1 n1 sky130_fd_pr__pfet_01v8_lvt w=16 l=16",
                    "XL2 n1 n1 VO VO sky130_fd_pr__pfet_01v8_lvt w=16 l=15")
    with pytest.raises(ParameterError, match="one size"):
        lockout.diode_chain(parts, "XL")


def test_stack_with_a_second_gate_net_is_refused(tmp_path):
    parts = netlist(tmp_path, "XB1 pb h12 b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18",
                    "XB2 b1 h5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18")
    with pytest.raises(ParameterError, match="gates on h12, h5"):
        lockout.series_stack(parts, "XB")


@pytest.mark.parametrize("per_row, words", [(32, "even number of rows"), (15, "even number of rows")])
def test_stack_that_leaves_a_row_open_is_refused(per_row, words):
    with pytest.raises(ParameterError, match=words):
        lockout.stack_geometry(160, 0.42, 18, per_row)
    assert lockout.stack_geometry(160, 0.42, 18, 16)["rows"] == 10
    assert lockout.stack_geometry(160, 0.42, 18, 40)["rows"] == 4


@pytest.mark.parametrize("line, words", [
    ("XL1 VSS VSS l1 l1 sky130_fd_pr__pfet_01v8_lvt w=16u l=16", "w = '16u' is not a number"),
    ("XL1 VSS", "names no model"),
    ("+ w=16", "continuation lines"),
])
def test_garbled_netlist_is_refused(tmp_path, line, words):
    with pytest.raises(ParameterError, match=words):
        netlist(tmp_path, line)


def test_missing_structure_is_refused(tmp_path):
    parts = netlist(tmp_path, "XC1 l5 VO sky130_fd_pr__cap_mim_m3_1 w=14 l=14")
    with pytest.raises(ParameterError, match="no device XB1"):
        lockout.series_stack(parts, "XB")
    with pytest.raises(ParameterError, match="top plate on h5"):
        lockout.bank(parts, "h5")


# sizes by hand from the templates' geometry, in nm

def test_low_string_size():
    # gate pitch 460 * ceil((16000 + 280) / 460) = 16560, diffusion 16560 + 2 * 155 = 16870, well 180 more a side:
    # 17230, then 1270 to the next well, a step of 18500; nine columns, the turn's strap in the middle of the
    # gap after the last, 635 on and half a bar (115) wide
    # up: gate track 17000 (over the diffusion top 16680 + 305), mirrored under track 51, ntap on track 52 with
    # its well 385 over it: 18065; the second ntap's well reaches 340 + 385 under 0; two rows 1270 apart
    design = lockout.build("ll_string_low")
    assert size(design) == (9 * 18500 - 635 + 115, 2 * (18065 + 725) + 1270)
    assert pins(design) == [("VO", "met1"), ("VSS", "met1"), ("l5", "met1")]


def test_high_string_size():
    # pitch 460 * 45 = 20700, diffusion 21010, well 21370, step 22640; gate track 9180 under track 28, well top
    # 9860 + 385; the lowest shape is the npc around the gate contacts, 155 over 0, and the well starts at 660;
    # eight columns and the turn's strap, the second row a well and 1270 over the first
    design = lockout.build("ll_string_high")
    assert size(design) == (8 * 22640 - 635 + 115, (10245 - 660 + 1270) + 10245 - 155)
    assert pins(design) == [("VO", "met1"), ("VSS", "met1"), ("h12", "met1"), ("h5", "met1")]


def test_stack_size_and_shared_diffusion():
    # 8 gates at 460 * ceil(18210 / 460) = 18400, end columns 155 of diffusion and 125 of implant past them;
    # ten pairs of 3400 and the top tap's implant over its track: 340 + 205 + 125, less the bottom one's 10
    design = lockout.build("ll_bias_stack")
    assert size(design) == (8 * 18400 + 2 * (155 + 125), 10 * 3400 + 670 - 10)
    shapes = export.summary(design)["shapes"]
    assert shapes["diff"] == 20
    # a contact at each end of a row and one on each gate of a pair, which runs through both rows; eleven taps
    # of one contact a pitch from the first gate's centre to the last one's, 7 * 18400 / 460
    assert shapes["licon"] == 2 * 20 + 10 * 8 + 11 * 280
    assert pins(design) == [("VSS", "met1"), ("h12", "met1"), ("pb", "met1")]


@pytest.mark.parametrize("cell, height, names", [
    # tab 1000 under the bottom plate; one row of 14280 for VO, 1200 to the VSS plate, three rows at 15000,
    # its tab on top; the landing 1000 under everything
    ("ll_bank_l5", 1000 + 14280 + 1200 + 2 * 15000 + 14280 + 1000 + 1000, [("VO", "met3"), ("VSS", "met3"), ("l5", "met4")]),
    ("ll_bank_h12", 1000 + 3 * 15000 + 14280 + 1000, [("VO", "met3"), ("h12", "met4")]),
])
def test_bank_size(cell, height, names):
    design = lockout.build(cell)
    assert size(design) == (4 * 15000 + 14280, height)
    assert pins(design) == names


def test_kick_capacitor_size():
    design = lockout.build("ll_bank_px")
    assert size(design) == (22280, 1000 + 22280 + 1000)
    assert pins(design) == [("VSS", "met3"), ("px", "met4")]


def test_kick_resistor_size():
    from rudder.layout import resistor

    unit = resistor.xhigh_po("unit", 160, span=lockout.KICK_SPAN)
    (_x0, _y0), (step, _y1) = export.summary(unit)["bbox"]
    top = max(xy[1][1] for layer, xy in export.shapes(unit) if layer[0] != "boundary")
    assert step == 10120
    design = lockout.build("ll_kick_resistor")
    # the tap is a pitch short of the five boxes, from 230 + 75, its implant 125 wider; its track 6 pitches under
    # the row, the implant 205 + 125 under that
    assert size(design) == (109 * 460 - 150 + 250, top + 6 * 340 + 330)
    assert pins(design) == [("VO", "met1"), ("VSS", "met1"), ("px", "met1")]


def test_kick_resistor_with_a_pin_on_top_is_refused():
    # 160 um in 15 um segments is 11 of them, so B leaves from the upper edge
    with pytest.raises(ParameterError, match="even number of segments"):
        lockout.kick_resistor("x", 5, 160, span=15.0)


def ntaps(design):
    return export.summary(design)["shapes"]["tap"]


def test_second_well_tap_just_past_latchup_reach():
    # the far diffusion edge lies 815 nm plus w from the tap: 15 um at w = 14.185 um
    assert ntaps(lockout.diode_unit("x", 14.18, 16)) == 1
    assert ntaps(lockout.diode_unit("x", 14.19, 16)) == 2


def test_floor_plan_keeps_cells_apart():
    made = lockout.structures(lockout.read_devices(ROOT / "cells" / "light_lockout.spice"))
    sizes = {cell: size(lockout.build(cell)) for cell in made}
    sizes["logic"] = (45000, 60000)
    places, (width, height) = lockout.floor_plan(sizes)
    boxes = [(x, y, x + sizes[cell][0], y + sizes[cell][1]) for cell, (x, y) in places.items()]
    for k, a in enumerate(boxes):
        assert 0 <= a[0] and a[2] <= width and 0 <= a[1] and a[3] <= height
        for b in boxes[k + 1:]:
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1]
    # the high string sets the width unless the top row is wider
    top_row = 74280 + sizes["ll_kick_resistor"][0] + 45000 + 2 * 5000
    assert width == max(180600, top_row) == 180600
    assert height == 20945 + 38850 + 34660 + 62760 + 61280 + 4 * 10000
    sizes["logic"] = (180600 - top_row + 45000 + 5, 60000)
    assert lockout.floor_plan(sizes)[1][0] == 180605
    with pytest.raises(ParameterError, match="no size for logic"):
        lockout.floor_plan({cell: sizes[cell] for cell in made})


@pytest.mark.parametrize("cell", lockout.CELLS)
def test_cell_starts_at_the_origin(cell):
    assert export.summary(lockout.build(cell))["bbox"][0] == (0, 0)


# the whole lockout

# the 36 devices that no structure takes, by hand from cells/light_lockout.spice
LOGIC_BY_HAND = {
    "bias mirror": ["XPB"],
    "low comparator": ["XTl1", "XTl2", "XTl3", "XIlp1", "XIln1", "XMld", "XMlo", "XSlp1", "XSln"],
    "high comparator": ["XTh1", "XTh2", "XTh3", "XIhp1", "XIhn1", "XMhd", "XMho", "XShp1", "XShn"],
    "latch": ["Xqpa", "Xqpb", "Xqna", "Xqnb", "Xqbpa", "Xqbpb", "Xqbna", "Xqbnb", "XEp", "XEn"],
    "kick inverters": ["XPi1p", "XPi1n", "XPi2p", "XPi2n", "XPi3p", "XPi3n", "XSpb"],
}


def test_logic_plan_places_the_logic_devices_once(devices):
    by_hand = [name for names in LOGIC_BY_HAND.values() for name in names]
    planned = [name for row in lockout.LOGIC_ROWS for name in row["devices"]]
    assert len(by_hand) == 36
    assert sorted(planned) == sorted(by_hand) == sorted(d.name for d in lockout.logic_devices(devices))


def test_logic_schematic_ports(devices):
    # h12 feeds only the stack and its bank, so the logic takes every net that it shares but h12
    text = lockout.logic_schematic(devices)
    assert ".subckt ll_logic VPH VO VSS EN h5 l5 pb px" in text
    assert text.count("sky130_fd_pr__") == 36


@pytest.fixture(scope="module")
def whole():
    return lockout.assemble()


def drawn(design, layer):
    return [np.sort(np.asarray(xy), axis=0).ravel() for name, xy in export.shapes(design) if name[0] == layer]


def test_ports_on_metal(whole):
    design, _record = whole
    assert pins(design) == [("EN", "met3"), ("VO", "met3"), ("VPH", "met3"), ("VSS", "met3")]
    for pin in design.pins.values():
        box = np.sort(np.asarray(pin.xy), axis=0).ravel()
        assert any(r[0] <= box[0] and r[1] <= box[1] and box[2] <= r[2] and box[3] <= r[3]
                   for r in drawn(design, pin.layer[0])), pin.netname


def test_ports_reach_the_edges(whole):
    # VO and VSS from the left edge along the top channel, VPH and EN out to the right edge
    design, _record = whole
    width, _height = size(design)
    boxes = {pin.netname: np.sort(np.asarray(pin.xy), axis=0).ravel() for pin in design.pins.values()}
    assert boxes["VO"][0] == boxes["VSS"][0] == 0
    assert boxes["VPH"][2] == boxes["EN"][2] == width


def test_every_shared_net_is_reached(whole, devices):
    _design, record = whole
    parts = {cell: {net for d in parts for net in d.nets} for cell, (_ports, parts, _build) in lockout.structures(devices).items()}
    parts["logic"] = {net for d in lockout.logic_devices(devices) for net in d.nets}
    # by hand: the nets that two parts share, and the ports that only the logic uses
    shared = {"VSS", "VO", "l5", "h5", "h12", "pb", "px"}
    assert {net for cell, nets in parts.items() for net in nets
            if any(net in other for name, other in parts.items() if name != cell)} == shared
    for cell, nets in parts.items():
        for net in nets & (shared | {"VPH", "EN"}):
            assert (cell, net) in record["landed"], (cell, net)
    # each shared net's channels run without a gap, and a join ties every neighbouring pair of them
    for net in shared:
        holders = [k for k, nets in enumerate(record["channels"]) if net in nets]
        assert holders == list(range(holders[0], holders[-1] + 1)), net
        joined = sorted((a, b) for name, a, b, _x in record["joins"] if name == net)
        assert joined == list(zip(holders, holders[1:])), net
    assert record["landed"]["logic", "VPH"] is None and record["landed"]["logic", "EN"] is None


def test_block_size(whole):
    # the floor plan's width and the logic's VPH and EN a pitch out past the logic; the rows' heights and four
    # channels of 10 um
    design, _record = whole
    width, height = size(design)
    assert height == 20945 + 38850 + 34660 + 62760 + 61280 + 4 * 10000
    assert 180600 < width <= 190000


def test_substrate_strip_in_every_channel(whole):
    design, record = whole
    # the stack's own taps are 128.9 um long, the shortest strip spans the two banks of its row
    strips = [r for r in drawn(design, "psdm") if r[2] - r[0] > 150000]
    assert len(strips) == len(record["channels"]) == 4


def test_channel_just_too_narrow_is_refused(monkeypatch):
    # a channel keeps 3 * 1000 around its strip and tracks, the strip's 680, and seven tracks of 330 + 400:
    # 8790 nm; the default is 10000
    monkeypatch.setattr(lockout, "CHANNEL", 8780)
    with pytest.raises(RouteError, match="has 5100 nm for 7 tracks of 730 nm"):
        lockout.assemble()
    monkeypatch.setattr(lockout, "CHANNEL", 8790)
    lockout.assemble()
