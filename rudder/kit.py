import math
import os
from pathlib import Path

KIT = "sky130A"
GRID = 5
PITCH_X = 460  # poly pitch
PITCH_Y = 340  # met1 track pitch
# diffusion from a contact column's centre to its end
COLUMN_REACH = 155
# least room from a contact column's centre to a gate's edge: half a licon and the licon-to-gate space
GATE_ROOM = 140
# n-well over p diffusion, and the room along the fingers that a pfet switch's well tap takes at most
NWELL_PDIFF = 180
WELL_TAP_ROOM = 7 * PITCH_Y

# smallest drawn width and length with a model, in nm, from the kit's model bins: the pump's sized devices,
# which its records may name, and every transistor that the mos template draws
DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "w_min": 420, "l_min": 150, "lvt": True},
    "pfet_01v8": {"polarity": "p", "w_min": 420, "l_min": 150, "lvt": False},
}
TRANSISTORS = DEVICES | {
    "nfet_01v8": {"polarity": "n", "w_min": 360, "l_min": 150, "lvt": False},
    "pfet_01v8_lvt": {"polarity": "p", "w_min": 420, "l_min": 350, "lvt": True},
}


class KitError(ValueError):
    pass


class ParameterError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    return Path(root)


def kit_path(kit=KIT):
    """The kit's folder; a kit that this machine lacks or that has no templates here is refused."""
    if not isinstance(kit, str) or not kit:
        raise KitError(f"kit name {kit!r} is not a name")
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {kit} is not installed under {pdk_root()}")
    if kit != KIT:
        raise KitError(f"kit {kit} is installed but rudder has templates for {KIT} only")
    return path


def nm(value, name="value"):
    """um to nm on the manufacturing grid; anything else is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} = {value!r} is not a number of um")
    if value != value or value in (float("inf"), float("-inf")):
        raise ParameterError(f"{name} = {value!r} is not a finite number of um")
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or scaled % GRID:
        raise ParameterError(f"{name} = {value} um is off the {GRID} nm manufacturing grid")
    return scaled


def count(value, name="count"):
    """A whole, positive count such as fingers; 2.0 or '2' is refused."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if value < 1:
        raise ParameterError(f"{name} = {value} must be at least 1")
    return value


def snap(value):
    return GRID * round(value / GRID)


def parameters(params, allowed, required):
    """A template's parameters with their defaults; an unknown or missing one is refused."""
    if not isinstance(params, dict):
        raise ParameterError(f"template parameters {params!r} are not a table")
    unknown = sorted(set(params) - set(allowed))
    if unknown:
        raise ParameterError(f"unknown template parameter {', '.join(unknown)}; known: {', '.join(sorted(allowed))}")
    missing = [key for key in required if key not in params]
    if missing:
        raise ParameterError(f"template parameter {', '.join(missing)} is missing")
    return {key: params.get(key, default) for key, default in allowed.items()}


def transistor(params):
    """Device, drawn size and the gate and contact columns of a multi-finger transistor, in nm."""
    p = parameters(params, {"device": None, "w": None, "l": None, "nf": 1, "power": False}, ["device", "w"])
    device = p["device"]
    if device not in TRANSISTORS:
        raise ParameterError(f"device {device!r} has no template; known: {', '.join(TRANSISTORS)}")
    spec = TRANSISTORS[device]
    w = nm(p["w"], "w")
    l = nm(p["l"], "l") if p["l"] is not None else spec["l_min"]
    nf = count(p["nf"], "nf")
    if not isinstance(p["power"], bool):
        raise ParameterError(f"power = {p['power']!r} is neither true nor false")
    if w < spec["w_min"]:
        raise ParameterError(f"{device} w = {w / 1000:g} um is under the model minimum of {spec['w_min'] / 1000:g} um")
    if l < spec["l_min"]:
        raise ParameterError(f"{device} l = {l / 1000:g} um is under the model minimum of {spec['l_min'] / 1000:g} um")
    pitch = PITCH_X * math.ceil((l + 2 * GATE_ROOM) / PITCH_X)
    gates = [(i + 1) * pitch for i in range(nf)]
    columns = [gates[0] - pitch // 2 + j * pitch for j in range(nf + 1)]
    return {"device": device, "polarity": spec["polarity"], "lvt": spec["lvt"], "w": w, "l": l, "nf": nf,
            "power": p["power"], "pitch": pitch, "gates": gates, "columns": columns}


def diffusion(params):
    """ad, as, pd and ps of each finger in um, as drawn: a region between two gates is split between them."""
    g = transistor(params)
    w, l, pitch, nf = g["w"], g["l"], g["pitch"], g["nf"]
    outer = pitch // 2 - l // 2 + COLUMN_REACH
    lengths = [outer] + [pitch - l] * (nf - 1) + [outer]
    shares = [1.0] + [0.5] * (nf - 1) + [1.0]
    regions = [(length * w * share / 1e6, 2 * (length + w) * share / 1e3) for length, share in zip(lengths, shares)]
    fingers = []
    for k in range(nf):
        source, drain = (regions[k], regions[k + 1]) if k % 2 == 0 else (regions[k + 1], regions[k])
        fingers.append({"ad": drain[0], "as": source[0], "pd": drain[1], "ps": source[1]})
    return fingers


def pfet_well(params):
    """Area in um² and perimeter in um of a box that holds a pfet switch's n-well with its tap, as drawn."""
    g = transistor(params)
    across = g["columns"][-1] - g["columns"][0] + 2 * (COLUMN_REACH + NWELL_PDIFF)
    along = g["w"] + 2 * NWELL_PDIFF + WELL_TAP_ROOM
    return across * along / 1e6, 2 * (across + along) / 1e3
