import math
import re
import tempfile
from pathlib import Path

import numpy as np

from ..kit import COLUMN_REACH, GRID, PITCH_X, PITCH_Y, ParameterError, count, nm
from . import cells, export, grids
from .assemble import PAD_REACH, WIDE_SPACE, Block, RouteError, on_track, via_shapes
from .cells import NWELL_TAP
from .grids import TRACKS
from .templates import BAR, BAR_END, draw_mim, draw_tap, mim_geometry, mos_geometry
from .tech import RULES as R

WELL_SPACE = R["nwell_space"]
UNRELATED_MET3 = R["capm_unrelated_met3"]
LATCHUP = R["latchup_reach"]
MET4_PITCH, MET4_OFFSET, _met4_width = TRACKS["met4"]
GATE_CLEARANCE = 305  # gate track over the diffusion, as the mos template keeps it

MIM = "sky130_fd_pr__cap_mim_m3_1"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params


def read_devices(path):
    """Instances of the first subcircuit of a SPICE file: name, nets, model and its numeric parameters."""
    text = Path(path).read_text()
    devices = []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ParameterError(f"{path}:{number}: continuation lines are not read; join the line")
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
            continue
        if word == ".ends":
            break
        if not inside or line[0] not in "xX":
            continue
        words = line.split()
        nets = [w for w in words[1:] if "=" not in w]
        if len(nets) < 3:
            raise ParameterError(f"{path}:{number}: {words[0]} names no model after its nets")
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    params[key.lower()] = float(value)
                except ValueError:
                    raise ParameterError(f"{path}:{number}: {key} = {value!r} is not a number") from None
        devices.append(Device(words[0], nets[:-1], nets[-1], params))
    if not devices:
        raise ParameterError(f"{path} holds no subcircuit instances")
    return devices


def _prefixed(devices, prefix):
    pattern = re.compile(rf"{re.escape(prefix)}\d+$")
    found = sorted((d for d in devices if pattern.match(d.name)), key=lambda d: int(d.name[len(prefix):]))
    if not found:
        raise ParameterError(f"no device {prefix}1, {prefix}2, ... in the netlist")
    return found


def _size(devices, what):
    sizes = {(d.params.get("w"), d.params.get("l")) for d in devices}
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise ParameterError(f"{what} has devices of sizes {sorted(sizes, key=str)}; a structure has one size")
    return next(iter(sizes))


def _outside(devices, chain):
    names = {d.name for d in chain}
    return {net for d in devices if d.name not in names for net in d.nets}


def diode_chain(devices, prefix, low="VSS", high="VO"):
    """A diode-connected pfet_01v8_lvt string from low to high, each device on its own source:
    {"count", "w", "l", "taps": {node number: net}}, where node k lies above device k and a tap is a node
    that other devices use."""
    chain = _prefixed(devices, prefix)
    node = low
    for d in chain:
        if d.model != PFET_LVT or len(d.nets) != 4:
            raise ParameterError(f"{d.name} is not a four-terminal pfet_01v8_lvt")
        drain, gate, source, body = d.nets
        if drain != node or gate != node or body != source:
            raise ParameterError(f"{d.name} ({' '.join(d.nets)}) is not a diode on {node} with its body on its source")
        node = source
    if node != high:
        raise ParameterError(f"{prefix} string ends on {node}, not {high}")
    used = _outside(devices, chain)
    taps = {k + 1: d.nets[2] for k, d in enumerate(chain[:-1]) if d.nets[2] in used}
    w, l = _size(chain, f"{prefix} string")
    return {"count": len(chain), "w": w, "l": l, "taps": taps}


def series_stack(devices, prefix, top="pb", bottom="VSS"):
    """An nfet_01v8 stack from top to bottom with every gate on one net and the body on bottom."""
    chain = _prefixed(devices, prefix)
    gates = {d.nets[1] for d in chain}
    if len(gates) != 1:
        raise ParameterError(f"{prefix} stack has gates on {', '.join(sorted(gates))}; a stack has one gate net")
    node = top
    for d in chain:
        if d.model != NFET or len(d.nets) != 4:
            raise ParameterError(f"{d.name} is not a four-terminal nfet_01v8")
        if d.nets[0] != node or d.nets[3] != bottom:
            raise ParameterError(f"{d.name} ({' '.join(d.nets)}) does not continue the stack from {node}")
        node = d.nets[2]
    if node != bottom:
        raise ParameterError(f"{prefix} stack ends on {node}, not {bottom}")
    w, l = _size(chain, f"{prefix} stack")
    return {"count": len(chain), "w": w, "l": l, "gate": gates.pop()}


def resistor_chain(devices, prefix, start="VO", end="px", body="VSS"):
    chain = _prefixed(devices, prefix)
    node = start
    for d in chain:
        if d.model != XHIGH_PO or len(d.nets) != 3:
            raise ParameterError(f"{d.name} is not a three-terminal res_xhigh_po")
        if d.nets[0] != node or d.nets[2] != body:
            raise ParameterError(f"{d.name} ({' '.join(d.nets)}) does not continue the chain from {node}")
        node = d.nets[1]
    if node != end:
        raise ParameterError(f"{prefix} chain ends on {node}, not {end}")
    w, l = _size(chain, f"{prefix} chain")
    return {"count": len(chain), "w": w, "l": l}


def bank(devices, top):
    """The cap_mim_m3_1 units whose top plate (first terminal) is top, grouped by bottom plate in the order
    the netlist meets them: [(bottom net, [(w, l), ...]), ...].

    A unit with top on its bottom plate is refused: a bank joins its top plates on met4 over separate
    met3 bottom plates and cannot draw it.
    """
    groups = {}
    for d in devices:
        if d.model != MIM:
            continue
        if len(d.nets) != 2:
            raise ParameterError(f"{d.name} is not a two-terminal cap_mim_m3_1")
        if d.nets[1] == top:
            raise ParameterError(f"{d.name} has {top} on its bottom plate (second terminal); a bank of {top} "
                                 f"takes units with {top} on the top plate")
        if d.nets[0] == top:
            groups.setdefault(d.nets[1], []).append((d.params["w"], d.params["l"]))
    if not groups:
        raise ParameterError(f"no cap_mim_m3_1 has its top plate on {top}")
    return list(groups.items())


# diode string

def diode_unit(name, w, l, kit="sky130A"):
    """One pfet_01v8_lvt with its gate on its drain, in its own n-well, its ntap on the source: ports D and S.

    The device is mirrored so that its source bar lies next to the tap above it and its gate bar at the
    bottom, where the drain joins it.
    """
    cell = cells.Cell(name, kit)
    params = {"device": "pfet_01v8_lvt", "w": w, "l": l}
    g = mos_geometry(params)
    top = g["gate"] // PITCH_Y + 1
    fet = cell.place("mos", params, mn=[0, top], transform="MX")
    first, last = g["columns"][0], g["columns"][-1]
    tap_x = first - PITCH_X // 2
    fine = grids.fine_placement()
    well = cell.place("tap", {"kind": "ntap", "n": (last - first) // PITCH_X + 1}, mn=[tap_x // 5, top * PITCH_Y // 5],
                      grid=fine)
    x0, x1 = g["diff_x"]
    cell.rect("nwell", x0 - R["nwell_pdiff"], top * PITCH_Y - g["diff_y"][1] - R["nwell_pdiff"],
              x1 + R["nwell_pdiff"], (top + 1) * PITCH_Y + NWELL_TAP)
    cell.jumper("met1", fet.pins["D"], fet.pins["G"], last - BAR_END, last + BAR_END)
    cell.jumper("met1", fet.pins["S"], well.pins["T"], first - BAR_END, first + BAR_END)

    # a wide device's far edge is out of the tap's latch-up reach, so a second tap lies under the gate bar,
    # joined to the source bar on met2 over the source column
    tap_y = (top + 1) * PITCH_Y - R["licon"] // 2 - R["tap_licon"]
    if tap_y - (top * PITCH_Y - g["diff_y"][1]) > LATCHUP:
        low = cell.place("tap", {"kind": "ntap", "n": (last - first) // PITCH_X + 1}, mn=[tap_x // 5, -2 * PITCH_Y // 5],
                         grid=fine)
        cell.rect("nwell", x0 - R["nwell_pdiff"], -PITCH_Y - NWELL_TAP, x1 + R["nwell_pdiff"], g["bbox"][1][1] // 2)
        source_y = (top - 1) * PITCH_Y
        cell.rect("met2", first - R["met2_width"] // 2, -PITCH_Y, first + R["met2_width"] // 2, source_y)
        for y in (-PITCH_Y, source_y):
            for layer, box in via_shapes(first, y, "met1", "met2"):
                cell.rect(layer, *box)
    cell.pin("D", fet.pins["G"])
    cell.pin("S", well.pins["T"])
    return cell.design


def _pin(design, net):
    for pin in design.pins.values():
        if pin.netname == net:
            return tuple(int(v) for v in np.sort(np.asarray(pin.xy), axis=0).ravel())
    raise RouteError(f"{design.name} has no pin {net}")


def _extent(design):
    box = export.summary(design)["bbox"]
    return box[0][0], box[0][1], box[1][0], box[1][1]


def diode_string(name, units, w, l, taps, low="VSS", high="VO", columns=None, kit="sky130A"):
    """Diode units in rows of columns from low at the lower left, left to right in the first row and back in the
    next, each unit's source strapped on met1 through the gap beside its well to the next unit's gate bar:
    ports low, high and each tap, {node: net}.
    """
    n = count(units, "units")
    columns = count(columns or n, "columns")
    for node in taps:
        if not 1 <= node < n:
            raise ParameterError(f"tap node {node} is not between two of the {n} devices")
    unit = diode_unit(f"{name}_unit", w, l, kit)
    g = mos_geometry({"device": "pfet_01v8_lvt", "w": w, "l": l})
    well_left = g["diff_x"][0] - R["nwell_pdiff"]
    well_width = g["diff_x"][1] - g["diff_x"][0] + 2 * R["nwell_pdiff"]
    step = well_width + WELL_SPACE
    wells = [np.asarray(xy)[:, 1] for layer, xy in export.shapes(unit) if layer[0] == "nwell"]
    rise = max(y.max() for y in wells) - min(y.min() for y in wells) + WELL_SPACE
    block = Block(name, kit)
    spots = []
    for k in range(n):
        row, j = divmod(k, columns)
        spots.append((j if row % 2 == 0 else columns - 1 - j, row))
    parts = [block.add(unit, column * step - well_left, row * rise) for column, row in spots]
    half = BAR // 2

    # each source through the gap on its way, or beside the row's last unit, to the next gate bar
    for k in range(n - 1):
        _layer, source = parts[k].pin("S")
        _layer, gate = parts[k + 1].pin("D")
        (column, row), (next_column, next_row) = spots[k], spots[k + 1]
        rightward = row % 2 == 0
        x = (column + 1 if rightward else column) * step - WELL_SPACE // 2
        if rightward:
            block.rect("met1", source[2] - 10, source[1], x + half, source[3])
        else:
            block.rect("met1", x - half, source[1], source[0] + 10, source[3])
        if (next_row == row) != rightward:
            block.rect("met1", gate[2] - 10, gate[1], x + half, gate[3])
        else:
            block.rect("met1", x - half, gate[1], gate[0] + 10, gate[3])
        block.rect("met1", x - half, min(gate[1], source[1]), x + half, max(gate[3], source[3]))

    block.port(low, "met1", parts[0].pin("D")[1])
    block.port(high, "met1", parts[-1].pin("S")[1])
    for node, net in taps.items():
        block.port(net, "met1", parts[node - 1].pin("S")[1])
    return block.design


# bias stack

def stack_geometry(units, w, l, per_row):
    """Coordinates of a folded series stack in nm: rows in mirrored pairs on one gate bar, ptaps between pairs."""
    n, per_row = count(units, "units"), count(per_row, "per_row")
    rows, rest = divmod(n, per_row)
    if rest or rows % 2:
        raise ParameterError(f"{n} devices do not fill an even number of rows of {per_row}")
    w, l = nm(w, "w"), nm(l, "l")
    pitch = PITCH_X * math.ceil((l + R["poly_space"]) / PITCH_X)
    left = PITCH_X // 2
    right = left + per_row * pitch
    gates = [left + pitch // 2 + k * pitch for k in range(per_row)]
    # a pair: tap on the first track, row A's contacts on the fourth, gate bar over it, row B mirrored
    tap_top = PITCH_Y + R["licon"] // 2 + R["tap_licon"]
    centre = PITCH_Y * math.ceil((tap_top + R["diff_space"] + w / 2 + R["implant_diff"]) / PITCH_Y)
    gate = PITCH_Y * math.ceil((centre + w / 2 + GATE_CLEARANCE) / PITCH_Y)
    return {"count": n, "rows": rows, "per_row": per_row, "w": w, "l": l, "pitch": pitch, "left": left,
            "right": right, "gates": gates, "centre": centre, "gate": gate, "pair": 2 * gate - 2 * PITCH_Y}


def _stamp(block, drawing, x, y):
    for shape in drawing.elements.values():
        box = np.sort(np.asarray(shape.xy), axis=0)
        block.rect(shape.layer[0], box[0][0] + x, box[0][1] + y, box[1][0] + x, box[1][1] + y)
    return {net: tuple(int(v) for v in (np.sort(np.asarray(pin.xy), axis=0) + [x, y]).ravel())
            for net, pin in drawing.pins.items()}


def bias_stack(name, units, w, l, per_row, top="pb", bottom="VSS", gate_net="h12", kit="sky130A"):
    """nfet_01v8 in series, gates sharing diffusion along a row and rows joined end to end on met1.

    Row pairs face each other across one gate bar, so rows 2k and 2k + 1 join at the right end and
    rows 2k + 1 and 2k + 2 at the left end, across the ptap between the pairs. The taps stop short of
    the end columns for those joins. Ports top (the first row's free end), bottom (every tap and the
    last row's end) and gate_net (every gate bar, on a met2 spine).
    """
    g = stack_geometry(units, w, l, per_row)
    block = Block(name, kit)
    half, w, l = R["licon"] // 2, g["w"], g["l"]
    pairs = g["rows"] // 2
    x0, x1 = g["left"] - COLUMN_REACH, g["right"] + COLUMN_REACH
    first, last = g["gates"][0], g["gates"][-1]
    taps = []

    # taps: the tap template spans whole pitches from its origin
    span = (last - first) // PITCH_X
    tap_x = first - PITCH_X // 2
    for p in range(pairs + 1):
        pins = _stamp(block, draw_tap({"kind": "ptap", "n": span})[0], tap_x, p * g["pair"])
        taps.append(pins["T"])

    ends = []
    for p in range(pairs):
        base = p * g["pair"]
        bar = base + g["gate"]
        for centre in (base + g["centre"], base + 2 * g["gate"] - g["centre"]):
            y0, y1 = centre - w // 2, centre + w // 2
            block.rect("diff", x0, y0, x1, y1)
            block.rect("nsdm", x0 - R["implant_diff"], y0 - R["implant_diff"], x1 + R["implant_diff"], y1 + R["implant_diff"])
            for x in (g["left"], g["right"]):
                block.rect("licon", x - half, centre - half, x + half, centre + half)
                block.rect("li", x - half, centre - half - R["li_licon_end"], x + half, centre + half + R["li_licon_end"])
                block.rect("mcon", x - half, centre - half, x + half, centre + half)
            ends.append(centre)

        # gates run through both rows and the bar between them
        low = base + g["centre"] - w // 2 - R["poly_endcap"]
        high = base + 2 * g["gate"] - g["centre"] + w // 2 + R["poly_endcap"]
        for x in g["gates"]:
            block.rect("poly", x - l // 2, low, x + l // 2, high)
            block.rect("licon", x - half, bar - half, x + half, bar + half)
            block.rect("mcon", x - half, bar - half, x + half, bar + half)
        block.rect("poly", first - l // 2, bar - half - R["poly_licon_end"], last + l // 2, bar + half + R["poly_licon_end"])
        block.rect("npc", first - half - R["npc_licon"], bar - half - R["npc_licon"], last + half + R["npc_licon"],
                   bar + half + R["npc_licon"])
        block.rect("li", first - half - R["li_licon_end"], bar - half, last + half + R["li_licon_end"], bar + half)
        block.rect("met1", first - BAR_END, bar - BAR // 2, last + BAR_END, bar + BAR // 2)

    # row ends: row r joins row r + 1 at the right for even r, at the left for odd r
    reach = half + R["met1_mcon"]
    for r in range(g["rows"] - 1):
        x = g["right"] if r % 2 == 0 else g["left"]
        block.rect("met1", x - reach, ends[r] - half - R["met1_mcon_end"], x + reach, ends[r + 1] + half + R["met1_mcon_end"])

    # the first row's free end, long enough for the met1 area rule, short of the gate bar
    x = g["left"]
    pad = (x - reach, ends[0] - half - R["met1_mcon_end"], x + reach, g["gate"] - BAR // 2 - R["met1_space"])
    block.rect("met1", *pad)
    block.port(top, "met1", pad)

    # the last row's free end up to the top tap's track and along it onto the tap bar
    end_x = g["left"] if (g["rows"] - 1) % 2 else g["right"]
    tap = taps[-1]
    track = (tap[1] + tap[3]) // 2
    block.rect("met1", end_x - reach, ends[-1] - half - R["met1_mcon_end"], end_x + reach, track + BAR // 2)
    block.rect("met1", min(end_x - reach, tap[2] - 10), track - BAR // 2, max(end_x + reach, tap[0] + 10), track + BAR // 2)

    # spines on met2: the taps on one track, the gate bars on the next but one
    tap_spine = on_track(first)
    gate_spine = tap_spine + 2 * PITCH_X
    tracks = [(t[1] + t[3]) // 2 for t in taps]
    bars = [p * g["pair"] + g["gate"] for p in range(pairs)]
    block.vertical(bottom, tap_spine, tracks[0], tracks[-1])
    for y in tracks:
        block.via(tap_spine, y, "met1", "met2")
    if len(bars) > 1:
        block.vertical(gate_net, gate_spine, bars[0], bars[-1])
        for y in bars:
            block.via(gate_spine, y, "met1", "met2")
    else:
        block.vertical(gate_net, gate_spine, bars[0] - PITCH_Y, bars[0] + PITCH_Y)
        block.via(gate_spine, bars[0], "met1", "met2")
    block.port(bottom, "met1", taps[0])
    block.port(gate_net, "met1", (first - BAR_END, bars[0] - BAR // 2, last + BAR_END, bars[0] + BAR // 2))
    return block.design


# capacitor banks

BANK_GAP = 1000  # between units of one bottom plate, as in mim_array
TAB = 1000  # a bottom plate's met3 tab on the array's edge
LANDING = 1500  # the top plate's met4 landing


def bank_geometry(groups, columns):
    """Slots of a bank: each bottom plate takes whole rows, the first at the bottom; a second one stands over
    it, far enough that neither plate's met3 comes within the capm.11 space of the other's capm."""
    columns = count(columns, "columns")
    if not groups or len(groups) > 2:
        raise ParameterError(f"a bank has one or two bottom plates, not {len(groups)}; each takes one edge")
    side = max(max(max(w, l) for w, l in sizes) for _net, sizes in groups)
    unit = mim_geometry({"w": side, "l": side})
    step = unit["w"] + BANK_GAP
    y = TAB
    plates, slots = [], []
    for net, sizes in groups:
        rows = math.ceil(len(sizes) / columns)
        low = y
        for k, (w, l) in enumerate(sizes):
            if w != l:
                raise ParameterError(f"a bank unit of {w} by {l} um is not square")
            row, column = divmod(k, columns)
            offset = (unit["w"] - nm(w, "w")) // 2
            slots.append((net, w, column * step + offset, low + row * step + offset))
        y = low + (rows - 1) * step + unit["w"] + 2 * unit["edge"]
        plates.append((net, low, y))
        y += UNRELATED_MET3 - unit["edge"]
    width = (columns - 1) * step + unit["w"] + 2 * unit["edge"]
    return {"unit": unit, "step": step, "slots": slots, "plates": plates, "width": width}


def tap_bank(name, top, groups, columns=5, kit="sky130A"):
    """cap_mim_m3_1 units with one top plate on met4 and one met3 bottom plate per net in groups.

    The first bottom plate has its met3 tab along the lower edge, a second one along the upper edge; the top
    plate comes down its spine to a met4 landing under the lower tab. Ports top (met4) and each bottom
    net (met3).
    """
    g = bank_geometry(groups, columns)
    unit, step = g["unit"], g["step"]
    block = Block(name, kit)
    xs, ys = unit["vias"]
    reach = unit["stripe"] // 2

    # units, each centred in its slot; its via rows must fall on those of the full-size unit
    rows = {}
    for net, side, x, y in g["slots"]:
        part = mim_geometry({"w": side, "l": side})
        shift = (unit["w"] - part["w"]) // 2
        if [v + shift for v in part["vias"][1]] != ys:
            raise ParameterError(f"a {side} um unit's via rows miss those of the {unit['w'] / 1000:g} um unit")
        _stamp(block, draw_mim({"w": side, "l": side})[0], x, y)
        row = y - shift
        rows[row] = max(rows.get(row, 0), x + part["vias"][0][-1] + reach)

    # bottom plates and their tabs
    for k, (net, low, high) in enumerate(g["plates"]):
        block.rect("met3", 0, low, g["width"], high)
        tab = (0, low - TAB, g["width"], low) if k == 0 else (0, high, g["width"], high + TAB)
        block.rect("met3", *tab)
        block.port(net, "met3", tab)

    # top plate: a stripe over each via row of a row of units, one spine on the left, a landing below
    for row, right in rows.items():
        for y in ys:
            block.rect("met4", xs[0] - reach, row + y - reach, right, row + y + reach)
    lowest, highest = min(rows), max(rows)
    block.rect("met4", xs[0] - reach, lowest + ys[0] - reach, xs[0] + reach, highest + ys[-1] + reach)
    landing_low = -TAB
    x = xs[0] - reach
    block.rect("met4", x, landing_low, x + LANDING, lowest + ys[0] + reach)
    block.port(top, "met4", (x, landing_low, x + LANDING, 0))
    return block.design


# power-up kick resistor

def _copy(block, design, x, y):
    """Every shape of design moved by (x, y) except its boundary, which Magic would take as the block's box."""
    for layer, xy in export.shapes(design):
        if layer[0] == "boundary":
            continue
        box = np.sort(np.asarray(xy), axis=0)
        block.rect(layer[0], box[0][0] + x, box[0][1] + y, box[1][0] + x, box[1][1] + y)
    return {pin.netname: tuple(int(v) for v in (np.sort(np.asarray(pin.xy), axis=0) + [x, y]).ravel())
            for pin in design.pins.values()}


def kick_resistor(name, units, l, w=0.35, span=None, start="VO", end="px", body="VSS", kit="sky130A"):
    """res_xhigh_po cells side by side in series from start to end, each B joined to the next A on met1
    under the row, with a ptap on body below the joins: ports start, end and body."""
    from .resistor import xhigh_po

    n = count(units, "units")
    unit = xhigh_po(f"{name}_unit", l, w=w, span=span, kit=kit)
    x0, y0, x1, y1 = _extent(unit)
    ends = {net: _pin(unit, net) for net in ("A", "B")}
    if any(box[1] > y0 for box in ends.values()):
        raise ParameterError(f"a span of {span} um leaves a pin of the resistor on its upper edge; "
                             f"give one that splits l = {l} um into an even number of segments")
    block = Block(name, kit)
    step = x1 - x0
    pins = [_copy(block, unit, k * step - x0, -y0) for k in range(n)]

    # joins and the chain's ends one track under the row
    join = -2 * PITCH_Y
    half = BAR // 2
    for k in range(n):
        for net in ("A", "B"):
            box = pins[k][net]
            block.rect("met1", box[0], join - half, box[2], box[1] + 10)
    for k in range(n - 1):
        left, right = pins[k]["B"], pins[k + 1]["A"]
        block.rect("met1", left[0], join - half, right[2], join + half)
    for net, box in ((start, pins[0]["A"]), (end, pins[-1]["B"])):
        block.port(net, "met1", (box[0], join - half, box[2], box[1]))

    # body tap, a pitch short of the row so that its implant stays inside the resistors' boxes
    pitches = max(2, (n * step) // PITCH_X - 1)
    tap = _stamp(block, draw_tap({"kind": "ptap", "n": pitches})[0], PITCH_X // 2, join - 5 * PITCH_Y)
    block.port(body, "met1", tap["T"])
    return block.design


# floor plan

CHANNEL = 10000  # between rows, for the met3 tracks that join them
SPACE = 5000  # between the cells of a row
# the banks stand in the upper rows, short of the right edge in the fourth, where the joins between the two
# channels beside it rise clear of their met4
PLAN_ROWS = [["ll_string_high"], ["ll_string_low"], ["ll_bias_stack", "ll_bank_px"], ["ll_bank_l5", "ll_bank_h5"],
             ["ll_bank_h12", "ll_kick_resistor", "logic"]]
# cells that draw met4, which no join may cross
MET4_CELLS = ("ll_bank_l5", "ll_bank_h5", "ll_bank_h12", "ll_bank_px", "logic")


def floor_plan(sizes):
    """Lower-left corners of every cell in nm, rows from the bottom with a channel over each, and the block's
    width and height. sizes: {cell: (width, height)} in nm, with "logic" for the box the generic generator fills."""
    missing = [cell for row in PLAN_ROWS for cell in row if cell not in sizes]
    if missing:
        raise ParameterError(f"the floor plan has no size for {', '.join(missing)}")
    places, y, width = {}, 0, 0
    for row in PLAN_ROWS:
        x = 0
        for cell in row:
            places[cell] = (x, y)
            x += sizes[cell][0] + SPACE
        width = max(width, x - SPACE)
        y += max(sizes[cell][1] for cell in row) + CHANNEL
    return places, (width, y - CHANNEL)


# schematic of one structure, for lvs on its own

def structure_schematic(name, ports, devices):
    lines = [f"* {name}, from cells/light_lockout.spice", f".subckt {name} {' '.join(ports)}"]
    for d in devices:
        values = " ".join(f"{key}={value:g}" for key, value in d.params.items())
        lines.append(f"{d.name} {' '.join(d.nets)} {d.model} {values}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# the structures of light_lockout: cell, builder, ports, devices
NETLIST = Path(__file__).resolve().parents[2] / "cells" / "light_lockout.spice"
BANKS = {"ll_bank_l5": "l5", "ll_bank_h5": "h5", "ll_bank_h12": "h12", "ll_bank_px": "px"}
CELLS = ("ll_string_low", "ll_string_high", "ll_bias_stack", *BANKS, "ll_kick_resistor")
STACK_ROW = 8  # devices a row of the bias stack
# units a row of each diode string, which folds back over itself so that the block stays near square
STRING_COLUMNS = {"ll_string_low": 9, "ll_string_high": 8}
BANK_COLUMNS = 5
KICK_SPAN = 10.0  # um of body a segment of the kick resistor


def structures(devices):
    """{cell: (ports, devices, builder)} of every regular structure, from the lockout's netlist."""
    found = {}
    for cell, prefix in (("ll_string_low", "XL"), ("ll_string_high", "XH")):
        spec = diode_chain(devices, prefix)
        chain = _prefixed(devices, prefix)
        taps = list(dict.fromkeys(spec["taps"].values()))
        found[cell] = (["VSS", "VO", *taps], chain,
                       lambda name, kit, s=spec, c=cell: diode_string(name, s["count"], s["w"], s["l"], s["taps"],
                                                                      columns=STRING_COLUMNS[c], kit=kit))
    spec = series_stack(devices, "XB")
    found["ll_bias_stack"] = (["pb", spec["gate"], "VSS"], _prefixed(devices, "XB"),
                              lambda name, kit, s=spec: bias_stack(name, s["count"], s["w"], s["l"], STACK_ROW,
                                                                   gate_net=s["gate"], kit=kit))
    for cell, top in BANKS.items():
        groups = bank(devices, top)
        units = [d for d in devices if d.model == MIM and d.nets[0] == top]
        columns = min(BANK_COLUMNS, len(units))
        found[cell] = ([top, *[net for net, _sizes in groups]], units,
                       lambda name, kit, t=top, gr=groups, c=columns: tap_bank(name, t, gr, columns=c, kit=kit))
    spec = resistor_chain(devices, "XRp")
    found["ll_kick_resistor"] = (["VO", "px", "VSS"], _prefixed(devices, "XRp"),
                                 lambda name, kit, s=spec: kick_resistor(name, s["count"], s["l"], s["w"], span=KICK_SPAN,
                                                                         kit=kit))
    return found


def build(name, netlist=NETLIST, kit="sky130A"):
    """One structure, moved so that its drawn extent starts at (0, 0)."""
    made = structures(read_devices(netlist))
    if name not in made:
        raise ParameterError(f"no lockout structure {name!r}; known: {', '.join(made)}")
    design = made[name][2](name, kit)
    x0, y0, _x1, _y1 = _extent(design)
    block = Block(name, kit)
    placed = block.add(design, -x0, -y0)
    for net, (layer, box) in placed.pins.items():
        block.port(net, layer, box)
    return block.design


def schematic(name, netlist=NETLIST):
    made = structures(read_devices(netlist))
    ports, devices, _builder = made[name]
    return structure_schematic(name, ports, devices)


# logic: every device that no structure takes, laid out by the row-and-channel generator

LOGIC = "ll_logic"
PORTS = ("VPH", "VO", "VSS", "EN")
# rows from the bottom, each over its own channel: the n-fets of the comparators' loads, the latch and the kick
# inverters, the latch's and the kick's p-fets with the comparators' slow pull-ups, the tails and the bias mirror,
# and one row for each comparator's long input pair
LOGIC_ROWS = [
    {"tap": "VSS", "devices": ["XMld", "XMlo", "XSln", "XMhd", "XMho", "XShn", "XSpb"]},
    {"tap": "VSS", "devices": ["Xqna", "Xqnb", "Xqbna", "Xqbnb", "XEn", "XPi1n", "XPi2n", "XPi3n"]},
    {"tap": "VO", "devices": ["Xqpa", "Xqpb", "Xqbpa", "Xqbpb", "XEp", "XPi1p", "XPi2p", "XPi3p", "XSlp1", "XShp1"]},
    {"tap": "VO", "devices": ["XPB", "XTl1", "XTl2", "XTl3", "XTh1", "XTh2", "XTh3"]},
    {"tap": "VO", "devices": ["XIlp1", "XIln1"]},
    {"tap": "VO", "devices": ["XIhp1", "XIhn1"]},
]


def logic_devices(devices):
    taken = {d.name for _ports, parts, _build in structures(devices).values() for d in parts}
    return [d for d in devices if d.name not in taken]


def logic_schematic(devices):
    """The logic as a subcircuit of its own: the lockout's ports that it uses, then the nets it shares with the
    structures."""
    rest = logic_devices(devices)
    names = {d.name for d in rest}
    inside = {net for d in rest for net in d.nets}
    outside = {net for d in devices if d.name not in names for net in d.nets}
    ports = [net for net in PORTS if net in inside] + sorted((inside & outside) - set(PORTS))
    return structure_schematic(LOGIC, ports, rest)


def logic(devices, kit="sky130A"):
    """The logic's design and the generator's routes; the generator reads its schematic from a file."""
    from .analog import generate

    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{LOGIC}.spice"
        path.write_text(logic_schematic(devices))
        return generate({"name": LOGIC, "schematic": path, "rows": LOGIC_ROWS, "labels": []}, kit=kit)


# the whole lockout

# which side of its row each structure pin leaves on; the upper string's VSS end is its gate bar under the
# row, and it rises through the first unit, and the tap pins of both strings rise through the folded row
# over them; the l5 and h5 banks have their VSS tab on the upper edge
SIDES = {"ll_string_high": "up", "ll_string_low": {"VSS": "down"}, "ll_bias_stack": "down",
         "ll_bank_l5": {"VSS": "up", "VO": "down", "l5": "down"}, "ll_bank_h5": {"VSS": "up", "VO": "down", "h5": "down"}}
TRACK_ORDER = ["VSS", "VO", "l5", "h5", "h12", "pb", "px"]
# which edge of each channel its substrate strip lies on: beside the strings, then under the banks
STRIP_SIDES = ["low", "low", "high", "high"]
# where along a pin its drop is tried first, as fractions of its length
DROP_AT = {("ll_bias_stack", "VSS"): 0.3, ("ll_bias_stack", "h12"): 0.6}
TRIES = (0.5, 0.4, 0.6, 0.3, 0.7, 0.2, 0.8, 0.1, 0.9)
STRAP = 600  # a top plate's met4 strap down to its track
RISER = 8 * PITCH_X  # left of the logic, where its ports come down to the channel under its row
STRIP_GAP = 1000  # from a row to the substrate strip beside it
MET4_MARGIN = 1000  # from a join to a cell that draws met4


def _side(cell, net):
    side = SIDES.get(cell, "down")
    return side.get(net, "up") if isinstance(side, dict) else side


def _at_origin(design, kit):
    x0, y0, _x1, _y1 = _extent(design)
    block = Block(design.name, kit)
    placed = block.add(design, -x0, -y0)
    for net, (layer, box) in placed.pins.items():
        block.port(net, layer, box)
    return block.design


def _along(box, fraction):
    return on_track(box[0] + (box[2] - box[0]) * fraction)


def _middle(box):
    """The centre of a pin in y, on the manufacturing grid, which a via placed there must keep."""
    return GRID * round((box[1] + box[3]) / 2 / GRID)


def _drop(block, channel, net, xs, pin_y, layer="met1"):
    """A drop at the first of xs that neither crowds the net's own drops nor runs beside another net's."""
    track = channel.y(net)
    for x in xs:
        if not channel.crowded(net, x) and not block.blocking(net, x, pin_y, track):
            channel.drop(net, x, pin_y, layer)
            return x
    raise RouteError(f"{net} finds no free drop at x = {', '.join(str(x) for x in xs)}")


def _join(block, channels, crossings, straps, width):
    """Each net rises on met4 from its track in one channel to its track in the next, across the row between
    them where no cell draws met4, clear of the other joins and of the top plates' straps in either channel.

    crossings[k]: (x0, x1) of the cells with met4 in the row over channel k; straps: (x, channel) of each strap.
    """
    taken = {k: [] for k in range(len(channels))}
    joins = []
    grid = [MET4_OFFSET + MET4_PITCH * i for i in range(width // MET4_PITCH + 1)]
    for net in TRACK_ORDER:
        holders = [k for k, channel in enumerate(channels) if net in channel.tracks]
        for a, b in zip(holders, holders[1:]):
            xs = channels[a].drops.get(net, []) + channels[b].drops.get(net, []) or [width // 2]
            goal = sum(xs) / len(xs)
            free = [x for x in grid
                    if all(x < x0 - MET4_MARGIN or x > x1 + MET4_MARGIN for x0, x1 in crossings[a])
                    and all(abs(x - other) >= 2 * MET4_PITCH for other in taken[a] + taken[b])
                    and all(abs(x - other) >= STRAP // 2 + MET4_PITCH for other, k in straps if k in (a, b))]
            if not free:
                raise RouteError(f"{net} finds no room on met4 from channel {a} to channel {b}")
            x = min(free, key=lambda candidate: abs(candidate - goal))
            taken[a].append(x)
            taken[b].append(x)
            joins.append((net, a, b, x))
            block.vertical(net, x, channels[a].y(net), channels[b].y(net), layer="met4")
            for k in (a, b):
                channels[k].reach(net, x)
                block.via(x, channels[k].y(net), "met3", "met4", upright=("met4",))
    return joins


def _strip(block, x0, x1, y):
    """A ptap strip from x0 to x1 with its tap bar's lower edge at y; returns the bar."""
    pins = _stamp(block, draw_tap({"kind": "ptap", "n": max(2, (x1 - x0) // PITCH_X)})[0], x0, y - PITCH_Y + BAR // 2)
    return pins["T"]


def light_lockout(kit="sky130A", netlist=NETLIST):
    """The whole lockout as one flat design, ports VPH, VO, VSS and EN on met3."""
    return assemble(kit, netlist)[0]


def assemble(kit="sky130A", netlist=NETLIST, name="light_lockout"):
    """The lockout's design: structures by the floor plan, the logic beside the h12 bank, and a channel of met3
    tracks over each row but the top one, joined on met4. Also a record of the routing: the channel that each
    part's pin lands in, {(cell, net): channel}, each channel's nets, and each join (net, channel, channel, x)."""
    from .analog import TRACK_WIRE, Tracks

    devices = read_devices(netlist)
    made = structures(devices)
    parts = {cell: _at_origin(builder(cell, kit), kit) for cell, (_ports, _devices, builder) in made.items()}
    logic_design, routes = logic(devices, kit)
    x0, y0, x1, y1 = _extent(logic_design)
    parts["logic"] = _at_origin(logic_design, kit)
    sizes = {cell: _extent(design)[2:] for cell, design in parts.items()}
    sizes["logic"] = (x1 - x0 + RISER, y1 - y0)
    places, (width, _height) = floor_plan(sizes)

    block = Block(name, kit)
    pins = {}
    for cell, (x, y) in places.items():
        shift = RISER if cell == "logic" else 0
        pins[cell] = block.add(parts[cell], x + shift, y).pins

    # the nets of each channel: every pin that leaves a row towards it, and every net that passes it on its way
    tops = [places[row[0]][1] + max(sizes[cell][1] for cell in row) for row in PLAN_ROWS]
    bottoms = [places[row[0]][1] for row in PLAN_ROWS]
    wanted = [{"VSS"} for _row in PLAN_ROWS[1:]]
    for r, row in enumerate(PLAN_ROWS):
        for cell in row:
            for net in pins[cell]:
                if cell == "logic" and net in ("VPH", "EN"):
                    continue
                wanted[r if _side(cell, net) == "up" else r - 1].add(net)
    for net in TRACK_ORDER:
        holders = [k for k, nets in enumerate(wanted) if net in nets]
        for k in range(min(holders, default=0), max(holders, default=-1)):
            wanted[k].add(net)

    # tracks in the middle of what the strip leaves of each channel
    channels, strips = [], []
    pitch = TRACK_WIRE + WIDE_SPACE
    for k, nets in enumerate(wanted):
        ordered = [net for net in TRACK_ORDER if net in nets]
        if STRIP_SIDES[k] == "low":
            strip_y = tops[k] + STRIP_GAP
            low, high = strip_y + 2 * PITCH_Y, bottoms[k + 1]
        else:
            strip_y = bottoms[k + 1] - STRIP_GAP - 2 * PITCH_Y
            low, high = tops[k], strip_y
        room = high - low - 2 * STRIP_GAP
        if room < pitch * len(ordered):
            raise RouteError(f"channel {k} has {room} nm for {len(ordered)} tracks of {pitch} nm")
        start = low + STRIP_GAP + (room - pitch * len(ordered)) // 2 // (2 * GRID) * (2 * GRID)
        channels.append(Tracks(block, ordered, start, wire=TRACK_WIRE))
        row = PLAN_ROWS[k if STRIP_SIDES[k] == "low" else k + 1]
        strips.append(_strip(block, 0, max(places[cell][0] + sizes[cell][0] for cell in row), strip_y))

    # structure pins down or up to their channel
    straps, landed = [], {}
    for r, row in enumerate(PLAN_ROWS):
        for cell in row:
            if cell == "logic":
                continue
            for net, (layer, box) in pins[cell].items():
                k = r if _side(cell, net) == "up" else r - 1
                channel = channels[k]
                landed[cell, net] = k
                start = DROP_AT.get((cell, net))
                xs = [_along(box, f) for f in ((start,) if start else ()) + TRIES]
                if layer == "met4":
                    x = (box[0] + box[2]) // 2
                    channel.strap(net, x, box[3] if _side(cell, net) == "down" else box[1], STRAP)
                    straps.append((x, k))
                elif layer == "met3":
                    y = _middle(box)
                    x = next(x for x in xs if not block.blocking(net, x, y, channel.y(net)) and not channel.crowded(net, x))
                    block.via(x, y, "met2", "met3")
                    channel.drop(net, x, y, "met2")
                else:
                    _drop(block, channel, net, xs, _middle(box))

    # each substrate strip to its channel's VSS track
    for channel, bar in zip(channels, strips):
        _drop(block, channel, "VSS", [_along(bar, f) for f in (0.1, 0.9, 0.5, 0.3, 0.7)], _middle(bar))

    # the logic's ports: VPH and EN out to the right edge, the rest along their tracks to risers on its left
    r = next(r for r, row in enumerate(PLAN_ROWS) if "logic" in row)
    lx, ly = places["logic"]
    lx += RISER
    shift = (lx - x0, ly - y0)
    right = lx + x1 - x0
    riser = lx - 2 * PITCH_X
    for net, (layer, box) in sorted(routes["ports"].items(), key=lambda item: -item[1][1][1]):
        box = (box[0] + shift[0], box[1] + shift[1], box[2] + shift[0], box[3] + shift[1])
        y = _middle(box)
        if layer != "met3":
            raise RouteError(f"the logic's port {net} is on {layer}, not on a met3 track")
        if net in ("VPH", "EN"):
            landed["logic", net] = None
            block.rect("met3", box[0], box[1], right + PITCH_X, box[3])
            block.port(net, "met3", (right, box[1], right + PITCH_X, box[3]))
            continue
        x = on_track(riser)
        block.rect("met3", x - PAD_REACH, box[1], box[2], box[3])
        block.via(x, y, "met2", "met3")
        channels[r - 1].drop(net, x, y, "met2")
        landed["logic", net] = r - 1
        riser -= 2 * PITCH_X

    crossings = [[(places[cell][0], places[cell][0] + sizes[cell][0]) for cell in row if cell in MET4_CELLS]
                 for row in PLAN_ROWS[1:]]
    joins = _join(block, channels, crossings, straps, width)
    # the ports VO and VSS run out to the left edge on their tracks of the top channel
    top = channels[-1]
    for net in ("VO", "VSS"):
        top.reach(net, 0)
    for channel in channels:
        channel.finish()
    for net in ("VO", "VSS"):
        low, high = top.spans[net]
        half = TRACK_WIRE // 2
        reach = max(PAD_REACH, half)
        block.port(net, "met3", (low - reach, top.y(net) - half, high + reach, top.y(net) + half))
    record = {"landed": landed, "channels": [list(channel.tracks) for channel in channels], "joins": joins}
    return _at_origin(block.design, kit), record
