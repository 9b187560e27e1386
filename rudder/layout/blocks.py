import numpy as np

from ..circuits import DELAY_L, LENGTH_N, LENGTH_P, UNIT_N, UNIT_P
from ..kit import PITCH_X, PITCH_Y
from . import cells, export
from .assemble import WIRE, RouteError, center_y, on_track
from .tech import RULES as R
from .templates import BAR, BAR_END, TAP_INSET, mos_geometry

GAP = 2 * PITCH_X  # between cells of a row, so their implants keep their spacing
# a row's rails and well start where those of its first cell's taps do
RAIL_INSET = PITCH_X // 2 - BAR_END
WELL_OVERHANG = R["nwell_ntap"] - TAP_INSET
# tracks of the logic channel from the generator row up: the generator's own nets, then the phases that the
# chains take, so that no drop of the one row crosses a drop of the other on its way to its track; CLKB, A1
# and B1 each join two neighbours in the row and take no track
NOL_NETS = ["CLK", "A0", "B0", "BD", "AD", "B", "AN", "A", "BN"]
# instance, cell kind, {pin: net}, left to right: the buffers that drive A and B into the chains, then the half
# of the ring of NOR gates and delay stages that makes A and the half that makes B
NOL_ROW = [
    ("XBA2", "inv3", {"IN": "AN", "OUT": "A"}),
    ("XBB2", "inv3", {"IN": "BN", "OUT": "B"}),
    ("XCLKB", "inv1", {"IN": "CLK", "OUT": "CLKB"}),
    ("XNORA", "nor2", {"A": "CLKB", "B": "BD", "Y": "A0"}),
    ("XBA1", "inv1", {"IN": "A0", "OUT": "AN"}),
    ("XDA1", "delay", {"IN": "A0", "OUT": "A1"}),
    ("XDA2", "delay", {"IN": "A1", "OUT": "AD"}),
    ("XNORB", "nor2", {"A": "CLK", "B": "AD", "Y": "B0"}),
    ("XBB1", "inv1", {"IN": "B0", "OUT": "BN"}),
    ("XDB1", "delay", {"IN": "B0", "OUT": "B1"}),
    ("XDB2", "delay", {"IN": "B1", "OUT": "BD"}),
]


def logic_cell(kind, kit):
    if kind == "nor2":
        return cells.nor2(f"rp_{kind}", kit=kit)
    if kind == "delay":
        return cells.driver_inverter("rp_inv_delay", 1, l=DELAY_L, kit=kit)
    if kind.startswith("inv"):
        return cells.driver_inverter(f"rp_inv_{kind[3:]}", int(kind[3:]), kit=kit)
    raise RouteError(f"no logic cell {kind}")


def row_height(kit="sky130A"):
    """Height of a logic row: all of its cells share taps and gate track."""
    ngeo = mos_geometry({"device": "nfet_01v8_lvt", "w": UNIT_N, "l": LENGTH_N})
    pgeo = mos_geometry({"device": "pfet_01v8", "w": UNIT_P, "l": LENGTH_P})
    return (2 + (ngeo["gate"] + pgeo["gate"]) // PITCH_Y + 2) * PITCH_Y


def row_cells(entries, x0, kit="sky130A"):
    """Each cell of a row with its left edge, (instance, design, {pin: net}, x), and the row's right edge."""
    made, cells, x = {}, [], x0
    for instance, kind, nets in entries:
        design = made.setdefault(kind, logic_cell(kind, kit))
        cells.append((instance, design, nets, x))
        x += cell_width(design) + GAP
    return cells, x - GAP


def drop_x(layer, box):
    """Where a pin of a logic cell drops to its channel: a met2 output at its middle, a gate bar at its first
    track, over a source column and clear of the cell's output."""
    return (box[0] + box[2]) // 2 if layer == "met2" else on_track(box[0] + BAR_END)


def row_drops(entries, x0, tracks, kit="sky130A"):
    """(net, x) of every pin of a row whose net has a track in the channel, where it drops to it."""
    cells, _right = row_cells(entries, x0, kit)
    found = []
    for _instance, design, nets, x in cells:
        pins = {pin.netname: (pin.layer[0], np.sort(np.asarray(pin.xy), axis=0).ravel()) for pin in design.pins.values()}
        found += [(net, x + drop_x(*pins[pin])) for pin, net in nets.items() if net in tracks]
    return found


def logic_row(block, channel, entries, x0, y0, kit="sky130A", mirror=False):
    """Cells side by side from x0 on the row at y0, their rails joined, every pin dropped to the channel.

    The channel lies below the row, or above it for a mirrored row, whose n-fets then face the channel. A net
    with no track in the channel joins an output to the first input of the next cell on met2 at the gate track.
    entries: (instance, kind, {pin: net}); returns {instance: Placed} and the row's right edge.
    """
    height = row_height(kit)
    cells, right = row_cells(entries, x0, kit)
    placed, joins = {}, {}
    for index, (instance, design, nets, x) in enumerate(cells):
        part = block.add(design, x, y0 + height if mirror else y0, mirror=mirror)
        placed[instance] = part
        first = min((pin for pin in nets if part.pin(pin)[0] == "met1"), key=lambda pin: part.pin(pin)[1][0], default=None)
        for pin, net in nets.items():
            layer, box = part.pin(pin)
            if net not in channel.tracks:
                role = "output" if layer == "met2" else "first" if pin == first else "input"
                joins.setdefault(net, []).append((index, role, box))
            elif layer == "met2":
                channel.drop(net, drop_x(layer, box), box[3] if mirror else box[1], "met2")
            else:
                channel.drop(net, drop_x(layer, box), center_y(box))
    for net, pins in joins.items():
        neighbours = len(pins) == 2 and pins[1][0] == pins[0][0] + 1
        if not neighbours or (pins[0][1], pins[1][1]) != ("output", "first"):
            raise RouteError(f"{net} has no track, and does not join an output to the first input of the next cell")
        out, gate = pins[0][2], pins[1][2]
        landing, y = drop_x("met1", gate), center_y(gate)
        block.horizontal("met2", y, (out[0] + out[2]) // 2 - WIRE["met2"] // 2, landing + WIRE["met2"] // 2)
        block.via(landing, y, "met1", "met2")
    # rails and one well across the whole row
    for y in (PITCH_Y, height - PITCH_Y):
        block.horizontal("met1", y0 + y, x0 + RAIL_INSET, right - RAIL_INSET, width=BAR)
    low, high = well_span(cells[0][1])
    if mirror:
        low, high = height - high, height - low
    block.rect("nwell", x0 - WELL_OVERHANG, y0 + low, right + WELL_OVERHANG, y0 + high)
    return placed, right


def well_span(design):
    """Lowest and highest y of a logic cell's n-well."""
    wells = [np.asarray(xy) for layer, xy in export.shapes(design) if layer[0] == "nwell"]
    return min(box[:, 1].min() for box in wells), max(box[:, 1].max() for box in wells)


def cell_width(design):
    """Width of a cell on the placement grid: its taps reach to TAP_INSET inside it."""
    taps = [np.asarray(xy)[:, 0].max() for layer, xy in export.shapes(design) if layer[0] == "tap"]
    return PITCH_X * -(-(max(taps) + TAP_INSET) // PITCH_X)
