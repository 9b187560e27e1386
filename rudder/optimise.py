import math

import numpy as np

from .fit import FINGER
from .loss import MIN_WIDTH, UNIT, Design, SizingError, evaluate, gate_high
from .topology import BACK_END, GROUPS

UNIFORM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
WIDEST = 64.0
SIDE_STEP = 0.5
PASSES = 20
GATE_LIMIT = 1.8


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


def snap(widths):
    """Each group's width as its fingers will draw it."""
    snapped = {}
    for group, device in GROUPS.items():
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
