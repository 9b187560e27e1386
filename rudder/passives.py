import math
import re
from pathlib import Path

from .kit import kit_path

RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
PASSIVE_FILES = {"typ": "nom", "low": "low", "high": "high"}


class KitError(ValueError):
    pass


def _continuous(kit):
    return kit_path(kit) / "libs.tech" / "combined" / "continuous"


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise KitError(f"cannot read the kit's {path}: {problem.strerror}") from None


def _evaluate(expression, names, where):
    """A kit expression of numbers, names and + - * / ( ), as ngspice reads it."""
    text = expression.strip().strip("{}")
    for word in re.findall(r"(?<![0-9.])[A-Za-z_][A-Za-z0-9_]*", text):
        if word not in names:
            raise KitError(f"{where}: {word} is not known")
    if not re.fullmatch(r"[\sA-Za-z0-9_.,+\-*/()]*", text):
        raise KitError(f"{where}: {expression!r} is not a plain expression")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(names)))
    except (SyntaxError, ZeroDivisionError, TypeError) as problem:
        raise KitError(f"{where}: {expression!r} does not evaluate: {problem}") from None


def corner_params(path, names, corner_factor=1.0):
    """{name: value} of the .param lines of a kit parameter file at its corner, with the Monte Carlo terms off.

    Each line reads {nominal + corner_factor*shift} + process_mc_factor*MC_PR_SWITCH*...; the second part is zero
    without Monte Carlo, so only the braced part is evaluated.
    """
    found = {}
    for line in _read(path).splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\{[^}]*\})", line.strip())
        if match and match[1] in names:
            found[match[1]] = _evaluate(match[2], {"corner_factor": corner_factor}, f"{path} {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{path} sets no {', '.join(missing)}")
    return found


def subckt(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\s*$", text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"the kit defines no {name}")
    return found[0]


def resistor_card(kit="sky130A"):
    """The expressions of the xhigh_po subcircuit that its value at zero bias and its temperature law take."""
    text = subckt(_read(_continuous(kit) / "models_resistors.spice"), RESISTOR)
    joined = re.sub(r"\n\+", " ", text)
    cards = {}
    for key in ("leff", "weff", "rhead0", "rbody0", "rhead", "rbody"):
        match = re.search(rf"[\s,]{key}\s*=\s*(\{{[^;]*?\}})(?=\s|;|$)", joined)
        if not match:
            raise KitError(f"{RESISTOR} has no {key}")
        cards[key] = match[1]
    for model in ("resbody", "reshead"):
        match = re.search(rf"^\.model\s+{model}\s+r\s+tc1\s*=\s*(\S+|\{{[^}}]*\}})\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)", text, re.M)
        if not match:
            raise KitError(f"{RESISTOR} has no temperature law for {model}")
        cards[model] = match.groups()
    return cards


def xhigh_po(l_um, w_um, res="typ", process="tt", temp=27.0, kit="sky130A", body_law=True):
    """Body and head resistance of one res_xhigh_po at zero bias (ohm), and their sum.

    body_law: apply the body's tc1 and tc2 from the card, which ngspice drops; the heads' law ngspice applies.
    """
    folder = _continuous(kit)
    res_params = corner_params(folder / f"parameters_res_{PASSIVE_FILES[res]}.spice",
                               ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res"))
    fet_params = corner_params(folder / f"parameters_fet_{process}.spice", ("sw_polycd",))
    card = resistor_card(kit)
    names = {"w": w_um, "l": l_um, "max": max, "mismatch_factor": 0.0, "MC_MM_SWITCH": 0.0, **res_params, **fet_params}
    names["sqrt"] = math.sqrt
    for key in ("leff", "weff"):
        names[key] = _evaluate(card[key], names, f"{RESISTOR} {key}")
    names["rhead0"] = _evaluate(card["rhead0"], names, f"{RESISTOR} rhead0")
    names["rbody0"] = _evaluate(card["rbody0"], names, f"{RESISTOR} rbody0")
    head = names["rhead0"] * res_params["sw_poly_head_res"]
    body = names["rbody0"]

    def law(model, value):
        tc1, tc2, tnom = (_evaluate(word, names, f"{RESISTOR} {model}") for word in card[model])
        delta = temp - tnom
        return value * (1 + tc1 * delta + tc2 * delta * delta), (tc1, tc2, tnom)

    head_t, _ = law("reshead", head)
    body_t, body_coefficients = law("resbody", body) if body_law else (body, None)
    return {"body": body_t, "head": head_t, "total": body_t + 2 * head_t, "body_law": body_coefficients}


def body_law(res="typ", kit="sky130A"):
    """(tc1, tc2, tnom) of the xhigh_po body at a passive corner."""
    return xhigh_po(100.0, 0.35, res, kit=kit)["body_law"]


def mim(w_um, l_um, cap="typ", kit="sky130A"):
    """One cap_mim_m3_1 of w by l um at a passive corner (F), as the kit's subcircuit computes it."""
    params = corner_params(_continuous(kit) / f"parameters_cap_{PASSIVE_FILES[cap]}.spice", ("sw_cap_mim_ca", "sw_cap_mim_dw"))
    grown = params["sw_cap_mim_dw"] * 1e6
    return params["sw_cap_mim_ca"] * (w_um + grown) * (l_um + grown)


def length_offset(kit="sky130A"):
    """The length that the xhigh_po card takes off l for its body (um), from leff = l - offset."""
    found = re.fullmatch(r"\{\s*l\s*-\s*([0-9.]+)\s*\}", resistor_card(kit)["leff"])
    if not found:
        raise KitError(f"{RESISTOR} leff {resistor_card(kit)['leff']!r} is not l less a length")
    return float(found[1])
