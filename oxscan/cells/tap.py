"""Well tap"""

from oxscan.cells.template import RowCell
from oxscan.pcells import tap


def draw(layout, rules, sizing):
    cell = RowCell(layout, rules, sizing.name, sizing.sites)
    half = rules.template_dbu("tap_half_height")

    # taps centred on the rail lines; the template's bands carry their implants
    tap(cell, "p", (0, -half, cell.width, half), implant=False)
    tap(cell, "n", (0, cell.height - half, cell.width, cell.height + half), implant=False)
    return cell
