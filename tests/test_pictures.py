"""Layout picture checks"""

import shutil
import struct
import subprocess
import zlib

import klayout.db as db
import pytest

from oxscan import layout, sizing, tech
from oxscan.views import pictures
from oxscan.netlist import PREFIX

# Row and cells without mux2_1, so that the same GDS also shows the failure on a missing cell
ROW_WITHOUT_MUX = [entry for entry in pictures.ROW if entry[0] != "mux2_1"]


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    names = [name for name in layout.GENERATORS if name != "mux2_1"]
    print(f"test: writing the GDS of {' '.join(names)} into {out}")
    layout.build(names, out)
    return out


@pytest.fixture(scope="module")
def row_gds(gds_dir, tmp_path_factory, rules):
    out = tmp_path_factory.mktemp("row") / "row.gds"
    pictures.build_row(gds_dir, out, ROW_WITHOUT_MUX, rules)
    return out


def placed(path, rules):
    """Instances of a row's top cell as (cell, transformation, boundary in row coordinates), left to right."""
    row = db.Layout()
    row.read(str(path))
    top = row.top_cell()
    boundary = row.find_layer(*rules.layer("boundary"))
    found = []
    for instance in top.each_inst():
        cell = row.cell(instance.cell_index)
        found.append((cell.name, instance.trans, cell.bbox(boundary).transformed(instance.trans)))
    return sorted(found, key=lambda entry: entry[2].left)


def tiny_png():
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    return (pictures.PNG_SIGNATURE + pictures.png_chunk(b"IHDR", header)
            + pictures.png_chunk(b"IDAT", zlib.compress(b"\0\0")) + pictures.png_chunk(b"IEND", b""))


# Test row

def test_row_holds_its_cells_in_order(row_gds, rules):
    names = [name for name, _, _ in placed(row_gds, rules)]
    print(f"test: row holds {' '.join(names)}")
    assert names == [PREFIX + name for name, _ in ROW_WITHOUT_MUX]


def test_row_cells_abut_on_the_site_grid(row_gds, rules):
    site = tech.to_dbu(rules.template("site_width"))
    boxes = [box for _, _, box in placed(row_gds, rules)]
    print(f"test: boundaries {' '.join(str(box) for box in boxes)}")
    assert boxes[0].left == 0
    for left, right in zip(boxes, boxes[1:]):
        assert left.right == right.left
    for box in boxes:
        assert box.left % site == 0 and box.width() % site == 0
        assert (box.bottom, box.top) == (0, rules.template_dbu("row_height"))


def test_row_keeps_its_taps_within_the_tap_distance(rules):
    table = sizing.load(rules=rules)
    site = tech.to_dbu(rules.template("site_width"))
    x, taps = 0, []
    for name, _ in pictures.ROW:
        if name == "tap":
            taps.append(x)
        x += table[name].sites * site
    gaps = [right - left for left, right in zip(taps, taps[1:])]
    print(f"test: taps at {taps} nm in a row of {x} nm")
    assert pictures.ROW[0][0] == pictures.ROW[-1][0] == "tap"
    assert max(gaps) <= rules.template_dbu("tap_distance")


@pytest.mark.parametrize("cell, pin, count", [("inv_1", "A", 2), ("edff_1", "D", 1)])
def test_flipped_cell_is_mirrored_about_its_vertical_axis(row_gds, gds_dir, rules, cell, pin, count):
    cell_layout = db.Layout()
    cell_layout.read(str(gds_dir / f"{PREFIX}{cell}.gds"))
    label = cell_layout.find_layer(*rules.layer("li1_label"))
    text = next(shape.text for shape in cell_layout.top_cell().shapes(label).each() if shape.text.string == pin)
    width = cell_layout.top_cell().bbox(cell_layout.find_layer(*rules.layer("boundary"))).width()

    found = [(trans, box) for name, trans, box in placed(row_gds, rules) if name == f"{PREFIX}{cell}"]
    flags = [flipped for name, flipped in ROW_WITHOUT_MUX if name == cell]
    assert len(found) == len(flags) == count
    assert any(flags)
    for (trans, box), flipped in zip(found, flags):
        moved = trans * db.Point(text.x, text.y)
        expected = box.left + (width - text.x if flipped else text.x)
        print(f"test: {cell} at {box.left} nm, flipped {flipped}, pin {pin} at x = {moved.x} nm")
        assert trans.is_mirror() == flipped
        assert moved.x == expected and moved.y == text.y


def test_missing_gds_fails_the_row_with_its_name(gds_dir, tmp_path, rules):
    with pytest.raises(pictures.PictureError, match="mux2_1") as error:
        pictures.build_row(gds_dir, tmp_path / "row.gds", pictures.ROW, rules)
    print(f"test: {error.value}")
    assert not (tmp_path / "row.gds").exists()


# Pictures

def test_row_picture_is_repeatable_and_small(row_gds, tmp_path, rules):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    width, height = pictures.draw(row_gds, first, pictures.ROW_PIXELS_PER_UM, rules)
    pictures.draw(row_gds, second, pictures.ROW_PIXELS_PER_UM, rules)
    size = first.stat().st_size
    print(f"test: row picture {width} x {height} px, {size} bytes")
    assert width > height
    assert first.read_bytes() == second.read_bytes()
    assert size <= pictures.SIZE_LIMIT


def test_klayout_draws_the_cells_and_names_the_missing_one(gds_dir, tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "the klayout program is not on the PATH"
    out = tmp_path / "pictures"
    result = subprocess.run([klayout, "-zz", "-r", str(tech.ROOT / "oxscan" / "views" / "pictures.py"),
                             "-rd", f"gds={gds_dir}", "-rd", f"out={out}"],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "mux2_1" in result.stderr

    for name in layout.GENERATORS:
        if name == "mux2_1":
            continue
        png = out / f"{PREFIX}{name}.png"
        comment = pictures.text_chunks(png)["Comment"]
        print(f"test: {png.name} {png.stat().st_size} bytes, Comment {comment!r}")
        gds = pictures.shown(gds_dir / png.with_suffix(".gds").name)
        assert comment == f"Generated by {pictures.COMMAND} from {gds}; do not edit"
        assert pictures.check_size(png) <= pictures.SIZE_LIMIT
    assert not (out / f"{pictures.ROW_NAME}.png").exists()


def test_styles_cover_every_layer(rules):
    missing = set(rules.table["layers"]) ^ set(pictures.STYLES)
    print(f"test: {len(pictures.STYLES)} layer styles, mismatched {sorted(missing)}")
    assert not missing


# PNG Comment chunk

def test_comment_follows_the_header_once(tmp_path):
    png = tmp_path / "tiny.png"
    png.write_bytes(tiny_png())
    pictures.set_comment(png, "first")
    pictures.set_comment(png, "Generated by test; do not edit")
    chunks = pictures.png_chunks(png.read_bytes())
    print(f"test: chunks {[kind.decode() for kind, _ in chunks]}")
    assert [kind for kind, _ in chunks] == [b"IHDR", b"tEXt", b"IDAT", b"IEND"]
    assert pictures.text_chunks(png) == {"Comment": "Generated by test; do not edit"}


def test_comment_chunk_has_a_valid_crc(tmp_path):
    png = tmp_path / "tiny.png"
    png.write_bytes(tiny_png())
    pictures.set_comment(png, "Generated by test; do not edit")
    data = png.read_bytes()
    at = len(pictures.PNG_SIGNATURE)
    length, = struct.unpack(">I", data[at:at + 4])
    at += 12 + length
    length, kind = struct.unpack(">I4s", data[at:at + 8])
    crc, = struct.unpack(">I", data[at + 8 + length:at + 12 + length])
    print(f"test: {kind.decode()} of {length} bytes, crc {crc:08x}")
    assert kind == b"tEXt" and crc == zlib.crc32(data[at + 4:at + 8 + length])


# Size limit

def test_size_at_the_limit_passes(tmp_path):
    png = tmp_path / "at.png"
    png.write_bytes(bytes(pictures.SIZE_LIMIT))
    print(f"test: {png.name} of {pictures.SIZE_LIMIT} bytes")
    assert pictures.check_size(png) == pictures.SIZE_LIMIT


def test_size_past_the_limit_fails_with_name_and_size(tmp_path):
    png = tmp_path / "past.png"
    png.write_bytes(bytes(pictures.SIZE_LIMIT + 1))
    with pytest.raises(pictures.PictureError, match=rf"past\.png is {pictures.SIZE_LIMIT + 1} bytes") as error:
        pictures.check_size(png)
    print(f"test: {error.value}")


def test_size_of_a_missing_file_fails_with_its_name(tmp_path):
    with pytest.raises(pictures.PictureError, match=r"gone\.png does not exist") as error:
        pictures.check_size(tmp_path / "gone.png")
    print(f"test: {error.value}")


def test_copy_refuses_every_picture_when_one_is_too_large(tmp_path):
    source, dest = tmp_path / "build", tmp_path / "doc"
    source.mkdir()
    (source / f"{PREFIX}tap.png").write_bytes(bytes(100))
    (source / f"{PREFIX}inv_1.png").write_bytes(bytes(pictures.SIZE_LIMIT + 1))
    with pytest.raises(pictures.PictureError, match="inv_1.png") as error:
        pictures.publish(source, dest)
    print(f"test: {error.value}")
    assert not dest.exists()


def test_committed_pictures_are_within_the_limit():
    found = sorted((tech.ROOT / "doc").rglob("*.png"))
    for png in found:
        size = pictures.check_size(png)
        print(f"test: {png.relative_to(tech.ROOT)} {size} bytes")
    print(f"test: {len(found)} pictures under doc/")
