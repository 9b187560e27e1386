from pathlib import Path

import pytest

from rudder import cli, resistance

CASES = Path(__file__).resolve().parent / "cases" / "resistance"


def test_three_resistors_against_a_hand_solution():
    # label n, 100 ohm to a, 200 ohm from a to b, 300 ohm from n to b:
    # to a alone 100 || 500, to b alone 300 || 300, to a and b shorted 100 || 300
    table = resistance.switch_table(CASES / "three.spice", {"S1": "gS1"})
    largest, together = table["S1"][("ds", "n")]
    assert largest == pytest.approx(150.0, rel=1e-9)
    assert together == pytest.approx(75.0, rel=1e-9)


def read(name):
    resistors, _terminals = resistance.parse((CASES / f"{name}.spice").read_text())
    return resistors, "n", ["n__a", "n__b"]


def test_the_largest_finger_in_either_order():
    # three.spice puts n__b 150 ohm out and n__a 83.3; swapped.spice puts n__a 150 ohm out and n__b 83.3,
    # so a pick of the first or the last finger reads 83.3 ohm in one of the two
    names = ("three", "reversed", "swapped")
    solved = {name: resistance.switch_table(CASES / f"{name}.spice", {"S1": "gS1"})["S1"][("ds", "n")] for name in names}
    for name in names:
        assert solved[name] == (pytest.approx(150.0, rel=1e-9), pytest.approx(75.0, rel=1e-9)), name
    alone = {name: resistance.solve(*read(name)) for name in ("three", "swapped")}
    assert alone["three"] == {"n__a": pytest.approx(500 / 6, rel=1e-9), "n__b": pytest.approx(150.0, rel=1e-9)}
    assert alone["swapped"] == {"n__a": pytest.approx(150.0, rel=1e-9), "n__b": pytest.approx(500 / 6, rel=1e-9)}


def test_a_garbled_resistor_fails():
    with pytest.raises(resistance.ResistanceError, match="line 6 is not a resistor"):
        resistance.switch_table(CASES / "garbled.spice", {"S1": "gS1"})


def test_an_unknown_line_fails(tmp_path):
    text = (CASES / "three.spice").read_text().replace(".ends", "Q0 n__a VSS VSS npn\n.ends")
    (tmp_path / "q.spice").write_text(text)
    with pytest.raises(resistance.ResistanceError, match="garbled"):
        resistance.switch_table(tmp_path / "q.spice", {"S1": "gS1"})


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


def test_rudder_resistance_reads_the_extraction_that_make_writes(monkeypatch, capsys):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    assert cli.main(["resistance"]) == 0
    assert "S10" in capsys.readouterr().out
