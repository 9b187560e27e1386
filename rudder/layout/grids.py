import numpy as np
import laygo2.object as lo
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from ..kit import PITCH_X, PITCH_Y
from .tech import RULES as R
from .templates import TEMPLATES

# track pitch, offset and wire width in nm: met1 0.34 across, met2 0.46 along, met3 0.68, met4 0.92
TRACKS = {"met1": (PITCH_Y, 0, R["met1_width"]), "met2": (PITCH_X, PITCH_X // 2, R["met2_width"]),
          "met3": (2 * PITCH_Y, 0, R["met3_width"]), "met4": (2 * PITCH_X, PITCH_X // 2, R["met4_width"])}


def _axis(name, layer):
    pitch, offset, _width = TRACKS[layer]
    return OneDimGrid(name=name, scope=[0, pitch], elements=[offset])


def placement():
    """Devices and taps snap to the poly pitch across and the met1 pitch up."""
    return PlacementGrid(name="place", vgrid=OneDimGrid(name="px", scope=[0, PITCH_X], elements=[0]),
                         hgrid=OneDimGrid(name="py", scope=[0, PITCH_Y], elements=[0]))


def fine_placement():
    """MIM arrays place on the manufacturing grid."""
    return PlacementGrid(name="place_fine", vgrid=OneDimGrid(name="fx", scope=[0, 5], elements=[0]),
                         hgrid=OneDimGrid(name="fy", scope=[0, 5], elements=[0]))


def routing(vertical, horizontal):
    """A routing grid of vertical tracks on one metal and horizontal tracks on the next."""
    low, high = sorted((vertical, horizontal), key=["li", "met1", "met2", "met3", "met4"].index)
    via = TEMPLATES["via"]
    stack = {"bottom": low, "top": high}

    class Via:
        def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
            return via.generate(name=name, transform=transform, params=params or stack)

    vwidth, hwidth = TRACKS[vertical][2], TRACKS[horizontal][2]
    layer = lambda metal, purpose: CircularMapping(elements=[[metal, purpose]], dtype=object)
    return RoutingGrid(
        name=f"route_{vertical}_{horizontal}",
        vgrid=_axis("x", vertical), hgrid=_axis("y", horizontal),
        vwidth=CircularMapping(elements=[vwidth]), hwidth=CircularMapping(elements=[hwidth]),
        vextension=CircularMapping(elements=[vwidth // 2]), hextension=CircularMapping(elements=[hwidth // 2]),
        vlayer=layer(vertical, "drawing"), hlayer=layer(horizontal, "drawing"),
        pin_vlayer=layer(vertical, "pin"), pin_hlayer=layer(horizontal, "pin"),
        viamap=CircularMappingArray(elements=np.array([[Via()]]), dtype=object),
        primary_grid="vertical",
    )
