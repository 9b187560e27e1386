import json
from pathlib import Path

import pytest

from rudder import datasheet, vamodel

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
    for section in ("Electrical characteristics", "Stretch figures", "The model against the extracted pump"):
        start = text.index(section)
        assert f"run of {data['commit']}" in text[start:start + 400]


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
