from pathlib import Path

from . import resistance, spice
from .circuits import MODEL
from .topology import PLATES, SWITCHES

# transistors that a driver subcircuit holds
DRIVER_MODELS = tuple(MODEL.format(device) for device in ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"))
SUPPLY, GROUND, CLOCK = "vdrv", "vss", "clk"
SETTLE_STEPS = 200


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


def driver_transistors(schematic, cell="tree_pump"):
    """(drain, gate, source, polarity) of every transistor inside a driver subcircuit, and the cell's ports.

    Nets are named as a flat extraction names them, so an inner net of instance XNOL is xnol_NET.
    """
    cells = subcircuits(schematic)
    if cell not in cells:
        raise WiringError(f"the schematic holds no subcircuit {cell}")
    ports = set(cells[cell][0])
    found = []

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
                    found.append((mapped[0], mapped[1], mapped[2], "p" if "pfet" in model else "n"))
                continue
            inner = cells[model][0]
            if len(inner) != len(mapped):
                raise WiringError(f"instance {words[0]} gives {model} {len(mapped)} nets for {len(inner)} ports")
            walk(model, dict(zip(inner, mapped)), path + [words[0].lower()], depth + 1)

    walk(cell, {port: port for port in ports}, [], 0)
    return found, ports


def driven_nets(schematic, cell="tree_pump"):
    """Nets of the cell that a transistor inside a driver subcircuit charges, named as a flat extraction names them.

    The cell's ports are never driven nets, and nor is any net that the schematic does not name, so an
    unlabelled extracted net cannot count.
    """
    transistors, ports = driver_transistors(schematic, cell)
    return {net for drain, _gate, source, _polarity in transistors for net in (drain, source) if net not in ports}


def _levels(transistors, levels):
    """Logic levels that the conducting transistors give their nets; a net that no rail reaches keeps its level."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for drain, gate, source, polarity in transistors:
        if levels.get(gate) == (1 if polarity == "n" else 0):
            parent[root(drain)] = root(source)
    rails = {}
    for rail, level in ((SUPPLY, 1), (GROUND, 0)):
        if rails.setdefault(root(rail), level) != level:
            raise WiringError("the drivers join VDRV to VSS through conducting transistors at one step")
    return {net: rails.get(root(net), levels.get(net)) for net in parent}


def driver_timing(schematic, cell="tree_pump"):
    """Steps at which each driven net changes in one clock cycle, one step a transistor stage: {net: [(step, level)]}.

    The drivers settle with CLK high, CLK falls at step 0 and rises again once they have settled. A cycle
    that does not end in the state it started from, or drivers that never settle, raise.
    """
    transistors, _ports = driver_transistors(schematic, cell)
    if not transistors:
        raise WiringError(f"the schematic's {cell} has no driver transistors")
    levels = {SUPPLY: 1, GROUND: 0, CLOCK: 1}

    def settle(step, changes):
        for _ in range(SETTLE_STEPS):
            new = _levels(transistors, levels)
            moved = {net: level for net, level in new.items() if level is not None and levels.get(net) != level}
            if not moved:
                return step
            step += 1
            levels.update(moved)
            for net, level in moved.items():
                changes.setdefault(net, []).append((step, level))
        raise WiringError(f"the drivers do not settle within {SETTLE_STEPS} steps")

    def cycle():
        changes = {CLOCK: [(0, 0)]}
        levels[CLOCK] = 0
        step = settle(0, changes) + 1
        changes[CLOCK].append((step, 1))
        levels[CLOCK] = 1
        settle(step, changes)
        return changes

    # a first cycle sets the nets that only a clock edge reaches
    settle(0, {})
    cycle()
    start = dict(levels)
    changes = cycle()
    if levels != start:
        raise WiringError("the drivers do not return after one clock cycle to the state they started from")
    unknown = sorted(net for net in driven_nets(schematic, cell) if start.get(net) is None)
    if unknown:
        raise WiringError(f"the driven net {', '.join(unknown)} never takes a level in a clock cycle")
    return changes, start


def energy(text, schematic, vdd, lifted=None, cell="tree_pump", where="the netlist"):
    """Energy in J a cycle that VDRV gives the netlist's capacitors on the driven and the lifted nets, by the net
    that pays it.

    At every step of the cycle each plate on a net that a driver holds high takes its change of charge from VDRV,
    so each rise of a driven net costs C·V_o², and so does each fall of one net of the pair while the other is
    held high. A capacitor to a still net costs C·V_o² a cycle, one between pulses that never overlap 2·C·V_o²,
    one between the output and the input of a stage 3·C·V_o². lifted: {net: (swing in V, plate net)} of the
    bootstrapped gates, which move with their C_bs plate and take their charge through it. Other nets stand
    still. An rc piece counts as its net.
    """
    changes, start = driver_timing(schematic, cell)
    driven = driven_nets(schematic, cell)
    lifted = lifted or {}
    for net, (swing, plate) in lifted.items():
        if plate not in driven:
            raise WiringError(f"the lifted net {net} follows {plate}, which no driver charges")
        if not 0 < swing <= vdd:
            raise WiringError(f"the lifted net {net} swings {swing:g} V, not between 0 and V_o")
    swing = {net: vdd for net in driven | {CLOCK}} | {net: value for net, (value, _plate) in lifted.items()}
    follows = {net: plate for net, (_swing, plate) in lifted.items()}
    paying = driven | set(lifted)
    found = dict.fromkeys(sorted(paying), 0.0)
    try:
        capacitors = list(spice.capacitors(text, where))
    except spice.SimulationError as problem:
        raise WiringError(str(problem)) from None
    for a, b, farads in capacitors:
        nets = (spice.net_of(a), spice.net_of(b))
        if nets[0] == nets[1] or not set(nets) & paying:
            continue
        state = {net: start.get(follows.get(net, net), 0) for net in nets}
        steps = {}
        for net in nets:
            for step, level in changes.get(follows.get(net, net), []):
                steps.setdefault(step, {})[net] = level
        for step in sorted(steps):
            before = dict(state)
            state.update(steps[step])
            move = {net: swing.get(net, 0.0) * (state[net] - before[net]) for net in nets}
            for plate, other in (nets, nets[::-1]):
                charge = farads * (move[plate] - move[other])
                if plate in paying and state[plate] == 1 and charge > 0:
                    found[plate] += vdd * charge
    return found


def lifted_gates(record, gate_high, vph):
    """{gate: (swing, plate)} of the bootstrapped gates, lifted from V_ph to the given high level."""
    return {gate.lower(): (gate_high - vph, entry["plate"].lower()) for gate, entry in record["boost"].items()}


def node_pairs(text, paying, where="the netlist"):
    """Capacitance in F between each flying node and each other net class, keyed 'node|class'.

    A class is another flying node or 'rail' for every net that holds still; a capacitor on a driven or a
    lifted net (paying) is counted with that net's energy instead.
    """
    plates = {net.lower() for net in PLATES}
    found = {}
    try:
        for a, b, value in spice.capacitors(text, where):
            ends = {spice.net_of(a), spice.net_of(b)}
            if not ends & plates or ends & paying:
                continue
            first, second = sorted((net if net in plates else "rail") for net in (spice.net_of(a), spice.net_of(b)))
            if first == second:
                continue
            key = f"{first}|{second}"
            found[key] = found.get(key, 0.0) + value
    except spice.SimulationError as problem:
        raise WiringError(str(problem)) from None
    return found


def gate_loads(text, lifted, where="the netlist"):
    """Capacitance in F on each lifted gate: to every other net, and to its own C_bs plate apart."""
    gates = dict.fromkeys(lifted, 0.0)
    plates = dict.fromkeys(lifted, 0.0)
    try:
        for a, b, value in spice.capacitors(text, where):
            nets = {spice.net_of(a), spice.net_of(b)}
            for gate, (_swing, plate) in lifted.items():
                if gate in nets and len(nets) == 2:
                    if plate in nets:
                        plates[gate] += value
                    else:
                        gates[gate] += value
    except spice.SimulationError as problem:
        raise WiringError(str(problem)) from None
    return gates, plates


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


def read(extracted, schematic, record, corner):
    """The wiring of an extracted pump that the sizing's second pass counts, with the sizing it was drawn from.

    The driven and lifted nets are kept as effective capacitance, the energy a cycle over V_o², with the gates
    lifted as the record predicts at the given corner.
    """
    text = read_text(extracted, "extracted netlist")
    drivers = read_text(schematic, "schematic")
    if corner.name not in record.get("predictions", {}):
        raise WiringError(f"the sizing record holds no prediction at {corner.name}")
    lifted = lifted_gates(record, record["predictions"][corner.name]["gate_high_v"], corner.vph)
    paid = energy(text, drivers, corner.vdd, lifted, where=str(extracted))
    pairs = node_pairs(text, set(paid), str(extracted))
    gates, plates = gate_loads(text, lifted, str(extracted))
    return {"extraction": str(extracted), "schematic": str(schematic), "units": record["flying"]["units"],
            "widths_um": {name: record["switches"][name]["w_um"] for name in SWITCHES},
            "owners": owners(record), "driven_f": {net: value / corner.vdd ** 2 for net, value in paid.items()},
            "nodes_f": pairs, "lifted_f": gates, "lifted_plate_f": plates, "path_ohm": paths(extracted, record)}


def terms(wiring, design):
    """Wiring of a design, scaled from the extracted one: a driven net with its switch's width, the flying nodes
    with the unit count; the lifted gates' load and the wire resistance as extracted."""
    if wiring is None:
        return None
    driven = 0.0
    for net, value in wiring["driven_f"].items():
        owner = wiring["owners"].get(net)
        driven += value * (design.switch_width(owner) / wiring["widths_um"][owner] if owner else 1.0)
    grow = design.units / wiring["units"]
    return {"driven_f": driven, "nodes_f": {key: value * grow for key, value in wiring["nodes_f"].items()},
            **_as_extracted(wiring)}


# the terms that every design takes as extracted, one copy for each extraction read, which nothing changes
_EXTRACTED = {}


def _as_extracted(wiring):
    found = _EXTRACTED.get(id(wiring))
    if found is None or found[0] is not wiring:
        found = _EXTRACTED[id(wiring)] = (wiring, {key: dict(wiring[key]) for key in ("lifted_f", "lifted_plate_f", "path_ohm")})
    return found[1]


# charge that V_ph gives a cycle for each unit of charge that a node's capacitance takes from phase A to phase B:
# a node is charged through the flying capacitors stacked under it, and V_ph refills each of them
CHARGE = {"c1b": -1, "c1t": -1, "c2b": 1, "c2t": 1, "c3b": 2, "c3t": 2, "rail": 0}


def swings(vph, vdd, swing):
    """Each flying node's level in phase B less its level in phase A, every capacitor swinging by swing."""
    p, o, d = vph, vdd, swing
    return {"c1b": -p, "c1t": -(p - d), "c2b": p, "c2t": p - d, "c3b": 2 * p - d, "c3t": o - 2 * p + d, "rail": 0.0}


def node_power(nodes_f, vph, vdd, swing, fclk):
    """Power that V_ph pays for the capacitance of the flying nodes, F_clk·V_ph·Σ (k_a − k_b)·C·(ΔV_a − ΔV_b).

    C·(ΔV_a − ΔV_b) is the charge that a capacitor takes in phase B, and k of CHARGE what V_ph pays for it.
    """
    levels = swings(vph, vdd, swing)
    total = 0.0
    for key, value in nodes_f.items():
        first, second = key.split("|")
        if first not in levels or second not in levels:
            raise WiringError(f"wiring class {key!r} names no flying node")
        total += (CHARGE[first] - CHARGE[second]) * value * (levels[first] - levels[second])
    return fclk * vph * total
