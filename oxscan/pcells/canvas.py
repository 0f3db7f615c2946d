"""Drawing canvas"""

import klayout.db as db

from oxscan.tech import DBU, RuleError


class Canvas:
    """A cell of a layout, drawn in database units on the rule table's layers."""

    def __init__(self, layout, cell, rules):
        self.layout = layout
        self.cell = cell
        self.rules = rules
        self._indexes = {}

    def index(self, name):
        if name not in self._indexes:
            layer, datatype = self.rules.layer(name)
            self._indexes[name] = self.layout.layer(layer, datatype)
        return self._indexes[name]

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise RuleError(f"empty {name} box ({x0}, {y0}, {x1}, {y1})")
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise RuleError(f"{name} box ({x0}, {y0}, {x1}, {y1}) is off the 5 nm grid (x.1b)")
        self.cell.shapes(self.index(name)).insert(db.Box(x0, y0, x1, y1))
        return db.Box(x0, y0, x1, y1)

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.index(name)))


def um(value_dbu):
    return value_dbu * DBU
