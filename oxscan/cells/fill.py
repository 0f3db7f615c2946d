"""Row fill"""

from oxscan.cells.template import RowCell


def draw(layout, rules, sizing):
    return RowCell(layout, rules, sizing.name, sizing.sites)
