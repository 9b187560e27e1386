import math

import numpy as np

from . import energy, fit
from .fit import FINGER, LENGTH
from .layout.tech import DEVICES

STAGES = 3
MIN_WIDTH = max(DEVICES[device]["w_min"] for device in FINGER) / 1000
UNIT = (20.0, 20.0)

# switch: device, conducting phase, channel nodes, width group, gate kind of its driver's load
SWITCHES = {
    "S1": ("nfet_01v8_lvt", "B", ("c1t", "VPH"), "front_top", "nph"),
    "S3": ("nfet_01v8_lvt", "B", ("c1b", "VSS"), "rail", "n0"),
    "S4": ("nfet_01v8_lvt", "A", ("c1b", "VPH"), "front_bottom", "nph"),
    "S2": ("nfet_01v8_lvt", "A", ("c1t", "c3t"), "mid", None),
    "S5": ("nfet_01v8_lvt", "A", ("c2t", "VPH"), "front_top", "nph"),
    "S7": ("nfet_01v8_lvt", "A", ("c2b", "VSS"), "rail", "n0"),
    "S8": ("nfet_01v8_lvt", "B", ("c2b", "VPH"), "front_bottom", "nph"),
    "S6": ("nfet_01v8_lvt", "B", ("c2t", "c3b"), "mid", None),
    "S9": ("nfet_01v8_lvt", "A", ("c3b", "VSS"), "back_rail", "n0"),
    "S10": ("pfet_01v8", "B", ("c3t", "VO"), "back_out", "p"),
}
# refresh switches of the bootstrapped gates: conducting phase, nodes
REFRESH = {"S11": ("B", ("g2", "VPH")), "S12": ("A", ("g6", "VPH"))}
BOOSTED = {"g2": ("S2", "A", "bs2"), "g6": ("S6", "B", "bs6")}
GROUPS = ("front_top", "rail", "front_bottom", "mid", "back_rail", "back_out")
BACK_END = ("S6", "S9", "S10")
GATE_LIMIT = 1.8


class SizingError(ValueError):
    pass


class Corner:
    """What the model needs of one corner: its fit, its energies and its bias."""

    def __init__(self, fit_record, energy_record):
        self.fit = fit_record
        self.energy = energy_record
        corner = fit_record["corner"]
        if energy_record["corner"]["name"] != corner["name"]:
            raise SizingError(f"fit of {corner['name']} paired with energies of {energy_record['corner']['name']}")
        self.name = corner["name"]
        self.vph = corner["params"]["vph"]
        self.vdd = corner["vdd"]
        self.fclk = corner["params"]["fclk"]
        self.unit = energy.mim_capacitance(energy_record, *UNIT)
        self.plate = energy_record["plate_f_per_um2"]
        self.boost = boost_model(self)

    def device(self, name):
        return self.fit["devices"][name]


def boost_model(corner):
    """Gate high level and energy of a bootstrap branch, from the characterised branches.

    The gate sees C_bs against C_x = k·W_mid + c0, fitted to the simulated gate high levels; the energy is
    V_o²·(C_bs in series with C_x + plate) plus the x3 and x1 stages, scaled by the mean ratio of simulation
    to that formula.
    """
    e = corner.energy
    rows, sides, ratios = [], [], []
    for branch in e["bootstrap"]:
        side, mid = branch["side_um"], branch["mid_um"]
        c_bs = energy.mim_capacitance(e, side, side)
        ratio = (branch["gate_high"] - corner.vph) / corner.vdd
        if not 0 < ratio < 1:
            raise SizingError(f"{corner.name}: a bootstrap branch reached {branch['gate_high']:.3f} V, not between V_ph and V_ph + V_o")
        rows.append((mid, 1.0))
        sides.append(c_bs * (1 / ratio - 1))
    (slope, offset), *_ = np.linalg.lstsq(np.array(rows), np.array(sides), rcond=None)
    model = {"k": float(slope), "c0": float(offset)}
    for branch in e["bootstrap"]:
        ratios.append(branch["energy"] / _boost_formula(corner, model, branch["side_um"], branch["mid_um"]))
    model["scale"] = float(np.mean(ratios))
    model["spread"] = float(max(ratios) / min(ratios) - 1)
    return model


def _boost_formula(corner, model, side, mid):
    e = corner.energy
    c_bs = energy.mim_capacitance(e, side, side)
    c_x = model["k"] * mid + model["c0"]
    series = c_bs * c_x / (c_bs + c_x)
    refresh = e["self_per_unit"]["n0"] + energy.REFRESH_W * e["gate_per_um"]["n0"]
    return corner.vdd ** 2 * (series + corner.plate * side * side) + 3 * e["self_per_unit"]["nph"] + refresh


def gate_high(corner, side, mid):
    c_bs = energy.mim_capacitance(corner.energy, side, side)
    c_x = corner.boost["k"] * mid + corner.boost["c0"]
    return corner.vph + corner.vdd * c_bs / (c_bs + c_x)


def boost_energy(corner, side, mid):
    """One bootstrap branch a cycle, with the x1 stage before its x3 driver."""
    return corner.boost["scale"] * _boost_formula(corner, corner.boost, side, mid) + corner.energy["stage"]


def on_levels(group, vph, vdd, ripple, high):
    """Gate level, mean channel level and source-body bias while the switch carries charge, as eq. 5.14 takes them.

    Each cap swings by the ripple; the pfet is seen from its well at V_o, in its own polarity.
    """
    p, o, d = vph, vdd, ripple
    return {"front_top": (o, p - d / 4, p - d / 2), "rail": (o, 0.0, 0.0), "front_bottom": (o, p, p),
            "mid": (high, 2 * p - d, 2 * p - 1.5 * d), "back_rail": (o, 0.0, 0.0),
            "back_out": (o, -d / 4, 0.0)}[group]


def off_levels(switch, vph, vdd, ripple, high):
    """V_gs, V_ds and V_sb of a switch while it is off, in its own polarity."""
    p, o, d = vph, vdd, ripple
    return {"S1": (0.0, p, p), "S5": (0.0, p, p), "S3": (0.0, p, 0.0), "S7": (0.0, p, 0.0),
            "S4": (0.0, p, 0.0), "S8": (0.0, p, 0.0), "S2": (0.0, o - p, p), "S6": (p, p, 0.0),
            "S9": (0.0, 2 * p - d, 0.0), "S10": (0.0, o - (2 * p - d), 0.0),
            "S11": (0.0, high - p, p), "S12": (0.0, high - p, p)}[switch]


def resistance(device_fit, width, gate, mid, vsb):
    """Eq. 5.14: R_on = 1/(mu·C_ox·(W/L)·(V_g − V_th − (V_d + V_s)/2)); infinite without overdrive."""
    overdrive = gate - device_fit["vth0"] - device_fit["body"] * vsb - mid
    if overdrive <= 0:
        return math.inf
    return 1 / (device_fit["mu_cox"] * width / LENGTH * overdrive)


def fingers(width, device):
    """Fingers of the device's own width, or one narrower finger; the total stays on the 5 nm grid."""
    if not width >= MIN_WIDTH - 1e-9:
        raise SizingError(f"{device} width {width:g} um is under the model minimum of {MIN_WIDTH} um")
    unit = FINGER[device]
    count = max(1, round(width / unit))
    finger = round(width / count / 0.005) * 0.005
    if finger < MIN_WIDTH - 1e-9:
        finger = MIN_WIDTH
    return round(finger, 3), count


def unit_energy(corner):
    """Input energy of a minimum inverter and the endless taper-3 chain's energy per um of each gate kind."""
    e = corner.energy
    e_in = (e["stage"] - e["self_per_unit"]["n0"]) / 3
    if not e_in > 0:
        raise SizingError(f"{corner.name}: the taper stage energy leaves no input energy")
    per_um = {kind: e["gate_per_um"][kind] * (1 + (e["self_per_unit"][kind] + e["stage"] / 2) / (3 * e_in))
              for kind in e["gate_per_um"]}
    return e_in, per_um


def chain_scales(corner, kind, width):
    """Taper-3 stages from a minimum inverter until the last one drives its gate at a fanout of 3 or less."""
    e_in, _per_um = unit_energy(corner)
    load = width * corner.energy["gate_per_um"][kind]
    scales = [1]
    while load > 3 * scales[-1] * e_in:
        scales.append(3 * scales[-1])
        if len(scales) > 8:
            raise SizingError(f"a {width:g} um gate needs more than 8 taper stages")
    return scales


def chain_input(phase, scales, device):
    """The phase net that a chain starts from: an nfet's gate follows its phase, a pfet's its complement."""
    want_true = device == "nfet_01v8_lvt"
    if len(scales) % 2:
        want_true = not want_true
    return phase if want_true else phase + "N"


class Design:
    """Widths of the six groups (um), flying capacitor units and the C_bs side (um)."""

    def __init__(self, widths, units, side):
        missing = [group for group in GROUPS if group not in widths]
        if missing:
            raise SizingError(f"no width for {', '.join(missing)}")
        self.widths = {group: float(widths[group]) for group in GROUPS}
        self.units = int(units)
        self.side = float(side)
        self.overrides = {}
        if self.units < 1 or self.side <= 0:
            raise SizingError(f"{units} capacitor units or a C_bs side of {side} um is not a design")

    def width(self, switch):
        return self.widths[SWITCHES[switch][3]]

    def uniform(self, width):
        return Design({group: width for group in GROUPS}, self.units, self.side)

    def cut(self, switch, factor=0.1):
        """The design with one switch alone at a fraction of its width, not under the model minimum."""
        cut = Design(self.widths, self.units, self.side)
        cut.overrides = {switch: max(MIN_WIDTH, self.width(switch) * factor)}
        return cut

    def switch_width(self, switch):
        return self.overrides.get(switch, self.width(switch))


def slow_resistance(capacitance, frequency, stages=STAGES):
    """R_SSL = N/(C·F_clk), so that (N+1)·V_ph − V_o over it is eq. 5.2."""
    return stages / (capacitance * frequency)


def fast_resistance(resistances, multipliers=None):
    """R_FSL = Σ 2·a_i²·R_on,i, eq. 5.5 per switch; every transfer switch carries the output charge once (a_i = 1)."""
    resistances = list(resistances)
    multipliers = [1.0] * len(resistances) if multipliers is None else list(multipliers)
    return sum(2 * a * a * r for a, r in zip(multipliers, resistances))


def output_current(drive, r_ssl, r_fsl):
    """I_out between the slow and the fast switching limit; negative drive runs the pump backwards."""
    return drive / math.hypot(r_ssl, r_fsl)


def evaluate(design, corner, discrete=True):
    """The loss model at one corner: currents, powers and efficiency."""
    p, o, f = corner.vph, corner.vdd, corner.fclk
    c_fly = design.units * corner.unit
    high = gate_high(corner, design.side, design.switch_width("S2"))
    drive = (STAGES + 1) * p - o
    r_ssl = slow_resistance(c_fly, f)
    # levels at the slow-switching ripple, as the thesis's Table 5.1 takes them before charge sharing
    swing = max(drive, 0.0) / STAGES
    r_on = {}
    for switch, (device, _phase, _nodes, group, _kind) in SWITCHES.items():
        gate, level, vsb = on_levels(group, p, o, swing, high)
        r_on[switch] = resistance(corner.device(device), design.switch_width(switch), gate, level, vsb)
    r_fsl = fast_resistance(r_on.values())
    i_out = output_current(drive, r_ssl, r_fsl)
    ripple = i_out / (f * c_fly)

    # drivers
    _e_in, per_um = unit_energy(corner)
    chains = {}
    for switch, (device, _phase, _nodes, _group, kind) in SWITCHES.items():
        if kind is None:
            continue
        width = design.switch_width(switch)
        if discrete:
            chains[switch] = energy.chain(corner.energy, chain_scales(corner, kind, width), kind, width)
        else:
            chains[switch] = per_um[kind] * width
    boosts = {gate: boost_energy(corner, design.side, design.switch_width(switch))
              for gate, (switch, _phase, _plate) in BOOSTED.items()}
    e_nol = corner.energy["non_overlap"]["energy"]
    p_drv = f * (sum(chains.values()) + sum(boosts.values()) + e_nol)

    # leakage of the switches that are off, each for half a period
    leaks = {}
    for switch in list(SWITCHES) + list(REFRESH):
        device = SWITCHES[switch][0] if switch in SWITCHES else "nfet_01v8_lvt"
        width = design.switch_width(switch) if switch in SWITCHES else MIN_WIDTH
        vgs, vds, vsb = off_levels(switch, p, o, swing, high)
        current = fit.leakage(corner.device(device), width, vgs, max(vds, 0.0), vsb)
        leaks[switch] = 0.5 * current * max(vds, 0.0)
    p_leak = sum(leaks.values())

    # bottom plates: C1 and C2 swing by V_ph, C3 by its bottom's rise
    plate = corner.plate * design.units * UNIT[0] * UNIT[1]
    p_plate = f * plate * (2 * p * p + (2 * p - swing) ** 2)

    p_out = o * i_out
    p_in = (STAGES + 1) * p * i_out + p_plate + p_leak
    efficiency = (p_out - p_drv) / p_in if p_in > 0 else -math.inf
    return {
        "iout_ua": i_out * 1e6, "iin_ua": p_in / p * 1e6, "eff_pct": 100 * efficiency,
        "pin_uw": p_in * 1e6, "pout_uw": p_out * 1e6, "psw_uw": (i_out * drive + p_plate) * 1e6,
        "pdrv_uw": p_drv * 1e6, "pleak_uw": p_leak * 1e6, "pplate_uw": p_plate * 1e6,
        "pdrv_chains_uw": f * sum(chains.values()) * 1e6, "pdrv_boost_uw": f * sum(boosts.values()) * 1e6,
        "pdrv_nol_uw": f * e_nol * 1e6, "ripple_v": ripple, "gate_high_v": high,
        "r_ssl_kohm": r_ssl / 1e3, "r_fsl_kohm": r_fsl / 1e3, "c_fly_pf": c_fly * 1e12,
        "r_on_kohm": {switch: value / 1e3 for switch, value in r_on.items()},
        "leak_nw": {switch: value * 1e9 for switch, value in leaks.items()},
    }


UNIFORM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
WIDEST = 64.0
SIDE_STEP = 0.5
PASSES = 20


def gap(design, corner, floor):
    """Best efficiency among the uniform pumps that meet the current floor, less the design's, in points.

    None when no uniform pump meets the floor.
    """
    own = evaluate(design, corner)["eff_pct"]
    best = None
    for width in UNIFORM:
        result = evaluate(design.uniform(width), corner)
        if result["iout_ua"] >= floor and (best is None or result["eff_pct"] > best):
            best = result["eff_pct"]
    return None if best is None else best - own


def tenth_cuts(design, corner):
    return {switch: evaluate(design.cut(switch), corner)["iout_ua"] for switch in BACK_END}


def binding_corner(design, corners):
    """The corner where the design gives the least current."""
    return min(corners, key=lambda corner: evaluate(design, corner)["iout_ua"])


def widest_miss(tenths):
    """The back-end switch whose tenth gives the least current at any corner: {corner: {switch: uA}}."""
    return min(BACK_END, key=lambda switch: min(cut[switch] for cut in tenths.values()))


def balance(design, corner):
    """Group widths and C_bs side where one more unit of driver power buys as much output power as it costs."""
    from scipy.optimize import minimize

    def loss(x):
        trial = Design(dict(zip(GROUPS, np.exp(x[:-1]))), design.units, math.exp(x[-1]))
        result = evaluate(trial, corner, discrete=False)
        return -(result["pout_uw"] - result["pdrv_uw"])

    start = np.log([design.widths[group] for group in GROUPS] + [design.side])
    bounds = [(math.log(MIN_WIDTH), math.log(WIDEST))] * len(GROUPS) + [(math.log(2.0), math.log(30.0))]
    found = minimize(loss, start, method="L-BFGS-B", bounds=bounds, options={"maxiter": 500})
    if not found.success:
        raise SizingError(f"the balance at {corner.name} did not converge: {found.message}")
    return {group: float(width) for group, width in zip(GROUPS, np.exp(found.x[:-1]))}, float(np.exp(found.x[-1]))


def choose_units(widths, side, corners, target, most=400):
    """The fewest capacitor units that give every corner the target current."""
    for units in range(1, most + 1):
        design = Design(widths, units, side)
        if all(evaluate(design, corner)["iout_ua"] >= target for corner in corners):
            return units
    raise SizingError(f"{most} units of {UNIT[0]:g} x {UNIT[1]:g} um per capacitor do not give {target:g} uA at every corner")


def choose_side(mid, corners, floor, largest=30.0):
    """The smallest C_bs side (0.5 um steps) whose gate reaches the floor at every corner and stays under the rating."""
    side = 2.0
    while side <= largest:
        levels = [gate_high(corner, side, mid) for corner in corners]
        kicks = [max(b["gate_peak"] - b["gate_high"] for b in corner.energy["bootstrap"]) for corner in corners]
        if min(levels) >= floor:
            if max(level + kick for level, kick in zip(levels, kicks)) > GATE_LIMIT:
                raise SizingError(f"a C_bs of {side:g} um reaches {floor:g} V but its peak passes {GATE_LIMIT} V")
            return side
        side += SIDE_STEP
    raise SizingError(f"no C_bs up to {largest:g} um on a side lifts a {mid:g} um gate to {floor:g} V at every corner")


def snap(widths):
    """Each group's width as its fingers will draw it."""
    snapped = {}
    for group in GROUPS:
        device = "pfet_01v8" if group == "back_out" else "nfet_01v8_lvt"
        finger, count = fingers(max(widths[group], MIN_WIDTH), device)
        snapped[group] = round(finger * count, 3)
    return snapped


def size(corners, target, floor, max_gap, gate_floor, start=None):
    """Widths at balance, C for the margin, C_bs for the gate level; narrower where the sweep gap demands.

    Returns the design and a log of the passes.
    """
    design = start or Design({"front_top": 4, "rail": 4, "front_bottom": 4, "mid": 8, "back_rail": 4, "back_out": 12}, 24, 9)
    log = []
    for step in range(PASSES):
        binding = binding_corner(design, corners)
        widths, balanced_side = balance(design, binding)
        narrowing = 1.0
        for _attempt in range(40):
            trial_widths = snap({group: max(MIN_WIDTH, width * narrowing) for group, width in widths.items()})
            side = max(choose_side(trial_widths["mid"], corners, gate_floor), SIDE_STEP * math.ceil(balanced_side / SIDE_STEP))
            units = choose_units(trial_widths, side, corners, target)
            trial = Design(trial_widths, units, side)
            gaps = {corner.name: gap(trial, corner, floor) for corner in corners}
            if all(value is not None and value <= max_gap for value in gaps.values()):
                break
            narrowing *= 0.9
        else:
            raise SizingError(f"no narrowing of the balance widths holds the sweep gap under {max_gap} points: {gaps}")
        log.append({"pass": step + 1, "binding": binding.name, "narrowing": round(narrowing, 4),
                    "units": units, "side_um": side, "widths": trial_widths,
                    "gaps": {name: None if value is None else round(value, 3) for name, value in gaps.items()}})
        # a pass that gives a design already seen has settled, or it alternates; either way it stops there
        seen = [(entry["units"], entry["side_um"], entry["widths"]) for entry in log[:-1]]
        design = trial
        if (trial.units, trial.side, trial.widths) in seen:
            return design, log
    raise SizingError(f"the sizing did not settle in {PASSES} passes")


def load_corners(names, folder):
    """Fit and energy records of each named corner; a missing or garbled file raises."""
    import json
    from pathlib import Path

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
        needed = ("stage", "self_per_unit", "gate_per_um", "bootstrap", "non_overlap", "plate_f_per_um2", "mim")
        missing = [key for key in needed if key not in energies]
        if missing:
            raise SizingError(f"{path} lacks {', '.join(missing)}")
        if record["corner"]["name"] != name:
            raise SizingError(f"{Path(folder) / (name + '.json')} holds the fit of {record['corner']['name']}")
        found.append(Corner(record, energies))
    return found


def thesis_figures(design, corner, result):
    """Eq. 5.12 (switching loss of an endless taper-3 chain) and eq. 7.9 (least loss at the balance), summed over
    the ten transfer switches at their widths and on-state levels."""
    p, o, f = corner.vph, corner.vdd, corner.fclk
    swing = max((STAGES + 1) * p - o, 0.0) / STAGES
    high = result["gate_high_v"]
    switching, least = 0.0, 0.0
    i_on = 2 * result["iout_ua"] * 1e-6
    for switch, (device, _phase, _nodes, group, _kind) in SWITCHES.items():
        entry = corner.device(device)
        c_ox = entry["cg_area_ff_um2"] * 1e-3
        switching += 2.5 * c_ox * design.switch_width(switch) * 1e-6 * LENGTH * 1e-6 * o * o * f
        gate, level, vsb = on_levels(group, p, o, swing, high)
        overdrive = gate - entry["vth0"] - entry["body"] * vsb - level
        mobility = entry["mu_cox"] / c_ox
        least += i_on * o * LENGTH * 1e-6 * math.sqrt(5 * f / (mobility * overdrive)) if overdrive > 0 else math.inf
    return {"eq_5_12_uw": switching * 1e6, "eq_7_9_uw": least * 1e6}


def start_state(corner, result):
    """Node voltages at the end of phase A that the tran bench starts from."""
    p, d = corner.vph, result["ripple_v"]
    return {"c1b": p, "c1t": 2 * p - d, "c2b": 0.0, "c2t": p, "c3b": 0.0, "c3t": 2 * p - d,
            "g2": result["gate_high_v"], "g6": p}


def record(design, corners, reference, limits, folder, log, target, floor, max_gap, gate_floor):
    """The sizing record that the netlist and layout are written from."""
    tt = next(corner for corner in corners if corner.name == reference)
    switches = {}
    for switch, (device, phase, nodes, _group, kind) in SWITCHES.items():
        width = design.switch_width(switch)
        finger, count = fingers(width, device)
        scales = chain_scales(tt, kind, width) if kind else None
        switches[switch] = {"device": device, "w_um": round(finger * count, 3), "finger_um": finger, "fingers": count,
                            "phase": phase, "nodes": list(nodes), "body": "VO" if device == "pfet_01v8" else "VSS",
                            "chain": scales, "input": chain_input(phase, scales, device) if scales else None,
                            "gate": {"S2": "g2", "S6": "g6"}.get(switch, f"g{switch}")}
    for switch, (phase, nodes) in REFRESH.items():
        scales = chain_scales(tt, "nph", MIN_WIDTH)
        switches[switch] = {"device": "nfet_01v8_lvt", "w_um": MIN_WIDTH, "finger_um": MIN_WIDTH, "fingers": 1,
                            "phase": phase, "nodes": list(nodes), "body": "VSS", "chain": scales,
                            "input": chain_input(phase, scales, "nfet_01v8_lvt"), "gate": f"g{switch}"}
    predictions = {}
    for corner in corners:
        result = evaluate(design, corner)
        result["gap_pts"] = gap(design, corner, floor)
        result["tenth_iout_ua"] = tenth_cuts(design, corner)
        result.update(thesis_figures(design, corner, result))
        result["start"] = start_state(corner, result)
        predictions[corner.name] = result
    rows = math.isqrt(design.units)
    while design.units % rows:
        rows -= 1
    worst = widest_miss({name: result["tenth_iout_ua"] for name, result in predictions.items()})
    return {
        "tool": "rudder size", "kit": "sky130A", "limits": str(limits), "fits": str(folder),
        "ngspice": tt.fit["ngspice"], "reference_corner": reference, "stages": STAGES,
        "targets": {"iout_ua": target, "iout_floor_ua": floor, "gap_pts": max_gap, "gate_high_v": gate_floor},
        "widths_um": design.widths,
        "flying": {"unit_w_um": UNIT[0], "unit_l_um": UNIT[1], "units": design.units,
                   "rows": rows, "columns": design.units // rows},
        "bootstrap": {"side_um": design.side},
        "switches": switches,
        "boost": {gate: {"phase": phase, "chain": [1, 3], "input": phase, "plate": plate}
                  for gate, (_switch, phase, plate) in BOOSTED.items()},
        "backend_fault": {"switch": worst, "width_um": max(MIN_WIDTH, round(design.switch_width(worst) * 0.1, 3))},
        "predictions": predictions, "passes": log,
    }


def table(record):
    """The sizing and its predictions as text."""
    lines = [f"tree_pump sizing: {record['flying']['units']} units of {record['flying']['unit_w_um']:g} x "
             f"{record['flying']['unit_l_um']:g} um per flying capacitor, C_bs {record['bootstrap']['side_um']:g} x "
             f"{record['bootstrap']['side_um']:g} um; back-end fault on {record['backend_fault']['switch']}", ""]
    lines.append(f"{'switch':<7}{'device':<15}{'W (um)':>8}{'fingers':>9}  chain       input")
    for name, entry in record["switches"].items():
        chain = "boost" if entry["chain"] is None else "-".join(str(scale) for scale in entry["chain"])
        lines.append(f"{name:<7}{entry['device']:<15}{entry['w_um']:>8g}{entry['fingers']:>9d}  {chain:<11} {entry['input'] or ''}")
    lines += ["", f"{'corner':<9}{'I_out':>7}{'eff':>7}{'P_sw':>7}{'P_drv':>7}{'5.12':>7}{'7.9':>7}{'leak':>7}"
                  f"{'gap':>7}{'V_gh':>7}   I_out with a tenth of S6 S9 S10",
              f"{'':<9}{'(uA)':>7}{'(%)':>7}{'(uW)':>7}{'(uW)':>7}{'(uW)':>7}{'(uW)':>7}{'(uW)':>7}{'(pts)':>7}{'(V)':>7}"]
    for name, result in record["predictions"].items():
        gap_text = "none" if result["gap_pts"] is None else f"{result['gap_pts']:.2f}"
        tenth = " ".join(f"{result['tenth_iout_ua'][switch]:.2f}" for switch in BACK_END)
        lines.append(f"{name:<9}{result['iout_ua']:>7.2f}{result['eff_pct']:>7.1f}{result['psw_uw']:>7.2f}{result['pdrv_uw']:>7.2f}"
                     f"{result['eq_5_12_uw']:>7.2f}{result['eq_7_9_uw']:>7.2f}{result['pleak_uw']:>7.3f}{gap_text:>7}"
                     f"{result['gate_high_v']:>7.3f}   {tenth}")
    return "\n".join(lines)
