import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usher import char, edges, size, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "char_bench"


# --- searches and picks ---------------------------------------------------------------------

class Point(char.Bracket):
    kind_name = "points"

    def __init__(self, limit, above=True, window=(-100.0, 100.0), start=(-10.0, 10.0)):
        self.limit, self.above, self._window, self.start = limit, above, window, start

    def describe(self):
        return f"point {self.limit}"

    def window(self):
        return self._window

    def bounds(self):
        return self.start

    def report(self, x):
        return x

    def probe(self, x, key):
        return char.Probe(key, {}, 1.0, meta={"x": x})

    def works(self, view, probe):
        x = probe.meta["x"]
        return x >= self.limit if self.above else x <= self.limit


class Counter:
    def __init__(self):
        self.transients = 0

    def run(self, kind, probes, stop_ps=None):
        self.transients += len(probes)
        return None


@pytest.mark.parametrize("limit", [-7.3, 0.0, 8.9])
@pytest.mark.parametrize("above", [True, False])
def test_bisection_ends_on_the_working_side(limit, above):
    point = Point(limit, above)
    char.bisect(Counter(), [point])
    assert abs(point.value - limit) <= char.RESOLUTION_PS
    assert (point.value >= limit) if above else (point.value <= limit)


def test_bisection_widens_inside_its_window():
    point = Point(63.0)
    runner = Counter()
    char.bisect(runner, [point])
    assert 63.0 <= point.value <= 64.0
    assert runner.transients < 30


def test_bisection_that_never_changes_fails():
    with pytest.raises(char.CharError, match="works from -100 to 100 ps"):
        char.bisect(Counter(), [Point(-500.0)])
    with pytest.raises(char.CharError, match="fails from -100 to 100 ps"):
        char.bisect(Counter(), [Point(500.0)])


def test_slowest_state_in_both_orders():
    a, b = frozenset({"A"}), frozenset({"B"})
    assert char.slowest([(a, 90.0), (b, 95.0)], "rise") == b
    assert char.slowest([(b, 95.0), (a, 90.0)], "rise") == b
    assert char.slowest([(a, 95.0), (b, 90.0)], "rise") == a


@pytest.mark.parametrize("bad", [None, math.nan])
def test_slowest_state_with_a_missing_delay_fails(bad):
    with pytest.raises(char.CharError, match="no delay in state B"):
        char.slowest([(frozenset({"A"}), 90.0), (frozenset({"B"}), bad)], "rise")
    with pytest.raises(char.CharError, match="no state"):
        char.slowest([], "rise")


# --- waveforms ------------------------------------------------------------------------------

def view_of(times, values, vdd=1.0):
    return char.View({"k": edges.Wave({"time": times, "v(y_k)": values})}, vdd)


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
    points = char.Signal(0).to(100, 60, 1).to(400, 60, 0).points(1.2)
    assert points == [(0.0, 0.0), (50.0, 0.0), (150.0, 1.2), (350.0, 1.2), (450.0, 0.0)]
    # a low phase shorter than the edges flattens where the edges meet
    runt = dict(char.Signal(1).to(1000, 600, 0).to(1200, 600, 1).points(1.0))
    assert sorted(runt) == [0.0, 500.0, 700.0, 1500.0, 1700.0]
    assert runt[700.0] == runt[1500.0] == pytest.approx(0.8)
    assert runt[1700.0] == pytest.approx(1.0)


def test_max_capacitance_search_stays_under_the_limit(tmp_path, monkeypatch):
    characteriser = char.Characteriser.__new__(char.Characteriser)
    characteriser.cell = edges.Cell("X", ["A"])
    monkeypatch.setattr(characteriser, "settling", lambda loads, states: [20.0 * load for load in loads],
                        raising=False)
    found, settle = characteriser.max_capacitance(None)
    assert found <= 25.0 < found * char.MAX_CAP_RATIO + 0.01
    assert settle <= char.SETTLE_PS


def test_max_capacitance_just_under_a_failed_load(monkeypatch):
    # 40.3 fF works and the first round's sixth load, 40.32 fF, does not, so every load of
    # the second round works
    characteriser = char.Characteriser.__new__(char.Characteriser)
    characteriser.cell = edges.Cell("X", ["A"])
    monkeypatch.setattr(characteriser, "settling",
                        lambda loads, states: [400.0 if load <= 40.3 else 600.0 for load in loads],
                        raising=False)
    found, _ = characteriser.max_capacitance(None)
    assert 40.3 / char.MAX_CAP_RATIO <= found <= 40.3


def test_max_capacitance_fails_without_a_settling_load(monkeypatch):
    characteriser = char.Characteriser.__new__(char.Characteriser)
    characteriser.cell = edges.Cell("X", ["A"])
    monkeypatch.setattr(characteriser, "settling", lambda loads, states: [None for _ in loads],
                        raising=False)
    with pytest.raises(char.CharError, match="does not settle"):
        characteriser.max_capacitance(None)


# --- against a hand figure and a second simulation ------------------------------------------

def schematic(name, tmp_path):
    corner = size.corners(["tt"])[0]
    header = tmp_path / "header.sp"
    header.write_text(corner.header())
    path = ROOT / "cdl" / f"{name}.cdl"
    cell = edges.cell_of(sizing.load_cell(name, ROOT / "cells"))
    netlist = char.Netlist(cell, path, edges.netlist_ports(path, name), header, corner.vdd)
    return char.Characteriser(netlist, tmp_path / "run", 1.0), corner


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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_pin_capacitance_against_the_gate_oxide(tmp_path):
    characteriser, _ = schematic("INV_X1", tmp_path)
    measured = characteriser.capacitance()["A"]
    cox = oxide_ff_per_um2()
    hand = sum(area * cox[kind] for kind, area in gate_area_um2(ROOT / "cdl/INV_X1.cdl", "A").items())
    # Cox W L over both devices: 4.35 fF; a full swing sees about 0.8 of it
    assert 4.0 < hand < 4.7
    for edge in ("rise", "fall"):
        assert 0.6 * hand < measured[edge] < 1.2 * hand


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_energy_against_a_plain_deck(tmp_path):
    characteriser, corner = schematic("INV_X1", tmp_path)
    probe = char.static_probe(characteriser.cell, "k", 100, 5.0)
    view = characteriser.runner.run("energy", [probe])
    figures = char.static_figures(view, probe, 5.0, 0.0)

    # the same edges from PULSE sources, and VDD's charge by .meas
    deck = (CASES / "inv_energy.sp").read_text().replace("@HEADER@", str(tmp_path / "header.sp"))
    deck = deck.replace("@NETLIST@", str(ROOT / "cdl/INV_X1.cdl"))
    (tmp_path / "plain").mkdir()
    shutil.copy(edges.spiceinit(), tmp_path / "plain/.spiceinit")
    (tmp_path / "plain/inv_energy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "inv_energy.sp"], cwd=tmp_path / "plain",
                          capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = dict(re.findall(r"^(q_\w+)\s*=\s*([-\d.e+]+)", done.stdout, re.MULTILINE))
    assert set(found) == {"q_rise", "q_fall"}, done.stdout[-2000:]
    vdd, load = corner.vdd, 5e-15
    rise_fj = (-float(found["q_rise"]) * vdd - load * vdd * vdd) * 1e15
    fall_fj = -float(found["q_fall"]) * vdd * 1e15
    assert figures["rise_energy_fj"] == pytest.approx(rise_fj, abs=0.1)
    assert figures["fall_energy_fj"] == pytest.approx(fall_fj, abs=0.1)
    # the load's own C V^2 is left out, and the rest is a few fJ, not twice or half of it
    assert 0.5 < figures["rise_energy_fj"] < 5.0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_setup_by_bisection_against_direct_runs(tmp_path):
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    search = char.Search(characteriser, "setup_falling", "A", frozenset(), 100, 100, 5.0, 100.0)
    char.bisect(characteriser.runner, [search])
    setup = search.value
    assert 40 < setup < 200
    # direct runs: A rising SETUP before CLK falls is kept through the float; 30 % later it is not
    probes = [search.probe(-setup, "at"), search.probe(-0.7 * setup, "short")]
    view = characteriser.runner.run("direct", probes)
    lowest = {}
    for probe in probes:
        clock = probe.meta["clock"]
        floating = (clock.fall(2) + clock.half(), clock.rise(3) - clock.half())
        lowest[probe.key] = view.least(probe.key, "y", *floating)
    assert lowest["at"] >= 1 - char.BAND
    assert lowest["short"] < 1 - char.BAND


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_loads_either_side_of_max_capacitance(tmp_path):
    characteriser, _ = schematic("INV_X1", tmp_path)
    found, _ = characteriser.max_capacitance(None)
    under, past = characteriser.settling([found * 0.99, found * 1.02], None)
    assert under is not None and under <= char.SETTLE_PS
    assert past is None or past > char.SETTLE_PS


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_low_time_by_bisection_against_direct_runs(tmp_path):
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    search = char.LowSearch(characteriser, 100, 5.0)
    char.bisect(characteriser.runner, [search])
    low = search.value
    assert 50 < low < 500
    # a stop after a pass, after a low phase of LOW and of 30 % less
    probes = [search.probe(low, "at"), search.probe(0.7 * low, "short")]
    view = characteriser.runner.run("direct", probes)
    figures = {}
    for probe in probes:
        clock = probe.meta["clock"]
        up, down = clock.rise(3), clock.fall(3)
        figures[probe.key] = (view.level(probe.key, down - clock.half()),
                              view.least(probe.key, "dyn", up - clock.half(), down - clock.half()))
    assert figures["at"][0] <= char.BAND and figures["at"][1] >= 1 - char.BAND
    assert figures["short"][0] > char.BAND or figures["short"][1] < 1 - char.BAND


def test_transient_count_over_the_limit_fails(monkeypatch, tmp_path, capsys):
    from usher import cli, liberty
    monkeypatch.setattr(liberty, "write_all", lambda *args, **kwargs: [])
    for total, code in ((char.TRANSIENT_LIMIT, 0), (char.TRANSIENT_LIMIT + 1, 1)):
        monkeypatch.setattr(char, "run_library",
                            lambda *args, total=total, **kwargs: ([("X", "tt", total, {}, 1)], total, {"k": total}))
        assert cli.main(["lib", "--corner", "tt", "--cells", "X"]) == code
    assert "over the limit" in capsys.readouterr().err


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_leakage_operating_point_against_a_transient(tmp_path):
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    # a pass with CLK high: every node is driven, so the DC point and a long transient agree
    levels = {"CLK": 1, "A": 1}
    probe = characteriser._state_probe(levels, 1, "p")
    view = characteriser.runner.run("state", [probe])
    nodes = {node: view.waves["p"].at(column, probe.meta["stop"]) for node, column in view.nodes("p").items()}
    point, level = characteriser._operating_point(levels, nodes, None)
    assert level == pytest.approx(1.2, abs=0.05)
    settled = characteriser._transient_leakage(levels)
    assert 50 < point < 5000
    assert settled == pytest.approx(point, rel=0.25)
