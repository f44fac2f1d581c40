"""ANT_AND2_X1's energies at tt against plain decks on its extracted netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usher import edges, size, sizing
from usher.char import arcs, reference, runs, stimuli
from usher.char.cell import Characteriser

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char_bench"
LIBERTY = ROOT / "lib" / "usher_tt.lib"
CELL = "ANT_AND2_X1"
PASS = frozenset({"A", "B"})
WHEN_HIGH = "(A & B) & Y"
SLEW_PS = 100
TOLERANCE_FJ = 0.2
LIGHT, HEAVY = 0, 1
MEASURE = re.compile(r"^meas tran (q_\w+) integ i\(vdd\) from=([\d.]+)p to=([\d.]+)p$", re.MULTILINE)


class Unread(Exception):
    pass


# --- the Liberty's figures --------------------------------------------------------------------

def numbers(group, key):
    rows = group.attributes.get(key)
    if rows is None:
        raise Unread(f"{group.name} at line {group.line} has no {key}")
    rows = rows if isinstance(rows, list) else [rows]
    return [[float(item) for item in row.split(",")] for row in rows]


def only(groups, what):
    if len(groups) != 1:
        raise Unread(f"{len(groups)} groups of {what}")
    return groups[0]


def position(values, wanted, what):
    found = [k for k, value in enumerate(values) if abs(value - wanted) < 1e-6]
    if not found:
        raise Unread(f"no {what} {wanted:g} in {values}")
    return found[0]


class Liberty:
    """ANT_AND2_X1's energies in fJ (pJ in the file), at 100 ps edges."""

    def __init__(self, text, path):
        cell = only(reference.parse(text, path).find("cell", CELL), f"cell {CELL}")
        self.leak_pw = float(cell.attributes["cell_leakage_power"])
        self.cell = cell

    def table(self, pin, edge, when=None, related=None):
        groups = [group for group in only(self.cell.find("pin", pin), f"pin {pin}").find("internal_power")
                  if group.attributes.get("when") == when and group.attributes.get("related_pin") == related]
        power = only(groups, f"{pin} internal_power ({when or related})")
        return only(power.find(f"{edge}_power"), f"{pin} {edge}_power ({when or related})")

    def loads_ff(self):
        return [value * 1000 for value in numbers(self.table("Y", "rise", related="CLK"), "index_2")[0]]

    def clock_fj(self, edge, when):
        table = self.table("CLK", edge, when=when)
        slews = [value * 1000 for value in numbers(table, "index_1")[0]]
        return numbers(table, "values")[0][position(slews, SLEW_PS, "slew")] * 1000

    def arc_fj(self, related, edge, load_ff):
        table = self.table("Y", edge, related=related)
        slews = [value * 1000 for value in numbers(table, "index_1")[0]]
        loads = [value * 1000 for value in numbers(table, "index_2")[0]]
        row = numbers(table, "values")[position(slews, SLEW_PS, "slew")]
        return row[position(loads, load_ff, "load")] * 1000


# --- the plain decks --------------------------------------------------------------------------

def run_deck(folder, name, text, netlist, load_ff, leak_pw):
    """Each window of a deck's .meas lines: VDD's energy less leakage at LEAK_PW, fJ."""
    windows = {key: (float(t0), float(t1)) for key, t0, t1 in MEASURE.findall(text)}
    text = text.replace("@HEADER@", str(netlist.header)).replace("@NETLIST@", str(netlist.path))
    text = text.replace("@LOAD@", f"{load_ff:g}f")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(edges.spiceinit(), folder / ".spiceinit")
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    found = {key: (float(charge), float(t0) * 1e12, float(t1) * 1e12) for key, charge, t0, t1 in
             re.findall(r"^(q_\w+)\s*=\s*([-\d.e+]+)\s+from=\s*([-\d.e+]+)\s+to=\s*([-\d.e+]+)",
                        done.stdout, re.MULTILINE)}
    # ngspice cuts a window that runs past the end of the transient short, and says so only in
    # the times it prints (to 6 digits)
    missing = sorted(key for key, window in windows.items()
                     if key not in found or any(abs(a - b) > 0.1 for a, b in zip(found[key][1:], window)))
    if not windows or missing:
        raise Unread(f"{folder / name}: not measured over its window: {', '.join(missing) or 'no window'}\n"
                     f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {key: -found[key][0] * netlist.vdd * 1e15 - leak_pw * (t1 - t0) * 1e-9
            for key, (t0, t1) in windows.items()}


class Bench:
    """The characteriser's figures at the Liberty's lightest and heaviest loads, and the decks',
    on one extracted netlist."""

    def __init__(self, netlist, folder, liberty):
        self.netlist, self.folder, self.liberty = netlist, folder, liberty
        self.vdd = netlist.vdd
        loads = liberty.loads_ff()
        self.loads = [loads[0], loads[-1]]
        self.found = {}

        characteriser = Characteriser(netlist, folder / "char", 1.0)
        characteriser.slews = (SLEW_PS,)
        characteriser.leak_pw = liberty.leak_pw
        try:
            self.tables, self.rest = characteriser.clock_grid(self.loads, (PASS, frozenset()))
            probes = [characteriser._data_probe("A", frozenset({"B"}), SLEW_PS, load, f"d{k}")
                      for k, load in enumerate(self.loads)]
            view = characteriser.runner.run("data_arcs", probes, probes[0].meta["stop"], runs.ARC_TMAX_PS)
            self.data = [characteriser._data_figures(view, probe)["rise_energy_fj"] for probe in probes]
        finally:
            characteriser.runner.close()

    def deck(self, name, load_ff, text=None):
        if text is not None:
            return run_deck(self.folder / "garbled", name, text, self.netlist, load_ff, self.liberty.leak_pw)
        if (name, load_ff) not in self.found:
            self.found[(name, load_ff)] = run_deck(self.folder / f"{Path(name).stem}_{load_ff:g}", name,
                                                   (CASES / name).read_text(), self.netlist, load_ff,
                                                   self.liberty.leak_pw)
        return self.found[(name, load_ff)]


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy_decks")
    corner = size.corners(["tt"])[0]
    cell = edges.cell_of(sizing.load_cell(CELL, ROOT / "cells"))
    netlist = runs.netlist_of(cell, corner, extracted(CELL).parent, folder)
    return Bench(netlist, folder, Liberty(LIBERTY.read_text(), LIBERTY))


# --- the clock probe's windows ----------------------------------------------------------------

def level_at(signal, t):
    level = signal.start
    for t50, _, to in signal.edges:
        if t50 <= t:
            level = to
    return level


@pytest.mark.parametrize("slew", stimuli.CLOCK_SLEWS_PS)
@pytest.mark.parametrize("fall_state", [frozenset(), frozenset({"A"})], ids=["none", "A"])
@pytest.mark.parametrize("rest", [True, False], ids=["rest", "no_rest"])
def test_no_window_of_the_clock_probe_holds_a_data_edge(rest, fall_state, slew):
    cell = edges.cell_of(sizing.load_cell(CELL, ROOT / "cells"))
    probe = arcs.clock_probe(cell, "k", slew, 1.0, PASS, fall_state, rest=rest)
    clock, fall = probe.meta["clock"], probe.meta["fall"]
    half = clock.half()

    # each cycle measured: its state and the one before it
    cycles = {arcs.RISE_CYCLE: (frozenset(), PASS), fall: (PASS, fall_state)}
    if rest:
        assert fall == arcs.FALL_CYCLE
        cycles.update({arcs.AGAIN_CYCLE: (PASS, PASS), arcs.REST_CYCLE: (fall_state, fall_state)})
    for k, states in cycles.items():
        for cycle, state in zip((k - 1, k), states):
            high = {pin for pin in cell.data if level_at(probe.signals[pin], clock.rise(cycle))}
            assert high == state, (k, cycle)

    # the windows of clock_figures, the rest's fall up to the end
    windows = [(clock.rise(k) - half, clock.rise(k + 1) - half) for k in cycles if k != arcs.REST_CYCLE]
    if rest:
        windows.append((clock.rise(arcs.REST_CYCLE) - half, clock.end))
    for pin in cell.data:
        for t50, edge_slew, _ in probe.signals[pin].edges:
            ramp = stimuli.ramp_ps(edge_slew)
            assert not [w for w in windows if t50 + ramp / 2 > w[0] and t50 - ramp / 2 < w[1]], (pin, t50)

    # without the rest the probe ends with its last window
    assert probe.meta["stop"] == (clock.end if rest else clock.rise(fall + 1))
    assert probe.meta["stop"] >= max(end for _, end in windows)


# --- against the decks ------------------------------------------------------------------------

@pytest.mark.parametrize("column", [LIGHT, HEAVY], ids=["lightest", "heaviest"])
def test_a_cycle_in_which_y_rises(bench, column):
    load = bench.loads[column]
    cycle = bench.deck("ant_and2_pass.sp", load)["q_rise_cycle"] - load * bench.vdd ** 2
    liberty = bench.liberty

    # the arc and CLK's fall under (A & B) & Y add up to the cycle
    arc = bench.tables["rise_energy"][0][column]
    assert arc + bench.rest["again_fall_fj"][0] == pytest.approx(cycle, abs=TOLERANCE_FJ)
    assert liberty.arc_fj("CLK", "rise", load) + liberty.clock_fj("fall", WHEN_HIGH) == \
        pytest.approx(cycle, abs=TOLERANCE_FJ)

    # swapped edges would show, since Y's fall draws far less
    assert arc - bench.tables["fall_energy"][0][column] > 2 * TOLERANCE_FJ
    assert liberty.arc_fj("CLK", "rise", load) - liberty.arc_fj("CLK", "fall", load) > 2 * TOLERANCE_FJ


def test_clock_edges_with_y_high(bench):
    found = bench.deck("ant_and2_pass.sp", bench.loads[LIGHT])
    for edge in ("rise", "fall"):
        deck = found[f"q_again_{edge}"]
        assert bench.rest[f"again_{edge}_fj"][0] == pytest.approx(deck, abs=TOLERANCE_FJ), edge
        assert bench.liberty.clock_fj(edge, WHEN_HIGH) == pytest.approx(deck, abs=TOLERANCE_FJ), edge
        # half or twice the figure would be off by more than the tolerance
        assert abs(deck) > 2 * TOLERANCE_FJ

    # dyn's precharge is in CLK's fall, so swapped edges would show
    assert found["q_again_fall"] - found["q_again_rise"] > 2 * TOLERANCE_FJ


def test_a_cycle_in_which_y_stays_high(bench):
    load = bench.loads[LIGHT]
    found = bench.deck("ant_and2_pass.sp", load)
    cycle = found["q_again_cycle"]
    assert bench.rest["again_rise_fj"][0] + bench.rest["again_fall_fj"][0] == \
        pytest.approx(cycle, abs=TOLERANCE_FJ)
    assert bench.liberty.clock_fj("rise", WHEN_HIGH) + bench.liberty.clock_fj("fall", WHEN_HIGH) == \
        pytest.approx(cycle, abs=TOLERANCE_FJ)

    # a cycle in which Y rises charges Y's own node as well, well under 1.5 fF
    rise = found["q_rise_cycle"] - load * bench.vdd ** 2
    assert 0 < rise - cycle < 1.5 * bench.vdd ** 2


@pytest.mark.parametrize("column", [LIGHT, HEAVY], ids=["lightest", "heaviest"])
def test_a_data_pins_rise(bench, column):
    load = bench.loads[column]
    deck = bench.deck("ant_and2_data.sp", load)["q_data_rise"] - load * bench.vdd ** 2
    assert bench.data[column] == pytest.approx(deck, abs=TOLERANCE_FJ)
    assert bench.liberty.arc_fj("A", "rise", load) == pytest.approx(deck, abs=TOLERANCE_FJ)
    assert deck > 2 * TOLERANCE_FJ


@pytest.mark.parametrize("name, key", [("ant_and2_pass.sp", "q_rise_cycle"),
                                       ("ant_and2_data.sp", "q_data_rise")])
def test_the_load_is_left_out_where_y_rises(bench, name, key):
    """The heavier load draws its C V^2 more from VDD, and the arc moves by far less, so a C V^2
    left in or taken out twice would show."""
    light, heavy = bench.loads
    load_fj = (heavy - light) * bench.vdd ** 2
    drawn = [bench.deck(name, load)[key] for load in bench.loads]
    assert drawn[HEAVY] - drawn[LIGHT] == pytest.approx(load_fj, rel=0.15)

    related = "A" if name == "ant_and2_data.sp" else "CLK"
    ours = bench.data if related == "A" else bench.tables["rise_energy"][0]
    for arc in (ours, [bench.liberty.arc_fj(related, "rise", load) for load in bench.loads]):
        assert abs(arc[HEAVY] - arc[LIGHT]) < 0.15 * load_fj


# --- garbled inputs ---------------------------------------------------------------------------

def test_a_deck_that_ends_inside_its_windows_fails(bench):
    text = (CASES / "ant_and2_pass.sp").read_text()
    assert "tran 0.1p 11000p " in text
    short = text.replace("tran 0.1p 11000p ", "tran 0.1p 9500p ")
    with pytest.raises(Unread, match="not measured over its window: q_again_cycle, q_again_fall\n"):
        bench.deck("ant_and2_pass.sp", bench.loads[LIGHT], short)


@pytest.mark.parametrize("old, new, says", [
    ('when : "(A & B) & Y";', 'when : "(A & B)";', r"CLK internal_power \(\(A & B\) & Y\)"),
    ("cell (ANT_AND2_X1)", "cell (ANT_AND2_X2)", "groups of cell ANT_AND2_X1"),
    ('index_1 ("0.01, 0.03, 0.1, 0.2, 0.3");', 'index_1 ("0.01, 0.03, 0.11, 0.2, 0.3");', "no slew 100")])
def test_a_liberty_without_the_figure_fails(old, new, says):
    # garbled inside the cell's own group
    text = LIBERTY.read_text()
    start = text.index(f"cell ({CELL})")
    assert old in text[start:]
    garbled = text[:start] + text[start:].replace(old, new, 1)
    with pytest.raises(Unread, match=says):
        Liberty(garbled, LIBERTY).clock_fj("rise", WHEN_HIGH)
