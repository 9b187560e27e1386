import pytest

from rudder import osc, oscbench, osccross, spice
from rudder.spec import Corner


def test_crossings_from_the_kit_with_the_right_passives():
    found = {one.name: one for one in osccross.crossings()}
    assert [(one.process, one.res, one.cap, one.temp, one.vdd) for one in found.values()] == [
        ("ss", "low", "low", 27, 1.2), ("ff", "high", "high", 27, 1.2),
        ("ss", "low", "low", -20, 1.2), ("ff", "high", "high", 85, 1.14)]
    assert all(one.vph == 0.4 for one in found.values())
    slow = "\n".join(spice.model_lines(found["ss_low_cold"]))
    assert "parameters_fet_ss.spice" in slow and "rescap/res_low__cap_low.spice" in slow
    assert "parameters_res_low.spice" in slow and "parameters_cap_low.spice" in slow
    fast = "\n".join(spice.model_lines(found["ff_high_hot"]))
    assert "parameters_fet_ff.spice" in fast and "rescap/res_high__cap_high.spice" in fast
    assert "cap_high" not in slow and "res_low" not in fast


def test_crossings_fail_on_a_kit_without_the_process(tmp_path, monkeypatch):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.endl\n.lib ff\n.endl\n")
    monkeypatch.setattr(spice, "library", lambda kit="sky130A": library)
    with pytest.raises(spice.SimulationError, match="no section ss"):
        osccross.crossings()


def test_bounds_read_the_locked_and_the_project_rows():
    assert osccross.bounds() == {"freq": ("locked", 3.75, 6.25), "duty": ("project", 45, 55),
                                 "start": ("project", None, 10), "idle": ("project", None, 50)}


GOOD = {"fclk_mhz": 5.0, "duty_pct": 50.0, "start_us": 1.3, "idle_na": 30.0, "search_inside": True}


@pytest.mark.parametrize("figure, value, missed", [
    ("fclk_mhz", 3.7499, "freq (locked)"), ("fclk_mhz", 3.7501, None),
    ("fclk_mhz", 6.2499, None), ("fclk_mhz", 6.2501, "freq (locked)"),
    ("duty_pct", 44.99, "duty (project)"), ("duty_pct", 45.01, None),
    ("duty_pct", 54.99, None), ("duty_pct", 55.01, "duty (project)"),
    ("start_us", 9.99, None), ("start_us", 10.01, "start (project)"),
    ("idle_na", 49.9, None), ("idle_na", 50.1, "idle (project)")])
def test_misses_just_inside_and_just_outside_each_limit(figure, value, missed):
    found = osccross.misses({**GOOD, figure: value}, osccross.bounds())
    assert found == ([missed] if missed else [])


def test_a_figure_not_made_misses_its_row_and_a_search_outside_the_window_is_named():
    limits = osccross.bounds()
    assert osccross.misses({**GOOD, "start_us": None}, limits) == ["start (no figure)"]
    assert osccross.misses({key: value for key, value in GOOD.items() if key != "idle_na"}, limits) == ["idle (no figure)"]
    assert osccross.misses({**GOOD, "search_inside": False}, limits) == ["trim (no code in the window at 27 C)"]


def test_table_shows_the_miss_column():
    row = {"process": "ss", "passives": "low", "temp": -20.0, "vdd": 1.2, "code": 2, "fclk_mhz": 3.7, "untrimmed_mhz": 3.1,
           "duty_pct": 50.1, "start_us": 1.2, "idle_na": 30.0, "search_inside": True}
    text = osccross.table({"ss_low_cold": row, "ok": {**row, "fclk_mhz": 5.0}}, osccross.bounds())
    lines = text.splitlines()
    assert lines[2].startswith("ss_low_cold") and lines[2].endswith("freq (locked)")
    assert lines[3].endswith("none")
    assert "3.700" in lines[2] and "3.100" in lines[2]


LOG = "first               =  1.265160e-06 targ=  1.265160e-06 trig=  0.000000e+00\nfirst_us            =  1.26516e+00\n"


def test_log_figure_from_a_run_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert osccross.log_figure(tmp_path / "run.log", "first_us") == pytest.approx(1.26516)


@pytest.mark.parametrize("text", ["", LOG.replace("first_us", "last_us"), LOG.replace("1.26516e+00", "failed"),
                                  LOG + "first_us = 2.0\n"])
def test_log_figure_refuses_a_garbled_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(osccross.CrossingError, match="first_us"):
        osccross.log_figure(tmp_path / "run.log", "first_us")


def test_log_figure_refuses_a_missing_log(tmp_path):
    with pytest.raises(osccross.CrossingError, match="no run log"):
        osccross.log_figure(tmp_path / "run.log", "first_us")


def corner(name, process, temp, passives="typ", vdd=1.2):
    return Corner(name, process, vdd, temp, passives, passives, {"vph": 0.4})


@pytest.mark.parametrize("order", [1, -1])
def test_terms_take_the_same_process_and_temperature_and_the_nearest_passives(order):
    known = [corner("ss_high_27", "ss", 27, "high"), corner("ss_low_27", "ss", 27, "low"), corner("ff_low_27", "ff", 27, "low"),
             corner("ss_cold", "ss", -20, "low")]
    record = {"characterisation": {one.name: one.name for one in known}}
    corners = {one.name: one for one in known[::order]}
    assert osccross.terms_for(record, corner("x", "ss", 27, "low"), corners) == "ss_low_27"
    assert osccross.terms_for(record, corner("x", "ss", 27, "high"), corners) == "ss_high_27"
    assert osccross.terms_for(record, corner("x", "ss", -20, "high"), corners) == "ss_cold"
    with pytest.raises(osccross.CrossingError, match="no ff corner at 85 C"):
        osccross.terms_for(record, corner("x", "ff", 85, "high"), corners)


TERMS = {"k": 0.16, "law": {"t0_s": 15e-9, "vx_v": 0.01}, "pulse_s": 2.6e-9, "iq_a": 380e-9, "ilock_a": 13e-9,
         "e_reset_j": 57e-15, "c_par0_f": 7.7e-15, "c_par7_f": 3.9e-15}
RECORD = {"resistor": {"w_um": 0.35, "l_um": 100.0}, "clk_load_f": 3.8e-15, "nominal_code": 3,
          "timing": {"unit_um": 2.75, "base_units": 5, "step_um": 3.11, "switch_um": [0.42, 0.84, 1.68], "reset_um": 2.0,
                     "wiring_f": {"fixed": 0.0, "bot0": 0.0, "bot1": 0.0, "bot2": 0.0}},
          "characterisation": {"ss_high_27": TERMS, "ss_cold": TERMS}}
NETLIST = (".subckt relax_osc VPH VO VSS T0 T1 T2 CLK\n"
           "xrt VPH ramp VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=100\n.ends relax_osc\n")


def test_tran_searches_at_27_c_for_the_crossing_and_holds_the_nearest_code(tmp_path, monkeypatch):
    record = RECORD
    crossing = {one.name: one for one in osccross.crossings()}["ss_low_cold"]
    seen = {}

    def search(folder, header, text, res, vdd, vph, load, predicted, kit="sky130A"):
        seen["search"] = header, res, vdd
        assert sorted(predicted) == [str(code) for code in osc.CODES]
        # unequal distances from 5 MHz, the nearest in the middle
        return {0: 6.3e6, 1: 5.6e6, 2: 5.1e6, 3: 4.7e6, 4: 4.3e6, 5: 4.0e6, 6: 3.7e6, 7: 3.5e6}

    def simulate(folder, header, text, runs, vdd, vph, load, title, settle_us=0.0):
        seen["held"] = header, [code for code, _ in runs], text
        return {code: {"fclk_hz": 4.0e6 + 1e5 * code, "duty_pct": 50.0 + code, "power_w": 1e-6} for code, _ in runs}

    monkeypatch.setattr(oscbench, "search", search)
    monkeypatch.setattr(oscbench, "simulate", simulate)
    text = NETLIST
    found = osccross.tran(record, crossing, text, tmp_path, osccross.characterised(record))
    header, res, vdd = seen["search"]
    assert "res_low__cap_low" in header and "parameters_fet_ss" in header and ".temp -20" in header
    assert (res, vdd) == ("low", 1.2)
    assert ".temp -20" in seen["held"][0] and "res_low__cap_low" in seen["held"][0]
    assert seen["held"][1] == [2, record["nominal_code"]]
    assert seen["held"][2] == oscbench.held_netlist(text, "low", -20)
    assert found["code"] == 2 and found["search_inside"] is True
    assert found["fclk_mhz"] == pytest.approx(4.2)
    assert found["untrimmed_mhz"] == pytest.approx(4.0 + 0.1 * record["nominal_code"])
    assert found["duty_pct"] == pytest.approx(52.0)


def test_study_refuses_a_missing_or_foreign_netlist_before_it_runs(tmp_path):
    with pytest.raises(osccross.CrossingError, match="cannot read the netlist"):
        osccross.study(RECORD, [], tmp_path / "relax_osc.spice", tmp_path / "out")
    (tmp_path / "relax_osc.spice").write_text(NETLIST.replace("T2 CLK", "CLK"))
    with pytest.raises(osccross.CrossingError, match="ports"):
        osccross.study(RECORD, [], tmp_path / "relax_osc.spice", tmp_path / "out")
    assert not (tmp_path / "out" / "relax_osc.spice").exists()


def test_an_unknown_crossing_is_refused(tmp_path, capsys):
    assert osccross.main(["--crossing", "ss_high", "--out", str(tmp_path)]) == 2
    assert "no crossing ss_high" in capsys.readouterr().err


@pytest.mark.parametrize("held, steady", [(5.04, True), (4.96, True), (5.06, False), (4.94, False)])
def test_a_held_code_at_27_c_must_repeat_its_search(held, steady):
    row = {**GOOD, "temp": 27.0, "code": 2, "fclk_mhz": held, "search_mhz": {"2": 5.0}}
    found = osccross.misses(row, osccross.bounds())
    assert (found == []) is steady
    assert found == [] or found[0].startswith("steady clock")
    assert osccross.misses({**row, "temp": 85.0}, osccross.bounds()) == []
