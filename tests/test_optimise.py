import json
from pathlib import Path

import pytest

from rudder import area, cli, loss, optimise, spec, spice, wiring
from test_pump import FEASIBLE, hand_corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
AIMS = {"target_ua": 8.8, "floor_ua": 8.0, "gap_pts": 2.5, "gate_v": 1.4, "stopped_a": 50e-9, "area_um2": 60000.0}


def candidate(iout=9.0, gate=1.5, other_gate=None):
    design = loss.Design(FEASIBLE, 24, 10.0)
    results = {"one": {"iout_ua": iout, "eff_pct": 60.0, "gate_high_v": gate},
               "two": {"iout_ua": iout + 1.0, "eff_pct": 62.0, "gate_high_v": gate if other_gate is None else other_gate}}
    return {"design": design, "terms": None, "results": results, "eff_least": 60.0, "iout_least": iout}


@pytest.fixture
def quiet_gap(monkeypatch):
    monkeypatch.setattr(optimise, "gap", lambda design, corner, floor, wiring=None: 0.5)


def judge(found, aims=AIMS, stopped=lambda design, corner: 0.0):
    corner = hand_corner()
    return optimise.judge(found, [corner], aims, stopped, corner)


def test_current_just_under_and_just_over_the_target(quiet_gap):
    assert judge(candidate(iout=8.79)) == ["current"]
    assert judge(candidate(iout=8.81)) == []


def test_stopped_loss_just_under_and_just_over_the_limit(quiet_gap):
    assert judge(candidate(), stopped=lambda design, corner: 49e-9) == []
    assert judge(candidate(), stopped=lambda design, corner: 51e-9) == ["stopped"]


def test_area_budget_a_square_micron_either_side(quiet_gap):
    found = candidate()
    size = optimise.area_of(found["design"], hand_corner())["area_um2"]
    assert judge(found, dict(AIMS, area_um2=size + 1)) == []
    assert judge(found, dict(AIMS, area_um2=size - 1)) == ["area"]


def test_gate_level_under_the_floor_is_refused(quiet_gap):
    assert judge(candidate(gate=1.399)) == ["gate"]
    assert judge(candidate(gate=1.401)) == []


@pytest.mark.parametrize("first, second", [(1.399, 1.6), (1.6, 1.399)])
def test_gate_level_takes_the_least_corner_in_either_order(first, second, quiet_gap):
    assert judge(candidate(gate=first, other_gate=second)) == ["gate"]


def test_gap_just_over_its_aim_is_refused(monkeypatch):
    monkeypatch.setattr(optimise, "gap", lambda design, corner, floor, wiring=None: 2.49)
    assert judge(candidate()) == []
    monkeypatch.setattr(optimise, "gap", lambda design, corner, floor, wiring=None: 2.51)
    assert judge(candidate()) == ["gap"]
    monkeypatch.setattr(optimise, "gap", lambda design, corner, floor, wiring=None: None)
    assert judge(candidate()) == ["gap"]


def test_a_stopped_loss_that_is_no_current_fails(quiet_gap):
    with pytest.raises(loss.SizingError, match="not a current"):
        judge(candidate(), stopped=lambda design, corner: float("nan"))


@pytest.mark.parametrize("low, high", [("one", "two"), ("two", "one")])
def test_least_efficient_corner_in_either_order(low, high):
    assert optimise.least_efficient({low: {"eff_pct": 55.0}, high: {"eff_pct": 58.0}}) == low


def test_footprint_against_hand_calculation():
    # 21 units stand 7 high and 3 across: 3 x 3 x 21 um + 1.625 um wide, 53.42 + 13 + 7 x 21 um high
    found = area.footprint(21, (20.0, 20.0), 13.0, [(5, [1, 3])] * 4)
    assert (found["rows"], found["columns"]) == (7, 3)
    assert found["width_um"] == pytest.approx(190.625)
    assert found["height_um"] == pytest.approx(213.42)
    assert found["area_um2"] == pytest.approx(190.625 * 213.42)
    with pytest.raises(area.AreaError, match="not a positive whole number"):
        area.array_columns(0)


def test_wiring_scales_with_the_switch_and_the_unit_count():
    read = {"units": 20, "widths_um": {"S1": 2.0}, "owners": {"gs1": "S1"},
            "driven_f": {"gs1": 4e-15, "a": 10e-15}, "nodes_f": {"c1b|rail": 100e-15}, "path_ohm": {"S1": 70.0},
            "lifted_f": {"g2": 9e-15, "g6": 8e-15}, "lifted_plate_f": {"g2": 2e-15, "g6": 1.5e-15}}
    design = loss.Design(dict(FEASIBLE, front_top=3.0), 30, 10.0)
    found = wiring.terms(read, design)
    assert found["driven_f"] == pytest.approx(4e-15 * 1.5 + 10e-15)
    assert found["nodes_f"]["c1b|rail"] == pytest.approx(150e-15)
    assert found["path_ohm"] == {"S1": 70.0}


def test_node_power_against_hand_calculation():
    # C1's bottom falls by V_ph and C1's top by V_ph − d while C2's top rises as much; V_ph gives the charge of
    # C1's plates once each (k = −1), C2's once (k = 1) and C3's twice: 100 fF x 0.4 V and 10 fF x 2 x 0.6 V,
    # and 50 fF from C3's bottom to a rail, 2 x 50 fF x 0.7 V, each at V_ph and 5 MHz
    found = wiring.node_power({"c1b|rail": 100e-15, "c1t|c2t": 10e-15, "c3b|rail": 50e-15}, 0.4, 1.2, 0.1, 5e6)
    assert found == pytest.approx(5e6 * 0.4 * (40e-15 + 12e-15 + 70e-15))
    with pytest.raises(wiring.WiringError, match="names no flying node"):
        wiring.node_power({"c9t|rail": 1e-15}, 0.4, 1.2, 0.1, 5e6)


def size_fails(tmp_path, extracted):
    first = ROOT / "build" / "size" / "first.json"
    schematic = ROOT / "build" / "size" / "first.spice"
    code = cli.main(["size", "--fits", str(ROOT / "build" / "fit"), "--limits", str(ROOT / "signoff" / "pump.limits.toml"),
                     "--extracted", str(extracted), "--first", str(first), "--schematic", str(schematic),
                     "--out", str(tmp_path / "second.json")])
    return code, not (tmp_path / "second.json").exists()


def test_a_missing_extraction_fails_rudder_size(tmp_path, capsys):
    assert size_fails(tmp_path, tmp_path / "none.spice") == (2, True)
    assert "cannot read the extracted netlist" in capsys.readouterr().err


def test_a_garbled_extraction_fails_rudder_size(tmp_path, capsys):
    text = (ROOT / "build" / "size" / "first.extracted.spice").read_text()
    (tmp_path / "garbled.spice").write_text(text.replace("\nC", "\nC garbled", 1))
    assert size_fails(tmp_path, tmp_path / "garbled.spice") == (2, True)
    assert "capacitor" in capsys.readouterr().err


def test_an_extraction_of_another_circuit_fails_rudder_size(tmp_path, capsys):
    (tmp_path / "other.spice").write_text("* other\nR1 a a__1 10\nXM1 a__1 g b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n")
    assert size_fails(tmp_path, tmp_path / "other.spice") == (2, True)
    assert "has no fingers of" in capsys.readouterr().err


def without_wiring(text):
    """The extraction with its capacitors and wire resistors out and each piece named as its net."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "CcRr":
            continue
        if words and words[0][0] in "Xx":
            model = next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            words[1:model] = [spice.net_of(word) for word in words[1:model]]
            line = " ".join(words)
        kept.append(line)
    return "\n".join(kept) + "\n"


def test_second_pass_on_an_extraction_without_wiring_keeps_the_first_pass(tmp_path, monkeypatch):
    # run from the project's root with make's arguments, so the record names the same fit and limit files
    monkeypatch.chdir(ROOT)
    first = json.loads((ROOT / "build" / "size" / "first.json").read_text())
    if first.get("wiring", {}).get("read") is not None:
        raise AssertionError("build/size/first.json is not a first pass; run make size")
    text = (ROOT / "build" / "size" / "first.extracted.spice").read_text()
    (tmp_path / "bare.spice").write_text(without_wiring(text))
    code = cli.main(["size", "--extracted", str(tmp_path / "bare.spice"), "--out", str(tmp_path / "second.json")])
    assert code == 0
    second = json.loads((tmp_path / "second.json").read_text())
    # the second pass names the extraction it read; all the rest must stand as the first pass wrote it
    assert second["wiring"]["read"]["extraction"] == str(tmp_path / "bare.spice")
    assert sum(second["wiring"]["read"]["driven_f"].values()) == 0
    for record in (first, second):
        record.pop("wiring")
    assert second == first


@pytest.mark.parametrize("order", [("g2", "g6"), ("g6", "g2")])
def test_gate_level_takes_the_heavier_lifted_gate_in_either_order(order):
    # C_bs 10 um: 2 fF/um2 x 100 um2 = 200 fF, against C_x = 1 fF/um x 4 um + 0.5 fF; the heavier gate's
    # 20 fF and the lighter plate coupling of 2 fF count
    corner = hand_corner()
    heavy, light = order
    terms = {"lifted_f": {heavy: 20e-15, light: 5e-15}, "lifted_plate_f": {heavy: 2e-15, light: 6e-15}}
    found = loss.gate_high(corner, 10.0, 4.0, terms)
    c_bs, c_x = 200e-15 + 2e-15, 4.5e-15 + 20e-15
    assert found == pytest.approx(0.4 + 1.2 * c_bs / (c_bs + c_x))
    assert found < loss.gate_high(corner, 10.0, 4.0)


def checked(monkeypatch, predicted, simulated, levels=(1.45, 1.40), log=None):
    from rudder import record as recording, spec as specification
    text = log if log is not None else (f"iout_ua = {simulated}\ng2_high_v = {levels[0]}\ng6_high_v = {levels[1]}\n"
                                        "g2_peak_v = 1.7\ng6_peak_v = 1.7\n")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: text)
    sizing = {"predictions": {"ss_cold": {"iout_ua": predicted, "tenth_iout_ua": {"S6": 5.0, "S9": 9.0},
                                          "gate_high_by_gate_v": {"g2": 1.43, "g6": 1.42}}}}
    bias = specification.corner("ss_cold", ROOT / "signoff" / "pump.limits.toml")
    return recording.model_check(sizing, bias, ROOT / "build" / "netlist" / "tree_pump.spice", ROOT / "build" / "unused")


@pytest.mark.parametrize("levels, errors", [((1.45, 1.40), (-20.0, 20.0)), ((1.40, 1.45), (30.0, -30.0))])
def test_model_check_gate_levels_against_hand_figures(monkeypatch, levels, errors):
    # predicted g2 1.43 and g6 1.42 V; tran's levels in both orders, so neither gate takes the other's
    found = checked(monkeypatch, 11.0, 10.0, levels)["gates"]
    assert found["g2"]["simulated_v"] == levels[0] and found["g6"]["simulated_v"] == levels[1]
    assert (found["g2"]["error_mv"], found["g6"]["error_mv"]) == (pytest.approx(errors[0]), pytest.approx(errors[1]))


PEAKS = "g2_peak_v = 1.7\ng6_peak_v = 1.7\n"


@pytest.mark.parametrize("log", ["iout_ua = 10\ng2_high_v = 1.45\n" + PEAKS,
                                 "iout_ua = 10\ng2_high_v = 1.45\ng6_high_v = nan\n" + PEAKS,
                                 "iout_ua = 10\ng2_high_v = 1.45\ng6_high_v = 0.2\n" + PEAKS,
                                 "iout_ua = 10\ng2_high_v = 1.45\ng6_high_v = 1.4\n",
                                 "iout_ua = 10\ng2_high_v = 1.45\ng6_high_v = 1.4\ng2_peak_v = 1.7\ng6_peak_v = 1.3\n"])
def test_model_check_without_a_gate_level_fails(monkeypatch, log):
    # a missing or garbled gate measure, or a level under V_ph, must fail and never read as a level
    with pytest.raises((loss.SizingError, spice.SimulationError)):
        checked(monkeypatch, 11.0, 10.0, log=log)


def shunt_checked(monkeypatch, predicted, log):
    from rudder import record as recording, spec as specification
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: log)
    bias = specification.corner("ff_hot", ROOT / "signoff" / "pump.limits.toml")
    return recording.shunt_check({"shunt_ua": predicted}, bias, ROOT / "build" / "netlist" / "tree_pump.spice",
                                 ROOT / "build" / "unused")


def test_shunt_check_against_hand_figures(monkeypatch):
    # 3.0 uA predicted where the op gives 2.5: +20%; and the other way round -1/6
    assert shunt_checked(monkeypatch, 3.0, "iph_ua = 2.5\n")["error_pct"] == pytest.approx(20.0)
    assert shunt_checked(monkeypatch, 2.5, "iph_ua = 3.0\n")["error_pct"] == pytest.approx(-100 / 6)


@pytest.mark.parametrize("predicted, log", [(3.0, ""), (3.0, "iph_ua = x\n"), (3.0, "iph_ua = -1.0\n"), (0.0, "iph_ua = 2.5\n")])
def test_shunt_check_without_a_current_fails(monkeypatch, predicted, log):
    with pytest.raises((loss.SizingError, spice.SimulationError)):
        shunt_checked(monkeypatch, predicted, log)


def test_model_check_against_hand_calculation(monkeypatch):
    # 11 uA predicted where tran gives 10: +10%, and each tenth cut scaled by 10/11
    found = checked(monkeypatch, 11.0, 10.0)
    assert found["error_pct"] == pytest.approx(10.0)
    assert found["tenth_as_simulated_ua"] == {"S6": pytest.approx(50 / 11), "S9": pytest.approx(90 / 11)}
    assert checked(monkeypatch, 10.0, 11.0)["error_pct"] == pytest.approx(-100 / 11)


@pytest.mark.parametrize("predicted, simulated", [(0.0, 10.0), (10.0, 0.0), (10.0, -1.0)])
def test_model_check_without_a_current_fails(monkeypatch, predicted, simulated):
    with pytest.raises(loss.SizingError, match="no error there"):
        checked(monkeypatch, predicted, simulated)


@pytest.mark.parametrize("light, dark", [(30.0, 45.0), (45.0, 30.0)])
def test_stopped_constraint_takes_the_larger_of_light_and_dark(monkeypatch, light, dark):
    from rudder import record as recording
    corner = hand_corner()
    monkeypatch.setattr(recording, "stopped_loss",
                        lambda design, corner, held, vph=None: {"leak_na": dark if vph == 0.0 else light})
    assert recording.stopped(corner)(loss.Design(FEASIBLE, 24, 10.0), corner) == pytest.approx(45e-9)


def test_a_cut_lifted_switch_sees_its_own_gate_level():
    # a tenth of S6 loads its C_bs less, so its gate rises higher than S2's and its R_on follows that level
    corner = hand_corner()
    design = loss.Design(FEASIBLE, 24, 10.0).cut("S6")
    result = loss.evaluate(design, corner)
    d = (4 * 0.4 - 1.2) / 3
    own = loss.gate_high(corner, 10.0, 0.42)
    hand = loss.resistance(corner.device("nfet_01v8_lvt"), 0.42, own, 2 * 0.4 - d, 2 * 0.4 - 1.5 * d)
    assert own > loss.gate_high(corner, 10.0, 4.0)
    assert result["r_on_kohm"]["S6"] == pytest.approx(hand / 1e3)
    assert result["gate_high_v"] == pytest.approx(loss.gate_high(corner, 10.0, 4.0))


def ideal_pump(folder, extra=""):
    """Output current and input power of the ideal pump, with an extra capacitor line."""
    body = (CASES / "benches" / "ideal_pump.spice").read_text() + extra
    log = spice.run(folder, "ideal pump", spec.corner("tt", ROOT / "signoff" / "pump.limits.toml"), body)
    values = spice.measures(log, ["iout", "pin"])
    return values["iout"], values["pin"]


@pytest.fixture(scope="module")
def ideal_base(tmp_path_factory):
    return ideal_pump(tmp_path_factory.mktemp("ideal") / "base")


@pytest.mark.parametrize("pair", [("c1b", "0"), ("c1t", "0"), ("c2t", "0"), ("c3b", "0"), ("c3t", "0"), ("c1t", "c2t"),
                                  ("c3t", "c3b")])
def test_node_power_against_a_second_simulation(pair, ideal_base, tmp_path):
    # 0.2 pF added to the ideal pump: what V_ph pays beyond 4·V_ph·I_out against node_power. Charging a node
    # at its own swing, C·ΔV², reads C3's bottom 16% low, C3's top and C1's top 33% low, and C3's plates 18 nW
    base_iout, base_pin = ideal_base
    iout, pin = ideal_pump(tmp_path / "extra", f"CX {pair[0]} {pair[1]} 0.2p")
    extra = (pin - 4 * 0.4 * iout) - (base_pin - 4 * 0.4 * base_iout)
    key = "|".join(node if node != "0" else "rail" for node in pair)
    assert wiring.node_power({key: 0.2e-12}, 0.4, 1.2, 0.4 / 3, 5e6) == pytest.approx(extra, rel=0.03, abs=2e-9)


def test_side_ladder_against_hand_figures():
    # about 10% apart on the 0.5 um step, never the same side twice, and not past the largest
    assert optimise.side_ladder(7.0, 10.0) == [7.0, 7.5, 8.0, 9.0, 10.0]
    assert optimise.side_ladder(2.0, 3.0) == [2.0, 2.5, 3.0]
    assert optimise.side_ladder(12.0, 11.0) == [12.0]


def trial_with(monkeypatch, effs, peaks=None):
    """trial() on the hand corner where each side of the ladder gives the next efficiency of effs."""
    corner = hand_corner()
    least = optimise.choose_side(FEASIBLE["mid"], [corner], 1.4)
    ladder = optimise.side_ladder(least)
    by_side = dict(zip(ladder, effs))
    real = loss.figures

    def figures(design, corner, wiring=None):
        return dict(real(design, corner, wiring), eff_pct=by_side.get(design.side, 0.0))

    monkeypatch.setattr(optimise, "figures", figures)
    if peaks is not None:
        monkeypatch.setattr(optimise, "peak_of", lambda side, mid, corners, wiring=None: peaks.get(side, 1.0))
    return ladder, optimise.trial(FEASIBLE, 24, [corner], AIMS, None)


def test_trial_climbs_the_side_while_the_efficiency_rises(monkeypatch):
    ladder, found = trial_with(monkeypatch, [60.0, 61.0, 62.0, 61.5, 63.0])
    assert [c["design"].side for c in found] == ladder[:3]
    assert [c["eff_least"] for c in found] == [60.0, 61.0, 62.0]


def test_trial_keeps_the_least_side_where_a_larger_one_loses(monkeypatch):
    ladder, found = trial_with(monkeypatch, [60.0, 59.0, 62.0])
    assert [c["design"].side for c in found] == ladder[:1]


def test_trial_stops_the_climb_where_the_gate_peak_passes_the_rating(monkeypatch):
    # the third side's peak is 1.801 V, over 1.8; the second's 1.799 stands
    ladder = optimise.side_ladder(optimise.choose_side(FEASIBLE["mid"], [hand_corner()], 1.4))
    _ladder, found = trial_with(monkeypatch, [60.0, 61.0, 62.0, 63.0], {ladder[1]: 1.799, ladder[2]: 1.801})
    assert [c["design"].side for c in found] == ladder[:2]


@pytest.mark.parametrize("wired", [False, True])
def test_figures_read_as_evaluate_does(wired):
    # the search's lean read must give the record's evaluate to the digit, with and without wiring
    corner = hand_corner()
    design = loss.Design(FEASIBLE, 24, 10.0)
    read = {"units": 20, "widths_um": {"S1": 2.0}, "owners": {"gs1": "S1"}, "driven_f": {"gs1": 4e-15, "a": 10e-15},
            "nodes_f": {"c1b|rail": 100e-15}, "path_ohm": {name: 50.0 for name in loss.SWITCHES},
            "lifted_f": {"g2": 9e-15, "g6": 8e-15}, "lifted_plate_f": {"g2": 2e-15, "g6": 1.5e-15}}
    terms = wiring.terms(read, design) if wired else None
    full, lean = loss.evaluate(design, corner, terms), loss.figures(design, corner, terms)
    assert lean == {"eff_pct": full["eff_pct"], "iout_ua": full["iout_ua"], "gate_high_v": full["gate_high_v"]}
    # and the kept terms answer a second design of other widths with its own figures
    other = loss.Design(dict(FEASIBLE, mid=2 * FEASIBLE["mid"]), 24, 10.0)
    assert loss.figures(other, corner, terms)["iout_ua"] != lean["iout_ua"]
    assert loss.figures(other, corner, terms) == {key: loss.evaluate(other, corner, terms)[key] for key in lean}
