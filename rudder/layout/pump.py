import math

import numpy as np

from ..area import array_columns
from ..kit import PITCH_X, PITCH_Y
from ..netlist import check
from ..topology import BENCH_NETS, BOOTSTRAPPED, FLYING, PLATES, REFRESH, SWITCHES
from . import cells, export
from .assemble import PAD_REACH, POWER, WIRE, Block, Channel, RouteError, center_y, on_track
from .blocks import (GAP, NOL_NETS, NOL_ROW, RAIL_INSET, WELL_OVERHANG, cell_width, logic_cell, logic_row, row_cells,
                     row_drops, row_height, well_span)
from .templates import BAR, BAR_END


def _columns():
    """Left to right under the node channel: each bootstrapped switch, then the refresh switch of its gate and a
    boost column, which holds only the chain that drives its C_bs plate."""
    columns = []
    for switch in SWITCHES.values():
        columns.append(switch.name)
        if switch.plate:
            refresh = next(name for name, other in REFRESH.items() if other.drain == switch.gate)
            columns += [refresh, f"boost:{switch.gate}"]
    return columns


COLUMNS = _columns()
NODES = ["VPH", "VSS", *PLATES, "VO"]
NODE_TRACK = 1000  # node channel tracks carry the switches' current
SPACE_MET4 = 1000  # a met4 strap from a bootstrap capacitor, well over the least spacing
GATE_NETS = [net for switch in BOOTSTRAPPED.values() for net in (switch.gate, switch.plate)]
# each C_bs stands over the switch whose gate it lifts
BOOST_CAPS = {f"C{switch.plate.upper()}": switch for switch in BOOTSTRAPPED.values()}
ROW_SPACE = 6 * PITCH_Y  # between rows, for wells of other nets


def _stage_kind(scale):
    return f"inv{scale}"


def chain_of(record, column):
    """(input net, scales, output net) of the chain in a column, or None."""
    if column.startswith("boost:"):
        gate = column.split(":")[1]
        entry = record["boost"][gate]
        return entry["input"], entry["chain"], entry["plate"]
    entry = record["switches"][column]
    if entry["chain"] is None:
        return None
    return entry["input"], entry["chain"], entry["gate"]


def switch_cell(record, name, reach, kit):
    entry = record["switches"][name]
    builder = cells.pmos_switch if entry["device"] == "pfet_01v8" else cells.nmos_switch
    return builder(f"rp_{name.lower()}", entry["w_um"], entry["fingers"], reach=reach, kit=kit)


def tree_pump(record, kit="sky130A"):
    """The whole pump from its sizing record: ports VPH VO VDRV CLK VSS, bench nets labelled on the switch side.

    The non-overlap generator has a row of its own under the chains, across the logic channel from them, so
    that its phases take short tracks. The node channel lies right over the switch row, so every switch
    terminal reaches its net on a short wide drop; the bootstrap capacitors stand above it and the flying
    capacitors come down on met4.
    """
    check(record)
    block = Block("tree_pump", kit)
    height = row_height(kit)

    # chain stages and switch cells of each column, and the column widths
    chains, widths = {}, {}
    for column in COLUMNS:
        chain = chain_of(record, column)
        chains[column] = chain
        stage_widths = [cell_width(logic_cell(_stage_kind(scale), kit)) for scale in chain[1]] if chain else []
        chain_width = sum(stage_widths) + GAP * max(0, len(stage_widths) - 1)
        switch = 0
        if not column.startswith("boost:"):
            entry = record["switches"][column]
            switch = (entry["fingers"] + 1) * PITCH_X
        widths[column] = max(chain_width, switch, 4 * PITCH_X)

    # the columns start one generator width in from the left edge: moved either way under the capacitor row,
    # the switch row lengthens some terminal's path along the node channel to its label
    _cells, generator_width = row_cells(NOL_ROW, 0, kit)
    x = generator_width + GAP
    origins = {}
    for column in COLUMNS:
        origins[column] = x
        x += widths[column] + GAP
    right = x - GAP
    # each chain's stages, every stage after the first fed by the one before; the last one's output rises to the switch
    rows = {}
    for column in COLUMNS:
        if chains[column]:
            source, scales, _target = chains[column]
            inputs = [source] + [f"{column}#{k}" for k in range(1, len(scales))]
            rows[column] = [(f"{column}#{k}", _stage_kind(scale), {"IN": inputs[k], "OUT": inputs[k + 1]})
                            for k, scale in enumerate(scales[:-1])]
            rows[column].append((f"{column}#{len(scales) - 1}", _stage_kind(scales[-1]), {"IN": inputs[-1]}))

    # the generator row at the bottom, turned so that its n-fets face the logic channel above it, and placed
    # under the chains where its phases reach them on the shortest tracks; the two straps on its left need 3 gaps
    channel = Channel(block, NOL_NETS, height + PITCH_Y)
    chain_drops = [drop for column, entries in rows.items() for drop in row_drops(entries, origins[column], channel.tracks, kit)]
    generator_x = _generator_x(channel, row_drops(NOL_ROW, 0, channel.tracks, kit), chain_drops, 3 * GAP, right)
    logic_row(block, channel, NOL_ROW, generator_x, 0, kit, mirror=True)

    # the chain row over the logic channel, each chain under its own switch, its rails and well the whole width
    logic_y = channel.top + PITCH_Y
    stages = {}
    for column, entries in rows.items():
        parts, _end = logic_row(block, channel, entries, origins[column], logic_y, kit)
        stages[column] = [parts[instance] for instance, _kind, _nets in entries]
    for y in (PITCH_Y, height - PITCH_Y):
        block.horizontal("met1", logic_y + y, RAIL_INSET, right + 2 * PITCH_X, width=BAR)
    low, high = well_span(logic_cell("inv1", kit))
    block.rect("nwell", -WELL_OVERHANG, logic_y + low, right + 2 * PITCH_X + WELL_OVERHANG, logic_y + high)

    # the generator's rails run on left of both rows and rise there to the chain row's
    supply = on_track(min(generator_x, origins[COLUMNS[0]]) - GAP)
    ground = supply - GAP
    for y in (PITCH_Y, height - PITCH_Y):
        block.horizontal("met1", y, ground - BAR_END, generator_x + RAIL_INSET + BAR_END, width=BAR)
    block.vertical("VDRV", supply, PITCH_Y, logic_y + height - PITCH_Y)
    block.vertical("VSS", ground, height - PITCH_Y, logic_y + PITCH_Y)
    for x, y in ((supply, PITCH_Y), (supply, logic_y + height - PITCH_Y), (ground, height - PITCH_Y), (ground, logic_y + PITCH_Y)):
        block.via(x, y, "met1", "met2")

    # switch row
    switch_y = logic_y + height + ROW_SPACE
    switches = {}
    tallest = 0
    for column in COLUMNS:
        if column.startswith("boost:"):
            continue
        design = switch_cell(record, column, widths[column] - 145, kit)
        switches[column] = block.add(design, origins[column], switch_y)
        tallest = max(tallest, max(box[3] for _layer, box in switches[column].pins.values()) - switch_y)
    block.horizontal("met1", switch_y + PITCH_Y, RAIL_INSET, right + 2 * PITCH_X, width=BAR)

    # what each switch sends up: its gate from the chain below, then D, S (and G, B) to a channel above
    plans = []
    for column, part in switches.items():
        entry = record["switches"][column]
        taken = set()
        if chains[column]:
            _layer, out = stages[column][-1].pin("OUT")
            gate_x = (out[0] + out[2]) // 2
            _layer, gate = part.pin("G")
            block.vertical(entry["gate"], gate_x, out[3], center_y(gate))
            block.via(gate_x, center_y(gate), "met1", "met2")
            taken |= {gate_x}
        pins = [("D", entry["nodes"][0]), ("S", entry["nodes"][1])]
        if not chains[column]:
            pins.append(("G", entry["gate"]))
        # a grounded source is also strapped onto the cell's own tap bar below it
        for pin, net in pins:
            if net == "VSS":
                _layer, bar = part.pin(pin)
                _layer, tap = part.pin("VSS")
                first = origins[column] + PITCH_X // 2
                block.rect("met1", first - BAR_END, center_y(tap), first + BAR_END, center_y(bar))
        tracks = _free_tracks(origins[column], widths[column], taken, len(pins))
        for (pin, net), x in zip(pins, tracks):
            _layer, box = part.pin(pin)
            plans.append((net, x, center_y(box), "met1"))
            if pin == "S" and entry["device"] == "pfet_01v8":
                _layer, well = part.pin("B")
                plans.append((net, x, center_y(well), "met1"))
    for column in COLUMNS:
        if column.startswith("boost:"):
            _layer, out = stages[column][-1].pin("OUT")
            plans.append((chains[column][2], (out[0] + out[2]) // 2, out[3], "met2"))

    # the node channel over the switch row, on wide tracks, then the gate channel over it
    nodes = Channel(block, NODES, switch_y + tallest + ROW_SPACE, wire=NODE_TRACK)
    gates = Channel(block, GATE_NETS, nodes.top + ROW_SPACE)
    for net, x, y, layer in plans:
        if net in GATE_NETS:
            gates.drop(net, x, y, layer)
        else:
            nodes.drop(net, x, y, layer, width=POWER)

    # the switch row's ground joins the logic row's at the right end and rises to its node track
    strap = on_track(right + PITCH_X)
    block.vertical("VSS", strap, logic_y + PITCH_Y, switch_y + PITCH_Y)
    block.via(strap, logic_y + PITCH_Y, "met1", "met2")
    nodes.drop("VSS", strap, switch_y + PITCH_Y, "met1")

    # flying capacitors: where each plate lands, so the bootstrap capacitors keep clear of the met4 straps
    flying = record["flying"]
    columns_per_array = array_columns(flying["units"])
    rows = math.ceil(flying["units"] / columns_per_array)
    if rows * columns_per_array != flying["units"]:
        raise RouteError(f"{flying['units']} units do not fill a whole array of {columns_per_array} columns")
    arrays, x = [], 0
    for name, (top, bottom_net) in FLYING.items():
        design = cells.mim_array(f"rp_{name.lower()}", rows, columns_per_array, flying["unit_w_um"], flying["unit_l_um"],
                                 tap=False, landing="met4", kit=kit)
        arrays.append((design, x, top, bottom_net))
        x += cell_width_of(design) + 4 * PITCH_X
    straps = [(x + (box[0] + box[2]) // 2, cells.LANDING) for design, x, _top, _bottom in arrays
              for box in (_pin_box(design, pin) for pin in ("TOP", "BOT"))]

    # the bootstrap capacitors over their own columns, on the gate channel
    boost_y = gates.top + ROW_SPACE
    side = record["bootstrap"]["side_um"]
    boost_parts, boost_top = {}, boost_y
    for name, switch in BOOST_CAPS.items():
        design = cells.mim_array(f"rp_{name.lower()}", 1, 1, side, side, tap=False, kit=kit)
        x = _clear_spot(design, origins[switch.name], straps)
        boost_parts[name] = (block.add(design, x, boost_y), switch.gate, switch.plate)
        boost_top = max(boost_top, boost_y + _top_of(design))
    for part, top, plate_net in boost_parts.values():
        _cap_drops(block, gates, part, top, plate_net)

    # flying capacitors above, each plate on a met4 strap down to its node track
    caps_y = boost_top + ROW_SPACE - _bottom_of(arrays[0][0])
    for design, x, top, bottom_net in arrays:
        part = block.add(design, x, caps_y)
        for pin, net in (("TOP", top), ("BOT", bottom_net)):
            _layer, box = part.pin(pin)
            nodes.strap(net, (box[0] + box[2]) // 2, box[3], box[2] - box[0])

    channel.finish()
    gates.finish()
    nodes.finish()

    # ports and the nets that the benches name, on metal in the top cell
    for net in ("VPH", "VO", "VSS", *BENCH_NETS):
        _label_track(block, gates if net in GATE_NETS else nodes, net)
    _label_track(block, channel, "CLK")
    top_rail = logic_y + height - PITCH_Y
    block.port("VDRV", "met1", (RAIL_INSET, top_rail - BAR // 2, right, top_rail + BAR // 2))
    return block.design


def _pin_box(design, name):
    for pin in design.pins.values():
        if pin.netname == name:
            return tuple(int(v) for v in np.sort(np.asarray(pin.xy), axis=0).ravel())
    raise RouteError(f"{design.name} has no pin {name}")


def _bottom_of(design):
    return min(np.asarray(xy)[:, 1].min() for _layer, xy in export.shapes(design))


def _top_of(design):
    return max(np.asarray(xy)[:, 1].max() for _layer, xy in export.shapes(design))


def _clear_spot(design, anchor, straps, reach=40):
    """The position nearest anchor, on the placement pitch, where the capacitor keeps clear of every met4 strap.

    straps: (x, width) of the straps that pass down beside the bootstrap row.
    """
    low, high = _x_extent(design)
    for step in range(reach + 1):
        for sign in (1, -1):
            x = anchor + sign * step * PITCH_X
            if all(x + high + SPACE_MET4 <= at - width // 2 or at + width // 2 + SPACE_MET4 <= x + low for at, width in straps):
                return x
    raise RouteError(f"no spot within {reach} pitches of x = {anchor} keeps the capacitor clear of the met4 straps")


def _generator_x(channel, generator, chains, low, high):
    """The generator row's left edge from low to high, on the placement pitch, that gives the phases the least
    track length in all, where no drop of the generator meets one of the chain row on its way to the channel.

    generator: (net, x) of the generator's drops from its own left edge; chains: (net, x) of the chain row's.
    """
    phases = {net for net, _x in chains}
    best = None
    for x0 in range(low, high + 1, PITCH_X):
        if any(_meets(channel, net, x0 + x, other, at) for net, x in generator for other, at in chains):
            continue
        length = 0
        for phase in phases:
            xs = [x0 + x for net, x in generator if net == phase] + [at for net, at in chains if net == phase]
            length += max(xs) - min(xs)
        if best is None or length < best[0]:
            best = (length, x0)
    if best is None:
        raise RouteError(f"no place for the generator row from x = {low} to {high} keeps its drops clear of the chains'")
    return best[1]


def _meets(channel, net, x, other, at):
    """Whether a drop of net that rises at x to its track meets a drop of other that comes down at at to its own."""
    if net == other:
        return 0 < abs(x - at) < 2 * PITCH_X
    return abs(x - at) < PITCH_X and channel.y(other) < channel.y(net) + PITCH_Y


def _x_extent(design):
    xs = [np.asarray(xy)[:, 0] for _layer, xy in export.shapes(design)]
    return min(x.min() for x in xs), max(x.max() for x in xs)


def _free_tracks(x0, width, taken, count):
    found = []
    x = on_track(x0 + PITCH_X // 2)
    while x < x0 + width - 145 and len(found) < count:
        if all(abs(x - other) >= PITCH_X for other in taken | set(found)):
            found.append(x)
        x += PITCH_X
    if len(found) < count:
        raise RouteError(f"a column at x = {x0} has room for {len(found)} of {count} wires")
    return found


def cell_width_of(design):
    return max(np.asarray(xy)[:, 0].max() for _layer, xy in export.shapes(design))


def _cap_drops(block, nodes, part, top, bottom_net):
    """Each plate's via stack already reaches met2; from there a met2 jog finds the nearest free track down."""
    for pin, net in (("TOP", top), ("BOT", bottom_net)):
        _layer, box = part.pin(pin)
        x, y = (box[0] + box[2]) // 2, center_y(box)
        for step in range(40):
            for sign in (1, -1):
                candidate = on_track(x) + sign * step * PITCH_X
                if not block.blocking(net, candidate, y, nodes.y(net)) and not nodes.crowded(net, candidate):
                    break
            else:
                continue
            break
        else:
            raise RouteError(f"no free track within 40 pitches of the {pin} pad for {net}")
        if candidate != x:
            block.horizontal("met2", y, min(x, candidate) - WIRE["met2"] // 2, max(x, candidate) + WIRE["met2"] // 2)
        nodes.drop(net, candidate, y, "met2")


def _label_track(block, channel, net):
    low, high = channel.spans[net]
    y = channel.y(net)
    half = WIRE["met3"] // 2
    block.port(net, "met3", (low - PAD_REACH, y - half, high + PAD_REACH, y + half))
