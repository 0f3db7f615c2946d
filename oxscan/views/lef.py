"""LEF abstracts"""

import sys
from pathlib import Path

import klayout.db as db

from oxscan import sizing, tech
from oxscan.netlist import PREFIX
from oxscan.tech import RuleError

USE = {"VGND": "GROUND", "VNB": "GROUND", "VPWR": "POWER", "VPB": "POWER"}
METALS = [("li1", "li1_label"), ("met1", "met1_label"), ("met2", "met2_label")]


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise RuleError(f"shape {piece} is not Manhattan")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    return found


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def touching(region, points):
    picked = db.Region()
    for polygon in region.merged().each():
        if any(polygon.inside(point) or _on_edge(polygon, point) for point in points):
            picked.insert(polygon)
    return picked


def _on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


def access_points(rules, pin, met1, width, height):
    """Grid points where the kit's L1M1 via lands inside a pin and its met1 pad clears the cell's met1."""
    footprint_x, footprint_y = (tech.to_dbu(v) // 2 for v in rules.via_l1m1("li1"))
    pad_x, pad_y = (tech.to_dbu(v) // 2 for v in rules.via_l1m1("met1"))
    spacing = rules.kit_dbu("met1_spacing")
    x0, x_pitch = rules.template_dbu("pin_grid_x"), rules.template_dbu("li1_pitch")
    y0, y_pitch = rules.template_dbu("pin_grid_y"), rules.template_dbu("met1_pitch")
    points = []
    x = x0
    while x < width:
        y = y0
        while y < height:
            footprint = db.Region(db.Box(x - footprint_x, y - footprint_y, x + footprint_x, y + footprint_y))
            halo = db.Region(db.Box(x - pad_x - spacing, y - pad_y - spacing, x + pad_x + spacing, y + pad_y + spacing))
            if (footprint - pin).is_empty() and (halo & met1).is_empty():
                points.append((x, y))
            y += y_pitch
        x += x_pitch
    return points


def abstract(gds_path, cell_sizing, rules):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise RuleError(f"layout {gds_path} cannot be read: {error}") from None
    name = PREFIX + cell_sizing.name
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{gds_path} has no cell {name}")
    boundary = layer_region(layout, cell, rules.layer("boundary"))
    if boundary.is_empty():
        raise RuleError(f"{name} has no boundary on {rules.layer('boundary')}")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise RuleError(f"{name} boundary does not start at the origin")

    pins = {port: {} for port in cell_sizing.ports}
    obstructions = {}
    for metal, label_layer in METALS:
        region = layer_region(layout, cell, rules.layer(metal))
        claimed = db.Region()
        for net, points in labels(layout, cell, rules.layer(label_layer)).items():
            if net not in pins:
                raise RuleError(f"{name}: label {net!r} on {metal} is no port of the schematic")
            shapes = touching(region, points)
            if shapes.is_empty():
                raise RuleError(f"{name}: label {net!r} on {metal} touches no {metal} shape")
            pins[net][metal] = rectangles(shapes)
            claimed += shapes
        rest = region - claimed
        if not rest.is_empty():
            obstructions[metal] = rectangles(rest)
    missing = [net for net, layers in pins.items() if not layers and net not in ("VPB", "VNB")]
    if missing:
        raise RuleError(f"{name}: ports {missing} have no labelled metal")

    # signal pins reachable from met1 and met2
    met1 = layer_region(layout, cell, rules.layer("met1"))
    for net in (*cell_sizing.inputs, *cell_sizing.outputs):
        pin = db.Region([box for boxes in pins[net].values() for box in boxes])
        if not access_points(rules, pin, met1, size.width(), size.height()):
            raise RuleError(f"{name}: pin {net} has no grid point where the L1M1 via fits inside it "
                            f"with its met1 pad clear of the cell's met1 (pin access rule)")

    # body pins on the well layers, as routers expect them
    nwell = layer_region(layout, cell, rules.layer("nwell"))
    if "VPB" in pins:
        pins["VPB"]["nwell"] = rectangles(nwell)
    if "VNB" in pins:
        pins["VNB"]["pwell"] = rectangles(db.Region(size) - nwell)
    return write(name, size, pins, cell_sizing, obstructions, rules)


def _rect(box):
    return f"        RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f} ;"


def write(name, size, pins, cell_sizing, obstructions, rules):
    tap_cell = cell_sizing.name == "tap"
    lines = [
        f"MACRO {name}",
        "  CLASS CORE WELLTAP ;" if tap_cell else "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {size.width() / 1000:.3f} BY {size.height() / 1000:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {rules.template('site_name')} ;",
    ]
    for net in cell_sizing.ports:
        direction = ("INPUT" if net in cell_sizing.inputs else "OUTPUT" if net in cell_sizing.outputs else "INOUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {USE.get(net, 'SIGNAL')} ;"]
        if net in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, boxes in pins[net].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [_rect(box) for box in boxes]
        lines += ["    END", f"  END {net}"]
    if obstructions:
        lines.append("  OBS")
        for metal, boxes in obstructions.items():
            lines.append(f"      LAYER {metal} ;")
            lines += [_rect(box) for box in boxes]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def write_all(gds_dir=None, out=None, names=None):
    rules = tech.load()
    table = sizing.load(rules=rules)
    gds_dir = Path(gds_dir) if gds_dir else tech.ROOT / "build" / "gds"
    out = Path(out) if out else tech.ROOT / "build" / "lef"
    out.mkdir(parents=True, exist_ok=True)
    for name in names or table:
        text = abstract(gds_dir / f"{PREFIX}{name}.gds", table[name], rules)
        path = out / f"{PREFIX}{name}.lef"
        path.write_text(f"# Generated by oxscan.views.lef from the layout of {PREFIX}{name}; do not edit\n"
                        "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n" + text + "END LIBRARY\n")
        print(f"lef: wrote {path}")


if __name__ == "__main__":
    write_all(names=sys.argv[1:] or None)
