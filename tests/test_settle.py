import pytest

from rudder import settle, spec


def corner():
    return spec.Corner("tt", "tt", 1.2, 27, params={"vph": 0.4, "fclk": 5e6})


def test_deck_measures_every_period_of_every_rail_and_drops_the_bench_window():
    text = settle.deck("x.spice", corner(), 4)
    meas = [line for line in text.splitlines() if line.startswith(".meas")]
    assert len(meas) == 4 * 3
    assert ".meas tran iout_3 avg i(vo) from={3/fclk} to={4/fclk}" in meas
    assert ".tran 200p {4/fclk}" in text and text.count(".tran ") == 1
    assert "tstart" not in text and "periods" not in text
    # the bench's start state and sources stay
    assert ".ic v(xpump.c1b)={vph}" in text and "Vdrv vdrv 0 {vdd}" in text
    with pytest.raises(settle.SettleError, match="nothing to settle"):
        settle.deck("x.spice", corner(), 1)


def test_departures_against_a_hand_sum():
    # reference (1 + 1 + 1) / 3 = 1; a rail that supplies (negative) departs by the same sign of its size
    assert settle.errors([1.1, 0.99, 1.0, 1.0, 1.0], 3) == pytest.approx([10, -1])
    assert settle.errors([-1.1, -0.99, -1.0, -1.0, -1.0], 3) == pytest.approx([-10, 1])
    with pytest.raises(settle.SettleError, match="do not hold"):
        settle.errors([1.0, 1.0], 2)
    with pytest.raises(settle.SettleError, match="zero"):
        settle.errors([1.0, 0.0], 1)


def test_window_against_a_hand_sum():
    # periods 1 and 2 average 1.03 against a reference of 1: +3 %
    series = [1.5, 1.04, 1.02, 1.0, 1.0]
    assert settle.window_error(series, 1, 2, 2) == pytest.approx(3.0)
    with pytest.raises(settle.SettleError, match="does not end before"):
        settle.window_error(series, 2, 2, 2)
    assert settle.average(series, 1, 2) == pytest.approx(1.03)
    assert settle.reference(series, 2) == pytest.approx(1.0)
    with pytest.raises(settle.SettleError, match="does not lie in"):
        settle.average(series, 4, 2)


def test_settled_is_the_first_period_after_the_last_excursion_in_either_order():
    # an excursion late in the run outranks an early quiet stretch
    assert settle.settled([0.5, 0.05, 0.2, 0.05, 0.02], 0.1) == 3
    assert settle.settled([0.5, 0.2, 0.05, 0.05, 0.02], 0.1) == 2
    # just past the bound is out, on it is in
    assert settle.settled([0.101, 0.1], 0.1) == 1
    assert settle.settled([0.3, 0.2], 0.1) is None


def test_missing_measure_fails():
    values = {f"{name}_{k}": 1.0 for k in range(3) for name in settle.RAILS}
    assert settle.per_period(values, 3)["idrv"] == [1.0, 1.0, 1.0]
    del values["iph_2"]
    with pytest.raises(settle.SettleError, match="iph_2"):
        settle.per_period(values, 3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="no netlist"):
        settle.run(tmp_path / "none.spice", corner(), 3, tmp_path / "run")


def test_deck_from_rest_drops_only_the_start_state():
    text = settle.deck("x.spice", corner(), 4, rest=True)
    assert ".ic " not in text.lower()
    assert "Vdrv vdrv 0 {vdd}" in text and ".tran 200p {4/fclk}" in text
    assert text.replace("\n", "") == "".join(line for line in settle.deck("x.spice", corner(), 4).splitlines()
                                              if not line.startswith(".ic "))


def test_deck_from_rest_without_a_start_state_to_drop_fails(monkeypatch):
    lines = [line for line in settle.tran_deck.tran_lines() if not line.startswith(".ic ")]
    monkeypatch.setattr(settle.tran_deck, "tran_lines", lambda: lines)
    with pytest.raises(settle.SettleError, match="no start state to drop"):
        settle.deck("x.spice", corner(), 4, rest=True)
