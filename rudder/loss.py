import math

import numpy as np

from . import energy, fit
from .fit import FINGER
from .kit import DEVICES, pfet_well
from .topology import BOOTSTRAPPED, EVERY, FLYING, GROUPS, SWITCHES
from .wiring import node_power

STAGES = 3
MIN_WIDTH = max(DEVICES[device]["w_min"] for device in FINGER) / 1000
UNIT = (20.0, 20.0)
TENTH = 0.1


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
        return self.widths[SWITCHES[switch].group]

    def uniform(self, width):
        return Design({group: width for group in GROUPS}, self.units, self.side)

    def cut(self, switch):
        """The design with one switch alone at a tenth of its width."""
        cut = Design(self.widths, self.units, self.side)
        cut.overrides = {switch: tenth_width(self.width(switch))}
        return cut

    def switch_width(self, switch):
        return self.overrides.get(switch, self.width(switch))


def tenth_width(width):
    """A tenth of a width on the nm grid, not under the model minimum."""
    return max(MIN_WIDTH, round(TENTH * width, 3))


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


# slow and fast switching limits
def slow_swing(vph, vdd, stages=STAGES):
    """Each flying capacitor's swing in the slow-switching limit, d = ((N+1)·V_ph − V_o)/N; none backwards."""
    return max((stages + 1) * vph - vdd, 0.0) / stages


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


# switch resistance and the levels that it sees
def resistance(device_fit, width, gate, mid, vsb):
    """Eq. 5.14: R_on = 1/(mu·C_ox·(W/L)·(V_g − V_th − (V_d + V_s)/2)), mu·C_ox and V_th from the local fit at the
    bias; infinite without overdrive."""
    return fit.channel_resistance(device_fit, width, gate, mid, vsb)


def on_levels(group, vph, vdd, swing, high):
    """Gate level, mean channel level and source-body bias while the switch carries charge, as eq. 5.14 takes them.

    Each capacitor swings by swing; the pfet is seen from its well at V_o, in its own polarity.
    """
    p, o, d = vph, vdd, swing
    return {"front_top": (o, p - d / 4, p - d / 2), "rail": (o, 0.0, 0.0), "front_bottom": (o, p, p),
            "mid": (high, 2 * p - d, 2 * p - 1.5 * d), "back_rail": (o, 0.0, 0.0),
            "back_out": (o, -d / 4, 0.0)}[group]


def off_levels(switch, vph, vdd, swing, high):
    """V_gs, V_ds and V_sb of a switch while it is off, in its own polarity."""
    p, o, d = vph, vdd, swing
    return {"S1": (0.0, p, p), "S5": (0.0, p, p), "S3": (0.0, p, 0.0), "S7": (0.0, p, 0.0),
            "S4": (0.0, p, 0.0), "S8": (0.0, p, 0.0), "S2": (0.0, o - p, p), "S6": (p, p, 0.0),
            "S9": (0.0, 2 * p - d, 0.0), "S10": (0.0, o - (2 * p - d), 0.0),
            "S11": (0.0, high - p, p), "S12": (0.0, high - p, p)}[switch]


# bootstrapped gates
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
    return corner.vdd ** 2 * (series + boost_plate(corner, side)) + 3 * e["self_per_unit"]["nph"] + refresh


def boost_plate(corner, side):
    """Bottom plate to substrate of one C_bs, which its x3 stage swings by V_o; the kit's MIM model has none."""
    return corner.plate * side * side


def boost_plate_energy(corner, side):
    """The part of a bootstrap branch's energy that charges its bottom plate, at the branch's fitted scale."""
    return corner.boost["scale"] * corner.vdd ** 2 * boost_plate(corner, side)


def gate_high(corner, side, mid, wiring=None, gate=None):
    """V_ph plus V_o shared between C_bs and the gate; an extraction's wiring adds to the gate's side and, where
    it joins the gate to its own plate, to C_bs, for the named lifted gate or else the less favourable of both."""
    c_bs = energy.mim_capacitance(corner.energy, side, side)
    c_x = corner.boost["k"] * mid + corner.boost["c0"]
    if wiring:
        c_bs += wiring["lifted_plate_f"][gate] if gate else min(wiring["lifted_plate_f"].values())
        c_x += wiring["lifted_f"][gate] if gate else max(wiring["lifted_f"].values())
    return corner.vph + corner.vdd * c_bs / (c_bs + c_x)


def boost_energy(corner, side, mid):
    """One bootstrap branch a cycle, with the x1 stage before its x3 driver."""
    return corner.boost["scale"] * _boost_formula(corner, corner.boost, side, mid) + corner.energy["stage"]


# gate drivers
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


def driver_energy(design, corner):
    """Energy a cycle of each switch's chain and of each bootstrap branch."""
    chains = {}
    for name, switch in SWITCHES.items():
        if switch.load is None:
            continue
        width = design.switch_width(name)
        chains[name] = energy.chain(corner.energy, chain_scales(corner, switch.load, width), switch.load, width)
    boosts = {switch.gate: boost_energy(corner, design.side, design.switch_width(name))
              for name, switch in BOOTSTRAPPED.items()}
    return chains, boosts


# leakage and bottom plates
def leakage(design, corner, swing, highs):
    """Power that each switch leaks while it is off, for half a period; the refresh switches at the least width.

    highs: the high level of each lifted gate, which its refresh switch holds off.
    """
    leaks = {}
    for name, switch in EVERY.items():
        width = design.switch_width(name) if name in SWITCHES else MIN_WIDTH
        high = highs.get(switch.drain, min(highs.values()))
        vgs, vds, vsb = off_levels(name, corner.vph, corner.vdd, swing, high)
        current = fit.leakage(corner.device(switch.device), width, vgs, max(vds, 0.0), vsb)
        leaks[name] = 0.5 * current * max(vds, 0.0)
    return leaks


def phase_a_shunt(design, corner, high):
    """Current from V_ph to ground in phase A through S5, S6 and S9: S12 holds g6 at V_ph, S5 holds C2 top at
    V_ph and S9 grounds C3 bottom, so S6 sees V_ph from gate and drain to its grounded source. The leakage
    table's current at those levels; leakage() prices it for half a period."""
    vgs, vds, vsb = off_levels("S6", corner.vph, corner.vdd, slow_swing(corner.vph, corner.vdd), high)
    return fit.leakage(corner.device(SWITCHES["S6"].device), design.switch_width("S6"), vgs, max(vds, 0.0), vsb)


def plate_power(design, corner, swing):
    """Bottom plates to substrate, each the capm area of one flying capacitor at the extracted plate capacitance."""
    plate = corner.plate * design.units * UNIT[0] * UNIT[1]
    return node_power({f"{bottom}|rail": plate for _top, bottom in FLYING.values()}, corner.vph, corner.vdd, swing,
                      corner.fclk)


def evaluate(design, corner, wiring=None):
    """The loss model at one corner: currents, powers and efficiency.

    wiring: the terms of rudder.wiring for this design, from an extraction; without them the layout's parasitics
    are the bootstrap and flying-capacitor bottom plates of the model, which the driver and plate terms keep
    apart from the devices' own.
    """
    (i_out, drive, r_ssl, c_fly, p_device, p_wiring, p_drv, p_leak, p_plate, extracted_nodes, p_out, p_in, efficiency,
     plates, e_nol, terms) = _powers(design, corner, wiring)
    p, f = corner.vph, corner.fclk
    highs, high, swing, r_on, r_wire, r_fsl, chains, boosts, leaks, shunt, _sums = terms
    # what the phase-A shunt through S6 costs: its share of the leakage is the whole of S6's
    unshunted = (p_out - p_drv) / (p_in - leaks["S6"]) if p_in > leaks["S6"] else -math.inf
    return {
        "iout_ua": i_out * 1e6, "iin_ua": p_in / p * 1e6, "eff_pct": 100 * efficiency,
        "pin_uw": p_in * 1e6, "pout_uw": p_out * 1e6, "psw_uw": (i_out * drive + p_plate) * 1e6,
        "pdrv_uw": p_drv * 1e6, "pdrv_device_uw": p_device * 1e6, "pdrv_wiring_uw": p_wiring * 1e6,
        "pleak_uw": p_leak * 1e6, "pplate_uw": p_plate * 1e6, "pplate_from": "extraction" if extracted_nodes else "model",
        "pdrv_chains_uw": f * sum(chains.values()) * 1e6, "pdrv_boost_uw": f * (sum(boosts.values()) - plates) * 1e6,
        "pdrv_nol_uw": f * e_nol * 1e6, "swing_v": swing, "gate_high_v": high, "gate_high_by_gate_v": dict(highs),
        "shunt_ua": shunt * 1e6, "shunt_pts": 100 * (unshunted - efficiency),
        "r_ssl_kohm": r_ssl / 1e3, "r_fsl_kohm": r_fsl / 1e3, "c_fly_pf": c_fly * 1e12,
        "r_on_kohm": {switch: value / 1e3 for switch, value in r_on.items()},
        "r_wire_kohm": {switch: value / 1e3 for switch, value in r_wire.items()},
        "leak_nw": {switch: value * 1e9 for switch, value in leaks.items()},
    }


def figures(design, corner, wiring=None):
    """What the search reads of evaluate, to the same digits: {eff_pct, iout_ua, gate_high_v}."""
    (i_out, *_rest, efficiency, _plates, _e_nol, terms) = _powers(design, corner, wiring)
    return {"eff_pct": 100 * efficiency, "iout_ua": i_out * 1e6, "gate_high_v": terms[1]}


def _powers(design, corner, wiring):
    p, o, f = corner.vph, corner.vdd, corner.fclk
    c_fly = design.units * corner.unit
    terms = _switch_terms(design, corner, wiring)
    swing, r_fsl, boosts = terms[2], terms[5], terms[7]
    chain_sum, boost_sum, p_leak = terms[10]
    p_nodes = _extracted_plates(wiring, corner, swing)
    drive = (STAGES + 1) * p - o
    r_ssl = slow_resistance(c_fly, f)
    i_out = output_current(drive, r_ssl, r_fsl)

    plates = len(boosts) * boost_plate_energy(corner, design.side)
    e_nol = corner.energy["non_overlap"]["energy"]
    p_device = f * (chain_sum + boost_sum - plates + e_nol)
    # where the extraction carries no capacitance of a kind, the model's bottom plates stand for it
    extracted_nets = bool(wiring) and wiring["driven_f"] > 0
    extracted_nodes = p_nodes is not None
    p_wiring = f * o * o * wiring["driven_f"] if extracted_nets else f * plates
    p_drv = p_device + p_wiring
    p_plate = p_nodes if extracted_nodes else _model_plates(design, corner, swing)

    p_out = o * i_out
    p_in = (STAGES + 1) * p * i_out + p_plate + p_leak
    efficiency = (p_out - p_drv) / p_in if p_in > 0 else -math.inf
    return (i_out, drive, r_ssl, c_fly, p_device, p_wiring, p_drv, p_leak, p_plate, extracted_nodes, p_out, p_in,
            efficiency, plates, e_nol, terms)


def _extracted_plates(wiring, corner, swing):
    """node_power of the extraction's flying nodes, None where it carries none; kept on the corner."""
    if not (bool(wiring) and sum(wiring["nodes_f"].values()) > 0):
        return None
    memo = corner.__dict__.setdefault("_nodes", {})
    key = (tuple(wiring["nodes_f"].items()), swing)
    if key not in memo:
        memo[key] = node_power(wiring["nodes_f"], corner.vph, corner.vdd, swing, corner.fclk)
    return memo[key]


def _model_plates(design, corner, swing):
    """plate_power, kept on the corner for each unit count."""
    memo = corner.__dict__.setdefault("_plates", {})
    key = (design.units, swing, corner.plate)
    if key not in memo:
        memo[key] = plate_power(design, corner, swing)
    return memo[key]


def _switch_terms(design, corner, wiring):
    """The terms of evaluate that do not depend on the unit count, kept on the corner for each width set, side
    and wiring object, since the search evaluates the same widths at many unit counts."""
    parts = corner.__dict__.get("_parts")
    if parts is None or parts[0] is not corner.fit or parts[1] is not corner.energy:
        parts = corner._parts = (corner.fit, corner.energy, {})
    # the switch terms read of the wiring only what every design takes as extracted; the entry holds those
    # parts, so their identities stay theirs
    held = None if not wiring else (wiring["lifted_f"], wiring["lifted_plate_f"], wiring["path_ohm"])
    key = (tuple(design.widths.values()), tuple(sorted(design.overrides.items())), design.side,
           None if held is None else tuple(id(part) for part in held))
    found = parts[2].get(key)
    if found is not None:
        return found[1]
    p, o = corner.vph, corner.vdd
    # each lifted gate with its own switch's width, so a cut S6 sees its own, higher level
    highs = {switch.gate: gate_high(corner, design.side, design.switch_width(name), wiring, switch.gate)
             for name, switch in BOOTSTRAPPED.items()}
    high = min(highs.values())
    # levels at the slow-switching swing, as the thesis's Table 5.1 takes them before charge sharing
    swing = slow_swing(p, o)
    r_on, r_wire = {}, {}
    for name, switch in SWITCHES.items():
        gate, level, vsb = on_levels(switch.group, p, o, swing, highs.get(switch.gate, high))
        r_on[name] = resistance(corner.device(switch.device), design.switch_width(name), gate, level, vsb)
        r_wire[name] = wiring["path_ohm"][name] if wiring else 0.0
    r_fsl = fast_resistance(r_on[name] + r_wire[name] for name in SWITCHES)
    chains, boosts = driver_energy(design, corner)
    leaks = leakage(design, corner, swing, highs)
    shunt = phase_a_shunt(design, corner, high)
    sums = (sum(chains.values()), sum(boosts.values()), sum(leaks.values()))
    terms = (highs, high, swing, r_on, r_wire, r_fsl, chains, boosts, leaks, shunt, sums)
    parts[2][key] = (held, terms)
    return terms


# store current with the clock stopped
HELD_CLOCK = {"low": {"A": False, "B": True}, "high": {"A": True, "B": False}}


def held_stages(scales, source, clock):
    """(scale, output high) of each stage of a chain from a phase net, with CLK held "low" or "high"."""
    if clock not in HELD_CLOCK:
        raise SizingError(f"the clock is held low or high, not {clock!r}")
    if source not in ("A", "B", "AN", "BN"):
        raise SizingError(f"chain input {source!r} is not a phase net")
    if not scales or any(isinstance(scale, bool) or not isinstance(scale, int) or scale < 1 for scale in scales):
        raise SizingError(f"stage scales {scales!r} are not whole and positive")
    level = HELD_CLOCK[clock][source[0]] != source.endswith("N")
    stages = []
    for scale in scales:
        level = not level
        stages.append((scale, level))
    return stages


def held_store_bound(design, corner, clock, vph):
    """Upper bound of the current out of V_o with the clock held, from the off switches' leakage table and the
    kit's n-well diode.

    V_o feeds S10's n-well, which leaks into the substrate in either state, and reaches the rest of the pump
    only through S10. Held low (phase B) S10 is on and puts V_o on C3 top, which S2 joins to the rest of the
    pump, and S2's drain junction to the substrate: C3 passes no direct current,
    and S1 and S11 hold S2's source and gate at V_ph. Held high (phase A) S10 is off, and its current can
    leave C3 top and C1 top, which S2 joins, only through S1, whose gate is at 0 and source at VPH, and
    through S2's two junctions to the substrate. Each junction draws no more than S2 with V_o across it
    from a grounded source. The table's edge values and the gate at its source err high.
    """
    o = corner.vdd
    nfet = corner.device(SWITCHES["S2"].device)
    junction = fit.leakage(nfet, design.switch_width("S2"), 0.0, o, 0.0)
    well = well_leakage(design, corner)
    if clock == "low":
        return fit.leakage(nfet, design.switch_width("S2"), 0.0, o - vph, vph) + junction + well
    return (fit.leakage(corner.device(SWITCHES["S1"].device), design.switch_width("S1"), 0.0, o - vph, vph)
            + 2 * junction + well)


def well_leakage(design, corner):
    """Current from V_o into the substrate through S10's n-well, at the kit's diode card."""
    device = SWITCHES["S10"].device
    finger, count = fingers(design.switch_width("S10"), device)
    area, perimeter = pfet_well({"device": device, "w": finger, "nf": count})
    well = corner.energy["well"]
    return well["a_per_um2"] * area + well["a_per_um"] * perimeter


def stopped_loss(design, corner, chains, vph=None):
    """Current that the store pays with CLK held low and held high, in nA, and the larger of the two.

    chains maps each switch with a driver, and each lifted gate for the chain on its C_bs plate, to
    (stage scales, input net) as the sizing record holds them. VDRV pays the off device of every held
    stage, per unit of stage, and the non-overlap generator; V_o is bounded by held_store_bound. vph sets
    the cell's level, 0 for the lockout.
    """
    held = corner.energy["held"]
    vph = corner.vph if vph is None else vph
    # the bootstrap branches: the chains on the C_bs plates and those of the refresh switches
    boost = {switch.gate for switch in BOOTSTRAPPED.values()} | (set(EVERY) - set(SWITCHES))
    wanted = boost | {name for name, switch in SWITCHES.items() if switch.load}
    if set(chains) != wanted:
        missing, extra = sorted(wanted - set(chains)), sorted(set(chains) - wanted)
        raise SizingError(f"the chains lack {', '.join(missing) or 'nothing'} and hold unknown {', '.join(extra) or 'nothing'}")
    states = {}
    for clock in HELD_CLOCK:
        drivers, branches = {}, {}
        for name, (scales, source) in chains.items():
            current = sum(scale * held["stage_high_a" if high else "stage_low_a"] for scale, high in held_stages(scales, source, clock))
            (branches if name in boost else drivers)[name] = current * 1e9
        nol = held[f"nol_clk_{clock}_a"] * 1e9
        vdrv = sum(drivers.values()) + sum(branches.values()) + nol
        vo = held_store_bound(design, corner, clock, vph) * 1e9
        states[clock] = {"chains_na": drivers, "boost_na": branches, "nol_na": nol, "vdrv_na": vdrv, "vo_na": vo,
                         "store_na": vdrv + vo}
    worst = max(states, key=lambda clock: states[clock]["store_na"])
    return {"held": states, "leak_na": states[worst]["store_na"], "clock": worst, "vph": vph}
