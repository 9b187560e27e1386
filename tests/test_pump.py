import json
import math
import re
from pathlib import Path

import pytest

from rudder import loss, optimise, record, report, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
P, O, F = 0.4, 1.2, 5e6
CORNER = {"name": "hand", "process": "tt", "vdd": O, "temp": 27, "res": "typ", "cap": "typ",
          "params": {"vph": P, "fclk": F}}
K, C0 = 1e-15, 0.5e-15


def device(mu_cox, vth0, body):
    quiet = {f"{b:g},{d:g}": [1e-30, 1e-30] for b in (0.0, 0.4, 0.8) for d in (0.4, 0.8, 1.2)}
    # one line at every bias, so that the local fits give the hand calculations' eq. 5.3
    local = {"vgs_max": 1.6, "rows": [{"vsb": b, "vgs": [0.0, 1.6], "mu_cox": [mu_cox] * 2, "vth": [vth0 + body * b] * 2,
                                       "max_pct": 0.0} for b in (0.0, 0.4, 0.8)]}
    return {"mu_cox": mu_cox, "vth0": vth0, "body": body, "cg_area_ff_um2": 7.5, "cg_width_ff_um": 1.1,
            "leakage": {"vgs": [0.0, 0.5], "per_um": quiet}, "local": local}


def hand_corner():
    """A made-up corner whose round constants keep every hand calculation short; no leakage."""
    fit_record = {"corner": CORNER, "ngspice": "ngspice-45",
                  "devices": {"nfet_01v8_lvt": device(2e-4, 0.5, 0.1), "pfet_01v8": device(5e-5, 0.6, 0.1)}}
    e = {"corner": CORNER, "vdd": O, "fclk": F, "stage": 7e-15,
         "self_per_unit": {"n0": 1.5e-15, "nph": 1.5e-15, "p": 1.5e-15},
         "gate_per_um": {"n0": 1.5e-15, "nph": 1.5e-15, "p": 1.5e-15},
         "plate_f_per_um2": 2e-17, "mim": {"f_per_um2": 2e-15, "dw_um": 0.0},
         "non_overlap": {"energy": 1e-13}, "bootstrap": [], "well": {"a_per_um2": 1e-30, "a_per_um": 1e-30}}
    for side in (6.0, 9.0, 12.0):
        for mid in (4.0, 8.0):
            c_bs, c_x = 2e-15 * side * side, K * mid + C0
            high = P + O * c_bs / (c_bs + c_x)
            spent = O * O * (c_bs * c_x / (c_bs + c_x) + 2e-17 * side * side) + 3 * 1.5e-15 + 1.5e-15 + 0.42 * 1.5e-15
            e["bootstrap"].append({"side_um": side, "mid_um": mid, "energy": spent, "gate_high": high,
                                   "gate_low": P, "gate_peak": high + 0.05})
    return loss.Corner(fit_record, e)


FEASIBLE = {"front_top": 4.0, "rail": 4.0, "front_bottom": 4.0, "mid": 4.0, "back_rail": 4.0, "back_out": 4.0}


def test_eq_5_2_gives_10_ua_for_15_pf_at_5_mhz():
    assert loss.output_current(4 * 0.4 - 1.2, loss.slow_resistance(15e-12, 5e6), 0.0) == pytest.approx(10e-6)


def test_fast_resistance_is_twice_the_sum_for_unit_multipliers():
    assert loss.fast_resistance([100.0, 200.0]) == pytest.approx(600.0)
    assert loss.fast_resistance([100.0], [2.0]) == pytest.approx(800.0)


def test_on_resistance_against_hand_calculation():
    # 4 um at 0.15 um, 0.7 V of overdrive: 1/(2e-4 * 26.67 * 0.7) = 267.9 ohm; gate and level swapped gives none
    entry = device(2e-4, 0.5, 0.1)
    assert loss.resistance(entry, 4.0, 1.2, 0.0, 0.0) == pytest.approx(1 / (2e-4 * 4 / 0.15 * 0.7))
    assert loss.resistance(entry, 4.0, 1.2, 0.4, 0.4) == pytest.approx(1 / (2e-4 * 4 / 0.15 * 0.26))
    assert loss.resistance(entry, 4.0, 0.0, 1.2, 0.0) == math.inf


def hand_figures(units=24, side=10.0):
    """I_out, P_drv, P_sw and efficiency of FEASIBLE, each written out from its equation."""
    d = (4 * P - O) / 3
    k = 2e-4 * 4 / 0.15
    c_bs, c_x = 2e-15 * side * side, K * 4 + C0
    high = P + O * c_bs / (c_bs + c_x)
    front_top = 1 / (k * (O - 0.5 - 0.1 * (P - d / 2) - (P - d / 4)))
    rail = 1 / (k * (O - 0.5))
    front_bottom = 1 / (k * (O - 0.5 - 0.1 * P - P))
    mid = 1 / (k * (high - 0.5 - 0.1 * (2 * P - 1.5 * d) - (2 * P - d)))
    back_out = 1 / (5e-5 * 4 / 0.15 * (O - 0.6 + d / 4))
    r_fsl = 2 * (2 * front_top + 3 * rail + 2 * front_bottom + 2 * mid + back_out)
    c = units * 2e-15 * 400
    i_out = (4 * P - O) / math.hypot(3 / (c * F), r_fsl)
    # a 4 um gate takes 6 fJ, over the 5.5 fJ that an x1 stage drives at fanout 3, so each chain is x1 then x3
    chain = 7e-15 + 3 * 1.5e-15 + 4 * 1.5e-15
    boost = O * O * (c_bs * c_x / (c_bs + c_x) + 2e-17 * side * side) + 3 * 1.5e-15 + 1.5e-15 + 0.42 * 1.5e-15 + 7e-15
    p_drv = F * (8 * chain + 2 * boost + 1e-13)
    # C1's and C2's bottoms take their charge from V_ph once; C3's through C2 stacked on V_ph, which V_ph refills
    p_plate = F * 2e-17 * units * 400 * (2 * P * P + 2 * P * (2 * P - d))
    p_in = 4 * P * i_out + p_plate
    return {"iout_ua": i_out * 1e6, "pdrv_uw": p_drv * 1e6, "psw_uw": (i_out * (4 * P - O) + p_plate) * 1e6,
            "eff_pct": 100 * (O * i_out - p_drv) / p_in, "gate_high_v": high}


def test_loss_model_against_hand_calculation():
    result = loss.evaluate(loss.Design(FEASIBLE, 24, 10.0), hand_corner())
    hand = hand_figures()
    for name, value in hand.items():
        assert result[name] == pytest.approx(value, rel=1e-6), name


def test_shares_follow_the_square_root_rule():
    # rail and front_bottom carry the same driver energy per um, so their shares of a total resistance stand as
    # the square root of their resistance-widths: sqrt(0.26/0.7) = 0.609 of each other
    share = optimise.shares(loss.Design(FEASIBLE, 24, 10.0), hand_corner())
    assert share["rail"] / share["front_bottom"] == pytest.approx(math.sqrt(0.26 / 0.7), rel=1e-6)
    assert max(share.values()) == pytest.approx(1.0)


def test_chain_for_a_load_just_past_fanout_three():
    corner = hand_corner()
    # an x1 stage drives 3 x 1.833 fJ at fanout 3, that is a 3.667 um gate
    assert loss.chain_scales(corner, "n0", 3.66) == [1]
    assert loss.chain_scales(corner, "n0", 3.67) == [1, 3]


@pytest.mark.parametrize("phase, scales, device, net", [("A", [1, 3], "nfet_01v8_lvt", "A"), ("A", [1], "nfet_01v8_lvt", "AN"),
                                                         ("B", [1, 3], "pfet_01v8", "BN"), ("B", [1], "pfet_01v8", "B")])
def test_chain_input_keeps_the_switch_on_in_its_phase(phase, scales, device, net):
    assert record.chain_input(phase, scales, device) == net


def test_width_just_under_the_model_minimum_is_refused():
    with pytest.raises(loss.SizingError, match="under the model minimum"):
        optimise.fingers(0.415, "nfet_01v8_lvt")
    assert optimise.fingers(0.42, "nfet_01v8_lvt") == (0.42, 1)
    assert loss.Design(FEASIBLE, 24, 10.0).cut("S9").switch_width("S9") == 0.42


def test_side_just_reaches_the_gate_floor():
    corner = hand_corner()
    side = optimise.choose_side(8.0, [corner], 1.4)
    assert loss.gate_high(corner, side, 8.0) >= 1.4
    assert loss.gate_high(corner, side - optimise.SIDE_STEP, 8.0) < 1.4


OWN = dict(FEASIBLE, mid=8.0)


def fake_evaluate(table):
    def evaluate(design, corner, discrete=True, wiring=None):
        key = "own" if len(set(design.widths.values())) > 1 else design.widths["rail"]
        iout, eff = table[key]
        return {"iout_ua": iout, "eff_pct": eff}
    return evaluate


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_gap_takes_the_best_uniform_pump_in_either_order(order, monkeypatch):
    table = {width: (9.0, 50.0) for width in optimise.UNIFORM}
    table[order[0]], table[order[1]] = (9.0, 60.0), (9.0, 55.0)
    table["own"] = (10.0, 58.0)
    monkeypatch.setattr(optimise, "figures", fake_evaluate(table))
    assert optimise.gap(loss.Design(OWN, 24, 10.0), None, 8.0) == pytest.approx(2.0)


def test_gap_counts_a_uniform_pump_just_over_the_floor_and_not_one_just_under(monkeypatch):
    table = {width: (7.0, 50.0) for width in optimise.UNIFORM}
    table[1.0], table[2.0], table["own"] = (7.99, 70.0), (8.01, 62.0), (10.0, 58.0)
    monkeypatch.setattr(optimise, "figures", fake_evaluate(table))
    assert optimise.gap(loss.Design(OWN, 24, 10.0), None, 8.0) == pytest.approx(4.0)


def test_gap_is_none_when_no_uniform_pump_meets_the_floor(monkeypatch):
    table = {width: (7.9, 70.0) for width in optimise.UNIFORM}
    table["own"] = (10.0, 58.0)
    monkeypatch.setattr(optimise, "figures", fake_evaluate(table))
    assert optimise.gap(loss.Design(OWN, 24, 10.0), None, 8.0) is None


@pytest.mark.parametrize("low, high", [("S9", "S10"), ("S10", "S9")])
def test_widest_miss_in_either_order(low, high):
    tenths = {"tt": {"S6": 9.0, low: 8.5, high: 8.9}, "ss_cold": {"S6": 7.5, low: 6.0, high: 7.0}}
    assert optimise.widest_miss(tenths) == low


@pytest.mark.parametrize("slow", ["one", "two"])
def test_binding_corner_in_either_order(slow, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", lambda design, corner, discrete=True, wiring=None: {"iout_ua": 8.5 if corner == slow else 9.5})
    assert optimise.binding_corner(None, ["one", "two"]) == slow


def test_missing_or_garbled_fit_files_fail(tmp_path):
    with pytest.raises(Exception, match="no fit file"):
        record.load_corners(["tt"], tmp_path)
    (tmp_path / "tt.json").write_text((ROOT / "build" / "fit" / "tt.json").read_text())
    with pytest.raises(loss.SizingError, match="no energy file"):
        record.load_corners(["tt"], tmp_path)
    (tmp_path / "tt.energy.json").write_text('{"stage": 1e-15,')
    with pytest.raises(loss.SizingError, match="not valid JSON"):
        record.load_corners(["tt"], tmp_path)
    (tmp_path / "tt.energy.json").write_text('{"stage": 1e-15}')
    with pytest.raises(loss.SizingError, match="lacks"):
        record.load_corners(["tt"], tmp_path)


HELD = {key: 1e-10 for key in record.HELD_KEYS}


@pytest.mark.parametrize("group, table, complaint", [
    ("held", None, "lacks held"), ("held", {"stage_high_a": 1e-10}, "stage_low_a = None"),
    ("held", "1e-10", "stage_high_a = None"), ("held", {**HELD, "nol_clk_high_a": "1e-10"}, "nol_clk_high_a = '1e-10'"),
    ("held", {**HELD, "stage_low_a": -1e-10}, "stage_low_a = -1e-10"), ("held", {**HELD, "stage_high_a": 0.0}, "stage_high_a = 0.0"),
    ("well", None, "lacks well"), ("well", {"a_per_um2": 1e-15}, "well a_per_um = None"),
    ("well", {"a_per_um2": 1e-15, "a_per_um": "1e-15"}, "well a_per_um = '1e-15'"),
    ("well", {"a_per_um2": -1e-15, "a_per_um": 1e-15}, "well a_per_um2 = -1e-15")])
def test_missing_or_garbled_stopped_currents_fail(tmp_path, group, table, complaint):
    energies = json.loads((ROOT / "build" / "fit" / "tt.energy.json").read_text())
    energies.pop(group, None)
    if table is not None:
        energies[group] = table
    (tmp_path / "tt.json").write_text((ROOT / "build" / "fit" / "tt.json").read_text())
    (tmp_path / "tt.energy.json").write_text(json.dumps(energies))
    with pytest.raises(loss.SizingError, match=re.escape(complaint)):
        record.load_corners(["tt"], tmp_path)


def test_held_currents_are_read(tmp_path):
    energies = json.loads((ROOT / "build" / "fit" / "tt.energy.json").read_text())
    energies["held"] = {key: (k + 1) * 1e-10 for k, key in enumerate(record.HELD_KEYS)}
    (tmp_path / "tt.json").write_text((ROOT / "build" / "fit" / "tt.json").read_text())
    (tmp_path / "tt.energy.json").write_text(json.dumps(energies))
    assert record.load_corners(["tt"], tmp_path)[0].energy["held"]["nol_clk_high_a"] == 4e-10


def stopped_corner(nol_low, nol_high):
    """The hand corner with held currents of 1 nA a unit with the output high, 10 nA low, and a leakage table
    that gives 2 nA/um at V_ds 0.8 V and V_sb 0.4 V and 3 nA/um at V_ds 1.2 V and V_sb 0, both at V_gs 0."""
    corner = hand_corner()
    corner.energy = dict(corner.energy, held={"stage_high_a": 1e-9, "stage_low_a": 10e-9,
                                              "nol_clk_low_a": nol_low * 1e-9, "nol_clk_high_a": nol_high * 1e-9})
    table = {f"{b:g},{d:g}": [1e-30, 1e-30] for b in (0.0, 0.4, 0.8) for d in (0.4, 0.8, 1.2)}
    table["0.4,0.8"] = [2e-9, 2e-9]
    table["0,1.2"] = [3e-9, 3e-9]
    corner.fit = dict(corner.fit, devices={name: dict(entry, leakage={"vgs": [0.0, 0.5], "per_um": table})
                                           for name, entry in corner.fit["devices"].items()})
    return corner


# every chain a lone x1 stage from A, but S1 and g2's 1-3 chains from B and A
HAND_CHAINS = {name: ([1], "A") for name in ("S3", "S4", "S5", "S7", "S8", "S9", "S10", "S11", "S12", "g6")}
HAND_CHAINS |= {"S1": ([1, 3], "B"), "g2": ([1, 3], "A")}


def test_stopped_loss_against_hand_calculation():
    # held low, A is low and B high. Each lone stage holds its output high, 1 nA; S1's x1 stage is low (10)
    # and its x3 high (3); g2's x1 is high (1) and its x3 low (30); with the generator's 5, VDRV pays
    # 10 + 13 + 31 + 5 = 59 nA. Held high the lone stages are low, 10 nA each, S1 gives 1 + 30 and g2
    # 10 + 3, and the generator 7: 151 nA.
    # V_o, with S1 at 4 um and S2 at 6 um: held low S2 with 0.8 V across it at 2 nA/um and its drain junction
    # at 3 nA/um, 12 + 18 = 30 nA; held high S1 with 0.8 V across it and S2's two junctions, 8 + 36 = 44 nA.
    # S10's well in both states: 2 fingers of 2 um, 1.59 by 4.74 um, 7.5366 um² at 1 nA/um² and 12.66 um at
    # 0.5 nA/um, 13.8666 nA
    design = loss.Design(dict(FEASIBLE, mid=6.0), 20, 10.0)
    corner = stopped_corner(5.0, 7.0)
    corner.energy["well"] = {"a_per_um2": 1e-9, "a_per_um": 0.5e-9}
    found = loss.stopped_loss(design, corner, HAND_CHAINS)
    low, high = found["held"]["low"], found["held"]["high"]
    well = 7.5366 + 6.33
    assert low["chains_na"] == {name: pytest.approx(13.0 if name == "S1" else 1.0)
                                for name in ("S1", "S3", "S4", "S5", "S7", "S8", "S9", "S10")}
    assert low["boost_na"] == {"S11": pytest.approx(1.0), "S12": pytest.approx(1.0), "g2": pytest.approx(31.0),
                               "g6": pytest.approx(1.0)}
    assert (low["vdrv_na"], low["vo_na"], low["store_na"]) == (
        pytest.approx(59.0), pytest.approx(30.0 + well), pytest.approx(89.0 + well))
    assert (high["vdrv_na"], high["vo_na"], high["store_na"]) == (
        pytest.approx(151.0), pytest.approx(44.0 + well), pytest.approx(195.0 + well))
    assert (found["clock"], found["leak_na"]) == ("high", pytest.approx(195.0 + well))


@pytest.mark.parametrize("nol, clock", [((5.0, 7.0), "high"), ((200.0, 7.0), "low")])
def test_stopped_loss_takes_the_larger_clock_state_in_either_order(nol, clock):
    # with the generator at 200 nA held low that state reaches 274 nA against 183 held high
    found = loss.stopped_loss(loss.Design(FEASIBLE, 20, 10.0), stopped_corner(*nol), HAND_CHAINS)
    assert found["clock"] == clock
    assert found["leak_na"] == pytest.approx(max(state["store_na"] for state in found["held"].values()))
    assert found["leak_na"] == pytest.approx({"high": 183.0, "low": 274.0}[clock])


def test_stopped_loss_in_the_lockout_puts_v_o_across_s2():
    # V_ph 0: S2's channel held low has 1.2 V across it and no body bias, 4 um at 3 nA/um, beside its drain junction
    found = loss.stopped_loss(loss.Design(FEASIBLE, 20, 10.0), stopped_corner(5.0, 7.0), HAND_CHAINS, vph=0.0)
    assert found["held"]["low"]["vo_na"] == pytest.approx(12.0 + 12.0)


@pytest.mark.parametrize("change, complaint", [
    (lambda chains: chains.pop("S12"), "lack S12"), (lambda chains: chains.update(S2=([1], "A")), "unknown S2"),
    (lambda chains: chains.update(S3=([1, "3"], "A")), "not whole"), (lambda chains: chains.update(S3=([], "A")), "not whole")])
def test_stopped_loss_refuses_missing_or_garbled_chains(change, complaint):
    chains = dict(HAND_CHAINS)
    change(chains)
    with pytest.raises(loss.SizingError, match=complaint):
        loss.stopped_loss(loss.Design(FEASIBLE, 20, 10.0), stopped_corner(5.0, 7.0), chains)


@pytest.mark.parametrize("scales, source, clock, levels", [
    ([1, 3], "B", "low", [False, True]), ([1, 3], "B", "high", [True, False]), ([1], "AN", "low", [False]),
    ([1, 3, 9], "A", "high", [False, True, False])])
def test_held_stages_follow_the_phase_nets(scales, source, clock, levels):
    assert [high for _scale, high in loss.held_stages(scales, source, clock)] == levels


def test_held_stages_refuse_an_unknown_clock_or_input():
    with pytest.raises(loss.SizingError, match="low or high"):
        loss.held_stages([1], "A", "stopped")
    with pytest.raises(loss.SizingError, match="not a phase net"):
        loss.held_stages([1], "CLK", "low")


def test_specification_without_the_current_row_fails():
    with pytest.raises(spec.SpecError, match="0 \\[\\[spec\\]\\] rows named iout"):
        spec.limit("iout", "min", CASES / "spec" / "no_fclk.toml")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.limit("iout", "min", CASES / "spec" / "garbled.toml")
    assert spec.limit("iout", "min", ROOT / "signoff" / "pump.limits.toml") == 8


def test_report_reads_the_tran_line():
    text = (CASES / "size" / "signoff_sim_tran.txt").read_text()
    assert report.simulated(text, "tt")["iout_ua"] == pytest.approx(11.071)
    with pytest.raises(report.ReportError, match="0 result lines"):
        report.simulated(text, "ff_hot")
    with pytest.raises(report.ReportError, match="unreadable figure"):
        report.simulated(text.replace("pdrv_uw=1.2638", "pdrv_uw=1.26e"), "tt")
    with pytest.raises(report.ReportError, match="lacks eff_pct"):
        report.simulated(text.replace(", eff_pct=67.788", ""), "tt")


def test_report_errors_against_hand_calculation():
    # a factor of 2 either way and a swapped sign each show
    measured = {name: 10.0 for name in report.FIGURES} | {"pdrv_uw": -10.0}
    predicted = dict(measured, iout_ua=20.0, pin_uw=5.0, pdrv_uw=10.0)
    rows = {name: error for name, _tool, _tran, error in report.compare(predicted, measured)}
    assert rows == {"iout_ua": pytest.approx(100.0), "pin_uw": pytest.approx(-50.0), "pout_uw": 0.0,
                    "pdrv_uw": pytest.approx(200.0), "eff_pct": 0.0}
    assert "verdict" not in report.table(report.compare(predicted, measured), "tt")
    with pytest.raises(report.ReportError, match="lacks eff_pct"):
        report.compare({name: 1.0 for name in report.FIGURES[:-1]}, measured)
    with pytest.raises(report.ReportError, match="zero"):
        report.compare(measured, dict(measured, pout_uw=0.0))


def test_thesis_figures_against_hand_calculation():
    # eq. 5.12: 5/2 C_ox W L V_o^2 F over ten 4 um switches at 7.5 fF/um2
    corner = hand_corner()
    design = loss.Design(FEASIBLE, 24, 10.0)
    figures = record.thesis_figures(design, corner, loss.evaluate(design, corner))
    assert figures["eq_5_12_uw"] == pytest.approx(10 * 2.5 * 7.5e-3 * 4e-6 * 0.15e-6 * O * O * F * 1e6)
