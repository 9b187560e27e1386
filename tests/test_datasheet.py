import json
from pathlib import Path

import pytest

from rudder import datasheet, spec, vamodel

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "doc" / "datasheet" / "run.json"
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| average output current | at least 8 | 14.499 | uA | ss_cold | 14.499 | 18.753 | met |
"""


def test_committed_datasheet_is_rendered_from_its_run():
    data = datasheet.load(FIGURES)
    assert (ROOT / "doc" / "datasheet.rst").read_text() == datasheet.render(data) + "\n"


def test_every_figure_names_the_run():
    data = datasheet.load(FIGURES)
    text = datasheet.render(data)
    assert text.splitlines()[0].endswith(f"run of {data['commit']}; regenerate with make datasheet, never edit")
    for section in ("Electrical characteristics", "Stretch figures", "The model against the extracted pump", "Clock source\n---",
                    "The held code and the clock"):
        start = text.index(section)
        assert f"run of {data['commit']}" in text[start:start + 900]


def test_efficiency_of_the_plots_against_the_bench_own_measure():
    # the plots compute (V_o·I_out − P_drv)/P_in; the tran bench measures eff_pct itself at tt
    data = datasheet.load(FIGURES)
    tt = data["electrical"]["tt"]
    figures = data["model"]["figures"]
    own = 100 * (1.2 * figures["tr_nominal_iout_ua"] - figures["tr_nominal_pdrv_uw"]) / figures["tr_nominal_pin_uw"]
    assert own == pytest.approx(tt["eff_pct"], abs=0.05)


def test_table_rows_are_read():
    found = datasheet.rows(TABLE)
    assert found[0]["Worst"] == "14.499" and found[0]["Where"] == "ss_cold"


@pytest.mark.parametrize("garbled", [TABLE.replace("| Worst |", "| Value |"), TABLE.replace("| met |", "|"), ""])
def test_garbled_table_fails(garbled):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows(garbled)


def test_values_are_read_and_garbled_ones_fail():
    good = "row,where,value,unit,netlist\niout,tt,18.75271,uA,layout\n"
    assert datasheet.values(good)["iout|tt"] == [pytest.approx(18.75271), "uA"]
    for garbled in (good.replace("18.75271", "n/a"), good.replace(",layout", ""), "row,where\n", good.splitlines()[0] + "\n"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.values(garbled)


def test_lef_summary_of_the_committed_lef():
    found = datasheet.lef_summary((ROOT / "lef" / "tree_pump.lef").read_text())
    assert set(found["pins"]) == {"VPH", "VO", "VDRV", "CLK", "VSS"}
    assert found["pins"]["VSS"]["use"] == "GROUND" and found["pins"]["CLK"]["direction"] == "INPUT"
    assert found["width_um"] > 100 and found["height_um"] > found["width_um"]


def test_garbled_lef_fails():
    text = (ROOT / "lef" / "tree_pump.lef").read_text()
    extra = "  PIN c1b\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n  END c1b\n"
    for garbled in (text.replace("SIZE", "SIZ"), text.replace("  PIN VO\n", extra + "  PIN VO\n", 1),
                    text.replace("USE GROUND ;", ""), ""):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.lef_summary(garbled)


def model_log():
    lines = []
    for point in datasheet.MODEL_POINTS:
        for kind in ("tr", "va"):
            lines += [f"{kind}_{point}_{figure} = 1.5" for figure in vamodel.FIGURES]
    lines += [f"worst_{short}_pct = 2.0" for short in ("iout", "pin", "pdrv")]
    lines += [f"worst {short} at nominal" for short in ("iout", "pin", "pdrv")]
    return "\n".join(lines) + "\n"


def test_model_figures_are_read_and_missing_ones_fail():
    assert datasheet.model_figures(model_log())["worst_at"]["pin"] == "nominal"
    for garbled in (model_log().replace("tr_f_10m_pin_uw = 1.5\n", ""), model_log().replace("worst pin at nominal\n", ""),
                    model_log().replace("worst pin at nominal", "worst pin at elsewhere"),
                    model_log().replace("va_nominal_iout_ua = 1.5", "va_nominal_iout_ua = nan")):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.model_figures(garbled)


def test_collect_without_a_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="signoff report"):
        datasheet.collect(tmp_path, ROOT / "build" / "size" / "tree_pump.json", ROOT / "va" / "tree_pump.spice",
                          ROOT / "lef" / "tree_pump.lef", ROOT / "signoff" / "pump.limits.toml", ROOT / "signoff" / "pump.toml",
                          "0000000")


def test_rows_about_the_same_thing_twice_fail(tmp_path):
    config = tmp_path / "twice.toml"
    config.write_text('[[spec]]\nname = "a"\nabout = "x"\n\n[[spec]]\nname = "b"\nabout = "x"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_names([config])


def test_a_run_file_without_its_parts_fails(tmp_path):
    data = json.loads(FIGURES.read_text())
    del data["model"]
    (tmp_path / "run.json").write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="model"):
        datasheet.load(tmp_path / "run.json")


OSC_LOG = """search_code = {code}
code = {code}
freq_mhz = {freq}
untrimmed_mhz = 4.9
duty_pct = 50.1
power_uw = 1.09
ivph_ua = 0.376
"""
OSC_MODEL_LOG = """tool_mhz = 5.08
sim_mhz = 4.92
tool_power_uw = 1.05
sim_power_uw = 1.09
err_freq_pct = 3.25
err_power_pct = 3.67
"""


def oscillator_run(folder):
    limits, config = ROOT / "signoff" / "osc.limits.toml", ROOT / "signoff" / "osc.toml"
    names = datasheet.row_names([limits, config])
    (folder / "spec" / "osc_model" / "tt").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    lines = ["| " + " | ".join(datasheet.ROW_COLUMNS) + " |", "|" + "---|" * len(datasheet.ROW_COLUMNS)]
    lines += [f"| {about} | at most 50 | 36.5 | nA | ss_cold | 21.5 | 36.5 | met on the schematic |" for about in names]
    (folder / "spec" / "table.md").write_text("\n".join(lines) + "\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfreq,tt,4.9185,MHz,schematic\n")
    for number, corner in enumerate(spec.corners(limits, need=("vph",))):
        (folder / "spec" / "osc_tran" / corner.name).mkdir(parents=True)
        (folder / "spec" / "osc_tran" / corner.name / "command.log").write_text(OSC_LOG.format(code=number, freq=4.5 + 0.1 * number))
    (folder / "spec" / "osc_model" / "tt" / "command.log").write_text(OSC_MODEL_LOG)
    return limits, config


def oscillator_record(folder, drop=None):
    record = {"resistor": {"w_um": 0.35, "l_um": 100.0}, "timing": {"unit_um": 2.75, "base_units": 5, "step_um": 3.11},
              "nominal_code": 3, "lockout": {"offset": {"sigma_v": 0.0033, "samples": 40},
                                             "trips": {"tt": {"designed_v": 0.3529, "required_v": 0.3313},
                                                       "ff_hot": {"designed_v": 0.3529, "required_v": 0.3337}}},
              "predictions": {corner.name: {"code": 3, "fclk_hz": 5.0e6, "power_w": 1.05e-6}
                              for corner in spec.corners(ROOT / "signoff" / "osc.limits.toml", need=("vph",))}}
    if drop:
        del record[drop]
    (folder / "record.json").write_text(json.dumps(record))
    return folder / "record.json"


def test_oscillator_run_is_collected_corner_by_corner(tmp_path):
    limits, config = oscillator_run(tmp_path)
    found = datasheet.collect_oscillator(tmp_path, oscillator_record(tmp_path), limits, config)
    assert found["held"]["tt"]["freq_mhz"] == pytest.approx(4.5)
    assert found["held"]["ff_hot"]["code"] == 6
    assert found["netlist"] == "schematic"
    assert found["sizing"]["required_mv"]["ff_hot"] == pytest.approx(333.7)


def test_oscillator_section_takes_the_least_trip_and_the_greatest_need(tmp_path):
    limits, config = oscillator_run(tmp_path)
    found = datasheet.collect_oscillator(tmp_path, oscillator_record(tmp_path), limits, config)
    found["sizing"]["designed_mv"] = {"tt": 352.9, "ff_hot": 349.1}
    text = "\n".join(datasheet.render_oscillator({"commit": "0000000", "oscillator": found}))
    assert "set at 349.1 mV" in text and "above 333.7 mV" in text
    found["sizing"]["designed_mv"] = {"tt": 349.1, "ff_hot": 352.9}
    found["sizing"]["required_mv"] = {"tt": 333.7, "ff_hot": 331.3}
    text = "\n".join(datasheet.render_oscillator({"commit": "0000000", "oscillator": found}))
    assert "set at 349.1 mV" in text and "above 333.7 mV" in text


def test_oscillator_run_with_a_garbled_or_missing_log_fails(tmp_path):
    limits, config = oscillator_run(tmp_path)
    record = oscillator_record(tmp_path)
    log = tmp_path / "spec" / "osc_tran" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("freq_mhz = 4.8", "freq_mhz = nan?"))
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.collect_oscillator(tmp_path, record, limits, config)
    log.unlink()
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.collect_oscillator(tmp_path, record, limits, config)


def test_oscillator_record_without_its_lockout_fails(tmp_path):
    limits, config = oscillator_run(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="lockout"):
        datasheet.collect_oscillator(tmp_path, oscillator_record(tmp_path, drop="lockout"), limits, config)
