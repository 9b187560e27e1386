import math
import re
from dataclasses import replace
from pathlib import Path

from . import osc, oscnet, passives

# starting design: the cells' own sizes and the plan's resistor; rudder osc sizes the timing capacitor
RESISTOR = {"w_um": 0.35, "l_um": 100.0}
START = {"unit_um": 2.75, "base_units": 6, "step_um": 2.75, "switch_um": [0.42, 0.84, 1.68], "reset_um": 2.0,
         "wiring_f": {"fixed": 0.0, "bot0": 0.0, "bot1": 0.0, "bot2": 0.0}}
# room left at the slow and fast ends of the code range for the search
MARGIN = 0.05
SIDE_GRID = 0.01
# the lockout strings: tap and count of the lower and upper dividers
LOWER = (5, 17)
UPPER = (5, 16)
GATE_KINDS = {"sky130_fd_pr__nfet_01v8_lvt": "n0", "sky130_fd_pr__pfet_01v8": "p"}


def search_corner(corner, corners=()):
    """The corner's process and passives at 27 C, where the trim code is searched: a corner of the
    specification where one has them, else a new one."""
    for one in (corner, *corners):
        if one.temp == 27 and (one.process, one.res, one.cap, one.vdd) == (corner.process, corner.res, corner.cap, corner.vdd):
            return one
    return replace(corner, name=f"{corner.process}_{corner.res}_27", temp=27.0)


def resistance(record, corner, body_law=True, kit="sky130A"):
    resistor = record["resistor"]
    return passives.xhigh_po(resistor["l_um"], resistor["w_um"], corner.res, corner.process, corner.temp, kit,
                             body_law)["total"]


def ramp_capacitance(record, terms, code, cap, kit="sky130A"):
    """C_t at a code: the kit's MIM, the cells' parasitics read at codes 0 and 7 and taken linear between, and
    the layout's wiring, of which the part to a trim unit's bottom plate counts while its switch is on."""
    parasitic = terms["c_par0_f"] + (terms["c_par7_f"] - terms["c_par0_f"]) * code / 7
    return oscnet.mim_total(record["timing"], code, cap, kit) + parasitic + wiring_at(record["timing"], code)


def wiring_at(timing, code):
    wiring = timing.get("wiring_f")
    if wiring is None:
        raise osc.OscError("the record's timing has no wiring_f; the first pass sets it to zero")
    return wiring["fixed"] + sum(wiring[f"bot{bit}"] for bit in range(len(osc.BITS)) if code >> bit & 1)


def ramp_wiring(extracted, net="ramp"):
    """Wiring capacitance (F) on the ramp node of an extracted relax_osc: {fixed, bot0, bot1, bot2}.

    Capacitors to a trim unit's bottom plate stand apart, since they count only while its switch is on."""
    found = {"fixed": 0.0} | {f"bot{bit}": 0.0 for bit in range(len(osc.BITS))}
    seen = 0
    for number, line in enumerate(extracted.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise osc.OscError(f"extracted line {number} is no two-terminal capacitor: {line.strip()[:80]}")
        nodes = [word.lower() for word in words[1:3]]
        if net not in nodes:
            continue
        other = nodes[1] if nodes[0] == net else nodes[0]
        try:
            value = float(words[3])
        except ValueError:
            raise osc.OscError(f"extracted line {number}: {words[3]!r} is not a capacitance") from None
        if not value >= 0:
            raise osc.OscError(f"extracted line {number}: {words[3]!r} is not a capacitance")
        found[other if other in found and other != "fixed" else "fixed"] += value
        seen += 1
    if not seen:
        raise osc.OscError(f"the extraction holds no capacitor on {net}")
    return found


def predict(record, terms, corner, code, body_law=True, kit="sky130A"):
    """F_clk, supply power and V_ph current at a code, from the corner's characterisation."""
    r = resistance(record, corner, body_law, kit)
    c_t = ramp_capacitance(record, terms, code, corner.cap, kit)
    args = (r, c_t, terms["k"], corner.vph, corner.vdd, terms["law"], terms["pulse_s"])
    fclk = osc.frequency(*args)
    return {"code": code, "r_ohm": r, "c_t_f": c_t, "fclk_hz": fclk,
            "power_w": osc.supply_power(corner.vdd, terms["iq_a"] + terms["ilock_a"], terms["e_reset_j"], fclk),
            "ivph_a": osc.vph_current(*args)}


def needed_capacitance(r, terms, vph, vo, target=osc.TARGET):
    """C_t (F) at which the equation gives the target, by bisection; F_clk falls as C_t grows."""
    args = (terms["k"], vph, vo, terms["law"], terms["pulse_s"])
    low, high = 1e-15, 10e-12
    if osc.frequency(r, high, *args) > target or osc.frequency(r, low, *args) < target:
        raise osc.OscError(f"no C_t from {low:g} to {high:g} F gives {target / 1e6:g} MHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if osc.frequency(r, middle, *args) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def side_for(capacitance, cap, kit="sky130A"):
    """The side of a square MIM of at least this capacitance, on the 10 nm grid."""
    low, high = 1.0, 30.0
    if passives.mim(high, high, cap, kit) < capacitance:
        raise osc.OscError(f"a {capacitance * 1e15:.1f} fF trim step needs a MIM over {high:g} um")
    while high - low > SIDE_GRID / 4:
        middle = (low + high) / 2
        low, high = (middle, high) if passives.mim(middle, middle, cap, kit) < capacitance else (low, middle)
    return math.ceil(round(high / SIDE_GRID, 6)) * SIDE_GRID


def size_timing(record, terms, slow, fast, kit="sky130A"):
    """Base units and trim step that put the target inside codes 0 to 7 at the slow and fast search corners,
    with MARGIN to spare at each end."""
    timing = dict(record["timing"])
    need = {}
    for name, corner in (("slow", slow), ("fast", fast)):
        found = terms[corner.name]
        c_t = needed_capacitance(resistance(record, corner, kit=kit), found, corner.vph, corner.vdd)
        need[name] = c_t - found["c_par0_f"] - wiring_at(timing, 0)
    unit_slow = passives.mim(timing["unit_um"], timing["unit_um"], slow.cap, kit)
    timing["base_units"] = int(need["slow"] / (1 + MARGIN) // unit_slow)
    if timing["base_units"] < 1:
        raise osc.OscError("the slow corner needs less than one MIM unit")
    base_fast = timing["base_units"] * passives.mim(timing["unit_um"], timing["unit_um"], fast.cap, kit)
    step = (need["fast"] * (1 + MARGIN) - base_fast) / sum(osc.BITS)
    if step <= 0:
        raise osc.OscError("the base capacitance alone reaches the fast corner, so the trim has nothing to do")
    timing["step_um"] = side_for(step, fast.cap, kit)
    return timing, need


def clk_load(netlist_text, gate_per_um, pin="CLK", top="tree_pump"):
    """Gate capacitance on the pump's clock pin (F), one level into its cells, from the fit's gate capacitance."""
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", netlist_text):
        cells[match[1].lower()] = ([word.lower() for word in match[2].split()], match[3])
    if top not in cells:
        raise osc.OscError(f"the pump netlist defines no {top}")

    def gates(cell, net, depth=0):
        if depth > 8:
            raise osc.OscError(f"the cells under {top} nest too deep")
        total = 0.0
        for line in cells[cell][1].splitlines():
            words = line.split()
            if len(words) < 6 or not words[0].lower().startswith("x"):
                continue
            if words[5] in GATE_KINDS:
                if words[2].lower() == net:
                    width = re.search(r"\bw=([0-9.]+)", line)
                    if not width:
                        raise osc.OscError(f"no width in {line.strip()}")
                    total += float(width[1]) * gate_per_um[GATE_KINDS[words[5]]]
                continue
            nodes = [word.lower() for word in words if "=" not in word]
            if nodes[-1] in cells:
                for port, node in zip(cells[nodes[-1]][0], nodes[1:-1]):
                    if node == net:
                        total += gates(nodes[-1], port, depth + 1)
        return total

    total = gates(top, pin.lower())
    if total <= 0:
        raise osc.OscError(f"no gate of the pump hangs on {pin}")
    return total


def predictions(record, terms, corners, kit="sky130A"):
    """At each corner: the code searched at 27 C for its process and passives, and what it gives when held."""
    found = {}
    nominal = None
    for corner in corners:
        searched = search_corner(corner, corners)
        codes = {code: predict(record, terms[searched.name], searched, code, kit=kit)["fclk_hz"] for code in osc.CODES}
        code, _ = osc.nearest_code(codes)
        held = predict(record, terms[corner.name], corner, code, kit=kit)
        held["search_fclk_hz"] = {str(one): value for one, value in codes.items()}
        held["plain_fclk_hz"] = predict(record, terms[corner.name], corner, code, body_law=False, kit=kit)["fclk_hz"]
        found[corner.name] = held
        if corner.process == "tt" and corner.temp == 27:
            nominal = code
    if nominal is None:
        raise osc.OscError("the specification has no tt corner at 27 C to set the nominal code")
    for corner in corners:
        found[corner.name]["untrimmed_fclk_hz"] = predict(record, terms[corner.name], corner, nominal, kit=kit)["fclk_hz"]
    return found, nominal


def trips(record, terms, corners, pump, pump_fclk, sigma, kit="sky130A"):
    """The least lower trip at each corner from the pump's driver energy and the oscillator's own, and the
    trip that the string gives; the pump's capacitor is taken at the low capacitance corner."""
    flying = pump["flying"]
    c_low = flying["units"] * passives.mim(flying["unit_w_um"], flying["unit_l_um"], "low", kit)
    found = {}
    for corner in corners:
        pump_prediction = pump["predictions"].get(corner.name)
        if not isinstance(pump_prediction, dict) or "pdrv_uw" not in pump_prediction:
            raise osc.OscError(f"the pump record holds no driver power at {corner.name}")
        q_drv = pump_prediction["pdrv_uw"] * 1e-6 / (corner.vdd * pump_fclk)
        designed = osc.trip_designed(corner.vdd, tuple(record["lockout"]["lower"]))
        at_trip = predict(record, terms[corner.name], replace(corner, params={**corner.params, "vph": designed}),
                          record["predictions"][corner.name]["code"], kit=kit)
        q_osc = at_trip["power_w"] / (corner.vdd * at_trip["fclk_hz"])
        required = osc.trip_required(corner.vdd, q_drv, q_osc, c_low, sigma)
        found[corner.name] = {"q_drv_c": q_drv, "q_osc_c": q_osc, "c_low_f": c_low, "sigma_v": sigma,
                              "required_v": required, "designed_v": designed, "margin_v": designed - required}
    return found


def table(record):
    lines = [f"relax_osc: R {record['resistor']['w_um']:g} x {record['resistor']['l_um']:g} um, "
             f"{record['timing']['base_units']} MIM units of {record['timing']['unit_um']:g} um, trim step "
             f"{record['timing']['step_um']:g} um (x1, x2, x4), nominal code {record['nominal_code']}, "
             f"CLK load {record['clk_load_f'] * 1e15:.2f} fF",
             "",
             f"{'corner':<9}{'code':>5}{'F_clk':>8}{'plain':>8}{'untrim':>8}{'P_vo':>8}{'I_vph':>8}{'k':>8}{'t_d':>7}"
             f"{'trip':>8}{'need':>8}",
             f"{'':<9}{'':>5}{'(MHz)':>8}{'(MHz)':>8}{'(MHz)':>8}{'(uW)':>8}{'(uA)':>8}{'':>8}{'(ns)':>7}{'(mV)':>8}{'(mV)':>8}"]
    for name, found in record["predictions"].items():
        terms = record["characterisation"][name]
        trip = record["lockout"]["trips"][name]
        slope = ((record["corners"][name]["vph"] - terms["k"] * record["corners"][name]["vdd"])
                 / (found["r_ohm"] * found["c_t_f"]))
        lines.append(f"{name:<9}{found['code']:>5}{found['fclk_hz'] / 1e6:>8.3f}{found['plain_fclk_hz'] / 1e6:>8.3f}"
                     f"{found['untrimmed_fclk_hz'] / 1e6:>8.3f}{found['power_w'] * 1e6:>8.3f}{found['ivph_a'] * 1e6:>8.3f}"
                     f"{terms['k']:>8.4f}{osc.delay(slope, terms['law']) * 1e9:>7.1f}"
                     f"{trip['designed_v'] * 1e3:>8.1f}{trip['required_v'] * 1e3:>8.1f}")
    lines += ["", "F_clk holds the code searched at 27 C with the resistor's body law; plain is the same code as ngspice "
              "gives it without the law; untrim is the nominal code; trip is the string's lower trip and need the "
              "least that the charge balance and four offsets allow"]
    return "\n".join(lines)


def gate_capacitance(path):
    """Gate capacitance per um of width of each kind, from the fit's energy file."""
    import json
    try:
        found = json.loads(Path(path).read_text())["gate_per_um"]
    except OSError as problem:
        raise osc.OscError(f"cannot read the fit {path}: {problem.strerror}") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise osc.OscError(f"{path} holds no gate capacitance per um") from None
    for kind in GATE_KINDS.values():
        osc._finite(found.get(kind), f"{path} gate_per_um {kind}")
    return found
