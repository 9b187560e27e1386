import json
import math
from pathlib import Path

from . import deck, fit, spice
from .fit import LENGTH
from .kit import DEVICES
from .loss import (MIN_WIDTH, STAGES, UNIT, Corner, Design, SizingError, chain_scales, evaluate, fingers, on_levels,
                   slow_swing, stopped_loss, tenth_width)
from .optimise import BOOST_CHAIN, area_of, gap, tenth_cuts, widest_miss
from .topology import BACK_END, BOOTSTRAPPED, REFRESH, SWITCHES

# currents with the clock stopped that the energy file must hold
HELD_KEYS = ("stage_high_a", "stage_low_a", "nol_clk_low_a", "nol_clk_high_a")
WELL_KEYS = ("a_per_um2", "a_per_um")


def load_corners(names, folder):
    """Fit and energy records of each named corner; a missing or garbled file raises."""
    found = []
    for name in names:
        record = fit.load(Path(folder) / f"{name}.json")
        path = Path(folder) / f"{name}.energy.json"
        try:
            energies = json.loads(path.read_text())
        except OSError:
            raise SizingError(f"no energy file {path}; run make fit") from None
        except json.JSONDecodeError as problem:
            raise SizingError(f"{path} is not valid JSON: {problem}") from None
        needed = ("stage", "self_per_unit", "gate_per_um", "bootstrap", "non_overlap", "plate_f_per_um2", "mim", "held",
                  "well")
        missing = [key for key in needed if key not in energies]
        if missing:
            raise SizingError(f"{path} lacks {', '.join(missing)}")
        for group, keys in (("held", HELD_KEYS), ("well", WELL_KEYS)):
            table = energies[group]
            for key in keys:
                value = table.get(key) if isinstance(table, dict) else None
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                    raise SizingError(f"{path} {group} {key} = {value!r} is not a positive current; run make fit")
        if record["corner"]["name"] != name:
            raise SizingError(f"{Path(folder) / (name + '.json')} holds the fit of {record['corner']['name']}")
        found.append(Corner(record, energies))
    return found


def chain_input(phase, scales, device):
    """The phase net that a chain starts from: an nfet's gate follows its phase, a pfet's its complement."""
    want_true = DEVICES[device]["polarity"] == "n"
    if len(scales) % 2:
        want_true = not want_true
    return phase if want_true else phase + "N"


def chains(design, reference):
    """(stage scales, input net) of every chain as record() builds them: by switch, tapered at the reference
    corner, and by lifted gate for the chain on its C_bs plate."""
    found = {}
    for name, switch in (SWITCHES | REFRESH).items():
        if switch.load:
            width = design.switch_width(name) if name in SWITCHES else MIN_WIDTH
            scales = chain_scales(reference, switch.load, width)
            found[name] = (scales, chain_input(switch.phase, scales, switch.device))
    for switch in BOOTSTRAPPED.values():
        found[switch.gate] = (list(BOOST_CHAIN), switch.phase)
    return found


def stopped_states(design, corner, reference):
    """The stopped-clock store loss with V_ph as at the corner and at V_ph = 0 in the dark."""
    held = chains(design, reference)
    return {"light": stopped_loss(design, corner, held), "dark": stopped_loss(design, corner, held, 0.0)}


def stopped(reference):
    """The store's loss in A with the clock held, the larger of light and dark, as a function of design and
    corner for the sizing's constraint."""
    def loss_a(design, corner):
        return 1e-9 * max(state["leak_na"] for state in stopped_states(design, corner, reference).values())
    return loss_a


def thesis_figures(design, corner, result):
    """Eq. 5.12 (switching loss of an endless taper-3 chain) and eq. 7.9 (least loss at the balance), summed over
    the ten transfer switches at their widths and on-state levels."""
    p, o, f = corner.vph, corner.vdd, corner.fclk
    swing = slow_swing(p, o)
    high = result["gate_high_v"]
    switching, least = 0.0, 0.0
    i_on = 2 * result["iout_ua"] * 1e-6
    for name, switch in SWITCHES.items():
        entry = corner.device(switch.device)
        c_ox = entry["cg_area_ff_um2"] * 1e-3
        switching += 2.5 * c_ox * design.switch_width(name) * 1e-6 * LENGTH * 1e-6 * o * o * f
        gate, level, vsb = on_levels(switch.group, p, o, swing, high)
        overdrive = gate - entry["vth0"] - entry["body"] * vsb - level
        mobility = entry["mu_cox"] / c_ox
        least += i_on * o * LENGTH * 1e-6 * math.sqrt(5 * f / (mobility * overdrive)) if overdrive > 0 else math.inf
    return {"eq_5_12_uw": switching * 1e6, "eq_7_9_uw": least * 1e6}


def design_of(sizing):
    """The design that a sizing record holds, with any switch that differs from its group's width as an override."""
    design = Design(sizing["widths_um"], sizing["flying"]["units"], sizing["bootstrap"]["side_um"])
    for name in SWITCHES:
        drawn = sizing["switches"][name]["w_um"]
        if not math.isclose(drawn, design.widths[SWITCHES[name].group], rel_tol=1e-9):
            design.overrides[name] = drawn
    return design


def model_check(sizing, bias, extracted, folder):
    """The record's current and lifted-gate levels at one corner against tran on the extraction of its own
    layout, and the tenth-cut currents there scaled by what the simulation gave for the prediction.

    bias: the corner of the specification, which the simulation takes.
    """
    prediction = sizing.get("predictions", {}).get(bias.name)
    if prediction is None:
        raise SizingError(f"the sizing record holds no prediction at {bias.name}")
    found = gate_check(prediction, bias, extracted, folder)
    simulated = found.pop("iout_ua")
    predicted = prediction["iout_ua"]
    if not simulated > 0 or not predicted > 0:
        raise SizingError(f"at {bias.name} the model gives {predicted:g} uA and tran on {extracted} {simulated:g} uA, "
                          "so the model has no error there")
    return {"corner": bias.name, "netlist": str(extracted), "predicted_ua": predicted, "simulated_ua": simulated,
            "error_pct": 100 * (predicted - simulated) / simulated, "gates": found,
            "tenth_iout_ua": prediction["tenth_iout_ua"],
            "tenth_as_simulated_ua": {switch: value * simulated / predicted for switch, value in prediction["tenth_iout_ua"].items()}}


def gate_check(prediction, bias, extracted, folder):
    """One tran run on the extraction: its current, and each lifted gate's predicted and simulated high level."""
    names = [f"{gate}_{kind}_v" for gate in deck.GATE_WINDOWS for kind in ("high", "peak")]
    log = spice.run(folder, f"tran of tree_pump at {bias.name}", bias, deck.tran(extracted, bias, deck.gate_measures()))
    values = spice.measures(log, ["iout_ua", *names])
    levels = prediction.get("gate_high_by_gate_v")
    if not isinstance(levels, dict) or set(levels) != set(deck.GATE_WINDOWS):
        raise SizingError(f"the prediction at {bias.name} holds no high level of each of {', '.join(deck.GATE_WINDOWS)}")
    found = {"iout_ua": values["iout_ua"]}
    for gate in deck.GATE_WINDOWS:
        simulated = values[f"{gate}_high_v"]
        if not bias.vph < simulated < bias.vph + bias.vdd:
            raise SizingError(f"tran at {bias.name} gives {gate} a high level of {simulated:g} V, not between V_ph and V_ph + V_o")
        peak = values[f"{gate}_peak_v"]
        if not peak >= simulated:
            raise SizingError(f"tran at {bias.name} gives {gate} a peak of {peak:g} V under its high level of {simulated:g} V")
        found[gate] = {"predicted_v": levels[gate], "simulated_v": simulated, "error_mv": 1000 * (levels[gate] - simulated),
                       "peak_v": peak}
    return found


# phase A held: CLK high, so S5, S9 and S12 are on and S6 sees V_ph from gate and drain to ground
SHUNT_OP = ["Xpump vph vo vdrv clk 0 tree_pump", "Vo vo 0 {vdd}", "Vph vph 0 {vph}", "Vdrv vdrv 0 {vdd}",
            "Vclk clk 0 {vdd}", ".control", "op", "let iph_ua = -1e6*i(vph)", "print iph_ua", ".endc"]


def shunt_check(prediction, bias, extracted, folder):
    """The phase-A shunt that the record predicts at one corner against the current that V_ph gives the
    extraction at an operating point with CLK held high, where the shunt is all but the whole of it."""
    predicted = prediction.get("shunt_ua")
    if not isinstance(predicted, (int, float)) or not predicted > 0:
        raise SizingError(f"the prediction at {bias.name} holds no phase-A shunt current")
    log = spice.run(folder, f"op of tree_pump at {bias.name} with CLK held high", bias,
                    "\n".join([*deck.standalone(extracted, bias), *SHUNT_OP]))
    simulated = spice.measures(log, ["iph_ua"])["iph_ua"]
    if not simulated > 0:
        raise SizingError(f"at {bias.name} with CLK held high V_ph gives {simulated:g} uA, not a current into the pump")
    return {"corner": bias.name, "predicted_ua": predicted, "simulated_ua": simulated,
            "error_pct": 100 * (predicted - simulated) / simulated}


def gates_table(found):
    """{corner: gate_check result} as text."""
    lines = [f"{'corner':<9}" + "".join(f"{gate + ' model':>10}{'tran':>8}{'(mV)':>7}{'peak':>8}" for gate in deck.GATE_WINDOWS)
             + f"{'I_out tran (uA)':>17}"]
    for name, entry in found.items():
        lines.append(f"{name:<9}" + "".join(f"{entry[gate]['predicted_v']:>10.3f}{entry[gate]['simulated_v']:>8.3f}"
                                           f"{entry[gate]['error_mv']:>+7.0f}{entry[gate]['peak_v']:>8.3f}"
                                           for gate in deck.GATE_WINDOWS)
                     + f"{entry['iout_ua']:>17.2f}")
    return "\n".join(lines)


def check_table(check, row):
    """The model check as text, with each tenth cut's distance from the current row."""
    lines = [f"I_out at {check['corner']}: {check['predicted_ua']:.3f} uA predicted, {check['simulated_ua']:.3f} uA by tran on "
             f"{check['netlist']}, model error {check['error_pct']:+.1f}%",
             *[f"{gate} high level: {entry['predicted_v']:.3f} V predicted, {entry['simulated_v']:.3f} V by tran "
               f"({entry['error_mv']:+.0f} mV), peak {entry['peak_v']:.3f} V" for gate, entry in check["gates"].items()],
             f"{'tenth of':<10}{'model (uA)':>12}{'with that error (uA)':>22}{'under the row by (uA)':>24}"]
    for switch, value in check["tenth_iout_ua"].items():
        scaled = check["tenth_as_simulated_ua"][switch]
        lines.append(f"{switch:<10}{value:>12.2f}{scaled:>22.2f}{row - scaled:>24.2f}")
    return "\n".join(lines)


def record(design, corners, reference, limits, folder, log, aims, terms=None, wiring=None, frontier=None):
    """The sizing record that the netlist and layout are written from.

    terms: the wiring terms of this design (rudder.wiring), wiring: the extraction they were scaled from, both
    None on the schematic.
    """
    tt = next(corner for corner in corners if corner.name == reference)
    switches = {}
    for name, switch in SWITCHES.items():
        width = design.switch_width(name)
        finger, count = fingers(width, switch.device)
        scales = chain_scales(tt, switch.load, width) if switch.load else None
        switches[name] = {"device": switch.device, "w_um": round(finger * count, 3), "finger_um": finger, "fingers": count,
                          "phase": switch.phase, "nodes": list(switch.nodes), "body": switch.body, "chain": scales,
                          "input": chain_input(switch.phase, scales, switch.device) if scales else None,
                          "gate": switch.gate}
    for name, switch in REFRESH.items():
        scales = chain_scales(tt, switch.load, MIN_WIDTH)
        switches[name] = {"device": switch.device, "w_um": MIN_WIDTH, "finger_um": MIN_WIDTH, "fingers": 1,
                          "phase": switch.phase, "nodes": list(switch.nodes), "body": switch.body, "chain": scales,
                          "input": chain_input(switch.phase, scales, switch.device), "gate": switch.gate}
    predictions = {}
    for corner in corners:
        result = evaluate(design, corner, wiring=terms)
        result["gap_pts"] = gap(design, corner, aims["floor_ua"], terms)
        result["tenth_iout_ua"] = tenth_cuts(design, corner, terms)
        result["stopped"] = stopped_states(design, corner, tt)
        result["stopped_na"] = max(state["leak_na"] for state in result["stopped"].values())
        result.update(thesis_figures(design, corner, result))
        predictions[corner.name] = result
    footprint = area_of(design, tt)
    worst = widest_miss({name: result["tenth_iout_ua"] for name, result in predictions.items()})
    return {
        "tool": "rudder size", "kit": "sky130A", "limits": str(limits), "fits": str(folder),
        "ngspice": tt.fit["ngspice"], "reference_corner": reference, "stages": STAGES,
        "aims": aims,
        "widths_um": design.widths,
        "flying": {"unit_w_um": UNIT[0], "unit_l_um": UNIT[1], "units": design.units,
                   "rows": footprint["rows"], "columns": footprint["columns"]},
        "bootstrap": {"side_um": design.side},
        "area": footprint,
        "switches": switches,
        "boost": {switch.gate: {"phase": switch.phase, "chain": list(BOOST_CHAIN), "input": switch.phase, "plate": switch.plate}
                  for switch in BOOTSTRAPPED.values()},
        "backend_fault": {"switch": worst, "width_um": tenth_width(design.switch_width(worst))},
        "wiring": {"read": wiring, "terms": terms},
        "budgets": {f"{budget:g}": entry for budget, entry in (frontier or {}).items()},
        "predictions": predictions, "passes": log,
    }


def table(record):
    """The sizing and its predictions as text."""
    area = record["area"]
    read = record["wiring"]["read"]
    lines = [f"tree_pump sizing: {record['flying']['units']} units of {record['flying']['unit_w_um']:g} x "
             f"{record['flying']['unit_l_um']:g} um per flying capacitor ({area['rows']} x {area['columns']} a capacitor), "
             f"C_bs {record['bootstrap']['side_um']:g} x {record['bootstrap']['side_um']:g} um, "
             f"{area['width_um']:.1f} x {area['height_um']:.1f} um = {area['area_um2']:.0f} um2; "
             f"back-end fault on {record['backend_fault']['switch']}",
             "wiring: " + (f"from {read['extraction']}" if read else "none (schematic), bottom plates from the model"), ""]
    lines.append(f"{'switch':<7}{'device':<15}{'W (um)':>8}{'fingers':>9}  chain       input")
    for name, entry in record["switches"].items():
        chain = "boost" if entry["chain"] is None else "-".join(str(scale) for scale in entry["chain"])
        lines.append(f"{name:<7}{entry['device']:<15}{entry['w_um']:>8g}{entry['fingers']:>9d}  {chain:<11} {entry['input'] or ''}")
    lines += ["", f"{'corner':<9}{'I_out':>7}{'eff':>7}{'P_sw':>7}{'P_drv':>7}{'wire':>7}{'5.12':>7}{'7.9':>7}{'leak':>7}"
                  f"{'gap':>7}{'V_g2':>7}{'V_g6':>7}{'shunt':>7}{'cost':>7}{'stop':>7}   I_out with a tenth of {' '.join(BACK_END)}",
              f"{'':<9}{'(uA)':>7}{'(%)':>7}{'(uW)':>7}{'(uW)':>7}{'(uW)':>7}{'(uW)':>7}{'(uW)':>7}{'(uW)':>7}{'(pts)':>7}"
              f"{'(V)':>7}{'(V)':>7}{'(uA)':>7}{'(pts)':>7}{'(nA)':>7}"]
    for name, result in record["predictions"].items():
        gap_text = "none" if result["gap_pts"] is None else f"{result['gap_pts']:.2f}"
        stop = f"{result['stopped_na']:.1f}"
        tenth = " ".join(f"{result['tenth_iout_ua'][switch]:.2f}" for switch in BACK_END)
        lines.append(f"{name:<9}{result['iout_ua']:>7.2f}{result['eff_pct']:>7.1f}{result['psw_uw']:>7.2f}{result['pdrv_uw']:>7.2f}"
                     f"{result['pdrv_wiring_uw']:>7.2f}{result['eq_5_12_uw']:>7.2f}{result['eq_7_9_uw']:>7.2f}"
                     f"{result['pleak_uw']:>7.3f}{gap_text:>7}{result['gate_high_by_gate_v']['g2']:>7.3f}"
                     f"{result['gate_high_by_gate_v']['g6']:>7.3f}{result['shunt_ua']:>7.3f}{result['shunt_pts']:>7.2f}{stop:>7}   {tenth}")
    if record.get("budgets"):
        lines += ["", "best least-corner efficiency within each area budget:"]
        for budget, entry in record["budgets"].items():
            lines.append(f"  {float(budget):>8.0f} um2: " + ("no design meets every constraint" if entry is None
                                                            else f"{entry[0]:.2f}% with {entry[1]} units"))
    return "\n".join(lines)
