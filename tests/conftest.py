"""Shared test inputs"""

import copy
import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from oxscan import sizing, spice, tech
from oxscan.char import settings as char_settings
from oxscan.views import lef


@pytest.fixture(scope="session")
def rules():
    return tech.load()


@pytest.fixture(scope="session")
def settings():
    return char_settings.load()


@pytest.fixture(scope="session")
def corners():
    return spice.read_corners()


def report_means(path, section, width, column, before=None):
    """(L, mean in A) rows of one markdown table of a committed study report, whose first column is L in um."""
    text = Path(path).read_text()
    table = text.split(f"## {section}", 1)[1].split("##", 1)[0]
    if before:
        table = table.split(before, 1)[0]
    rows = []
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == width and re.fullmatch(r"[0-9.]+", cells[0]):
            rows.append((float(cells[0]), float(cells[column]) * 1e-12))
    return rows


def net_shape(cell, net):
    """The merged li1 polygon under a pin's label in a drawn RowCell."""
    label = next(shape.text for shape in cell.cell.shapes(cell.index("li1_label")).each() if shape.text.string == net)
    point = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
    return cell.region("li1").merged().interacting(point)


def connectivity(layout, cell):
    """Nets of the drawn cell through poly, licon, li1, mcon and met1."""
    rules = cell.rules
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.cell, []))
    layers = {name: l2n.make_layer(layout.layer(*rules.layer(name)), name)
              for name in ("poly", "licon", "li1", "mcon", "met1")}
    for lower, cut, upper in (("poly", "licon", "li1"), ("li1", "mcon", "met1")):
        l2n.connect(layers[lower])
        l2n.connect(layers[cut])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def label_points(layout, cell):
    return {net: points[0] for net, points in lef.labels(layout, cell.cell, cell.rules.layer("li1_label")).items()}


def probe(l2n, layers, layer, point):
    return l2n.probe_net(layers[layer], db.DPoint(point.x / 1000, point.y / 1000)).cluster_id


def channels(cell, zone):
    """Gate boxes on the n or p diffusion, left to right."""
    rules = cell.rules
    bottom, top = rules.template_dbu(f"{zone}diff_bottom"), rules.template_dbu(f"{zone}diff_top")
    found = (cell.region("poly") & cell.region("diff") & db.Region(db.Box(0, bottom, cell.width, top))).merged()
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: box.left)


# sizing entries changed for a test

def parsed_entry(rules, name, raw, change):
    """A cell parsed from a changed copy of its raw table entry, as the sizing table would read it."""
    entry = copy.deepcopy(raw)
    change(entry)
    return sizing.parse_cell(rules, name, entry, "test table")


def swap_gates(entry, names, first="D", second="Q"):
    """Swap two gate nets on the named devices of a raw table entry."""
    for device in entry["devices"]:
        if device["name"] in names:
            device["gate"] = {first: second, second: first}[device["gate"]]


def changed_cell(table, name, change):
    cell = copy.deepcopy(table[name])
    change(cell)
    return cell


def replace_device(cell, name, **values):
    cell.devices = [dataclasses.replace(device, **values) if device.name == name else device
                    for device in cell.devices]
