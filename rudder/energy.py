import re
from pathlib import Path

import numpy as np

from . import circuits, fit, spice
from .kit import DEVICES, ParameterError

RISE = 100e-12
DEAD = 2e-9
PERIODS = 4
MEASURED = 2
# a 50 ps step read the last stage's energy per um of gate 6% high at tt
MAX_STEP = 20e-12
# switch gates: kind -> device, finger width, level of source and drain
GATES = {kind: (device, fit.FINGER[device], level)
         for kind, device, level in (("n0", "nfet_01v8_lvt", "0"), ("nph", "nfet_01v8_lvt", "vph"), ("p", "pfet_01v8", "vo"))}
GATE_FINGERS = (2, 8)
BOOT_SIDES = (6.0, 9.0, 12.0)
BOOT_MID = (4.0, 8.0)
REFRESH_W = DEVICES["nfet_01v8_lvt"]["w_min"] / 1000
NOL_FANOUT = 6
MIM_SIDES = (5.0, 10.0, 20.0)
PLATE_CELL = "rp_cfly_2x2"
# stage whose supply current with its input held gives the off-state current per unit
HELD_SCALE = 3
# held levels, by the output of a stage and by the clock of the non-overlap generator
HELD = {"stage_high": (f"rp_inv_{HELD_SCALE}", "0"), "stage_low": (f"rp_inv_{HELD_SCALE}", "vo"),
        "nol_clk_low": ("rp_nol", "0"), "nol_clk_high": ("rp_nol", "vo")}


# the kit's n-well to substrate diode, reverse biased by V_o over a large well so that the junction's
# current stands far above ngspice's least conductance, which the run sets out of the way
WELL_CARD = "sky130_fd_pr__model__parasitic__diode_pd2nw"
WELL_SIZE = 1e6
WELL_GMIN = 1e-21


class EnergyError(ValueError):
    pass


def plate_per_area(extracted):
    """Bottom plate to substrate capacitance per um2 of capm, from the extracted flying-capacitor cell."""
    path = Path(extracted)
    try:
        text = path.read_text()
    except OSError:
        raise EnergyError(f"no extracted {path}; run signoff extract signoff/pump.toml {PLATE_CELL}") from None
    area = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and circuits.MIM in words:
            size = dict(re.findall(r"(\w+)=(\S+)", line))
            try:
                area += float(size["w"]) * float(size["l"])
            except (KeyError, ValueError):
                raise EnergyError(f"{path}: a MIM without a readable w and l: {line.strip()[:80]}") from None
    try:
        plate = sum(value for a, b, value in spice.capacitors(text, str(path)) if {a, b} == {"BOT", "VSS"})
    except spice.SimulationError as problem:
        raise EnergyError(str(problem)) from None
    if area <= 0 or plate <= 0:
        raise EnergyError(f"{path} holds no MIM area or no BOT to VSS capacitance")
    return plate / area


def deck(corner, plate):
    """Every characterisation circuit at one corner, each measured stage on its own supply."""
    period = 1 / corner.fclk
    half = period / 2
    lines = circuits.definitions("rp_inv_1", "rp_inv_3", "rp_inv_9", "rp_inv_27", "rp_nol")
    lines += [f"VPRE vpre 0 {corner.vdd:g}", f"VO vo 0 {corner.vdd:g}", f"VPH vph 0 {corner.vph:g}",
              f"VCLK clk 0 pulse(0 {corner.vdd:g} {RISE:g} {RISE:g} {RISE:g} {half - RISE:g} {period:g})",
              f"VA a 0 pulse(0 {corner.vdd:g} {DEAD:g} {RISE:g} {RISE:g} {half - 2 * DEAD - RISE:g} {period:g})",
              f"VB b 0 pulse(0 {corner.vdd:g} {half + DEAD:g} {RISE:g} {RISE:g} {half - 2 * DEAD - RISE:g} {period:g})"]
    supplies = []

    def supply(name):
        supplies.append(name)
        lines.append(f"V{name} {name} 0 {corner.vdd:g}")
        return name

    # taper: the x3 stage sees an x1 stage's edge and an x9 load
    lines += ["XTP clk t0 vpre 0 rp_inv_1", f"XT1 t0 t1 {supply('et1')} 0 rp_inv_1", f"XT2 t1 t2 {supply('et2')} 0 rp_inv_3",
              f"XT3 t2 t3 {supply('et3')} 0 rp_inv_9", "XT4 t3 t4 vpre 0 rp_inv_27"]

    # x3 stages on switch gates of two widths
    for kind, (device, finger, level) in GATES.items():
        for nf in GATE_FINGERS:
            tag = f"{kind}_{nf}"
            lines += [f"XGP_{tag} clk gp_{tag} vpre 0 rp_inv_1", f"XG1_{tag} gp_{tag} g1_{tag} vpre 0 rp_inv_1",
                      f"XG3_{tag} g1_{tag} g_{tag} {supply('eg_' + tag)} 0 rp_inv_3"]
            body = "vo" if device == "pfet_01v8" else "0"
            lines += circuits.mos(f"SW_{tag}", level, f"g_{tag}", level, body, device, finger, nf=nf)

    # bootstrap branches: an x3 stage on C_bs, whose top plate is the gate; S11 refreshes it to V_ph in phase B
    for side in BOOT_SIDES:
        for mid in BOOT_MID:
            tag = f"{side:g}_{mid:g}"
            lines += [f"XBP_{tag} a bp_{tag} vpre 0 rp_inv_1", f"XBD_{tag} bp_{tag} bd_{tag} {supply('eb_' + tag)} 0 rp_inv_3",
                      f"XCB_{tag} bg_{tag} bd_{tag} {circuits.MIM} w={side:g} l={side:g}",
                      f"CPL_{tag} bd_{tag} 0 {plate * side * side:.6g}",
                      f"XRP_{tag} b rp_{tag} vpre 0 rp_inv_1", f"XRD_{tag} rp_{tag} rg_{tag} {supply('er_' + tag)} 0 rp_inv_1"]
            lines += circuits.mos(f"REF_{tag}", f"bg_{tag}", f"rg_{tag}", "vph", "0", "nfet_01v8_lvt", REFRESH_W)
            lines += circuits.mos(f"MID_{tag}", "vph", f"bg_{tag}", "vph", "0", "nfet_01v8_lvt", 1.0, nf=round(mid))

    # non-overlap generator with the first stages of its chains as load
    lines += ["XNP clk np vpre 0 rp_inv_1", f"XNOL np na nb nan nbn {supply('enol')} 0 rp_nol"]
    for k in range(NOL_FANOUT):
        lines += [f"XLA{k} na la{k} vpre 0 rp_inv_1", f"XLB{k} nb lb{k} vpre 0 rp_inv_1"]

    # held stages and generators on supplies of their own, for the currents with the clock stopped
    for name, (cell, level) in HELD.items():
        outputs = [f"{net}_{name}" for net in (("ha", "hb", "han", "hbn") if cell == "rp_nol" else ("ho",))]
        lines += [f"VH_{name} h_{name} 0 {corner.vdd:g}", f"XH_{name} {level} {' '.join(outputs)} h_{name} 0 {cell}"]

    # MIM units of three sides, each charged once to V_o, for the capacitance per area at this corner
    for side in MIM_SIDES:
        lines += [f"VM{side:g} m{side:g} 0 pwl(0 0 1n 0 1.5n {corner.vdd:g})",
                  f"XM{side:g} m{side:g} 0 {circuits.MIM} w={side:g} l={side:g}"]

    start, stop = (PERIODS - MEASURED) * period, PERIODS * period
    lines += [".control", "op", *[f"let held_{name} = -i(VH_{name})" for name in HELD],
              *[f"print held_{name}" for name in HELD], f"tran 5p {stop:g} 0 {MAX_STEP:g}"]
    lines += [f"meas tran qmim_{side:g} integ i(VM{side:g}) from=0.5n to=3n" for side in MIM_SIDES]
    lines += [f"meas tran q_{name} integ i(V{name}) from={start:g} to={stop:g}" for name in supplies]
    for side in BOOT_SIDES:
        for mid in BOOT_MID:
            tag = f"{side:g}_{mid:g}"
            # levels in the middle of phase A (boosted) and of phase B (refreshed), and the peak with the drivers' kick
            lines += [f"meas tran high_{tag} avg v(bg_{tag}) from={start + 0.2 * period:g} to={start + 0.3 * period:g}",
                      f"meas tran low_{tag} avg v(bg_{tag}) from={start + 0.7 * period:g} to={start + 0.8 * period:g}",
                      f"meas tran peak_{tag} max v(bg_{tag}) from={start:g} to={stop:g}"]
    # dead times: A falls before B rises at the clock's falling edge, and B falls before A rises
    mid_level = corner.vdd / 2
    lines += [f"meas tran ta_fall when v(na)={mid_level:g} fall=1 from={start:g}",
              f"meas tran tb_rise when v(nb)={mid_level:g} rise=1 from={start:g}",
              f"meas tran tb_fall when v(nb)={mid_level:g} fall=1 from={start:g}",
              f"meas tran ta_rise when v(na)={mid_level:g} rise=1 from={start:g}",
              ".endc"]
    return "\n".join(lines), supplies


def characterise(corner, extracted, folder, kit="sky130A"):
    plate = plate_per_area(extracted)
    body, supplies = deck(corner, plate)
    log = spice.run(folder, f"driver energy at {corner.name}", corner, body, kit)
    tags = [f"{side:g}_{mid:g}" for side in BOOT_SIDES for mid in BOOT_MID]
    names = [f"q_{name}" for name in supplies] + [f"{edge}_{tag}" for tag in tags for edge in ("high", "low", "peak")]
    names += ["ta_fall", "tb_rise", "tb_fall", "ta_rise"] + [f"qmim_{side:g}" for side in MIM_SIDES]
    names += [f"held_{name}" for name in HELD]
    values = spice.measures(log, names)
    energy = {name: -values[f"q_{name}"] * corner.vdd / MEASURED for name in supplies}
    for name, joules in energy.items():
        if not joules > 0:
            raise EnergyError(f"supply {name} at {corner.name} gave {joules:.3g} J a cycle, not a positive energy")
    mim = mim_density({side: -values[f"qmim_{side:g}"] / corner.vdd for side in MIM_SIDES})
    return summarise(corner, plate, energy, values) | {"mim": mim, "well": well(corner, Path(folder) / "well", kit)}


def well(corner, folder, kit="sky130A"):
    """Reverse current of the kit's n-well diode at V_o, per um² of well and per um of its edge."""
    size = f"{WELL_SIZE:g}"
    body = "\n".join([f".options gmin={WELL_GMIN:g}",
                      f"VWA wa 0 {corner.vdd:g}", f"XWA 0 wa {WELL_CARD} area={size} perim=1e-6",
                      f"VWP wp 0 {corner.vdd:g}", f"XWP 0 wp {WELL_CARD} area=1e-6 perim={size}",
                      ".control", "op", f"let well_area = -i(VWA)/{size}", f"let well_edge = -i(VWP)/{size}",
                      "print well_area well_edge", ".endc"])
    log = spice.run(folder, f"n-well diode at {corner.name}", corner, body, kit)
    values = spice.measures(log, ["well_area", "well_edge"])
    for name, current in values.items():
        if not current > 0:
            raise EnergyError(f"the n-well diode at {corner.name} gave {name} = {current:.3g} A, not a reverse current")
    return {"card": WELL_CARD, "a_per_um2": values["well_area"], "a_per_um": values["well_edge"]}


def mim_density(capacitance):
    """C = ca·(side + dw)² through units of several sides: sqrt(C) is linear in the side."""
    sides = np.array(sorted(capacitance))
    roots = np.sqrt([capacitance[side] for side in sides])
    if len(sides) < 2 or not np.all(np.isfinite(roots)) or np.any(roots <= 0):
        raise EnergyError(f"MIM capacitances {capacitance} do not give a density")
    slope, intercept = np.polyfit(sides, roots, 1)
    if not slope > 0:
        raise EnergyError(f"MIM capacitance does not grow with the side: {capacitance}")
    fitted = (slope * sides + intercept) ** 2
    error = float(np.max(np.abs(fitted / (roots ** 2) - 1)))
    return {"f_per_um2": float(slope ** 2), "dw_um": float(intercept / slope), "max_error": error,
            "measured": {f"{side:g}": capacitance[side] for side in sides}}


def mim_capacitance(record, w, l):
    """One cap_mim_m3_1 of w by l um at the record's corner."""
    dw = record["mim"]["dw_um"]
    return record["mim"]["f_per_um2"] * (w + dw) * (l + dw)


def summarise(corner, plate, energy, values):
    """Per-unit energies from the measured supplies."""
    stage = energy["et2"] / 3
    gates, selfs = {}, {}
    for kind, (_device, finger, _level) in GATES.items():
        low, high = GATE_FINGERS
        slope = (energy[f"eg_{kind}_{high}"] - energy[f"eg_{kind}_{low}"]) / ((high - low) * finger)
        gates[kind] = slope
        selfs[kind] = (energy[f"eg_{kind}_{low}"] - slope * low * finger) / 3
    bootstrap = []
    for side in BOOT_SIDES:
        for mid in BOOT_MID:
            tag = f"{side:g}_{mid:g}"
            bootstrap.append({"side_um": side, "mid_um": mid, "driver": 3, "refresh_um": REFRESH_W,
                              "energy": energy[f"eb_{tag}"] + energy[f"er_{tag}"],
                              "gate_high": values[f"high_{tag}"], "gate_low": values[f"low_{tag}"],
                              "gate_peak": values[f"peak_{tag}"]})
    dead = (values["tb_rise"] - values["ta_fall"], values["ta_rise"] - values["tb_fall"])
    if min(dead) <= 0:
        raise EnergyError(f"the non-overlap phases overlap at {corner.name}: dead times {dead[0]:.3g} and {dead[1]:.3g} s")
    held = {}
    for name, (cell, _level) in HELD.items():
        current = values[f"held_{name}"]
        if not current > 0:
            raise EnergyError(f"the held {cell} ({name}) at {corner.name} drew {current:.3g} A from VDRV, not a positive current")
        held[f"{name}_a"] = current / HELD_SCALE if cell.startswith("rp_inv_") else current
    return {"corner": fit.corner_record(corner), "fclk": corner.fclk, "vdd": corner.vdd, "held": held,
            "stage": stage, "stage_x9": energy["et3"] / 9, "first_x1": energy["et1"],
            "gate_per_um": gates, "self_per_unit": selfs, "plate_f_per_um2": plate,
            "bootstrap": bootstrap,
            "non_overlap": {"energy": energy["enol"], "fanout": NOL_FANOUT, "dead_ab_s": dead[0], "dead_ba_s": dead[1]}}


def chain(record, scales, kind, width):
    """Energy a cycle of a taper chain of the given stage scales ending on a switch gate of width um."""
    if not scales or any(not isinstance(scale, int) or scale < 1 for scale in scales):
        raise ParameterError(f"stage scales {scales!r} are not whole and positive")
    if kind not in record["gate_per_um"]:
        raise ParameterError(f"no gate kind {kind!r}; known: {', '.join(record['gate_per_um'])}")
    inner = sum(scales[:-1]) * record["stage"]
    return inner + scales[-1] * record["self_per_unit"][kind] + width * record["gate_per_um"][kind]


def table(fit_record, energy_record):
    """The fitted constants and energies of one corner as text a designer reads."""
    corner = fit_record["corner"]
    head = (f"corner {corner['name']}: {corner['process']}, {corner['temp']:g} C, V_o {corner['vdd']:g} V, "
            f"V_ph {corner['params']['vph']:g} V, F_clk {corner['params']['fclk'] / 1e6:g} MHz; "
            f"{fit_record['ngspice']}, section {fit_record['models']['section']} of {fit_record['models']['library']}")
    lines = [head, "",
             f"{'device':<15}{'W/L (um)':>11}{'mu_cox':>12}{'V_th0':>8}{'body':>7}{'R_on err rms':>14}{'max':>8}"
             f"{'points':>8}{'C_g':>12}{'C_g':>10}{'local':>8}",
             f"{'':<15}{'':>11}{'(uA/V2)':>12}{'(V)':>8}{'(V/V)':>7}{'(%)':>14}{'(%)':>8}{'':>8}{'(fF/um2)':>12}{'(fF/um)':>10}{'(%)':>8}"]
    for device, entry in fit_record["devices"].items():
        residual = entry["residual"]
        lines.append(f"{device:<15}{entry['w_um']:>6g}/{entry['l_um']:<4g}{entry['mu_cox'] * 1e6:>12.1f}{entry['vth0']:>8.3f}"
                     f"{entry['body']:>7.3f}{residual['rms_pct']:>14.1f}{residual['max_pct']:>8.1f}{residual['points']:>8d}"
                     f"{entry['cg_area_ff_um2']:>12.2f}{entry['cg_width_ff_um']:>10.3f}{fit.local_worst(entry['local']):>8.1f}")
    e = energy_record
    fj = 1e15
    lines += ["", "energy a cycle (fJ), from VDRV",
              f"  taper-3 stage, per unit of 0.42/0.84 um: {e['stage'] * fj:.2f} (x3 stage), {e['stage_x9'] * fj:.2f} (x9 stage)",
              "  last stage on a switch gate: per unit of stage, and per um of switch width",
              *[f"    {kind:<4} {GATES[kind][0]:<14} at {GATES[kind][2]:<4}  stage {e['self_per_unit'][kind] * fj:.2f}"
                f"   gate {e['gate_per_um'][kind] * fj:.3f}" for kind in GATES],
              f"  bootstrap branch, x3 driver on C_bs plus the x1 refresh driver and a {REFRESH_W:g} um S11"
              f" (plate {e['plate_f_per_um2'] * 1e15 * 1e3:.1f} aF/um2):",
              *[f"    C_bs {b['side_um']:g} x {b['side_um']:g} um, mid switch {b['mid_um']:g} um: {b['energy'] * fj:.2f},"
                f" gate {b['gate_low']:.3f} to {b['gate_high']:.3f} V, peak {b['gate_peak']:.3f} V" for b in e["bootstrap"]],
              f"  non-overlap generator, {e['non_overlap']['fanout']} x1 loads a phase: {e['non_overlap']['energy'] * fj:.2f},"
              f" dead time {e['non_overlap']['dead_ab_s'] * 1e9:.2f} ns (A to B), {e['non_overlap']['dead_ba_s'] * 1e9:.2f} ns (B to A)",
              "", "current from VDRV with the clock stopped (nA)",
              f"  taper stage, per unit: {e['held']['stage_high_a'] * 1e9:.3g} with its output high,"
              f" {e['held']['stage_low_a'] * 1e9:.3g} with its output low",
              f"  non-overlap generator: {e['held']['nol_clk_low_a'] * 1e9:.3g} with CLK held low,"
              f" {e['held']['nol_clk_high_a'] * 1e9:.3g} held high",
              f"  n-well to substrate at V_o ({e['well']['card']}): {e['well']['a_per_um2'] * 1e18:.3g} aA/um2,"
              f" {e['well']['a_per_um'] * 1e18:.3g} aA/um"]
    return "\n".join(lines)
