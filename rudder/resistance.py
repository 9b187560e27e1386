import re
from pathlib import Path

import numpy as np

from .circuits import MIM, MODEL
from .kit import DEVICES
from .spice import NUMBER, net_of

MOS = tuple(MODEL.format(device) for device in DEVICES)
ROLES = {4: ("d", "g", "s", "b"), 2: ("top", "bot")}


class ResistanceError(ValueError):
    pass


def parse(text, where="the netlist"):
    """Resistors (a, b, ohms) and device terminals (device, model, role, node) of an extracted netlist.

    Every line must be one that Magic writes: a comment, a dot card, a resistor, a capacitor or a subcircuit call.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ResistanceError(f"{where} line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    resistors, terminals = [], []
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4 or not re.fullmatch(NUMBER, words[3]) or float(words[3]) < 0:
                raise ResistanceError(f"{where} line {number} is not a resistor: {line.strip()[:80]!r}")
            resistors.append((words[1], words[2], float(words[3])))
        elif kind == "C":
            if len(words) < 4 or not re.fullmatch(NUMBER, words[3]):
                raise ResistanceError(f"{where} line {number} is not a capacitor: {line.strip()[:80]!r}")
        elif kind == "X":
            models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise ResistanceError(f"{where} line {number} names no device model: {line.strip()[:80]!r}")
            model, nodes = words[models[0]], words[1:models[0]]
            if len(nodes) not in ROLES or (model == MIM) != (len(nodes) == 2) or model not in MOS + (MIM,):
                raise ResistanceError(f"{where} line {number}: {model} with {len(nodes)} terminals is not known")
            for role, node in zip(ROLES[len(nodes)], nodes):
                terminals.append((words[0], model, role, node))
        else:
            raise ResistanceError(f"{where} line {number} is garbled: {line.strip()[:80]!r}")
    return resistors, terminals


def solve(resistors, net, nodes, joined=()):
    """Resistance in ohms from the net's own node (its label) to each of nodes, each alone.

    Each group in joined is shorted into one node first, as the fingers of one switch are in parallel.
    """
    alias = {}
    for group in joined:
        for node in group:
            alias[node] = group[0]
    resistors = [(alias.get(a, a), alias.get(b, b), ohms) for a, b, ohms in resistors]
    nodes = [alias.get(node, node) for node in nodes]
    index = {}
    for a, b, _ohms in resistors:
        for node in (a, b):
            index.setdefault(node, len(index))
    root = next((node for node in index if node.lower() == net), None)
    found = {}
    for node in nodes:
        if node.lower() == net:
            found[node] = 0.0
        elif root is None or node not in index:
            raise ResistanceError(f"{node} is not joined to the label of {net} by any resistor")
    rest = [node for node in nodes if node not in found]
    if not rest:
        return found
    size = len(index)
    conductance = np.zeros((size, size))
    for a, b, ohms in resistors:
        if ohms == 0:
            raise ResistanceError(f"a resistor of 0 ohm joins {a} and {b}")
        i, j = index[a], index[b]
        if i == j:
            continue
        g = 1.0 / ohms
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    # the label is held at 0 V and 1 A goes into each terminal in turn
    keep = [k for k in range(size) if k != index[root]]
    reduced = conductance[np.ix_(keep, keep)]
    where = {k: n for n, k in enumerate(keep)}
    currents = np.zeros((len(keep), len(rest)))
    for column, node in enumerate(rest):
        currents[where[index[node]], column] = 1.0
    try:
        voltages = np.linalg.solve(reduced, currents)
    except np.linalg.LinAlgError:
        raise ResistanceError(f"part of {net} is not joined to its label, so its resistance has no value") from None
    for column, node in enumerate(rest):
        value = voltages[where[index[node]], column]
        if not np.isfinite(value) or value < 0:
            raise ResistanceError(f"{node} of {net} has no finite resistance to its label")
        found[node] = float(value)
    return found


def _read(extracted):
    path = Path(extracted)
    try:
        text = path.read_text()
    except OSError:
        raise ResistanceError(f"no extracted netlist {path}") from None
    resistors, terminals = parse(text, str(path))
    by_net = {}
    for a, b, ohms in resistors:
        if net_of(a) != net_of(b):
            raise ResistanceError(f"a resistor joins {a} and {b}, which are on different nets")
        by_net.setdefault(net_of(a), []).append((a, b, ohms))
    return path, by_net, terminals


def switch_table(extracted, gates):
    """Per switch and net, the resistance from the net's label to the switch's terminals on it, in ohms.

    Each entry holds the largest to a single finger and the one to all fingers at once, shorted together,
    which is what the switch's path sees. gates: {switch: gate net}, from the sizing record; a transistor
    whose gate is on one of them is a finger of that switch.
    """
    path, resistors, terminals = _read(extracted)
    owner = {net.lower(): switch for switch, net in gates.items()}
    devices = {device: owner[net_of(node)] for device, model, role, node in terminals
               if model in MOS and role == "g" and net_of(node) in owner}
    groups = {}
    for device, _model, role, node in terminals:
        if device in devices and role != "b":
            key = (devices[device], "g" if role == "g" else "ds", net_of(node))
            groups.setdefault(key, set()).add(node)
    table = {switch: {} for switch in gates}
    for (switch, role, net), nodes in sorted(groups.items()):
        nodes = sorted(nodes)
        alone = solve(resistors.get(net, []), net, nodes)
        together = solve(resistors.get(net, []), net, nodes[:1], joined=[nodes])
        table[switch][(role, net)] = (max(alone.values()), next(iter(together.values())))
    empty = [switch for switch, row in table.items() if not row]
    if empty:
        raise ResistanceError(f"{path} has no fingers of {', '.join(empty)}")
    return table


def plate_table(extracted):
    """Per net, the resistance from its label to every MIM plate on it at once, in ohms."""
    _path, resistors, terminals = _read(extracted)
    plates = {}
    for _device, model, _role, node in terminals:
        if model == MIM:
            plates.setdefault(net_of(node), set()).add(node)
    found = {}
    for net, nodes in sorted(plates.items()):
        nodes = sorted(nodes)
        found[net] = next(iter(solve(resistors.get(net, []), net, nodes[:1], joined=[nodes]).values()))
    return found
