import functools
import math

import numpy as np

from .area import ARRAYS, footprint
from .loss import (MIN_WIDTH, UNIT, Design, SizingError, boost_energy, chain_scales, evaluate, fingers, figures,
                   gate_high, on_levels, resistance, slow_swing, unit_energy)
from .topology import BACK_END, GROUPS, SWITCHES
from .wiring import terms as wiring_terms

UNIFORM = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
WIDEST = 64.0
# widths of the widest group that the search tries, 10% apart
SCALES = tuple(float(value) for value in np.geomspace(MIN_WIDTH, WIDEST, 54))
SIDE_STEP = 0.5
SIDE_GROWTH = 1.1
LARGEST_SIDE = 30.0
PASSES = 10
REFINE_STEP = 0.1
REFINE_ROUNDS = 30
GATE_LIMIT = 1.8
BOOST_CHAIN = [1, 3]
START = {"front_top": 4.0, "rail": 4.0, "front_bottom": 4.0, "mid": 8.0, "back_rail": 4.0, "back_out": 12.0}


def best_gap(own, uniform, floor):
    """Best efficiency among the uniform pumps that meet the current floor, less the design's, in points; None
    when no uniform pump meets the floor. uniform: (I_out in uA, efficiency in %) of each."""
    best = max((eff for iout, eff in uniform if iout >= floor), default=None)
    return None if best is None else best - own


def gap(design, corner, floor, wiring=None):
    """The sweep gap that the model predicts. The uniform pumps keep the design's wiring, as the sweep bench
    derives them from its extracted netlist."""
    uniform = []
    for width in UNIFORM:
        result = figures(design.uniform(width), corner, wiring=wiring)
        uniform.append((result["iout_ua"], result["eff_pct"]))
    return best_gap(figures(design, corner, wiring=wiring)["eff_pct"], uniform, floor)


def tenth_cuts(design, corner, wiring=None):
    return {switch: evaluate(design.cut(switch), corner, wiring=wiring)["iout_ua"] for switch in BACK_END}


def binding_corner(design, corners, wiring=None):
    """The corner where the design gives the least current."""
    return min(corners, key=lambda corner: evaluate(design, corner, wiring=wiring)["iout_ua"])


def least_efficient(results):
    """The corner name whose efficiency is least: {corner: evaluation}."""
    return min(results, key=lambda name: results[name]["eff_pct"])


def widest_miss(tenths):
    """The back-end switch whose tenth gives the least current at any corner: {corner: {switch: uA}}."""
    return min(BACK_END, key=lambda switch: min(cut[switch] for cut in tenths.values()))


def shares(design, corner):
    """Relative group widths that share a total switch resistance at the least driver power.

    Each group of eq. 5.5 adds 2·ρ_g/W_g to R_FSL and e_g·W_g to the driver energy a cycle; for a given
    R_FSL the sum of energies is least at W_g ∝ sqrt(ρ_g/e_g), the per-path form of the balance of the
    thesis's eq. 7.8 and 7.9.
    """
    p, o = corner.vph, corner.vdd
    swing = slow_swing(p, o)
    high = gate_high(corner, design.side, design.width("S2"))
    _e_in, per_um = unit_energy(corner)
    found = {}
    for group in GROUPS:
        members = [name for name, switch in SWITCHES.items() if switch.group == group]
        rho, cost = 0.0, 0.0
        for name in members:
            switch = SWITCHES[name]
            gate, level, vsb = on_levels(group, p, o, swing, high)
            rho += 2 * resistance(corner.device(switch.device), 1.0, gate, level, vsb)
            if switch.load is not None:
                cost += per_um[switch.load]
            else:
                cost += boost_slope(corner, design.side, design.width(name))
        if not (math.isfinite(rho) and rho > 0 and cost > 0):
            raise SizingError(f"{corner.name}: group {group} has no finite resistance or no driver cost per um")
        found[group] = math.sqrt(rho / cost)
    scale = max(found.values())
    return {group: value / scale for group, value in found.items()}


def boost_slope(corner, side, width):
    """Energy a cycle per um of a bootstrapped gate, with C_bs grown beside it to hold the gate's level."""
    step = 0.01 * width

    def held(mid):
        grown = (corner.boost["k"] * mid + corner.boost["c0"]) / (corner.boost["k"] * width + corner.boost["c0"])
        return boost_energy(corner, side * math.sqrt(grown), mid)

    return (held(width + step) - held(width - step)) / (2 * step)


def peak_of(side, mid, corners, wiring=None):
    """The largest gate peak over the corners: the gate's high level plus the drivers' largest simulated kick."""
    levels = [gate_high(corner, side, mid, wiring) for corner in corners]
    kicks = [max(b["gate_peak"] - b["gate_high"] for b in corner.energy["bootstrap"]) for corner in corners]
    return max(level + kick for level, kick in zip(levels, kicks))


def choose_side(mid, corners, floor, largest=LARGEST_SIDE, wiring=None):
    """The smallest C_bs side (0.5 um steps) whose gate reaches the floor at every corner and stays under the rating."""
    side = 2.0
    while side <= largest:
        levels = [gate_high(corner, side, mid, wiring) for corner in corners]
        if min(levels) >= floor:
            if peak_of(side, mid, corners, wiring) > GATE_LIMIT:
                raise SizingError(f"a C_bs of {side:g} um reaches {floor:g} V but its peak passes {GATE_LIMIT} V")
            return side
        side += SIDE_STEP
    raise SizingError(f"no C_bs up to {largest:g} um on a side lifts a {mid:g} um gate to {floor:g} V at every corner")


def side_ladder(least, largest=LARGEST_SIDE):
    """C_bs sides from the least that lifts the gate to the floor, each about 10% over the last, on the 0.5 um
    step, up to the largest."""
    sides = [least]
    while True:
        side = max(sides[-1] + SIDE_STEP, round(sides[-1] * SIDE_GROWTH / SIDE_STEP) * SIDE_STEP)
        if side > largest:
            return sides
        sides.append(side)


def snap(widths):
    """Each group's width as its fingers will draw it."""
    snapped = {}
    for group, device in GROUPS.items():
        finger, count = fingers(max(widths[group], MIN_WIDTH), device)
        snapped[group] = round(finger * count, 3)
    return snapped


def columns(design, reference):
    """(fingers, chain scales) of every column of the switch row, in the layout's order: each bootstrapped
    switch is followed by the refresh switch of its gate and by the chain of its C_bs plate."""
    found = []
    for name, switch in SWITCHES.items():
        width = design.switch_width(name)
        _finger, count = fingers(width, switch.device)
        found.append((count, chain_scales(reference, switch.load, width) if switch.load else []))
        if switch.plate:
            found.append((1, chain_scales(reference, "nph", MIN_WIDTH)))
            found.append((0, BOOST_CHAIN))
    return found


def area_of(design, reference):
    return dict(_area(reference, tuple(design.widths.values()), tuple(sorted(design.overrides.items())), design.units,
                      design.side))


@functools.lru_cache(maxsize=65536)
def _area(reference, widths, overrides, units, side):
    design = Design(dict(zip(GROUPS, widths)), units, side)
    design.overrides = dict(overrides)
    return footprint(units, UNIT, side, columns(design, reference))


def trial(widths, units, corners, aims, wiring):
    """Candidates of one width set with snapped widths, each evaluated at every corner: C_bs from the least side
    that lifts its gate to the floor up the side ladder, while the least-corner efficiency rises and the gate's
    peak stays under the rating. Empty where no C_bs lifts the gate."""
    widths = snap({group: max(MIN_WIDTH, width) for group, width in widths.items()})
    # the wiring terms follow the widths and the unit count, not the side
    terms = wiring_terms(wiring, Design(widths, units, 1.0))
    try:
        least = choose_side(widths["mid"], corners, aims["gate_v"], wiring=terms)
    except SizingError:
        return []
    found = []
    for side in side_ladder(least):
        if side > least and peak_of(side, widths["mid"], corners, terms) > GATE_LIMIT:
            break
        design = Design(widths, units, side)
        results = {corner.name: figures(design, corner, wiring=terms) for corner in corners}
        candidate = {"design": design, "terms": terms, "results": results,
                     "eff_least": min(result["eff_pct"] for result in results.values()),
                     "iout_least": min(result["iout_ua"] for result in results.values())}
        if found and candidate["eff_least"] <= found[-1]["eff_least"]:
            break
        found.append(candidate)
    return found


def judge(candidate, corners, aims, stopped, reference):
    """The constraints that a candidate misses, by name; empty when it meets all of them."""
    design, terms = candidate["design"], candidate["terms"]
    misses = []
    if area_of(design, reference)["area_um2"] > aims["area_um2"]:
        misses.append("area")
    if candidate["iout_least"] < aims["target_ua"]:
        misses.append("current")
    if min(result["gate_high_v"] for result in candidate["results"].values()) < aims["gate_v"]:
        misses.append("gate")
    if misses:
        return misses
    for corner in corners:
        loss_a = stopped(design, corner)
        if not (isinstance(loss_a, (int, float)) and math.isfinite(loss_a) and loss_a >= 0):
            raise SizingError(f"{corner.name}: the stopped-clock loss {loss_a!r} is not a current")
        if loss_a > aims["stopped_a"]:
            misses.append("stopped")
            break
    for corner in corners:
        value = gap(design, corner, aims["floor_ua"], terms)
        if value is None or value > aims["gap_pts"]:
            misses.append("gap")
            break
    return misses


def unit_counts(budget, reference):
    """Unit counts whose three arrays alone fit the budget."""
    counts = []
    units = 1
    while True:
        least = Design({group: MIN_WIDTH for group in GROUPS}, units, 2.0)
        if ARRAYS * units * UNIT[0] * UNIT[1] > budget:
            return counts
        if area_of(least, reference)["area_um2"] <= budget:
            counts.append(units)
        units += 1


def search(corners, aims, wiring, stopped, reference, share, budgets):
    """The candidate of greatest least-corner efficiency that meets every constraint, for each budget.

    share: the relative group widths; the widest group takes each width of SCALES in turn.
    """
    largest = max(budgets)
    tried, rejected = [], {}
    for units in unit_counts(largest, reference):
        for top in SCALES:
            for candidate in trial({group: top * share[group] for group in GROUPS}, units, corners, aims, wiring):
                candidate["area_um2"] = area_of(candidate["design"], reference)["area_um2"]
                tried.append(candidate)
    tried.sort(key=lambda candidate: -candidate["eff_least"])
    best = {}
    for budget in budgets:
        bounded = dict(aims, area_um2=budget)
        counts = {}
        for candidate in tried:
            misses = judge(candidate, corners, bounded, stopped, reference)
            if not misses:
                best[budget] = candidate
                break
            counts[misses[0]] = counts.get(misses[0], 0) + 1
        rejected[budget] = counts
    return best, rejected, len(tried)


def refine(pick, corners, aims, wiring, stopped, reference):
    """Each group's width a step wider or narrower in turn, with its C_bs side searched again, while the
    least-corner efficiency rises and every constraint holds."""
    best = pick
    for _round in range(REFINE_ROUNDS):
        moved = False
        for group in GROUPS:
            for factor in (1 + REFINE_STEP, 1 / (1 + REFINE_STEP)):
                widths = dict(best["design"].widths, **{group: best["design"].widths[group] * factor})
                for found in sorted(trial(widths, best["design"].units, corners, aims, wiring),
                                    key=lambda candidate: -candidate["eff_least"]):
                    if found["eff_least"] <= best["eff_least"] + 1e-9:
                        break
                    if not judge(found, corners, aims, stopped, reference):
                        found["area_um2"] = area_of(found["design"], reference)["area_um2"]
                        best, moved = found, True
                        break
        if not moved:
            return best
    return best


def size(corners, aims, stopped, wiring=None, reference=None, budgets=()):
    """The design of greatest least-corner efficiency within the area budget, and the best at other budgets.

    aims: target_ua (every corner), floor_ua (the row the uniform pumps must meet), gap_pts, gate_v, stopped_a
    and area_um2. stopped(design, corner) gives the store loss in A with the clock stopped. wiring: an
    extraction read by rudder.wiring, or None on the schematic. Returns the design, its wiring terms, the best
    least-corner efficiency at each budget and a log of the passes.
    """
    reference = reference or corners[0]
    budgets = sorted({aims["area_um2"], *budgets})
    by_name = {corner.name: corner for corner in corners}
    chosen = Design(START, 21, 10.0)
    share_corner = binding_corner(chosen, corners)
    seen, log = [], []
    for step in range(PASSES):
        share = shares(chosen, share_corner)
        best, rejected, count = search(corners, aims, wiring, stopped, reference, share, budgets)
        if aims["area_um2"] not in best:
            raise SizingError(f"no design of {count} tried within {aims['area_um2']:g} um2 meets every constraint; "
                              f"first misses: {rejected[aims['area_um2']]}")
        pick = best[aims["area_um2"]]
        chosen = pick["design"]
        least = least_efficient(pick["results"])
        log.append({"pass": step + 1, "shares_at": share_corner.name, "shares": {g: round(v, 4) for g, v in share.items()},
                    "tried": count, "units": chosen.units, "side_um": chosen.side, "widths": chosen.widths,
                    "eff_least_pct": round(pick["eff_least"], 3), "least_corner": least,
                    "rejected_first_miss": rejected[aims["area_um2"]]})
        key = (chosen.units, chosen.side, tuple(sorted(chosen.widths.items())), share_corner.name)
        if key in seen:
            break
        seen.append(key)
        share_corner = by_name[least]
    else:
        raise SizingError(f"the sizing did not settle in {PASSES} passes")
    frontier = {}
    for budget in budgets:
        if budget not in best:
            frontier[budget] = None
            continue
        bounded = dict(aims, area_um2=budget)
        found = refine(best[budget], corners, bounded, wiring, stopped, reference)
        frontier[budget] = (round(found["eff_least"], 3), found["design"].units)
        if budget == aims["area_um2"]:
            pick = found
    log.append({"refined": {"widths": pick["design"].widths, "side_um": pick["design"].side,
                            "eff_least_pct": round(pick["eff_least"], 3), "least_corner": least_efficient(pick["results"])}})
    return pick["design"], pick["terms"], frontier, log
