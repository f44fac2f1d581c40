"""Liberty and Verilog views of the library, from the stored characterisation results."""

import json
import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .views import write_staged

KINDS = ("ant", "static", "physical")
SENSES = ("positive_unate", "negative_unate", "non_unate")
FULL_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
RISE_TABLES = ("cell_rise", "rise_transition")

# Data edge of each ANT constraint group. OpenSTA warns (1113) on a setup_rising
# rise_constraint of a latch that CLK's rising edge opens, so the rising groups bound falling data.
CONSTRAINT_EDGES = {"setup_rising": "fall", "hold_rising": "fall",
                    "setup_falling": "rise", "hold_falling": "rise"}

# family: template group, variable_1, variable_2
TEMPLATES = {"delay": ("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
             "power": ("power_lut_template", "input_transition_time", "total_output_net_capacitance"),
             "passive": ("power_lut_template", "input_transition_time", None),
             "constraint": ("lu_table_template", "constrained_pin_transition", "related_pin_transition")}


class LibertyError(RuntimeError):
    pass


# --- functions --------------------------------------------------------------------------------

class _FunctionParser:
    """Liberty functions of pins with ! or ', &, *, |, + and ^; no constants or juxtaposition."""

    def __init__(self, text):
        self.tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", text)
        self.at = 0

    def parse(self):
        node = self.either()
        if self.at < len(self.tokens):
            raise ValueError(f"unexpected {self.tokens[self.at]!r}")
        return node

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ValueError("ends early")
        self.at += 1
        return token

    def chain(self, kind, operators, part):
        parts = [part()]
        while self.peek() in operators:
            self.take()
            parts.append(part())
        return parts[0] if len(parts) == 1 else (kind, tuple(parts))

    def either(self):
        return self.chain("or", ("|", "+"), self.both)

    def both(self):
        return self.chain("and", ("&", "*"), self.differ)

    def differ(self):
        return self.chain("xor", ("^",), self.factor)

    def factor(self):
        token = self.take()
        if token == "!":
            return ("not", self.factor())
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise ValueError("unbalanced parenthesis")
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            node = ("pin", token)
        else:
            raise ValueError(f"unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node


def parse_function(text):
    return _FunctionParser(text).parse()


def function_pins(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "not":
        return function_pins(node[1])
    return set().union(*(function_pins(part) for part in node[1]))


def evaluate(node, high):
    kind = node[0]
    if kind == "pin":
        return node[1] in high
    if kind == "not":
        return not evaluate(node[1], high)
    values = [evaluate(part, high) for part in node[1]]
    if kind == "and":
        return all(values)
    if kind == "or":
        return any(values)
    return sum(values) % 2 == 1


def sense(node, pin):
    """Timing sense of pin in the function, found through every state of the other pins;
    None if the function does not depend on it."""
    others = sorted(function_pins(node) - {pin})
    rises = falls = False
    for code in range(1 << len(others)):
        high = {other for bit, other in enumerate(others) if code >> bit & 1}
        low_value, high_value = evaluate(node, high), evaluate(node, high | {pin})
        rises |= high_value and not low_value
        falls |= low_value and not high_value
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    return "negative_unate" if falls else None


def verilog_expression(node, parent=None):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "not":
        return "~" + verilog_expression(node[1], "not")
    operator = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    text = operator.join(verilog_expression(part, kind) for part in node[1])
    return text if parent in (None, kind) else f"({text})"


# --- result files -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    path: Path
    record: dict

    @property
    def cell(self):
        return self.record["cell"]

    @property
    def kind(self):
        return self.record["kind"]

    @property
    def corner(self):
        return self.record["corner"]

    @property
    def inputs(self):
        return self.record["inputs"]

    @property
    def clock(self):
        return self.record["clock"]

    @property
    def data_pins(self):
        return [pin for pin in self.inputs if pin != self.clock]

    def arc(self, related):
        return next(arc for arc in self.record["arcs"] if arc["related"] == related)

    def constraint(self, pin, timing_type):
        return next(group for group in self.record["constraints"]
                    if group["pin"] == pin and group["type"] == timing_type)


class _Checker:
    def __init__(self, path):
        self.path = path

    def fail(self, where, message):
        raise LibertyError(f"{self.path}: {where}: {message}")

    def value(self, container, key, kind, where="", nullable=False):
        if isinstance(key, int):
            label = f"{where}[{key}]"
            present = key < len(container)
        else:
            label = f"{where}.{key}" if where else key
            present = key in container
        if not present:
            self.fail(label, "missing")
        value = container[key]
        if value is None and nullable:
            return None
        if kind == "number":
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                self.fail(label, f"{value!r} is not a number")
            if not math.isfinite(value):
                self.fail(label, f"{value!r} is not a finite number")
        elif kind == "text":
            if not isinstance(value, str) or not value:
                self.fail(label, f"{value!r} is not a name")
        elif kind == "list":
            if not isinstance(value, list):
                self.fail(label, "not a list")
        elif not isinstance(value, dict):
            self.fail(label, "not an object")
        return value

    def numbers(self, mapping, key, where, count=None):
        values = self.value(mapping, key, "list", where)
        label = f"{where}.{key}"
        if not values:
            self.fail(label, "empty")
        if count is not None and len(values) != count:
            self.fail(label, f"{len(values)} values where {count} are due")
        for k in range(len(values)):
            self.value(values, k, "number", label)
        return values

    def axis(self, mapping, key, where, positive=False):
        values = self.numbers(mapping, key, where)
        if any(b <= a for a, b in zip(values, values[1:])):
            self.fail(f"{where}.{key}", "not strictly increasing")
        if positive and values[0] <= 0:
            self.fail(f"{where}.{key}", "holds a value of zero or less")
        return values

    def table(self, mapping, key, rows, columns, where):
        values = self.value(mapping, key, "list", where)
        label = f"{where}.{key}"
        if len(values) != rows:
            self.fail(label, f"{len(values)} rows where {rows} are due")
        for k in range(rows):
            row = self.value(values, k, "list", label)
            if len(row) != columns:
                self.fail(f"{label}[{k}]", f"{len(row)} columns where {columns} are due")
            for j in range(columns):
                self.value(row, j, "number", f"{label}[{k}]")

    def result(self, record):
        if not isinstance(record, dict):
            self.fail("file", "not a JSON object")
        self.value(record, "cell", "text")
        kind = self.value(record, "kind", "text")
        if kind not in KINDS:
            self.fail("kind", f"{kind!r} is none of {', '.join(KINDS)}")
        corner = self.value(record, "corner", "object")
        for key in ("name", "process"):
            self.value(corner, key, "text", "corner")
        for key in ("vdd", "temp"):
            self.value(corner, key, "number", "corner")
        if self.value(record, "area_um2", "number") <= 0:
            self.fail("area_um2", "zero or less")
        states = self.value(record, "leakage_pw", "list")
        if not states:
            self.fail("leakage_pw", "empty")
        for k, state in enumerate(states):
            self.value(states, k, "object", "leakage_pw")
            self.value(state, "when", "text", f"leakage_pw[{k}]", nullable=True)
            self.value(state, "value", "number", f"leakage_pw[{k}]")

        inputs = self.value(record, "inputs", "list")
        for k in range(len(inputs)):
            self.value(inputs, k, "text", "inputs")
        if len(set(inputs)) != len(inputs):
            self.fail("inputs", "a pin is listed twice")
        if kind == "physical":
            if inputs:
                self.fail("inputs", "a physical cell has no signal pins")
            return
        if not inputs:
            self.fail("inputs", "empty")
        self.value(record, "output", "text")
        clock = self.value(record, "clock", "text", nullable=True)
        if kind == "ant" and clock not in inputs:
            self.fail("clock", f"{clock!r} is not among the inputs")
        if kind == "static" and clock is not None:
            self.fail("clock", "a static cell has no clock")
        data_pins = [pin for pin in inputs if pin != clock]
        if not data_pins:
            self.fail("inputs", "no data pin")
        function = self.function(record, data_pins)
        if self.value(record, "max_capacitance_ff", "number") <= 0:
            self.fail("max_capacitance_ff", "zero or less")

        capacitance = self.value(record, "capacitance_ff", "object")
        energy = self.value(record, "pin_energy_fj", "object")
        transition = self.value(record, "max_transition_ps", "object")
        for pin in inputs:
            if self.value(transition, pin, "number", "max_transition_ps") <= 0:
                self.fail(f"max_transition_ps.{pin}", "zero or less")
            self.value(capacitance, pin, "object", "capacitance_ff")
            for edge in ("rise", "fall"):
                self.value(capacitance[pin], edge, "number", f"capacitance_ff.{pin}")
            # an inverter's input never switches alone, so a static cell may have no pin energy
            if kind == "static" and pin not in energy:
                continue
            groups = self.value(energy, pin, "list", "pin_energy_fj")
            if not groups:
                self.fail(f"pin_energy_fj.{pin}", "empty")
            for k in range(len(groups)):
                where = f"pin_energy_fj.{pin}[{k}]"
                group = self.value(groups, k, "object", f"pin_energy_fj.{pin}")
                when = self.value(group, "when", "text", where, nullable=True)
                if when is not None:
                    try:
                        parse_function(when)
                    except ValueError as err:
                        self.fail(f"{where}.when", str(err))
                slews = self.axis(group, "slews_ps", where, positive=True)
                for edge in ("rise", "fall"):
                    self.numbers(group, edge, where, len(slews))

        self.arcs(record, kind, clock, data_pins, function)
        if kind == "ant":
            for key in ("min_pulse_width_high_ps", "min_pulse_width_low_ps"):
                if self.value(record, key, "number") <= 0:
                    self.fail(key, "zero or less")
            self.constraints(record, clock, data_pins)

    def function(self, record, data_pins):
        text = self.value(record, "function", "text")
        try:
            node = parse_function(text)
        except ValueError as error:
            raise LibertyError(f"{self.path}: function: {text!r}: {error}") from None
        strangers = function_pins(node) - set(data_pins)
        if strangers:
            self.fail("function", f"{text!r} reads {', '.join(sorted(strangers))}, not a data input")
        for pin in data_pins:
            found = sense(node, pin)
            if found is None:
                self.fail("function", f"{text!r} does not depend on {pin}")
            if record["kind"] == "ant" and found != "positive_unate":
                self.fail("function", f"{text!r} is {found} in {pin}; "
                                      "ANT data arcs have rising tables only")
        return node

    def arcs(self, record, kind, clock, data_pins, function):
        # related pin: timing type, tables, energies
        if kind == "ant":
            due = {clock: ("rising_edge", FULL_TABLES, ("rise", "fall"))}
            due |= {pin: ("combinational", RISE_TABLES, ("rise",)) for pin in data_pins}
        else:
            due = {pin: ("combinational", FULL_TABLES, ("rise", "fall")) for pin in data_pins}
        arcs = self.value(record, "arcs", "list")
        seen = set()
        for k in range(len(arcs)):
            where = f"arcs[{k}]"
            arc = self.value(arcs, k, "object", "arcs")
            related = self.value(arc, "related", "text", where)
            if related not in due:
                self.fail(f"{where}.related", f"no arc is due from {related}")
            if related in seen:
                self.fail(f"{where}.related", f"a second arc from {related}")
            seen.add(related)
            timing_type, tables, energies = due[related]
            if self.value(arc, "type", "text", where) != timing_type:
                self.fail(f"{where}.type", f"{arc['type']!r} where {timing_type} is due")
            stated = self.value(arc, "sense", "text", where)
            if stated not in SENSES:
                self.fail(f"{where}.sense", f"{stated!r} is none of {', '.join(SENSES)}")
            if timing_type == "combinational" and stated != sense(function, related):
                self.fail(f"{where}.sense", f"{stated}, but the function {record['function']!r} "
                                            f"makes it {sense(function, related)}")
            slews = self.axis(arc, "slews_ps", where, positive=True)
            loads = self.axis(arc, "loads_ff", where)
            for name in tables:
                self.table(arc, f"{name}_ps", len(slews), len(loads), where)
            for edge in energies:
                self.table(arc, f"{edge}_energy_fj", len(slews), len(loads), where)
        for related in due:
            if related not in seen:
                self.fail("arcs", f"no arc from {related}")

    def constraints(self, record, clock, data_pins):
        groups = self.value(record, "constraints", "list")
        seen = set()
        for k in range(len(groups)):
            where = f"constraints[{k}]"
            group = self.value(groups, k, "object", "constraints")
            pin = self.value(group, "pin", "text", where)
            if pin not in data_pins:
                self.fail(f"{where}.pin", f"{pin} is not a data input")
            if self.value(group, "related", "text", where) != clock:
                self.fail(f"{where}.related", f"{group['related']} is not the clock {clock}")
            timing_type = self.value(group, "type", "text", where)
            if timing_type not in CONSTRAINT_EDGES:
                self.fail(f"{where}.type", f"{timing_type!r} is none of {', '.join(CONSTRAINT_EDGES)}")
            if (pin, timing_type) in seen:
                self.fail(where, f"a second {timing_type} for {pin}")
            seen.add((pin, timing_type))
            edge = self.value(group, "data_edge", "text", where)
            if edge != CONSTRAINT_EDGES[timing_type]:
                self.fail(f"{where}.data_edge", f"{edge!r} where {CONSTRAINT_EDGES[timing_type]} is due")
            data_slews = self.axis(group, "data_slews_ps", where, positive=True)
            clock_slews = self.axis(group, "clock_slews_ps", where, positive=True)
            self.table(group, "values_ps", len(data_slews), len(clock_slews), where)
        for pin in data_pins:
            for timing_type in CONSTRAINT_EDGES:
                if (pin, timing_type) not in seen:
                    self.fail("constraints", f"{pin} has no {timing_type}")


def load(path):
    """One result file, checked; every fault raises LibertyError naming the file."""
    path = Path(path)
    try:
        text = path.read_bytes().decode()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such result file") from None
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not text ({error.reason})") from None
    if not text.strip():
        raise LibertyError(f"{path}: empty result file")
    try:
        record = json.loads(text)
    except ValueError as error:
        raise LibertyError(f"{path}: not JSON ({error})") from None
    _Checker(path).result(record)
    return Result(path, record)


# --- Liberty model ----------------------------------------------------------------------------

def scaled(value):
    """ps to ns, fF to pF, fJ to pJ."""
    return value / 1000


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.6g}"
    return format(Decimal(text), "f") if "e" in text else text


def number_list(values):
    return ", ".join(number(value) for value in values)


@dataclass(frozen=True)
class Group:
    head: str
    body: tuple


def render(group, depth=0):
    pad = "  " * depth
    lines = [f"{pad}{group.head} {{"]
    for item in group.body:
        if isinstance(item, Group):
            lines += render(item, depth + 1)
        else:
            lines += [f"{pad}  {line}" for line in item.split("\n")]
    lines.append(f"{pad}}}")
    return lines


@dataclass(frozen=True)
class Table:
    """Values in library units, rows along index_1; a 1-D table is one row."""
    kind: str
    family: str
    index_1: tuple
    index_2: tuple | None
    values: tuple

    @classmethod
    def of(cls, kind, family, index_1, index_2, values):
        return cls(kind, family, tuple(map(scaled, index_1)),
                   None if index_2 is None else tuple(map(scaled, index_2)),
                   tuple(tuple(map(scaled, row)) for row in values))

    @property
    def template(self):
        if self.index_2 is None:
            return f"{self.family}_{len(self.index_1)}"
        return f"{self.family}_{len(self.index_1)}x{len(self.index_2)}"

    def middle(self):
        row = self.values[len(self.values) // 2]
        return row[len(row) // 2]

    def group(self):
        body = [f'index_1 ("{number_list(self.index_1)}");']
        if self.index_2 is not None:
            body.append(f'index_2 ("{number_list(self.index_2)}");')
        rows = [f'"{number_list(row)}"' for row in self.values]
        body.append("values (" + ", \\\n        ".join(rows) + ");")
        return Group(f"{self.kind} ({self.template})", tuple(body))


@dataclass(frozen=True)
class Timing:
    related: str
    type: str
    sense: str | None
    tables: tuple

    def group(self):
        body = [f'related_pin : "{self.related}";', f"timing_type : {self.type};"]
        if self.sense:
            body.append(f"timing_sense : {self.sense};")
        return Group("timing ()", tuple(body) + tuple(table.group() for table in self.tables))


@dataclass(frozen=True)
class Power:
    related: str | None
    tables: tuple
    when: str | None = None

    def group(self):
        body = (f'related_pin : "{self.related}";',) if self.related else ()
        body += (f'when : "{self.when}";',) if self.when else ()
        return Group("internal_power ()", body + tuple(table.group() for table in self.tables))


@dataclass(frozen=True)
class Pin:
    name: str
    attributes: tuple
    timings: tuple = ()
    powers: tuple = ()

    def group(self):
        body = tuple(f"{key} : {value};" for key, value in self.attributes)
        body += tuple(timing.group() for timing in self.timings)
        body += tuple(power.group() for power in self.powers)
        return Group(f"pin ({self.name})", body)


@dataclass(frozen=True)
class LibertyCell:
    name: str
    area: float
    leakage: tuple
    pins: tuple
    latch: str | None = None
    physical: bool = False

    def tables(self):
        for pin in self.pins:
            for item in pin.timings + pin.powers:
                yield from item.tables

    def table(self, pin, related, timing_type, kind):
        for candidate in self.pins:
            if candidate.name != pin:
                continue
            for timing in candidate.timings:
                if timing.related == related and timing.type == timing_type:
                    for table in timing.tables:
                        if table.kind == kind:
                            return table
        raise LibertyError(f"{self.name}: no {kind} table on {pin} for {timing_type} from {related}")

    def group(self):
        values = [value for _, value in self.leakage]
        body = [f"area : {number(self.area)};"]
        if self.physical:
            body += ["dont_touch : true;", "dont_use : true;"]
        body.append(f"cell_leakage_power : {number(sum(values) / len(values))};")
        body += [Group("pg_pin (VDD)", ("voltage_name : VDD;", "pg_type : primary_power;")),
                 Group("pg_pin (VSS)", ("voltage_name : VSS;", "pg_type : primary_ground;"))]
        body += [Group("leakage_power ()", (f'when : "{when}";', f"value : {number(value)};"))
                 for when, value in self.leakage if when is not None]
        if self.latch is not None:
            body.append(Group('latch ("IQ", "IQN")', ('enable : "CLK";', f'data_in : "{self.latch}";')))
        body += [pin.group() for pin in self.pins]
        return Group(f"cell ({self.name})", tuple(body))


def arc_timing(arc, names):
    tables = tuple(Table.of(name, "delay", arc["slews_ps"], arc["loads_ff"], arc[f"{name}_ps"])
                   for name in names)
    return Timing(arc["related"], arc["type"], arc["sense"], tables)


def arc_power(arc, edges):
    tables = tuple(Table.of(f"{edge}_power", "power", arc["slews_ps"], arc["loads_ff"],
                            arc[f"{edge}_energy_fj"]) for edge in edges)
    return Power(arc["related"], tables)


def input_pin(result, pin):
    record = result.record
    rise, fall = (record["capacitance_ff"][pin][edge] for edge in ("rise", "fall"))
    attributes = [("direction", "input")]
    if pin == result.clock:
        attributes.append(("clock", "true"))
    attributes += [("max_transition", number(scaled(record["max_transition_ps"][pin]))),
                   ("capacitance", number(scaled((rise + fall) / 2))),
                   ("rise_capacitance", number(scaled(rise))),
                   ("fall_capacitance", number(scaled(fall))),
                   ("related_power_pin", "VDD"), ("related_ground_pin", "VSS")]
    if pin == result.clock:
        attributes += [("min_pulse_width_high", number(scaled(record["min_pulse_width_high_ps"]))),
                       ("min_pulse_width_low", number(scaled(record["min_pulse_width_low_ps"])))]

    constraints = []
    if result.kind == "ant" and pin != result.clock:
        for timing_type, edge in CONSTRAINT_EDGES.items():
            group = result.constraint(pin, timing_type)
            table = Table.of(f"{edge}_constraint", "constraint", group["data_slews_ps"],
                             group["clock_slews_ps"], group["values_ps"])
            constraints.append(Timing(result.clock, timing_type, None, (table,)))

    powers = []
    for energy in record["pin_energy_fj"].get(pin, []):
        powers.append(Power(None, tuple(Table.of(f"{edge}_power", "passive", energy["slews_ps"], None,
                                                 [energy[edge]]) for edge in ("rise", "fall")),
                            energy["when"]))
    return Pin(pin, tuple(attributes), tuple(constraints), tuple(powers))


def output_pin(result):
    record = result.record
    if result.kind == "ant":
        clock_arc = result.arc(result.clock)
        timings = [arc_timing(clock_arc, FULL_TABLES)]
        powers = [arc_power(clock_arc, ("rise", "fall"))]
        for pin in result.data_pins:
            timings.append(arc_timing(result.arc(pin), RISE_TABLES))
            powers.append(arc_power(result.arc(pin), ("rise",)))
    else:
        timings = [arc_timing(result.arc(pin), FULL_TABLES) for pin in result.data_pins]
        powers = [arc_power(result.arc(pin), ("rise", "fall")) for pin in result.data_pins]
    function = "IQ" if result.kind == "ant" else record["function"]
    attributes = (("direction", "output"), ("function", f'"{function}"'),
                  ("max_capacitance", number(scaled(record["max_capacitance_ff"]))),
                  ("related_power_pin", "VDD"), ("related_ground_pin", "VSS"))
    return Pin(record["output"], attributes, tuple(timings), tuple(powers))


def liberty_cell(result):
    record = result.record
    leakage = tuple((state["when"], state["value"]) for state in record["leakage_pw"])
    if result.kind == "physical":
        return LibertyCell(result.cell, record["area_um2"], leakage, (), physical=True)
    pins = tuple(input_pin(result, pin) for pin in result.inputs) + (output_pin(result),)
    latch = record["function"] if result.kind == "ant" else None
    return LibertyCell(result.cell, record["area_um2"], leakage, pins, latch)


# --- writers ----------------------------------------------------------------------------------

def conditions(results, corner):
    """The corner's process, vdd and temp, which every result must share."""
    if not results:
        raise LibertyError(f"no results for corner {corner}")
    first = results[0].corner
    names = set()
    for result in results:
        if result.corner["name"] != corner:
            raise LibertyError(f"{result.path}: corner {result.corner['name']}, not {corner}")
        for key in ("process", "vdd", "temp"):
            if result.corner[key] != first[key]:
                raise LibertyError(f"{result.path}: corner {key} {result.corner[key]}, but "
                                   f"{results[0].path} has {first[key]}")
        if result.cell in names:
            raise LibertyError(f"{result.path}: a second result for {result.cell}")
        names.add(result.cell)
    return first


def template_group(table):
    group, variable_1, variable_2 = TEMPLATES[table.family]
    body = [f"variable_1 : {variable_1};"]
    if variable_2:
        body.append(f"variable_2 : {variable_2};")
    body.append(f'index_1 ("{number_list(table.index_1)}");')
    if table.index_2 is not None:
        body.append(f'index_2 ("{number_list(table.index_2)}");')
    return Group(f"{group} ({table.template})", tuple(body))


def liberty_text(cells, results, corner, command):
    where = conditions(results, corner)
    name = f"usher_{corner}"
    vdd, temp = number(where["vdd"]), number(where["temp"])
    body = ["delay_model : table_lookup;",
            "time_unit : \"1ns\";",
            "voltage_unit : \"1V\";",
            "current_unit : \"1uA\";",
            "leakage_power_unit : \"1pW\";",
            "pulling_resistance_unit : \"1kohm\";",
            "capacitive_load_unit (1, pf);"]
    for edge in ("rise", "fall"):
        body += [f"input_threshold_pct_{edge} : 50;", f"output_threshold_pct_{edge} : 50;",
                 f"slew_lower_threshold_pct_{edge} : 20;", f"slew_upper_threshold_pct_{edge} : 80;"]
    body += ["slew_derate_from_library : 1;",
             "nom_process : 1;",
             f"nom_temperature : {temp};",
             f"nom_voltage : {vdd};",
             f"voltage_map (VDD, {vdd});",
             "voltage_map (VSS, 0);",
             Group(f"operating_conditions ({name})",
                   ("process : 1;", f"temperature : {temp};", f"voltage : {vdd};")),
             f"default_operating_conditions : {name};"]

    # each table carries its own index, so a template's index is that of its first table
    templates = {}
    for cell in cells:
        for table in cell.tables():
            templates.setdefault(table.template, table)
    body += [template_group(templates[key]) for key in sorted(templates)]
    body += [cell.group() for cell in cells]

    lines = render(Group(f"library ({name})", tuple(body)))
    return "\n".join([f"/* Generated by {command}; do not edit. */"] + lines) + "\n"


def verilog_text(result, cell, command):
    if cell.name != result.cell:
        raise LibertyError(f"{result.path}: result of {result.cell}, Liberty cell {cell.name}")
    lines = [f"// Generated by {command}; do not edit."]
    if result.kind == "physical":
        return "\n".join(lines + ["`timescale 1ns/1ps", "", f"module {cell.name};", "endmodule"]) + "\n"

    corner = result.corner["name"]
    lines += [f"// Specify delays and limits are the middle points of the tables in usher_{corner}.lib.",
              "`timescale 1ns/1ps", ""]

    output = result.record["output"]
    ports = ([result.clock] if result.clock else []) + result.data_pins
    function = verilog_expression(parse_function(result.record["function"]))
    lines += [f"module {cell.name} ({', '.join(ports + [output])});",
              f"  input {', '.join(ports)};",
              f"  output {output};"]

    def value(pin, related, timing_type, kind):
        return number(cell.table(pin, related, timing_type, kind).middle())

    if result.kind == "ant":
        clock = result.clock
        # dyn, once discharged, is not recharged before CLK falls: while CLK is high Y only rises
        lines += ["  reg iq;", "",
                  f"  always @(posedge {clock})",
                  f"    iq = {function};", "",
                  f"  always @({' or '.join(result.data_pins)})",
                  f"    if ({clock} === 1'b1 && iq !== 1'b1 && ({function}) !== 1'b0)",
                  f"      iq = {function};", "",
                  f"  assign {output} = iq;", "",
                  "  specify",
                  f"    (posedge {clock} => ({output} +: {function})) = "
                  f"({value(output, clock, 'rising_edge', 'cell_rise')}, "
                  f"{value(output, clock, 'rising_edge', 'cell_fall')});"]
        # a data arc has only its rising table
        for pin in result.data_pins:
            rise = value(output, pin, "combinational", "cell_rise")
            lines.append(f"    ({pin} => {output}) = ({rise}, {rise});")
        for pin in result.data_pins:
            limit = {timing_type: value(pin, clock, timing_type, f"{edge}_constraint")
                     for timing_type, edge in CONSTRAINT_EDGES.items()}
            lines += [f"    $setup(negedge {pin}, posedge {clock}, {limit['setup_rising']});",
                      f"    $hold(posedge {clock}, negedge {pin}, {limit['hold_rising']});",
                      f"    $setup(posedge {pin}, negedge {clock}, {limit['setup_falling']});",
                      f"    $hold(negedge {clock}, posedge {pin}, {limit['hold_falling']});"]
    else:
        lines += ["", f"  assign {output} = {function};", "", "  specify"]
        for pin in result.data_pins:
            rise = value(output, pin, "combinational", "cell_rise")
            fall = value(output, pin, "combinational", "cell_fall")
            lines.append(f"    ({pin} => {output}) = ({rise}, {fall});")
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def _write(outputs):
    """Write through temporary names, so that a failure leaves no file half written."""
    try:
        write_staged([(Path(path), text) for path, text in outputs])
    except OSError as error:
        raise LibertyError(f"{str(error.filename).removesuffix('.part')}: {error.strerror}") from None


def write_liberty(results, corner, path, command):
    """Write one corner's library; returns its cells, whose tables write_verilog reads."""
    cells = [liberty_cell(result) for result in results]
    _write([(Path(path), liberty_text(cells, results, corner, command))])
    return cells


def write_verilog(result_tt, liberty_cell, folder, command):
    path = Path(folder) / f"{result_tt.cell}.v"
    _write([(path, verilog_text(result_tt, liberty_cell, command))])
    return path


def write_all(char_dir, lib_dir, verilog_dir, corners, cells, command="usher lib"):
    """Liberty for every corner and Verilog from tt (else the first corner); nothing is written
    unless every file reads. Returns the paths written."""
    char_dir, lib_dir, verilog_dir = Path(char_dir), Path(lib_dir), Path(verilog_dir)
    if not corners or not cells:
        raise LibertyError("no corner or no cell given")
    outputs, models = [], {}
    for corner in corners:
        results = [load(char_dir / corner / f"{cell}.json") for cell in cells]
        for result, cell in zip(results, cells):
            if result.cell != cell:
                raise LibertyError(f"{result.path}: holds {result.cell}, not {cell}")
        models[corner] = list(zip(results, map(liberty_cell, results)))
        text = liberty_text([model for _, model in models[corner]], results, corner, command)
        outputs.append((lib_dir / f"usher_{corner}.lib", text))
    source = "tt" if "tt" in corners else corners[0]
    for result, model in models[source]:
        outputs.append((verilog_dir / f"{result.cell}.v", verilog_text(result, model, command)))
    _write(outputs)
    return [path for path, _ in outputs]
