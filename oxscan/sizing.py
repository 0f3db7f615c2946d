"""Sizing table"""

from dataclasses import dataclass, field
from pathlib import Path

from oxscan import logic, tech
from oxscan.pcells.mos import check_size, diff_length
from oxscan.tech import RuleError

SIZING_PATH = tech.ROOT / "cells" / "sizing.toml"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
BODY = {"n": "VNB", "p": "VPB"}
DEVICE_KEYS = {"name", "kind", "drain", "gate", "source", "body", "w", "l", "fingers"}


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    fingers: int


@dataclass
class CellSizing:
    name: str
    sites: int
    inputs: list
    outputs: list
    nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)
    flop: object = None     # Flop, for a cell that stores

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, *SUPPLIES]

    @property
    def data_inputs(self):
        """The inputs other than the clock."""
        return [pin for pin in self.inputs if not self.flop or pin != self.flop.clocked_on]


@dataclass(frozen=True)
class Flop:
    """A rising-edge flip-flop: its state IQ takes next_state on each rise of clocked_on, and IQN is its complement."""

    clocked_on: str
    next_state: str


STATE = ("IQ", "IQN")


def parse_cell(rules, name, entry, source):
    where = f"{source}: cell {name}"
    if not isinstance(entry, dict):
        raise RuleError(f"{where} is not a table")
    unknown = set(entry) - {"sites", "inputs", "outputs", "nets", "devices", "function", "flop"}
    if unknown:
        raise RuleError(f"{where} has unknown keys {sorted(unknown)}")
    sites = entry.get("sites")
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise RuleError(f"{where} needs a whole number of sites")
    lists = {}
    for key in ("inputs", "outputs", "nets"):
        value = entry.get(key, [])
        if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
            raise RuleError(f"{where}: {key} must be a list of net names")
        lists[key] = value
    # cells carry no well ties, so each must fit between two taps
    gap = tech.to_dbu(rules.template("tap_distance")) - tech.to_dbu(rules.template("tap_width"))
    if sites * tech.to_dbu(rules.template("site_width")) > gap:
        raise RuleError(f"{where}: {sites} sites are wider than the {gap / 1000:.2f} um between two taps "
                        f"(tap_distance), and the cells carry no well ties of their own")
    cell = CellSizing(name, sites, lists["inputs"], lists["outputs"], lists["nets"])
    known = set(cell.ports) | set(cell.nets)
    if len(known) != len(cell.ports) + len(cell.nets):
        raise RuleError(f"{where} names a net twice")
    cell.flop = parse_flop(where, entry.get("flop"), cell)
    cell.functions = parse_functions(where, entry.get("function", {}), cell)
    width = sites * tech.to_dbu(rules.template("site_width"))
    room = width - rules.kit_dbu("diff_spacing")
    for raw in entry.get("devices", []):
        if not isinstance(raw, dict) or set(raw) != DEVICE_KEYS:
            raise RuleError(f"{where}: a device must have exactly {sorted(DEVICE_KEYS)}")
        device = Device(**raw)
        for terminal in ("drain", "gate", "source", "body"):
            net = getattr(device, terminal)
            if net not in known:
                raise RuleError(f"{where}: device {device.name} {terminal} is on unknown net {net!r}")
        try:
            check_size(rules, device.kind, device.w, device.l, device.fingers)
        except RuleError as error:
            raise RuleError(f"{where}: device {device.name}: {error}") from None
        if device.body != BODY[device.kind]:
            raise RuleError(f"{where}: device {device.name} body must be {BODY[device.kind]}")
        length = diff_length(rules, tech.to_dbu(device.l), device.fingers)
        if length > room:
            raise RuleError(
                f"{where}: device {device.name} needs {length / 1000:.3f} um of diffusion in a "
                f"{sites}-site cell that holds {room / 1000:.3f} um (difftap.15a to the cell edge)")
        cell.devices.append(device)
    names = [device.name for device in cell.devices]
    if len(set(names)) != len(names):
        raise RuleError(f"{where} names a device twice")
    return cell


def parse_flop(where, flop, cell):
    """A flip-flop's clock and next state, or None for a cell that stores nothing."""
    if flop is None:
        return None
    if not isinstance(flop, dict) or set(flop) != {"clocked_on", "next_state"} or not all(
            isinstance(value, str) for value in flop.values()):
        raise RuleError(f"{where}: flop must be a table of exactly clocked_on and next_state, as text")
    if flop["clocked_on"] not in cell.inputs:
        raise RuleError(f"{where}: flop clocked_on {flop['clocked_on']!r} is not an input")
    try:
        named = logic.names(logic.parse(flop["next_state"]))
    except logic.FunctionError as error:
        raise RuleError(f"{where}: flop next_state: {error}") from None
    allowed = set(cell.inputs) | set(STATE)
    if named - allowed or flop["clocked_on"] in named:
        raise RuleError(f"{where}: flop next_state must name only inputs other than the clock, IQ and IQN, not "
                        f"{sorted(named - allowed | named & {flop['clocked_on']})}")
    return Flop(flop["clocked_on"], flop["next_state"])


def parse_functions(where, functions, cell):
    """Check that every output has a Liberty function of the inputs alone, or of IQ and IQN for a flip-flop."""
    if not isinstance(functions, dict) or not all(isinstance(text, str) for text in functions.values()):
        raise RuleError(f"{where}: function must be a table of output = \"expression\"")
    if set(functions) != set(cell.outputs):
        raise RuleError(f"{where}: function must give exactly the outputs {cell.outputs}, not {sorted(functions)}")
    for output, text in functions.items():
        try:
            unknown = logic.names(logic.parse(text)) - set(STATE if cell.flop else cell.inputs)
        except logic.FunctionError as error:
            raise RuleError(f"{where}: {error}") from None
        if unknown:
            allowed = "the state IQ and IQN" if cell.flop else "inputs"
            raise RuleError(f"{where}: function of {output} names {sorted(unknown)}, which are not {allowed}")
    return dict(functions)


def load(path=None, rules=None):
    path = Path(path) if path else SIZING_PATH
    rules = rules or tech.load()
    table = tech.read_toml(path, "sizing table")
    if not table:
        raise RuleError(f"sizing table {path} holds no cell")
    return {name: parse_cell(rules, name, entry, path.name) for name, entry in table.items()}
