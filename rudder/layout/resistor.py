import math

import numpy as np
import laygo2.object as lo

from ..kit import PITCH_X, PITCH_Y, ParameterError, nm, parameters, snap
from . import grids
from .cells import Cell
from .tech import RULES as R
from .templates import Drawing, template

# poly past the body at each end: the licon slot and the poly around it
HEAD = R["xres_licon_length"] + R["xres_poly_licon"]
PITCH = R["xres_width"] + max(R["xres_space"], R["li_space"])
# the box keeps half the URPM spacing past the implant, so two resistors abut; that half also holds a
# neighbour's diffusion and poly at their distance from the resistor
HALF_SPACE = R["urpm_space"] // 2
METAL = R["mcon"] + 2 * R["met1_mcon"]


def _body(value):
    length = nm(value, "l")
    if length < R["xres_length_min"]:
        raise ParameterError(f"res_xhigh_po l = {length / 1000:g} um is under the kit's least body of "
                             f"{R['xres_length_min'] / 1000:g} um")
    return length


def _width(value):
    if nm(value, "w") != R["xres_width"]:
        raise ParameterError(f"res_xhigh_po w = {value} um has no template; the template draws "
                             f"w = {R['xres_width'] / 1000:g} um only")


def segments(l, span=None):
    """Body lengths in nm of the straight segments, none over span um, equal within 5 nm, summing to l."""
    length = _body(l)
    if span is None:
        return [length]
    longest = nm(span, "span")
    if longest < HEAD:
        raise ParameterError(f"span = {span} um is shorter than a head of {HEAD / 1000:g} um")
    count = math.ceil(length / longest)
    units, extra = divmod(length // 5, count)
    return [5 * (units + (k < extra)) for k in range(count)]


def _plan(l, w, span):
    """Segments, their placement and the cell's box on the placement grid, in nm."""
    _width(w)
    bodies = segments(l, span)
    array = (len(bodies) - 1) * PITCH + R["xres_width"]
    tall = max(bodies) + 2 * HEAD
    side = max(R["xres_urpm"], 5 * math.ceil((R["urpm_width"] - array) / 10))
    width = PITCH_X * math.ceil((array + 2 * (side + HALF_SPACE)) / PITCH_X)
    height = PITCH_Y * math.ceil((tall + 2 * (R["xres_urpm"] + HALF_SPACE)) / PITCH_Y)
    return {"bodies": bodies, "array": array, "tall": tall, "side": side, "width": width, "height": height,
            "x": snap((width - array) / 2), "y": snap((height - tall) / 2)}


def footprint(l, span=None, w=0.35):
    """Width and height in um of the cell that xhigh_po draws for l and span, without drawing it."""
    plan = _plan(l, w, span)
    return plan["width"] / 1000, plan["height"] / 1000


def draw_segment(params):
    """One straight res_xhigh_po body with a contacted head at each end: pins R0 below, R1 above, on li."""
    length = _body(parameters(params, {"l": None}, ["l"])["l"])
    d = Drawing()
    w, top = R["xres_width"], length + 2 * HEAD
    inset, slot = R["xres_poly_licon"], (w - R["xres_licon_width"]) // 2
    d.rect("poly", 0, 0, w, top)
    d.rect("polyres", 0, HEAD, w, HEAD + length)
    reach = R["xres_licon_length"] + inset + R["li_licon_end"]
    # each slot meets the body, as the kit draws it, with 80 nm of poly past its outer end
    for net, low in (("R0", inset), ("R1", top - HEAD)):
        d.rect("licon", slot, low, slot + R["xres_licon_width"], low + R["xres_licon_length"])
        li = (0, 0, w, reach) if net == "R0" else (0, top - reach, w, top)
        d.rect("li", *li)
        d.pin(net, "li", *li)
    return d, ((0, 0), (w, top))


SEGMENT = template("xhigh_po", draw_segment)


def _box(shape):
    return np.sort(np.asarray(shape.xy), axis=0).ravel()


def _end(cell, head, edge):
    """An mcon column on a free head and a met1 strip from it to the cell's edge at y = edge."""
    x0, y0, x1, y1 = _box(head)
    half, pitch = R["mcon"] // 2, R["mcon"] + R["mcon_space"]
    count = 1 + (y1 - y0 - 2 * R["li_mcon"] - R["mcon"]) // pitch
    first = snap((y0 + y1 - (count - 1) * pitch) / 2)
    rows = [first + k * pitch for k in range(count)]
    middle = (x0 + x1) // 2
    for y in rows:
        cell.rect("mcon", middle - half, y - half, middle + half, y + half)
    low, high = rows[0] - half - R["met1_mcon_end"], rows[-1] + half + R["met1_mcon_end"]
    low, high = min(low, edge), max(high, edge)
    strip = lo.Rect(xy=np.array([[middle - METAL // 2, low], [middle + METAL // 2, high]]), layer=["met1", "drawing"])
    cell.design.append(strip)
    return strip


def xhigh_po(name, l, w=0.35, span=None, kit="sky130A"):
    """sky130_fd_pr__res_xhigh_po_0p35 of body l um: ports A B, the body on the substrate under it.

    A body over span um is split into straight segments side by side, joined head to head on li into one
    series chain. A and B are met1 strips from the chain's ends to the cell's lower edge, B from the upper
    edge for an odd count of segments.
    """
    plan = _plan(l, w, span)
    cell = Cell(name, kit)
    fine = grids.fine_placement()
    parts = []
    for k, body in enumerate(plan["bodies"]):
        inst = SEGMENT.generate(name=f"S{k}", params={"l": body / 1000})
        mn = [(plan["x"] + k * PITCH) // 5, plan["y"] // 5]
        parts.append(cell.design.place(inst=inst, grid=fine, mn=mn))

    # implants over the whole array
    x0, y0 = plan["x"], plan["y"]
    x1, y1 = x0 + plan["array"], y0 + plan["tall"]
    for layer, (across, along) in (("psdm", (R["xres_psdm"],) * 2), ("npc", (R["xres_npc"],) * 2),
                                   ("urpm", (plan["side"], R["xres_urpm"]))):
        cell.rect(layer, x0 - across, y0 - along, x1 + across, y1 + along)

    # heads joined in turn above and below
    for k in range(len(parts) - 1):
        net = "R1" if k % 2 == 0 else "R0"
        left, right = _box(parts[k].pins[net]), _box(parts[k + 1].pins[net])
        cell.rect("li", left[0], max(left[1], right[1]), right[2], min(left[3], right[3]))

    last = "R0" if len(parts) % 2 == 0 else "R1"
    cell.pin("A", _end(cell, parts[0].pins["R0"], 0))
    cell.pin("B", _end(cell, parts[-1].pins[last], 0 if last == "R0" else plan["height"]))
    # a block that copies these shapes should leave the boundary out, because Magic takes the last boundary
    # that it reads as the flattened cell's box and writes that into the LEF
    cell.rect("boundary", 0, 0, plan["width"], plan["height"])
    return cell.design
