# Placement description: reading and checking

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class DescriptionError(Exception):
    """A placement description that cannot be compiled; names the file, line and field."""

    def __init__(self, path, line, field_name, message):
        self.path, self.line, self.field = path, line, field_name
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {field_name}: {message}")


@dataclass
class Unit:
    name: str
    device: str
    w: float
    l: float


@dataclass
class Group:
    name: str
    primitive: str
    unit: Unit
    count: int
    place: tuple
    extra: dict
    line: int


@dataclass
class Top:
    name: str
    join: dict


@dataclass
class Description:
    path: Path
    name: str
    ports: list
    groups: list
    nets: dict
    tops: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    lines: object = None


HEADER = re.compile(r"^\s*(\[\[?)\s*([A-Za-z0-9_.\-\"]+)\s*\]\]?\s*(#.*)?$")
KEY = re.compile(r"^\s*([A-Za-z0-9_\-]+|\"[^\"]*\")\s*=")


class Lines:
    """Line numbers of the tables and keys of a TOML text, for error messages."""

    def __init__(self, text):
        self.tables = {}
        self.keys = {}
        counts = {}
        table = ""
        for number, line in enumerate(text.splitlines(), start=1):
            header = HEADER.match(line)
            if header:
                name = header.group(2).replace('"', "")
                if header.group(1) == "[[":
                    index = counts.get(name, 0)
                    counts[name] = index + 1
                    table = f"{name}[{index}]"
                else:
                    table = name
                self.tables.setdefault(table, number)
                continue
            key = KEY.match(line)
            if key:
                self.keys.setdefault((table, key.group(1).replace('"', "")), number)

    def table(self, name):
        return self.tables.get(name, 0)

    def key(self, table, name):
        return self.keys.get((table, name), self.table(table))


def load(path, primitives):
    """Read and check a placement description; primitives maps a name to its Primitive."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DescriptionError(path, 0, "file", f"cannot be read: {error.strerror}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        match = re.search(r"line (\d+)", str(error))
        raise DescriptionError(path, int(match.group(1)) if match else 0, "file",
                               f"is not TOML: {error}") from error
    lines = Lines(text)

    def fail(table, name, message, line=None):
        raise DescriptionError(path, line if line is not None else lines.key(table, name), name, message)

    def require(table, values, name, kind):
        if name not in values:
            fail(table, name, f"missing field in [{table.split('[')[0]}]", lines.table(table))
        value = values[name]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            fail(table, name, f"must be a {kind.__name__}, not {value!r}")
        return value

    known = {"block", "top", "units", "group", "nets", "routing"}
    for key in data:
        if key not in known:
            fail(key, key, f"unknown table; expected one of {', '.join(sorted(known))}", lines.table(key))

    # block
    block = data.get("block")
    if not isinstance(block, dict):
        fail("block", "block", "missing table [block]", 0)
    name = require("block", block, "name", str)
    ports = require("block", block, "ports", list)
    if not ports or not all(isinstance(port, str) and port for port in ports) or len(set(ports)) != len(ports):
        fail("block", "ports", "must be a list of distinct port names")

    # units
    units = {}
    for unit_name, values in data.get("units", {}).items():
        table = f"units.{unit_name}"
        if not isinstance(values, dict):
            fail(table, unit_name, "must be a table", lines.table("units"))
        units[unit_name] = Unit(unit_name, require(table, values, "device", str),
                                require(table, values, "w", float), require(table, values, "l", float))

    # groups
    groups = []
    tiles = {}
    raw_groups = data.get("group", [])
    if not isinstance(raw_groups, list) or not raw_groups:
        fail("group", "group", "the description holds no [[group]]", 0)
    for index, values in enumerate(raw_groups):
        table = f"group[{index}]"
        group_name = require(table, values, "name", str)
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", group_name):
            fail(table, "name", f"{group_name!r} must be letters and digits, starting with a letter")
        if any(group.name == group_name for group in groups):
            fail(table, "name", f"group {group_name} is named twice")
        primitive = require(table, values, "primitive", str)
        if primitive not in primitives:
            fail(table, "primitive", f"unknown primitive {primitive!r}; known: {', '.join(sorted(primitives))}")
        unit_name = require(table, values, "unit", str)
        if unit_name not in units:
            fail(table, "unit", f"unknown unit {unit_name!r}; define it under [units.{unit_name}]")
        count = require(table, values, "count", int)
        if count < 1:
            fail(table, "count", f"must be at least 1, not {count}")
        place = require(table, values, "place", list)
        if len(place) != 2 or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in place):
            fail(table, "place", f"must be [column, row] of whole numbers from 0, not {place!r}")
        place = tuple(place)
        if place in tiles:
            fail(table, "place", f"tile {list(place)} already holds group {tiles[place]}")
        tiles[place] = group_name
        extra = {key: value for key, value in values.items()
                 if key not in ("name", "primitive", "unit", "count", "place")}
        allowed = primitives[primitive].extra
        for key in extra:
            if key not in allowed:
                fail(table, key, f"not a field of primitive {primitive}")
        groups.append(Group(group_name, primitive, units[unit_name], count, place, extra,
                            lines.table(table)))

    # nets
    nets = data.get("nets")
    if not isinstance(nets, dict) or not nets:
        fail("nets", "nets", "missing table [nets]", 0)
    clean = {}
    for net, pins in nets.items():
        if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
            fail("nets", net, "must be a list of \"group.PORT\" names")
        for pin in pins:
            if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9_]+", pin):
                fail("nets", net, f"{pin!r} is not a \"group.PORT\" name")
        if len(set(pins)) != len(pins):
            fail("nets", net, "names a pin twice")
        clean[net] = list(pins)
    nets = clean

    # tops
    tops = []
    for index, values in enumerate(data.get("top", [])):
        table = f"top[{index}]"
        top_name = require(table, values, "name", str)
        join = require(table, values, "join", dict)
        for source, target in join.items():
            if source not in ports or target not in ports or source == target:
                fail(table, "join", f"{source} = {target!r} must join two different ports of {name}")
        tops.append(Top(top_name, dict(join)))

    # routing widths
    widths = {}
    routing = data.get("routing", {})
    for key, value in routing.get("width", {}).items():
        if key not in nets:
            fail("routing", "width", f"{key} is not a net")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            fail("routing", "width", f"{key} = {value!r} is not a width in um")
        widths[key] = float(value)

    return Description(path, name, list(ports), groups, nets, tops, widths, lines)


def check_nets(description, ports_of):
    """Every pin names a real port, every port is on one net, every net has two pins or is a port."""
    path, lines = description.path, description.lines
    groups = {group.name: group for group in description.groups}
    seen = {}
    for net, pins in description.nets.items():
        line = lines.key("nets", net)
        for pin in pins:
            group_name, port = pin.split(".", 1)
            if group_name not in groups:
                raise DescriptionError(path, line, net, f"{pin}: no group {group_name}")
            if port not in ports_of[group_name]:
                raise DescriptionError(path, line, net, f"{pin}: unknown port {port} of {group_name} "
                                       f"({groups[group_name].primitive}: {' '.join(ports_of[group_name])})")
            if pin in seen:
                raise DescriptionError(path, line, net, f"{pin} is already on net {seen[pin]}")
            seen[pin] = net
        if len(pins) + (net in description.ports) < 2:
            raise DescriptionError(path, line, net, "a net with one pin connects nothing")
    for group in description.groups:
        for port in ports_of[group.name]:
            if f"{group.name}.{port}" not in seen:
                raise DescriptionError(path, group.line, group.name, f"port {port} is on no net")
    for port in description.ports:
        if port not in description.nets:
            raise DescriptionError(path, lines.key("block", "ports"), "ports", f"block port {port} has no net")
    return seen
