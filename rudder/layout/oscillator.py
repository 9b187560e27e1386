import re
from pathlib import Path

import numpy as np

from .. import oscnet
from ..kit import GRID, PITCH_X, PITCH_Y
from . import analog, export, lockout
from .analog import TRACK_WIRE
from .assemble import WIDE_SPACE, Block, RouteError

CELLS = Path(__file__).resolve().parents[2] / "cells"

# each row is tapped to one net and holds devices of one polarity, left to right; a row's channel lies over it
PLANS = {
    "osc_toggle": {
        "name": "osc_toggle",
        "schematic": CELLS / "osc_toggle.spice",
        "rows": [
            {"tap": "VSS", "devices": ["xenn", "xi3n", "xm1n", "xmin", "xmfn", "xm2n", "xs1n", "xqna", "xqnb", "xsfn",
                                       "xs2n", "xb1n", "xb2n"]},
            {"tap": "VO", "devices": ["xenp", "xi3p", "xm1p", "xmip", "xmfp", "xm2p", "xs1p", "xqpa", "xqpb", "xsfp",
                                      "xs2p", "xb1p", "xb2p"]},
        ],
        "labels": [],
    },
}

# the input pair's row is lowest, so that RAMP's track lies by the timing block under the comparator; the long
# starve and divider nfets take rows of their own, and the passives stand over the top channel, their segments
# sized so both resistors are one height
PLANS["osc_compare"] = {
    "name": "osc_compare",
    "schematic": CELLS / "osc_compare.spice",
    "rows": [
        {"tap": "VO", "devices": ["xtail", "xinr", "xinf", "xloada", "xloadb"]},
        {"tap": "VSS", "devices": ["xenn", "xclampd", "xclampo", "xloadd", "xloado", "xgain", "xsnap", "xfoot", "xi0n",
                                   "xi1n", "xi2n", "xd1n", "xd2n", "xd3n"]},
        {"tap": "VSS", "devices": ["xd1sa", "xd1sb", "xd3sa", "xd3sb"]},
        {"tap": "VSS", "devices": ["xdivn1", "xdivn2", "xdivn3"]},
        {"tap": "VO", "devices": ["xenp", "xdivsw", "xclear", "xhold", "xi0p", "xi1p", "xi2p", "xd1p", "xd2p", "xd2s",
                                  "xd3p"]},
    ],
    "passives": {"xdivh": {"kind": "xhigh_po", "span": 25.3}, "xdivl": {"kind": "xhigh_po", "span": 25.3},
                 "xdivc": {"kind": "mim"}},
    "labels": ["ref"],
}

# the top cell: the hand-drawn cells and a timing block generated from the record's ramp parts stand in one
# column, bottom to top, right of a routing column of met4 verticals, with the lockout left of the column
TOP = {
    "name": "relax_osc",
    "cells": {"xcmp": "osc_compare", "xtog": "osc_toggle"},
    "stack": ["timing", "xcmp", "xtog"],
    "lockout": "xlock",
    # verticals from the blocks outward: ramp nearest, shortest and between VSS and rst, away from CLK and the trim;
    # VPH, which only the lockout and the timing resistor take, is outermost
    "column": ["ramp", "VSS", "rst", "en", "VO", "VPH"],
    "timing": {
        "rows": "switches",
        # the timing resistor about as tall as the MIM arrays beside it
        "resistor_span": 6.25,
        # the ramp track on top, over VSS, so no trim line runs beside it
        "tracks": ["VPH", "bot0", "bot1", "bot2", "VSS", "ramp"],
    },
}
# between stacked blocks, and from the blocks to the routing column
BLOCK_GAP = 6 * PITCH_Y
COLUMN_PITCH = 2 * PITCH_X
COLUMN_WIRE = 400
# least distance between the centres of two met3 wires of different nets in the column
WIRE_PITCH = TRACK_WIRE + WIDE_SPACE
STACK_SEARCH = 200


def top_instances(text, name="relax_osc"):
    """The top subcircuit of the oscillator's netlist: its ports, cell instances {name: (cell, nets)} and the
    card of every primitive, in order."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise RouteError(f"the netlist holds no .subckt {name}")
    ports = match.group(1).split()
    cells, primitives = {}, []
    for line in match.group(2).splitlines():
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1] in oscnet.CELLS:
            cells[words[0]] = (positional[-1], positional[:-1])
        else:
            primitives.append(line)
    return ports, cells, primitives


def timing_plan(ports, cells, primitives, spec=TOP["timing"]):
    """The plan of the block that holds the top level's own devices: its switches in one row and its
    passives over it, each MIM group (xcb, xct0, ...) on one array."""
    used = set(ports) | {net for _cell, nets in cells.values() for net in nets}
    body = analog.parse(".subckt relax_timing " + " ".join(["X"]) + "\n" + "\n".join(primitives) + "\n.ends\n",
                        "the top level")
    outside = [net for net in body.nets if net in used and net != "X"]
    circuit = analog.Subcircuit("relax_timing", outside, body.devices, body.passives)
    passives = {}
    for passive in circuit.passives:
        if analog.RESISTOR.match(passive.model):
            passives[passive.name] = {"kind": "xhigh_po", "span": spec["resistor_span"]}
        else:
            group = re.sub(r"_?\d+$", "", passive.name)
            passives.setdefault(group, {"kind": "mim", "units": []})["units"].append(passive.name)
    return {"name": "relax_timing", "circuit": circuit,
            "rows": [{"tap": "VSS", "devices": [device.name for device in circuit.devices]}],
            "passives": passives, "tracks": spec["tracks"]}


def clashes(wires, stubs):
    """Pairs of a lockout wire and a block's stub, of different nets, that overlap in x on met3 closer than
    WIRE_PITCH apart; each wire is (net, y, x0, x1)."""
    found = []
    for wire in wires:
        for stub in stubs:
            if wire[0] != stub[0] and abs(wire[1] - stub[1]) < WIRE_PITCH and wire[2] < stub[3] and stub[2] < wire[3]:
                found.append((wire, stub))
    return found


def relax_osc(record, kit="sky130A", plan=TOP):
    """The oscillator's top cell from its sizing record, with the lockout left of its routing column."""
    text = oscnet.write(record, CELLS)
    ports, cells, primitives = top_instances(text)
    placed = [*plan["cells"], plan["lockout"]]
    unknown = sorted(set(placed) - set(cells))
    if unknown:
        raise RouteError(f"the plan of {plan['name']} places {', '.join(unknown)}, which its netlist lacks")
    left = sorted(set(cells) - set(placed))
    if left:
        raise RouteError(f"{plan['name']} holds {', '.join(left)}, which its plan does not place")
    for instance, cell in plan["cells"].items():
        if cells[instance][0] != cell:
            raise RouteError(f"{instance} is a {cells[instance][0]}, not the plan's {cell}")
    lock_cell, lock_nets = cells[plan["lockout"]]
    lock_names = dict(zip(top_instances(text, lock_cell)[0], lock_nets))

    # each block with its ports named by the top level's nets
    blocks = {}
    for instance, cell in plan["cells"].items():
        design, routes = analog.generate(PLANS[cell], kit=kit)
        blocks[instance] = (design, routes, dict(zip(routes["circuit"].ports, cells[instance][1])))
    timing = timing_plan(ports, cells, primitives, plan["timing"])
    design, routes = analog.generate(timing, kit=kit)
    blocks["timing"] = (design, routes, {net: net for net in routes["circuit"].ports})

    reach = {}
    for instance in plan["stack"]:
        for net in blocks[instance][2].values():
            reach.setdefault(net, []).append(instance)
    for net in lock_names.values():
        reach.setdefault(net, []).append("lockout")
    shared = [net for net, holders in reach.items() if len(holders) > 1]
    missing = sorted(set(shared) - set(plan["column"]))
    if missing:
        raise RouteError(f"{', '.join(missing)} join blocks of {plan['name']} but have no vertical in its column")
    column = [net for net in plan["column"] if net in shared]

    lock = lockout.light_lockout(kit)
    (_lx0, _ly0), (lock_width, lock_height) = export.summary(lock)["bbox"]
    left_edge = PITCH_X * -(-lock_width // PITCH_X) + 2 * PITCH_X
    right_edge = left_edge + (len(column) + 1) * COLUMN_PITCH
    xs = {net: right_edge - (k + 1) * COLUMN_PITCH for k, net in enumerate(column)}

    # the stack in its own height, and each port's stub to its vertical or out to the column's edge
    places, stubs = {}, []
    y = 0
    for instance in plan["stack"]:
        design, routes, names = blocks[instance]
        (x0, y0), (x1, y1) = export.summary(design)["bbox"]
        dx, dy = right_edge + BLOCK_GAP - x0, y - y0
        places[instance] = (dx, dy)
        for port, net in names.items():
            layer, box = routes["ports"][port]
            if layer != "met3":
                raise RouteError(f"{instance} port {port} is on {layer}, not on a met3 track")
            start = xs[net] - COLUMN_WIRE // 2 if net in xs else left_edge
            stubs.append((net, (box[1] + box[3]) // 2 + dy, start, box[0] + dx + TRACK_WIRE))
        y = y1 + dy + BLOCK_GAP
    stack_height = y - BLOCK_GAP

    # the lockout's ports along their met3 tracks, out of its right edge to their verticals
    wires = []
    absent = sorted(set(lock_names) - {pin.netname for pin in lock.pins.values()})
    if absent:
        raise RouteError(f"the lockout has no port {', '.join(absent)}")
    for pin in lock.pins.values():
        box = np.sort(np.asarray(pin.xy), axis=0).ravel()
        if pin.layer[0] != "met3":
            raise RouteError(f"the lockout's port {pin.netname} is on {pin.layer[0]}, not on met3")
        net = lock_names.get(pin.netname)
        if net is None:
            raise RouteError(f"the lockout's port {pin.netname} is not in its netlist's .subckt")
        start = int(max(box[0], box[2] - TRACK_WIRE))
        wires.append((net, int(box[1] + box[3]) // 2, start, xs[net] + COLUMN_WIRE // 2))

    # the lockout's ports lie in its upper part, so the stack's top starts level with the lockout's and steps
    # down until no stub runs beside a lockout wire
    highest = GRID * ((lock_height - stack_height) // GRID)
    for step in range(STACK_SEARCH):
        lift = highest - step * PITCH_Y
        if not clashes(wires, [(net, track + lift, x0, x1) for net, track, x0, x1 in stubs]):
            break
    else:
        raise RouteError(f"no height of the stack within {STACK_SEARCH} pitches clears the lockout's wires")
    base = min(0, lift)
    stubs = [(net, track + lift - base, x0, x1) for net, track, x0, x1 in stubs]
    wires = [(net, track - base, x0, x1) for net, track, x0, x1 in wires]

    top = Block(plan["name"], kit)
    top.add(lock, 0, -base)
    extent = {"lockout": (0, -base, lock_width, lock_height - base)}
    for instance in plan["stack"]:
        design = blocks[instance][0]
        dx, dy = places[instance]
        dy += lift - base
        (x0, y0), (x1, y1) = export.summary(design)["bbox"]
        top.add(design, dx, dy)
        extent[instance] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    for net, track, x0, x1 in [*stubs, *wires]:
        top.horizontal("met3", track, x0, x1, width=TRACK_WIRE)
        if net in xs:
            top.via(xs[net], track, "met3", "met4", upright=("met4",))

    # verticals, and a port on each top net
    heights = {}
    for net, track, _x0, _x1 in [*stubs, *wires]:
        heights.setdefault(net, []).append(track)
    for net, x in xs.items():
        top.vertical(net, x, min(heights[net]) - COLUMN_WIRE, max(heights[net]) + COLUMN_WIRE, layer="met4",
                     width=COLUMN_WIRE)
    for net in ports:
        if net in xs:
            low = min(heights[net])
            top.port(net, "met4", (xs[net] - COLUMN_WIRE // 2, low, xs[net] + COLUMN_WIRE // 2, low + COLUMN_WIRE))
        elif net in heights:
            _net, track, start, _end = next(stub for stub in stubs if stub[0] == net)
            top.port(net, "met3", (start, track - TRACK_WIRE // 2, start + TRACK_WIRE, track + TRACK_WIRE // 2))
        else:
            raise RouteError(f"port {net} of {plan['name']} reaches no block")
    top_y = max(box[3] for box in extent.values())
    extent["column"] = (left_edge, 0, right_edge, top_y)
    return top.design, {"blocks": extent, "column": xs, "stubs": stubs, "wires": wires, "ports": ports}
