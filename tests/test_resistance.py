from pathlib import Path

import pytest

from rudder import resistance

CASES = Path(__file__).resolve().parent / "cases" / "resistance"


def test_three_resistors_against_a_hand_solution():
    # label n, 100 ohm to a, 200 ohm from a to b, 300 ohm from n to b:
    # to a alone 100 || 500, to b alone 300 || 300, to a and b shorted 100 || 300
    table = resistance.switch_table(CASES / "three.spice", {"S1": "gS1"})
    largest, together = table["S1"][("ds", "n")]
    assert largest == pytest.approx(150.0, rel=1e-9)
    assert together == pytest.approx(75.0, rel=1e-9)
    low, high = resistance.net_table(CASES / "three.spice")["n"]["ds"]
    assert (low, high) == (pytest.approx(500 / 6, rel=1e-9), pytest.approx(150.0, rel=1e-9))


def test_the_largest_finger_in_either_order():
    forward = resistance.switch_table(CASES / "three.spice", {"S1": "gS1"})
    backward = resistance.switch_table(CASES / "reversed.spice", {"S1": "gS1"})
    assert forward["S1"][("ds", "n")] == pytest.approx(backward["S1"][("ds", "n")], rel=1e-12)


def test_a_garbled_resistor_fails():
    with pytest.raises(resistance.ResistanceError, match="line 6 is not a resistor"):
        resistance.switch_table(CASES / "garbled.spice", {"S1": "gS1"})


def test_an_unknown_line_fails(tmp_path):
    text = (CASES / "three.spice").read_text().replace(".ends", "Q0 n__a VSS VSS npn\n.ends")
    (tmp_path / "q.spice").write_text(text)
    with pytest.raises(resistance.ResistanceError, match="garbled"):
        resistance.net_table(tmp_path / "q.spice")


def test_a_finger_cut_off_from_its_label_fails():
    with pytest.raises(resistance.ResistanceError, match="n__c is not joined to the label of n"):
        resistance.switch_table(CASES / "open.spice", {"S1": "gS1"})


def test_a_missing_netlist_or_switch_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError, match="no extracted netlist"):
        resistance.switch_table(tmp_path / "none.spice", {"S1": "gS1"})
    with pytest.raises(resistance.ResistanceError, match="no fingers of S2"):
        resistance.switch_table(CASES / "three.spice", {"S1": "gS1", "S2": "g2"})


def test_pieces_belong_to_their_net():
    assert resistance.net_of("c1t__label2xt28") == "c1t"
    assert resistance.net_of("VSS") == "vss"


def test_plates_at_once_against_the_hand_solution(tmp_path):
    text = (CASES / "three.spice").read_text().replace(
        ".ends", "X2 n__a m sky130_fd_pr__cap_mim_m3_1 w=20 l=20\nX3 n__b m sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n.ends")
    (tmp_path / "plates.spice").write_text(text)
    assert resistance.plate_table(tmp_path / "plates.spice")["n"] == pytest.approx(75.0, rel=1e-9)
