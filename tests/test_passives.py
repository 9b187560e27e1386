import pytest

from rudder import passives, spice
from rudder.spec import Corner


def corner(process, res, cap, temp=27.0):
    return Corner(f"{process}_{res}", process, 1.2, temp, res, cap, {"vph": 0.4})


@pytest.mark.parametrize("process,res", [("tt", "typ"), ("ss", "high"), ("ff", "low")])
def test_resistor_against_an_operating_point(tmp_path, process, res):
    # ngspice drops the body's temperature law, so it is set against the value without it; the kit pairs
    # its passive corners
    body = "V1 a 0 1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100\n.control\nop\nlet r_ohm = -1/i(v1)\nprint r_ohm\n.endc\n"
    log = spice.run(tmp_path / process, "xhigh_po", corner(process, res, res), body)
    simulated = spice.measures(log, ["r_ohm"])["r_ohm"]
    assert passives.xhigh_po(100, 0.35, res, process, body_law=False)["total"] == pytest.approx(simulated, rel=5e-3)


def test_body_law_against_a_hand_calculation():
    tc1, tc2, tnom = passives.body_law("typ")
    assert tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2000) and tc2 == pytest.approx(2.7e-6) and tnom == 25
    plain = passives.xhigh_po(100, 0.35, "typ", temp=-20, body_law=False)
    cold = passives.xhigh_po(100, 0.35, "typ", temp=-20)
    assert cold["body"] == pytest.approx(plain["body"] * (1 + tc1 * -45 + tc2 * 45 ** 2))
    # the cold resistor is the larger, the hot one the smaller
    assert cold["total"] > passives.xhigh_po(100, 0.35, "typ")["total"] > passives.xhigh_po(100, 0.35, "typ", temp=85)["total"]


@pytest.mark.parametrize("cap", ["typ", "high", "low"])
def test_mim_against_a_ramp(tmp_path, cap):
    body = ("V1 a 0 pwl(0 0 1u 1)\nX1 a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.tran 10n 1u\n"
            ".meas tran c_f avg par('-i(v1)/1e6') from=0.2u to=0.8u\n")
    log = spice.run(tmp_path / cap, "mim", corner("tt", cap, cap), body)
    assert passives.mim(10, 10, cap) == pytest.approx(spice.measures(log, ["c_f"])["c_f"], rel=5e-3)


def test_corner_spread_of_the_kit():
    assert passives.mim(10, 10, "low") < passives.mim(10, 10) < passives.mim(10, 10, "high")
    low, high = (passives.xhigh_po(100, 0.35, res)["total"] for res in ("low", "high"))
    assert low < passives.xhigh_po(100, 0.35)["total"] < high


def test_a_parameter_file_without_the_value_fails(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(".param sw_poly_head_res = {1.0+corner_factor*0.0}\n")
    with pytest.raises(passives.KitError, match="sets no"):
        passives.corner_params(path, ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res"))
    with pytest.raises(passives.KitError):
        passives.corner_params(tmp_path / "missing.spice", ("sw_poly_head_res",))


def test_an_unknown_name_or_form_fails():
    with pytest.raises(passives.KitError, match="not known"):
        passives._evaluate("{2000+other}", {}, "probe")
    with pytest.raises(passives.KitError, match="not known"):
        passives._evaluate("{__import__('os')}", {}, "probe")
    with pytest.raises(passives.KitError, match="plain"):
        passives._evaluate("{2000; 300}", {}, "probe")
    assert passives._evaluate("{2000.0+corner_factor*-300.0}", {"corner_factor": 1.0}, "probe") == 1700.0


def test_osc_passives_table(capsys):
    from rudder.cli import main

    assert main(["osc-passives"]) == 0
    lines = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines()[2:]}
    assert lines["tt"][-1] == "1.000"
    # slow and cold takes the longest RC, fast and hot the shortest
    spread = {name: float(words[-1]) for name, words in lines.items()}
    assert max(spread, key=spread.get) == "ss_cold" and min(spread, key=spread.get) == "ff_hot"


def test_osc_passives_without_a_specification_fails(tmp_path, capsys):
    from rudder.cli import main

    assert main(["osc-passives", "--limits", str(tmp_path / "none.toml")]) == 2
    assert "cannot read" in capsys.readouterr().err
