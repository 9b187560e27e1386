import json
import math
from pathlib import Path

import pytest

from rudder import loss, record, spec
from test_pump import FEASIBLE, hand_corner

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pump.limits.toml"
BUILD = ROOT / "build"
GATE_MV = 20.0
SHUNT_PCT = 25.0


def shunt_corner():
    """The hand corner whose nfet leaks 1 pA/um at V_gs 0 and 1 uA/um at 0.5 V, V_sb 0 and V_ds 0.4 V."""
    corner = hand_corner()
    corner.fit["devices"]["nfet_01v8_lvt"]["leakage"]["per_um"]["0,0.4"] = [1e-12, 1e-6]
    return corner


def test_phase_a_shunt_against_hand_calculation():
    # S6 at V_gs = V_ds = 0.4 V from a grounded source: the log-linear table gives 1e-12·1e6^0.8 A per um
    corner = shunt_corner()
    design = loss.Design(FEASIBLE, 24, 10.0)
    width = design.width("S6")
    result = loss.evaluate(design, corner)
    assert result["shunt_ua"] == pytest.approx(1e6 * width * 1e-12 * 1e6 ** 0.8)
    # it is paid at V_ph for half a period, so the efficiency without it is (P_out − P_drv)/(P_in − that)
    paid = 0.5 * 0.4 * result["shunt_ua"]
    unshunted = (result["pout_uw"] - result["pdrv_uw"]) / (result["pin_uw"] - paid)
    assert result["shunt_pts"] == pytest.approx(100 * unshunted - result["eff_pct"])
    assert result["shunt_pts"] > 0


def test_a_wider_s6_shunts_more_in_proportion():
    corner = shunt_corner()
    narrow = loss.evaluate(loss.Design(FEASIBLE, 24, 10.0), corner)["shunt_ua"]
    wide = loss.evaluate(loss.Design(dict(FEASIBLE, mid=2 * FEASIBLE["mid"]), 24, 10.0), corner)["shunt_ua"]
    assert wide == pytest.approx(2 * narrow)


def built(path):
    if not path.is_file():
        raise AssertionError(f"{path} is missing; run make pump")
    return path


@pytest.mark.parametrize("gate", ["g2", "g6"])
def test_predicted_gate_level_within_20_mv_of_tran_at_ss_cold(gate):
    # the check run of make pump: tran on the final layout's extraction at ss, -20 C
    check = json.loads(built(BUILD / "size" / "check.json").read_text())
    entry = check["gates"][gate]
    assert math.isfinite(entry["error_mv"])
    assert abs(entry["error_mv"]) <= GATE_MV, entry


def test_phase_a_shunt_against_an_operating_point_at_ff_hot(tmp_path):
    # CLK held high on the extraction: V_ph's current is the shunt through S5, S6 and S9 and a few nA besides
    sizing = json.loads(built(BUILD / "size" / "tree_pump.json").read_text())
    bias = spec.corner("ff_hot", LIMITS)
    found = record.shunt_check(sizing["predictions"]["ff_hot"], bias, built(BUILD / "extracted" / "tree_pump.spice"), tmp_path)
    assert abs(found["error_pct"]) <= SHUNT_PCT, found
