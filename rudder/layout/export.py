from pathlib import Path

import numpy as np
import klayout.db as kdb
import laygo2.object as lo
import laygo2.util.transform as tf

from .tech import LAYERS

DBU = 0.001


def _layer(layout, layer):
    name, purpose = layer
    try:
        number, datatype = LAYERS[name][purpose]
    except KeyError:
        raise ValueError(f"layer {name}.{purpose} has no gds number") from None
    return layout.layer(number, datatype)


def _box(xy):
    xy = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))


def shapes(design):
    """Every drawn rectangle of a laygo2 design as (layer, xy), virtual instances flattened."""
    found = []
    for rect in design.rects.values():
        found.append((tuple(rect.layer), _grown(rect)))
    for inst in design.virtual_instances.values():
        if inst.shape is not None and tuple(inst.shape) != (1, 1):
            raise ValueError(f"{inst.name}: arrayed virtual instances are not written; place each one")
        for element in inst.native_elements.values():
            if isinstance(element, lo.Rect):
                found.append((tuple(element.layer), inst.xy + _grown(element) @ tf.Mt(inst.transform).T))
    return found


def _grown(rect):
    xy = np.sort(rect.xy, axis=0)
    return xy + np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])


def write_gds(design, path, top=None):
    """Write one flat top cell; every design pin becomes a pin shape and a label on its metal."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(top or design.cellname)
    for layer, xy in shapes(design):
        cell.shapes(_layer(layout, layer)).insert(_box(xy))
    for pin in design.pins.values():
        metal = pin.layer[0]
        box = _box(pin.xy)
        cell.shapes(_layer(layout, (metal, "pin"))).insert(box)
        cell.shapes(_layer(layout, (metal, "drawing"))).insert(box)
        text = kdb.Text(pin.netname, kdb.Trans(box.center()))
        cell.shapes(_layer(layout, (metal, "label"))).insert(text)
    for text in design.texts.values():
        x, y = np.asarray(text.xy).ravel()[:2]
        cell.shapes(_layer(layout, tuple(text.layer))).insert(kdb.Text(text.text, kdb.Trans(int(x), int(y))))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def summary(design):
    """Bounding box in nm and shape count per layer, as the layout code sees them."""
    found = shapes(design)
    xy = np.array([point for _layer_name, box in found for point in box])
    counts = {}
    for layer, _box_xy in found:
        counts[layer[0]] = counts.get(layer[0], 0) + 1
    return {"bbox": (tuple(int(v) for v in xy.min(axis=0)), tuple(int(v) for v in xy.max(axis=0))), "shapes": counts}
