import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usher import edges, size, sizing
from usher.char import arcs, records, runs, search, stimuli
from usher.char.cell import MAX_CAP_STEP_FF, Characteriser, _up, slowest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char_bench"


# --- searches and picks ---------------------------------------------------------------------

class Point(search.Bracket):
    kind_name = "points"

    def __init__(self, limit, above=True, window=(-100.0, 100.0), start=(-10.0, 10.0)):
        self.limit, self.above, self._window, self.start = limit, above, window, start
        self.works_above = above

    def describe(self):
        return f"point {self.limit}"

    def window(self):
        return self._window

    def bounds(self):
        return self.start

    def report(self, x):
        return x

    def probe(self, x, key):
        return stimuli.Probe(key, {}, 1.0, meta={"x": x})

    def margin(self, view, probe):
        x = probe.meta["x"]
        return x - self.limit if self.above else self.limit - x


class Counter:
    def __init__(self):
        self.transients = 0

    def run(self, kind, probes, stop_ps=None, tmax_ps=None):
        self.transients += len(probes)
        return None


class Sigmoid(Point):
    """Y's level at the judging time: a plateau of +0.1 where the cell works, -0.9 where it
    fails, and a logistic step of WIDTH ps between."""

    def __init__(self, limit, above=True, width=8.0, **kwargs):
        super().__init__(limit, above, **kwargs)
        self.width = width

    def margin(self, view, probe):
        x = probe.meta["x"]
        distance = (x - self.limit) if self.above else (self.limit - x)
        # zero at the limit: the logistic is 0.9 there
        return 1 / (1 + math.exp(-(distance / self.width + math.log(9)))) - 0.9


@pytest.mark.parametrize("limit", [-7.3, 0.0, 8.9])
@pytest.mark.parametrize("above", [True, False])
def test_bisection_ends_on_the_working_side(limit, above):
    point = Point(limit, above)
    search.bisect(Counter(), [point])
    assert abs(point.value - limit) <= search.RESOLUTION_PS
    assert (point.value >= limit) if above else (point.value <= limit)


def test_bisection_widens_inside_its_window():
    point = Point(63.0)
    runner = Counter()
    search.bisect(runner, [point])
    assert 63.0 <= point.value <= 64.0
    assert runner.transients < 30


def test_bisection_that_never_changes_fails():
    with pytest.raises(runs.CharError, match="works from -100 to 100 ps"):
        search.bisect(Counter(), [Point(-500.0)])
    with pytest.raises(runs.CharError, match="fails from -100 to 100 ps"):
        search.bisect(Counter(), [Point(500.0)])


@pytest.mark.parametrize("limit", [-37.3, 0.4, 58.9])
@pytest.mark.parametrize("above", [True, False])
def test_regula_falsi_and_bisection_agree_on_a_sigmoid(limit, above):
    found = {}
    for method in (search.bisect, search.falsi):
        point = Sigmoid(limit, above, window=(-200.0, 200.0), start=(-20.0, 20.0))
        counter = Counter()
        method(counter, [point])
        found[method.__name__] = (point.value, counter.transients)
        assert abs(point.value - limit) <= search.RESOLUTION_PS
        assert (point.value >= limit) if above else (point.value <= limit)
    assert abs(found["falsi"][0] - found["bisect"][0]) <= search.RESOLUTION_PS


def test_regula_falsi_from_a_guess_and_a_slope():
    point = Sigmoid(23.0, True, window=(-200.0, 200.0), start=(15.0, 15.0))
    point.guess, point.slope = 15.0, 0.02
    counter = Counter()
    search.falsi(counter, [point])
    assert 23.0 <= point.value <= 24.0
    assert counter.transients <= 8


@pytest.mark.parametrize("limit, says", [(-500.0, "works"), (500.0, "fails")])
def test_regula_falsi_with_no_boundary_in_its_window_fails(limit, says):
    with pytest.raises(runs.CharError, match=f"{says} from"):
        search.falsi(Counter(), [Point(limit, True)])


class Loaded(Sigmoid):
    """A point whose limit depends on the load it is run at."""

    def __init__(self, limits, load, guess=None, slope=None):
        super().__init__(limits[load], True, window=(-200.0, 200.0), start=(-20.0, 20.0))
        self.limits, self.load, self.all_loads = limits, load, tuple(limits)
        self.guess, self.slope = guess, slope

    def bounds(self):
        return (self.guess - 8, self.guess + 8) if self.guess is not None else self.start

    def twin(self, load, guess=None, slope=None):
        return Loaded(self.limits, load, guess, slope)


@pytest.mark.parametrize("first", [1.0, 9.0])
@pytest.mark.parametrize("limits", [{1.0: 10.0, 9.0: 31.0}, {1.0: 31.0, 9.0: 10.0}])
def test_the_load_that_sets_a_point_in_both_orders(first, limits):
    worst = max(limits, key=limits.get)
    final = search.at_every_load(Counter(), [Loaded(limits, first)])[0]
    assert final.load == worst
    assert 31.0 <= final.value <= 31.0 + search.RESOLUTION_PS
    other = next(load for load in limits if load != worst)
    assert final.others[other][0] >= 0


def test_a_constraint_rounds_to_the_safe_side():
    from usher.char.cell import _up
    assert _up(-13.021) == -13.02
    assert _up(13.021) == 13.03
    assert _up(13.02) == 13.02


def test_slowest_state_in_both_orders():
    a, b = frozenset({"A"}), frozenset({"B"})
    assert slowest([(a, 90.0), (b, 95.0)], "rise") == b
    assert slowest([(b, 95.0), (a, 90.0)], "rise") == b
    assert slowest([(a, 95.0), (b, 90.0)], "rise") == a


@pytest.mark.parametrize("bad", [None, math.nan])
def test_slowest_state_with_a_missing_delay_fails(bad):
    with pytest.raises(runs.CharError, match="no delay in state B"):
        slowest([(frozenset({"A"}), 90.0), (frozenset({"B"}), bad)], "rise")
    with pytest.raises(runs.CharError, match="no state"):
        slowest([], "rise")


# --- waveforms ------------------------------------------------------------------------------

def view_of(times, values, vdd=1.0):
    return runs.View({"k": edges.Wave({"time": times, "v(y_k)": values})}, vdd)


def test_settle_takes_the_last_entry_into_the_band():
    view = view_of([0, 100, 200, 300, 400], [0.0, 0.95, 0.85, 0.95, 1.0])
    # out of the band at 200 ps, back in at 250 ps
    assert view.settle("k", 1, 0, 400) == pytest.approx(250.0)
    assert view.settle("k", 1, 0, 120) == pytest.approx(94.74, abs=0.01)
    assert view.settle("k", 1, 100, 120) == 0.0


def test_settle_fails_outside_the_band_at_the_end():
    view = view_of([0, 100, 200], [0.0, 0.5, 0.89])
    assert view.settle("k", 1, 0, 200) is None
    assert view_of([0, 100, 200], [0.0, 0.5, 0.91]).settle("k", 1, 0, 200) is not None


def test_ramp_points_and_a_runt_pulse():
    points = stimuli.Signal(0).to(100, 60, 1).to(400, 60, 0).points(1.2)
    assert points == [(0.0, 0.0), (50.0, 0.0), (150.0, 1.2), (350.0, 1.2), (450.0, 0.0)]
    # a low phase shorter than the edges flattens where the edges meet
    runt = dict(stimuli.Signal(1).to(1000, 600, 0).to(1200, 600, 1).points(1.0))
    assert sorted(runt) == [0.0, 500.0, 700.0, 1500.0, 1700.0]
    assert runt[700.0] == runt[1500.0] == pytest.approx(0.8)
    assert runt[1700.0] == pytest.approx(1.0)


def test_max_capacitance_search_stays_under_the_limit(tmp_path, monkeypatch):
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.cell = edges.Cell("X", ["A"])
    monkeypatch.setattr(characteriser, "settling", lambda loads, states: [20.0 * load for load in loads],
                        raising=False)
    found, settle = characteriser.max_capacitance(None)
    assert found <= 25.0 < found + MAX_CAP_STEP_FF
    assert settle <= stimuli.SETTLE_PS


def test_max_capacitance_just_under_a_failed_load(monkeypatch):
    # 40.3 fF works and the first round's sixth load, 40.32 fF, does not, so every load of
    # the second round works
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.cell = edges.Cell("X", ["A"])
    monkeypatch.setattr(characteriser, "settling",
                        lambda loads, states: [400.0 if load <= 40.3 else 600.0 for load in loads],
                        raising=False)
    found, _ = characteriser.max_capacitance(None)
    assert found == 40.3


def test_max_capacitance_fails_without_a_settling_load(monkeypatch):
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.cell = edges.Cell("X", ["A"])
    monkeypatch.setattr(characteriser, "settling", lambda loads, states: [None for _ in loads],
                        raising=False)
    with pytest.raises(runs.CharError, match="does not settle"):
        characteriser.max_capacitance(None)


# --- against a hand figure and a second simulation ------------------------------------------

def schematic(name, tmp_path):
    corner = size.corners(["tt"])[0]
    header = tmp_path / "header.sp"
    header.write_text(corner.header())
    path = ROOT / "cdl" / f"{name}.cdl"
    cell = edges.cell_of(sizing.load_cell(name, ROOT / "cells"))
    netlist = runs.Netlist(cell, path, edges.netlist_ports(path, name), header, corner.vdd)
    return Characteriser(netlist, tmp_path / "run", 1.0), corner


def gate_area_um2(path, pin):
    """Gate area of each model kind driven by PIN, from W and L of the netlist's devices."""
    areas = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if words[2].upper() != pin.upper():
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        areas[words[5]] = areas.get(words[5], 0.0) + float(values["w"]) * float(values["l"])
    return areas


def oxide_ff_per_um2():
    """Cox of the kit's low-voltage devices from their oxide thickness (toxo) and epsroxo."""
    models = Path(edges.spiceinit()).parent / "models" / "sg13g2_moslv_parm.lib"
    text = models.read_text()
    out = {}
    for kind, model in (("sg13_lv_nmos", "sg13g2_lv_nmos_psp"), ("sg13_lv_pmos", "sg13g2_lv_pmos_psp")):
        block = text[text.index(f".model {model} "):]
        tox = float(re.search(r"toxo\s*=\s*'([\d.e+-]+)\*", block).group(1))
        epsr = float(re.search(r"epsroxo\s*=\s*([\d.]+)", block).group(1))
        out[kind] = epsr * 8.854e-12 / tox * 1e3
    return out


def plain_deck(tmp_path, deck_name, cell, names):
    """A second simulation: the deck of tests/cases/char_bench on CELL's schematic, and the
    charges its .meas lines print, by name."""
    deck = (CASES / deck_name).read_text().replace("@HEADER@", str(tmp_path / "header.sp"))
    deck = deck.replace("@NETLIST@", str(ROOT / f"cdl/{cell}.cdl"))
    (tmp_path / "plain").mkdir()
    shutil.copy(edges.spiceinit(), tmp_path / "plain/.spiceinit")
    (tmp_path / "plain" / deck_name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=tmp_path / "plain",
                          capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = dict(re.findall(r"^(q_\w+)\s*=\s*([-\d.e+]+)", done.stdout, re.MULTILINE))
    assert set(found) == set(names), done.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_pin_capacitance_against_the_gate_oxide(tmp_path):
    characteriser, _ = schematic("INV_X1", tmp_path)
    measured = characteriser.capacitance()["A"]
    cox = oxide_ff_per_um2()
    hand = sum(area * cox[kind] for kind, area in gate_area_um2(ROOT / "cdl/INV_X1.cdl", "A").items())
    # Cox W L over both devices: 4.35 fF; a full swing sees about 0.8 of it
    assert 4.0 < hand < 4.7
    for edge in ("rise", "fall"):
        assert 0.6 * hand < measured[edge] < 1.2 * hand


def test_energy_against_a_plain_deck(tmp_path):
    characteriser, corner = schematic("INV_X1", tmp_path)
    probe = arcs.static_probe(characteriser.cell, "k", 100, 5.0)
    view = characteriser.runner.run("energy", [probe])
    figures = arcs.static_figures(view, probe, 5.0, 0.0)

    # the same edges from PULSE sources, and VDD's charge by .meas
    found = plain_deck(tmp_path, "inv_energy.sp", "INV_X1", {"q_rise", "q_fall"})
    vdd, load = corner.vdd, 5e-15
    rise_fj = (-float(found["q_rise"]) * vdd - load * vdd * vdd) * 1e15
    fall_fj = -float(found["q_fall"]) * vdd * 1e15
    assert figures["rise_energy_fj"] == pytest.approx(rise_fj, abs=0.1)
    assert figures["fall_energy_fj"] == pytest.approx(fall_fj, abs=0.1)
    # the load's own C V^2 is left out, and the rest is a few fJ, not twice or half of it
    assert 0.5 < figures["rise_energy_fj"] < 5.0


def test_loads_either_side_of_max_capacitance(tmp_path):
    characteriser, _ = schematic("INV_X1", tmp_path)
    found, _ = characteriser.max_capacitance(None)
    under, past = characteriser.settling([found * 0.99, found * 1.02], None)
    assert under is not None and under <= stimuli.SETTLE_PS
    assert past is None or past > stimuli.SETTLE_PS


def test_leakage_operating_point_against_a_transient(tmp_path):
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    # a pass with CLK high: every node is driven, so the DC point and a long transient agree
    levels = {"CLK": 1, "A": 1}
    probe = characteriser._state_probe(levels, 1, "p")
    view = characteriser.runner.run("state", [probe])
    nodes = {node: view.waves["p"].at(column, probe.meta["stop"]) for node, column in view.nodes("p").items()}
    point, level = characteriser._operating_points([(levels, nodes, None)])[0]
    assert level == pytest.approx(1.2, abs=0.05)
    settled = characteriser._transient_leakage(levels)
    assert 50 < point < 5000
    assert settled == pytest.approx(point, rel=0.25)


# --- the transient limit and the costs ------------------------------------------------------

class Stopped(runs.Runner):
    def _deck(self, kind, probes, tmax_ps):
        self.decks = getattr(self, "decks", 0) + 1
        return [edges.Wave({"time": [0.0, 1.0]}) for _ in probes], 0.0


@pytest.mark.parametrize("shared", [False, True])
def test_transient_limit_at_the_limit_and_one_past_it(tmp_path, shared):
    import multiprocessing
    counter = multiprocessing.get_context("fork").Value("q", 0) if shared else None
    budget = runs.Budget(limit=5, counter=counter)
    runner = Stopped(runs.Netlist(edges.Cell("X", []), tmp_path, [], tmp_path, 1.2), tmp_path, budget)
    probe = stimuli.Probe("p", {}, 1.0, meta={"stop": 10.0})
    runner.run("k", [probe] * 3)
    runner.run("k", [probe] * 2)
    assert runner.counts == {"k": 5} and runner.decks == 2
    # the next batch would pass the limit: it stops before its deck runs
    with pytest.raises(runs.CharError, match="6 transients, over the limit of 5"):
        runner.run("k", [probe])
    assert runner.decks == 2


def test_a_library_run_over_the_limit_fails(monkeypatch, capsys):
    from usher import cli
    from usher.char import records

    def over(*args, **kwargs):
        raise runs.CharError("X constraints: 15001 transients, over the limit of 15000")
    monkeypatch.setattr(records, "run_library", over)
    assert cli.main(["lib", "--corner", "tt", "--cells", "X", "--budget", ""]) == 1
    assert "over the limit" in capsys.readouterr().err


def test_costs_add_up_by_kind_and_cell():
    done = [{"cell": "A", "corner": "tt", "transients": 3, "by_kind": {"k": 2, "m": 1},
             "cpu_by_kind": {"k": 1.5, "m": 0.5}, "runs": 2, "python_cpu_s": 0.25, "data_pins": 1,
             "seeds": {"confirmed": 5, "searched": 1}},
            {"cell": "B", "corner": "ss", "transients": 4, "by_kind": {"k": 4},
             "cpu_by_kind": {"k": 2.0}, "runs": 1, "python_cpu_s": 0.75, "data_pins": 2,
             "seeds": {"confirmed": 2, "searched": 0}}]
    costs = records.Costs(done, 10.0, 2)
    assert costs.total == 7
    assert costs.by_kind() == {"k": [6, 3.5], "m": [1, 0.5]}
    text = costs.report("usher lib --corner tt,ss --jobs 2", 15000)
    assert text.startswith("# generated by usher lib --corner tt,ss --jobs 2\n")
    assert "CPU: 5.0 s (0.08 min), ngspice 4.0 s, python 1.0 s" in text
    assert "data pins: 3, 0.03 CPU-min a data pin" in text
    assert "searches from the reference library: 7 confirmed there, 1 searched on" in text


# --- the precharge in the energy tables --------------------------------------------------------

def test_a_cycle_in_which_y_falls_against_a_plain_deck(tmp_path):
    characteriser, corner = schematic("ANT_BUF_X1", tmp_path)
    characteriser.slews = (100,)
    characteriser.leak_pw = 0.0
    tables, rest = characteriser.clock_grid([1.0, 5.0], (frozenset({"A"}), frozenset()))
    # the arc's fall energy and CLK's own fall under !A & !Y sum to the whole cycle
    table_fj = tables["fall_energy"][0][1] + rest["rest_fall_fj"][0]

    found = plain_deck(tmp_path, "ant_cycle.sp", "ANT_BUF_X1", {"q_cycle", "q_stop"})
    cycle_fj = -found["q_cycle"] * corner.vdd * 1e15
    stop_fj = -found["q_stop"] * corner.vdd * 1e15
    assert table_fj == pytest.approx(cycle_fj, abs=0.2)
    # the precharge after Y fell is in the arc: the cycle is more than a stop after a stop
    assert cycle_fj > stop_fj + 0.5
    # CLK's own rise and fall under !A & !Y are that stop after a stop
    assert rest["rest_rise_fj"][0] + rest["rest_fall_fj"][0] == pytest.approx(stop_fj, abs=0.2)


def test_a_data_pins_energy_against_a_plain_deck(tmp_path):
    characteriser, corner = schematic("ANT_BUF_X1", tmp_path)
    characteriser.leak_pw = 0.0
    found = characteriser.pin_energy()["A"][0]
    index = list(stimuli.INPUT_SLEWS_PS).index(100)

    plain = plain_deck(tmp_path, "ant_pin_energy.sp", "ANT_BUF_X1", {"q_rise", "q_fall"})
    for edge in ("rise", "fall"):
        assert found[edge][index] == pytest.approx(-plain[f"q_{edge}"] * corner.vdd * 1e15, abs=0.05)
    # A's edges draw unlike energies, so swapped edges would show
    assert abs(found["fall"][index] - found["rise"][index]) > 0.2


# --- setups against direct runs ----------------------------------------------------------------

def reference_grid(characteriser, loads):
    """CLK-to-Y tables at 10 and 100 ps for the push-out of setup_rising."""
    characteriser.slews = (10, 100)
    tables, _ = characteriser.clock_grid(loads, (frozenset({"A"}), frozenset()))
    characteriser.grid = (loads, tables)


def direct(characteriser, found, x, key):
    """The cell at one load a transient, each load of FOUND's point: margins by load."""
    single = [search.Search(characteriser, found.kind, found.pin, found.side, found.data_slew,
                            found.clock_slew, found.all_loads, 0.0, load=load) for load in found.all_loads]
    for s in single:
        # the definition itself, without the search's guard
        s.guard = 0.0
    probes = [s.probe(x, f"{key}{i}") for i, s in enumerate(single)]
    view = characteriser.runner.run("direct", probes)
    return {s.load: s.margin(view, probe) for s, probe in zip(single, probes)}


def test_setups_set_by_either_load_against_direct_runs(tmp_path):
    from usher.char.check import short_of
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    loads = (1.0, 9.0)
    reference_grid(characteriser, list(loads))
    # setup_falling at 100 ps edges is set by the heavier load, setup_rising with a 1 ns data edge
    # by 1 fF (the extracted cells at tt behave alike)
    points = [search.Search(characteriser, "setup_falling", "A", frozenset(), 100, 100, loads, 100.0, load=1.0),
              search.Search(characteriser, "setup_rising", "A", frozenset(), 1000, 10, loads, 100.0, load=9.0)]
    points = search.at_every_load(characteriser.runner, points)
    assert [p.load for p in points] == [9.0, 1.0]
    for found in points:
        at = direct(characteriser, found, -found.value, "at")
        short = direct(characteriser, found, -short_of(found.value), "short")
        assert all(m >= 0 for m in at.values()), (found.kind, at)
        assert short[found.load] < 0, (found.kind, short)


def test_regula_falsi_and_bisection_agree_on_a_real_setup(tmp_path):
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    found = {}
    for method in (search.bisect, search.falsi):
        point = search.Search(characteriser, "setup_falling", "A", frozenset(), 100, 10, (5.0,), 100.0)
        method(characteriser.runner, [point])
        found[method.__name__] = point.value
    assert 40 < found["bisect"] < 250
    assert abs(found["falsi"] - found["bisect"]) <= max(search.RESOLUTION_PS, 0.02 * found["bisect"])


def test_low_time_against_direct_runs(tmp_path):
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    low = search.LowSearch(characteriser, 100, (5.0,))
    search.falsi(characteriser.runner, [low])
    assert 50 < low.value < 500
    probes = [low.probe(low.value, "at"), low.probe(0.7 * low.value, "short")]
    view = characteriser.runner.run("direct", probes)
    at, short = (low.margin(view, probe) for probe in probes)
    assert at >= 0 and short < 0


def test_a_session_whose_cell_is_missing_fails(tmp_path):
    characteriser, _ = schematic("INV_X1", tmp_path)
    netlist = characteriser.netlist
    broken = tmp_path / "broken.cdl"
    broken.write_text(Path(netlist.path).read_text().replace(".SUBCKT INV_X1", ".SUBCKT INV_X9"))
    runner = runs.Runner(runs.Netlist(netlist.cell, broken, netlist.ports, netlist.header, netlist.vdd),
                         tmp_path / "broken")
    probe = arcs.static_probe(netlist.cell, "k", 100, 5.0)
    with pytest.raises(runs.CharError, match="ngspice"):
        runner.run("clock_arcs", [probe])
    runner.close()


def test_cpu_is_shared_by_the_probes_of_a_deck():
    runner = runs.Runner(runs.Netlist(edges.Cell("X", []), Path("."), [], Path("."), 1.2), Path("."))
    runner.charge({"setup_rising": 3, "hold_rising": 1}, 2.0)
    runner.charge({"setup_rising": 1}, 0.5)
    assert runner.cpu == pytest.approx({"setup_rising": 2.0, "hold_rising": 0.5})


def test_cpu_of_a_run_against_the_kernels_count(tmp_path):
    import resource

    def children_s():
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return used.ru_utime + used.ru_stime

    before = children_s()
    characteriser, _ = schematic("INV_X1", tmp_path)
    probes = [arcs.static_probe(characteriser.cell, f"k{i}", 100, 5.0) for i in range(12)]
    characteriser.runner.run("clock_arcs", probes, tmax_ps=runs.ARC_TMAX_PS)
    characteriser.runner.close()
    total = children_s() - before
    cpu = characteriser.runner.cpu["clock_arcs"]
    # the kernel counts the ngspice process once it has been reaped, its start-up (about 0.3 s)
    # included, which no run is charged
    assert 0.5 * total < cpu <= total + 0.02, (cpu, total)


class FakeLow(search.Bracket):
    """A low-time search whose limit is a table of (slew, load)."""
    kind_name, kind, works_above = "pulse_low", "min_pulse_width_low", True
    limits = {}

    def __init__(self, owner, clock_slew, loads, guess=None, slope=None, load=None):
        self.owner, self.clock_slew, self.all_loads = owner, clock_slew, tuple(loads)
        self.load = self.all_loads[0] if load is None else load
        self.guess, self.slope = guess, slope

    def window(self):
        return 0.0, 2000.0

    def bounds(self):
        return (self.guess - 8, self.guess + 8) if self.guess is not None else self.window()

    def probe(self, x, key):
        return stimuli.Probe(key, {}, self.load, meta={"x": x})

    def margin(self, view, probe):
        return probe.meta["x"] - self.limits[(self.clock_slew, self.load)]

    def twin(self, load, guess=None, slope=None):
        return FakeLow(self.owner, self.clock_slew, self.all_loads, guess, slope, load)


@pytest.mark.parametrize("worst", [300, 100])
def test_the_worst_low_time_over_the_slews(monkeypatch, worst):
    from usher.char import cell as cell_module
    limits = {(slew, load): 50.0 + slew / 2 + load for slew in stimuli.CLOCK_SLEWS_PS for load in (1.0, 5)}
    limits[(worst, 1.0)] = 400.0
    monkeypatch.setattr(FakeLow, "limits", limits)
    monkeypatch.setattr(cell_module, "LowSearch", FakeLow)
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.runner = Counter()
    low, rows = characteriser.min_low()
    assert 400.0 <= low <= 400.0 + search.RESOLUTION_PS
    # every figure as the record gives it, rounded away from the failing side
    low = _up(low)
    by_slew = {row["slew_ps"]: row for row in rows}
    assert sorted(by_slew) == list(stimuli.CLOCK_SLEWS_PS)
    assert by_slew[worst]["set_by_ff"] == 1.0
    # the others work at the worst's value, or were searched and are no worse
    assert all(row.get("low_ps", row.get("works_at_ps")) <= low for row in rows)


def test_the_short_history_and_a_guess_against_bisection(tmp_path):
    """The faster methods at one point each: one warm-up cycle against the longer history,
    and regula falsi from a neighbour's value and slope against bisection from the bounds."""
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    layout = search.Search.layout

    def longer(self):
        levels, k, level, edge = layout(self)
        return [frozenset(), *levels], k + 1, level, edge

    found = {}
    for name, method, history in (("bisect", search.bisect, longer), ("falsi", search.falsi, layout)):
        search.Search.layout = history
        try:
            point = search.Search(characteriser, "hold_falling", "A", frozenset(), 100, 100, (1.0,), 100.0)
            method(characteriser.runner, [point])
        finally:
            search.Search.layout = layout
        found[name] = point.value
    assert abs(found["falsi"] - found["bisect"]) <= max(search.RESOLUTION_PS, 0.02 * abs(found["bisect"]))

    wide = search.Search(characteriser, "setup_falling", "A", frozenset(), 100, 100, (1.0,), 100.0)
    search.bisect(characteriser.runner, [wide])
    guided = search.Search(characteriser, "setup_falling", "A", frozenset(), 100, 10, (1.0,), 100.0,
                           guess=wide.value, slope=-0.02)
    reference = search.Search(characteriser, "setup_falling", "A", frozenset(), 100, 10, (1.0,), 100.0)
    search.falsi(characteriser.runner, [guided])
    search.bisect(characteriser.runner, [reference])
    assert abs(guided.value - reference.value) <= max(search.RESOLUTION_PS, 0.02 * abs(reference.value))
