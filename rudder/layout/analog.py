import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import GRID, PITCH_X, PITCH_Y, ParameterError, TRANSISTORS, count, transistor
from .assemble import PAD_REACH, Block, Channel, RouteError, center_y, on_track
from .blocks import GAP
from .cells import Cell
from .grids import TRACKS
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


def _track_wire():
    """A track as wide as the via2 and via3 pads on it, so that two pads of one net side by side leave no notch.

    It is widened on to where Channel.finish lengthens a short track by a whole number of grid steps, which
    it does not snap.
    """
    wire = max(R["via2"] + 2 * R["met3_via2"], R["via3"] + 2 * R["met3_via3"])
    while wire % (2 * GRID) or (R["met3_area"] // wire) % GRID:
        wire += GRID
    return wire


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
    """A transistor in its row: where it stands, whether its source ties to the tap, and its drops' tracks from its left edge."""
    device: Device
    fingers: int
    x: int
    width: int
    source: str
    drain: str
    tied: bool
    tracks: list


def _slot(device, rail, fingers, x):
    if device.body != rail:
        raise RouteError(f"{device.name} has its body on {device.body}, but its row taps {rail}")
    source, drain = device.source, device.drain
    if drain == rail and source != rail:
        source, drain = drain, source
    tied = source == rail
    params = _params(device, fingers)
    geometry = mos_geometry(params)
    terminals = _drops(source, drain, device.gate, tied)
    columns = geometry["columns"]
    tracks = list(range(on_track(columns[0]), columns[-1] + 1, PITCH_X))
    while len(tracks) < len(terminals):
        tracks.append(tracks[-1] + PITCH_X)
    width = max(geometry["bbox"][1][0], tracks[len(terminals) - 1] + PITCH_X // 2)
    return Slot(device, fingers, x, width, source, drain, tied, tracks[:len(terminals)])


def _params(device, fingers):
    w = round(device.w * 1000)
    if w % (5 * fingers):
        raise RouteError(f"{device.name} w = {device.w:g} um does not split into {fingers} fingers on the 5 nm grid")
    return {"device": device.model, "w": w / fingers / 1000, "l": device.l, "nf": fingers}


class Tracks(Channel):
    """A channel whose tracks also reach to met4 joins with the channels of other rows."""

    def reach(self, net, x):
        self.y(net)
        self._reach(net, x)


@dataclass
class Row:
    rail: str
    polarity: str
    slots: list
    height: int
    rail_x: int = None
    y: int = 0
    tap: object = None


def _row(plan_row, devices, fingers):
    chosen = [devices[name] for name in plan_row["devices"]]
    if not chosen:
        raise RouteError(f"the row tapped to {plan_row['tap']} holds no device")
    polarity = {device.polarity for device in chosen}
    if len(polarity) != 1:
        raise RouteError(f"the row tapped to {plan_row['tap']} mixes n and p devices")
    slots, x = [], 0
    for device in chosen:
        slot = _slot(device, plan_row["tap"], fingers.get(device.name, 1), x)
        slots.append(slot)
        x += slot.width + GAP
    height = 2 * PITCH_Y + max(mos_geometry(_params(slot.device, slot.fingers))["bbox"][1][1] for slot in slots)
    return Row(plan_row["tap"], polarity.pop(), slots, height)


def _shift(row, dx):
    """Move a row's devices right, to make room for the drop from its tap."""
    for slot in row.slots:
        slot.x += dx


def _right(row):
    last = row.slots[-1]
    return PITCH_X * -(-(last.x + last.width) // PITCH_X)


def generate(plan, kit="sky130A"):
    """A cell's layout from its schematic and plan; returns the design and where each net was put."""
    circuit = read(plan["schematic"])
    if circuit.name != plan["name"]:
        raise RouteError(f"{plan['schematic']} holds {circuit.name}, not {plan['name']}")
    if circuit.passives:
        waiting = ", ".join(f"{passive.name} ({plan.get('passives', {}).get(passive.name, 'no template')})"
                            for passive in circuit.passives)
        raise RouteError(f"{circuit.name} holds passives that no template here draws: {waiting}")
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
    dropped |= {net for net in plan.get("labels", []) if net in {row.rail for row in rows}}
    for row in rows:
        if row.rail in dropped:
            _shift(row, 2 * PITCH_X)
            row.rail_x = PITCH_X // 2

    block = Block(circuit.name, kit)
    channels = []
    y = 0
    for row in rows:
        row.y = y
        nets = [row.rail] if row.rail_x is not None else []
        for slot in row.slots:
            nets += [net for net in _terminals(slot) if net not in nets]
        channel = Tracks(block, nets, y + row.height, wire=TRACK_WIRE)
        _draw_row(block, row, channel, kit)
        channels.append(channel)
        y = channel.top + PITCH_Y

    _join(block, channels)
    for channel in channels:
        channel.finish()

    # ports and bench nets on their first track, or a rail on its tap
    ports = {}
    rails = {row.rail: row for row in rows}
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
    return block.design, {"tracks": tracks, "ports": ports, "rails": sorted(rails), "circuit": circuit}


def _draw_row(block, row, channel, kit):
    """Tap strip, devices with their tied sources, the n-well of a p row, and every drop to the channel."""
    right = _right(row)
    tap = Cell(f"tap_{row.rail}", kit)
    strip = tap.place("tap", {"kind": "ptap" if row.polarity == "n" else "ntap", "n": max(2, right // PITCH_X)}, mn=[0, 0])
    tap.pin("T", strip.pins["T"])
    row.tap = block.add(tap.design, 0, row.y).pin("T")
    if row.rail_x is not None:
        channel.drop(row.rail, row.rail_x, center_y(row.tap[1]))

    wells = []
    for slot in row.slots:
        params = _params(slot.device, slot.fingers)
        cell = Cell(slot.device.name, kit)
        fet = cell.place("mos", params, mn=[0, 2])
        for pin in ("S", "D", "G"):
            cell.pin(pin, fet.pins[pin])
        geometry = mos_geometry(params)
        wells.append(2 * PITCH_Y + geometry["diff_y"][1] + R["nwell_pdiff"])
        device = block.add(cell.design, slot.x, row.y)
        bars = {"S": slot.source, "D": slot.drain, "G": slot.device.gate}
        if slot.tied:
            column = slot.x + geometry["columns"][0]
            _layer, source = device.pin("S")
            block.rect("met1", column - BAR_END, row.tap[1][1], column + BAR_END, source[3])
        # each net drops once, from its lowest bar, with a via at any higher bar of its own
        for net, x in zip(_terminals(slot), (slot.x + track for track in slot.tracks)):
            pins = [device.pin(pin)[1] for pin, other in bars.items() if other == net and not (pin == "S" and slot.tied)]
            for box in pins:
                if x + BAR_END > box[2]:
                    block.rect("met1", box[2] - 10, box[1], x + BAR_END, box[3])
            ys = sorted(center_y(box) for box in pins)
            channel.drop(net, x, ys[0])
            for other in ys[1:]:
                block.via(x, other, "met1", "met2")
    if row.polarity == "p":
        box = row.tap[1]
        bottom = center_y(box) - R["licon"] // 2 - R["tap_licon"] - R["nwell_ntap"]
        reach = R["nwell_ntap"] - TAP_INSET
        block.rect("nwell", -reach, bottom, right + reach, row.y + max(wells))


def _drops(source, drain, gate, tied):
    """Nets that a device sends to its channel, each once, bottom bar first: source unless tied, drain, gate."""
    return list(dict.fromkeys(([] if tied else [source]) + [drain, gate]))


def _terminals(slot):
    return _drops(slot.source, slot.drain, slot.device.gate, slot.tied)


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
