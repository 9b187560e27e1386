import re
from pathlib import Path

import numpy as np

from .. import oscnet
from ..kit import PITCH_X, PITCH_Y
from . import analog, export
from .analog import TRACK_WIRE
from .assemble import Block, RouteError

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
# column, bottom to top, right of a routing column of met4 verticals and the lockout's place
TOP = {
    "name": "relax_osc",
    "cells": {"xcmp": "osc_compare", "xtog": "osc_toggle"},
    "stack": ["timing", "xcmp", "xtog"],
    "lockout": "xlock",
    # the lockout's box until its layout exists, in um
    "lockout_size": (250.0, 250.0),
    # verticals from the blocks outward: ramp nearest, shortest and between VSS and rst, away from CLK and the trim
    "column": ["ramp", "VSS", "rst", "en", "VO"],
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


def relax_osc(record, kit="sky130A", plan=TOP, exposed=()):
    """The oscillator's top cell from its sizing record, with the lockout's place left open.

    exposed names inner nets to label as ports as well, for checking the top while the lockout is missing.
    """
    ports, cells, primitives = top_instances(oscnet.write(record, CELLS))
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

    # each block with its ports named by the top level's nets
    blocks = {}
    for instance, cell in plan["cells"].items():
        design, routes = analog.generate(PLANS[cell], kit=kit)
        blocks[instance] = (design, routes, dict(zip(routes["circuit"].ports, cells[instance][1])))
    timing = timing_plan(ports, cells, primitives, plan["timing"])
    design, routes = analog.generate(timing, kit=kit)
    blocks["timing"] = (design, routes, {net: net for net in routes["circuit"].ports})

    width, height = (round(size * 1000) for size in plan["lockout_size"])
    reach = {}
    for instance in plan["stack"]:
        for net in blocks[instance][2].values():
            reach.setdefault(net, []).append(instance)
    shared = [net for net, holders in reach.items() if len(holders) > 1]
    missing = sorted(set(shared) - set(plan["column"]))
    if missing:
        raise RouteError(f"{', '.join(missing)} join blocks of {plan['name']} but have no vertical in its column")
    column = [net for net in plan["column"] if net in shared]
    left_edge = PITCH_X * -(-width // PITCH_X) + 2 * PITCH_X
    right_edge = left_edge + (len(column) + 1) * COLUMN_PITCH
    xs = {net: right_edge - (k + 1) * COLUMN_PITCH for k, net in enumerate(column)}

    top = Block(plan["name"], kit)
    y = 0
    stubs = {}
    extent = {}
    for instance in plan["stack"]:
        design, routes, names = blocks[instance]
        (x0, y0), (x1, y1) = export.summary(design)["bbox"]
        dx, dy = right_edge + BLOCK_GAP - x0, y - y0
        top.add(design, dx, dy)
        extent[instance] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for port, net in names.items():
            layer, box = routes["ports"][port]
            if layer != "met3":
                raise RouteError(f"{instance} port {port} is on {layer}, not on a met3 track")
            track = (box[1] + box[3]) // 2 + dy
            start = xs[net] - COLUMN_WIRE // 2 if net in xs else left_edge
            top.horizontal("met3", track, start, box[0] + dx + TRACK_WIRE, width=TRACK_WIRE)
            if net in xs:
                top.via(xs[net], track, "met3", "met4", upright=("met4",))
            stubs.setdefault(net, []).append((start, track))
        y = y1 + dy + BLOCK_GAP

    # verticals, and a port on each top net
    for net, x in xs.items():
        ys = [track for _start, track in stubs[net]]
        top.vertical(net, x, min(ys) - COLUMN_WIRE, max(ys) + COLUMN_WIRE, layer="met4", width=COLUMN_WIRE)
    labelled = [*ports, *exposed]
    for net in labelled:
        if net in xs:
            ys = [track for _start, track in stubs[net]]
            top.port(net, "met4", (xs[net] - COLUMN_WIRE // 2, min(ys), xs[net] + COLUMN_WIRE // 2, min(ys) + COLUMN_WIRE))
        elif net in stubs:
            start, track = stubs[net][0]
            top.port(net, "met3", (start, track - TRACK_WIRE // 2, start + TRACK_WIRE, track + TRACK_WIRE // 2))
        elif net not in cells[plan["lockout"]][1]:
            raise RouteError(f"port {net} of {plan['name']} reaches no block")
    top_y = max(height, y - BLOCK_GAP)
    # the lockout's place holds only its box
    top.rect("boundary", 0, 0, width, height)
    extent["lockout"] = (0, 0, width, height)
    extent["column"] = (left_edge, 0, right_edge, top_y)
    return top.design, {"blocks": extent, "column": xs, "stubs": stubs, "ports": labelled}
