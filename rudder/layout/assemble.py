import numpy as np
import laygo2.object as lo

from ..kit import GRID, PITCH_X, PITCH_Y, kit_path
from . import export
from .tech import RULES as R
from .templates import CUTS, STACK, via3_array

TRACK = 2 * PITCH_Y  # met3 track pitch
WIRE = {metal: R[f"{metal}_width"] for metal in ("met1", "met2", "met3", "met4")}
# half the met3 pad of a via2, which a track's end must cover
PAD_REACH = R["via2"] // 2 + R["met3_via2"]
POWER = 300  # a switch terminal's met2 drop, which still clears a drop one track away
WIDE_SPACE = 400  # between wide met3 tracks, over the least spacing
SPACE = {"mcon": R["mcon_space"], "via1": R["via1_space"], "via2": R["via2_space"], "via3": R["via3_space"]}


class RouteError(ValueError):
    pass


def via_shapes(x, y, bottom, top, upright=(), cuts=1):
    """Cuts and the least pads between two metals at (x, y); long wires give the area that the pads lack.

    A pad on a metal in upright has its end enclosure along y, to sit on a vertical wire. cuts > 1 stacks
    that many cuts of each layer along y, for a wide track.
    """
    low, high = STACK.index(bottom), STACK.index(top)
    shapes = []
    pads = {}
    for name, (cut, size, lower, lower_enc, upper, upper_enc) in CUTS.items():
        if not low <= STACK.index(lower) < high:
            continue
        pitch = size + SPACE[cut]
        span = size + (cuts - 1) * pitch
        for k in range(cuts):
            cy = y - span // 2 + size // 2 + k * pitch
            shapes.append((cut, (x - size // 2, cy - size // 2, x + size // 2, cy + size // 2)))
        for layer, (side, end) in ((lower, lower_enc), (upper, upper_enc)):
            w, h = (size + 2 * side, span + 2 * end) if layer in upright else (size + 2 * end, span + 2 * side)
            old = pads.get(layer, (0, 0))
            pads[layer] = (max(old[0], w), max(old[1], h))
    for layer, (w, h) in pads.items():
        shapes.append((layer, (x - w // 2, y - h // 2, x + w // 2, y + h // 2)))
    return shapes


class Placed:
    """A sub-design copied into a block: its pins moved to where it now lies."""

    def __init__(self, pins):
        self.pins = pins

    def pin(self, net):
        if net not in self.pins:
            raise RouteError(f"no pin {net}; there are {', '.join(sorted(self.pins))}")
        return self.pins[net]


class Block:
    """A flat design built from sub-designs and wires, with ports and labels on metal."""

    def __init__(self, name, kit="sky130A"):
        kit_path(kit)
        self.design = lo.Design(name=name, libname="rudder")
        self.verticals = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if x1 <= x0 or y1 <= y0:
            raise RouteError(f"empty {layer} rectangle at {x0} {y0}")
        self.design.append(lo.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))

    def add(self, design, x=0, y=0, mirror=False):
        """Copy every shape of design, shifted by (x, y) and mirrored about y = 0 first when asked.

        A sub-design's boundary stays out: Magic takes the last boundary that it reads as the flat cell's box.
        """
        flip = np.array([1, -1]) if mirror else np.array([1, 1])
        for layer, xy in export.shapes(design):
            if layer[0] == "boundary":
                continue
            box = np.sort(np.asarray(xy) * flip, axis=0) + np.array([x, y])
            self.rect(layer[0], box[0][0], box[0][1], box[1][0], box[1][1])
        pins = {}
        for pin in design.pins.values():
            box = np.sort(np.asarray(pin.xy) * flip, axis=0) + np.array([x, y])
            pins[pin.netname] = (pin.layer[0], tuple(int(v) for v in box.ravel()))
        return Placed(pins)

    def via(self, x, y, bottom, top, upright=(), cuts=1):
        for layer, box in via_shapes(x, y, bottom, top, upright, cuts):
            self.rect(layer, *box)

    def blocking(self, net, x, y0, y1):
        """The vertical of another net that a wire at x from y0 to y1 would run beside, or None."""
        y0, y1 = sorted((y0, y1))
        for other, ox, oy0, oy1 in self.verticals:
            if other != net and abs(ox - x) < PITCH_X and oy0 < y1 + PITCH_Y and y0 < oy1 + PITCH_Y:
                return other, ox
        return None

    def vertical(self, net, x, y0, y1, layer="met2", width=None):
        """A vertical wire; two of other nets that share its track and its span are refused."""
        y0, y1 = sorted((y0, y1))
        width = width or WIRE[layer]
        if layer == "met2":
            if width > POWER:
                raise RouteError(f"a {width} nm met2 wire at x = {x} does not clear the next track")
            hit = self.blocking(net, x, y0, y1)
            if hit:
                raise RouteError(f"{net} at x = {x} runs beside {hit[0]} at x = {hit[1]}")
            self.verticals.append((net, x, y0, y1))
        self.rect(layer, x - width // 2, y0, x + width // 2, y1)

    def horizontal(self, layer, y, x0, x1, width=None):
        half = (width or WIRE[layer]) // 2
        self.rect(layer, x0, y - half, x1, y + half)

    def port(self, net, layer, box):
        x0, y0, x1, y1 = box
        self.design.append(lo.Pin(name=net, xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net))


def center_y(box):
    return (box[1] + box[3]) // 2


def on_track(x):
    """The nearest met2 track to x."""
    return PITCH_X // 2 + PITCH_X * round((x - PITCH_X // 2) / PITCH_X)


class Channel:
    """Horizontal met3 tracks, one a net, joined to pins on met1 or met2 by met2 drops.

    wire is the tracks' width; a wide channel carries a power drop's via2 as a pair of cuts.
    """

    def __init__(self, block, nets, y0, wire=WIRE["met3"]):
        if wire < WIRE["met3"]:
            raise RouteError(f"a met3 track of {wire} nm is under the least width")
        self.block = block
        self.wire = wire
        pitch = TRACK if wire == WIRE["met3"] else wire + WIDE_SPACE
        self.pitch = pitch
        self.tracks = {net: y0 + pitch // 2 + k * pitch for k, net in enumerate(nets)}
        self.spans = {}
        self.drops = {}
        self.top = y0 + pitch * len(nets)
        self.bottom = y0

    def y(self, net):
        if net not in self.tracks:
            raise RouteError(f"the channel has no track {net}")
        return self.tracks[net]

    def crowded(self, net, x):
        """Whether a drop of the net already lands so near x on its track that their via pads would not clear."""
        return any(0 < abs(other - x) < 2 * PITCH_X for other in self.drops.get(net, []))

    def drop(self, net, x, pin_y, pin_layer="met1", width=None):
        """A met2 wire from a pin at (x, pin_y) to the net's track, with a via at each end.

        A wide drop (a switch terminal's) has its pads turned along it, and two via2 cuts on a wide track.
        """
        track = self.y(net)
        if self.crowded(net, x):
            raise RouteError(f"two drops of {net} land within two pitches of x = {x}")
        self.drops.setdefault(net, []).append(x)
        self.block.vertical(net, x, pin_y, track, width=width)
        upright = ("met2",) if width else ()
        if pin_layer == "met1":
            self.block.via(x, pin_y, "met1", "met2", upright=upright)
        elif pin_layer != "met2":
            raise RouteError(f"a drop starts on met1 or met2, not {pin_layer}")
        cuts = 2 if width and self.wire > WIRE["met3"] else 1
        self.block.via(x, track, "met2", "met3", upright=upright, cuts=cuts)
        self._reach(net, x)

    def strap(self, net, x, y, width):
        """A met4 strap from a plate landing at (x, y) down to the net's track, on as many via3 as the track holds."""
        track = self.y(net)
        self.block.vertical(net, x, y, track - self.wire // 2, layer="met4", width=width)
        for box in via3_array(x, track, width, self.wire):
            self.block.rect("via3", *box)
        self._reach(net, x - width // 2 + self.wire // 2, x + width // 2 - self.wire // 2)

    def _reach(self, net, low, high=None):
        high = low if high is None else high
        old = self.spans.get(net, (low, high))
        self.spans[net] = (min(old[0], low), max(old[1], high))

    def finish(self):
        reach = max(PAD_REACH, self.wire // 2)
        for net, (low, high) in self.spans.items():
            # a track with one drop still meets the met3 area rule
            short = max(0, R["met3_area"] // self.wire + 20 - (high - low + 2 * reach))
            short = GRID * -(-short // GRID)
            self.block.horizontal("met3", self.tracks[net], low - reach - short, high + reach, width=self.wire)
            self.spans[net] = (low - short, high)
