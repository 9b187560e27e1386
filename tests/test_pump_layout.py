import json
from pathlib import Path

import klayout.db as kdb
import pytest

from rudder import netlist
from rudder.layout import export, pump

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
    for net in (*pump.PORTS, *pump.BENCH_NETS):
        assert found.get(net) and all(found[net]), net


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
