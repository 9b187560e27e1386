import json
import math
import os
import re
from pathlib import Path

from . import circuits
from .kit import DEVICES, ParameterError
from .topology import BOOTSTRAPPED, CHANNEL, EVERY, FLYING, LIFTED, NETS, PHASE_NETS, PHASES, PORTS

# the netlist lists the switches by number
SWITCHES = sorted(EVERY, key=lambda name: int(name[1:]))
HIGH_IN = {"A": "A", "B": "B", "AN": "B", "BN": "A"}
OTHER = {"A": "B", "B": "A"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class NetlistError(ValueError):
    pass


def load(path):
    """A sizing record; a missing or unreadable one raises."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as problem:
        raise NetlistError(f"cannot read the sizing record {path}: {problem.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise NetlistError(f"the sizing record {path} is not valid JSON: {problem}") from None
    if not isinstance(record, dict):
        raise NetlistError(f"the sizing record {path} is not a JSON object")
    return record


def _entry(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise NetlistError(f"{where} has no {key!r}")
    return table[key]


def _number(table, key, where, least):
    value = _entry(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetlistError(f"{where} {key} = {value!r} is not a number")
    if value < least:
        raise NetlistError(f"{where} {key} = {value:g} um is under {least:g} um")
    return value


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise NetlistError(f"{what} = {value!r} is not a positive whole number")
    return value


def _high_in(source, chain):
    """The phase in which the chain's output is high."""
    return HIGH_IN[source] if len(chain) % 2 == 0 else OTHER[HIGH_IN[source]]


def _chain(table, where):
    scales = _entry(table, "chain", where)
    if not isinstance(scales, list) or not scales:
        raise NetlistError(f"{where} chain = {scales!r} is not a list of inverter scales")
    for scale in scales:
        _whole(scale, f"{where} chain scale")
    source = _entry(table, "input", where)
    if not isinstance(source, str) or source not in PHASE_NETS:
        raise NetlistError(f"{where} input = {source!r} is not one of {', '.join(PHASE_NETS)}")
    return scales, source


def _phase(table, where):
    phase = _entry(table, "phase", where)
    if phase not in PHASES:
        raise NetlistError(f"{where} phase = {phase!r} is not A or B")
    return phase


def _switch(name, entry, record):
    where = f"switch {name}"
    if not isinstance(entry, dict):
        raise NetlistError(f"{where} is not a table")
    device = _entry(entry, "device", where)
    if not isinstance(device, str) or device not in DEVICES:
        raise NetlistError(f"{where} device {device!r} is unknown; known: {', '.join(DEVICES)}")
    least = DEVICES[device]["w_min"] / 1000
    width = _number(entry, "w_um", where, least)
    finger = _number(entry, "finger_um", where, least)
    fingers = _whole(_entry(entry, "fingers", where), f"{where} fingers")
    if not math.isclose(fingers * finger, width, rel_tol=1e-9, abs_tol=1e-6):
        raise NetlistError(f"{where}: {fingers} fingers of {finger:g} um make {fingers * finger:g} um, not w_um = {width:g}")

    nodes = _entry(entry, "nodes", where)
    if not isinstance(nodes, list) or len(nodes) != 2 or nodes[0] == nodes[1]:
        raise NetlistError(f"{where} nodes = {nodes!r} are not two different nets")
    for node in nodes:
        if not isinstance(node, str) or node not in CHANNEL:
            raise NetlistError(f"{where} node {node!r} is not a net of the pump")
    body = _entry(entry, "body", where)
    well = "VSS" if DEVICES[device]["polarity"] == "n" else "VO"
    if body != well:
        raise NetlistError(f"{where} body {body!r} must be {well} for {device}")

    phase = _phase(entry, where)
    gate = _entry(entry, "gate", where)
    if name in BOOTSTRAPPED:
        node, plate = BOOTSTRAPPED[name].gate, BOOTSTRAPPED[name].plate
        if entry.get("chain") is not None or entry.get("input") is not None:
            raise NetlistError(f"{where} is bootstrapped through C_bs, so it takes no chain or input")
        if gate != node:
            raise NetlistError(f"{where} gate {gate!r} must be {node}")
        boost = _entry(_entry(record, "boost", "the record"), node, "boost")
        scales, source = _chain(boost, f"boost {node}")
        if _entry(boost, "plate", f"boost {node}") != plate:
            raise NetlistError(f"boost {node} plate {boost['plate']!r} must be {plate}")
        if _phase(boost, f"boost {node}") != phase or _high_in(source, scales) != phase:
            raise NetlistError(f"boost {node} does not lift {plate} in phase {phase}, when {name} is on")
        return {"device": device, "finger": finger, "fingers": fingers, "nodes": nodes, "body": body,
                "gate": gate, "phase": phase, "chain": None}

    scales, source = _chain(entry, where)
    if not isinstance(gate, str) or not NAME.fullmatch(gate) or gate.upper() in {net.upper() for net in NETS}:
        raise NetlistError(f"{where} gate {gate!r} is not a name of its own")
    high = phase if DEVICES[device]["polarity"] == "n" else OTHER[phase]
    if _high_in(source, scales) != high:
        raise NetlistError(f"{where}: its chain of {len(scales)} from {source} drives the gate high in phase "
                           f"{_high_in(source, scales)}, so the switch is not on in phase {phase}")
    return {"device": device, "finger": finger, "fingers": fingers, "nodes": nodes, "body": body,
            "gate": gate, "phase": phase, "chain": (scales, source)}


def check(record):
    """The parts of a sizing record that the netlist takes, refused where missing or garbled."""
    if not isinstance(record, dict):
        raise NetlistError("the sizing record is not a table")
    stages = _entry(record, "stages", "the record")
    if isinstance(stages, bool) or stages != 3:
        raise NetlistError(f"the record has {stages!r} stages; tree_pump is built for 3")
    flying = _entry(record, "flying", "the record")
    unit = (_number(flying, "unit_w_um", "flying", 1.0), _number(flying, "unit_l_um", "flying", 1.0))
    units = _whole(_entry(flying, "units", "flying"), "flying units")
    side = _number(_entry(record, "bootstrap", "the record"), "side_um", "bootstrap", 1.0)

    table = _entry(record, "switches", "the record")
    if not isinstance(table, dict):
        raise NetlistError("the record's switches are not a table")
    missing = [name for name in SWITCHES if name not in table]
    if missing:
        raise NetlistError(f"the record has no switch {', '.join(missing)}")
    extra = sorted(set(table) - set(SWITCHES))
    if extra:
        raise NetlistError(f"the record has unknown switch {', '.join(extra)}")
    switches = {name: _switch(name, table[name], record) for name in SWITCHES}

    boost = _entry(record, "boost", "the record")
    if not isinstance(boost, dict):
        raise NetlistError("the record's boost is not a table")
    extra = sorted(set(boost) - set(LIFTED))
    if extra:
        raise NetlistError(f"the record boosts unknown gate {', '.join(extra)}")
    gates = [entry["gate"].upper() for entry in switches.values()]
    doubled = sorted({gate for gate in gates if gates.count(gate) > 1})
    if doubled:
        raise NetlistError(f"gate net {', '.join(doubled)} is named by more than one switch")

    # the refresh switch of a bootstrapped gate must be off while the gate is lifted
    for name, lifted in BOOTSTRAPPED.items():
        node = lifted.gate
        for other, entry in switches.items():
            if node in entry["nodes"] and entry["phase"] == switches[name]["phase"]:
                raise NetlistError(f"switch {other} refreshes {node} in phase {entry['phase']}, while {name} is on")
    untouched = sorted(CHANNEL - {node for entry in switches.values() for node in entry["nodes"]})
    if untouched:
        raise NetlistError(f"no switch joins {', '.join(untouched)}")
    return {"unit": unit, "units": units, "side": side, "switches": switches,
            "boost": {node: _chain(record["boost"][node], f"boost {node}") for node in LIFTED}}


def _driver(prefix, scales, source, target):
    lines, net = [], source
    for stage, scale in enumerate(scales, start=1):
        out = target if stage == len(scales) else f"{prefix.lower()}_{stage}"
        lines.append(f"X{prefix}_{stage} {net} {out} VDRV VSS rp_inv_{scale}")
        net = out
    return lines


def tree_pump(record, origin="the sizing record"):
    """The netlist text of tree_pump and the subcircuits it uses."""
    sized = check(record)
    chains = [entry["chain"][0] for entry in sized["switches"].values() if entry["chain"]]
    chains += [scales for scales, _ in sized["boost"].values()]
    used = sorted({scale for scales in chains for scale in scales})

    body = ["XNOL CLK A B AN BN VDRV VSS rp_nol", "", "* switches"]
    for name, entry in sized["switches"].items():
        drain, channel_source = entry["nodes"]
        try:
            body += circuits.mos(f"M{name}", drain, entry["gate"], channel_source, entry["body"], entry["device"],
                                 entry["finger"], nf=entry["fingers"])
        except ParameterError as problem:
            raise NetlistError(f"switch {name}: {problem}") from None

    body += ["", "* gate drivers"]
    for name, entry in sized["switches"].items():
        if entry["chain"]:
            body += _driver(name, *entry["chain"], entry["gate"])
    for switch in BOOTSTRAPPED.values():
        body += _driver(switch.plate.upper(), *sized["boost"][switch.gate], switch.plate)

    w, l = sized["unit"]
    body += ["", "* flying capacitors"]
    for name, (top, bottom) in FLYING.items():
        body += [f"X{name}_{k} {top} {bottom} {circuits.MIM} w={w:g} l={l:g}" for k in range(1, sized["units"] + 1)]
    body += ["", "* bootstrap capacitors"]
    side = sized["side"]
    for switch in BOOTSTRAPPED.values():
        body.append(f"XC{switch.plate.upper()} {switch.gate} {switch.plate} {circuits.MIM} w={side:g} l={side:g}")

    lines = [f"* tree_pump, generated by rudder netlist from {origin}"]
    lines += circuits.definitions("rp_nol", *[f"rp_inv_{scale}" for scale in used])
    lines += [f".subckt tree_pump {' '.join(PORTS)}", *body, ".ends"]
    return "\n".join(lines) + "\n"


def write(record_path, out):
    """Netlist from the record at record_path into out; nothing is written when the record is refused."""
    text = tree_pump(load(record_path), origin=str(record_path))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".part")
    partial.write_text(text)
    os.replace(partial, out)
    return text
