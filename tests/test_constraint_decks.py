"""ANT_AND2_X1's setups, a hold and the CLK low time at tt, as the committed Liberty gives them."""

import os
import re
import shutil
import subprocess
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from usher import edges, size, sizing
from usher.char import reference, runs, search
from usher.char.cell import Characteriser
from usher.char.stimuli import side_states

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "constraint_bench"
LIBERTY = ROOT / "lib" / "usher_tt.lib"
CELL = "ANT_AND2_X1"
PORTS = ["CLK", "A", "B", "Y", "VDD", "VSS"]

BAND = 0.10
PUSH_OUT = 0.10
SHORT = 0.30
MIN_LOAD_FF = 1.0
# the low time is searched at 1 fF and 5 fF, and Liberty keeps the 300 ps edge's
LOW_LOAD_FF = 5.0
LOW_SLEW_PS = 300
# ngspice runs at once
JOBS = 2

# kind: pin, data slew, CLK slew (ps), deck
POINTS = {
    "setup_rising": ("A", 1000, 100, "setup_rising.sp"),
    "setup_falling": ("A", 100, 100, "setup_falling.sp"),
    "hold_rising": ("A", 100, 100, "hold_rising.sp"),
}
CONSTRAINT_TABLES = {"setup_rising": "fall_constraint", "hold_rising": "fall_constraint",
                     "setup_falling": "rise_constraint"}


# --- the committed Liberty ----------------------------------------------------------------------

def only(found, what):
    if len(found) != 1:
        raise LookupError(f"{len(found)} {what}")
    return found[0]


def cell_group(path=LIBERTY):
    library = reference.parse(Path(path).read_text(), path)
    return only([group for group in library.find("cell") if group.args == [CELL]], f"cells {CELL} in {path}")


def pin_group(cell, name):
    return only(cell.find("pin", name), f"pins {name} in {CELL}")


def scaled(text):
    """A Liberty list in ns or pF, in ps or fF."""
    return [round(float(item) * 1000, 4) for item in text.split(",")]


def table(timing, name):
    """(index_1, index_2, values) of one table of TIMING, in ps and fF."""
    attributes = only(timing.find(name), f"{name} tables in {timing.attributes}").attributes
    rows, columns = scaled(attributes["index_1"][0]), scaled(attributes["index_2"][0])
    values = [scaled(row) for row in attributes["values"]]
    if len(values) != len(rows) or any(len(row) != len(columns) for row in values):
        raise LookupError(f"{name} in {timing.attributes} is not {len(rows)} by {len(columns)}")
    return rows, columns, values


def timing_of(pin, kind):
    return only([timing for timing in pin.find("timing") if timing.attributes.get("timing_type") == kind
                 and timing.attributes.get("related_pin") == "CLK"], f"{kind} groups of {pin.args[0]}")


def index_of(index, value):
    if value not in index:
        raise LookupError(f"{value} is not on the index {index}")
    return index.index(value)


def constraint(cell, kind, pin, data_slew, clock_slew):
    data_slews, clock_slews, values = table(timing_of(pin_group(cell, pin), kind), CONSTRAINT_TABLES[kind])
    return values[index_of(data_slews, data_slew)][index_of(clock_slews, clock_slew)]


def scalar(cell, pin, name):
    value = pin_group(cell, pin).attributes.get(name)
    if value is None:
        raise LookupError(f"no {name} on {pin}")
    return round(float(value) * 1000, 4)


def clock_tables(cell):
    """CLK slews, loads, cell_rise and cell_fall of CLK to Y."""
    arc = timing_of(pin_group(cell, "Y"), "rising_edge")
    slews, loads, rise = table(arc, "cell_rise")
    if table(arc, "cell_fall")[:2] != (slews, loads):
        raise LookupError("cell_rise and cell_fall on other indices")
    return slews, loads, rise, table(arc, "cell_fall")[2]


def read_liberty(path=LIBERTY):
    cell = cell_group(path)
    slews, loads, rise, fall = clock_tables(cell)
    values = {kind: constraint(cell, kind, pin, data_slew, clock_slew)
              for kind, (pin, data_slew, clock_slew, _) in POINTS.items()}
    values["min_pulse_width_low"] = scalar(cell, "CLK", "min_pulse_width_low")
    return types.SimpleNamespace(slews=slews, loads=loads, rise=rise, fall=fall,
                                 max_cap=scalar(cell, "Y", "max_capacitance"), values=values)


@pytest.fixture(scope="module")
def liberty():
    return read_liberty()


def test_the_points_of_the_liberty(liberty):
    assert liberty.loads[0] == MIN_LOAD_FF
    assert liberty.max_cap == liberty.loads[-1]
    assert liberty.max_cap > LOW_LOAD_FF
    for value in liberty.values.values():
        # 30 % short is several ps
        assert SHORT * abs(value) >= 5


@pytest.mark.parametrize("cut, by, says", [
    (r"timing_type : setup_falling;", "timing_type : setup_fallen;", "0 setup_falling groups"),
    (r'index_1 \("0\.01, 0\.1, 1"\);', 'index_1 ("0.01, 0.1, 2");', "1000 is not on the index"),
    (r'values \("([^,"]+), ([^,"]+), [^,"]+", \\', r'values ("\1, \2", \\', "is not 3 by 3"),
    (r"min_pulse_width_low : [^;]*;", "", "no min_pulse_width_low"),
    (r"max_capacitance : [^;]*;", "", "no max_capacitance"),
    (r"cell_fall \(delay_5x5\)", "cell_fell (delay_5x5)", "0 cell_fall tables"),
    (r"cell \(ANT_AND2_X1\)", "cell (ANT_AND3_X1)", "0 cells ANT_AND2_X1"),
])
def test_a_liberty_without_a_point_fails(tmp_path, cut, by, says):
    text = LIBERTY.read_text()
    start = text.index(f"cell ({CELL})")
    path = tmp_path / "usher_tt.lib"
    path.write_text(text[:start] + re.sub(cut, by, text[start:], count=1))
    assert path.read_text() != text
    with pytest.raises(LookupError, match=says):
        read_liberty(path)


# --- plain decks ----------------------------------------------------------------------------------

def short_of(value):
    """A lead, lag or low time 30 % toward the side where the cell fails."""
    return value - SHORT * abs(value)


def highest(found, name):
    return max(found[name], found[f"{name}_from"], found[f"{name}_to"])


def lowest(found, name):
    return min(found[name], found[f"{name}_from"], found[f"{name}_to"])


def push_left(found, reference_ps):
    """The push-out left, a share of the Liberty's delay; no edge leaves -1."""
    if "y_delay" not in found:
        return -1.0
    return (1 + PUSH_OUT) - found["y_delay"] * 1e12 / reference_ps


def margins(kind, found, vdd, reference_ps=None):
    """Each rule's margin, positive where the cell works: Y and dyn in shares of VDD, the push-out
    in shares of the delay."""
    if kind == "setup_rising":
        return {"Y at the end of evaluation": BAND - found["y_end"] / vdd,
                "Y floating": BAND - highest(found, "y_float") / vdd,
                "push-out": push_left(found, reference_ps),
                "dyn": lowest(found, "dyn_least") / vdd - (1 - BAND)}
    if kind == "setup_falling":
        return {"Y floating": lowest(found, "y_float") / vdd - (1 - BAND),
                "next pass": found["y_next"] / vdd - (1 - BAND)}
    if kind == "hold_rising":
        return {"push-out": push_left(found, reference_ps),
                "Y at the end of evaluation": found["y_end"] / vdd - (1 - BAND)}
    if kind == "min_pulse_width_low":
        return {"Y at the end of evaluation": BAND - found["y_end"] / vdd,
                "Y floating": BAND - highest(found, "y_float") / vdd,
                "dyn": lowest(found, "dyn_least") / vdd - (1 - BAND)}
    raise ValueError(f"no rules for {kind}")


def works(kind, found, vdd, reference_ps=None):
    return min(margins(kind, found, vdd, reference_ps).values()) >= 0


def fill(text, marks):
    for mark, value in marks.items():
        text = text.replace(f"@{mark}@", str(value))
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise ValueError(f"{', '.join(left)} not filled in")
    return text


def simulate(deck, netlist, header, ps, ff, folder):
    """The .meas results of DECK (V and s) by name, at the edge time PS and the load FF. Only a
    delay may be missing, where Y has no edge."""
    text = fill((CASES / deck).read_text(), {"HEADER": header, "NETLIST": netlist, "PS": f"{ps:.3f}",
                                             "FF": f"{ff:g}"})
    folder.mkdir(parents=True)
    shutil.copy(edges.spiceinit(), folder / ".spiceinit")
    (folder / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+)\s+=\s+([-+\d.eE]+)", done.stdout, re.MULTILINE)}
    wanted = {name for name, how in re.findall(r"^\.meas tran (\w+) (\w+)", text, re.MULTILINE)
              if how != "trig"}
    missing = sorted(wanted - set(found))
    if done.returncode != 0 or missing:
        raise RuntimeError(f"{folder / deck}: exit {done.returncode}, missing {', '.join(missing) or 'nothing'}"
                           f" (see {folder / 'ngspice.out'})")
    return found


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    netlist = Path(extracted(CELL))
    ports = re.search(rf"^\.subckt {CELL} (.+)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    assert ports is not None and ports.group(1).split() == PORTS, netlist
    corner = size.corners(["tt"])[0]
    folder = tmp_path_factory.mktemp("constraint_bench")
    header = folder / "header.sp"
    header.write_text(corner.header())
    return types.SimpleNamespace(netlist=netlist, header=header, vdd=corner.vdd, corner=corner, folder=folder)


def plain_point(bench, liberty, kind, deck, loads, delays):
    """Margins by load at the Liberty's value and 30 % short of it."""
    value = liberty.values[kind]
    trials = [(x, load) for x in (value, short_of(value)) for load in loads]
    with ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(simulate, deck, bench.netlist, bench.header, x, load, bench.folder / f"{kind}_{i}")
                for i, (x, load) in enumerate(trials)]
        found = [job.result() for job in jobs]
    rows = [margins(kind, result, bench.vdd, delays.get(load)) for (_, load), result in zip(trials, found)]
    return dict(zip(loads, rows[:len(loads)])), dict(zip(loads, rows[len(loads):]))


def assert_met(kind, value, at_value, short):
    assert all(min(row.values()) >= 0 for row in at_value.values()), (kind, value, at_value)
    assert any(min(row.values()) < 0 for row in short.values()), (kind, short_of(value), short)


@pytest.mark.parametrize("kind", list(POINTS))
def test_a_constraint_in_a_plain_deck(bench, liberty, kind):
    _, _, clock_slew, deck = POINTS[kind]
    loads = (MIN_LOAD_FF, liberty.max_cap)
    delays = liberty.fall if kind == "setup_rising" else liberty.rise
    row = delays[index_of(liberty.slews, clock_slew)]
    at_value, short = plain_point(bench, liberty, kind, deck, loads,
                                  {load: row[index_of(liberty.loads, load)] for load in loads})
    assert_met(kind, liberty.values[kind], at_value, short)


def test_the_low_time_in_a_plain_deck(bench, liberty):
    kind = "min_pulse_width_low"
    at_value, short = plain_point(bench, liberty, kind, "low_time.sp",
                                  (MIN_LOAD_FF, LOW_LOAD_FF, liberty.max_cap), {})
    assert_met(kind, liberty.values[kind], at_value, short)


# the plain judge on figures of a 1 V supply and a 100 ps delay
WORKING = {
    "setup_rising": {"y_end": 0.01, "y_float": 0.02, "y_float_from": 0.01, "y_float_to": 0.0,
                     "y_delay": 105e-12, "dyn_least": 0.95, "dyn_least_from": 0.97, "dyn_least_to": 0.96},
    "setup_falling": {"y_float": 0.97, "y_float_from": 0.95, "y_float_to": 0.98, "y_next": 1.0},
    "hold_rising": {"y_delay": 105e-12, "y_end": 1.0},
    "min_pulse_width_low": {"y_end": 0.01, "y_float": 0.02, "y_float_from": 0.01, "y_float_to": 0.0,
                            "dyn_least": 0.95, "dyn_least_from": 0.97, "dyn_least_to": 0.96},
}
HIGH, LOW = 1 - BAND, BAND


@pytest.mark.parametrize("kind, name, limit, past", [
    ("setup_rising", "y_end", LOW, 1e-6), ("setup_rising", "y_float", LOW, 1e-6),
    ("setup_rising", "y_float_from", LOW, 1e-6), ("setup_rising", "y_float_to", LOW, 1e-6),
    ("setup_rising", "y_delay", 110e-12, 1e-15), ("setup_rising", "dyn_least", HIGH, -1e-6),
    ("setup_rising", "dyn_least_from", HIGH, -1e-6), ("setup_rising", "dyn_least_to", HIGH, -1e-6),
    ("setup_falling", "y_float", HIGH, -1e-6), ("setup_falling", "y_float_from", HIGH, -1e-6),
    ("setup_falling", "y_float_to", HIGH, -1e-6), ("setup_falling", "y_next", HIGH, -1e-6),
    ("hold_rising", "y_delay", 110e-12, 1e-15), ("hold_rising", "y_end", HIGH, -1e-6),
    ("min_pulse_width_low", "y_end", LOW, 1e-6), ("min_pulse_width_low", "y_float", LOW, 1e-6),
    ("min_pulse_width_low", "y_float_from", LOW, 1e-6), ("min_pulse_width_low", "y_float_to", LOW, 1e-6),
    ("min_pulse_width_low", "dyn_least", HIGH, -1e-6), ("min_pulse_width_low", "dyn_least_from", HIGH, -1e-6),
    ("min_pulse_width_low", "dyn_least_to", HIGH, -1e-6),
])
def test_the_plain_judge_at_each_limit(kind, name, limit, past):
    found = dict(WORKING[kind])
    assert works(kind, found, 1.0, 100.0)
    found[name] = limit
    assert works(kind, found, 1.0, 100.0)
    found[name] = limit + past
    assert not works(kind, found, 1.0, 100.0)


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_a_y_without_its_edge_fails(kind):
    found = {name: value for name, value in WORKING[kind].items() if name != "y_delay"}
    assert margins(kind, found, 1.0, 100.0)["push-out"] == -1.0
    assert not works(kind, found, 1.0, 100.0)


@pytest.mark.parametrize("first, second", [(0.01, -0.02), (-0.02, 0.01)])
def test_short_fails_at_either_load(first, second):
    short = {1.0: {"dyn": first}, 8.12: {"dyn": second}}
    assert_met("x", 10.0, {1.0: {"dyn": 0.01}, 8.12: {"dyn": 0.0}}, short)
    with pytest.raises(AssertionError):
        assert_met("x", 10.0, {1.0: {"dyn": first}, 8.12: {"dyn": second}}, short)
    with pytest.raises(AssertionError):
        assert_met("x", 10.0, {1.0: {"dyn": 0.01}, 8.12: {"dyn": 0.0}}, {1.0: {"dyn": 0.0}, 8.12: {"dyn": 0.01}})


def test_a_deck_with_a_mark_left_fails():
    with pytest.raises(ValueError, match="@LOAD@ not filled in"):
        fill(".param lag=@PS@p cload=@LOAD@f\n", {"PS": "140.000"})


def test_a_deck_on_a_garbled_netlist_fails(bench, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(bench.netlist.read_text().replace(f".subckt {CELL} ", f".subckt {CELL}_X ")
                       .replace(f".SUBCKT {CELL} ", f".SUBCKT {CELL}_X "))
    with pytest.raises(RuntimeError, match="hold_rising.sp: exit"):
        simulate("hold_rising.sp", garbled, bench.header, 140.0, 1.0, tmp_path / "garbled")


# --- the characteriser's own check ------------------------------------------------------------

@pytest.fixture(scope="module")
def owner(bench, liberty):
    """A characteriser on the extracted netlist whose push-out reference is the Liberty's CLK-to-Y."""
    cell = edges.cell_of(sizing.load_cell(CELL, ROOT / "cells"))
    folder = bench.folder / "char"
    made = Characteriser(runs.netlist_of(cell, bench.corner, bench.netlist.parent, folder), folder, 0.0)
    made.slews = liberty.slews
    made.grid = (liberty.loads, {"cell_rise": liberty.rise, "cell_fall": liberty.fall})
    yield made
    made.runner.close()


def confirmed(owner, monkeypatch, point):
    """The seeded check of POINT. A seed that is not confirmed fails here at once, and is not
    searched again, which would only cost time."""
    def searched_again(runner, searches):
        raise AssertionError(f"{searches[0].describe()}: the seed {point.seed} ps is not confirmed")

    monkeypatch.setattr(search, "at_every_load", searched_again)
    before = owner.runner.seeds["confirmed"]
    found = search.seeded(owner.runner, [point])[0]
    assert owner.runner.seeds["confirmed"] == before + 1
    assert all(margin >= 0 for margin, _ in found.others.values()), found.others
    return found


@pytest.mark.parametrize("kind", list(POINTS))
def test_the_characteriser_confirms_a_constraint(owner, liberty, monkeypatch, kind):
    pin, data_slew, clock_slew, _ = POINTS[kind]
    point = search.Search(owner, kind, pin, side_states(owner.cell, pin)[0], data_slew, clock_slew,
                          (MIN_LOAD_FF, liberty.max_cap), 0.0)
    point.seed = liberty.values[kind]
    assert confirmed(owner, monkeypatch, point).value == pytest.approx(liberty.values[kind], abs=1e-9)


def test_the_characteriser_confirms_the_low_time(owner, liberty, monkeypatch):
    point = search.LowSearch(owner, LOW_SLEW_PS, (LOW_LOAD_FF, MIN_LOAD_FF))
    point.seed = liberty.values["min_pulse_width_low"]
    assert confirmed(owner, monkeypatch, point).value == pytest.approx(point.seed, abs=1e-9)
