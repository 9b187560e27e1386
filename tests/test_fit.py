import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from rudder import circuits, cli, energy, fit, spec, spice
from rudder.kit import ParameterError, diffusion

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FITS = ROOT / "build" / "fit"
CORNERS = [corner.name for corner in spec.corners(ROOT / "signoff" / "pump.limits.toml")]


def synthetic(k=1e-3, vth0=0.505, body=0.1, top=1.6):
    vgs, vds, vsb = np.meshgrid(np.arange(0, top + 1e-9, 0.01), fit.DRAIN_BIAS, fit.BODY_BIAS, indexing="ij")
    vgs, vds, vsb = vgs.ravel(), vds.ravel(), vsb.ravel()
    overdrive = vgs - vth0 - body * vsb - vds / 2
    # square law in triode above threshold, a weak exponential tail below it
    current = np.where(overdrive > 0.05, k * overdrive * vds, k * 0.05 * vds * np.exp((overdrive - 0.05) / 0.05))
    return vgs, vds, vsb, current


def test_triode_fit_recovers_known_constants():
    result = fit.fit_triode(*synthetic(), top=1.6)
    assert result["k"] == pytest.approx(1e-3, rel=1e-6)
    assert result["vth0"] == pytest.approx(0.505, abs=1e-6)
    assert result["body"] == pytest.approx(0.1, abs=1e-6)
    assert abs(result["max_pct"]) < 1e-6


def test_fit_region_starts_at_the_overdrive_limit():
    vgs, vds, vsb, current = synthetic()
    result = fit.fit_triode(vgs, vds, vsb, current, top=1.6)
    # V_th + 0.2 V is 0.705, 0.745 and 0.785 V at V_sb = 0, 0.4 and 0.8 V, so the 10 mV sweep to 1.6 V
    # keeps 90, 86 and 82 points at each of three drain biases
    assert result["points"] == 3 * (90 + 86 + 82)


def test_fit_refuses_a_region_one_point_short():
    vgs, vds, vsb, current = synthetic()
    # at V_sb = 0.8 V the region starts at 0.79 V: a top of 0.885 V leaves 10 points there, 0.875 V leaves 9
    assert fit.fit_triode(vgs, vds, vsb, current, top=0.885)["points"] > 0
    with pytest.raises(fit.FitError, match="fewer than 10 points lie in the fit region at V_sb = 0.8 V, V_ds = 0.02 V"):
        fit.fit_triode(vgs, vds, vsb, current, top=0.875)


def test_fit_refuses_a_reversed_current():
    vgs, vds, vsb, current = synthetic()
    with pytest.raises(fit.FitError):
        fit.fit_triode(vgs, vds, vsb, -current, top=1.6)


def test_fit_refuses_empty_or_unequal_data():
    with pytest.raises(fit.FitError, match="empty or of unequal"):
        fit.fit_triode([], [], [], [], top=1.6)
    with pytest.raises(fit.FitError, match="empty or of unequal"):
        fit.fit_triode([1.0, 1.1], [0.02], [0.0, 0.0], [1e-6, 2e-6], top=1.6)


@pytest.mark.parametrize("errors, expected", [([0.01, -0.05, 0.03], -0.05), ([-0.01, 0.05, -0.03], 0.05),
                                              ([0.02, -0.01], 0.02), ([-0.01, 0.02], 0.02)])
def test_worst_error_keeps_its_sign_in_either_order(errors, expected):
    assert fit.worst(errors) == expected


def test_threshold_guess_follows_the_steepest_point_in_either_order():
    vgs = np.arange(0, 1.0, 0.01)
    early = np.clip(vgs - 0.3, 0, None) * 1e-3
    late = np.clip(vgs - 0.6, 0, None) * 1e-3
    assert fit.threshold_guess(vgs, early, 0.0) == pytest.approx(0.3, abs=0.011)
    assert fit.threshold_guess(vgs, late, 0.0) == pytest.approx(0.6, abs=0.011)


def test_diffusion_against_hand_count():
    # three 0.42 um fingers: 0.31 um regions, the two inner ones split between their neighbours
    fingers = diffusion({"device": "nfet_01v8_lvt", "w": 0.42, "nf": 3})
    assert fingers[0] == pytest.approx({"as": 0.31 * 0.42, "ad": 0.31 * 0.42 / 2, "ps": 2 * (0.31 + 0.42), "pd": 0.31 + 0.42})
    assert fingers[1] == pytest.approx({"as": 0.31 * 0.42 / 2, "ad": 0.31 * 0.42 / 2, "ps": 0.31 + 0.42, "pd": 0.31 + 0.42})
    assert fingers[2]["ad"] == pytest.approx(0.31 * 0.42)


@pytest.mark.parametrize("name, words", [("triode_garbled.txt", "line 4 is garbled"),
                                         ("triode_truncated.txt", "line 4 is garbled"),
                                         ("triode_wrong_header.txt", "does not start with the columns")])
def test_garbled_or_truncated_ngspice_output_fails(name, words):
    with pytest.raises(spice.SimulationError, match=words):
        spice.table(CASES / "fit" / name, ["v-sweep", "i(vd)"], 3)


def test_short_ngspice_output_fails(tmp_path):
    lines = (CASES / "fit" / "triode_garbled.txt").read_text().splitlines()[:3]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError, match="holds 2 rows where 161 were written"):
        spice.table(tmp_path / "short.txt", ["v-sweep", "i(vd)"], 161)


@pytest.mark.parametrize("name", ["log_failed_measure.txt", "log_double_measure.txt"])
def test_failed_or_doubled_measure_fails(name):
    with pytest.raises(spice.SimulationError, match="qgate"):
        spice.measures((CASES / "fit" / name).read_text(), ["qgate"])


@pytest.mark.parametrize("name, words", [("garbled.toml", "not valid TOML"), ("no_fclk.toml", "does not set fclk"),
                                         ("bad_process.toml", "process 'typical'"), ("missing.toml", "cannot read")])
def test_missing_or_garbled_specification_fails(name, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.corners(CASES / "spec" / name)


def test_plate_capacitance_against_hand_sum():
    # 2 + 1 fF over two 10 by 10 um units
    assert energy.plate_per_area(CASES / "fit" / "extracted_cfly.spice") == pytest.approx(3e-15 / 200)
    with pytest.raises(energy.EnergyError, match="no MIM area or no BOT to VSS"):
        energy.plate_per_area(CASES / "fit" / "extracted_no_plate.spice")
    with pytest.raises(energy.EnergyError, match="no extracted"):
        energy.plate_per_area(CASES / "fit" / "missing.spice")


def test_chain_sum_against_hand_calculation():
    record = {"stage": 7e-15, "self_per_unit": {"n0": 1.5e-15}, "gate_per_um": {"n0": 1.6e-15}}
    assert energy.chain(record, [1, 3], "n0", 4.0) == pytest.approx(7e-15 + 3 * 1.5e-15 + 4 * 1.6e-15)
    with pytest.raises(ParameterError):
        energy.chain(record, [1, 2.5], "n0", 4.0)
    with pytest.raises(ParameterError):
        energy.chain(record, [1, 3], "nokind", 4.0)


def test_unknown_device_is_refused():
    with pytest.raises(ParameterError, match="no fit for device"):
        fit.deck("nfet_01v8_nokit", spec.corner("tt", ROOT / "signoff" / "pump.limits.toml"))


def run_cli(args, tmp_path, capsys):
    status = cli.main(["fit", "--out", str(tmp_path / "fit"), "--jobs", "1", "--limits",
                       str(ROOT / "signoff" / "pump.limits.toml"), "--extracted", str(CASES / "fit" / "extracted_cfly.spice"),
                       *args])
    written = sorted(path.name for path in (tmp_path / "fit").glob("*.json"))
    return status, capsys.readouterr().err, written


def test_unknown_corner_writes_no_fit(tmp_path, capsys):
    status, error, written = run_cli(["--corner", "nocorner"], tmp_path, capsys)
    assert (status, written) == (2, [])
    assert "corner nocorner is not in" in error


def test_kit_not_on_this_machine_writes_no_fit(tmp_path, capsys):
    status, error, written = run_cli(["--corner", "tt", "--kit", "nokit"], tmp_path, capsys)
    assert (status, written) == (2, [])
    assert "kit nokit is not installed" in error


def test_missing_ngspice_writes_no_fit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, error, written = run_cli(["--corner", "tt"], tmp_path, capsys)
    assert (status, written) == (2, [])
    assert "ngspice is not on PATH" in error


def test_missing_model_file_writes_no_fit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "fit" / "missing_models"))
    status, error, written = run_cli(["--corner", "tt"], tmp_path, capsys)
    assert (status, written) == (2, [])
    assert "the model file" in error and "is missing" in error


def test_ngspice_error_writes_no_fit(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(circuits, "MODEL", "sky130_fd_pr__{}_nokit")
    status, error, written = run_cli(["--corner", "tt"], tmp_path, capsys)
    assert (status, written) == (2, [])
    assert "ngspice failed" in error


def test_garbled_fit_file_is_refused(tmp_path):
    (tmp_path / "tt.json").write_text('{"devices": {"nfet_01v8_lvt": {"mu_cox": 1e-4}')
    with pytest.raises(fit.FitError, match="not valid JSON"):
        fit.load(tmp_path / "tt.json")
    (tmp_path / "tt.json").write_text('{"devices": {"nfet_01v8_lvt": {"mu_cox": 1e-4}}}')
    with pytest.raises(fit.FitError, match="no complete fit"):
        fit.load(tmp_path / "tt.json")


def test_garbled_ngspice_output_writes_no_fit(tmp_path, capsys, monkeypatch):
    real = spice.table
    monkeypatch.setattr(spice, "table", lambda path, columns, rows=None: real(CASES / "fit" / "triode_garbled.txt", columns, rows))
    status, error, written = run_cli(["--corner", "tt"], tmp_path, capsys)
    assert (status, written) == (2, [])
    assert "is garbled" in error


def test_leakage_interpolates_in_log_current():
    # halfway between 1 nA and 100 nA in V_gs is 10 nA; halfway in V_ds between 10 and 30 nA is their geometric mean
    table = {"vgs": [0.0, 0.5], "per_um": {f"{b:g},{d:g}": [1e-9 * scale, 1e-7 * scale]
                                          for b in (0.0, 0.4, 0.8) for d, scale in ((0.4, 1.0), (0.8, 3.0), (1.2, 3.0))}}
    entry = {"leakage": table}
    assert fit.leakage(entry, 2.0, 0.25, 0.4) == pytest.approx(2 * 1e-8)
    assert fit.leakage(entry, 1.0, 0.25, 0.6) == pytest.approx(math.sqrt(3) * 1e-8)
    with pytest.raises(fit.FitError, match="outside the leakage table"):
        fit.leakage(entry, 1.0, 0.55, 0.4)


def local_entry(rows, top=1.6):
    return {"local": {"vgs_max": top, "rows": [dict(row, max_pct=0.0) for row in rows]}}


def test_local_fit_recovers_known_constants():
    vgs, vds, vsb, current = synthetic()
    # the synthetic device follows eq. 5.3 from 50 mV of overdrive, V_ds/2 included, so windows above V_th + 0.1 V are exact
    table = fit.local_table(vgs, vds, vsb, current, lambda body: 0.505 + 0.1 * body + 0.1, 1.6, 1.0)
    for row in table["rows"]:
        assert row["mu_cox"] == pytest.approx([1e-3 * fit.LENGTH] * len(row["vgs"]), rel=1e-6)
        assert row["vth"] == pytest.approx([0.505 + 0.1 * row["vsb"]] * len(row["vgs"]), abs=1e-6)
        assert abs(row["max_pct"]) < 1e-6
    assert fit.r_on({"local": table}, 2.0, 0.9, 0.035, 0.6) == pytest.approx(1 / (1e-3 * 2.0 * (0.9 - 0.565 - 0.0175)))


def test_local_residual_against_a_halved_current():
    # one point at half the current has twice the R_on that the table reads there, -50% less the few points that
    # its windows move towards it; a swapped sense would give +100%
    vgs, vds, vsb, current = synthetic()
    point = int(np.flatnonzero((np.abs(vgs - 1.0) < 1e-6) & (vds == 0.05) & (vsb == 0.4))[0])
    current[point] /= 2
    table = fit.local_table(vgs, vds, vsb, current, lambda body: 0.505 + 0.1 * body + 0.1, 1.6, 1.0)
    assert fit.local_worst(table) == pytest.approx(-50, abs=4)
    assert [abs(row["max_pct"]) < 1 for row in table["rows"]] == [True, False, True]


@pytest.mark.parametrize("low, high", [((1e-4, 0.5), (3e-4, 0.7)), ((3e-4, 0.7), (1e-4, 0.5))])
def test_local_fits_interpolate_in_either_order(low, high):
    # halfway in V_gs between two centres, then halfway in V_sb between two rows: mu_cox 2e-4 and V_th 0.6
    along = local_entry([{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [low[0], high[0]], "vth": [low[1], high[1]]}])
    across = local_entry([{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [low[0]] * 2, "vth": [low[1]] * 2},
                          {"vsb": 0.4, "vgs": [0.8, 1.0], "mu_cox": [high[0]] * 2, "vth": [high[1]] * 2}])
    hand = 1 / (2e-4 * 4 / 0.15 * (0.9 - 0.6 - 0.05))
    assert fit.r_on(along, 4.0, 0.9, 0.1, 0.0) == pytest.approx(hand)
    assert fit.r_on(across, 4.0, 0.9, 0.1, 0.2) == pytest.approx(hand)


def test_channel_resistance_takes_the_source_at_the_body_bias():
    # gate 1.2 V, channel 0.45 V, source 0.4 V: V_gs 0.8 V and V_ds 0.1 V; gate and channel swapped give none
    entry = local_entry([{"vsb": 0.0, "vgs": [0.6, 1.6], "mu_cox": [2e-4] * 2, "vth": [0.5] * 2},
                         {"vsb": 0.8, "vgs": [0.6, 1.6], "mu_cox": [2e-4] * 2, "vth": [0.58] * 2}])
    assert fit.channel_resistance(entry, 4.0, 1.2, 0.45, 0.4) == pytest.approx(1 / (2e-4 * 4 / 0.15 * (0.8 - 0.54 - 0.05)))
    assert fit.channel_resistance(entry, 4.0, 0.45, 1.2, 0.4) == math.inf
    with pytest.raises(fit.FitError, match="below the local threshold"):
        fit.r_on(entry, 4.0, 0.5, 0.05, 0.0)


def test_local_window_one_point_short_is_refused():
    vgs, vds, vsb, current = synthetic()
    at = vsb == 0.0
    # 1.00 to 1.09 V holds 10 points a curve, 1.00 to 1.08 V holds 9
    assert fit.local_fit(vgs[at], vds[at], current[at], 1.0, 1.09) == pytest.approx((1e-3, 0.505), rel=1e-6)
    with pytest.raises(fit.FitError, match="fewer than 10 points lie in the window 1 to 1.08 V at V_ds = 0.02 V"):
        fit.local_fit(vgs[at], vds[at], current[at], 1.0, 1.08)


def test_local_windows_end_where_the_top_leaves_enough_points():
    vgs, vds, vsb, _current = synthetic()
    at = vsb == 0.0
    # a top of 1.6 V leaves 1.51 to 1.6 V, 10 points, to the 1.56 V centre; at 1.59 V that window holds 9
    assert fit.windows(vgs[at], vds[at], 0.6, 1.6)[-1] == pytest.approx((1.56, 1.51, 1.6))
    assert fit.windows(vgs[at], vds[at], 0.6, 1.59)[-1] == pytest.approx((1.54, 1.49, 1.59))
    # the threshold cuts the lowest windows: above 0.595 V the 0.64 V centre keeps 0.60 to 0.69 V, 10 points;
    # above 0.6 V it keeps 9, so the 0.66 V centre comes first
    assert fit.windows(vgs[at], vds[at], 0.595, 1.6)[0] == pytest.approx((0.64, 0.595001, 0.69))
    assert fit.windows(vgs[at], vds[at], 0.6, 1.6)[0] == pytest.approx((0.66, 0.61, 0.71))


def test_local_worst_keeps_its_sign_in_either_order():
    rows = [{"max_pct": -6.0}, {"max_pct": 4.0}]
    assert fit.local_worst({"rows": rows}) == -6.0
    assert fit.local_worst({"rows": rows[::-1]}) == -6.0
    assert fit.local_worst({"rows": [{"max_pct": 6.0}, {"max_pct": -4.0}]}) == 6.0


def test_bias_outside_the_local_fits():
    entry = local_entry([{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4, 3e-4], "vth": [0.5, 0.5]},
                         {"vsb": 0.8, "vgs": [0.9, 1.1], "mu_cox": [1e-4, 3e-4], "vth": [0.6, 0.6]}])
    with pytest.raises(fit.FitError, match="V_sb = 0.85 V lies outside the local fits"):
        fit.r_on(entry, 1.0, 1.0, 0.05, 0.85)
    with pytest.raises(fit.FitError, match="V_sb = -0.05 V lies outside the local fits"):
        fit.r_on(entry, 1.0, 1.0, 0.05, -0.05)
    with pytest.raises(fit.FitError, match="above the local fits' sweep top"):
        fit.r_on(entry, 1.0, 1.61, 0.05, 0.0)
    # under the first centre and over the last, a row holds its end line
    assert fit.r_on(entry, 1.0, 0.7, 0.05, 0.0) == pytest.approx(1 / (1e-4 / 0.15 * (0.7 - 0.5 - 0.025)))
    assert fit.r_on(entry, 1.0, 1.5, 0.05, 0.8) == pytest.approx(1 / (3e-4 / 0.15 * (1.5 - 0.6 - 0.025)))
    with pytest.raises(fit.FitError, match="has no local fit table"):
        fit.r_on({"mu_cox": 1e-4, "vth0": 0.5, "body": 0.1}, 1.0, 1.0, 0.05, 0.0)


def fit_file(tmp_path, local):
    entry = {"mu_cox": 1e-4, "vth0": 0.5, "body": 0.1}
    good = local_entry([{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4, 2e-4], "vth": [0.5, 0.5]}])["local"]
    record = {"devices": {"nfet_01v8_lvt": dict(entry, local=good), "pfet_01v8": dict(entry)}}
    if local is not None:
        record["devices"]["pfet_01v8"]["local"] = local
    (tmp_path / "tt.json").write_text(json.dumps(record))
    return tmp_path / "tt.json"


def test_fit_file_with_a_local_table_is_taken(tmp_path):
    good = local_entry([{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4, 2e-4], "vth": [0.5, 0.5]}])["local"]
    assert fit.load(fit_file(tmp_path, good))["devices"]["pfet_01v8"]["local"] == good


@pytest.mark.parametrize("local, words", [
    (None, "has no local fit table of pfet_01v8"),
    ({"vgs_max": 1.6, "rows": []}, "no rows"),
    ({"vgs_max": 1.6, "rows": [{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4], "vth": [0.5, 0.5], "max_pct": 1.0}]},
     "unequal length"),
    ({"vgs_max": 1.6, "rows": [{"vsb": 0.0, "vgs": [1.0, 0.8], "mu_cox": [1e-4] * 2, "vth": [0.5] * 2, "max_pct": 1.0}]},
     "out of order"),
    ({"vgs_max": 1.6, "rows": [{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4, "x"], "vth": [0.5] * 2, "max_pct": 1.0}]},
     "lacks a list"),
    ({"vgs_max": 1.6, "rows": [{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4] * 2, "vth": [0.5] * 2}]},
     "without its V_sb or its residual"),
    ({"rows": [{"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4] * 2, "vth": [0.5] * 2, "max_pct": 1.0}]},
     "no top of the sweep"),
    ({"vgs_max": 1.6, "rows": [{"vsb": 0.4, "vgs": [0.8, 1.0], "mu_cox": [1e-4] * 2, "vth": [0.5] * 2, "max_pct": 1.0},
                               {"vsb": 0.0, "vgs": [0.8, 1.0], "mu_cox": [1e-4] * 2, "vth": [0.5] * 2, "max_pct": 1.0}]},
     "rows' V_sb are out of order")])
def test_missing_or_garbled_local_table_is_refused(tmp_path, local, words):
    with pytest.raises(fit.FitError, match=re.escape(words)):
        fit.load(fit_file(tmp_path, local))


def made_up_characterisation(held):
    """Supplies and measures of the energy deck with round values, and the held currents given."""
    corner = spec.corner("tt", ROOT / "signoff" / "pump.limits.toml")
    joules = {"et1": 7e-15, "et2": 21e-15, "et3": 63e-15, "enol": 1e-13}
    joules |= {f"eg_{kind}_{nf}": (3 + nf) * 1e-15 for kind in energy.GATES for nf in energy.GATE_FINGERS}
    tags = [f"{side:g}_{mid:g}" for side in energy.BOOT_SIDES for mid in energy.BOOT_MID]
    joules |= {f"{supply}_{tag}": 1e-14 for tag in tags for supply in ("eb", "er")}
    values = {f"{edge}_{tag}": level for tag in tags for edge, level in (("high", 1.5), ("low", 0.4), ("peak", 1.6))}
    values |= {"ta_fall": 1e-7, "tb_rise": 102e-9, "tb_fall": 2e-7, "ta_rise": 202e-9}
    values |= {f"held_{name}": current for name, current in held.items()}
    return corner, joules, values


def test_held_currents_per_unit_of_stage():
    # the held x3 stage draws 3 and 30 nA: 1 and 10 nA a unit; the generator's currents stand as they are
    held = {"stage_high": 3e-9, "stage_low": 30e-9, "nol_clk_low": 5e-9, "nol_clk_high": 7e-9}
    corner, joules, values = made_up_characterisation(held)
    found = energy.summarise(corner, 2e-17, joules, values)["held"]
    assert found == {"stage_high_a": pytest.approx(1e-9), "stage_low_a": pytest.approx(10e-9),
                     "nol_clk_low_a": pytest.approx(5e-9), "nol_clk_high_a": pytest.approx(7e-9)}


@pytest.mark.parametrize("current", [0.0, -1e-12])
def test_held_current_that_is_not_positive_fails(current):
    held = {"stage_high": 3e-9, "stage_low": current, "nol_clk_low": 5e-9, "nol_clk_high": 7e-9}
    corner, joules, values = made_up_characterisation(held)
    with pytest.raises(energy.EnergyError, match="stage_low.*not a positive current"):
        energy.summarise(corner, 2e-17, joules, values)
