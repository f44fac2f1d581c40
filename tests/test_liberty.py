import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field

import pytest

from usher import liberty
from usher.liberty import LibertyError

from conftest import CASES

CHAR = CASES / "char"
CELLS = ["ANT_BUF_X1", "ANT_OR2_X1", "ANT_AND2_X1", "INV_X1", "TAP"]
BUF = CHAR / "tt" / "ANT_BUF_X1.json"
DELAYS = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


# --- a small Liberty reader, independent of the writer ----------------------------------------

@dataclass
class Node:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind, **attributes):
        return [group for group in self.groups if group.kind == kind
                and all(group.attributes.get(key) == value for key, value in attributes.items())]

    def one(self, kind, *args, **attributes):
        found = [group for group in self.all(kind, **attributes) if not args or group.args == list(args)]
        assert len(found) == 1, (kind, args, attributes, len(found))
        return found[0]

    def matrix(self):
        return [[float(value) for value in row.split(",")] for row in self.attributes["values"]]

    def middle(self):
        rows = self.matrix()
        row = rows[len(rows) // 2]
        return row[len(row) // 2]


def parse_liberty(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", "")
    tokens = re.findall(r'"[^"]*"|[^\s(){}:;,]+|[(){}:;,]', text)
    node, at = _statement(tokens, 0)
    assert at == len(tokens)
    return node


def _statement(tokens, at):
    kind = tokens[at]
    if tokens[at + 1] == ":":
        assert tokens[at + 3] == ";"
        return (kind, tokens[at + 2].strip('"')), at + 4
    assert tokens[at + 1] == "("
    at += 2
    args = []
    while tokens[at] != ")":
        if tokens[at] != ",":
            args.append(tokens[at].strip('"'))
        at += 1
    at += 1
    if tokens[at] == ";":
        return (kind, args), at + 1
    assert tokens[at] == "{"
    node, at = Node(kind, args), at + 1
    while tokens[at] != "}":
        item, at = _statement(tokens, at)
        if isinstance(item, Node):
            node.groups.append(item)
        else:
            node.attributes[item[0]] = item[1]
    return node, at + 1


# --- fixtures ---------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    paths = liberty.write_all(CHAR, out / "lib", out / "verilog", ["tt", "ss"], CELLS)
    return out, paths


@pytest.fixture(scope="module")
def tt(views):
    return parse_liberty((views[0] / "lib" / "usher_tt.lib").read_text())


def garble(tmp_path, change):
    record = json.loads(BUF.read_text())
    change(record)
    path = tmp_path / "ANT_BUF_X1.json"
    path.write_text(json.dumps(record))
    return path


# --- bad inputs -------------------------------------------------------------------------------

def test_missing_empty_and_unparsable_files_are_named(tmp_path):
    missing = tmp_path / "missing.json"
    empty = tmp_path / "empty.json"
    empty.write_text("\n")
    broken = tmp_path / "broken.json"
    broken.write_text(BUF.read_text()[:-40])
    for path in (missing, empty, broken):
        with pytest.raises(LibertyError) as error:
            liberty.load(path)
        assert str(error.value).startswith(str(path))


@pytest.mark.parametrize("change, says", [
    (lambda r: r["arcs"][0]["cell_rise_ps"].pop(), "arcs[0].cell_rise_ps: 4 rows"),
    (lambda r: r["arcs"][1]["rise_transition_ps"][2].append(1.0),
     "arcs[1].rise_transition_ps[2]: 6 columns"),
    (lambda r: r["constraints"][3]["values_ps"].append([1, 2, 3]), "constraints[3].values_ps: 2 rows"),
    (lambda r: r.pop("area_um2"), "area_um2: missing"),
    (lambda r: r["arcs"][0].pop("fall_energy_fj"), "arcs[0].fall_energy_fj: missing"),
    (lambda r: r["pin_energy_fj"]["A"][0].pop("fall"), "pin_energy_fj.A[0].fall: missing"),
    (lambda r: r["pin_energy_fj"]["CLK"][1].__setitem__("when", "A &"), "pin_energy_fj.CLK[1].when: ends early"),
    (lambda r: r["pin_energy_fj"].__setitem__("A", []), "pin_energy_fj.A: empty"),
    (lambda r: r["pin_energy_fj"].pop("CLK"), "pin_energy_fj.CLK: missing"),
    (lambda r: r["arcs"][0]["cell_fall_ps"][0].__setitem__(1, "0.4"), "'0.4' is not a number"),
    (lambda r: r["arcs"][0]["loads_ff"].reverse(), "not strictly increasing"),
    (lambda r: r["constraints"].pop(), "A has no hold_falling"),
    (lambda r: r["constraints"][0].__setitem__("data_edge", "rise"), "'rise' where fall is due"),
    (lambda r: r["arcs"][1].__setitem__("type", "rising_edge"), "where combinational is due"),
    (lambda r: r.__setitem__("function", "A &"), "ends early"),
    (lambda r: r["max_transition_ps"].pop("CLK"), "max_transition_ps.CLK: missing"),
    (lambda r: r["max_transition_ps"].__setitem__("A", 0), "max_transition_ps.A: zero or less"),
])
def test_garbled_result_is_refused_naming_the_file(tmp_path, change, says):
    path = garble(tmp_path, change)
    with pytest.raises(LibertyError) as error:
        liberty.load(path)
    assert str(error.value).startswith(f"{path}: ")
    assert says in str(error.value)


def test_sense_against_the_function_is_refused(tmp_path):
    record = json.loads((CHAR / "tt" / "INV_X1.json").read_text())
    record["arcs"][0]["sense"] = "positive_unate"
    path = tmp_path / "INV_X1.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LibertyError, match=re.escape(f"{path}: arcs[0].sense: positive_unate")):
        liberty.load(path)


def test_write_all_stops_on_a_missing_file_and_writes_nothing(tmp_path):
    char = tmp_path / "char"
    shutil.copytree(CHAR, char)
    (char / "ss" / "INV_X1.json").unlink()
    with pytest.raises(LibertyError, match=re.escape(str(char / "ss" / "INV_X1.json"))):
        liberty.write_all(char, tmp_path / "lib", tmp_path / "verilog", ["tt", "ss"], CELLS)
    assert not (tmp_path / "lib").exists() and not (tmp_path / "verilog").exists()


def test_a_result_of_another_corner_is_refused(tmp_path):
    results = [liberty.load(BUF), liberty.load(CHAR / "ss" / "INV_X1.json")]
    with pytest.raises(LibertyError, match=re.escape(f"{CHAR / 'ss' / 'INV_X1.json'}: corner ss")):
        liberty.write_liberty(results, "tt", tmp_path / "usher_tt.lib", "usher lib")


# --- Liberty ----------------------------------------------------------------------------------

def test_library_header(views, tt):
    out, paths = views
    names = ["usher_tt.lib", "usher_ss.lib"] + [f"{cell}.v" for cell in CELLS]
    assert [path.name for path in paths] == names
    lines = (out / "lib" / "usher_ss.lib").read_text().splitlines()
    assert lines[0] == "/* Generated by usher lib; do not edit. */"
    assert lines[1] == "library (usher_ss) {"
    ss = parse_liberty("\n".join(lines))
    assert ss.attributes["nom_voltage"] == "1.08" and ss.attributes["nom_temperature"] == "125"
    assert ss.one("operating_conditions", "usher_ss").attributes["voltage"] == "1.08"
    assert ss.attributes["default_operating_conditions"] == "usher_ss"
    assert tt.attributes["time_unit"] == "1ns" and tt.attributes["delay_model"] == "table_lookup"
    templates = {group.args[0] for group in tt.all("lu_table_template")}
    assert templates == {"delay_5x5", "constraint_3x3", "constraint_1x3"}
    assert {group.args[0] for group in tt.all("power_lut_template")} == {"power_5x5", "passive_5"}


def test_ant_cell_groups(tt):
    cell = tt.one("cell", "ANT_OR2_X1")
    latch = cell.one("latch", "IQ", "IQN")
    assert latch.attributes == {"enable": "CLK", "data_in": "A | B"}
    clock = cell.one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    assert {"min_pulse_width_high", "min_pulse_width_low", "max_transition"} <= clock.attributes.keys()
    assert [power.attributes.get("when") for power in clock.all("internal_power")] == \
        ["(A | B) & Y", "!(A | B) & !Y"]

    y = cell.one("pin", "Y")
    assert y.attributes["function"] == "IQ"
    edge = y.one("timing", related_pin="CLK")
    assert edge.attributes["timing_type"] == "rising_edge"
    assert [group.kind for group in edge.groups] == DELAYS
    for pin in ("A", "B"):
        data = y.one("timing", related_pin=pin)
        assert data.attributes["timing_type"] == "combinational"
        assert data.attributes["timing_sense"] == "positive_unate"
        assert [group.kind for group in data.groups] == ["cell_rise", "rise_transition"]
        assert [group.kind for group in y.one("internal_power", related_pin=pin).groups] == ["rise_power"]

        constraints = {group.attributes["timing_type"]: [table.kind for table in group.groups]
                       for group in cell.one("pin", pin).all("timing", related_pin="CLK")}
        assert constraints == {"setup_rising": ["fall_constraint"], "hold_rising": ["fall_constraint"],
                               "setup_falling": ["rise_constraint"], "hold_falling": ["rise_constraint"]}
    assert [group.kind for group in y.one("internal_power", related_pin="CLK").groups] == ["rise_power", "fall_power"]


def test_static_and_physical_cells(tt):
    inverter = tt.one("cell", "INV_X1")
    assert not inverter.all("latch")
    y = inverter.one("pin", "Y")
    assert y.attributes["function"] == "!A"
    arc = y.one("timing", related_pin="A")
    assert arc.attributes["timing_type"] == "combinational"
    assert arc.attributes["timing_sense"] == "negative_unate"
    assert [group.kind for group in arc.groups] == DELAYS
    assert [group.kind for group in y.one("internal_power", related_pin="A").groups] == ["rise_power", "fall_power"]
    assert not inverter.one("pin", "A").all("internal_power")

    tap = tt.one("cell", "TAP")
    assert tap.attributes["dont_touch"] == "true" and tap.attributes["dont_use"] == "true"
    assert tap.attributes["area"] == "3.2256" and tap.attributes["cell_leakage_power"] == "0"
    assert not tap.all("pin") and len(tap.all("pg_pin")) == 2


def test_values_are_in_library_units(tt):
    record = json.loads(BUF.read_text())
    cell = tt.one("cell", "ANT_BUF_X1")
    assert float(cell.attributes["area"]) == record["area_um2"]
    leakage = [state["value"] for state in record["leakage_pw"]]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(sum(leakage) / len(leakage))
    assert [group.attributes["when"] for group in cell.all("leakage_power")] == \
        [state["when"] for state in record["leakage_pw"]]

    pin = cell.one("pin", "A")
    caps = record["capacitance_ff"]["A"]
    assert float(pin.attributes["capacitance"]) == pytest.approx((caps["rise"] + caps["fall"]) / 2000)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(caps["fall"] / 1000)
    y = cell.one("pin", "Y")
    assert float(y.attributes["max_capacitance"]) == pytest.approx(record["max_capacitance_ff"] / 1000)

    def thousandths(rows):
        return pytest.approx([value / 1000 for row in rows for value in row])

    def flat(table):
        return [value for row in table.matrix() for value in row]

    arc = record["arcs"][0]
    table = y.one("timing", related_pin="CLK").one("cell_fall")
    assert flat(table) == thousandths(arc["cell_fall_ps"])
    loads = [float(value) for value in table.attributes["index_2"][0].split(",")]
    assert loads == thousandths([arc["loads_ff"]])
    power = y.one("internal_power", related_pin="CLK").one("fall_power")
    assert flat(power) == thousandths(arc["fall_energy_fj"])
    hold = pin.one("timing", timing_type="hold_falling").one("rise_constraint")
    assert flat(hold) == thousandths(record["constraints"][3]["values_ps"])


# --- Verilog ----------------------------------------------------------------------------------

PATH = re.compile(r"\((?:posedge (?P<clock>\w+) => \(Y \+: .+\)|(?P<pin>\w+) => Y)\)"
                  r" = \((?P<rise>\S+), (?P<fall>\S+)\);")
CHECK = re.compile(r"\$(?P<check>setup|hold)\((?P<first>\w+ \w+), (?P<second>\w+ \w+), (?P<limit>\S+)\);")


def specify_items(text):
    body = text.split("  specify\n", 1)[1].split("  endspecify", 1)[0]
    return [line.strip() for line in body.splitlines()]


def test_verilog_specify_values_are_the_liberty_middle_points(views, tt):
    out, _ = views
    for name in ("ANT_BUF_X1", "ANT_OR2_X1", "ANT_AND2_X1", "INV_X1"):
        cell = tt.one("cell", name)
        y = cell.one("pin", "Y")
        data_pins = [pin.args[0] for pin in cell.all("pin", direction="input")
                     if "clock" not in pin.attributes]
        text = (out / "verilog" / f"{name}.v").read_text()
        assert text.splitlines()[:3] == ["// Generated by usher lib; do not edit.",
                                         "// Specify delays and limits are the middle points of the tables "
                                         "in usher_tt.lib.", "`timescale 1ns/1ps"]
        items = specify_items(text)
        checks = 4 * len(data_pins) if cell.all("latch") else 0
        clock_paths = 1 if cell.all("latch") else 0
        assert len(items) == clock_paths + len(data_pins) + checks

        for item in items:
            if path := PATH.fullmatch(item):
                arc = y.one("timing", related_pin=path["clock"] or path["pin"])
                # an ANT data arc has only its rising table, which stands for both
                fall = arc.one("cell_fall") if arc.all("cell_fall") else arc.one("cell_rise")
                assert float(path["rise"]) == arc.one("cell_rise").middle()
                assert float(path["fall"]) == fall.middle()
            elif check := CHECK.fullmatch(item):
                data, clock = (check["first"], check["second"]) if check["check"] == "setup" \
                    else (check["second"], check["first"])
                data_edge, pin = data.split()
                clock_edge = clock.split()[0]
                timing_type = f"{check['check']}_{'rising' if clock_edge == 'posedge' else 'falling'}"
                table = "fall_constraint" if data_edge == "negedge" else "rise_constraint"
                group = cell.one("pin", pin).one("timing", timing_type=timing_type)
                assert float(check["limit"]) == group.one(table).middle()
            else:
                pytest.fail(f"{name}: unread specify item {item}")


def test_write_verilog_reads_the_tables_write_liberty_returns(tmp_path, views):
    results = [liberty.load(CHAR / "tt" / f"{cell}.json") for cell in CELLS]
    cells = liberty.write_liberty(results, "tt", tmp_path / "usher_tt.lib", "usher lib")
    assert (tmp_path / "usher_tt.lib").read_text() == (views[0] / "lib" / "usher_tt.lib").read_text()
    for result, cell in zip(results, cells):
        path = liberty.write_verilog(result, cell, tmp_path / "verilog", "usher lib")
        assert path.read_text() == (views[0] / "verilog" / f"{result.cell}.v").read_text()


def test_rewrite_is_identical(tmp_path, views):
    out, first = views
    again = liberty.write_all(CHAR, tmp_path / "lib", tmp_path / "verilog", ["tt", "ss"], CELLS)
    for old, new in zip(first, again):
        assert old.read_bytes() == new.read_bytes()


def test_verilog_from_the_first_corner_without_tt(tmp_path):
    paths = liberty.write_all(CHAR, tmp_path / "lib", tmp_path / "verilog", ["ss"], ["INV_X1"])
    assert "usher_ss.lib" in paths[-1].read_text().splitlines()[1]


def test_verilog_compiles(views):
    out, _ = views
    for cell in CELLS:
        command = ["iverilog", "-g2012", "-gspecify", "-o", "/dev/null", str(out / "verilog" / f"{cell}.v")]
        done = subprocess.run(command, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr


# --- functions --------------------------------------------------------------------------------

@pytest.mark.parametrize("text, pin, sense, verilog", [
    ("A", "A", "positive_unate", "A"),
    ("!A", "A", "negative_unate", "~A"),
    ("A'", "A", "negative_unate", "~A"),
    ("A | B", "B", "positive_unate", "A | B"),
    ("!(A & B)", "A", "negative_unate", "~(A & B)"),
    ("A & !B | C", "B", "negative_unate", "(A & ~B) | C"),
    ("(A + B) * C", "C", "positive_unate", "(A | B) & C"),
    ("A ^ B", "A", "non_unate", "A ^ B"),
])
def test_function_sense_and_verilog(text, pin, sense, verilog):
    node = liberty.parse_function(text)
    assert liberty.sense(node, pin) == sense
    assert liberty.verilog_expression(node) == verilog


@pytest.mark.parametrize("text", ["A &", "(A | B", "A B", "A | 1", ""])
def test_function_parse_errors(text):
    with pytest.raises(ValueError):
        liberty.parse_function(text)
