"""Estimated wire capacitance of the nets inside the logic block."""

import math
import re
from pathlib import Path

# Metal 2 on its 0.46 um routing pitch with neighbours on both sides, over field, from the
# kit's nominal OpenRCX rules (libs.tech/openlane/rules.openrcx.sky130A.nom.calibre,
# "Metal 2 OVER 0" at 0.32 um spacing): 2 x 0.0742 + 0.0124 fF/um.
CAPACITANCE_PER_UM = 0.161

# placement utilisation of the logic block
UTILISATION = 0.5

# Routed length of a net in units of the block's side (the square root of its area): FIRST_LOAD
# for a net with one load, and GROWTH more for each step of the square root of its fanout, as a
# Steiner tree over its pins grows. Both cover the longest net of each fanout in seven trial
# routes of three sar_ctrl netlists with the kit's OpenROAD flow by 25 % or more.
FIRST_LOAD = 0.5
GROWTH = 0.9

# the column that the floorplan reserves for the logic under the comparator bank
COLUMN_WIDTH_UM = 24.0
COLUMN_HEIGHT_UM = 90.0


class WireEstimateError(ValueError):
    pass


def block_area(cell_area):
    if not cell_area > 0:
        raise WireEstimateError(f"cell area must be positive, got {cell_area!r}")
    return cell_area / UTILISATION


def wire_length_um(fanout, cell_area):
    if fanout < 0:
        raise WireEstimateError(f"fanout must not be negative, got {fanout!r}")
    side = math.sqrt(block_area(cell_area))
    if fanout == 0:
        return 0.0
    return side * (FIRST_LOAD + GROWTH * (math.sqrt(fanout) - 1))


def wire_capacitance_ff(fanout, cell_area):
    """Estimated wire capacitance to ground in fF of a net with the given number of loads."""
    return CAPACITANCE_PER_UM * wire_length_um(fanout, cell_area)


def column_height_um(cell_area):
    return block_area(cell_area) / COLUMN_WIDTH_UM


def read_cell_area(path, top):
    """Cell area in um2 of module top from the report of Yosys `stat -liberty`."""
    path = Path(path)
    if not path.is_file():
        raise WireEstimateError(f"cell area report not found: {path}")
    pattern = rf"Chip area for (?:top )?module '\\?{re.escape(top)}':\s*([0-9.eE+-]+)"
    found = re.findall(pattern, path.read_text())
    if not found:
        raise WireEstimateError(f"no cell area of module {top} in {path}")
    try:
        area = float(found[-1])
    except ValueError:
        raise WireEstimateError(f"unreadable cell area {found[-1]!r} in {path}") from None
    if not area > 0:
        raise WireEstimateError(f"cell area of module {top} in {path} is {area}")
    return area


def describe(cell_area):
    """Comment lines that state the rule and the block it was applied to."""
    return [
        f"wire estimate from tools/wire_estimate.py: {CAPACITANCE_PER_UM} fF/um x side x "
        f"({FIRST_LOAD} + {GROWTH} x (sqrt(fanout) - 1)), side = sqrt(block area)",
        f"block area {block_area(cell_area):.0f} um2 (side {math.sqrt(block_area(cell_area)):.1f} um): "
        f"{cell_area:.1f} um2 of cells at {UTILISATION:.0%} utilisation, "
        f"{column_height_um(cell_area):.1f} um of the {COLUMN_WIDTH_UM:g} um by "
        f"{COLUMN_HEIGHT_UM:g} um column",
    ]
