import pytest

from rudder import oscpump, spec

# a hand-made clock: rises at 0.5, 1.5, 3.5, 4, 6 and 7 us, periods of 1, 2, 0.5, 2 and 1 us, each high for
# 0.25 us, edges 10 ns long
RISES = [0.5, 1.5, 3.5, 4.0, 6.0, 7.0]
EDGE = 0.01


def clock(stop=7.5):
    times, levels = [0.0], [0.0]
    for rise in RISES:
        for moment, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.2),
                              (rise + 0.25 - EDGE / 2, 1.2), (rise + 0.25 + EDGE / 2, 0.0)):
            times.append(moment * 1e-6)
            levels.append(level)
    times.append(stop * 1e-6)
    levels.append(0.0)
    return times, levels


def waveform(currents):
    times, levels = clock()
    table = {"time": times, "v(clk)": levels}
    table.update({name: [value] * len(times) for name, value in currents.items()})
    return table


CURRENTS = {"i(vo)": 18e-6, "i(vph)": -75e-6, "i(vdrv)": -2e-6, "i(vosc)": -1e-6, "i(vphosc)": -0.4e-6}


def test_edges_and_window_of_unequal_periods():
    times, levels = clock()
    rises = oscpump.rising_edges(times, levels, 0.6)
    assert [rise * 1e6 for rise in rises] == pytest.approx(RISES)
    # the last two whole periods, 2 and 1 us long
    assert [edge * 1e6 for edge in oscpump.window(rises, 3.9e-6, 2)] == pytest.approx([4.0, 6.0, 7.0])
    # a start after the window's first edge leaves the run too short, as do too few rises
    with pytest.raises(oscpump.OscPumpError, match="too short"):
        oscpump.window(rises, 4.1e-6, 2)
    with pytest.raises(oscpump.OscPumpError, match="too few"):
        oscpump.window(rises, 0.0, 6)
    _, falls = oscpump.oscstudy.crossings(times, levels, 0.6)
    # 0.25 us high in each of 3 us
    assert oscpump.duty(oscpump.window(rises, 0.0, 2), falls) == pytest.approx(0.5 / 3)


def test_mean_weights_each_period_by_its_length():
    # 1 A over the 2 us period and 4 A over the 1 us one: 2 A, where a mean of the two periods would give 2.5
    times = [4.0, 5.999999, 6.0, 7.0]
    values = [1.0, 1.0, 4.0, 4.0]
    assert oscpump.mean(times, values, 4.0, 7.0) == pytest.approx(2.0, rel=1e-5)
    # a ramp between samples, its ends interpolated: the mean of t over 1.25 to 2.75 is 2
    assert oscpump.mean([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 1.25, 2.75) == pytest.approx(2.0)
    with pytest.raises(oscpump.OscPumpError, match="does not lie"):
        oscpump.mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


def test_efficiencies_by_hand():
    # P_out 18 uA * 1.2 V = 21.6 uW, P_drv 2 uA * 1.2 V = 2.4 uW, P_in 75 uA * 0.4 V = 30 uW: (21.6 - 2.4) / 30
    assert oscpump.efficiency(18e-6, 30e-6, 2.4e-6, 1.2) == pytest.approx(64.0)
    # with the oscillator's 1.2 uW from V_o and 0.16 uW from V_ph: (21.6 - 2.4 - 1.2) / 30.16
    assert oscpump.system_efficiency(18e-6, 30e-6, 2.4e-6, 1.2e-6, 0.16e-6, 1.2) == pytest.approx(59.6817, abs=1e-4)
    # tran.sp's own figure from signoff's tt log: 18.75605 uA, 31.24909 uW in, 2.808937 uW to the drivers
    assert oscpump.efficiency(18.75605e-6, 31.24909e-6, 2.808937e-6, 1.2) == pytest.approx(63.0365, abs=1e-4)
    with pytest.raises(oscpump.OscPumpError, match="not positive"):
        oscpump.efficiency(18e-6, 0.0, 2.4e-6, 1.2)


def test_figures_of_a_hand_made_run():
    found = oscpump.figures(waveform(CURRENTS), 1.2, 0.4, 3.9e-6, count=2)
    assert found["iout_a"] == pytest.approx(18e-6)
    assert found["pin_w"] == pytest.approx(30e-6)
    assert found["posc_w"] == pytest.approx(1.2e-6)
    assert found["posc_ph_w"] == pytest.approx(0.16e-6)
    assert found["eff_pct"] == pytest.approx(64.0)
    assert found["system_pct"] == pytest.approx(59.6817, abs=1e-4)
    # two periods in 3 us
    assert found["fclk_hz"] == pytest.approx(2 / 3e-6)
    assert found["duty_pct"] == pytest.approx(100 * 0.5 / 3)
    assert found["settle_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("late, sign", [(1.01, 1), (0.99, -1)])
def test_settling_against_the_block_before_in_both_orders(late, sign):
    # I_out steps at 4 us from 18 uA to 18 uA times late, so the window (4 to 7 us) and the block before it
    # (1.5 to 4 us) differ by 1 - 1/late
    table = waveform(CURRENTS)
    table["i(vo)"] = [18e-6 * (late if moment >= 4e-6 else 1.0) for moment in table["time"]]
    found = oscpump.figures(table, 1.2, 0.4, 3.9e-6, count=2)
    assert found["settle_pct"] == pytest.approx(100 * (1 - 1 / late), rel=1e-3)
    assert sign * found["settle_pct"] > 0
    with pytest.raises(oscpump.OscPumpError, match="not settled"):
        oscpump.settled(found)


def test_settling_bound_just_inside_and_past():
    assert oscpump.settled({"settle_pct": -0.1})
    with pytest.raises(oscpump.OscPumpError, match="not settled"):
        oscpump.settled({"settle_pct": 0.1001})
    with pytest.raises(oscpump.OscPumpError, match="not settled"):
        oscpump.settled({"settle_pct": -0.1001})


def test_figures_refuse_a_pump_that_delivers_nothing():
    with pytest.raises(oscpump.OscPumpError, match="delivers"):
        oscpump.figures(waveform(dict(CURRENTS, **{"i(vo)": -1e-9})), 1.2, 0.4, 3.9e-6, count=2)


LOG = """
iout_ua             =  1.875605e+01 from=  1.400000e-06 to=  1.600000e-06
pin_uw              =  3.124909e+01 from=  1.400000e-06 to=  1.600000e-06
pout_uw             =  2.25073e+01
pdrv_uw             =  2.808937e+00 from=  1.400000e-06 to=  1.600000e-06
eff_pct             =  6.30365e+01
"""
BENCH = ".param vdd=1.2\n.param fclk=5000000.0\n.tran 200p {tstop}\n.param fclk=5000000.0\n"


def write_run(folder, log=LOG, bench=BENCH):
    folder.mkdir()
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text(bench)
    return folder


def test_signed_figures_from_a_log(tmp_path):
    found = oscpump.signed(write_run(tmp_path / "tt"))
    assert found["eff_pct"] == pytest.approx(63.0365)
    assert found["fclk_hz"] == 5e6


@pytest.mark.parametrize("log", [LOG.replace("6.30365e+01", "nan"), LOG.replace("pin_uw", "pin_w"),
                                 LOG + "eff_pct = 61.0\n", ""])
def test_signed_figures_refuse_a_garbled_log(tmp_path, log):
    with pytest.raises(oscpump.OscPumpError, match="run.log"):
        oscpump.signed(write_run(tmp_path / "tt", log=log))


def test_signed_figures_refuse_a_missing_log_or_an_unclear_rate(tmp_path):
    with pytest.raises(oscpump.OscPumpError, match="cannot read"):
        oscpump.signed(tmp_path / "none")
    with pytest.raises(oscpump.OscPumpError, match="2 ways"):
        oscpump.signed(write_run(tmp_path / "tt", bench=BENCH + ".param fclk=4e6\n"))


def test_system_deck_keeps_every_supply_apart_and_holds_the_code():
    text = oscpump.system_deck("pump.spice", "osc.spice", 5, 1.2, 0.4, 12e-6)
    assert "Xpump vph vo vdrv clk 0 tree_pump" in text
    assert "Xosc vphosc vosc 0 t0 t1 t2 clk relax_osc" in text
    assert "Vo vo 0 1.2" in text and "Vosc vosc 0 pwl(0 0 1u 1.2)" in text and "Vphosc vphosc 0 pwl(0 0 1u 0.4)" in text
    # code 5 is bits 0 and 2
    assert "Vt0 t0 0 1.2" in text and "Vt1 t1 0 0" in text and "Vt2 t2 0 1.2" in text
    assert "uic" not in text and "Cload" not in text
    assert oscpump.stop_time(5e6) == pytest.approx(10e-6 + 1.25 * 9 / 5e6)


def test_ideal_clock_is_averaged_over_the_last_of_three_blocks(monkeypatch):
    corner = spec.Corner("tt", "tt", 1.2, 27, params={"vph": 0.4, "fclk": 4.9e6})
    text = oscpump.long_tran("pump.spice", corner)
    assert ".param periods = 24" in text and ".param tstart = {(periods - 8)/fclk}" in text
    assert "from={tstart - 8/fclk} to={tstart}" in text
    assert "floor(" not in text and ".ic v(xpump.c1b)={vph}" in text and "fclk = 4.9e+06" in text
    monkeypatch.setattr(oscpump.deck, "tran_lines", lambda: [".param tstop = {periods/fclk}"])
    with pytest.raises(oscpump.OscPumpError, match="0 and 0 times"):
        oscpump.long_tran("pump.spice", corner)
