import math

import numpy as np
import laygo2.object as lo

from ..kit import COLUMN_REACH, GATE_ROOM, PITCH_X, PITCH_Y, ParameterError, count, nm, parameters, snap, transistor
from .tech import RULES as R

# a met1 bar over one row of mcon, and its reach past the centre of the outer contact
BAR = R["mcon"] + 2 * R["met1_mcon"]
BAR_END = R["licon"] // 2 + R["met1_mcon_end"]
# taps start in line with the diffusion of a least-length transistor
TAP_INSET = PITCH_X // 2 - COLUMN_REACH


class Drawing:
    """Native elements and pins of one template instance, in the template's own nm."""

    def __init__(self):
        self.elements = {}
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle {x0} {y0} {x1} {y1}")
        shape = lo.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, purpose])
        self.elements[f"{layer}{len(self.elements)}"] = shape
        return shape

    def pin(self, net, layer, x0, y0, x1, y1):
        self.pins[net] = lo.Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net)


def _contact_rows(low, high, size, space, margin):
    """Centres of contacts in a row between low and high, kept margin from both ends."""
    room = high - low - 2 * margin
    if room < size:
        raise ParameterError(f"{high - low} nm leaves no room for a {size} nm contact")
    n = 1 + (room - size) // (size + space)
    span = n * size + (n - 1) * space
    start = snap(low + (high - low - span) / 2)
    return [start + size // 2 + k * (size + space) for k in range(n)]


def mos_geometry(params):
    """Coordinates of a multi-finger transistor; every routed bar lies on a met1 track.

    A power device has an mcon on every licon and met1 over every column. Its source columns come down to
    the source bar under the diffusion and its drain columns go up to a drain bar over it, so no finger's
    current runs along li1. Logic devices keep one mcon a column and the drain bar across the diffusion.

    With compact true, a device longer than the poly pitch allows has its contact columns at the least room
    from its gates, the first half a pitch in, and its width rounded up to the pitch once rather than a finger.
    """
    params = dict(params)
    compact = params.pop("compact", False)
    if not isinstance(compact, bool):
        raise ParameterError(f"compact = {compact!r} is neither true nor false")
    g = transistor(params)
    width = (g["nf"] + 1) * g["pitch"]
    if compact and g["pitch"] > PITCH_X:
        step = g["l"] + 2 * GATE_ROOM
        columns = [PITCH_X // 2 + j * step for j in range(g["nf"] + 1)]
        g = g | {"pitch": step, "columns": columns, "gates": [column + step // 2 for column in columns[:-1]]}
        width = PITCH_X * math.ceil((columns[-1] + PITCH_X // 2) / PITCH_X)
    w, nf, power, columns = g["w"], g["nf"], g["power"], g["columns"]
    half = R["licon"] // 2
    source = PITCH_Y
    diff_x = (columns[0] - COLUMN_REACH, columns[-1] + COLUMN_REACH)
    diff_y = (source + PITCH_Y, source + PITCH_Y + w)
    space = max(R["licon_space"], R["mcon_space"]) if power else R["licon_space"]
    rows = _contact_rows(diff_y[0], diff_y[1], R["licon"], space, R["diff_licon"])
    if power:
        # the drain bar's via pads must clear the tops of the source columns' met1
        strip_top = rows[-1] + half + R["met1_mcon_end"]
        _cut, size, _lower, (side, _end), _upper, _upper_enc = CUTS["via1"]
        drain = PITCH_Y * math.ceil((strip_top + R["met1_space"] + size // 2 + side) / PITCH_Y)
    else:
        drain = PITCH_Y * round((diff_y[0] + w / 2) / PITCH_Y)
        drain = max(source + 2 * PITCH_Y, min(drain, PITCH_Y * ((diff_y[1] - 65) // PITCH_Y)))
    gate_track = PITCH_Y * math.ceil(max(diff_y[1] + 305, drain + 2 * PITCH_Y) / PITCH_Y)
    return g | {"diff_x": diff_x, "diff_y": diff_y, "rows": rows, "source": source, "drain": drain, "gate": gate_track,
                "bbox": ((0, 0), (width, gate_track + PITCH_Y))}


def draw_mos(params):
    g = mos_geometry(params)
    d = Drawing()
    half, w, l = R["licon"] // 2, g["w"], g["l"]
    x0, x1 = g["diff_x"]
    y0, y1 = g["diff_y"]
    sources = g["columns"][0::2]

    # diffusion, implant and threshold layers
    d.rect("diff", x0, y0, x1, y1)
    implant = "nsdm" if g["polarity"] == "n" else "psdm"
    d.rect(implant, x0 - R["implant_diff"], y0 - R["implant_diff"], x1 + R["implant_diff"], y1 + R["implant_diff"])
    if g["lvt"]:
        d.rect("lvtn", x0 - R["lvtn_gate"], y0 - R["lvtn_gate"], x1 + R["lvtn_gate"], y1 + R["lvtn_gate"])
    if g["polarity"] == "p":
        d.rect("nwell", x0 - R["nwell_pdiff"], y0 - R["nwell_pdiff"], x1 + R["nwell_pdiff"], y1 + R["nwell_pdiff"])

    # poly contacts sit on the gate track, so two devices mirrored about it share one bar
    bar_y = (g["gate"] - half, g["gate"] + half)
    for x in g["gates"]:
        d.rect("poly", x - l // 2, y0 - R["poly_endcap"], x + l // 2, bar_y[0] - R["poly_licon_end"])
        d.rect("licon", x - half, bar_y[0], x + half, bar_y[1])
        d.rect("mcon", x - half, bar_y[0], x + half, bar_y[1])
    gx0, gx1 = g["gates"][0] - half, g["gates"][-1] + half
    d.rect("poly", gx0 - R["poly_licon_end"], bar_y[0] - R["poly_licon_end"], gx1 + R["poly_licon_end"], bar_y[1] + R["poly_licon_end"])
    d.rect("npc", gx0 - R["npc_licon"], bar_y[0] - R["npc_licon"], gx1 + R["npc_licon"], bar_y[1] + R["npc_licon"])
    d.rect("li", gx0 - R["li_licon_end"], bar_y[0], gx1 + R["li_licon_end"], bar_y[1])

    # source and drain columns
    top = g["rows"][-1] + half + R["li_licon_end"]
    bottom = g["rows"][0] - half - R["li_licon_end"]
    if g["power"]:
        reach = half + R["met1_mcon"]
        low = g["rows"][0] - half - R["met1_mcon_end"]
        high = g["rows"][-1] + half + R["met1_mcon_end"]
        for x in g["columns"]:
            d.rect("li", x - half, bottom, x + half, top)
            for y in g["rows"]:
                d.rect("licon", x - half, y - half, x + half, y + half)
                d.rect("mcon", x - half, y - half, x + half, y + half)
            if x in sources:
                d.rect("met1", x - reach, g["source"], x + reach, high)
            else:
                d.rect("met1", x - reach, low, x + reach, g["drain"])
        _mos_bars(d, g)
        return d, g["bbox"]
    for x in g["columns"]:
        for y in g["rows"]:
            d.rect("licon", x - half, y - half, x + half, y + half)
        if x in sources:
            d.rect("li", x - half, g["source"] - half, x + half, top)
            d.rect("mcon", x - half, g["source"] - half, x + half, g["source"] + half)
        else:
            d.rect("li", x - half, min(bottom, g["drain"] - half), x + half, max(top, g["drain"] + half))
            d.rect("mcon", x - half, g["drain"] - half, x + half, g["drain"] + half)
    d.rect("li", sources[0] - half, g["source"] - half, sources[-1] + half, g["source"] + half)
    _mos_bars(d, g)
    return d, g["bbox"]


def _mos_bars(d, g):
    """met1 bars S, D and G, full width so each meets the area rule."""
    ends = g["columns"][0] - BAR_END, g["columns"][-1] + BAR_END
    reach = BAR // 2
    for net, y in (("S", g["source"]), ("D", g["drain"]), ("G", g["gate"])):
        d.rect("met1", ends[0], y - reach, ends[1], y + reach)
        d.pin(net, "met1", ends[0], y - reach, ends[1], y + reach)


def tap_geometry(params):
    p = parameters(params, {"kind": None, "n": 2}, ["kind"])
    if p["kind"] not in ("ptap", "ntap"):
        raise ParameterError(f"tap kind {p['kind']!r} is neither ptap nor ntap")
    n = count(p["n"], "n")
    if n < 2:
        raise ParameterError(f"a tap of {n} pitch is too short for the met1 area rule; use n >= 2")
    return {"kind": p["kind"], "n": n, "columns": [PITCH_X // 2 + k * PITCH_X for k in range(n)],
            "track": PITCH_Y, "bbox": ((0, 0), (n * PITCH_X, 2 * PITCH_Y))}


def draw_tap(params):
    g = tap_geometry(params)
    d = Drawing()
    half = R["licon"] // 2
    x0, x1 = TAP_INSET, g["n"] * PITCH_X - TAP_INSET
    y = g["track"]
    y0, y1 = y - half - R["tap_licon"], y + half + R["tap_licon"]
    d.rect("tap", x0, y0, x1, y1)
    implant = "psdm" if g["kind"] == "ptap" else "nsdm"
    d.rect(implant, x0 - R["implant_diff"], y0 - R["implant_diff"], x1 + R["implant_diff"], y1 + R["implant_diff"])
    if g["kind"] == "ntap":
        d.rect("nwell", x0 - R["nwell_ntap"], y0 - R["nwell_ntap"], x1 + R["nwell_ntap"], y1 + R["nwell_ntap"])
    for x in g["columns"]:
        d.rect("licon", x - half, y - half, x + half, y + half)
        d.rect("mcon", x - half, y - half, x + half, y + half)
    c0, c1 = g["columns"][0], g["columns"][-1]
    d.rect("li", c0 - half - R["li_licon_end"], y - half, c1 + half + R["li_licon_end"], y + half)
    reach = half + R["met1_mcon"]
    d.rect("met1", c0 - half - R["met1_mcon_end"], y - reach, c1 + half + R["met1_mcon_end"], y + reach)
    d.pin("T", "met1", c0 - half - R["met1_mcon_end"], y - reach, c1 + half + R["met1_mcon_end"], y + reach)
    return d, g["bbox"]


# cut layer, cut size, lower metal and its enclosure (side, end), upper metal and its enclosure;
# li keeps the end enclosure of a licon under an mcon
CUTS = {
    "mcon": ("mcon", R["mcon"], "li", (R["li_mcon"], R["li_licon_end"]), "met1", (R["met1_mcon"], R["met1_mcon_end"])),
    "via1": ("via1", R["via1"], "met1", (R["met1_via1"], R["met1_via1_end"]), "met2", (R["met2_via1"], R["met2_via1_end"])),
    "via2": ("via2", R["via2"], "met2", (R["met2_via2"], R["met2_via2_end"]), "met3", (R["met3_via2"], R["met3_via2"])),
    "via3": ("via3", R["via3"], "met3", (R["met3_via3"], R["met3_via3_end"]), "met4", (R["met4_via3"], R["met4_via3"])),
}
AREA = {"li": R["li_area"], "met1": R["met1_area"], "met2": R["met2_area"], "met3": R["met3_area"], "met4": R["met4_area"]}
STACK = ["li", "met1", "met2", "met3", "met4"]


def via3_array(x, y, width, height):
    """Boxes of the via3 cuts centred on (x, y) that a met4 width across and a met3 height along y hold, at least one."""
    pitch = R["via3"] + R["via3_space"]
    columns = max(1, (width - 2 * R["met4_via3"] - R["via3"]) // pitch + 1)
    rows = max(1, (height - 2 * R["met3_via3_end"] - R["via3"]) // pitch + 1)
    half = R["via3"] // 2
    centres = [(x - (columns - 1) * pitch // 2 + i * pitch, y - (rows - 1) * pitch // 2 + j * pitch)
               for i in range(columns) for j in range(rows)]
    return [(cx - half, cy - half, cx + half, cy + half) for cx, cy in centres]


def _pad(size, side, end, area):
    """A pad (x, y) that holds the cut with side and end enclosure and meets the area rule."""
    x, y = size + 2 * end, size + 2 * side
    if x * y <= area:
        side = 10 * math.ceil(math.sqrt(area) / 10)
        while max(x, side) * max(y, side) <= area:
            side += 10
        x, y = max(x, side), max(y, side)
    return x, y


def via_geometry(params):
    p = parameters(params, {"bottom": None, "top": None}, ["bottom", "top"])
    if p["bottom"] not in STACK or p["top"] not in STACK:
        raise ParameterError(f"via stack {p['bottom']!r} to {p['top']!r}: layers are {', '.join(STACK)}")
    low, high = STACK.index(p["bottom"]), STACK.index(p["top"])
    if high <= low:
        raise ParameterError(f"via stack {p['bottom']} to {p['top']} does not go up")
    cuts = [name for name, spec in CUTS.items() if low <= STACK.index(spec[2]) < high]
    pads = {}
    for name in cuts:
        cut, size, lower, lower_enc, upper, upper_enc = CUTS[name]
        for layer, enc in ((lower, lower_enc), (upper, upper_enc)):
            x, y = _pad(size, enc[0], enc[1], AREA[layer])
            old = pads.get(layer, (0, 0))
            pads[layer] = (max(old[0], x), max(old[1], y))
    size = max(max(pad) for pad in pads.values())
    return {"cuts": cuts, "pads": pads, "bbox": ((-size // 2, -size // 2), (size // 2, size // 2))}


def draw_via(params):
    g = via_geometry(params)
    d = Drawing()
    for name in g["cuts"]:
        cut, size = CUTS[name][0], CUTS[name][1]
        d.rect(cut, -size // 2, -size // 2, size // 2, size // 2)
    for layer, (x, y) in g["pads"].items():
        d.rect(layer, -x // 2, -y // 2, x // 2, y // 2)
    top = params["top"]
    x, y = g["pads"][top]
    d.pin("T", top, -x // 2, -y // 2, x // 2, y // 2)
    return d, g["bbox"]


def mim_geometry(params):
    p = parameters(params, {"w": 20.0, "l": 20.0, "via_pitch": 1.0, "row_pitch": 8.0}, [])
    w, l = nm(p["w"], "w"), nm(p["l"], "l")
    via_pitch, row_pitch = nm(p["via_pitch"], "via_pitch"), nm(p["row_pitch"], "row_pitch")
    if min(w, l) < R["capm_width"]:
        raise ParameterError(f"cap_mim_m3_1 {w / 1000:g} by {l / 1000:g} um is under the 1 um capm width")
    stripe = R["via3"] + 2 * R["met4_via3"]
    if via_pitch < R["via3"] + R["via3_space"] or row_pitch < stripe + R["met4_space"]:
        raise ParameterError(f"via3 pitch {via_pitch} nm or row pitch {row_pitch} nm is too tight")
    inset = R["capm_via3"] + 200
    edge = R["met3_capm"]
    xs = _contact_rows(edge, edge + w, R["via3"], via_pitch - R["via3"], inset)
    ys = _contact_rows(edge, edge + l, R["via3"], row_pitch - R["via3"], inset)
    return {"w": w, "l": l, "edge": edge, "vias": (xs, ys), "stripe": stripe,
            "bbox": ((0, 0), (w + 2 * edge, l + 2 * edge))}


def draw_mim(params):
    """One cap_mim_m3_1: capm on its met3 bottom plate, via3 rows from capm to met4 stripes.

    Magic counts met4 over capm as met4 to met3 overlap, which the capm shields in silicon, so the
    top plate is a comb of stripes over the via rows rather than a sheet.
    """
    g = mim_geometry(params)
    d = Drawing()
    w, l, edge = g["w"], g["l"], g["edge"]
    d.rect("met3", 0, 0, w + 2 * edge, l + 2 * edge)
    d.rect("capm", edge, edge, edge + w, edge + l)
    half, reach = R["via3"] // 2, g["stripe"] // 2
    xs, ys = g["vias"]
    for y in ys:
        for x in xs:
            d.rect("via3", x - half, y - half, x + half, y + half)
        d.rect("met4", xs[0] - reach, y - reach, xs[-1] + reach, y + reach)
    d.rect("met4", xs[0] - reach, ys[0] - reach, xs[0] + reach, ys[-1] + reach)
    d.pin("TOP", "met4", xs[0] - reach, ys[0] - reach, xs[0] + reach, ys[-1] + reach)
    d.pin("BOT", "met3", 0, 0, w + 2 * edge, l + 2 * edge)
    return d, g["bbox"]


def template(name, draw):
    """A laygo2 template whose shapes come from draw(params)."""

    template_name = name

    def bbox(params):
        return np.array(draw(params)[1])

    def pins(params):
        return draw(params)[0].pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        drawing, box = draw(params)
        box = np.array(box)
        return lo.VirtualInstance(name=name, libname="rudder", cellname=template_name, xy=np.array([0, 0]),
                                  native_elements=drawing.elements, shape=shape, pitch=pitch,
                                  transform=transform, unit_size=box[1] - box[0], pins=drawing.pins, params=params)

    return lo.template.UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


TEMPLATES = {
    "mos": template("mos", draw_mos),
    "tap": template("tap", draw_tap),
    "via": template("via", draw_via),
    "mim": template("mim", draw_mim),
}
