import math
from pathlib import Path

from . import resistance, spice
from .circuits import MODEL
from .topology import PLATES, SWITCHES

# transistors that a driver subcircuit holds
DRIVER_MODELS = tuple(MODEL.format(device) for device in ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"))
CHANNEL_TERMINALS = (0, 2)


class WiringError(ValueError):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise WiringError(f"cannot read the {what} {path}: {problem.strerror}") from None


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in a netlist."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def driven_nets(schematic, cell="tree_pump"):
    """Nets of the cell that a transistor inside a driver subcircuit charges, named as a flat extraction names them.

    An inner net of instance XNOL is xnol_NET. The cell's ports are never driven nets, and nor is any net
    that the schematic does not name, so an unlabelled extracted net cannot count.
    """
    cells = subcircuits(schematic)
    if cell not in cells:
        raise WiringError(f"the schematic holds no subcircuit {cell}")
    ports = set(cells[cell][0])
    found = set()

    def walk(name, nets, path, depth):
        _ports, lines = cells[name]
        for words in lines:
            if words[0][0].lower() != "x":
                continue
            words = [word for word in words if "=" not in word]
            model, terminals = words[-1].lower(), [word.lower() for word in words[1:-1]]
            mapped = [nets.get(net, "_".join(path + [net])) for net in terminals]
            if model not in cells:
                if not model.startswith(MODEL.format("")):
                    raise WiringError(f"instance {words[0]} of {name} names no subcircuit or device that the schematic holds")
                if model in DRIVER_MODELS and depth > 0:
                    found.update(mapped[k] for k in CHANNEL_TERMINALS if mapped[k] not in ports)
                continue
            inner = cells[model][0]
            if len(inner) != len(mapped):
                raise WiringError(f"instance {words[0]} gives {model} {len(mapped)} nets for {len(inner)} ports")
            walk(model, dict(zip(inner, mapped)), path + [words[0].lower()], depth + 1)

    walk(cell, {port: port for port in ports}, [], 0)
    return found


def capacitance(text, driven, where="the netlist"):
    """Capacitance in F on each driven net; a capacitor between two driven nets is shared half and half."""
    found = dict.fromkeys(sorted(driven), 0.0)
    try:
        for a, b, value in spice.capacitors(text, where):
            ends = [net for net in {spice.net_of(a), spice.net_of(b)} if net in found]
            for net in ends:
                found[net] += value / len(ends)
    except spice.SimulationError as problem:
        raise WiringError(str(problem)) from None
    return found


def node_pairs(text, driven, where="the netlist"):
    """Capacitance in F between each flying node and each other net class, keyed 'node|class'.

    A class is another flying node or 'rail' for every net that holds still; a capacitor on a driven net is
    counted with that net instead.
    """
    plates = {net.lower() for net in PLATES}
    found = {}
    try:
        for a, b, value in spice.capacitors(text, where):
            ends = {spice.net_of(a), spice.net_of(b)}
            if not ends & plates or ends & driven:
                continue
            first, second = sorted((net if net in plates else "rail") for net in (spice.net_of(a), spice.net_of(b)))
            if first == second:
                continue
            key = f"{first}|{second}"
            found[key] = found.get(key, 0.0) + value
    except spice.SimulationError as problem:
        raise WiringError(str(problem)) from None
    return found


def owners(record):
    """The transfer switch whose width sets each driven net that grows with it: its gate and its chain's inner nets."""
    found = {}
    for name in SWITCHES:
        entry = record["switches"][name]
        if entry.get("chain"):
            found[entry["gate"].lower()] = name
            found.update({f"{name.lower()}_{k}": name for k in range(1, len(entry["chain"]))})
    return found


def paths(extracted, record):
    """Wire resistance in ohm in series with each transfer switch: both terminals to their labels, all fingers at
    once, and each flying node's label to all of its plates."""
    gates = {name: entry["gate"] for name, entry in record["switches"].items()}
    try:
        terminals = resistance.switch_table(extracted, gates)
        plates = resistance.plate_table(extracted)
    except resistance.ResistanceError as problem:
        raise WiringError(str(problem)) from None
    found = {}
    for name, switch in SWITCHES.items():
        row = terminals[name]
        total = 0.0
        for net in switch.nodes:
            key = ("ds", net.lower())
            if key not in row:
                raise WiringError(f"{extracted} has no terminal of {name} on {net}")
            total += row[key][1]
            if net in PLATES:
                if net.lower() not in plates:
                    raise WiringError(f"{extracted} has no capacitor plate on {net}")
                total += plates[net.lower()]
        found[name] = total
    return found


def read(extracted, schematic, record):
    """The wiring of an extracted pump that the sizing's second pass counts, with the sizing it was drawn from."""
    text = read_text(extracted, "extracted netlist")
    driven = driven_nets(read_text(schematic, "schematic"))
    if not driven:
        raise WiringError(f"{schematic} names no driven net")
    nets = capacitance(text, driven, str(extracted))
    pairs = node_pairs(text, driven, str(extracted))
    return {"extraction": str(extracted), "schematic": str(schematic), "units": record["flying"]["units"],
            "widths_um": {name: record["switches"][name]["w_um"] for name in SWITCHES},
            "owners": owners(record), "driven_f": nets, "nodes_f": pairs, "path_ohm": paths(extracted, record)}


def terms(wiring, design):
    """Wiring of a design, scaled from the extracted one: a driven net with its switch's width, the flying nodes
    with the unit count; the wire resistance as extracted."""
    if wiring is None:
        return None
    driven = 0.0
    for net, value in wiring["driven_f"].items():
        owner = wiring["owners"].get(net)
        driven += value * (design.switch_width(owner) / wiring["widths_um"][owner] if owner else 1.0)
    grow = design.units / wiring["units"]
    return {"driven_f": driven, "nodes_f": {key: value * grow for key, value in wiring["nodes_f"].items()},
            "path_ohm": dict(wiring["path_ohm"])}


def swings(vph, vdd, ripple):
    """Each flying node's level in phase B less its level in phase A."""
    p, o, d = vph, vdd, ripple
    return {"c1b": -p, "c1t": -(p - d), "c2b": p, "c2t": p - d, "c3b": 2 * p - d, "c3t": o - 2 * p + d, "rail": 0.0}


def node_power(nodes_f, vph, vdd, ripple, fclk):
    """F_clk·Σ C·(ΔV_a − ΔV_b)² over the capacitors of the flying nodes."""
    levels = swings(vph, vdd, ripple)
    total = 0.0
    for key, value in nodes_f.items():
        first, second = key.split("|")
        if first not in levels or second not in levels:
            raise WiringError(f"wiring class {key!r} names no flying node")
        total += value * (levels[first] - levels[second]) ** 2
    return fclk * total


def check(wiring):
    """A wiring table read back from a sizing record; a garbled one raises."""
    if not isinstance(wiring, dict):
        raise WiringError("the wiring is not a table")
    for key in ("extraction", "units", "widths_um", "owners", "driven_f", "nodes_f", "path_ohm"):
        if key not in wiring:
            raise WiringError(f"the wiring has no {key!r}")
    for table in ("driven_f", "nodes_f", "path_ohm"):
        for name, value in wiring[table].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise WiringError(f"wiring {table} {name} = {value!r} is not a positive number")
    missing = [name for name in SWITCHES if name not in wiring["path_ohm"]]
    if missing:
        raise WiringError(f"the wiring has no wire resistance of {', '.join(missing)}")
    return wiring
