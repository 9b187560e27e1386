import numpy as np
import laygo2.object as lo

from ..circuits import LENGTH_N, LENGTH_P, UNIT_N, UNIT_P
from ..kit import PITCH_X, PITCH_Y, ParameterError, count, kit_path, nm
from . import grids
from .tech import RULES as R
from .templates import BAR, BAR_END, TAP_INSET, TEMPLATES, mim_geometry, mos_geometry, via3_array

# n-well above an ntap's track: half the tap (its licon and the tap's enclosure) and the well's enclosure
NWELL_TAP = R["licon"] // 2 + R["tap_licon"] + R["nwell_ntap"]


class Cell:
    def __init__(self, name, kit):
        kit_path(kit)
        self.design = lo.Design(name=name, libname="rudder")
        self.place_grid = grids.placement()
        self.count = 0

    def place(self, kind, params, mn, transform="R0", grid=None):
        self.count += 1
        inst = TEMPLATES[kind].generate(name=f"I{self.count}", params=params, transform=transform)
        return self.design.place(inst=inst, grid=grid or self.place_grid, mn=mn)

    def rect(self, layer, x0, y0, x1, y1):
        self.design.append(lo.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))

    def pin(self, net, shape):
        """A port on the metal of an instance pin, in the top cell.

        A routed wire's points run along its middle, so its pin takes the wire's width across and keeps its
        length, which the levels above read.
        """
        xy = np.sort(np.asarray(shape.xy), axis=0)
        for axis, extension in ((0, "hextension"), (1, "vextension")):
            if xy[0][axis] == xy[1][axis]:
                xy[0][axis] -= getattr(shape, extension, 0)
                xy[1][axis] += getattr(shape, extension, 0)
        self.design.append(lo.Pin(name=net, xy=xy, layer=[shape.layer[0], "pin"], netname=net))

    def jumper(self, layer, a, b, x0, x1):
        """A straight strap between two pins, across x0..x1."""
        ya = np.asarray(a.xy)[:, 1]
        yb = np.asarray(b.xy)[:, 1]
        self.rect(layer, x0, min(ya.min(), yb.min()), x1, max(ya.max(), yb.max()))


def _fingers(w, nf):
    nf = count(nf, "nf")
    total = nm(w, "w")
    if total % (5 * nf):
        raise ParameterError(f"w = {w} um does not split into {nf} fingers on the 5 nm grid")
    return total / nf / 1000, nf


def _bars(cell, fet, nets, reach):
    """Pins on the transistor's bars, each drawn on to x = reach where it stops short of it."""
    for net in nets:
        xy = np.sort(np.asarray(fet.pins[net].xy), axis=0)
        if reach > xy[1][0]:
            cell.rect("met1", xy[1][0] - 10, xy[0][1], reach, xy[1][1])
            xy[1][0] = reach
        cell.pin(net, lo.Rect(xy=xy, layer=["met1", "drawing"]))


def nmos_switch(name, w, nf, reach=0, kit="sky130A"):
    """nfet_01v8_lvt switch with its own substrate tap: ports D G S VSS.

    reach (nm) draws the source, drain and gate bars on to there, for wires that land beyond the device.
    """
    finger, nf = _fingers(w, nf)
    cell = Cell(name, kit)
    tap = cell.place("tap", {"kind": "ptap", "n": nf + 1}, mn=[0, 0])
    fet = cell.place("mos", {"device": "nfet_01v8_lvt", "w": finger, "nf": nf, "power": True}, mn=[0, 2])
    _bars(cell, fet, ("D", "G", "S"), reach)
    cell.pin("VSS", tap.pins["T"])
    return cell.design


def pmos_switch(name, w, nf, reach=0, kit="sky130A"):
    """pfet_01v8 switch in its own n-well with a well tap: ports D G S B VSS; reach as for nmos_switch."""
    finger, nf = _fingers(w, nf)
    cell = Cell(name, kit)
    tap = cell.place("tap", {"kind": "ptap", "n": nf + 1}, mn=[0, 0])
    fet = cell.place("mos", {"device": "pfet_01v8", "w": finger, "nf": nf, "power": True}, mn=[0, 2])
    geometry = mos_geometry(fet.params)
    row = 2 + geometry["gate"] // PITCH_Y + 1
    well = cell.place("tap", {"kind": "ntap", "n": nf + 1}, mn=[0, row])
    x0, x1 = geometry["diff_x"]
    enclosure = R["nwell_pdiff"]
    cell.rect("nwell", x0 - enclosure, 2 * PITCH_Y + geometry["diff_y"][0] - enclosure, x1 + enclosure,
              (row + 1) * PITCH_Y + NWELL_TAP)
    _bars(cell, fet, ("D", "G", "S"), reach)
    _bars(cell, well, ("T",), reach)
    cell.pin("B", cell.design.pins["T"])
    del cell.design.pins["T"]
    cell.pin("VSS", tap.pins["T"])
    return cell.design


def _column_pair(cell, nparams, pparams, x=0):
    """An nfet with a mirrored pfet above it on one gate track, their taps below and above; returns the parts."""
    ngeo, pgeo = mos_geometry(nparams), mos_geometry(pparams)
    width = ngeo["bbox"][1][0] // PITCH_X
    mx = x // PITCH_X
    tap = cell.place("tap", {"kind": "ptap", "n": width}, mn=[mx, 0])
    nfet = cell.place("mos", nparams, mn=[mx, 2])
    top = 2 + (ngeo["gate"] + pgeo["gate"]) // PITCH_Y
    pfet = cell.place("mos", pparams, mn=[mx, top], transform="MX")
    well = cell.place("tap", {"kind": "ntap", "n": width}, mn=[mx, top])
    pdiff_low = top * PITCH_Y - pgeo["diff_y"][1] - R["nwell_pdiff"]
    reach = R["nwell_ntap"] - TAP_INSET
    cell.rect("nwell", x - reach, pdiff_low, x + width * PITCH_X + reach, (top + 1) * PITCH_Y + NWELL_TAP)
    return {"tap": tap, "nfet": nfet, "pfet": pfet, "well": well, "ngeo": ngeo, "pgeo": pgeo, "top": top,
            "x": x, "width": width * PITCH_X}


def _drain_tracks(parts):
    """Rows of the nfet's and the pfet's drain bars on the met1 grid."""
    return (2 * PITCH_Y + parts["ngeo"]["drain"]) // PITCH_Y, (parts["top"] * PITCH_Y - parts["pgeo"]["drain"]) // PITCH_Y


def driver_inverter(name, scale, l=None, kit="sky130A"):
    """Inverter of scale fingers: nfet_01v8_lvt 0.42 um and pfet_01v8 0.84 um a finger.

    The taper stages take the lengths of circuits.inverter; the non-overlap generator's delay stages one
    longer length l for both devices.
    """
    scale = count(scale, "scale")
    cell = Cell(name, kit)
    parts = _column_pair(cell, {"device": "nfet_01v8_lvt", "w": UNIT_N, "l": l or LENGTH_N, "nf": scale},
                         {"device": "pfet_01v8", "w": UNIT_P, "l": l or LENGTH_P, "nf": scale})
    source, drain = parts["ngeo"]["columns"][0], parts["ngeo"]["columns"][1]
    cell.jumper("met1", parts["tap"].pins["T"], parts["nfet"].pins["S"], source - BAR_END, source + BAR_END)
    cell.jumper("met1", parts["well"].pins["T"], parts["pfet"].pins["S"], source - BAR_END, source + BAR_END)

    # output on met2 over the first drain column
    route = grids.routing("met2", "met1")
    drain_n, drain_p = _drain_tracks(parts)
    column = (drain - PITCH_X // 2) // PITCH_X
    out = cell.design.route(grid=route, mn=[[column, drain_n], [column, drain_p]], via_tag=[True, True])
    cell.pin("IN", parts["nfet"].pins["G"])
    cell.pin("OUT", out[1])
    cell.pin("VDRV", parts["well"].pins["T"])
    cell.pin("VSS", parts["tap"].pins["T"])
    return cell.design


def nor2(name, kit="sky130A"):
    """Two-input NOR of single 0.42/0.84 um fingers at the taper stages' lengths: a column for A, a column for
    B, the pfets in series.

    The columns stand two pitches apart, so their implants and threshold layers keep their spacing.
    """
    cell = Cell(name, kit)
    nparams = {"device": "nfet_01v8_lvt", "w": UNIT_N, "l": LENGTH_N, "nf": 1}
    pparams = {"device": "pfet_01v8", "w": UNIT_P, "l": LENGTH_P, "nf": 1}
    a = _column_pair(cell, nparams, pparams, 0)
    b = _column_pair(cell, nparams, pparams, a["width"] + 2 * PITCH_X)
    # rails and well run on across the gap between the columns
    overlap = 300  # into each column's own rail
    for row in (1, a["top"] + 1):
        cell.rect("met1", a["width"] - overlap, row * PITCH_Y - BAR // 2, b["x"] + overlap, row * PITCH_Y + BAR // 2)
    pdiff_low = a["top"] * PITCH_Y - a["pgeo"]["diff_y"][1] - R["nwell_pdiff"]
    reach = R["nwell_ntap"] - TAP_INSET
    cell.rect("nwell", -reach, pdiff_low, b["x"] + b["width"] + reach, (a["top"] + 1) * PITCH_Y + NWELL_TAP)
    source_a, drain_a = a["x"] + a["ngeo"]["columns"][0], a["x"] + a["ngeo"]["columns"][1]
    source_b, drain_b = b["x"] + b["ngeo"]["columns"][0], b["x"] + b["ngeo"]["columns"][1]
    cell.jumper("met1", a["tap"].pins["T"], a["nfet"].pins["S"], source_a - BAR_END, source_a + BAR_END)
    cell.jumper("met1", b["tap"].pins["T"], b["nfet"].pins["S"], source_b - BAR_END, source_b + BAR_END)
    cell.jumper("met1", a["well"].pins["T"], a["pfet"].pins["S"], source_a - BAR_END, source_a + BAR_END)

    drain_n, drain_p = _drain_tracks(a)
    source_p = a["top"] - 1
    route = grids.routing("met2", "met1")
    # both nfet drains on met1, then up to the second pfet's drain on met2: Y
    y = drain_n * PITCH_Y
    cell.rect("met1", drain_a, y - BAR // 2, drain_b, y + BAR // 2)
    column_b = (drain_b - PITCH_X // 2) // PITCH_X
    out = cell.design.route(grid=route, mn=[[column_b, drain_n], [column_b, drain_p]], via_tag=[True, True])
    # the series node on met2: up from the first pfet's drain, across its grounded-source bar, down onto the second's source
    column_a = (drain_a - PITCH_X // 2) // PITCH_X
    cell.design.route(grid=route, mn=[[column_a, drain_p], [column_a, source_p]], via_tag=[True, False])
    half = R["met2_width"] // 2
    cell.rect("met2", drain_a - half, source_p * PITCH_Y - half, source_b + half, source_p * PITCH_Y + half)
    column_s = (source_b - PITCH_X // 2) // PITCH_X
    cell.design.route(grid=route, mn=[[column_s, source_p], [column_s, source_p]], via_tag=[True, False])
    cell.pin("A", a["nfet"].pins["G"])
    cell.pin("B", b["nfet"].pins["G"])
    cell.pin("Y", out[1])
    cell.pin("VDRV", a["well"].pins["T"])
    cell.pin("VSS", a["tap"].pins["T"])
    return cell.design


def mim_array(name, rows, columns, w=20.0, l=20.0, tap=True, landing="met1", kit="sky130A"):
    """rows x columns cap_mim_m3_1 units on one met3 bottom plate under one met4 top plate.

    Both plates come down on the lower edge, where the switches sit: ports TOP BOT and, with its substrate
    tap, VSS. Inside a block that ties the substrate elsewhere the tap is left out. With landing "met1" each
    plate has a via stack down to a met1 pad; with "met4" each lands on a wide met4 strip below the array,
    the bottom plate through a row of via3, for a block that joins them on met4.
    """
    if landing not in ("met1", "met4"):
        raise ParameterError(f"a capacitor array lands on met1 or met4, not {landing!r}")
    rows, columns = count(rows, "rows"), count(columns, "columns")
    cell = Cell(name, kit)
    unit = mim_geometry({"w": w, "l": l})
    gap = 1000
    step_x, step_y, edge = unit["w"] + gap, unit["l"] + gap, unit["edge"]
    fine = grids.fine_placement()
    base = 12 * PITCH_Y
    for r in range(rows):
        for c in range(columns):
            cell.place("mim", {"w": w, "l": l}, mn=[(c * step_x) // 5, (base + r * step_y) // 5], grid=fine)
    width = (columns - 1) * step_x + unit["w"] + 2 * edge
    height = (rows - 1) * step_y + unit["l"] + 2 * edge

    # one bottom plate, with a strip below the units for its via stack
    strip = 1000
    cell.rect("met3", 0, base - strip, width, base + height)
    # top plate: each via row's stripe runs across the array, and one spine joins the rows
    xs, ys = unit["vias"]
    reach = unit["stripe"] // 2
    right = (columns - 1) * step_x + xs[-1] + reach
    for r in range(rows):
        for y in ys:
            cell.rect("met4", xs[0] - reach, base + r * step_y + y - reach, right, base + r * step_y + y + reach)
    plate = (xs[0] - reach, base + ys[0] - reach, xs[0] + reach, base + (rows - 1) * step_y + ys[-1] + reach)
    cell.rect("met4", *plate)

    if landing == "met4":
        _met4_landings(cell, width, base, strip, plate[1] + unit["stripe"])
        if tap:
            tap = cell.place("tap", {"kind": "ptap", "n": max(2, width // PITCH_X)}, mn=[0, 0])
            cell.pin("VSS", tap.pins["T"])
        return cell.design

    # the top plate's stack keeps its met3 1.34 um from every capm and clear of the bottom plate
    top_x, top_y = 1000, base - strip - 700
    bottom_x, bottom_y = width - 1000, base - strip // 2
    top = cell.place("via", {"bottom": "met1", "top": "met4"}, mn=[top_x // 5, top_y // 5], grid=fine)
    bottom = cell.place("via", {"bottom": "met1", "top": "met3"}, mn=[bottom_x // 5, bottom_y // 5], grid=fine)
    landing = np.sort(np.asarray(_pad(top, "met4").xy), axis=0)
    cell.rect("met4", top_x - 500, landing[0][1], top_x + 500, plate[1] + unit["stripe"])

    cell.pin("TOP", _pad(top, "met1"))
    cell.pin("BOT", _pad(bottom, "met1"))
    if tap:
        tap = cell.place("tap", {"kind": "ptap", "n": max(2, width // PITCH_X)}, mn=[0, 0])
        cell.pin("VSS", tap.pins["T"])
    return cell.design


LANDING = 1500  # width of a plate's met4 landing strip


def _met4_landings(cell, width, base, strip, plate_low):
    """Each plate on a met4 strip 1 um below the array's bottom-plate strip: TOP from the spine, BOT on via3."""
    low = base - strip - 1000
    top_x, bottom_x = 1000, width - 1000
    cell.rect("met4", top_x - LANDING // 2, low, top_x + LANDING // 2, plate_low)
    cuts = via3_array(bottom_x, base - strip // 2, LANDING, strip)
    for box in cuts:
        cell.rect("via3", *box)
    high = max(box[3] for box in cuts) + R["met4_via3"]
    cell.rect("met4", bottom_x - LANDING // 2, low, bottom_x + LANDING // 2, high)
    cell.pin("TOP", lo.Rect(xy=np.array([[top_x - LANDING // 2, low], [top_x + LANDING // 2, low + 1000]]), layer=["met4", "drawing"]))
    cell.pin("BOT", lo.Rect(xy=np.array([[bottom_x - LANDING // 2, low], [bottom_x + LANDING // 2, low + 1000]]), layer=["met4", "drawing"]))


def _pad(via, metal):
    """The pad of a placed via stack on one metal."""
    for element in via.native_elements.values():
        if element.layer[0] == metal:
            return lo.Rect(xy=via.xy + np.asarray(element.xy), layer=[metal, "drawing"])
    raise ValueError(f"via stack {via.name} has no {metal} pad")


LEAF_CELLS = {
    "rp_nsw_4u": (nmos_switch, {"w": 4.0, "nf": 4}),
    "rp_psw_12u": (pmos_switch, {"w": 12.0, "nf": 6}),
    "rp_drv_inv_3": (driver_inverter, {"scale": 3}),
    "rp_cfly_2x2": (mim_array, {"rows": 2, "columns": 2}),
}


def build(name, kit="sky130A"):
    if name not in LEAF_CELLS:
        raise ParameterError(f"no leaf cell {name!r}; known: {', '.join(LEAF_CELLS)}")
    builder, params = LEAF_CELLS[name]
    return builder(name, kit=kit, **params)
