"""licon.15 on a drawn GDS: npc encloses each licon on poly by 0.1 um.

signoff's DRC does not check it: Magic writes npc itself round its poly contacts and has no rule on it, and the
kit's KLayout deck checks npc round poly licons only inside areaid.core (licon.6). The project draws no core
cells, so every licon on poly is held to it.
"""
from pathlib import Path

import klayout.db as kdb

from .tech import LAYERS, RULES

LICON, POLY, NPC = (LAYERS[name]["drawing"] for name in ("licon", "poly", "npc"))


class NpcError(ValueError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def check(path):
    """Licons on poly in the GDS's top cell, and the spots where npc encloses one by less than 0.1 um.

    Returns (count, spots), spots as (x, y) in um, the middle of each short edge or uncovered licon, in order.
    """
    path = Path(path)
    if not path.is_file():
        raise NpcError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise NpcError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NpcError(f"{path}: {len(tops)} top cells, where the check takes one")
    top = tops[0]
    marked = _region(layout, top, LICON) & _region(layout, top, POLY)
    npc = _region(layout, top, NPC)
    distance = round(RULES["npc_licon"] / 1000 / layout.dbu)
    spots = []
    for pair in npc.enclosing_check(marked, distance, False, kdb.Metrics.Euclidian).each():
        box = pair.second.bbox()
        spots.append(box.center())
    for polygon in (marked - npc).each():
        spots.append(polygon.bbox().center())
    spots = sorted({(point.x * layout.dbu, point.y * layout.dbu) for point in spots})
    return marked.count(), [(round(x, 4), round(y, 4)) for x, y in spots]
