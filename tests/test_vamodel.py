import json
import math
from pathlib import Path

import pytest

from rudder import record, spec, vamodel
from rudder.loss import evaluate

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
LIMITS = ROOT / "signoff" / "pump.limits.toml"
OSDI = BUILD / "va" / "tree_pump.osdi"
CARDS = BUILD / "va" / "tree_pump.spice"


def tt_card():
    return vamodel.read_card(CARDS.read_text(), "tt")


def one_point(tmp_path, point, library=CARDS, osdi=OSDI, corner="tt"):
    return vamodel.run_model(osdi, library, corner, [point], tmp_path / "model")[point[0]]


def test_model_against_hand_calculation_of_eq_5_2(tmp_path):
    # off the card's bias, so the slopes of 1/R_FSL count too
    vph, vo, fclk = 0.42, 1.15, 4e6
    card = tt_card()
    r_ssl = 3 / (card["c"] * fclk)
    r_fsl = card["rfsl"] / (1 + card["gph"] * (vph - 0.4) + card["gdrv"] * (vo - 1.2))
    iout = (4 * vph - vo) / math.sqrt(r_ssl ** 2 + r_fsl ** 2)
    iin = 4 * iout + fclk * (card["cph"] * vph + card["co"] * vo) + card["ileak"]
    idrv = fclk * card["cdrv"] * vo
    found = one_point(tmp_path, ("hand", vph, vo, fclk))
    assert found["iout_ua"] == pytest.approx(1e6 * iout, rel=1e-3)
    assert found["pin_uw"] == pytest.approx(1e6 * vph * iin, rel=1e-3)
    assert found["pdrv_uw"] == pytest.approx(1e6 * vo * idrv, rel=1e-3)
    # the same within 0.1% excludes a lost square root, a factor of two or a swapped sign
    assert iout > 0 and 4 * iout < iin


def test_model_at_the_record_bias_equals_the_record(tmp_path):
    sizing = json.loads((BUILD / "size" / "tree_pump.json").read_text())
    for corner in ("tt", "ss_cold"):
        found = one_point(tmp_path / corner, ("nominal", 0.4, 1.2, 5e6), corner=corner)
        prediction = sizing["predictions"][corner]
        assert found["iout_ua"] == pytest.approx(prediction["iout_ua"], rel=1e-4)
        assert found["pin_uw"] == pytest.approx(prediction["pin_uw"], rel=1e-4)
        assert found["pdrv_uw"] == pytest.approx(prediction["pdrv_uw"], rel=1e-4)


def tool_conductance(vph, vdd):
    sizing = json.loads((BUILD / "size" / "tree_pump.json").read_text())
    corner = record.load_corners(["tt"], BUILD / "fit")[0]
    moved = vamodel._moved(corner, vph, vdd)
    return 1e-3 / evaluate(record.design_of(sizing), moved, sizing["wiring"]["terms"])["r_fsl_kohm"]


def test_slopes_of_1_over_r_fsl_against_a_finer_step_of_the_loss_model():
    card = tt_card()
    nominal = tool_conductance(0.4, 1.2)
    assert card["gph"] == pytest.approx((tool_conductance(0.41, 1.2) - tool_conductance(0.39, 1.2)) / 0.02 / nominal, rel=0.1)
    assert card["gdrv"] == pytest.approx((tool_conductance(0.4, 1.21) - tool_conductance(0.4, 1.19)) / 0.02 / nominal, rel=0.1)
    assert card["gph"] < 0 < card["gdrv"]


def test_linear_conductance_along_the_check_axes_at_tt():
    # the sum of six resistances is not linear in the bias; along the axes the card departs from the tool by up
    # to 11.5% (V_o 1.1 V), while a swapped slope departs by 50% or more
    card = tt_card()
    for vph, vdd in ((0.35, 1.2), (0.45, 1.2), (0.4, 1.1), (0.4, 1.3)):
        linear = card["rfsl"] / (1 + card["gph"] * (vph - 0.4) + card["gdrv"] * (vdd - 1.2))
        assert linear == pytest.approx(1 / tool_conductance(vph, vdd), rel=0.12)


def test_model_runs_backwards_at_a_quarter_volt(tmp_path):
    found = one_point(tmp_path, ("dim", 0.25, 1.2, 5e6))
    assert found["iout_ua"] < 0


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(vamodel.ModelError, match="missing"):
        one_point(tmp_path, ("nominal", 0.4, 1.2, 5e6), osdi=tmp_path / "none.osdi")


def test_failed_compile_fails(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text(vamodel.SOURCE.read_text().replace("iout = ((stages + 1)", "iout = ((stages + 1", 1))
    (tmp_path / "broken.osdi").write_text("left from an earlier build")
    with pytest.raises(vamodel.ModelError, match="could not compile"):
        vamodel.compile_model(source, tmp_path / "broken.osdi")
    assert not (tmp_path / "broken.osdi").exists()


def test_compiled_source_runs(tmp_path):
    osdi = vamodel.compile_model(vamodel.SOURCE, tmp_path / "fresh.osdi")
    found = one_point(tmp_path, ("nominal", 0.4, 1.2, 5e6), osdi=osdi)
    assert found["iout_ua"] > 0


def test_a_card_without_its_values_stops_the_model(tmp_path):
    library = tmp_path / "bare.spice"
    library.write_text(".lib tt\n.model tree_pump tree_pump stages=3\n.endl tt\n")
    with pytest.raises(vamodel.ModelError):
        one_point(tmp_path, ("nominal", 0.4, 1.2, 5e6), library=library)


def test_garbled_or_missing_figures_fail():
    points = [("nominal", 0.4, 1.2, 5e6)]
    good = "nominal_iout_ua = 1.79e+01\nnominal_pin_uw = 2.98e+01\nnominal_pdrv_uw = 2.77e+00\n"
    assert vamodel.read_points(good, points)["nominal"]["iout_ua"] == pytest.approx(17.9)
    for log in (good.replace("1.79e+01", "nan"), good.replace("nominal_pdrv_uw = 2.77e+00\n", ""),
                good + "nominal_pin_uw = 1.0\n", ""):
        with pytest.raises(vamodel.ModelError):
            vamodel.read_points(log, points)


def test_garbled_card_fails():
    text = CARDS.read_text()
    for garbled in (text.replace("rfsl=", "rfls="), text.replace(".lib tt\n", ".lib typical\n"),
                    text.replace("stages=3", "stages=three")):
        with pytest.raises(vamodel.ModelError):
            vamodel.read_card(garbled, "tt")


def test_library_round_trip():
    cards = {"tt": tt_card()}
    assert vamodel.read_card(vamodel.library(cards, "record", "fits"), "tt") == pytest.approx(cards["tt"], rel=1e-5)
    with pytest.raises(vamodel.ModelError, match="lacks"):
        vamodel.card({name: 1.0 for name in vamodel.NAMES if name != "cdrv"})


def test_cards_from_a_record_that_the_fits_did_not_give_fail():
    sizing = json.loads((BUILD / "size" / "tree_pump.json").read_text())
    corner = record.load_corners(["tt"], BUILD / "fit")[0]
    sizing["predictions"]["tt"]["iout_ua"] *= 1.01
    with pytest.raises(vamodel.ModelError, match="size again"):
        vamodel.parameters(sizing, corner)
    del sizing["predictions"]["tt"]
    with pytest.raises(vamodel.ModelError, match="no prediction"):
        vamodel.parameters(sizing, corner)


def test_committed_cards_are_the_built_ones():
    assert (ROOT / "va" / "tree_pump.spice").read_text() == CARDS.read_text()


def errors_of(model_iout, transistor_iout):
    points = [("nominal", 0.4, 1.2, 5e6), ("f_10m", 0.4, 1.2, 1e7)]
    model = {name: {"iout_ua": value, "pin_uw": 30.0, "pdrv_uw": 3.0} for name, value in zip(("nominal", "f_10m"), model_iout)}
    tran = {name: {"iout_ua": value, "pin_uw": 30.0, "pdrv_uw": 3.0} for name, value in zip(("nominal", "f_10m"), transistor_iout)}
    return vamodel.errors(model, tran, points)


def test_errors_are_absolute_and_relative_to_the_transistors():
    found = errors_of((9.0, 22.0), (10.0, 20.0))
    assert found["nominal"]["iout_ua"] == pytest.approx(10.0)
    assert found["f_10m"]["iout_ua"] == pytest.approx(10.0)
    # just past a tenth: 11.01 against 10 reads 10.1%, not 9.2% as against the model would
    assert errors_of((11.01, 20.0), (10.0, 20.0))["nominal"]["iout_ua"] == pytest.approx(10.1)


def test_worst_point_in_both_orders():
    first = vamodel.worst(errors_of((9.0, 21.0), (10.0, 20.0)))
    second = vamodel.worst(errors_of((10.5, 24.0), (10.0, 20.0)))
    assert first["iout_ua"] == (pytest.approx(10.0), "nominal")
    assert second["iout_ua"] == (pytest.approx(20.0), "f_10m")


def test_a_zero_transistor_figure_has_no_error():
    with pytest.raises(vamodel.ModelError):
        errors_of((9.0, 20.0), (0.0, 20.0))
    with pytest.raises(vamodel.ModelError):
        vamodel.worst({})


def test_header_bias_is_replaced_once():
    header = "* tt\n.param vdd=1.2\n.param vph=0.4\n.param fclk=5000000.0\n"
    moved = vamodel.at_bias(header, 0.35, 1.1, 2.5e6)
    assert ".param vph=0.35" in moved and ".param vdd=1.1" in moved and ".param fclk=2.5e+06" in moved
    with pytest.raises(vamodel.ModelError):
        vamodel.at_bias(header + ".param vph=0.4\n", 0.35, 1.2, 5e6)
    with pytest.raises(vamodel.ModelError):
        vamodel.at_bias(header.replace(".param fclk=5000000.0\n", ""), 0.35, 1.2, 5e6)


def test_transistor_deck_measures_under_the_point_name():
    deck = vamodel.transistor_deck("header.spice", "netlist.spice", "vo_1p3")
    for figure in vamodel.FIGURES:
        assert f".meas tran vo_1p3_{figure} " in deck


def test_points_cover_each_axis_at_tt():
    tt = spec.corner("tt", LIMITS)
    nominal = vamodel.POINTS[0]
    assert nominal[1:] == (tt.vph, tt.vdd, tt.fclk)
    assert sorted({point[1] for point in vamodel.POINTS[:-1]}) == [0.35, 0.4, 0.45]
    assert sorted({point[2] for point in vamodel.POINTS[:-1]}) == [1.1, 1.2, 1.3]
    assert sorted({point[3] for point in vamodel.POINTS[:-1]}) == [2.5e6, 5e6, 10e6]
    assert vamodel.POINTS[-1][1] == 0.25

