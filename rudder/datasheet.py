import csv
import io
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from . import spec, spice, vamodel
from .topology import PORTS

CORNER_FIGURES = ("iout_ua", "eff_pct", "pin_uw", "pout_uw", "pdrv_uw")
MODEL_POINTS = [point[0] for point in vamodel.POINTS]
ROW_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

PINS = {
    "VPH": "cell input, 0.4 V nominal; the pump draws (N+1)·I_out from it",
    "VO": "output into the store, which a source or the store itself holds at 1.2 V",
    "VDRV": "supply of the gate drivers and the bootstrap branches, tied to VO in every bench",
    "CLK": "clock from the relaxation oscillator, 0 to VDRV, 50% duty; low is phase B",
    "VSS": "ground and substrate",
}


OSC_PINS = {
    "VPH": "cell input; the timing resistor charges the timing capacitor from it, and the lockout compares it",
    "VO": "supply, from the store",
    "VSS": "ground and substrate",
    "T0, T1, T2": "trim code of the timing capacitor, static; high adds 1, 2 and 4 trim units",
    "CLK": "clock to the pump, 0 to V_o, 50% duty; held low (phase B) while the lockout holds",
}
OSC_CORNER_FIGURES = ("code", "freq_mhz", "untrimmed_mhz", "duty_pct", "power_uw", "ivph_ua")
OSC_MODEL_FIGURES = ("tool_mhz", "sim_mhz", "tool_power_uw", "sim_power_uw", "err_freq_pct", "err_power_pct")


class DatasheetError(ValueError):
    pass


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise DatasheetError(f"cannot read the {what} {path}: {problem.strerror}") from None


def _number(word, where):
    if not re.fullmatch(spice.NUMBER, word.strip()):
        raise DatasheetError(f"{where}: {word!r} is not a number")
    return float(word)


def rows(text):
    """The rows of signoff's spec/table.md; a missing header or a short row raises."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or [cell.strip() for cell in lines[0].strip("|").split("|")] != ROW_COLUMNS:
        raise DatasheetError("the table does not start with signoff's header " + " | ".join(ROW_COLUMNS))
    found = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(ROW_COLUMNS):
            raise DatasheetError(f"table line {number} has {len(cells)} cells, not {len(ROW_COLUMNS)}")
        found.append(dict(zip(ROW_COLUMNS, cells)))
    return found


def named(found, names):
    for row in found:
        if row["Row"] not in names:
            raise DatasheetError(f"no row of the configurations is about {row['Row']!r}")
        row["name"] = names[row["Row"]]
    return found


def values(text):
    """{(row, where): (value, unit)} of signoff's spec/values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"values.csv has the columns {reader.fieldnames}, not row, where, value, unit, netlist")
    found = {}
    for line in reader:
        if None in line.values():
            raise DatasheetError(f"values.csv line of {line.get('row')} is short")
        found[f"{line['row']}|{line['where']}"] = [_number(line["value"], f"values.csv {line['row']}"), line["unit"]]
    if not found:
        raise DatasheetError("values.csv holds no figure")
    return found


def lef_summary(text):
    """SIZE of the macro and each pin's direction, use and layers."""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise DatasheetError("the LEF has no SIZE")
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", body)
        use = re.search(r"USE\s+(\S+)\s*;", body)
        if not direction or not use:
            raise DatasheetError(f"LEF pin {name} has no DIRECTION or USE")
        layers = sorted(set(re.findall(r"LAYER\s+(\S+)\s*;", body)))
        pins[name] = {"direction": direction[1], "use": use[1], "layers": layers}
    if sorted(pins) != sorted(PORTS):
        raise DatasheetError(f"the LEF has the pins {', '.join(sorted(pins))}, not {', '.join(sorted(PORTS))}")
    return {"width_um": _number(size[1], "LEF SIZE"), "height_um": _number(size[2], "LEF SIZE"), "pins": pins}


def model_figures(log):
    """The transistor and model figures at every point of the model check, and its worst errors."""
    names = [f"{kind}_{point}_{figure}" for point in MODEL_POINTS for kind in ("tr", "va") for figure in vamodel.FIGURES]
    names += [f"worst_{figure.split('_')[0]}_pct" for figure in vamodel.FIGURES]
    try:
        found = spice.measures(log, names)
    except spice.SimulationError as problem:
        raise DatasheetError(f"the model check's log: {problem}") from None
    where = {}
    for figure in vamodel.FIGURES:
        short = figure.split("_")[0]
        hit = re.findall(rf"^worst {short} at (\S+)\s*$", log, re.M)
        if len(hit) != 1 or hit[0] not in MODEL_POINTS:
            raise DatasheetError(f"the model check's log does not name one point of the worst {short}")
        where[short] = hit[0]
    return {"figures": found, "worst_at": where}


def row_names(configurations):
    """{about: name} of every [[spec]] row of the configurations; the table names a row by its about text."""
    found = {}
    for path in configurations:
        try:
            data = tomllib.loads(_read(path, "configuration"))
        except tomllib.TOMLDecodeError as problem:
            raise DatasheetError(f"{path} is not valid TOML: {problem}") from None
        for entry in data.get("spec", []):
            about = entry.get("about", entry.get("name"))
            if about in found:
                raise DatasheetError(f"two rows are about {about!r}")
            found[about] = entry["name"]
    return found


def collect(run, record_path, cards_path, lef_path, limits, configuration, commit):
    """What the datasheet takes of one signoff run of the pump, the sizing record, the cards and the LEF."""
    run = Path(run)
    report = json.loads(_read(run / "report.json", "signoff report"))
    if "verdict" not in report:
        raise DatasheetError(f"{run / 'report.json'} holds no verdict")
    corners = spec.corners(limits)
    electrical = {}
    for corner in corners:
        log = _read(run / "spec" / "tran" / corner.name / "run.log", f"tran log at {corner.name}")
        try:
            electrical[corner.name] = spice.measures(log, CORNER_FIGURES)
        except spice.SimulationError as problem:
            raise DatasheetError(f"tran at {corner.name}: {problem}") from None
    record = json.loads(_read(record_path, "sizing record"))
    try:
        sizing = {"units": record["flying"]["units"], "unit_um": [record["flying"]["unit_w_um"], record["flying"]["unit_l_um"]],
                  "side_um": record["bootstrap"]["side_um"], "estimate_um2": record["area"]["area_um2"],
                  "c_fly_pf": {name: record["predictions"][name]["c_fly_pf"] for name in electrical},
                  "widths_um": {name: entry["w_um"] for name, entry in record["switches"].items()}}
    except (KeyError, TypeError) as problem:
        raise DatasheetError(f"the sizing record lacks {problem}") from None
    cards_text = _read(cards_path, "model cards")
    try:
        card = vamodel.read_card(cards_text, "tt")
    except vamodel.ModelError as problem:
        raise DatasheetError(str(problem)) from None
    return {"commit": commit, "verdict": report["verdict"],
            "rows": named(rows(_read(run / "spec" / "table.md", "spec table")), row_names([limits, configuration])),
            "values": values(_read(run / "spec" / "values.csv", "spec values")),
            "corners": {corner.name: {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
                                      "vph": corner.vph, "fclk": corner.fclk, "res": corner.res, "cap": corner.cap}
                        for corner in corners},
            "electrical": electrical,
            "model": model_figures(_read(run / "spec" / "vamodel" / "tt" / "command.log", "model check's log")),
            "sizing": sizing, "card_tt": card, "lef": lef_summary(_read(lef_path, "LEF"))}


def collect_oscillator(run, record_path, limits, configuration):
    """What the datasheet takes of one signoff run of relax_osc and its sizing record."""
    run = Path(run)
    report = json.loads(_read(run / "report.json", "signoff report of the oscillator"))
    if "verdict" not in report:
        raise DatasheetError(f"{run / 'report.json'} holds no verdict")
    corners = spec.corners(limits, need=("vph",))
    held = {}
    for corner in corners:
        log = _read(run / "spec" / "osc_tran" / corner.name / "command.log", f"osc_tran log at {corner.name}")
        try:
            held[corner.name] = spice.measures(log, OSC_CORNER_FIGURES)
        except spice.SimulationError as problem:
            raise DatasheetError(f"osc_tran at {corner.name}: {problem}") from None
    log = _read(run / "spec" / "osc_model" / "tt" / "command.log", "osc_model log")
    try:
        model = spice.measures(log, OSC_MODEL_FIGURES)
    except spice.SimulationError as problem:
        raise DatasheetError(f"osc_model at tt: {problem}") from None
    text = _read(run / "spec" / "values.csv", "oscillator's spec values")
    found = values(text)
    netlists = sorted({line.rsplit(",", 1)[-1] for line in text.splitlines()[1:] if line.strip()})
    record = json.loads(_read(record_path, "oscillator's sizing record"))
    try:
        trips = record["lockout"]["trips"]
        sizing = {"resistor_um": [record["resistor"]["w_um"], record["resistor"]["l_um"]],
                  "unit_um": record["timing"]["unit_um"], "base_units": record["timing"]["base_units"],
                  "step_um": record["timing"]["step_um"], "nominal_code": record["nominal_code"],
                  "sigma_mv": 1e3 * record["lockout"]["offset"]["sigma_v"],
                  "samples": record["lockout"]["offset"]["samples"],
                  "designed_mv": {name: 1e3 * entry["designed_v"] for name, entry in trips.items()},
                  "required_mv": {name: 1e3 * entry["required_v"] for name, entry in trips.items()},
                  "predicted": {name: {"code": entry["code"], "fclk_mhz": entry["fclk_hz"] / 1e6, "power_uw": entry["power_w"] * 1e6}
                                for name, entry in record["predictions"].items()}}
    except (KeyError, TypeError) as problem:
        raise DatasheetError(f"the oscillator's sizing record lacks {problem}") from None
    missing = [corner.name for corner in corners if corner.name not in sizing["predicted"]]
    if missing:
        raise DatasheetError(f"the oscillator's sizing record has no prediction at {', '.join(missing)}")
    return {"verdict": report["verdict"], "netlist": ", ".join(netlists),
            "rows": named(rows(_read(run / "spec" / "table.md", "oscillator's spec table")), row_names([limits, configuration])),
            "values": found, "held": held, "model": model, "sizing": sizing,
            "corners": {corner.name: {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "vph": corner.vph,
                                      "res": corner.res, "cap": corner.cap} for corner in corners}}


def head_commit(root="."):
    done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0 or not re.fullmatch(r"[0-9a-f]{7}", done.stdout.strip()):
        raise DatasheetError(f"git gave no commit: {(done.stdout + done.stderr).strip()[:200]}")
    return done.stdout.strip()


def load(path):
    data = json.loads(_read(path, "datasheet run file"))
    needed = ("commit", "verdict", "rows", "values", "corners", "electrical", "model", "sizing", "card_tt", "lef", "oscillator")
    missing = [key for key in needed if key not in data]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return data


def table(header, lines):
    """A reStructuredText simple table."""
    cells = [[str(cell) for cell in line] for line in [header, *lines]]
    widths = [max(len(line[k]) for line in cells) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells]
    return [rule, body[0], rule, *body[1:], rule]


def _row_of(data, name):
    hits = [row for row in data["rows"] if row["name"] == name]
    if len(hits) != 1:
        raise DatasheetError(f"the run's table holds {len(hits)} rows named {name}")
    return hits[0]


def render(data):
    """The datasheet as reStructuredText, for doc/ with its plots in doc/datasheet/."""
    run = data["commit"]
    verdict = data["verdict"]
    electrical, corners = data["electrical"], data["corners"]
    sizing, lef, model = data["sizing"], data["lef"], data["model"]
    out = [f".. generated by rudder datasheet from doc/datasheet/run.json, which rudder collect took from the clean-clone "
           f"run of {run}; regenerate with make datasheet, never edit", "",
           "tree_pump datasheet", "===================", "",
           "``tree_pump`` is a three-stage tree charge pump on sky130A that lifts one photovoltaic cell at about 0.4 V into a "
           "store held at 1.2 V. Two front-end doublers in opposite phases feed one back-end stage, so the open-circuit "
           f"output is (N+1)·V_ph with N = 3. It carries its own gate drivers, bootstrap and non-overlap logic and takes a "
           f"50% clock. Every figure below comes from the clean-clone CI run of commit {run}, whose sign-off ended "
           f"with SIGNOFF {verdict}, on the netlist that Magic extracts with resistance and capacitance.", ""]

    out += ["Pins", "----", ""]
    out += table(["pin", "LEF direction", "LEF use", "function"],
                 [[name, lef["pins"][name]["direction"].lower(), lef["pins"][name]["use"].lower(), PINS[name]] for name in PORTS])
    out += [""]

    out += ["Operating conditions", "--------------------", "",
            "The specification sets V_ph, V_o, VDRV and F_clk at every corner; V_o and VDRV come from one source. "
            "The extreme corners take the MIM low corner, which gives the least charge per cycle.", ""]
    out += table(["corner", "process", "temperature", "V_ph", "V_o, VDRV", "F_clk", "res, cap"],
                 [[name, c["process"], f"{c['temp']:g} °C", f"{c['vph']:g} V", f"{c['vdd']:g} V", f"{c['fclk'] / 1e6:g} MHz",
                   f"{c['res']}, {c['cap']}"] for name, c in corners.items()])
    out += [""]

    out += ["Electrical characteristics", "--------------------------", "",
            f"The tran bench at each corner, averaged over the last of its clock periods (run of {run}). The efficiency "
            "counts the driver power as a loss, (V_o·I_out − P_drv)/P_in.", ""]
    out += table(["corner", "I_out (uA)", "efficiency (%)", "P_in (uW)", "P_out (uW)", "P_drv (uW)"],
                 [[name, f"{e['iout_ua']:.2f}", f"{e['eff_pct']:.2f}", f"{e['pin_uw']:.2f}", f"{e['pout_uw']:.2f}", f"{e['pdrv_uw']:.3f}"]
                  for name, e in electrical.items()])
    mc = _row_of(data, "eff_mc")
    iout, eff = _row_of(data, "iout"), _row_of(data, "eff")
    out += ["", f"Over 40 fixed-seed mismatch samples at tt the least efficiency is {mc['Worst']} % ({mc['Where']}), "
                f"against a limit of {mc['Limit']} %. The least current is {iout['Worst']} uA at {iout['Where']} "
                f"(limit {iout['Limit']} uA) and the least efficiency {eff['Worst']} % at {eff['Where']} "
                f"(limit {eff['Limit']} %).", ""]

    stretch = [row for row in data["rows"] if row["Status"].endswith("(stretch)") and not row["name"].startswith("va_")]
    out += ["Stretch figures", "---------------", "",
            f"These rows of the specification are printed and gate nothing (run of {run}).", ""]
    out += table(["row", "limit", "worst", "where", "status"],
                 [[row["Row"], f"{row['Limit']} {row['Unit']}".strip(), f"{row['Worst']} {row['Unit']}".strip(), row["Where"],
                   row["Status"].replace(" (stretch)", "")] for row in stretch])
    out += [""]

    area = _row_of(data, "area")
    out += ["Area", "----", "",
            f"The bounding box is {lef['width_um']:g} by {lef['height_um']:g} um, {area['Worst']} um² against a limit of "
            f"{area['Limit']} um² (the sizing estimated {sizing['estimate_um2']:,.0f} um²). The three flying capacitors take "
            f"{sizing['units']} MIM units of {sizing['unit_um'][0]:g} by {sizing['unit_um'][1]:g} um each, "
            f"{sizing['c_fly_pf']['tt']:.2f} pF at tt and {min(sizing['c_fly_pf'].values()):.2f} pF at the MIM low corner, "
            f"and each bootstrap capacitor is {sizing['side_um']:g} um square.", ""]

    out += ["Hand-over views", "---------------", ""]
    out += table(["view", "file", "made by", "checked by"],
                 [["LEF abstract", "lef/tree_pump.lef", "Magic from the GDS that CI builds", "signoff lef, and rebuilt against the build"],
                  ["Verilog-A model", "va/tree_pump.va", "the project", "OpenVAF compile, and the model check below"],
                  ["model cards", "va/tree_pump.spice", "rudder va from the sizing record", "signoff rebuilt against the build"],
                  ["SPICE netlist", "build/netlist/tree_pump.spice", "rudder netlist", "signoff lvs against the layout"]])
    out += ["", "Every pin of the LEF carries the whole of its net on each layer that the net uses, and every other shape "
                "is an obstruction, so a router can reach a pin wherever the layout leaves room.",
            "", "The model takes the clock as the instance parameter ``fclk``, because OpenVAF compiles an event such as "
                "``@(cross(...))`` but runs its body at every evaluation, so a clock pin cannot be counted. Each corner's card "
                "is a section of ``va/tree_pump.spice``::", "",
            "    pre_osdi tree_pump.osdi          * in .control, or in .spiceinit",
            "    .lib va/tree_pump.spice tt",
            "    N1 vph vo vdrv 0 tree_pump fclk=5e6", ""]

    figures = model["figures"]
    out += [f"The model against the extracted pump at tt (run of {run}); VDRV equals V_o at each point:", ""]
    lines = []
    for name, vph, vo, fclk in vamodel.POINTS:
        cells = [f"{vph:g}", f"{vo:g}", f"{fclk / 1e6:g}"]
        for figure in vamodel.FIGURES:
            transistor, behavioural = figures[f"tr_{name}_{figure}"], figures[f"va_{name}_{figure}"]
            cells += [f"{transistor:.3f}", f"{behavioural:.3f}"]
        lines.append(cells)
    out += table(["V_ph (V)", "V_o (V)", "F_clk (MHz)", "I_out, pump", "I_out, model", "P_in, pump", "P_in, model",
                  "P_drv, pump", "P_drv, model"], lines)
    labels = {name: f"V_ph {vph:g} V, V_o {vo:g} V, {fclk / 1e6:g} MHz" for name, vph, vo, fclk in vamodel.POINTS}
    worst = "; ".join(f"{what} {figures[f'worst_{short}_pct']:.2f}% at {labels[model['worst_at'][short]]}"
                      for short, what in (("iout", "I_out"), ("pin", "P_in"), ("pdrv", "P_drv")))
    out += ["", f"Currents are in uA and powers in uW. The worst errors over the first seven points are: {worst}. At "
                f"V_ph 0.25 V both run backwards. The model is checked at tt only; the cards of the other corners hold "
                "the sizing's own figures.", "",
            ".. image:: datasheet/vph.png", "", ".. image:: datasheet/fclk.png", "",
            "The curves are the model at tt and the points the extracted pump at tt from the model check.", ""]

    reverse = figures[f"tr_{MODEL_POINTS[-1]}_iout_ua"]
    out += ["Limits of use", "-------------", "",
            "- Start-up from an empty store is not covered: V_o is held by a source in every bench, and below about "
            "0.7 V on VDRV the drivers stop.",
            f"- Below V_ph = V_o/(N+1) = 0.3 V the clocked pump drains the store into the cell ({reverse:.2f} uA into V_o at "
            "V_ph 0.25 V, 5 MHz, tt). relax_osc's light lockout holds CLK low below its lower trip (Clock source), and a "
            "clock from elsewhere must be held low (phase B) in the dark.",
            "- The kit's MIM model already holds the capacitors' edge, and Magic extracts it again, so the sign-off "
            "counts about 1.5% more flying capacitance than silicon has. With the edge taken out the current is 0.7% "
            "lower at ss, −20 °C and 1.2% lower at tt (Benches, Plate edge, on the layout of commit 485df93, outside CI).",
            "- The model is fitted about V_ph 0.4 V, V_o 1.2 V and 5 MHz, and checked from 0.35 to 0.45 V, 1.1 to 1.3 V "
            "and 2.5 to 10 MHz; it has no start-up, ripple or lockout.",
            "- On relax_osc's own clock the pump gives the current and efficiency of an ideal clock at the same frequency "
            "within 0.03 points, but the oscillator's own 0.9 to 1.1 uW takes the system's efficiency 3.9 points under "
            "the pump's at tt and 4.0 points under it at ss, −20 °C (Benches, Own clock, on the pump of the run of 99bd154 "
            "and the oscillator's schematic, outside CI).", ""]
    out += render_oscillator(data)
    return "\n".join(out)


def render_oscillator(data):
    run, osc = data["commit"], data["oscillator"]
    sizing, held, model, corners = osc["sizing"], osc["held"], osc["model"], osc["corners"]
    unmet = [row["name"] for row in osc["rows"] if not row["Status"].startswith("met")]
    verdict = f"SIGNOFF {osc['verdict']}" + (f", with {' and '.join(unmet)} unmet" if unmet else "")
    if osc["netlist"] == "schematic":
        verdict += ", because its rows hold the schematic while the laid-out comparator is too slow (Relaxation oscillator, Layout)"
    out = ["Clock source", "------------", "",
           "``relax_osc`` clocks the pump from V_o. A res_xhigh_po resistor "
           f"({sizing['resistor_um'][0]:g} by {sizing['resistor_um'][1]:g} um) charges a cap_mim_m3_1 timing capacitor from "
           "V_ph, and a comparator resets it at a threshold taken from V_o, so the frequency follows V_ph. A toggle halves "
           "the comparator's rate into a 50% clock. The timing capacitor holds "
           f"{sizing['base_units']} base units of {sizing['unit_um']:g} um square and a 3-bit trim of {sizing['step_um']:g} um "
           "units, whose code is set once at 27 °C and held over temperature. A light lockout enables the clock only while "
           f"V_ph stands above its lower trip. The figures below come from the clean-clone CI run of {run} on the "
           f"{osc['netlist']} netlist of relax_osc, whose sign-off ended with {verdict}.", ""]
    out += table(["pin", "function"], [[name, text] for name, text in OSC_PINS.items()])
    out += ["", f"The held code and the clock at V_ph 0.4 V at each corner (run of {run}). The code is searched at 27 °C "
                "with the corner's process and passives and held at its temperature, with the resistor's temperature "
                "coefficients from its model card applied by the bench. The tool's prediction stands beside it.", ""]
    lines = []
    for name, figures in held.items():
        corner, predicted = corners[name], sizing["predicted"][name]
        lines.append([name, corner["process"], f"{corner['temp']:g} °C", f"{corner['res']}, {corner['cap']}", f"{figures['code']:g}",
                      f"{figures['freq_mhz']:.3f}", f"{figures['untrimmed_mhz']:.3f}", f"{figures['duty_pct']:.1f}",
                      f"{figures['power_uw']:.3f}", f"{predicted['fclk_mhz']:.3f} (code {predicted['code']})"])
    out += table(["corner", "process", "temperature", "res, cap", "code", "F_clk (MHz)", "untrimmed (MHz)", "duty (%)",
                  "power (uW)", "tool (MHz)"], lines)
    least = min(sizing["designed_mv"].values())
    required = max(sizing["required_mv"].values())
    idle, start = _row_of(osc, "idle"), _row_of(osc, "start")
    out += ["", f"At tt the tool gives {model['tool_mhz']:.3f} MHz and {model['tool_power_uw']:.3f} uW against "
                f"{model['sim_mhz']:.3f} MHz and {model['sim_power_uw']:.3f} uW in ngspice, errors of "
                f"{model['err_freq_pct']:.2f}% and {model['err_power_pct']:.2f}%. The untrimmed column is the nominal code "
                f"{sizing['nominal_code']} at the corner.", "",
            f"The lockout's lower trip is set at {least:.1f} mV by its reference strings. It must stand above "
            f"{required:.1f} mV at the worst corner, the level at which the pump returns the charge that the drivers and "
            f"the oscillator take each cycle at the low capacitance corner, plus four times the comparator's offset sigma "
            f"({sizing['sigma_mv']:.2f} mV over {sizing['samples']} fixed-seed samples). In lockout the block draws at most {idle['Worst']} nA from V_o "
            f"({idle['Where']}), and from rest, with both rails rising from 0 in 1 us, the first CLK edge comes "
            f"{start['Worst']} us after the rails rise ({start['Where']}). A store that rises more slowly, over 50 us "
            f"or 1 ms, holds CLK low long after the ramp, until the lockout's bias stack has filled.", ""]
    return out


def sweep_points():
    vph = [("vph_%03d" % round(1000 * value), value, 1.2, 5e6) for value in [0.25 + 0.01 * k for k in range(26)]]
    fclk = [("f_%05d" % round(value / 1e3), 0.4, 1.2, value) for value in [1e6 * (1 + 0.5 * k) for k in range(39)]]
    return vph, fclk


def plot(data, osdi, folder, runs):
    """The model's current and efficiency against V_ph and F_clk at tt, with the check's transistor points."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, runs = Path(folder), Path(runs)
    folder.mkdir(parents=True, exist_ok=True)
    runs.mkdir(parents=True, exist_ok=True)
    library = runs / "cards.spice"
    library.write_text(vamodel.library({"tt": data["card_tt"]}, "doc/datasheet/run.json", "its tt card"))
    by_vph, by_fclk = sweep_points()
    model = vamodel.run_model(osdi, library, "tt", by_vph + by_fclk, runs / "sweep")
    figures = data["model"]["figures"]

    def efficiency(values, vo):
        return 100 * (vo * values["iout_ua"] - values["pdrv_uw"]) / values["pin_uw"]

    for name, points, axis, scale, label, pick in (
            ("vph", by_vph, 1, 1, "V_ph (V)", ("nominal", "vph_0p35", "vph_0p45", "vph_0p25")),
            ("fclk", by_fclk, 3, 1e-6, "F_clk (MHz)", ("nominal", "f_2p5m", "f_10m"))):
        figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 6))
        x = [point[axis] * scale for point in points]
        top.plot(x, [model[point[0]]["iout_ua"] for point in points], label="Verilog-A model")
        bottom.plot(x, [efficiency(model[point[0]], point[2]) if model[point[0]]["pin_uw"] > 0 else math.nan
                        for point in points])
        marks = [point for point in vamodel.POINTS if point[0] in pick]
        tran = {point[0]: {kind: figures[f"tr_{point[0]}_{kind}"] for kind in vamodel.FIGURES} for point in marks}
        top.plot([point[axis] * scale for point in marks], [tran[point[0]]["iout_ua"] for point in marks], "o",
                 label="extracted pump")
        bottom.plot([point[axis] * scale for point in marks if tran[point[0]]["pin_uw"] > 0],
                    [efficiency(tran[point[0]], point[2]) for point in marks if tran[point[0]]["pin_uw"] > 0], "o")
        top.set_ylabel("I_out (uA)")
        bottom.set_ylabel("efficiency (%)")
        bottom.set_xlabel(label)
        bottom.set_ylim(0, 100)
        top.axhline(0, color="grey", linewidth=0.5)
        top.legend()
        top.set_title("tree_pump at tt, V_o 1.2 V" + (", 5 MHz" if name == "vph" else ", V_ph 0.4 V")
                      + f" (run of {data['commit']})")
        figure.tight_layout()
        figure.savefig(folder / f"{name}.png", dpi=100, metadata={"Software": None})
        plt.close(figure)
