import numpy as np

from ..circuits import DELAY_L, LENGTH_N, LENGTH_P, UNIT_N, UNIT_P
from ..kit import PITCH_X, PITCH_Y
from . import cells, export
from .assemble import RouteError, center_y, on_track
from .tech import RULES as R
from .templates import BAR, BAR_END, TAP_INSET, mos_geometry

GAP = 2 * PITCH_X  # between cells of a row, so their implants keep their spacing
# a row's rails and well start where those of its first cell's taps do
RAIL_INSET = PITCH_X // 2 - BAR_END
WELL_OVERHANG = R["nwell_ntap"] - TAP_INSET
NOL_NETS = ["CLK", "CLKB", "A0", "A1", "AD", "B0", "B1", "BD", "AN", "A", "BN", "B"]
# instance, cell kind, {pin: net}, in the order of the row
NOL_ROW = [
    ("XCLKB", "inv1", {"IN": "CLK", "OUT": "CLKB"}),
    ("XNORA", "nor2", {"A": "CLKB", "B": "BD", "Y": "A0"}),
    ("XDA1", "delay", {"IN": "A0", "OUT": "A1"}),
    ("XDA2", "delay", {"IN": "A1", "OUT": "AD"}),
    ("XBA1", "inv1", {"IN": "A0", "OUT": "AN"}),
    ("XBA2", "inv3", {"IN": "AN", "OUT": "A"}),
    ("XNORB", "nor2", {"A": "CLK", "B": "AD", "Y": "B0"}),
    ("XDB1", "delay", {"IN": "B0", "OUT": "B1"}),
    ("XDB2", "delay", {"IN": "B1", "OUT": "BD"}),
    ("XBB1", "inv1", {"IN": "B0", "OUT": "BN"}),
    ("XBB2", "inv3", {"IN": "BN", "OUT": "B"}),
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


def logic_row(block, channel, entries, x0, y0, kit="sky130A"):
    """Cells side by side from x0 on the row at y0, their rails joined, every pin dropped to the channel below.

    entries: (instance, kind, {pin: net}); returns {instance: Placed} and the row's right edge.
    """
    placed, x = {}, x0
    made = {}
    for instance, kind, nets in entries:
        design = made.setdefault(kind, logic_cell(kind, kit))
        part = block.add(design, x, y0)
        placed[instance] = part
        for pin, net in nets.items():
            layer, box = part.pin(pin)
            if layer == "met2":
                channel.drop(net, (box[0] + box[2]) // 2, box[1], "met2")
            else:
                # a gate bar: drop at its first track, over a source column and clear of the cell's output
                channel.drop(net, on_track(box[0] + BAR_END), center_y(box))
        x += cell_width(design) + GAP
    right = x - GAP
    # rails and one well across the whole row
    height = row_height(kit)
    for y in (PITCH_Y, height - PITCH_Y):
        block.horizontal("met1", y0 + y, x0 + RAIL_INSET, right - RAIL_INSET, width=BAR)
    wells = [np.asarray(xy) for layer, xy in export.shapes(made[entries[0][1]]) if layer[0] == "nwell"]
    low = min(box[:, 1].min() for box in wells)
    high = max(box[:, 1].max() for box in wells)
    block.rect("nwell", x0 - WELL_OVERHANG, y0 + low, right + WELL_OVERHANG, y0 + high)
    return placed, right


def cell_width(design):
    """Width of a cell on the placement grid: its taps reach to TAP_INSET inside it."""
    taps = [np.asarray(xy)[:, 0].max() for layer, xy in export.shapes(design) if layer[0] == "tap"]
    return PITCH_X * -(-(max(taps) + TAP_INSET) // PITCH_X)
