from pathlib import Path

import pytest

from rudder import benches, circuits, netlist, spec, spice, wiring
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


# one capacitor at a time, 1 fF unless named, at V_o = 1.2 V; the unit-step timing of the phases is
# AN up 3, A down 4, BN down 6, B up 7, then BN up 12, B down 13, AN down 15, A up 16
WIRING_CASES = [
    ("Cw0 gS1__a_1_2t0 VSS 1e-15", 1.44e-15),  # to a rail: one rise
    ("Cw1 A AN 1e-15", 3 * 1.44e-15),  # output and input of one stage: two rises, A falls while AN is high
    ("Cw1 AN A 1e-15", 3 * 1.44e-15),
    ("Cw2 A B 1e-15", 2 * 1.44e-15),  # pulses that never overlap: two rises
    ("Cw2 B A 1e-15", 2 * 1.44e-15),
    ("Cw3 A BN 1e-15", 3 * 1.44e-15),  # A's pulse within BN's: A falls while BN is high
    ("Cw4 AN BN 1e-15", 4 * 1.44e-15),  # each falls once while the other is high
    ("Cw4 BN AN 1e-15", 4 * 1.44e-15),
    ("Cw5 c1t VSS 5e-15", 0.0),
    ("Cw6 a_100_200# VSS 4e-15", 0.0),  # a net that the schematic does not name
    ("Cw7 bs2 VSUBS 3e-15", 3 * 1.44e-15),
    ("Cw8 gS1 c1t 1e-15", 1.44e-15),
    ("Cw9 CLK xnol_clkb 1e-15", 1.44e-15),  # the clock source pays for its own edges
    ("Cw10 g2 VSS 2e-15", 1.2 * 1.0 * 2e-15),  # lifted by 1 V through C_bs
    ("Cw11 bs2 g2__label9xt2 1e-15", 1.2 * 0.2 * 1e-15),  # the plate outruns its gate by 0.2 V
]


@pytest.mark.parametrize("line, joules", WIRING_CASES)
def test_wiring_energy_against_hand_calculation(feasibility_netlist, line, joules):
    lifted = {"g2": (1.0, "bs2"), "g6": (1.0, "bs6")}
    found = wiring.energy(line + "\n", feasibility_netlist, 1.2, lifted)
    assert sum(found.values()) == pytest.approx(joules, abs=1e-21)


def test_phase_timing_of_the_drivers(feasibility_netlist):
    changes, start = wiring.driver_timing(feasibility_netlist)
    assert changes["an"] == [(3, 1), (15, 0)] and changes["a"] == [(4, 0), (16, 1)]
    assert changes["bn"] == [(6, 0), (12, 1)] and changes["b"] == [(7, 1), (13, 0)]
    assert start["a"] == 1 and start["b"] == 0


INVERTER = (".subckt rp_inv_1 IN OUT VDRV VSS\nXN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
            "XP OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n.ends\n")


def test_wiring_energy_refuses_garbled_or_unsound_inputs(feasibility_netlist):
    with pytest.raises(wiring.WiringError, match="unreadable capacitor"):
        wiring.energy("Cw0 gS1 VSS 1f2\n", feasibility_netlist, 1.2)
    with pytest.raises(wiring.WiringError, match="no subcircuit tree_pump"):
        wiring.energy("Cw0 gS1 VSS 1e-15\n", "* nothing\n", 1.2)
    with pytest.raises(wiring.WiringError, match="which no driver charges"):
        wiring.energy("Cw0 g2 VSS 1e-15\n", feasibility_netlist, 1.2, {"g2": (1.0, "c1t")})
    for swing in (0.0, 1.21):
        with pytest.raises(wiring.WiringError, match="not between 0 and V_o"):
            wiring.energy("Cw0 g2 VSS 1e-15\n", feasibility_netlist, 1.2, {"g2": (swing, "bs2")})
    ring = INVERTER + "\n".join(circuits.definitions("rp_nor2")) + (
        "\n.subckt tree_pump VPH VO VDRV CLK VSS\nX1 CLK n3 n1 VDRV VSS rp_nor2\nX2 n1 n2 VDRV VSS rp_inv_1\n"
        "X3 n2 n3 VDRV VSS rp_inv_1\n.ends\n")
    with pytest.raises(wiring.WiringError, match="do not settle"):
        wiring.energy("Cw0 n1 VSS 1e-15\n", ring, 1.2)
    floating = INVERTER + (".subckt tree_pump VPH VO VDRV CLK VSS\nX1 CLK n1 VDRV VSS rp_inv_1\n"
                           "X2 nowhere n2 VDRV VSS rp_inv_1\n.ends\n")
    with pytest.raises(wiring.WiringError, match="n2 never takes a level"):
        wiring.energy("Cw0 n1 VSS 1e-15\n", floating, 1.2)
    fight = INVERTER + (".subckt tree_pump VPH VO VDRV CLK VSS\nX1 CLK n1 VDRV VSS rp_inv_1\n"
                        "X2 VSS n1 VDRV VSS rp_inv_1\n.ends\n")
    with pytest.raises(wiring.WiringError, match="join VDRV to VSS"):
        wiring.energy("Cw0 n1 VSS 1e-15\n", fight, 1.2)


def test_driven_nets_are_the_ones_that_driver_transistors_charge(feasibility_netlist):
    driven = wiring.driven_nets(feasibility_netlist)
    assert {"a", "b", "an", "bn", "bs2", "bs2_1", "bs6", "gs1", "gs10", "s1_1", "xnol_clkb", "xnol_a0",
            "xnol_xnora_m"} <= driven
    assert not driven & {"vph", "vo", "vdrv", "clk", "vss", "c1t", "c3b", "g2", "g6", "0", "vsubs"}
    with pytest.raises(wiring.WiringError, match="no subcircuit tree_pump"):
        wiring.driven_nets("* nothing\n")
    with pytest.raises(wiring.WiringError, match="names no subcircuit or device"):
        wiring.driven_nets(feasibility_netlist.replace("rp_nol\n", "rp_nolx\n", 1))


def model_run(monkeypatch, sweep, netlist_text, prediction):
    """The model bench on the given netlist, with tran giving 10 uA, 16 uW in and 2 uW to the drivers."""
    told, record = sweep
    Path(told["netlist"]).write_text(netlist_text)
    (Path(told["dir"]) / "schematic.spice").write_text(SCHEMATIC)
    monkeypatch.setattr(spice, "batch", lambda *args, **kwargs: "iout_ua = 10\npin_uw = 16\npout_uw = 12\npdrv_uw = 2\n")
    return benches.model(told, record | {"predictions": {"tt": prediction}}, Path(told["dir"]) / "schematic.spice")


def test_model_bench_counts_the_wiring_once(monkeypatch, sweep):
    # the record read 20 fF on the driven nets from the same extraction that the bench is given: the bench
    # puts the netlist's 20 fF (0.144 uW at 1.2 V and 5 MHz) in place of the record's, never beside it
    netlist_text = EXTRACTED + "Cw0 gS1 VSS 12e-15\nCw1 A VSS 8e-15\n"
    wire = 20e-15 * 1.44 * 5e6 * 1e6
    prediction = {"iout_ua": 10.0, "psw_uw": 4.0, "pplate_uw": 0.0, "pleak_uw": 0.0, "swing_v": 0.1, "gate_high_v": 1.5,
                  "pdrv_device_uw": 1.8, "pdrv_wiring_uw": wire, "pdrv_uw": 1.8 + wire}
    predicted, _simulated, _errors, replaced = model_run(monkeypatch, sweep, netlist_text, prediction)
    assert replaced["wiring"] == pytest.approx(wire)
    assert predicted["pdrv"] == pytest.approx(1.8 + wire)
    assert predicted["pdrv"] != pytest.approx(1.8 + 2 * wire)


def test_model_bench_replaces_the_flying_nodes_of_the_record(monkeypatch, sweep):
    # the record's bottom plates from the model (0.5 uW) give way to the netlist's 100 fF from c1b to ground,
    # swung by V_ph: 100 fF x 0.16 V2 x 5 MHz = 0.08 uW
    prediction = {"iout_ua": 10.0, "psw_uw": 4.5, "pplate_uw": 0.5, "pleak_uw": 0.01, "swing_v": 0.1, "gate_high_v": 1.5,
                  "pdrv_device_uw": 1.8, "pdrv_wiring_uw": 0.05, "pdrv_uw": 1.85}
    predicted, _simulated, _errors, replaced = model_run(monkeypatch, sweep, EXTRACTED + "Cw0 c1b VSS 100e-15\n", prediction)
    assert replaced["nodes"] == pytest.approx(0.08)
    assert predicted["psw"] == pytest.approx(4.0 + 0.08 + 0.01)
    assert predicted["pdrv"] == pytest.approx(1.8)


def test_model_bench_charges_c3_bottom_at_the_records_swing(monkeypatch, sweep):
    # 100 fF from c3b to ground rises by 2·V_ph − d through C2 stacked on V_ph, which V_ph refills in phase A:
    # 2 x 0.4 V x 100 fF x (0.8 − 0.1) V x 5 MHz = 0.28 uW at the record's swing of 0.1 V
    prediction = {"iout_ua": 10.0, "psw_uw": 4.0, "pplate_uw": 0.0, "pleak_uw": 0.0, "swing_v": 0.1, "gate_high_v": 1.5,
                  "pdrv_device_uw": 1.8, "pdrv_wiring_uw": 0.0, "pdrv_uw": 1.8}
    _predicted, _simulated, _errors, replaced = model_run(monkeypatch, sweep, EXTRACTED + "Cw0 c3b VSS 100e-15\n", prediction)
    assert replaced["nodes"] == pytest.approx(0.28)
    prediction["swing_v"] = 0.2
    _predicted, _simulated, _errors, replaced = model_run(monkeypatch, sweep, EXTRACTED + "Cw0 c3b VSS 100e-15\n", prediction)
    assert replaced["nodes"] == pytest.approx(0.24)


def test_model_bench_refuses_a_prediction_without_the_gate_level(monkeypatch, sweep):
    with pytest.raises(benches.BenchError, match="no gate_high_v"):
        model_run(monkeypatch, sweep, EXTRACTED, {"iout_ua": 10.0, "psw_uw": 4.0, "pplate_uw": 0.0, "pleak_uw": 0.0,
                                                  "swing_v": 0.1, "pdrv_device_uw": 1.8, "pdrv_wiring_uw": 0.0})


def test_model_bench_refuses_a_prediction_without_its_terms_apart(monkeypatch, sweep):
    with pytest.raises(benches.BenchError, match="lacks pdrv_device_uw"):
        model_run(monkeypatch, sweep, EXTRACTED, {"iout_ua": 10.0, "psw_uw": 4.0, "pplate_uw": 0.0, "pleak_uw": 0.0,
                                                  "swing_v": 0.1, "pdrv_wiring_uw": 0.0})


SCHEMATIC = netlist.tree_pump(netlist.load(CASES / "size" / "feasibility.json"))


@pytest.fixture(scope="module")
def feasibility_netlist():
    return SCHEMATIC
# a flat pump of the schematic's nets, to which each test adds its capacitors
EXTRACTED = "* flat\n"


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
    with pytest.raises(spice.SimulationError, match="w0pin_uw is not a number"):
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


def test_model_without_a_prediction_at_the_corner_fails(sweep):
    told, record = sweep
    record = dict(record, predictions={"ff_hot": {}})
    with pytest.raises(benches.BenchError, match="no prediction at tt"):
        benches.model(told, record, told["netlist"])


def test_garbled_ngspice_output_of_the_model_bench_fails(monkeypatch, sweep):
    told, record = sweep
    (Path(told["dir"]) / "schematic.spice").write_text(Path(told["netlist"]).read_text())
    record = record | {"predictions": {"tt": {"iout_ua": 10.0, "psw_uw": 4.0, "pplate_uw": 0.0, "pleak_uw": 0.0,
                                              "pdrv_device_uw": 2.0, "pdrv_wiring_uw": 0.0, "swing_v": 0.1,
                                              "gate_high_v": 1.5}}}
    monkeypatch.setattr(spice, "batch", lambda *args, **kwargs: "iout_ua = 1.1e+01\npin_uw = 17.7\npout_uw = 1.3.1\n")
    with pytest.raises(spice.SimulationError, match="pout_uw is not a number"):
        benches.model(told, record, Path(told["dir"]) / "schematic.spice")


def test_bench_outside_signoff_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(benches.BenchError, match="not set"):
        benches.environment()


def stretch(tmp_path, case, **params):
    """The stretch deck at tt on a made-up pump from tests/cases/benches, with the pump's own parameters."""
    corner = spec.corner("tt", LIMITS)
    body = (CASES / "benches" / case).read_text()
    body += "".join(f".param {name}={value:g}\n" for name, value in params.items())
    body += f".param vdd={corner.vdd:g} vph={corner.vph:g} fclk={corner.fclk:g}\n"
    body += "\n".join((ROOT / "benches" / "stretch.sp").read_text().splitlines()[1:])
    return spice.run(tmp_path / "stretch", f"stretch on {case}", corner, body.replace(".end\n", ""))


def test_leak_is_positive_when_current_flows_back_from_the_store(tmp_path):
    # 1 Gohm from VO to ground draws 1.2 nA out of the store in either clock state
    log = stretch(tmp_path, "resistor_pump.spice")
    assert spice.measures(log, ["leak_na"])["leak_na"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("low, high", [((4.0, 1.0), (1.0, 5.0)), ((1.0, 5.0), (4.0, 1.0))])
def test_leak_is_the_larger_clock_state_of_both_rails_together(tmp_path, low, high):
    # states sum to 5 and 6 nA; V_o alone would give 4 and the larger of each rail 9
    log = stretch(tmp_path, "clocked_leak_pump.spice", leak_low_o=low[0], leak_low_drv=low[1],
                  leak_high_o=high[0], leak_high_drv=high[1])
    assert spice.measures(log, ["leak_na"])["leak_na"] == pytest.approx(6.0, rel=1e-3)


def test_current_ratio_against_hand_calculation(tmp_path):
    # 0.9 uA less 66.67 fF at 1.2 V: 0.5 uA at 5 MHz and 0.1 uA at 10 MHz
    log = stretch(tmp_path, "switched_pump.spice", source_ua=0.9, fly_ff=200 / 3)
    assert spice.measures(log, ["iout_ratio_10m"])["iout_ratio_10m"] == pytest.approx(0.2, rel=0.02)


def test_current_ratio_has_no_figure_when_the_current_at_the_clock_is_negative(tmp_path):
    # -0.5 against -0.1 uA would read 5.0 and pass the row
    log = stretch(tmp_path, "switched_pump.spice", source_ua=0.3, fly_ff=200 / 3)
    assert "no iout_ratio_10m" in log
    with pytest.raises(spice.SimulationError, match="0 times"):
        spice.measures(log, ["iout_ratio_10m"])
    assert spice.measures(log, ["iout_5", "iout_10"]) == {"iout_5": pytest.approx(-0.1e-6, rel=0.02),
                                                          "iout_10": pytest.approx(-0.5e-6, rel=0.02)}
