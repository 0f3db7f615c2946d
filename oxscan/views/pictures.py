"""Layout pictures"""

import shutil
import struct
import sys
import zlib
from pathlib import Path

# klayout -r runs this file as a plain script, outside its package, so the repository goes on the path first.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db
import klayout.lay as lay

from oxscan import tech
from oxscan.layout import GENERATORS
from oxscan.netlist import PREFIX

COMMAND = "klayout -zz -r oxscan/views/pictures.py"
GDS_DIR = tech.ROOT / "build" / "gds"
OUT_DIR = tech.ROOT / "build" / "pictures"
DOC_DIR = tech.ROOT / "doc" / "cells" / "pictures"
SIZE_LIMIT = 200_000

# Test row, left to right, as (cell, flipped)
ROW_NAME = "test_row"
ROW = [
    ("tap", False),
    ("inv_1", False),
    ("mux2_1", False),
    ("fill_1", False),
    ("inv_1", True),
    ("fill_4", False),
    ("tap", False),
    ("sdff_1", False),
    ("tap", False),
    ("edff_1", True),
    ("tap", False),
    ("conb_1", False),
    ("inv_4", False),
    ("buf_2", True),
    ("nand2_1", False),
    ("tap", False),
]

# Picture scale and frame. The row is drawn at 75 px a um, because at 100 the row with edff_1 came to 251 kB, over
# the size limit.
CELL_PIXELS_PER_UM = 120
ROW_PIXELS_PER_UM = 75
MARGIN_UM = 0.3
RULER_PIXELS = 60
FONT_PIXELS = 14

# KLayout fill patterns
SOLID, HOLLOW, COARSE_DOTS = 0, 1, 3
LEFT_HATCH, LIGHT_LEFT_HATCH, RIGHT_HATCH, LIGHT_RIGHT_HATCH = 4, 5, 8, 9
CROSS_HATCH, LIGHT_CROSS_HATCH = 12, 13
VERTICAL_SPARSE = 35

# Colour, fill pattern and frame width per rule table layer. KLayout paints the last entry on top, so the list
# runs from the wells up to the cuts and labels, which must never be hidden.
STYLES = {
    "nwell": (0xb8a000, COARSE_DOTS, 1),
    "hvi": (0x808080, HOLLOW, 1),
    "hvntm": (0xa05ad8, VERTICAL_SPARSE, 1),
    "psdm": (0xd2691e, HOLLOW, 1),
    "nsdm": (0x2e8b57, HOLLOW, 1),
    "tap": (0x008b8b, LEFT_HATCH, 1),
    "diff": (0x00a550, LEFT_HATCH, 1),
    "poly": (0xe00000, CROSS_HATCH, 1),
    "npc": (0x6b8e23, HOLLOW, 1),
    "li1": (0x9966ff, RIGHT_HATCH, 1),
    "li1_pin": (0x7b2cbf, HOLLOW, 2),
    "met1": (0x4169e1, LIGHT_LEFT_HATCH, 1),
    "met1_pin": (0x1f4fd1, HOLLOW, 2),
    "met2": (0xda70d6, LIGHT_CROSS_HATCH, 1),
    "met2_pin": (0x9932cc, HOLLOW, 2),
    "met3": (0x20b2aa, LIGHT_RIGHT_HATCH, 1),
    "met3_pin": (0x008080, HOLLOW, 2),
    "met4": (0xb22222, LIGHT_LEFT_HATCH, 1),
    "met4_pin": (0x8b1a1a, HOLLOW, 2),
    "met5": (0xdaa520, LIGHT_CROSS_HATCH, 1),
    "met5_pin": (0xb8860b, HOLLOW, 2),
    "licon": (0x303030, SOLID, 1),
    "mcon": (0x1e3a8a, SOLID, 1),
    "via": (0xff8c00, SOLID, 1),
    "via2": (0x8b4513, SOLID, 1),
    "via3": (0x556b2f, SOLID, 1),
    "via4": (0x800000, SOLID, 1),
    "boundary": (0x000000, HOLLOW, 2),
    "pr_boundary": (0x404040, HOLLOW, 1),
    "nwell_label": (0x5c5c00, HOLLOW, 1),
    "pwell_label": (0x5c5c00, HOLLOW, 1),
    "li1_label": (0x8b0000, HOLLOW, 1),
    "met1_label": (0x000000, HOLLOW, 1),
    "met2_label": (0x6a0dad, HOLLOW, 1),
    "met3_label": (0x006060, HOLLOW, 1),
    "met4_label": (0x5c0000, HOLLOW, 1),
    "met5_label": (0x7a5c00, HOLLOW, 1),
}

VIEW_CONFIG = {
    "background-color": "#ffffff",
    "text-visible": "true",
    "text-font": "0",
    "default-font-size": str(FONT_PIXELS),
    "grid-visible": "true",
    "grid-style0": "invisible",
    "grid-style1": "invisible",
    "grid-style2": "invisible",
    "grid-show-ruler": "true",
}


class PictureError(ValueError):
    """A missing or unusable input or output, named in the message."""


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(tech.ROOT)) if path.is_relative_to(tech.ROOT) else str(path)


def gds_path(gds_dir, name):
    return Path(gds_dir) / f"{PREFIX}{name}.gds"


def require_gds(gds_dir, names):
    missing = sorted({name for name in names if not gds_path(gds_dir, name).is_file()})
    if missing:
        raise PictureError(f"no GDS for {', '.join(missing)} in {shown(gds_dir)}; run make gds")


# Test row

def read_cell(path, name):
    source = db.Layout()
    source.read(str(path))
    cell = source.cell(PREFIX + name)
    if cell is None:
        raise PictureError(f"{shown(path)} holds no cell {PREFIX}{name}")
    return source, cell


def boundary(layout, cell, rules):
    layer, datatype = rules.layer("boundary")
    index = layout.find_layer(layer, datatype)
    box = cell.bbox(index) if index is not None else db.Box()
    if box.empty():
        raise PictureError(f"{cell.name} has no shape on the boundary layer {layer}/{datatype}")
    return box


def build_row(gds_dir=GDS_DIR, out=None, row=ROW, rules=None):
    """Write the row's GDS from the cells' own GDS and return its placements as (cell, flipped, x, width) in dbu."""
    rules = rules or tech.load()
    out = Path(out) if out else OUT_DIR / f"{ROW_NAME}.gds"
    names = [name for name, _ in row]
    require_gds(gds_dir, names)
    site = tech.to_dbu(rules.template("site_width"))
    height = rules.template_dbu("row_height")

    # copy each cell in once
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(ROW_NAME)
    masters, boxes = {}, {}
    for name in dict.fromkeys(names):
        source, cell = read_cell(gds_path(gds_dir, name), name)
        if abs(source.dbu - tech.DBU) > 1e-12:
            raise PictureError(f"{cell.name} is drawn at {source.dbu} um per unit, not {tech.DBU}")
        box = boundary(source, cell, rules)
        if box.width() % site or box.height() != height:
            raise PictureError(f"{cell.name} boundary {box} is not a whole number of {site} nm sites by {height} nm")
        masters[name] = layout.create_cell(cell.name)
        masters[name].copy_tree(cell)
        boxes[name] = box

    # place the cells abutted, flipped ones mirrored about their vertical axis
    placements = []
    x = 0
    for name, flipped in row:
        box = boxes[name]
        if flipped:
            trans = db.Trans(db.Trans.M90, x + box.right, -box.bottom)
        else:
            trans = db.Trans(db.Trans.R0, x - box.left, -box.bottom)
        top.insert(db.CellInstArray(masters[name].cell_index(), trans))
        placements.append((name, flipped, x, box.width()))
        x += box.width()

    # write without a date stamp, so the same cells give the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), options)
    return placements


# PNG text chunks

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_chunks(data):
    if not data.startswith(PNG_SIGNATURE):
        raise PictureError("not a PNG file")
    chunks, at = [], len(PNG_SIGNATURE)
    while at < len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        chunks.append((kind, data[at + 8:at + 8 + length]))
        at += 12 + length
    return chunks


def png_chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def text_chunks(path):
    """The tEXt chunks of a PNG, keyword to text."""
    found = {}
    for kind, body in png_chunks(Path(path).read_bytes()):
        if kind == b"tEXt":
            keyword, _, text = body.partition(b"\0")
            found[keyword.decode("latin-1")] = text.decode("latin-1")
    return found


def set_comment(path, text):
    """Put a tEXt Comment right after IHDR, replacing any Comment already there."""
    path = Path(path)
    chunks = [(kind, body) for kind, body in png_chunks(path.read_bytes())
              if not (kind == b"tEXt" and body.startswith(b"Comment\0"))]
    if chunks[0][0] != b"IHDR":
        raise PictureError(f"{shown(path)} does not start with IHDR")
    chunks.insert(1, (b"tEXt", b"Comment\0" + text.encode("latin-1")))
    path.write_bytes(PNG_SIGNATURE + b"".join(png_chunk(kind, body) for kind, body in chunks))


# Drawing

def draw(gds, png, pixels_per_um, rules=None):
    rules = rules or tech.load()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    view.max_hier()

    # add one layer entry per rule table layer
    for name, (colour, pattern, width) in STYLES.items():
        layer, datatype = rules.layer(name)
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = width
        view.insert_layer(view.end_layers(), node)
    for key, value in VIEW_CONFIG.items():
        view.set_config(key, value)

    # frame the cell at a fixed scale, with room for the scale bar below it
    extent = view.cellview(0).layout().top_cell().dbbox().enlarged(MARGIN_UM)
    extent.bottom -= RULER_PIXELS / pixels_per_um
    width = round(extent.width() * pixels_per_um)
    height = round(extent.height() * pixels_per_um)
    centre = extent.center()
    target = db.DBox(centre.x - width / pixels_per_um / 2, centre.y - height / pixels_per_um / 2,
                     centre.x + width / pixels_per_um / 2, centre.y + height / pixels_per_um / 2)

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, target, False)
    set_comment(png, f"Generated by {COMMAND} from {shown(gds)}; do not edit")
    print(f"pictures: wrote {shown(png)} ({width} x {height} px, {png.stat().st_size} bytes)", flush=True)
    return width, height


def picture_path(out_dir, name):
    return Path(out_dir) / (f"{name}.png" if name == ROW_NAME else f"{PREFIX}{name}.png")


def draw_all(gds_dir=GDS_DIR, out_dir=OUT_DIR):
    """Draw every generated cell and the test row, and return the errors met on the way."""
    rules = tech.load()
    gds_dir, out_dir = Path(gds_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    errors = []

    # clear the last run's output, so a failed picture leaves none behind
    row_gds = out_dir / f"{ROW_NAME}.gds"
    for old in [*out_dir.glob("*.png"), row_gds]:
        old.unlink(missing_ok=True)

    # draw each cell
    for name in GENERATORS:
        gds = gds_path(gds_dir, name)
        if not gds.is_file():
            errors.append(f"no GDS for {name} in {shown(gds_dir)}; run make gds")
            continue
        draw(gds, picture_path(out_dir, name), CELL_PIXELS_PER_UM, rules)

    # build and draw the test row
    try:
        placements = build_row(gds_dir, row_gds, ROW, rules)
    except PictureError as error:
        errors.append(f"test row: {error}")
    else:
        order = " ".join(f"{name}{' (flipped)' if flipped else ''}" for name, flipped, _, _ in placements)
        print(f"pictures: built {shown(row_gds)} from {order}", flush=True)
        draw(row_gds, picture_path(out_dir, ROW_NAME), ROW_PIXELS_PER_UM, rules)
    return errors


# Copy for the documents

def check_size(path, limit=SIZE_LIMIT):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{shown(path)} does not exist")
    size = path.stat().st_size
    if size > limit:
        raise PictureError(f"{shown(path)} is {size} bytes, over the {limit} byte limit for a committed picture")
    return size


def publish(source_dir=OUT_DIR, dest_dir=DOC_DIR, names=None):
    """Copy pictures into the documents, refusing all of them if any one is too large."""
    source_dir, dest_dir = Path(source_dir), Path(dest_dir)
    if names:
        pictures = [picture_path(source_dir, name) for name in names]
    else:
        pictures = sorted(source_dir.glob("*.png"))
    if not pictures:
        raise PictureError(f"no pictures in {shown(source_dir)}; run make pictures")
    for picture in pictures:
        check_size(picture)
    dest_dir.mkdir(parents=True, exist_ok=True)
    for picture in pictures:
        shutil.copyfile(picture, dest_dir / picture.name)
        print(f"pictures: copied {shown(picture)} to {shown(dest_dir / picture.name)}", flush=True)


def main(arguments, options):
    try:
        if arguments[:1] == ["publish"]:
            source, dest, *names = arguments[1:] if len(arguments) >= 3 else (OUT_DIR, DOC_DIR)
            publish(source, dest, names)
            return 0
        errors = draw_all(options.get("gds") or GDS_DIR, options.get("out") or OUT_DIR)
    except (PictureError, tech.RuleError, OSError) as error:
        errors = [str(error)]
    for error in errors:
        print(f"pictures: error: {error}", file=sys.stderr, flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    # klayout hands each -rd name=value to the script as a global. It also exits with status 0 on a SystemExit
    # that carries a message, so errors are printed here and only a number is passed to sys.exit.
    sys.exit(main(sys.argv[1:], {key: globals().get(key) for key in ("gds", "out")}))
