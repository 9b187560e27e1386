from pathlib import Path

import klayout.db as kdb

from .. import wiring as wiring_nets
from ..spice import SimulationError, capacitors, net_of
from .tech import LAYERS


class ReportError(ValueError):
    pass


def area_split(gds, top="tree_pump"):
    """Bounding box of the block, the capm area of its capacitors and the box that holds its transistors, in um2."""
    path = Path(gds)
    if not path.is_file():
        raise ReportError(f"no layout {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    if cell is None:
        raise ReportError(f"{path} has no cell {top}")
    um2 = layout.dbu ** 2

    def region(name):
        number, datatype = LAYERS[name]["drawing"]
        return kdb.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    box = cell.bbox()
    capm = region("capm")
    devices = region("diff") + region("tap") + region("poly")
    held = devices.bbox()
    return {"bbox_um": (box.width() * layout.dbu, box.height() * layout.dbu), "bbox_um2": box.area() * um2,
            "capm_um2": capm.area() * um2, "capm_units": capm.count(),
            "devices_um": (held.width() * layout.dbu, held.height() * layout.dbu), "devices_um2": held.area() * um2}


def wiring(extracted):
    """Capacitance on each net of an extracted netlist, in F, from its capacitor lines; net names in lower case.

    The pieces of a net in an rc extraction count as the net.
    """
    path = Path(extracted)
    try:
        text = path.read_text()
    except OSError:
        raise ReportError(f"no extracted netlist {path}") from None
    nets = {}
    try:
        for a, b, value in capacitors(text, str(path)):
            for net in {net_of(a), net_of(b)}:
                nets[net] = nets.get(net, 0.0) + value
    except SimulationError as problem:
        raise ReportError(str(problem)) from None
    if not nets:
        raise ReportError(f"{path} holds no capacitor")
    return dict(sorted(nets.items(), key=lambda item: -item[1]))


def driven(extracted, schematic):
    """Capacitance in F on each net that the schematic's drivers charge, from an extracted netlist, and their sum.

    A net's figure holds every capacitor on it; the sum holds a capacitor between two driven nets once. A
    driven net that the extraction does not name is refused.
    """
    try:
        names = wiring_nets.driven_nets(Path(schematic).read_text())
    except OSError:
        raise ReportError(f"no schematic {schematic}") from None
    except wiring_nets.WiringError as problem:
        raise ReportError(f"{schematic}: {problem}") from None
    if not names:
        raise ReportError(f"{schematic} has no driver that charges a net")
    nets = wiring(extracted)
    missing = sorted(names - set(nets))
    if missing:
        raise ReportError(f"{extracted} names no capacitor on the driven nets {', '.join(missing)}")
    total = sum(value for a, b, value in capacitors(Path(extracted).read_text())
                if {net_of(a), net_of(b)} & names)
    return {net: value for net, value in nets.items() if net in names}, total
