import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import GRID, PITCH_X, PITCH_Y, ParameterError, TRANSISTORS, count, transistor
from . import export
from .assemble import PAD_REACH, Block, Channel, RouteError, center_y, on_track
from .blocks import GAP
from .cells import Cell, mim_array
from .grids import TRACKS
from .resistor import segments as resistor_segments, xhigh_po
from .tech import RULES as R
from .templates import BAR_END, TAP_INSET, mos_geometry

MODEL = re.compile(r"sky130_fd_pr__(\w+)$")
PASSIVES = {"cap_mim_m3_1": 2}
RESISTOR = re.compile(r"res_xhigh_po_0p\d+$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SIZES = {"w", "l"}
# diffusion-area cards that a drawn device states for itself and the parser ignores
IGNORED = {"ad", "as", "pd", "ps"}
# met4 joins between channels, on their own pitch
MET4_PITCH, MET4_OFFSET, _width = TRACKS["met4"]
# from the top channel to the passives over it: capm.11 keeps a capm 1.34 um from met3 of other nets
PASSIVE_SPACE = 4 * PITCH_Y
PASSIVE_SEARCH = 200
# between passives: capm.11 keeps a capm 1.34 um from met3 of other nets, which a MIM's plate edge is 0.14 um in from
PASSIVE_GAP = 4 * PITCH_X
# nwell.2a, between n-wells on different nets
WELL_SPACE = R["nwell_space"]
WELL_REACH = R["nwell_ntap"] - TAP_INSET
# between the tap strips of two wells, so that the wells around them keep their spacing
WELL_GAP = PITCH_X * -(-(WELL_SPACE + 2 * WELL_REACH) // PITCH_X)


def _track_wire():
    """A track as wide as the via2 and via3 pads on it, so that two pads of one net side by side leave no notch,
    and its edges stay on the grid."""
    wire = max(R["via2"] + 2 * R["met3_via2"], R["via3"] + 2 * R["met3_via3"])
    return 2 * GRID * -(-wire // (2 * GRID))


TRACK_WIRE = _track_wire()


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    line: int

    @property
    def polarity(self):
        return TRANSISTORS[self.model]["polarity"]


@dataclass
class Passive:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    passives: list = field(default_factory=list)

    @property
    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            found += [device.drain, device.gate, device.source, device.body]
        for passive in self.passives:
            found += passive.nodes
        return list(dict.fromkeys(found))


def _lines(text):
    """(line number, text) of each card, continuations joined and comments dropped."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number} continues nothing")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def _value(text, key, where):
    if not NUMBER.match(text):
        raise NetlistError(f"{where}: {key}={text} is not a plain number of um")
    return float(text)


def _card(number, line, where):
    words = line.split()
    name = words[0]
    at = f"{where} line {number} ({name})"
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise NetlistError(f"{at}: {word!r} is not key=value")
            params[key.lower()] = text
        elif params:
            raise NetlistError(f"{at}: {word!r} follows the parameters")
        else:
            positional.append(word)
    if not positional:
        raise NetlistError(f"{at}: no model")
    *nodes, model = positional
    match = MODEL.match(model)
    if not match:
        raise NetlistError(f"{at}: {model!r} is not a sky130_fd_pr device")
    kind = match.group(1)
    if kind in TRANSISTORS:
        if len(nodes) != 4:
            raise NetlistError(f"{at}: a {kind} takes drain, gate, source and body, not {len(nodes)} nodes")
        if "m" in params or "mult" in params:
            raise NetlistError(f"{at}: m= is not drawn; repeat the instance")
        unknown = sorted(set(params) - SIZES - IGNORED)
        if unknown:
            raise NetlistError(f"{at}: unknown parameter {', '.join(unknown)}")
        missing = sorted(SIZES - set(params))
        if missing:
            raise NetlistError(f"{at}: {' and '.join(missing)} missing")
        w, l = (_value(params[key], key, at) for key in ("w", "l"))
        try:
            transistor({"device": kind, "w": w, "l": l})
        except ParameterError as error:
            raise NetlistError(f"{at}: {error}") from None
        return Device(name, *nodes, kind, w, l, number)
    if kind in PASSIVES or RESISTOR.match(kind):
        want = PASSIVES.get(kind, 3)
        if len(nodes) != want:
            raise NetlistError(f"{at}: a {kind} takes {want} nodes, not {len(nodes)}")
        return Passive(name, nodes, kind, {key: _value(text, key, at) for key, text in params.items()}, number)
    raise NetlistError(f"{at}: device {kind} is unknown; known: {', '.join([*TRANSISTORS, *PASSIVES, 'res_xhigh_po_0pNN'])}")


def parse(text, where="the netlist"):
    """The one .subckt of a hand-drawn cell: its ports, transistors and passives."""
    circuit = None
    for number, line in _lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            if circuit is not None:
                raise NetlistError(f"{where} line {number}: a second .subckt")
            words = line.split()
            if len(words) < 3:
                raise NetlistError(f"{where} line {number}: .subckt with no name or ports")
            circuit = Subcircuit(words[1], words[2:])
        elif head == ".ends":
            if circuit is None:
                raise NetlistError(f"{where} line {number}: .ends before .subckt")
            break
        elif circuit is None:
            raise NetlistError(f"{where} line {number}: {line!r} is outside the .subckt")
        elif head.startswith("x"):
            card = _card(number, line, where)
            names = [part.name for part in circuit.devices + circuit.passives]
            if card.name in names:
                raise NetlistError(f"{where} line {number}: instance {card.name} is named twice")
            (circuit.devices if isinstance(card, Device) else circuit.passives).append(card)
        else:
            raise NetlistError(f"{where} line {number}: {line!r} is neither a subcircuit call nor a dot card")
    else:
        raise NetlistError(f"{where} has no .subckt" if circuit is None else f"{where}: .subckt {circuit.name} has no .ends")
    if not circuit.devices and not circuit.passives:
        raise NetlistError(f"{where}: .subckt {circuit.name} holds no device")
    return circuit


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    return parse(path.read_text(), str(path))


@dataclass
class Slot:
    """A transistor in its row: where it stands, whether its source ties to the tap, and its drops' tracks from its left edge.

    A device in a well of its own (own) has its body on its own tap, which drops to the channel like a terminal.
    """
    device: Device
    fingers: int
    x: int
    width: int
    source: str
    drain: str
    tied: bool
    tracks: list
    own: bool = False

    @property
    def well(self):
        return self.device.body


def _slot(device, rail, fingers, x):
    own = device.body != rail
    if own and device.polarity == "n":
        raise RouteError(f"{device.name} has its body on {device.body}, but its row taps {rail}; an nfet's body is "
                         f"the substrate, and no p-well island is drawn")
    source, drain = device.source, device.drain
    if drain == device.body and source != device.body:
        source, drain = drain, source
    tied = source == rail and not own
    params = _params(device, fingers)
    geometry = mos_geometry(params)
    terminals = _drops(source, drain, device.gate, tied, device.body if own else None)
    columns = geometry["columns"]
    tracks = list(range(on_track(columns[0]), columns[-1] + 1, PITCH_X))
    while len(tracks) < len(terminals):
        tracks.append(tracks[-1] + PITCH_X)
    width = max(geometry["bbox"][1][0], tracks[len(terminals) - 1] + PITCH_X // 2)
    return Slot(device, fingers, x, width, source, drain, tied, tracks[:len(terminals)], own)


def _params(device, fingers):
    w = round(device.w * 1000)
    if w % (5 * fingers):
        raise RouteError(f"{device.name} w = {device.w:g} um does not split into {fingers} fingers on the 5 nm grid")
    return {"device": device.model, "w": w / fingers / 1000, "l": device.l, "nf": fingers, "compact": True}


class Tracks(Channel):
    """A channel whose tracks also reach to met4 joins with the channels of other rows."""

    def reach(self, net, x):
        self.y(net)
        self._reach(net, x)


@dataclass
class Group:
    """Neighbouring devices of a row on one tap strip and, in a p row, one n-well; net is the tap's."""
    net: str
    slots: list
    x0: int = 0
    x1: int = 0
    rail_x: int = None
    tap: object = None


@dataclass
class Row:
    rail: str
    polarity: str
    slots: list
    height: int
    groups: list
    y: int = 0

    @property
    def tap(self):
        """The pin of the row's first strip on its rail, or None where every device has a well of its own."""
        return next((group.tap for group in self.groups if group.net == self.rail), None)

    @property
    def rail_x(self):
        return next((group.rail_x for group in self.groups if group.rail_x is not None), None)


def _row(plan_row, devices, fingers):
    chosen = [devices[name] for name in plan_row["devices"]]
    if not chosen:
        raise RouteError(f"the row tapped to {plan_row['tap']} holds no device")
    polarity = {device.polarity for device in chosen}
    if len(polarity) != 1:
        raise RouteError(f"the row tapped to {plan_row['tap']} mixes n and p devices")
    slots = [_slot(device, plan_row["tap"], fingers.get(device.name, 1), 0) for device in chosen]
    groups = []
    for slot in slots:
        if groups and groups[-1].net == slot.well:
            groups[-1].slots.append(slot)
        else:
            groups.append(Group(slot.well, [slot]))
    height = 2 * PITCH_Y + max(mos_geometry(_params(slot.device, slot.fingers))["bbox"][1][1] for slot in slots)
    return Row(plan_row["tap"], polarity.pop(), slots, height, groups)


def _arrange(row, dropped):
    """Devices left to right, each strip on the rail starting with room for the rail's drop where it has one."""
    x = 0
    for group in row.groups:
        group.x0 = x
        if group.net == row.rail and row.rail in dropped:
            group.rail_x = x + PITCH_X // 2
            x += 2 * PITCH_X
        for slot in group.slots:
            slot.x = x
            x += slot.width + GAP
        last = group.slots[-1]
        group.x1 = PITCH_X * -(-(last.x + last.width) // PITCH_X)
        x = group.x1 + WELL_GAP


def generate(plan, kit="sky130A"):
    """A cell's layout from its schematic and plan; returns the design and where each net was put."""
    circuit = plan["circuit"] if "circuit" in plan else read(plan["schematic"])
    if circuit.name != plan["name"]:
        raise RouteError(f"{plan['schematic']} holds {circuit.name}, not {plan['name']}")
    passives = _passives(circuit, plan)
    devices = {device.name: device for device in circuit.devices}
    placed = [name for row in plan["rows"] for name in row["devices"]]
    unknown = sorted(set(placed) - set(devices))
    if unknown:
        raise RouteError(f"the plan of {circuit.name} places {', '.join(unknown)}, which its schematic lacks")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    left = sorted(set(devices) - set(placed))
    if twice or left:
        raise RouteError(f"the plan of {circuit.name} places {', '.join(twice) or 'none'} twice "
                         f"and leaves out {', '.join(left) or 'none'}")
    fingers = {name: count(value, f"{name} fingers") for name, value in plan.get("fingers", {}).items()}
    rows = [_row(plan_row, devices, fingers) for plan_row in plan["rows"]]

    # a tap's net that a terminal or another row needs comes up from the tap left of the devices
    dropped = {net for row in rows for slot in row.slots for net in _terminals(slot)}
    dropped |= {row.rail for row in rows if sum(other.rail == row.rail for other in rows) > 1}
    # every port has a track, where the level above can reach it on met3
    dropped |= {net for net in [*circuit.ports, *plan.get("labels", [])] if net in {row.rail for row in rows}}
    dropped |= {row.rail for row in rows if sum(group.net == row.rail for group in row.groups) > 1}
    dropped |= {net for part in passives for net in part.pins.values()}
    for row in rows:
        _arrange(row, dropped)

    block = Block(circuit.name, kit)
    channels = []
    y = 0
    for row in rows:
        row.y = y
        nets = [row.rail] if row.rail_x is not None else []
        for slot in row.slots:
            nets += [net for net in _terminals(slot) if net not in nets]
        if row is rows[-1]:
            # the passives drop from above, so their nets take the channel's top tracks
            above = list(dict.fromkeys(net for part in passives for net in part.pins.values()))
            order = plan.get("tracks", above)
            if sorted(order) != sorted(above):
                raise RouteError(f"the plan of {circuit.name} orders the top tracks {', '.join(order)}, "
                                 f"but its passives need {', '.join(above)}")
            above = order
            nets = [net for net in nets if net not in above] + above
        channel = Tracks(block, nets, y + row.height, wire=TRACK_WIRE)
        _draw_row(block, row, channel, kit)
        channels.append(channel)
        y = channel.top + PITCH_Y

    _place_passives(block, passives, channels[-1], channels[-1].top + PASSIVE_SPACE)
    _join(block, channels)
    for channel in channels:
        channel.finish()

    # ports and bench nets on their first track, or a rail on its tap
    ports = {}
    rails = {row.rail: row for row in rows if row.tap is not None}
    for net in [*circuit.ports, *plan.get("labels", [])]:
        holder = next((channel for channel in channels if net in channel.tracks), None)
        if holder is not None:
            low, high = holder.spans[net]
            half = TRACK_WIRE // 2
            ports[net] = ("met3", (low - PAD_REACH, holder.y(net) - half, high + PAD_REACH, holder.y(net) + half))
        elif net in rails:
            ports[net] = rails[net].tap
        else:
            raise RouteError(f"{net} of {circuit.name} reaches no device")
        block.port(net, *ports[net])
    tracks = {net: [(index, channel.y(net)) for index, channel in enumerate(channels) if net in channel.tracks]
              for net in circuit.nets}
    wells = {slot.device.name: slot.well for row in rows for slot in row.slots if slot.own}
    taps = [(group.net, group.tap[1]) for row in rows for group in row.groups]
    return block.design, {"tracks": tracks, "ports": ports, "rails": sorted(rails), "wells": wells, "taps": taps,
                          "circuit": circuit}


@dataclass
class Part:
    """A passive's drawn cell and the net of each of its pins, which lie at its lower edge."""
    passive: Passive
    design: object
    pins: dict


def _resistor(passive, span, kit):
    """A res_xhigh_po body in an even count of segments, so both pins come out at its lower edge."""
    if "w" in passive.params and round(passive.params["w"] * 1000) != 350:
        raise RouteError(f"{passive.name} w = {passive.params['w']:g} um: the template draws 0.35 um only")
    if "l" not in passive.params:
        raise RouteError(f"{passive.name} has no l")
    length = round(passive.params["l"] * 1000)
    longest = round(span * 1000)
    segments = math.ceil(length / longest)
    segments += segments % 2
    segment = GRID * -(-length // (segments * GRID))
    design = xhigh_po(passive.name, length / 1000, span=segment / 1000, kit=kit)
    if len(resistor_segments(length / 1000, segment / 1000)) != segments:
        raise RouteError(f"{passive.name} does not split into {segments} segments of {segment / 1000:g} um")
    # the resistor's own box goes, because Magic would take it as the whole cell's
    for name in [name for name, rect in design.rects.items() if rect.layer[0] == "boundary"]:
        del design.rects[name]
        design.elements.pop(name, None)
    a, b, _body = passive.nodes
    return Part(passive, design, {"A": a, "B": b})


def _mim(name, units, kit):
    """Parallel cap_mim_m3_1 units of one size in a row on shared plates."""
    for passive in units:
        missing = sorted({"w", "l"} - set(passive.params))
        if missing:
            raise RouteError(f"{passive.name} has no {' or '.join(missing)}")
    first = units[0]
    odd = [passive.name for passive in units[1:] if (passive.nodes, passive.params) != (first.nodes, first.params)]
    if odd:
        raise RouteError(f"{', '.join(odd)} of {name} differ from {first.name} in their nodes or size")
    top, bottom = first.nodes
    design = mim_array(name, 1, len(units), w=first.params["w"], l=first.params["l"], tap=False, kit=kit)
    return Part(first, design, {"TOP": top, "BOT": bottom})


def _passives(circuit, plan, kit="sky130A"):
    """Each passive of the schematic drawn by the template its plan names, in the plan's order.

    A MIM entry may name its parallel units, which then share one array.
    """
    wanted = plan.get("passives", {})
    names = [passive.name for passive in circuit.passives]
    placed = [unit for name, spec in wanted.items() for unit in spec.get("units", [name])]
    unknown = [name for name in placed if name not in names]
    if unknown:
        raise RouteError(f"the plan of {circuit.name} places {', '.join(unknown)}, which its schematic lacks")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        raise RouteError(f"the plan of {circuit.name} places {', '.join(twice)} twice")
    left = [name for name in names if name not in placed]
    if left:
        raise RouteError(f"{circuit.name} holds passives that its plan does not place: {', '.join(left)}")
    found = {passive.name: passive for passive in circuit.passives}
    parts = []
    for name, spec in wanted.items():
        units = [found[unit] for unit in spec.get("units", [name])]
        kind = spec.get("kind")
        if kind == "xhigh_po" and len(units) == 1 and RESISTOR.match(units[0].model):
            parts.append(_resistor(units[0], spec["span"], kit))
        elif kind == "mim" and all(unit.model == "cap_mim_m3_1" for unit in units):
            parts.append(_mim(name, units, kit))
        else:
            models = ", ".join(sorted({unit.model for unit in units}))
            raise RouteError(f"{name} is a {models}, which the {kind!r} template does not draw")
    return parts


def _snap(value):
    return GRID * round(value / GRID)


def _place_passives(block, parts, channel, y):
    """Passives side by side at y over the top channel, each moved right until its drops clear the row's."""
    x = 0
    for part in parts:
        (left, low), _high = export.summary(part.design)["bbox"]
        pins = {pin.netname: np.sort(np.asarray(pin.xy), axis=0).ravel() for pin in part.design.pins.values()}
        drops = [(net, _snap((box[0] + box[2]) / 2), _snap(center_y(box))) for pin, net in part.pins.items()
                 for box in [pins[pin]]]
        for step in range(PASSIVE_SEARCH):
            dx, dy = _snap(x - left) + step * PITCH_X, _snap(y - low)
            clear = all(block.blocking(net, px + dx, channel.y(net), py + dy) is None
                        and not channel.crowded(net, px + dx) for net, px, py in drops)
            if clear:
                break
        else:
            raise RouteError(f"no place over the channel within {PASSIVE_SEARCH} pitches lets {part.passive.name} drop")
        block.add(part.design, dx, dy)
        for net, px, py in drops:
            channel.drop(net, px + dx, py + dy)
        x = dx + export.summary(part.design)["bbox"][1][0] + PASSIVE_GAP


def _draw_row(block, row, channel, kit):
    for group in row.groups:
        _draw_group(block, row, group, channel, kit)


def _draw_group(block, row, group, channel, kit):
    """Tap strip, devices with their tied sources, the n-well of a p row, and every drop to the channel."""
    tap = Cell(f"tap_{group.net}", kit)
    kind = "ptap" if row.polarity == "n" else "ntap"
    strip = tap.place("tap", {"kind": kind, "n": max(2, (group.x1 - group.x0) // PITCH_X)}, mn=[0, 0])
    tap.pin("T", strip.pins["T"])
    group.tap = block.add(tap.design, group.x0, row.y).pin("T")
    if group.rail_x is not None:
        channel.drop(row.rail, group.rail_x, center_y(group.tap[1]))

    wells = []
    for slot in group.slots:
        params = _params(slot.device, slot.fingers)
        cell = Cell(slot.device.name, kit)
        fet = cell.place("mos", params, mn=[0, 2])
        for pin in ("S", "D", "G"):
            cell.pin(pin, fet.pins[pin])
        geometry = mos_geometry(params)
        wells.append(2 * PITCH_Y + geometry["diff_y"][1] + R["nwell_pdiff"])
        device = block.add(cell.design, slot.x, row.y)
        bars = {"S": slot.source, "D": slot.drain, "G": slot.device.gate}
        boxes = {pin: device.pin(pin)[1] for pin in bars}
        if slot.own:
            bars["B"], boxes["B"] = slot.well, group.tap[1]
        if slot.tied:
            column = slot.x + geometry["columns"][0]
            block.rect("met1", column - BAR_END, group.tap[1][1], column + BAR_END, boxes["S"][3])
        # each net drops once, from its lowest bar, with a via at any higher bar of its own
        for net, x in zip(_terminals(slot), (slot.x + track for track in slot.tracks)):
            pins = [boxes[pin] for pin, other in bars.items() if other == net and not (pin == "S" and slot.tied)]
            for box in pins:
                if x + BAR_END > box[2]:
                    block.rect("met1", box[2] - 10, box[1], x + BAR_END, box[3])
            ys = sorted(center_y(box) for box in pins)
            channel.drop(net, x, ys[0])
            for other in ys[1:]:
                block.via(x, other, "met1", "met2")
    if row.polarity == "p":
        box = group.tap[1]
        bottom = center_y(box) - R["licon"] // 2 - R["tap_licon"] - R["nwell_ntap"]
        block.rect("nwell", group.x0 - WELL_REACH, bottom, group.x1 + WELL_REACH, row.y + max(wells))


def _drops(source, drain, gate, tied, body=None):
    """Nets that a device sends to its channel, each once, bottom bar first: its own tap's body, source unless
    tied, drain, gate."""
    return list(dict.fromkeys(([body] if body else []) + ([] if tied else [source]) + [drain, gate]))


def _terminals(slot):
    return _drops(slot.source, slot.drain, slot.device.gate, slot.tied, slot.well if slot.own else None)


def _join(block, channels):
    """Each net with tracks in more than one channel rises on a met4 track of its own from the lowest to the highest."""
    taken = set()
    for net in dict.fromkeys(net for channel in channels for net in channel.tracks):
        holders = [channel for channel in channels if net in channel.tracks]
        if len(holders) < 2:
            continue
        xs = [x for channel in holders for x in channel.drops.get(net, [])]
        goal = MET4_OFFSET + MET4_PITCH * round((sum(xs) / len(xs) - MET4_OFFSET) / MET4_PITCH)
        x = next(candidate for step in range(len(taken) + 1) for candidate in (goal + step * MET4_PITCH, goal - step * MET4_PITCH)
                 if candidate > 0 and candidate not in taken)
        taken.add(x)
        ys = [channel.y(net) for channel in holders]
        block.vertical(net, x, min(ys), max(ys), layer="met4")
        for channel in holders:
            channel.reach(net, x)
            block.via(x, channel.y(net), "met3", "met4", upright=("met4",))


def build(name, kit="sky130A"):
    from .oscillator import PLANS
    if name not in PLANS:
        raise ParameterError(f"no analog cell {name!r}; known: {', '.join(PLANS)}")
    design, _routes = generate(PLANS[name], kit=kit)
    return design
