"""LEF writer and pin access"""

import klayout.db as db
import pytest

from oxscan import sizing, tech
from oxscan.views import lef
from oxscan.cells.template import new_layout
from oxscan.layout import GENERATORS
from oxscan.netlist import PREFIX
from oxscan.tech import RuleError

RULES = tech.load()
TABLE = sizing.load(rules=RULES)


def build(tmp_path, name):
    layout = new_layout()
    GENERATORS[name](layout, RULES, TABLE[name])
    path = tmp_path / f"{PREFIX}{name}.gds"
    layout.write(str(path))
    return layout, layout.cell(PREFIX + name), path


def um(value):
    return tech.to_dbu(value)


def pin_region(x0, y0, x1, y1):
    return db.Region(db.Box(um(x0), um(y0), um(x1), um(y1)))


def rails(width, rail_width):
    half = um(rail_width) // 2
    height = RULES.template_dbu("row_height")
    return db.Region([db.Box(0, -half, um(width), half), db.Box(0, height - half, um(width), height + half)])


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_pin_access_every_cell(tmp_path, name):
    layout, cell, _ = build(tmp_path, name)
    li1 = lef.layer_region(layout, cell, RULES.layer("li1"))
    met1 = lef.layer_region(layout, cell, RULES.layer("met1"))
    width = cell.bbox_per_layer(layout.find_layer(*RULES.layer("boundary"))).width()
    found = lef.labels(layout, cell, RULES.layer("li1_label"))
    signals = [*TABLE[name].inputs, *TABLE[name].outputs]
    assert sorted(found) == sorted(signals)
    for net in signals:
        points = lef.access_points(RULES, lef.touching(li1, found[net]), met1, width, RULES.template_dbu("row_height"))
        print(f"{name} {net}: {len(points)} access points")
        assert points, f"{name} pin {net} has no access point"


def test_pin_access_limits():
    met1 = rails(1.44, RULES.template("rail_width"))
    height = RULES.template_dbu("row_height")

    # footprint exactly on the grid point, then 5 nm short
    exact = pin_region(0.635, 1.58, 0.805, 1.75)
    assert lef.access_points(RULES, exact, met1, um(1.44), height) == [(um(0.72), um(1.665))]
    short = pin_region(0.640, 1.58, 0.805, 1.75)
    assert lef.access_points(RULES, short, met1, um(1.44), height) == []

    # pad on the track at 0.555 against a 0.60 rail, then a 0.61 rail
    pin = pin_region(0.635, 0.47, 0.805, 0.64)
    print("pad clearance at the rail limit")
    assert lef.access_points(RULES, pin, rails(1.44, 0.60), um(1.44), height) == [(um(0.72), um(0.555))]
    assert lef.access_points(RULES, pin, rails(1.44, 0.61), um(1.44), height) == []

    # cell met1 beside the pad, at the spacing and 5 nm inside it
    clear = met1 + pin_region(0.72 + 0.145 + 0.14, 0.3, 1.2, 0.8)
    close = met1 + pin_region(0.72 + 0.145 + 0.135, 0.3, 1.2, 0.8)
    assert lef.access_points(RULES, pin, clear, um(1.44), height)
    assert lef.access_points(RULES, pin, close, um(1.44), height) == []


def test_abstract_refuses_unreachable_pin(tmp_path):
    layout, cell, path = build(tmp_path, "inv_1")
    met1 = layout.find_layer(*RULES.layer("met1"))

    # cover every access point of A with met1 so no pad clears it
    cell.shapes(met1).insert(db.Box(0, um(1.0), cell.bbox().right, um(2.4)))
    layout.write(str(path))
    with pytest.raises(RuleError, match="pin A has no grid point"):
        lef.abstract(path, TABLE["inv_1"], RULES)


def test_abstract_matches_committed(tmp_path):
    for name in GENERATORS:
        _, _, path = build(tmp_path, name)
        text = lef.abstract(path, TABLE[name], RULES)
        committed = (tech.ROOT / "lef" / f"{PREFIX}{name}.lef").read_text()
        print(f"{name}: abstract against lef/")
        assert text in committed


def test_abstract_refuses_missing_layout(tmp_path):
    with pytest.raises(RuleError, match="cannot be read"):
        lef.abstract(tmp_path / "nothing.gds", TABLE["inv_1"], RULES)


def test_abstract_refuses_unknown_label(tmp_path):
    layout, cell, path = build(tmp_path, "inv_1")
    label = layout.find_layer(*RULES.layer("li1_label"))
    cell.shapes(label).insert(db.Text("Z", db.Trans(db.Point(um(1.2), um(2.035)))))
    layout.write(str(path))
    with pytest.raises(RuleError, match="no port"):
        lef.abstract(path, TABLE["inv_1"], RULES)


def test_abstract_refuses_missing_pin(tmp_path):
    layout, cell, path = build(tmp_path, "inv_1")
    label = layout.find_layer(*RULES.layer("li1_label"))
    for shape in list(cell.shapes(label).each()):
        if shape.text.string == "Y":
            cell.shapes(label).erase(shape)
    layout.write(str(path))
    with pytest.raises(RuleError, match="no labelled metal"):
        lef.abstract(path, TABLE["inv_1"], RULES)
