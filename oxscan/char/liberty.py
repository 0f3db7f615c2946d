"""Liberty writer and reader"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from oxscan import logic
from oxscan.netlist import PREFIX

TEMPLATE = "liberty.lib.j2"
PG_PINS = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
DELAY_KINDS = (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
               ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall"))
ENERGY_KINDS = (("rise_power", "rise"), ("fall_power", "fall"))
EDGES = ("rise", "fall")


class LibertyError(ValueError):
    """A Liberty file that cannot be read, or a value that it cannot hold, named in the message."""


def library_name(corner):
    return f"oxscan__{corner.name}"


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"{value!r} cannot go into a Liberty file")
    return f"{value:.6g}"


def row_text(values, scale):
    return ", ".join(number(value / scale) for value in values)


def cell_area(rules, cell):
    return cell.sites * rules.template("site_width") * rules.template("row_height")


def cell_context(rules, cell, result=None):
    """What the template needs of one cell; a cell without a result has no pins but its supplies."""
    context = {"name": cell.name, "full_name": f"{PREFIX}{cell.name}", "area": number(cell_area(rules, cell)),
               "inputs": [], "outputs": [], "leakage": [], "flop": cell.flop}
    if result is None:
        return context
    if cell.flop:
        context["constraint_slews"] = row_text(result.constraint_slews, NS)
        context["pulse_slews"] = row_text(result.pulse_slews, NS)
    context["slews"] = row_text(result.slews, NS)
    context["loads"] = row_text(result.loads, PF)
    watts = [value for _, value in result.leakage]
    context["mean_leakage"] = number(sum(watts) / len(watts) / PW)
    context["leakage"] = [(logic.condition(levels), number(value / PW)) for levels, value in result.leakage]
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        context["inputs"].append({"name": pin, "capacitance": number((rise + fall) / 2 / PF),
                                  "rise": number(rise / PF), "fall": number(fall / PF),
                                  "clock": bool(cell.flop) and pin == cell.flop.clocked_on,
                                  "timing": constraint_groups(cell, result, pin)})
    for output in cell.outputs:
        arcs = []
        for tables in result.arcs:
            if tables.output != output:
                continue
            arcs.append({
                "related": tables.pin,
                "sense": tables.sense,
                "kind": tables.kind,
                "tables": [(kind, [row_text(row, NS) for row in getattr(tables, source)[edge]])
                           for kind, source, edge in DELAY_KINDS if edge in tables.delay],
                "energy": [(kind, [row_text(row, PJ) for row in tables.energy[edge]])
                           for kind, edge in ENERGY_KINDS if edge in tables.energy],
            })
        context["outputs"].append({"name": output, "function": cell.functions[output], "arcs": arcs,
                                   "max_capacitance": number(result.loads[-1] / PF)})
    return context


def constraint_groups(cell, result, pin):
    """The setup and hold groups of a flip-flop's data pin, or the pulse width group of its clock."""
    groups = []
    for tables in result.constraints:
        if tables.pin == pin:
            groups.append({"related": tables.related, "kind": f"{tables.kind}_rising",
                           "template": f"constraint_{cell.name}",
                           "tables": [(f"{edge}_constraint", [row_text(row, NS) for row in tables.values[edge]])
                                      for edge in EDGES]})
    if cell.flop and pin == cell.flop.clocked_on:
        groups.append({"related": pin, "kind": "min_pulse_width", "template": f"pulse_{cell.name}",
                       "tables": [(f"{edge}_constraint", [row_text(result.pulses[edge], NS)]) for edge in EDGES]})
    return groups


def render(corner, cells, results, settings, rules, generator):
    """Liberty text of one corner: every cell of the list, with its results where it has them."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    contexts = [cell_context(rules, cell, results.get((cell.name, corner.name))) for cell in cells]
    thresholds = {key: number(value * 100) for key, value in settings.thresholds.items()}
    voltages = [(name, number(corner.vdd if kind in ("primary_power", "nwell") else 0.0)) for name, kind in PG_PINS]
    return environment.get_template(TEMPLATE).render(
        generator=generator, library=library_name(corner), corner=corner, thresholds=thresholds,
        max_transition=number(settings.slews[-1] / NS), voltages=voltages, pg_pins=PG_PINS,
        timed=[context for context in contexts if context["outputs"]], cells=contexts)


# reader

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)     # (name, args)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]
        if len(found) != 1:
            what = f"{kind} {name}" if name else kind
            raise LibertyError(f"{self.kind} {self.name} holds {len(found)} groups {what}, not one")
        return found[0]

    def get(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name} has no {key}")
        return self.attributes[key]

    def number(self, key):
        try:
            return float(self.get(key))
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} {self.get(key)!r} is not a number") from None

    def values(self, key="values"):
        """A complex attribute of quoted lists of numbers, as a 2-D array."""
        found = [args for name, args in self.complex if name == key]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name} holds {len(found)} {key}, not one")
        try:
            rows = [[float(word) for word in text.split(",")] for text in found[0]]
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} holds a value that is not a number") from None
        if len({len(row) for row in rows}) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {key} has rows of different lengths")
        return np.array(rows)


TOKENS = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"]+)', re.S)


def tokenize(text, source):
    tokens, at = [], 0
    while at < len(text):
        match = TOKENS.match(text, at)
        if not match:
            line = text.count("\n", 0, at) + 1
            raise LibertyError(f"{source}: unreadable text at line {line}")
        quoted, mark, word = match.groups()
        if quoted is not None:
            tokens.append(("text", quoted))
        elif mark:
            tokens.append(("mark", mark))
        elif word:
            tokens.append(("text", word))
        at = match.end()
    return tokens


def parse(text, source="Liberty"):
    """Parse a Liberty file into its library group."""
    tokens = tokenize(text, source)
    group, at = _group(tokens, 0, source)
    if at != len(tokens):
        raise LibertyError(f"{source}: text after the library group")
    if group.kind != "library":
        raise LibertyError(f"{source}: the top group is {group.kind}, not library")
    return group


def _expect(tokens, at, mark, source):
    if at >= len(tokens) or tokens[at] != ("mark", mark):
        found = tokens[at][1] if at < len(tokens) else "the end"
        raise LibertyError(f"{source}: expected {mark!r}, found {found!r}")
    return at + 1


def _arguments(tokens, at, source):
    at = _expect(tokens, at, "(", source)
    args = []
    while at < len(tokens) and tokens[at] != ("mark", ")"):
        kind, value = tokens[at]
        if kind == "text":
            args.append(value)
        elif value != ",":
            raise LibertyError(f"{source}: unexpected {value!r} in a list")
        at += 1
    return args, _expect(tokens, at, ")", source)


def _group(tokens, at, source):
    if at >= len(tokens) or tokens[at][0] != "text":
        raise LibertyError(f"{source}: expected a group name")
    kind = tokens[at][1]
    args, at = _arguments(tokens, at + 1, source)
    group = Group(kind, args)
    at = _expect(tokens, at, "{", source)
    while at < len(tokens) and tokens[at] != ("mark", "}"):
        if tokens[at][0] != "text":
            raise LibertyError(f"{source}: unexpected {tokens[at][1]!r} in {kind} {group.name}")
        name = tokens[at][1]
        if at + 1 < len(tokens) and tokens[at + 1] == ("mark", ":"):
            if at + 3 >= len(tokens) or tokens[at + 2][0] != "text" or tokens[at + 3] != ("mark", ";"):
                raise LibertyError(f"{source}: attribute {name} of {kind} {group.name} is garbled")
            group.attributes[name] = tokens[at + 2][1]
            at += 4
        elif at + 1 < len(tokens) and tokens[at + 1] == ("mark", "("):
            args, after = _arguments(tokens, at + 1, source)
            if after < len(tokens) and tokens[after] == ("mark", "{"):
                child, at = _group(tokens, at, source)
                group.groups.append(child)
            else:
                group.complex.append((name, args))
                at = _expect(tokens, after, ";", source)
        else:
            raise LibertyError(f"{source}: statement {name} of {kind} {group.name} is garbled")
    return group, _expect(tokens, at, "}", source)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as reason:
        raise LibertyError(f"Liberty file {path} cannot be read: {reason}") from None
    return parse(text, path.name)


# Index variables of the tables read here, with their unit
VARIABLES = {"input_net_transition": NS, "input_transition_time": NS, "total_output_net_capacitance": PF,
             "related_pin_transition": NS, "constrained_pin_transition": NS}
SLEW_LOAD = (("input_net_transition", "total_output_net_capacitance"),
             ("input_transition_time", "total_output_net_capacitance"))


def lookup(library, group):
    """({variable: index in s or F}, values in s or J) of a table group, by the variables of its template.

    A table of one variable holds its values as one row.
    """
    energy = group.kind.endswith("_power")
    template = library.one("power_lut_template" if energy else "lu_table_template", group.name)
    keys = sorted(key for key in template.attributes if key.startswith("variable_"))
    if keys not in (["variable_1"], ["variable_1", "variable_2"]):
        raise LibertyError(f"template {group.name} has variables {keys}, not one or two from variable_1")
    axes = {}
    for number, key in enumerate(keys, 1):
        variable = template.get(key)
        if variable not in VARIABLES:
            raise LibertyError(f"template {group.name} is indexed by {variable}, which is not read here")
        axes[variable] = template.values(f"index_{number}")[0] * VARIABLES[variable]
    values = group.values()
    sizes = [len(index) for index in axes.values()]
    if values.shape != (sizes[0] if len(sizes) == 2 else 1, sizes[-1]):
        raise LibertyError(f"{group.kind} ({group.name}) holds {values.shape[0]} x {values.shape[1]} values for a "
                           f"{' x '.join(str(size) for size in sizes)} template")
    return axes, values * (PJ if energy else NS)


def table(library, group):
    """(slews in s, loads in F, values in s or J) of a delay, slew or energy table group."""
    axes, values = lookup(library, group)
    if tuple(axes) not in SLEW_LOAD:
        raise LibertyError(f"{group.kind} ({group.name}) is indexed by {', '.join(axes)}, not by slew and load")
    slews, loads = axes.values()
    return slews, loads, values


def grid_index(index, value):
    """The position of value among a table's index entries, or None where it is no entry."""
    found = np.flatnonzero(np.isclose(index, value, rtol=1e-6, atol=0))
    return int(found[0]) if len(found) == 1 else None
