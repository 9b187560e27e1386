from pathlib import Path

import pytest

from rudder import deck as tran_deck, fringe, spec, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pump.limits.toml"
PAIRS = [("c1t", "c1b"), ("c2t", "c2b")]
TEXT = """X1 c1t__label3xt1 c1b__label4xt0 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C1 c1b__label4xt0 c1t__label3xt10 6e-14
C2 c1t__label3xt16 c1b__label4xt1 4e-14
C3 c2t c2b 2.5e-13
C4 c1t VSS 1e-13
C5 c1t c2b 3e-15
"""


def test_strip_takes_out_only_the_capacitors_between_the_plates_of_a_pair():
    # either node order and every rc piece count as the pair
    text, removed = fringe.strip(TEXT, PAIRS)
    assert removed == {("c1t", "c1b"): pytest.approx(1e-13), ("c2t", "c2b"): pytest.approx(2.5e-13)}
    assert [line.split()[0] for line in text.splitlines()] == ["X1", "C4", "C5"]


def test_a_pair_without_a_capacitor_or_a_garbled_one_is_refused():
    with pytest.raises(fringe.FringeError, match="c3t-c3b"):
        fringe.strip(TEXT, PAIRS + [("c3t", "c3b")])
    with pytest.raises(spice.SimulationError, match="unreadable capacitor"):
        fringe.strip(TEXT.replace("2.5e-13", "2.5e-1x3"), PAIRS)


def test_missing_netlist_or_garbled_run_fails(monkeypatch, tmp_path):
    corner = spec.corner("ss_cold", LIMITS)
    with pytest.raises(fringe.FringeError, match="cannot read"):
        fringe.run(tmp_path / "none.spice", corner, tmp_path / "run")
    (tmp_path / "pump.spice").write_text(TEXT.replace("c1t", "c3t").replace("c1b", "c3b") + TEXT)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "iout_ua = 8.1\npin_uw = 13.7\npdrv_uw = 2.6\n")
    with pytest.raises(spice.SimulationError, match="eff_pct appears 0 times"):
        fringe.run(tmp_path / "pump.spice", corner, tmp_path / "run")


def test_deck_is_the_tran_bench_at_the_corner():
    corner = spec.corner("ss_cold", LIMITS)
    deck = tran_deck.tran("x.spice", corner).splitlines()
    assert deck[0] == ".param vdd = 1.2 vph = 0.4 fclk = 5e+06"
    assert any(line.startswith(".meas tran iout_ua avg") for line in deck)
    assert any(line.startswith(".ic v(xpump.c1b)") for line in deck)
