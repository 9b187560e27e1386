import json
from pathlib import Path

import klayout.db as kdb
import pytest

from rudder import kit, netlist, topology
from rudder.layout import cells, export, pump

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "size" / "feasibility.json"
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    design = pump.tree_pump(netlist.load(CASE))
    path = tmp_path_factory.mktemp("pump") / "tree_pump.gds"
    export.write_gds(design, path, top="tree_pump")
    return design, path


def test_every_port_and_bench_net_is_labelled_on_metal_in_the_top_cell(built):
    _design, path = built
    assert_labelled(path)


def assert_labelled(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "tree_pump"
    found = {}
    for label, drawn in METALS.items():
        metal = kdb.Region(top.shapes(layout.layer(*drawn)))
        for shape in top.shapes(layout.layer(*label)).each():
            point = shape.text.trans.disp
            found.setdefault(shape.text.string, []).append(not (metal & kdb.Region(kdb.Box(point, point).enlarged(1))).is_empty())
    for net in (*topology.PORTS, *topology.BENCH_NETS):
        assert found.get(net) and all(found[net]), net


def _edited(units, side, switches=(), boost=()):
    record = json.loads(CASE.read_text())
    record["flying"]["units"] = units
    record["bootstrap"]["side_um"] = side
    for name, fingers, finger, chain, source in switches:
        record["switches"][name].update({"fingers": fingers, "finger_um": finger, "w_um": fingers * finger,
                                          "chain": chain, "input": source})
    for gate, chain, source in boost:
        record["boost"][gate].update({"chain": chain, "input": source})
    return record


@pytest.mark.parametrize("record", [
    _edited(16, 8.0, [("S1", 10, 1.0, [1, 3, 9], "BN"), ("S10", 8, 2.0, [1, 3, 9], "B")], [("g2", [1, 3, 9], "AN")]),
    _edited(30, 16.0, [("S1", 1, 0.6, [1], "BN"), ("S4", 2, 0.7, [1], "AN"), ("S9", 1, 0.5, [1], "AN")], [("g6", [1], "BN")]),
    _edited(42, 12.0, [("S5", 8, 1.0, [1, 3, 9, 27], "A"), ("S10", 10, 2.0, [1, 3, 9, 27], "BN")]),
], ids=["16-units", "30-units", "42-units"])
def test_other_sizings_place_and_label(record, tmp_path):
    design = pump.tree_pump(record)
    export.write_gds(design, tmp_path / "tree_pump.gds", top="tree_pump")
    assert_labelled(tmp_path / "tree_pump.gds")


def test_width_against_a_hand_sum_of_the_capacitor_arrays(built):
    # 24 units stand as 4 columns of 6; a 20 um unit with 0.14 um of met3 each side, 1 um between units,
    # and four placement pitches between the three arrays
    design, _path = built
    (_x0, _y0), (x1, _y1) = export.summary(design)["bbox"]
    array = 3 * (20000 + 1000) + 20000 + 2 * 140
    assert x1 == 3 * array + 2 * 4 * 460


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read the sizing record"):
        netlist.load(tmp_path / "none.json")


def test_garbled_record_is_refused(tmp_path):
    (tmp_path / "garbled.json").write_text(CASE.read_text()[:-40])
    with pytest.raises(netlist.NetlistError, match="not valid JSON"):
        netlist.load(tmp_path / "garbled.json")
    record = json.loads(CASE.read_text())
    del record["switches"]["S9"]
    with pytest.raises(netlist.NetlistError, match="no switch S9"):
        pump.tree_pump(record)


def test_width_under_the_model_minimum_is_refused():
    record = json.loads(CASE.read_text())
    record["switches"]["S9"].update({"w_um": 0.4, "finger_um": 0.4, "fingers": 1})
    with pytest.raises(netlist.NetlistError, match="under 0.42 um"):
        pump.tree_pump(record)


def test_area_split_against_hand_sum(tmp_path):
    from rudder.layout import report
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tree_pump")
    cell.shapes(layout.layer(89, 44)).insert(kdb.Box(0, 0, 20000, 20000))
    cell.shapes(layout.layer(89, 44)).insert(kdb.Box(21000, 0, 41000, 20000))
    cell.shapes(layout.layer(65, 20)).insert(kdb.Box(0, -5000, 1000, -4000))
    cell.shapes(layout.layer(66, 20)).insert(kdb.Box(3000, -6000, 3150, -3000))
    layout.write(str(tmp_path / "t.gds"))
    split = report.area_split(tmp_path / "t.gds")
    # a box 41 by 26 um; two 20 um capm units; diffusion and poly span 3.15 by 3 um
    assert split["bbox_um2"] == pytest.approx(41 * 26)
    assert split["capm_um2"] == pytest.approx(800) and split["capm_units"] == 2
    assert split["devices_um2"] == pytest.approx(3.15 * 3)
    with pytest.raises(report.ReportError, match="no layout"):
        report.area_split(tmp_path / "none.gds")


def test_wiring_sums_each_net_once_a_capacitor(tmp_path):
    from rudder.layout import report
    # an rc piece (a__1) counts as its net, and a capacitor between two pieces of one net once
    (tmp_path / "x.spice").write_text("X0 a b c d model w=1\nC0 a b 1e-15\nC1 a VSS 2e-15\nC2 a a 4e-15\n"
                                      "R0 a a__1 3.2\nC3 a__1 b 8e-15\nC4 a__1 a 16e-15\n")
    found = report.wiring(tmp_path / "x.spice")
    assert found == {"a": pytest.approx(31e-15), "b": pytest.approx(9e-15), "vss": pytest.approx(2e-15)}
    (tmp_path / "y.spice").write_text("C0 a b 1f2\n")
    with pytest.raises(report.ReportError, match="unreadable"):
        report.wiring(tmp_path / "y.spice")


DRIVEN_SCHEMATIC = """.subckt rp_inv_1 IN OUT VDRV VSS
XN_0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP_0 OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt tree_pump VPH VO VDRV CLK VSS
X1 CLK n1 VDRV VSS rp_inv_1
X2 n1 n2 VDRV VSS rp_inv_1
XM1 VO n2 VPH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
"""


def test_driven_nets_against_a_hand_sum(tmp_path):
    from rudder.layout import report
    (tmp_path / "s.spice").write_text(DRIVEN_SCHEMATIC)
    # n1 holds 2 + 3 fF and n2 3 + 4 fF; the 3 fF between them counts once in the sum, 2 + 3 + 4 = 9 fF,
    # and the 8 fF on ports only not at all
    (tmp_path / "x.spice").write_text("C0 n1 VSS 2e-15\nC1 n1__1 n2 3e-15\nC2 n2 VO 4e-15\nC3 VO VSS 8e-15\n")
    nets, total = report.driven(tmp_path / "x.spice", tmp_path / "s.spice")
    assert list(nets) == ["n2", "n1"]
    assert nets == {"n1": pytest.approx(5e-15), "n2": pytest.approx(7e-15)}
    assert total == pytest.approx(9e-15)
    # the larger net first, whichever it is
    (tmp_path / "y.spice").write_text("C0 n1 VSS 6e-15\nC1 n1__1 n2 3e-15\nC2 n2 VO 1e-15\n")
    nets, total = report.driven(tmp_path / "y.spice", tmp_path / "s.spice")
    assert list(nets) == ["n1", "n2"] and total == pytest.approx(10e-15)


def test_driven_nets_refuse_a_missing_or_garbled_input(tmp_path):
    from rudder.layout import report
    (tmp_path / "s.spice").write_text(DRIVEN_SCHEMATIC)
    (tmp_path / "x.spice").write_text("C0 n1 VSS 2e-15\nC1 n1 n2 3e-15\n")
    with pytest.raises(report.ReportError, match="no extracted netlist"):
        report.driven(tmp_path / "none.spice", tmp_path / "s.spice")
    with pytest.raises(report.ReportError, match="no schematic"):
        report.driven(tmp_path / "x.spice", tmp_path / "none.spice")
    (tmp_path / "g.spice").write_text("C0 n1 VSS 2e-15\nC1 n1 n2 3f\n")
    with pytest.raises(report.ReportError, match="unreadable"):
        report.driven(tmp_path / "g.spice", tmp_path / "s.spice")
    # an extraction that lost a driven net's name, and a schematic without the pump
    (tmp_path / "n.spice").write_text("C0 n1 VSS 2e-15\nC1 n1 a_12_7# 3e-15\n")
    with pytest.raises(report.ReportError, match="no capacitor on the driven nets n2"):
        report.driven(tmp_path / "n.spice", tmp_path / "s.spice")
    (tmp_path / "o.spice").write_text(DRIVEN_SCHEMATIC.replace("tree_pump", "other"))
    with pytest.raises(report.ReportError, match="no subcircuit tree_pump"):
        report.driven(tmp_path / "x.spice", tmp_path / "o.spice")


def test_generator_goes_where_the_phase_tracks_are_shortest_in_all():
    from rudder.layout.assemble import Block, Channel, RouteError
    channel = Channel(Block("t"), ["A", "B"], 0)
    generator = [("A", 0), ("B", 920)]
    # A spans 4.6 um wherever the generator's A lies between the chains' A drops; B is shortest with the
    # generator's B drop on the chain's at 6.44 um, so at x = 6.44 - 0.92 = 5.52 um
    chains = [("A", 4600), ("A", 9200), ("B", 6440)]
    assert pump._generator_x(channel, generator, chains, 0, 20000) == 5520
    # the chains 9.2 um further right: the least now lies near the end of the scan, not its start
    assert pump._generator_x(channel, generator, [(net, x + 9200) for net, x in chains], 0, 20000) == 5520 + 9200
    # a chain's A drop at 6.44 um would cross the generator's B drop there on its way to the lower track;
    # a pitch either way the generator's A lands too near a chain's A drop, so the generator stands on one
    # of them, at 4.6 or 6.44 um with 0.92 um of B, and the first wins
    crossing = chains + [("A", 6440)]
    assert pump._generator_x(channel, generator, crossing, 0, 20000) == 4600
    with pytest.raises(RouteError, match="no place for the generator row"):
        pump._generator_x(channel, generator, crossing, 5520, 5520)
    # two drops of one net within two pitches on one track are refused too; on one spot they meet
    assert pump._generator_x(channel, generator, chains + [("B", 5980)], 5520, 6440) == 6440
    assert pump._generator_x(channel, generator, chains + [("A", 5520)], 5520, 5520) == 5520


def test_logic_row_joins_neighbours_on_a_net_without_a_track():
    from rudder.layout import blocks
    from rudder.layout.assemble import Block, Channel, RouteError
    block = Block("t")
    channel = Channel(block, ["A"], 0)
    parts, right = blocks.logic_row(block, channel, [("X1", "inv1", {"IN": "A", "OUT": "n"}), ("X2", "inv3", {"IN": "n"})],
                                    0, channel.top + 340)
    # two cells of 0.92 and 1.84 um with one gap of 0.92 um
    assert right == 920 + 920 + 1840
    for entries in ([("X1", "inv1", {"IN": "A", "OUT": "n"}), ("X2", "inv1", {"OUT": "n"})],
                    [("X1", "inv1", {"IN": "n"}), ("X2", "inv1", {"IN": "A", "OUT": "n"})],
                    [("X1", "inv1", {"IN": "A", "OUT": "n"}), ("X2", "inv1", {}), ("X3", "inv1", {"IN": "n"})],
                    [("X1", "inv1", {"IN": "A", "OUT": "n"}), ("X2", "nor2", {"A": "A", "B": "n"})]):
        with pytest.raises(RouteError, match="n has no track"):
            blocks.logic_row(Block("t"), Channel(Block("t"), ["A"], 0), entries, 0, 2000)


def estimate(record):
    """The sizing's area estimate for a record, its columns in the layout's order."""
    from rudder import area
    columns = []
    for name, switch in topology.SWITCHES.items():
        entry = record["switches"][name]
        columns.append((entry["fingers"], entry["chain"] or []))
        if switch.plate:
            refresh = next(other for other, spare in topology.REFRESH.items() if spare.drain == switch.gate)
            columns.append((1, record["switches"][refresh]["chain"]))
            columns.append((0, record["boost"][switch.gate]["chain"]))
    flying = record["flying"]
    return area.footprint(flying["units"], (flying["unit_w_um"], flying["unit_l_um"]), record["bootstrap"]["side_um"], columns)


def widened(record, fingers):
    record = json.loads(json.dumps(record))
    for name in ("S1", "S5", "S4", "S8"):
        record["switches"][name].update(w_um=float(fingers), finger_um=1.0, fingers=fingers)
    return record


@pytest.mark.parametrize("case, tolerance", [("arrays", 0.0001), ("switch row", 0.015)])
def test_drawn_bounding_box_against_the_sizing_estimate(case, tolerance):
    # the arrays set the width of the feasibility pump, exactly; 120 fingers on four switches make the switch
    # row wider, where the generator's place under the chains moves the right edge by a few um
    record = json.loads(CASE.read_text())
    if case == "switch row":
        record = widened(record, 120)
    found = estimate(record)
    assert found["limited_by"] == case
    (x0, y0), (x1, y1) = export.summary(pump.tree_pump(record))["bbox"]
    assert (x1 - x0) / 1000 == pytest.approx(found["width_um"], rel=tolerance)
    assert (y1 - y0) / 1000 == pytest.approx(found["height_um"], abs=0.01)


@pytest.mark.parametrize("width, fingers", [(0.42, 1), (0.84, 2), (11.43, 6), (6.765, 3), (20.0, 10)])
def test_well_box_holds_the_drawn_pfet_well(width, fingers):
    # the stopped-clock bound takes S10's well from kit.pfet_well, so it must not be smaller than the drawn one
    region = kdb.Region()
    for layer, xy in export.shapes(cells.pmos_switch("x", width, fingers)):
        if layer[0] == "nwell":
            (x0, y0), (x1, y1) = [min(point) for point in zip(*xy)], [max(point) for point in zip(*xy)]
            region.insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
    region.merge()
    area, perimeter = kit.pfet_well({"device": "pfet_01v8", "w": round(width / fingers, 3), "nf": fingers})
    drawn_area, drawn_perimeter = region.area() / 1e6, region.perimeter() / 1e3
    assert drawn_area <= area < 1.3 * drawn_area
    assert drawn_perimeter <= perimeter < 1.3 * drawn_perimeter


@pytest.mark.xfail(strict=True, reason="the estimate holds the switch row's height fixed, and the signed record's "
                                       "2.155 um pfet fingers of S10 add a track: 470.26 um drawn against 469.92")
def test_drawn_bounding_box_of_the_signed_record_against_its_estimate():
    # the record that make wrote, with the box that the sizing held to the area budget
    record = json.loads((ROOT / "build" / "size" / "tree_pump.json").read_text())
    (x0, y0), (x1, y1) = export.summary(pump.tree_pump(record))["bbox"]
    assert (x1 - x0) / 1000 == pytest.approx(record["area"]["width_um"], abs=0.01)
    assert (y1 - y0) / 1000 == pytest.approx(record["area"]["height_um"], abs=0.01)
