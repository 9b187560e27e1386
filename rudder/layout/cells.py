import numpy as np
import laygo2.object as lo

from . import grids
from .tech import ParameterError, count, kit_path, nm
from .templates import PITCH_X, PITCH_Y, TEMPLATES, mim_geometry, mos_geometry

NWELL_TAP = 385  # ntap half height plus the well's enclosure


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
        """A port on the metal of an instance pin, in the top cell."""
        xy = np.sort(np.asarray(shape.xy), axis=0)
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


def nmos_switch(name, w, nf, kit="sky130A"):
    """nfet_01v8_lvt switch with its own substrate tap: ports D G S VSS."""
    finger, nf = _fingers(w, nf)
    cell = Cell(name, kit)
    tap = cell.place("tap", {"kind": "ptap", "n": nf + 1}, mn=[0, 0])
    fet = cell.place("mos", {"device": "nfet_01v8_lvt", "w": finger, "nf": nf}, mn=[0, 2])
    for net in ("D", "G", "S"):
        cell.pin(net, fet.pins[net])
    cell.pin("VSS", tap.pins["T"])
    return cell.design


def pmos_switch(name, w, nf, kit="sky130A"):
    """pfet_01v8 switch in its own n-well with a well tap: ports D G S B VSS."""
    finger, nf = _fingers(w, nf)
    cell = Cell(name, kit)
    tap = cell.place("tap", {"kind": "ptap", "n": nf + 1}, mn=[0, 0])
    fet = cell.place("mos", {"device": "pfet_01v8", "w": finger, "nf": nf}, mn=[0, 2])
    geometry = mos_geometry(fet.params)
    row = 2 + geometry["gate"] // PITCH_Y + 1
    well = cell.place("tap", {"kind": "ntap", "n": nf + 1}, mn=[0, row])
    x0, x1 = geometry["diff_x"]
    cell.rect("nwell", x0 - 180, 2 * PITCH_Y + geometry["diff_y"][0] - 180, x1 + 180, (row + 1) * PITCH_Y + NWELL_TAP)
    for net in ("D", "G", "S"):
        cell.pin(net, fet.pins[net])
    cell.pin("B", well.pins["T"])
    cell.pin("VSS", tap.pins["T"])
    return cell.design


def driver_inverter(name, scale, kit="sky130A"):
    """Taper stage: nfet_01v8_lvt of scale x 0.42 um and pfet_01v8 of twice that, one finger per unit."""
    scale = count(scale, "scale")
    cell = Cell(name, kit)
    nparams = {"device": "nfet_01v8_lvt", "w": 0.42, "nf": scale}
    pparams = {"device": "pfet_01v8", "w": 0.84, "nf": scale}
    ngeo, pgeo = mos_geometry(nparams), mos_geometry(pparams)
    tap = cell.place("tap", {"kind": "ptap", "n": scale + 1}, mn=[0, 0])
    nfet = cell.place("mos", nparams, mn=[0, 2])
    # the pfet is mirrored about the shared gate track
    top = 2 + (ngeo["gate"] + pgeo["gate"]) // PITCH_Y
    pfet = cell.place("mos", pparams, mn=[0, top], transform="MX")
    well = cell.place("tap", {"kind": "ntap", "n": scale + 1}, mn=[0, top])
    x0 = PITCH_X // 2 - 145
    cell.jumper("met1", tap.pins["T"], nfet.pins["S"], x0, x0 + 290)
    cell.jumper("met1", well.pins["T"], pfet.pins["S"], x0, x0 + 290)
    pdiff_low = top * PITCH_Y - pgeo["diff_y"][1] - 180
    cell.rect("nwell", pgeo["diff_x"][0] - 180, pdiff_low, pgeo["diff_x"][1] + 180, (top + 1) * PITCH_Y + NWELL_TAP)

    # output on met2 over the first drain column
    route = grids.routing("met2", "met1")
    drain_n = (2 * PITCH_Y + ngeo["drain"]) // PITCH_Y
    drain_p = (top * PITCH_Y - pgeo["drain"]) // PITCH_Y
    out = cell.design.route(grid=route, mn=[[1, drain_n], [1, drain_p]], via_tag=[True, True])
    cell.pin("IN", nfet.pins["G"])
    cell.pin("OUT", out[1])
    cell.pin("VDRV", well.pins["T"])
    cell.pin("VSS", tap.pins["T"])
    return cell.design


def mim_array(name, rows, columns, w=20.0, l=20.0, kit="sky130A"):
    """rows x columns cap_mim_m3_1 units on one met3 bottom plate under one met4 top plate.

    Both plates come down to met1 on the lower edge, where the switches sit: ports TOP BOT VSS.
    """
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

    # the top plate's stack keeps its met3 1.34 um from every capm and clear of the bottom plate
    top_x, top_y = 1000, base - strip - 700
    bottom_x, bottom_y = width - 1000, base - strip // 2
    top = cell.place("via", {"bottom": "met1", "top": "met4"}, mn=[top_x // 5, top_y // 5], grid=fine)
    bottom = cell.place("via", {"bottom": "met1", "top": "met3"}, mn=[bottom_x // 5, bottom_y // 5], grid=fine)
    landing = np.sort(np.asarray(_pad(top, "met4").xy), axis=0)
    cell.rect("met4", top_x - 500, landing[0][1], top_x + 500, plate[1] + unit["stripe"])

    tap = cell.place("tap", {"kind": "ptap", "n": max(2, width // PITCH_X)}, mn=[0, 0])
    cell.pin("TOP", _pad(top, "met1"))
    cell.pin("BOT", _pad(bottom, "met1"))
    cell.pin("VSS", tap.pins["T"])
    return cell.design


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
