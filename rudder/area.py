import math

from .kit import PITCH_X

# the pump's floor plan as rudder.layout.pump draws it, in um: three flying-capacitor arrays side by side over
# the switch row, the chain and generator rows under it, and C_bs over the gate channel; tests/test_pump_layout.py
# holds the drawn bounding box to this estimate, exactly where the arrays set the width and within 1.5% where
# the switch row does, since the generator's place under the chains can move the right edge
ARRAY_GAP = 1.0
ARRAY_SIDE = 1.625
BELOW_ARRAYS = 53.42
ROW_GAP = 2 * PITCH_X / 1000
ROW_EXTRA = 33.33
ARRAYS = 3


class AreaError(ValueError):
    pass


def array_columns(units):
    """Columns of a flying-capacitor array: the most that still leave it at least as tall as wide."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise AreaError(f"{units!r} capacitor units is not a positive whole number")
    return max(columns for columns in range(1, math.isqrt(units) + 1) if units % columns == 0)


def column_width(fingers, scales):
    """A switch's column in the logic and switch rows: its fingers, its chain's stages or four pitches."""
    pitch = PITCH_X / 1000
    chain = sum(pitch * (scale + 1) for scale in scales) + ROW_GAP * max(0, len(scales) - 1)
    return max(chain, (fingers + 1) * pitch if fingers else 0.0, 4 * pitch)


def footprint(units, unit, side, columns):
    """Bounding box (width, height, area in um and um²) of the pump.

    unit: the capacitor unit (w, l) in um; side: the C_bs side; columns: (fingers, chain scales) of every
    column of the switch row, a boost column with no fingers.
    """
    if side <= 0 or min(unit) <= 0:
        raise AreaError(f"a unit of {unit} um or a C_bs side of {side} um has no area")
    across = array_columns(units)
    rows = units // across
    arrays = ARRAYS * across * (unit[0] + ARRAY_GAP) + ARRAY_SIDE
    row = sum(column_width(fingers, scales) + ROW_GAP for fingers, scales in columns) + ROW_EXTRA
    width = max(arrays, row)
    height = BELOW_ARRAYS + side + rows * (unit[1] + ARRAY_GAP)
    return {"width_um": width, "height_um": height, "area_um2": width * height, "rows": rows, "columns": across,
            "limited_by": "arrays" if arrays >= row else "switch row"}
