import json
from pathlib import Path

import pytest

from rudder import benches, netlist, spec, spice
from rudder.record import load_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "pump.limits.toml"


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_gap_takes_the_best_passing_uniform_pump_in_either_order(order):
    results = {"sized": (10.0, 60.0), order[0]: (9.0, 64.0), order[1]: (9.0, 62.5), 4.0: (7.0, 70.0)}
    assert benches.gap(results, 8.0) == pytest.approx(4.0)


def test_gap_counts_a_pump_just_over_the_row_and_not_one_just_under():
    results = {"sized": (10.0, 60.0), 1.0: (7.99, 70.0), 2.0: (8.01, 61.0)}
    assert benches.gap(results, 8.0) == pytest.approx(1.0)


def test_gap_has_no_figure_when_no_uniform_pump_passes():
    assert benches.gap({"sized": (10.0, 60.0), 1.0: (7.99, 70.0)}, 8.0) is None


def test_errors_against_hand_calculation():
    # a factor of 2 either way and a sign slip each show
    found = benches.errors({"iout": 10.0, "psw": 5.0, "pdrv": -2.0}, {"iout": 5.0, "psw": 10.0, "pdrv": 2.0})
    assert found == {"iout": pytest.approx(100.0), "psw": pytest.approx(50.0), "pdrv": pytest.approx(200.0)}
    with pytest.raises(benches.BenchError, match="zero"):
        benches.errors({"iout": 1.0, "psw": 1.0, "pdrv": 1.0}, {"iout": 0.0, "psw": 1.0, "pdrv": 1.0})


def test_efficiency_against_hand_calculation():
    assert benches.efficiency(10.0, 16.0, 1.0, 1.2) == pytest.approx(100 * (12.0 - 1.0) / 16.0)
    with pytest.raises(benches.BenchError, match="not positive"):
        benches.efficiency(10.0, 0.0, 1.0, 1.2)


def test_wiring_counts_only_capacitors_on_driven_nets():
    text = "Cw0 gS1 VSS 1e-15\nCw1 c1t VSS 5e-15\nCw2 A c3t 2e-15\nCw3 VO VPH 7e-15\n"
    assert benches.wiring(text) == pytest.approx(3e-15)
    with pytest.raises(spice.SimulationError, match="unreadable capacitor"):
        benches.wiring("Cw0 gS1 VSS 1f2\n")


@pytest.fixture(scope="module")
def feasibility_netlist():
    return netlist.tree_pump(netlist.load(CASES / "size" / "feasibility.json"))


def test_uniform_pump_has_every_switch_at_one_width(feasibility_netlist):
    record = netlist.load(CASES / "size" / "feasibility.json")
    corner = load_corners(["tt"], ROOT / "build" / "fit")[0]
    lines, _scales = benches.uniform(feasibility_netlist, record, corner, 2.0, "tree_pump_u2")
    fingers = [line for line in lines if line.startswith("XMS")]
    # ten switches of two 1 um fingers, S10 of one 2 um finger, S11 and S12 kept at 0.42 um
    assert len([line for line in fingers if " w=1 " in line]) == 9 * 2
    assert len([line for line in fingers if "pfet" in line and " w=2 " in line]) == 1
    assert len([line for line in fingers if " w=0.42 " in line]) == 2
    assert lines[0] == ".subckt tree_pump_u2 VPH VO VDRV CLK VSS"


def test_missing_or_garbled_netlist_is_refused(feasibility_netlist):
    with pytest.raises(benches.BenchError, match="0 definitions of tree_pump"):
        benches.pump_subckt("* nothing here\n")
    with pytest.raises(benches.BenchError, match="ports"):
        benches.pump_subckt(feasibility_netlist.replace(".subckt tree_pump VPH VO VDRV CLK VSS", ".subckt tree_pump VPH VO CLK VSS"))
    with pytest.raises(benches.BenchError, match="no .ends"):
        benches.pump_subckt(feasibility_netlist.split(".subckt tree_pump")[0] + ".subckt tree_pump VPH VO VDRV CLK VSS\n")
    record = netlist.load(CASES / "size" / "feasibility.json")
    corner = load_corners(["tt"], ROOT / "build" / "fit")[0]
    gutted = "\n".join(line for line in feasibility_netlist.splitlines() if not line.startswith("XMS9_"))
    with pytest.raises(benches.BenchError, match="no fingers of S9"):
        benches.uniform(gutted, record, corner, 2.0, "tree_pump_u2")
    with pytest.raises(benches.BenchError, match="cannot read the netlist"):
        benches.read(CASES / "benches" / "missing.spice", "netlist")


@pytest.fixture
def sweep(tmp_path, feasibility_netlist):
    """What signoff gives the sweep at tt, with the feasibility sizing."""
    (tmp_path / "cells.spice").write_text(feasibility_netlist)
    (tmp_path / "header.spice").write_text("* header\n")
    told = {"corner": "tt", "dir": str(tmp_path), "netlist": str(tmp_path / "cells.spice"),
            "header": str(tmp_path / "header.spice"), "vdd": 1.2, "vph": 0.4, "fclk": 5e6}
    record = netlist.load(CASES / "size" / "feasibility.json") | {"reference_corner": "tt"}
    return told, record


def test_garbled_ngspice_output_of_the_sweep_fails(monkeypatch, sweep):
    told, record = sweep
    monkeypatch.setattr(spice, "batch", lambda *args, **kwargs: "w0iout_ua = 1.2e+01\nw0pin_uw = garbled\n")
    with pytest.raises(spice.SimulationError):
        benches.wsweep(told, record, ROOT / "build" / "fit", LIMITS)


def test_sweep_runs_each_pump_alone_in_its_own_folder(monkeypatch, sweep):
    told, record = sweep
    runs = []

    def batch(folder, deck, *args, **kwargs):
        pumps = [line.split()[-1] for line in deck.splitlines() if line.startswith("Xw")]
        runs.append((folder.name, pumps))
        prefix = deck.split("\nXw", 1)[1].split("pump", 1)[0]
        # the sized pump gives 9 uA at 50 %, every uniform one 8.5 uA at 52 %
        iout, pin = (9.0, 1.2 * 9.0 / 0.50) if pumps == ["tree_pump"] else (8.5, 1.2 * 8.5 / 0.52)
        return f"w{prefix}iout_ua = {iout}\nw{prefix}pin_uw = {pin}\nw{prefix}pdrv_uw = 0\n"

    monkeypatch.setattr(spice, "batch", batch)
    results, found = benches.wsweep(told, record, ROOT / "build" / "fit", LIMITS)
    assert [pumps for _folder, pumps in runs] == [[benches.variant_name(v)] for v in benches.VARIANTS]
    assert len({folder for folder, _pumps in runs}) == len(benches.VARIANTS)
    assert found == pytest.approx(2.0)
    assert results["sized"] == (pytest.approx(9.0), pytest.approx(50.0))


def test_bench_outside_signoff_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(benches.BenchError, match="not set"):
        benches.environment()


def test_leak_is_positive_when_current_flows_back_from_the_store(tmp_path):
    # 1 Gohm from VO to ground draws 1.2 nA out of the store in either clock state
    corner = spec.corner("tt", LIMITS)
    body = (CASES / "benches" / "resistor_pump.spice").read_text()
    body += f".param vdd={corner.vdd:g} vph={corner.vph:g} fclk={corner.fclk:g}\n"
    body += "\n".join((ROOT / "benches" / "stretch.sp").read_text().splitlines()[1:])
    log = spice.run(tmp_path / "leak", "leak on a resistor", corner, body.replace(".end\n", ""))
    assert spice.measures(log, ["leak_na"])["leak_na"] == pytest.approx(1.2, rel=1e-3)
