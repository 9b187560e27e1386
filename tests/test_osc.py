import json
import math

import pytest

from rudder import osc, oscbench, oscchar, oscnet, oscsize, passives
from rudder.spec import Corner

LAW = {"t0_s": 10e-9, "vx_v": 0.01}


def test_frequency_against_a_hand_calculation():
    # R 700 kohm, C_t 250 fF, k 0.16 at V_o 1.2 V: threshold 0.192 V, tau 175 ns
    # ramp 175 ns * ln(0.4 / 0.208) = 114.44 ns; slope 0.208 / 175 ns = 1.18857 V/us
    # delay 10 ns + 0.01 V / 1.18857 V/us = 18.413 ns; pulse 3 ns; period 135.85 ns; F_clk = 1 / (2 * period)
    ramp = 175e-9 * math.log(0.4 / 0.208)
    assert ramp == pytest.approx(114.44e-9, rel=1e-4)
    period = ramp + 10e-9 + 0.01 / (0.208 / 175e-9) + 3e-9
    assert osc.frequency(700e3, 250e-15, 0.16, 0.4, 1.2, LAW, 3e-9) == pytest.approx(1 / (2 * period), rel=1e-9)
    assert osc.frequency(700e3, 250e-15, 0.16, 0.4, 1.2, LAW, 3e-9) == pytest.approx(3.6806e6, rel=1e-3)


def test_frequency_rises_with_vph_and_fails_under_the_threshold():
    assert osc.frequency(700e3, 250e-15, 0.16, 0.5, 1.2, LAW, 3e-9) > osc.frequency(700e3, 250e-15, 0.16, 0.4, 1.2, LAW, 3e-9)
    with pytest.raises(osc.OscError, match="never reaches"):
        osc.frequency(700e3, 250e-15, 0.16, 0.19, 1.2, LAW, 3e-9)
    with pytest.raises(osc.OscError):
        osc.frequency(700e3, -250e-15, 0.16, 0.4, 1.2, LAW, 3e-9)
    with pytest.raises(osc.OscError):
        osc.frequency(700e3, 250e-15, float("nan"), 0.4, 1.2, LAW, 3e-9)


def test_supply_power_counts_two_resets_a_clock_period():
    assert osc.supply_power(1.2, 400e-9, 50e-15, 5e6) == pytest.approx(1.2 * 400e-9 + 2 * 50e-15 * 5e6)


@pytest.mark.parametrize("value, inside", [(3.7499e6, False), (3.7501e6, True), (6.2499e6, True), (6.2501e6, False)])
def test_window_edges(value, inside):
    low, high = osc.window()
    assert (low, high) == (3.75e6, 6.25e6)
    assert osc.inside(value, low, high) is inside


def test_nearest_code_in_both_orders():
    assert osc.nearest_code({0: 4.9e6, 1: 5.2e6}) == (0, 4.9e6)
    assert osc.nearest_code({0: 5.2e6, 1: 4.9e6}) == (1, 4.9e6)
    assert osc.nearest_code({3: 5.1e6, 4: 4.9e6})[0] == 3


@pytest.mark.parametrize("found", [{}, {8: 5e6}, {0: float("nan")}, {0: "5e6"}])
def test_nearest_code_refuses_a_garbled_search(found):
    with pytest.raises(osc.OscError):
        osc.nearest_code(found)


def test_delay_law_recovers_its_points_and_refuses_too_few():
    points = [(slope, osc.delay(slope, LAW)) for slope in (0.6e6, 1e6, 1.7e6)]
    found = osc.fit_delay(points)
    assert found["t0_s"] == pytest.approx(10e-9)
    assert found["vx_v"] == pytest.approx(0.01)
    with pytest.raises(osc.OscError):
        osc.fit_delay(points[:1])
    with pytest.raises(osc.OscError):
        osc.fit_delay([(1e6, 10e-9), (1e6, 12e-9)])
    with pytest.raises(osc.OscError):
        osc.delay(-1e6, LAW)


def test_trip_against_a_hand_calculation():
    # (1.2 + 3 * (0.46 + 0.18) pC / 27.2 pF) / 4 + 4 * 3.4 mV = 0.31765 + 0.0136 V
    assert osc.trip_required(1.2, 0.46e-12, 0.18e-12, 27.2e-12, 3.4e-3) == pytest.approx(0.331247, abs=1e-6)
    assert osc.trip_designed(1.2, (5, 17)) == pytest.approx(0.352941, abs=1e-6)


@pytest.mark.parametrize("sigma, holds", [(8.82e-3, True), (8.83e-3, False)])
def test_trip_just_above_and_below_the_break_even(sigma, holds):
    # the string's 352.941 mV against 317.647 mV plus four sigma: even at sigma 8.8235 mV
    margin = osc.trip_designed(1.2, (5, 17)) - osc.trip_required(1.2, 0.46e-12, 0.18e-12, 27.2e-12, sigma)
    assert (margin >= 0) is holds


@pytest.mark.parametrize("lower", [(0, 17), (17, 17), (5.0, 17), ("5", 17)])
def test_trip_refuses_a_divider_that_is_none(lower):
    with pytest.raises(osc.OscError):
        osc.trip_designed(1.2, lower)


def test_trip_refuses_garbled_charges():
    with pytest.raises(osc.OscError):
        osc.trip_required(1.2, 0.46e-12, 0.18e-12, 0.0, 3e-3)
    with pytest.raises(osc.OscError):
        osc.trip_required(1.2, -0.46e-12, 0.18e-12, 27e-12, 3e-3)


def test_body_factor_from_the_card():
    tc1, tc2, tnom = passives.body_law("typ")
    assert osc.body_factor("typ", tnom) == 1
    assert osc.body_factor("typ", -20) == pytest.approx(1 + tc1 * -45 + tc2 * 2025)
    assert osc.body_factor("typ", -20) > 1 > osc.body_factor("typ", 85)


def test_scale_bodies_stretches_every_resistor_and_refuses_none():
    text = ("xrt VPH ramp VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100\n"
            "xdiv top ref VSS sky130_fd_pr__res_xhigh_po_0p35 l=1500\n"
            "xn a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=12.6\n")
    scaled = osc.scale_bodies(text, 1.1, 0.0592)
    assert "l=109.994080" in scaled and "l=1649.994080" in scaled and "l=12.6" in scaled
    with pytest.raises(osc.OscError, match="no res_xhigh_po"):
        osc.scale_bodies("xn a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=12.6\n", 1.1, 0.0592)
    with pytest.raises(osc.OscError, match="not a number"):
        osc.scale_bodies("xrt a b c sky130_fd_pr__res_xhigh_po_0p35 l={100}\n", 1.1, 0.0592)


def test_length_offset_from_the_card():
    assert passives.length_offset() == pytest.approx(0.0592)


def test_record_missing_garbled_or_foreign_fails(tmp_path):
    with pytest.raises(osc.OscError, match="cannot read"):
        osc.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(osc.OscError, match="not valid JSON"):
        osc.load(tmp_path / "bad.json")
    (tmp_path / "pump.json").write_text(json.dumps({"tool": "rudder size"}))
    with pytest.raises(osc.OscError, match="not a record"):
        osc.load(tmp_path / "pump.json")
    record = {"tool": "rudder osc", "resistor": {}, "timing": {}, "lockout": {}, "predictions": {"tt": {"code": 3}}}
    (tmp_path / "short.json").write_text(json.dumps(record))
    with pytest.raises(osc.OscError):
        osc.prediction(osc.load(tmp_path / "short.json"), "tt")
    with pytest.raises(osc.OscError, match="nothing at"):
        osc.prediction(osc.load(tmp_path / "short.json"), "ss_cold")


def test_fit_missing_or_garbled_fails(tmp_path):
    with pytest.raises(osc.OscError, match="cannot read"):
        oscsize.gate_capacitance(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text(json.dumps({"gate_per_um": {"n0": 1e-15}}))
    with pytest.raises(osc.OscError):
        oscsize.gate_capacitance(tmp_path / "bad.json")


RISES = "".join(f"t_rise_{rise} = {1e-6 + 0.2e-6 * (rise - 4):.6e}\n" for rise in range(5, 12))
LOG = """
t_first             =  1.000000e-06
t_last              =  2.600000e-06
t_fall              =  1.100000e-06
q_vo                = -1.600000e-12
q_vph               = -0.500000e-12
""" + RISES


def test_bench_figures_from_a_log():
    found = oscbench.figures(LOG, 1.2, 0.4)
    assert found["fclk_hz"] == pytest.approx(5e6)
    assert found["duty_pct"] == pytest.approx(50)
    assert found["power_w"] == pytest.approx(1.2 * 1.6e-12 / 1.6e-6)
    assert found["ivph_a"] == pytest.approx(0.5e-12 / 1.6e-6)


@pytest.mark.parametrize("log", [LOG.replace("t_last", "t_lost"), LOG.replace("2.600000e-06", "nan"),
                                 LOG.replace("1.100000e-06", "3.0e-06"), LOG + "t_first = 1e-6\n", ""])
def test_bench_figures_refuse_a_garbled_log(log):
    with pytest.raises(oscbench.BenchError):
        oscbench.figures(log, 1.2, 0.4)


def test_header_temperature_is_replaced_once():
    assert ".temp 27" in oscbench.at_temperature("* h\n.temp -20\n.param vdd=1.2\n", 27)
    with pytest.raises(oscbench.BenchError):
        oscbench.at_temperature("* h\n.param vdd=1.2\n", 27)
    with pytest.raises(oscbench.BenchError):
        oscbench.at_temperature("* h\n.temp -20\n.temp 85\n", 27)


def test_bench_errors_and_run_length():
    found = oscbench.errors({"fclk_hz": 5.5e6, "power_w": 0.9e-6}, {"fclk_hz": 5e6, "power_w": 1e-6})
    assert found == pytest.approx({"fclk_hz": 10.0, "power_w": 10.0})
    with pytest.raises(oscbench.BenchError):
        oscbench.errors({"fclk_hz": 5e6, "power_w": 1e-6}, {"fclk_hz": 0.0, "power_w": 1e-6})
    assert oscbench.stop_us({"3": 5e6, "4": 2.5e6}) > oscbench.stop_us({"3": 5e6})
    with pytest.raises(oscbench.BenchError):
        oscbench.stop_us({})


def test_ports_of_the_netlist():
    oscbench.check_ports(".subckt relax_osc VPH VO VSS T0 T1 T2 CLK\n.ends\n")
    with pytest.raises(oscbench.BenchError):
        oscbench.check_ports(".subckt relax_osc VPH VO VSS EN T0 T1 T2 CLK\n.ends\n")
    with pytest.raises(oscbench.BenchError):
        oscbench.check_ports("* nothing\n")


def test_characterisation_of_one_tooth_by_hand():
    # 225 nA for 100 ns lifts the ramp from 0 to 0.09 V: C_t 250 fF, slope 0.9 V/us, the tap at 0.06 V
    # crossed 66.7 ns after the start, the reset at 100 ns: delay 33.3 ns
    values = {"tstart": 0.0, "tr": 100e-9, "te": 103e-9, "tn": 210e-9, "v0": 0.0, "v1": 0.09, "vx": 0.06,
              "iquiet": -4e-7, "qcycle": -1e-13}
    found = oscchar.reduce(values, 225e-9, 1.2)
    assert found["c_t"] == pytest.approx(250e-15)
    assert found["slope"] == pytest.approx(0.9e6)
    assert found["delay_s"] == pytest.approx(100e-9 - 0.06 / 0.9e6)
    assert found["pulse_s"] == pytest.approx(3e-9)
    assert found["period_s"] == pytest.approx(110e-9)
    assert found["e_reset_j"] == pytest.approx(1.2e-13 - 1.2 * 4e-7 * 110e-9)
    assert found["k"] == pytest.approx(0.05)


@pytest.mark.parametrize("change", [{"v1": -0.01}, {"tr": -1e-9}, {"vx": 1.3}, {"te": 99e-9}, {"iquiet": 1e-7}])
def test_characterisation_refuses_a_garbled_tooth(change):
    values = {"tstart": 0.0, "tr": 100e-9, "te": 103e-9, "tn": 210e-9, "v0": 0.0, "v1": 0.09, "vx": 0.06,
              "iquiet": -4e-7, "qcycle": -1e-13}
    with pytest.raises(osc.OscError):
        oscchar.reduce({**values, **change}, 225e-9, 1.2)


def test_offset_statistics_by_hand():
    found = oscchar.offset_statistics({1: 0.350, 2: 0.354, 3: 0.352})
    assert found["mean_v"] == pytest.approx(0.352)
    assert found["sigma_v"] == pytest.approx(0.002)
    assert (found["least_v"], found["greatest_v"]) == (0.350, 0.354)
    with pytest.raises(osc.OscError):
        oscchar.offset_statistics({1: 0.35})


PUMP = """.subckt rp_inv IN OUT VDRV VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP OUT IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
.ends
.subckt rp_nol CLK A VDRV VSS
XCLKB CLK A VDRV VSS rp_inv
.ends
.subckt tree_pump VPH VO VDRV CLK VSS
XNOL CLK A VDRV VSS rp_nol
XD A B VDRV VSS rp_inv
.ends
"""


def test_clock_load_through_the_cells():
    gates = {"n0": 1.7e-15, "p": 1.4e-15}
    assert oscsize.clk_load(PUMP, gates) == pytest.approx(0.42 * 1.7e-15 + 0.84 * 1.4e-15)
    with pytest.raises(osc.OscError):
        oscsize.clk_load(PUMP.replace("XNOL CLK", "XNOL CLX"), gates)
    with pytest.raises(osc.OscError):
        oscsize.clk_load(PUMP.replace("tree_pump", "other"), gates)


TERMS = {"k": 0.16, "law": LAW, "pulse_s": 3e-9, "iq_a": 400e-9, "e_reset_j": 50e-15, "ilock_a": 14e-9,
         "c_par0_f": 20e-15, "c_par7_f": 25e-15}


def test_needed_capacitance_inverts_the_equation():
    c_t = oscsize.needed_capacitance(700e3, TERMS, 0.4, 1.2)
    assert osc.frequency(700e3, c_t, 0.16, 0.4, 1.2, LAW, 3e-9) == pytest.approx(osc.TARGET, rel=1e-6)


def test_search_corner_reuses_the_corner_at_27_c():
    tt = Corner("tt", "tt", 1.2, 27, params={"vph": 0.4})
    cold = Corner("tt_cold", "tt", 1.2, -20, params={"vph": 0.4})
    ss = Corner("ss_cold", "ss", 1.2, -20, "high", "high", {"vph": 0.4})
    assert oscsize.search_corner(cold, [tt, cold, ss]) is tt
    assert oscsize.search_corner(ss, [tt, cold, ss]).temp == 27
    assert oscsize.search_corner(ss, [tt, cold, ss]).name == "ss_high_27"


RECORD = {"resistor": {"w_um": 0.35, "l_um": 100.0},
          "timing": {"unit_um": 2.75, "base_units": 6, "step_um": 3.2, "switch_um": [0.42, 0.84, 1.68], "reset_um": 2.0}}


def test_netlist_repeats_instances_and_checks_the_cells(tmp_path):
    for name, ports in oscnet.CELL_PORTS.items():
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} {ports}\n.ends {name}\n")
    text = oscnet.write(RECORD, tmp_path)
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75") == 6
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2") == 7
    assert " m=" not in text
    (tmp_path / "osc_toggle.spice").write_text(".subckt osc_toggle RST VO VSS CLK\n.ends\n")
    with pytest.raises(osc.OscError, match="ports"):
        oscnet.write(RECORD, tmp_path)


def test_timing_capacitance_from_the_card():
    unit = passives.mim(2.75, 2.75, "typ")
    step = passives.mim(3.2, 3.2, "typ")
    assert oscnet.mim_total(RECORD["timing"], 0, "typ") == pytest.approx(6 * unit)
    assert oscnet.mim_total(RECORD["timing"], 5, "typ") == pytest.approx(6 * unit + 5 * step)
    with pytest.raises(osc.OscError):
        oscnet.mim_total(RECORD["timing"], 8, "typ")


def test_study_crossings_in_both_senses():
    from rudder import oscstudy
    rises, falls = oscstudy.crossings([0, 1, 2, 3, 4], [0, 1.2, 1.2, 0, 0], 0.6)
    assert rises == [pytest.approx(0.5)]
    assert falls == [pytest.approx(2.5)]
    assert oscstudy.crossings([0, 1], [0, 0.5], 0.6) == ([], [])


def test_study_ramp_and_mean():
    from rudder import oscstudy
    assert oscstudy.ramp_value(10e-6) == pytest.approx(0.40 - 0.035 * 2 / 4)
    with pytest.raises(osc.OscError):
        oscstudy.ramp_value(80e-6)
    assert oscstudy.mean([0, 1, 2], [1.0, 3.0, 3.0], 0, 2) == pytest.approx(2.5)
    with pytest.raises(osc.OscError):
        oscstudy.mean([0, 1, 2], [1.0, 3.0, 3.0], 5, 6)


def test_a_search_of_the_same_deck_is_run_once_and_shared(tmp_path, monkeypatch):
    calls = []

    def fake(folder, header, text, runs, vdd, vph, load_ff):
        calls.append(folder)
        return {code: 5e6 + code for code, _stop in runs}

    monkeypatch.setattr(oscbench, "_search", fake)
    predicted = {str(code): 5e6 - 2e5 * code for code in osc.CODES}
    header = "* tt_cold\n.lib x tt\n.temp -20\n"
    netlist = "xrt vph ramp VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100\n"
    first = oscbench.search(tmp_path / "cold", header, netlist, "typ", 1.2, 0.4, 3.77, predicted, shared=tmp_path / "shared")
    second = oscbench.search(tmp_path / "hot", header.replace("-20", "85").replace("tt_cold", "tt_hot"), netlist, "typ", 1.2, 0.4, 3.77, predicted,
                             shared=tmp_path / "shared")
    assert first == second and len(calls) == 1
    oscbench.search(tmp_path / "other", header, netlist.replace("l=100", "l=101"), "typ", 1.2, 0.4, 3.77, predicted,
                    shared=tmp_path / "shared")
    assert len(calls) == 2


def test_a_garbled_shared_search_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(oscbench, "_search", lambda *args: {code: 5e6 for code in osc.CODES})
    predicted = {str(code): 5e6 for code in osc.CODES}
    header, netlist = ".temp 27\n", "xrt vph ramp VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100\n"
    oscbench.search(tmp_path / "a", header, netlist, "typ", 1.2, 0.4, 3.77, predicted, shared=tmp_path / "shared")
    for done in (tmp_path / "shared").glob("*.json"):
        done.write_text("{not json")
    with pytest.raises(ValueError):
        oscbench.search(tmp_path / "b", header, netlist, "typ", 1.2, 0.4, 3.77, predicted, shared=tmp_path / "shared")


def test_a_period_off_the_mean_by_a_quarter_fails_and_one_just_inside_counts():
    # mean period 0.2 us; rise 7 moved from 1.6 us so that one period lies just inside or just past 0.15 or 0.25 us
    for inside in ("1.551000e-06", "1.649000e-06"):
        assert oscbench.figures(LOG.replace("t_rise_7 = 1.600000e-06", f"t_rise_7 = {inside}"), 1.2, 0.4)["fclk_hz"] == pytest.approx(5e6)
    for outside in ("1.549000e-06", "1.651000e-06"):
        with pytest.raises(oscbench.BenchError, match="no steady clock"):
            oscbench.figures(LOG.replace("t_rise_7 = 1.600000e-06", f"t_rise_7 = {outside}"), 1.2, 0.4)
    with pytest.raises(oscbench.BenchError):
        oscbench.figures(LOG.replace("t_rise_9", "t_rose_9"), 1.2, 0.4)


EXTRACTED = """* relax_osc, extracted by Magic
.subckt relax_osc VPH VO VSS T0 T1 T2 CLK
X0 ramp bot2 sky130_fd_pr__cap_mim_m3_1 l=3.11 w=3.11
Cw0 CLK VO 9.4971e-16
Cw1 VSS ramp 1.5e-14
Cw2 ramp VO 2.0e-15
Cw3 bot0 ramp 1.0e-15
Cw4 ramp bot1 2.0e-15
Cw5 bot2 ramp 4.0e-15
.ends
"""


def test_ramp_wiring_is_split_into_its_fixed_part_and_each_trim_unit():
    found = oscsize.ramp_wiring(EXTRACTED)
    assert found["fixed"] == pytest.approx(17e-15)
    assert (found["bot0"], found["bot1"], found["bot2"]) == pytest.approx((1e-15, 2e-15, 4e-15))
    timing = {"wiring_f": found}
    assert oscsize.wiring_at(timing, 0) == pytest.approx(17e-15)
    assert oscsize.wiring_at(timing, 5) == pytest.approx(22e-15)
    assert oscsize.wiring_at(timing, 6) == pytest.approx(23e-15)


@pytest.mark.parametrize("text", [EXTRACTED.replace("1.5e-14", "1.5e-14x"), EXTRACTED.replace("Cw1 VSS ramp 1.5e-14", "Cw1 VSS ramp 1.5e-14 m=2"),
                                  EXTRACTED.replace("ramp", "rump"), EXTRACTED.replace("2.0e-15", "-2.0e-15"), ""])
def test_garbled_or_empty_ramp_wiring_fails(text):
    with pytest.raises(osc.OscError):
        oscsize.ramp_wiring(text)


def test_a_record_without_wiring_fails():
    with pytest.raises(osc.OscError, match="wiring_f"):
        oscsize.wiring_at({"base_units": 5}, 0)


def test_a_search_counting_from_the_start_is_not_held_to_the_spread():
    shifted = LOG.replace("t_rise_7 = 1.600000e-06", "t_rise_7 = 1.549000e-06")
    assert oscbench.figures(shifted, 1.2, 0.4, steady=False)["fclk_hz"] == pytest.approx(5e6)
    with pytest.raises(oscbench.BenchError, match="no steady clock"):
        oscbench.figures(shifted, 1.2, 0.4)
