"""The committed library as a reference: the figures of each cell that the searches start from."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .runs import CharError

CONSTRAINT_GROUPS = {"setup_rising": "fall_constraint", "hold_rising": "fall_constraint",
                     "setup_falling": "rise_constraint", "hold_falling": "rise_constraint"}
_TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


@dataclass
class Group:
    name: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, name, arg=None):
        return [g for g in self.groups if g.name == name and (arg is None or g.args[:1] == [arg])]


def _tokens(text, path):
    out, line, at = [], 1, 0
    while at < len(text):
        match = _TOKEN.match(text, at)
        if match is None:
            raise CharError(f"{path}:{line}: unreadable text {text[at:at + 20]!r}")
        token = match.group()
        if not (token.isspace() or token.startswith("/*") or token == "\\\n"):
            out.append((token.strip('"'), line))
        line += token.count("\n")
        at = match.end()
    return out


def parse(text, path="<liberty>"):
    """Liberty groups and attributes; a statement out of place raises CharError naming its line."""
    tokens = _tokens(text, path)
    at = 0

    def take(expected=None):
        nonlocal at
        if at >= len(tokens):
            raise CharError(f"{path}: ends inside a group")
        token, line = tokens[at]
        if expected is not None and token != expected:
            raise CharError(f"{path}:{line}: {expected!r} expected, found {token!r}")
        at += 1
        return token, line

    def arguments():
        """The values up to a ')', after its '('."""
        args = []
        while True:
            token, _ = take()
            if token == ")":
                return args
            if token != ",":
                args.append(token)

    def body(group):
        while True:
            name, line = take()
            if name == "}":
                return
            if name in "(){}:;,":
                raise CharError(f"{path}:{line}: a name expected, found {name!r}")
            mark, _ = take()
            if mark == ":":
                value, _ = take()
                take(";")
                group.attributes[name] = value
                continue
            if mark != "(":
                raise CharError(f"{path}:{line}: ':' or '(' expected after {name!r}")
            args = arguments()
            after, _ = take()
            if after == ";":
                group.attributes[name] = args
            elif after == "{":
                child = Group(name, args, line)
                body(child)
                group.groups.append(child)
            else:
                raise CharError(f"{path}:{line}: ';' or '{{' expected after {name} (...)")

    name, line = take()
    take("(")
    args = arguments()
    take("{")
    library = Group(name, args, line)
    body(library)
    if at != len(tokens):
        raise CharError(f"{path}:{tokens[at][1]}: text after the library")
    return library


def _numbers(group, key, path):
    value = group.attributes.get(key)
    if value is None:
        raise CharError(f"{path}:{group.line}: {group.name} has no {key}")
    rows = value if isinstance(value, list) else [value]
    try:
        return [[float(item) for item in row.split(",")] for row in rows]
    except ValueError:
        raise CharError(f"{path}:{group.line}: unparsed {key} in {group.name}") from None


@dataclass
class Reference:
    """One cell's figures in the reference library, in ps and fF."""
    max_capacitance_ff: float = None
    min_pulse_width_low_ps: float = None
    constraints: dict = field(default_factory=dict)

    def constraint(self, pin, kind, data_slew, clock_slew):
        table = self.constraints.get((pin, kind))
        if table is None:
            return None
        data_slews, clock_slews, values = table
        if data_slew not in data_slews or clock_slew not in clock_slews:
            return None
        return values[data_slews.index(data_slew)][clock_slews.index(clock_slew)]


def read(path, corner):
    """{cell: Reference} of the library at PATH, which must be CORNER's; None if there is no file."""
    path = Path(path)
    if not path.is_file():
        return None
    library = parse(path.read_text(), path)
    if library.name != "library" or library.args != [f"usher_{corner}"]:
        raise CharError(f"{path}: not the usher_{corner} library")
    if library.attributes.get("time_unit") != "1ns" or \
            library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise CharError(f"{path}: time in ns and capacitance in pF expected")
    cells = {}
    for cell in library.find("cell"):
        reference = Reference()
        for pin in cell.find("pin"):
            name = pin.args[0]
            if "max_capacitance" in pin.attributes:
                reference.max_capacitance_ff = _scalar(pin, "max_capacitance", path)
            if "min_pulse_width_low" in pin.attributes:
                reference.min_pulse_width_low_ps = _scalar(pin, "min_pulse_width_low", path)
            for timing in pin.find("timing"):
                kind = timing.attributes.get("timing_type")
                if kind not in CONSTRAINT_GROUPS:
                    continue
                tables = timing.find(CONSTRAINT_GROUPS[kind])
                if len(tables) != 1:
                    raise CharError(f"{path}:{timing.line}: {name} {kind} has no {CONSTRAINT_GROUPS[kind]}")
                table = tables[0]
                data_slews = [round(v * 1000, 3) for v in _numbers(table, "index_1", path)[0]]
                clock_slews = [round(v * 1000, 3) for v in _numbers(table, "index_2", path)[0]]
                values = [[round(v * 1000, 2) for v in row] for row in _numbers(table, "values", path)]
                if len(values) != len(data_slews) or any(len(row) != len(clock_slews) for row in values):
                    raise CharError(f"{path}:{table.line}: {name} {kind} table is not "
                                    f"{len(data_slews)} by {len(clock_slews)}")
                reference.constraints[(name, kind)] = (data_slews, clock_slews, values)
        cells[cell.args[0]] = reference
    return cells


def _scalar(group, key, path):
    try:
        return round(float(group.attributes[key]) * 1000, 2)
    except (TypeError, ValueError):
        raise CharError(f"{path}:{group.line}: unparsed {key}") from None
