import bisect
import json
import math
import os
from pathlib import Path

import numpy as np

from . import circuits, spice
from .kit import ParameterError

# the switches' own finger widths, so the fit sees their narrow-width effects
FINGER = {"nfet_01v8_lvt": 1.0, "pfet_01v8": 2.0}
POLARITY = {"nfet_01v8_lvt": 1, "pfet_01v8": -1}
LENGTH = 0.15
BODY_BIAS = (0.0, 0.4, 0.8)
DRAIN_BIAS = (0.02, 0.05, 0.08)
STEP = 0.01
# off-state sweeps for the leakage of switches that are off
LEAK_GATE = (0.0, 0.5, 0.05)
LEAK_DRAIN = (0.4, 0.8, 1.2)
OVERDRIVE = 0.2
PASSES = 10
MIN_POINTS = 10
# local fits at each body bias: V_gs windows of ±50 mV, the narrowest that keep MIN_POINTS a curve at the 10 mV step,
# centred every 20 mV; windows of ±0.1 V reach into the weak-inversion tail and read S1 39% high at ss, -20 C
WINDOW = 0.05
GRID = 0.02


class FitError(ValueError):
    pass


def highest_drive(corner):
    """The bootstrapped gate reaches V_ph above V_o at most, and the pfet's source V_o + V_ph."""
    return round(corner.vph + corner.vdd, 6)


def deck(device, corner):
    """DC sweeps of one finger in triode at each body and drain bias, then a 0 to V_o gate step."""
    if device not in FINGER:
        raise ParameterError(f"no fit for device {device!r}; known: {', '.join(FINGER)}")
    sign, top = POLARITY[device], highest_drive(corner)
    lines = circuits.mos("M", "d", "g", "0", "b", device, FINGER[device], LENGTH)
    lines += [f"VD d 0 {sign * DRAIN_BIAS[0]:g}",
              f"VG g 0 dc 0 pulse(0 {sign * corner.vdd:g} 0.5n 50p 50p 10n 20n)",
              "VB b 0 0",
              ".control", "set wr_vecnames", "set wr_singlescale"]
    files = {}
    for i, vsb in enumerate(BODY_BIAS):
        for j, vds in enumerate(DRAIN_BIAS):
            name = f"triode_{i}_{j}.txt"
            files[name] = (vsb, vds)
            lines += [f"alter VB dc={-sign * vsb:g}", f"alter VD dc={sign * vds:g}",
                      f"dc VG 0 {sign * top:g} {sign * STEP:g}", f"wrdata {name} i(VD)"]
    leaks = {}
    low, high, step = LEAK_GATE
    for i, vsb in enumerate(BODY_BIAS):
        for j, vds in enumerate(LEAK_DRAIN):
            name = f"off_{i}_{j}.txt"
            leaks[name] = (vsb, vds)
            lines += [f"alter VB dc={-sign * vsb:g}", f"alter VD dc={sign * vds:g}",
                      f"dc VG {sign * low:g} {sign * high:g} {sign * step:g}", f"wrdata {name} i(VD)"]
    lines += ["alter VB dc=0", "alter VD dc=0", "tran 2p 3n", "meas tran qgate integ i(VG) from=0.2n to=2.5n",
              ".endc"]
    return "\n".join(lines), files, leaks


def read_triode(folder, device, corner, files):
    sign, rows = POLARITY[device], round(highest_drive(corner) / STEP) + 1
    vgs, vds, vsb, current = [], [], [], []
    for name, (body, drain) in files.items():
        data = spice.table(Path(folder) / name, ["v-sweep", "i(vd)"], rows)
        vgs += [sign * value for value in data["v-sweep"]]
        current += [-sign * value for value in data["i(vd)"]]
        vds += [drain] * rows
        vsb += [body] * rows
    return tuple(np.array(values) for values in (vgs, vds, vsb, current))


def threshold_guess(vgs, current, vds):
    """Linear extrapolation at the greatest transconductance of one curve."""
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0:
        raise FitError("the drain current never rises with the gate voltage")
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


def fit_triode(vgs, vds, vsb, current, top):
    """Least squares of 1/R_on = mu_cox·(W/L)·(V_gs − V_th0 − body·V_sb − V_ds/2), weighted to relative error.

    The region is V_gs from V_th(V_sb) + 0.2 V to top, found again from each fit until it stops moving.
    Returns k = mu_cox·W/L, V_th0, the body coefficient, the R_on residual and the points used.
    """
    vgs, vds, vsb, current = map(np.asarray, (vgs, vds, vsb, current))
    if not (len(vgs) == len(vds) == len(vsb) == len(current)) or len(vgs) == 0:
        raise FitError("the triode data are empty or of unequal length")
    if not np.all(np.isfinite(current)):
        raise FitError("the triode data hold a value that is not a number")
    lowest = vds == vds.min()
    guess = {body: threshold_guess(vgs[lowest & (vsb == body)], current[lowest & (vsb == body)], vds.min())
             for body in np.unique(vsb)}
    threshold = np.array([guess[body] for body in vsb])
    history = []
    for _pass in range(PASSES):
        chosen = (vgs >= threshold + OVERDRIVE) & (vgs <= top + 1e-9)
        if history and np.array_equal(chosen, history[-1]):
            break
        cycle = [index for index, old in enumerate(history) if np.array_equal(chosen, old)]
        if cycle:
            # the grid can make the region alternate; keep the points that every pass of the cycle chose
            chosen = np.logical_and.reduce(history[cycle[0]:])
        history.append(chosen)
        k, vth0, body_coefficient = _solve(vgs, vds, vsb, current, chosen)
        threshold = vth0 + body_coefficient * vsb
        if cycle:
            break
    else:
        raise FitError(f"the fit region still moved after {PASSES} passes")
    region = history[-1]
    overdrive = vgs[region] - threshold[region] - vds[region] / 2
    if np.any(overdrive <= 0):
        raise FitError("the fitted threshold leaves a point of the region without overdrive")
    error = (current[region] / vds[region]) / (k * overdrive) - 1
    return {"k": float(k), "vth0": float(vth0), "body": float(body_coefficient),
            "rms_pct": float(100 * np.sqrt(np.mean(error ** 2))), "max_pct": float(100 * worst(error)),
            "points": int(region.sum())}


def _solve(vgs, vds, vsb, current, region):
    for body in np.unique(vsb):
        for drain in np.unique(vds):
            if np.count_nonzero(region & (vsb == body) & (vds == drain)) < MIN_POINTS:
                raise FitError(f"fewer than {MIN_POINTS} points lie in the fit region at V_sb = {body:g} V, V_ds = {drain:g} V")
    conductance = current[region] / vds[region]
    if np.any(conductance <= 0):
        raise FitError("a drain current in the fit region is not positive; the sense is wrong")
    design = np.column_stack([vgs[region] - vds[region] / 2, -np.ones(region.sum()), -vsb[region]])
    weight = 1 / conductance
    solution, *_ = np.linalg.lstsq(design * weight[:, None], conductance * weight, rcond=None)
    k, k_vth, k_body = solution
    if not k > 0:
        raise FitError(f"the fitted mu_cox·W/L is {k:.3g}, not positive")
    return k, k_vth / k, k_body / k


def worst(errors):
    """The error of greatest size, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise FitError("no error to judge")
    return float(errors[int(np.argmax(np.abs(errors)))])


def local_fit(vgs, vds, current, low, high):
    """Eq. 5.3 at one body bias over low ≤ V_gs ≤ high: mu_cox·W/L and V_th, each drain bias with MIN_POINTS or more."""
    vgs, vds, current = map(np.asarray, (vgs, vds, current))
    chosen = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    for drain in np.unique(vds):
        if np.count_nonzero(chosen & (vds == drain)) < MIN_POINTS:
            raise FitError(f"fewer than {MIN_POINTS} points lie in the window {low:g} to {high:g} V at V_ds = {drain:g} V")
    conductance = current[chosen] / vds[chosen]
    if np.any(conductance <= 0):
        raise FitError("a drain current in the window is not positive; the sense is wrong")
    design = np.column_stack([vgs[chosen] - vds[chosen] / 2, -np.ones(chosen.sum())])
    weight = 1 / conductance
    (k, k_vth), *_ = np.linalg.lstsq(design * weight[:, None], conductance * weight, rcond=None)
    if not k > 0:
        raise FitError(f"the local mu_cox·W/L over {low:g} to {high:g} V is {k:.3g}, not positive")
    return float(k), float(k_vth / k)


def windows(vgs, vds, low, top):
    """(centre, low edge, high edge) of each window on the GRID over low < V_gs ≤ top that holds enough points.

    A window is cut at the threshold and at the top of the sweep; one cut below MIN_POINTS on a curve is left out.
    """
    vgs, vds = np.asarray(vgs), np.asarray(vds)
    found = []
    for step in range(int(np.ceil(low / GRID - 1e-9)), int(np.floor(top / GRID + 1e-9)) + 1):
        centre = round(step * GRID, 6)
        edges = (max(centre - WINDOW, low + 1e-6), min(centre + WINDOW, top))
        inside = (vgs >= edges[0] - 1e-9) & (vgs <= edges[1] + 1e-9)
        if all(np.count_nonzero(inside & (vds == drain)) >= MIN_POINTS for drain in np.unique(vds)):
            found.append((centre, *edges))
    return found


def local_table(vgs, vds, vsb, current, threshold, top, width):
    """Local fits at each body bias, on windows from threshold(V_sb) to the top of the sweep, of a device width um wide.

    Each row holds mu_cox and V_th at each window centre, and the worst R_on error of the table as on_resistance
    reads it back at the swept points from the row's first centre to the top.
    """
    vgs, vds, vsb, current = map(np.asarray, (vgs, vds, vsb, current))
    rows = []
    for body in np.unique(vsb):
        at = vsb == body
        low = threshold(body)
        chosen = windows(vgs[at], vds[at], low, top)
        if len(chosen) < 2:
            raise FitError(f"fewer than two local windows lie between {low:.3f} and {top:g} V at V_sb = {body:g} V")
        fits = [local_fit(vgs[at], vds[at], current[at], *edges) for _centre, *edges in chosen]
        rows.append({"vsb": float(body), "vgs": [centre for centre, *_edges in chosen],
                     "mu_cox": [k * LENGTH / width for k, _vth in fits], "vth": [vth for _k, vth in fits]})
    table = {"window": WINDOW, "grid": GRID, "vgs_max": top, "rows": rows}
    for row in rows:
        at = (vsb == row["vsb"]) & (vgs >= row["vgs"][0] - 1e-9) & (vgs <= top + 1e-9)
        error = [_read(table, width / LENGTH, vgs[i], vds[i], row["vsb"]) / (vds[i] / current[i]) - 1
                 for i in np.flatnonzero(at)]
        row["max_pct"] = float(100 * worst(error))
    return table


def local_worst(table):
    """The local table's R_on error of greatest size over its rows, with its sign."""
    return worst([row["max_pct"] for row in table["rows"]])


def _constants(table, vgs, vsb):
    """mu_cox and V_th of the local fits, linear in V_gs along each row and in V_sb between rows."""
    rows = table["rows"]
    bodies = [row["vsb"] for row in rows]
    if not bodies[0] - 1e-9 <= vsb <= bodies[-1] + 1e-9:
        raise FitError(f"V_sb = {vsb:g} V lies outside the local fits ({bodies[0]:g} to {bodies[-1]:g} V)")
    if vgs > table["vgs_max"] + 1e-9:
        raise FitError(f"V_gs = {vgs:g} V lies above the local fits' sweep top of {table['vgs_max']:g} V")

    def along(row):
        return interp(vgs, row["vgs"], row["mu_cox"]), interp(vgs, row["vgs"], row["vth"])

    if len(rows) == 1:
        return along(rows[0])
    index = max(0, min(len(rows) - 2, bisect.bisect_left(bodies, vsb) - 1))
    share = (vsb - bodies[index]) / (bodies[index + 1] - bodies[index])
    (k0, vth0), (k1, vth1) = along(rows[index]), along(rows[index + 1])
    return float((1 - share) * k0 + share * k1), float((1 - share) * vth0 + share * vth1)


def _read(table, squares, vgs, vds, vsb):
    mu_cox, vth = _constants(table, vgs, vsb)
    overdrive = vgs - vth - vds / 2
    return 1 / (mu_cox * squares * overdrive) if overdrive > 0 else math.inf


def on_resistance(device_fit, width, vgs, vds, vsb=0.0, length=LENGTH):
    """R_on of eq. 5.3 with the local fit at the bias, magnitudes of the device's own polarity; infinite without overdrive.

    mu_cox and V_th are interpolated linearly in V_gs and V_sb between the window centres and held at the first and
    last centre of a row, so a V_gs under a row's first centre takes the line of its lowest window. Close under that
    centre the line reads R_on low, further down high, then infinite. A V_sb outside the swept body biases or a
    V_gs above the top of the sweep is refused.
    """
    table = device_fit.get("local")
    if not isinstance(table, dict):
        raise FitError(f"the fit of {device_fit.get('device', 'this device')} has no local fit table; run make fit")
    found = _LOCAL_READS.get(id(table))
    if found is None or found[0] is not table:
        found = _LOCAL_READS[id(table)] = (table, {})
    key = (width, length, vgs, vds, vsb)
    if key not in found[1]:
        found[1][key] = _read(table, width / length, vgs, vds, vsb)
    return found[1][key]


# R_on read from each local table, by the identity of the table that the fit record holds
_LOCAL_READS = {}


def r_on(device_fit, width, vgs, vds, vsb=0.0, length=LENGTH):
    """R_on of eq. 5.3 from the local fit at the bias; raises without overdrive."""
    value = on_resistance(device_fit, width, vgs, vds, vsb, length)
    if math.isinf(value):
        raise FitError(f"V_gs = {vgs:g} V is below the local threshold at V_sb = {vsb:g} V")
    return value


def channel_resistance(device_fit, width, gate, mid, vsb):
    """Eq. 5.14 from the gate level, the mean channel level and the source-body bias, the source at vsb."""
    return on_resistance(device_fit, width, gate - vsb, 2 * (mid - vsb), vsb)


def read_leakage(folder, device, leaks):
    """Off-state drain current per um of width: {(V_sb, V_ds): [current at each V_gs of LEAK_GATE]}."""
    sign = POLARITY[device]
    low, high, step = LEAK_GATE
    rows = round((high - low) / step) + 1
    table = {}
    for name, (body, drain) in leaks.items():
        data = spice.table(Path(folder) / name, ["v-sweep", "i(vd)"], rows)
        current = [-sign * value / FINGER[device] for value in data["i(vd)"]]
        if min(current) <= 0:
            raise FitError(f"{device}: an off-state current at V_sb = {body:g} V, V_ds = {drain:g} V is not positive")
        table[f"{body:g},{drain:g}"] = current
    return {"vgs": [round(low + k * step, 6) for k in range(rows)], "per_um": table}


def leakage(device_fit, width, vgs, vds, vsb=0.0):
    """Off-state current of a switch, its logarithm interpolated linearly over V_gs, V_ds and V_sb.

    V_ds and V_sb outside the table take its nearest edge: under 0.4 V of drain bias that overstates the
    current a little, which errs towards more loss.
    """
    grid, bodies, drains, logs, seen = _leak_table(device_fit["leakage"])
    key = (width, vgs, vds, vsb)
    if key in seen:
        return seen[key]
    if not grid[0] - 1e-9 <= vgs <= grid[-1] + 1e-9:
        raise FitError(f"V_gs = {vgs:g} V lies outside the leakage table ({grid[0]:g} to {grid[-1]:g} V)")
    vsb = min(max(vsb, bodies[0]), bodies[-1])
    vds = min(max(vds, drains[0]), drains[-1])

    def at(body, drain):
        return interp(vgs, grid, logs[body, drain])

    def between(values, x):
        k = max(0, min(len(values) - 2, bisect.bisect_left(values, x) - 1))
        return values[k], values[k + 1], (x - values[k]) / (values[k + 1] - values[k])

    b0, b1, fb = between(bodies, vsb)
    d0, d1, fd = between(drains, vds)
    log_current = ((1 - fb) * ((1 - fd) * at(b0, d0) + fd * at(b0, d1)) + fb * ((1 - fd) * at(b1, d0) + fd * at(b1, d1)))
    seen[key] = width * float(np.exp(log_current))
    return seen[key]


# parsed leakage tables and the currents read from them, by the identity of the table that the fit record holds
_LEAK_TABLES = {}


def _leak_table(table):
    key = id(table)
    found = _LEAK_TABLES.get(key)
    if found is None or found[0] is not table:
        grid = [float(value) for value in table["vgs"]]
        pairs = {tuple(float(part) for part in key_text.split(",")): key_text for key_text in table["per_um"]}
        bodies = sorted({body for body, _drain in pairs})
        drains = sorted({drain for _body, drain in pairs})
        logs = {pair: [float(value) for value in np.log(table["per_um"][text])] for pair, text in pairs.items()}
        found = (table, (grid, bodies, drains, logs, {}))
        _LEAK_TABLES[key] = found
    return found[1]


def interp(x, xp, fp):
    """np.interp at one point, with its rounding: held at either end, exact at a grid point."""
    if x != x:
        return x
    j = bisect.bisect_right(xp, x) - 1
    if j < 0:
        return fp[0]
    if j >= len(xp) - 1:
        return fp[-1]
    if xp[j] == x:
        return fp[j]
    slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
    value = slope * (x - xp[j]) + fp[j]
    if value != value:
        value = slope * (x - xp[j + 1]) + fp[j + 1]
        if value != value and fp[j] == fp[j + 1]:
            value = fp[j]
    return value


def fit_device(device, corner, folder, kit="sky130A"):
    body, files, leaks = deck(device, corner)
    log = spice.run(folder, f"fit of {device} at {corner.name}", corner, body, kit)
    vgs, vds, vsb, current = read_triode(folder, device, corner, files)
    top = highest_drive(corner)
    result = fit_triode(vgs, vds, vsb, current, top)
    charge = spice.measures(log, ["qgate"])["qgate"]
    gate = -POLARITY[device] * charge / corner.vdd
    if not gate > 0:
        raise FitError(f"{device} at {corner.name}: the gate step drew {charge:.3g} C, of the wrong sense")
    width = FINGER[device]
    local = local_table(vgs, vds, vsb, current, lambda body: result["vth0"] + result["body"] * body, top, width)
    return {
        "device": device, "w_um": width, "l_um": LENGTH,
        "mu_cox": result["k"] * LENGTH / width, "vth0": result["vth0"], "body": result["body"],
        "residual": {"rms_pct": result["rms_pct"], "max_pct": result["max_pct"], "points": result["points"]},
        "region": {"overdrive": OVERDRIVE, "vgs_max": highest_drive(corner), "vds": list(DRAIN_BIAS), "vsb": list(BODY_BIAS)},
        "cg_ff": gate * 1e15, "cg_area_ff_um2": gate * 1e15 / (width * LENGTH), "cg_width_ff_um": gate * 1e15 / width,
        "leakage": read_leakage(folder, device, leaks), "local": local,
    }


def fit_record(corner, runs, kit="sky130A"):
    """Both devices at one corner, each in its own run folder under runs."""
    runs = Path(runs)
    return {"corner": corner_record(corner), "kit": kit, "ngspice": spice.version(),
            "models": {"library": str(spice.library(kit)), "section": corner.process},
            "devices": {device: fit_device(device, corner, runs / device, kit) for device in FINGER}}


def corner_record(corner):
    return {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "res": corner.res, "cap": corner.cap, "params": dict(corner.params)}


def write_json(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, path)


def load(path):
    """A fit file; a missing or garbled one raises."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise FitError(f"no fit file {path}; run make fit") from None
    except json.JSONDecodeError as problem:
        raise FitError(f"{path} is not valid JSON: {problem}") from None
    for device in FINGER:
        entry = record.get("devices", {}).get(device)
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), (int, float)) for key in ("mu_cox", "vth0", "body")):
            raise FitError(f"{path} has no complete fit of {device}")
        if "local" not in entry:
            raise FitError(f"{path} has no local fit table of {device}; run make fit")
        problem = local_problem(entry["local"])
        if problem:
            raise FitError(f"{path}: the local fit table of {device} is garbled: {problem}")
    return record


def local_problem(table):
    """What is wrong with a local fit table, or None."""
    def numbers(values):
        return isinstance(values, list) and all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)

    if not isinstance(table, dict) or not isinstance(table.get("rows"), list) or not table["rows"]:
        return "no rows"
    if not numbers([table.get("vgs_max")]):
        return "no top of the sweep"
    for row in table["rows"]:
        if not isinstance(row, dict) or not numbers([row.get("vsb"), row.get("max_pct")]):
            return "a row without its V_sb or its residual"
        if not all(numbers(row.get(key)) for key in ("vgs", "mu_cox", "vth")):
            return f"the row at V_sb = {row['vsb']:g} V lacks a list of V_gs, mu_cox or V_th"
        if not 2 <= len(row["vgs"]) == len(row["mu_cox"]) == len(row["vth"]):
            return f"the row at V_sb = {row['vsb']:g} V holds lists of unequal length or under two windows"
        if any(b <= a for a, b in zip(row["vgs"], row["vgs"][1:])) or min(row["mu_cox"]) <= 0:
            return f"the row at V_sb = {row['vsb']:g} V has V_gs out of order or a mu_cox that is not positive"
    bodies = [row["vsb"] for row in table["rows"]]
    if any(b <= a for a, b in zip(bodies, bodies[1:])):
        return "the rows' V_sb are out of order"
    return None
