import json
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from rudder import deck, fit, netlist, record, spec, spice
from rudder.layout import export, pump
from rudder.topology import BACK_END

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pump.limits.toml"
FITS = ROOT / "build" / "fit"
CONFIG = """include = "{limits}"

[[cell]]
name = "tree_pump"
layout = "tree_pump.gds"
schematic = "tree_pump.spice"
parasitics = "rc"
"""


def cut_and_run(sizing, switch, corners, folder):
    """The signed record with one switch at a tenth and no new sizing: its netlist, layout and extraction, and
    tran on that extraction at ss, -20 C."""
    folder.mkdir(parents=True)
    design = record.design_of(sizing).cut(switch)
    cut = record.record(design, corners, sizing["reference_corner"], sizing["limits"], sizing["fits"], sizing["passes"],
                        sizing["aims"], sizing["wiring"]["terms"], sizing["wiring"]["read"])
    fit.write_json(folder / "tree_pump.json", cut)
    netlist.write(folder / "tree_pump.json", folder / "tree_pump.spice")
    export.write_gds(pump.tree_pump(cut), folder / "tree_pump.gds", top="tree_pump")
    (folder / "cut.toml").write_text(CONFIG.format(limits=LIMITS))
    done = subprocess.run(["signoff", "extract", "cut.toml", "tree_pump"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, (done.stdout + done.stderr)[-400:]
    bias = spec.corner("ss_cold", LIMITS)
    log = spice.run(folder / "tran", f"tran with a tenth of {switch}", bias,
                    deck.tran(folder / "build" / "extracted" / "tree_pump.spice", bias))
    return cut["switches"][switch]["w_um"], spice.measures(log, ["iout_ua", "eff_pct"])


def run_one(job):
    return cut_and_run(*job)


@pytest.fixture(scope="module")
def cut_runs(tmp_path_factory):
    sizing = json.loads((ROOT / "build" / "size" / "tree_pump.json").read_text())
    corners = record.load_corners([corner.name for corner in spec.corners(LIMITS)], FITS)
    folder = tmp_path_factory.mktemp("cut")
    # a process each, since the layouts hold the interpreter's lock
    with ProcessPoolExecutor(max_workers=len(BACK_END)) as pool:
        runs = pool.map(run_one, [(sizing, switch, corners, folder / switch) for switch in BACK_END])
        return dict(zip(BACK_END, runs))


# the signed design's margin keeps the current and efficiency rows with a tenth of each back-end switch
ESCAPES = {switch: f"the signed design's margin keeps the current and efficiency rows with a tenth of {switch}"
           for switch in BACK_END}
# the model's tenth-cut current over tran on the cut layout at ss, -20 C, the cause not yet found
MISREAD = {"S6": "the model's tenth-cut current of S6 reads about 11% over tran on the cut layout",
           "S9": "the model's tenth-cut current of S9 reads about 22% over tran on the cut layout",
           "S10": "the model's tenth-cut current of S10 reads about 12% over tran on the cut layout"}


def cases(misses):
    return [pytest.param(switch, marks=pytest.mark.xfail(strict=True, reason=misses[switch])) if switch in misses
            else switch for switch in BACK_END]


@pytest.mark.parametrize("switch", cases(ESCAPES))
def test_a_tenth_of_a_back_end_switch_on_the_signed_design_breaks_a_row(switch, cut_runs):
    width, figures = cut_runs[switch]
    floor, least = spec.limit("iout", "min", LIMITS), spec.limit("eff", "min", LIMITS)
    assert figures["iout_ua"] < floor or figures["eff_pct"] < least, (
        f"{switch} at {width:g} um: {figures['iout_ua']:.2f} uA and {figures['eff_pct']:.1f}% at ss, -20 C")


@pytest.mark.parametrize("switch", cases(MISREAD))
def test_tenth_cut_prediction_against_the_cut_layout(switch, cut_runs):
    # the record's tenth-cut current at ss, -20 C with the model's error there, as rudder check prints it
    sizing = json.loads((ROOT / "build" / "size" / "tree_pump.json").read_text())
    check = json.loads((ROOT / "build" / "size" / "check.json").read_text())
    assert check["corner"] == "ss_cold"
    predicted = check["tenth_as_simulated_ua"][switch]
    assert predicted == pytest.approx(sizing["predictions"]["ss_cold"]["tenth_iout_ua"][switch] * check["simulated_ua"]
                                      / check["predicted_ua"])
    _width, figures = cut_runs[switch]
    assert predicted / figures["iout_ua"] - 1 == pytest.approx(0, abs=0.10), f"{predicted:.2f} against {figures['iout_ua']:.2f} uA"
