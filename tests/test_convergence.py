import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from usher import edges, size, sizing
from usher.char import runs
from usher.char.runs import CharError
from usher.char.search import CONSTRAINT_KINDS, LowSearch, Search

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("convergence", ROOT / "benches/char/convergence.py")
convergence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convergence)

COARSE = convergence.CHAR
FINE = convergence.Setting(1.0, convergence.BASE_RELTOL)


class Owner:
    cell = edges.cell_of(sizing.load_cell("ANT_BUF_X1", ROOT / "cells"))

    def reference(self, slew, load, rising):
        return 50.0


def record(loads=(1.0, 5.0)):
    groups = [{"pin": "A", "type": kind, "data_slews_ps": [10, 100, 1000], "clock_slews_ps": [10, 100, 300],
               "values_ps": [[float(10 * i + j) for j in range(3)] for i in range(3)],
               "loads_ff": list(loads), "set_by_ff": [[loads[(i + j) % 2] for j in range(3)] for i in range(3)]}
              for kind in CONSTRAINT_KINDS]
    return {"cell": "ANT_BUF_X1", "constraints": groups, "min_pulse_width_low_ps": 387.0,
            "low_times": [{"slew_ps": 10, "loads_ff": [1.0, 5], "works_at_ps": 387.0},
                          {"slew_ps": 300, "loads_ff": [1.0, 5], "low_ps": 387.0, "set_by_ff": 5}]}


def row(coarse, fine, name="X"):
    point = convergence.Point("setup_rising", "A", 100, 100, 10.0, 1.0, True)
    return convergence.Row(name, "tt", point, {COARSE: coarse, FINE: fine})


# points of a record
def test_every_point_at_both_loads_and_the_low_time():
    found = convergence.points(record())
    constraints = [p for p in found if p.kind != convergence.LOW]
    assert len(constraints) == 4 * 9 * 2
    for kind in CONSTRAINT_KINDS:
        for d in (10, 100, 1000):
            for c in (10, 100, 300):
                same = [p for p in constraints if (p.kind, p.data, p.clock) == (kind, d, c)]
                assert sorted(p.load for p in same) == [1.0, 5.0]
                assert sum(p.set_by for p in same) == 1
    lows = [p for p in found if p.kind == convergence.LOW]
    assert [(p.clock, p.value, p.load, p.set_by) for p in lows] == [(300, 387.0, 1.0, False), (300, 387.0, 5.0, True)]


def test_a_setup_runs_at_minus_its_value_and_a_hold_at_its_value():
    setup = Search(Owner(), "setup_rising", "A", frozenset(), 100, 100, (1.0,), 0.0)
    hold = Search(Owner(), "hold_falling", "A", frozenset(), 100, 100, (1.0,), 0.0)
    point = convergence.Point("setup_rising", "A", 100, 100, 13.0, 1.0, True)
    assert convergence.x_of(setup, point) == -13.0
    assert convergence.x_of(hold, replace(point, kind="hold_falling")) == 13.0


def test_the_sample_is_each_kinds_middle_point_at_the_load_that_set_it():
    picked = convergence.sample(convergence.points(record()))
    assert [p.kind for p in picked] == list(CONSTRAINT_KINDS) + [convergence.LOW]
    assert all((p.data, p.clock) == (100, 100) and p.set_by for p in picked[:-1])
    assert picked[-1].load == 5.0


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(CharError, match="no record"):
        convergence.read_record(tmp_path, "tt", "ANT_BUF_X1")
    corner = size.corners(["tt"])[0]
    with pytest.raises(CharError, match="no record"):
        convergence.run_cell(("ANT_BUF_X1", corner, tmp_path, tmp_path, tmp_path / "work", [COARSE], None))


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "ANT_BUF_X1.json").write_text('{"cell": "ANT_BUF_X1", ')
    with pytest.raises(CharError):
        convergence.read_record(tmp_path, "tt", "ANT_BUF_X1")


def test_a_record_without_a_kind_fails():
    broken = record()
    broken["constraints"] = broken["constraints"][:3]
    with pytest.raises(CharError, match="every constraint kind"):
        convergence.points(broken)


def test_a_short_table_fails():
    broken = record()
    broken["constraints"][1]["values_ps"] = broken["constraints"][1]["values_ps"][:2]
    with pytest.raises(CharError, match="3 by 3"):
        convergence.points(broken)


def test_a_load_that_is_not_the_points_fails():
    broken = record()
    broken["constraints"][0]["set_by_ff"][2][1] = 2.0
    with pytest.raises(CharError, match="no value at data 1000 ps, CLK 100 ps"):
        convergence.points(broken)


def test_a_record_without_the_slowest_low_time_fails():
    broken = record()
    broken["low_times"] = broken["low_times"][:1]
    with pytest.raises(CharError, match="300 ps CLK edge"):
        convergence.points(broken)


# margin parts from the waves
def low_view(probe, y_end, y_float, dyn):
    clock, half = probe.meta["clock"], probe.meta["clock"].half()
    up, down = clock.rise(2), clock.fall(2)
    times = [0.0, up - half, (up + down) / 2, down - half, down + half, (down + half + clock.end) / 2, clock.end]
    y = [1.0, 1.0, y_end, y_end, y_end, y_float, 0.0]
    d = [1.0, 1.0, dyn, 0.95, 1.0, 1.0, 1.0]
    wave = edges.Wave({"time": times, f"v(y_{probe.key})": y, f"v(xd_{probe.key}.dyn)": d})
    return runs.View({probe.key: wave}, 1.0)


def setup_view(probe, delay, y_end, y_float, dyn):
    clock, half = probe.meta["clock"], probe.meta["clock"].half()
    up, down = clock.rise(2), clock.fall(2)
    times = [0.0, up - half, up + delay - 10, up + delay + 10, (up + down) / 2, down - half, down + half,
             (down + half + clock.end) / 2, clock.end]
    y = [1.0, 1.0, 1.0, 0.0, y_end, y_end, y_end, y_float, 0.0]
    d = [1.0, 1.0, 1.0, 1.0, dyn, 0.95, 1.0, 1.0, 1.0]
    wave = edges.Wave({"time": times, f"v(y_{probe.key})": y, f"v(xd_{probe.key}.dyn)": d})
    return runs.View({probe.key: wave}, 1.0)


def test_the_low_times_parts_are_its_margin_split():
    search = LowSearch(Owner(), 300, (5.0,), load=5.0)
    search.guard = 0.0
    probe = search.probe(387.0, "k")
    found = convergence.parts(search, low_view(probe, 0.03, 0.06, 0.92), probe)
    assert found == pytest.approx({"band": 0.07, "float": 0.04, "dyn": 0.02})


def test_setup_risings_parts_are_its_margin_split():
    search = Search(Owner(), "setup_rising", "A", frozenset(), 100, 100, (1.0,), 0.0, load=1.0)
    search.guard = 0.0
    probe = search.probe(-20.0, "k")
    found = convergence.parts(search, setup_view(probe, 50.0, 0.02, 0.07, 0.91), probe)
    assert found == pytest.approx({"push": 0.1, "band": 0.08, "float": 0.03, "dyn": 0.01})
    # just past the limit: a 55.1 ps fall is pushed out 10.2 % past the table's 50 ps
    late = convergence.parts(search, setup_view(probe, 55.1, 0.02, 0.07, 0.91), probe)
    assert late["push"] == pytest.approx(-0.002)


def test_parts_that_miss_the_margin_fail():
    class Other(LowSearch):
        def margin_at(self, view, probe, key, load):
            return super().margin_at(view, probe, key, load) + 1e-6

    search = Other(Owner(), 300, (5.0,), load=5.0)
    search.guard = 0.0
    probe = search.probe(387.0, "k")
    with pytest.raises(CharError, match="is not the margin"):
        convergence.parts(search, low_view(probe, 0.03, 0.06, 0.92), probe)


# picks
def test_worst_takes_the_largest_error_in_both_orders():
    small = row({"dyn": 0.002, "float": 0.05}, {"dyn": 0.0, "float": 0.046}, "small")
    large = row({"dyn": 0.004, "float": 0.05}, {"dyn": 0.001, "float": 0.049}, "large")
    for rows in ([small, large], [large, small]):
        assert [r.cell for r in convergence.worst(rows, COARSE, FINE, 1)] == ["large"]
        assert [r.cell for r in convergence.worst(rows, COARSE, FINE, 2)] == ["large", "small"]
        assert [r.cell for r in convergence.worst(rows, COARSE, FINE, 1, "float")] == ["small"]


def test_worst_of_a_part_passes_over_rows_without_it():
    held = row({"float": 0.05, "next": 0.1}, {"float": 0.01, "next": 0.1}, "held")
    falling = row({"dyn": 0.002}, {"dyn": 0.001}, "falling")
    for rows in ([held, falling], [falling, held]):
        assert [r.cell for r in convergence.worst(rows, COARSE, FINE, 2, "dyn")] == ["falling"]
        assert convergence.spread(rows, COARSE, FINE, "band") is None


def test_spread_in_both_orders():
    up = row({"push": 0.03}, {"push": 0.01}, "up")
    down = row({"push": 0.01}, {"push": 0.02}, "down")
    for rows in ([up, down], [down, up]):
        high, high_row, low, low_row = convergence.spread(rows, COARSE, FINE, "push")
        assert (high, high_row.cell) == (pytest.approx(0.02), "up")
        assert (low, low_row.cell) == (pytest.approx(-0.01), "down")


def test_flips_just_past_zero():
    ahead = row({"dyn": 0.0}, {"dyn": -1e-9}, "ahead")
    behind = row({"dyn": -1e-9}, {"dyn": 0.0}, "behind")
    both = row({"dyn": 0.0}, {"dyn": 0.0}, "both")
    neither = row({"dyn": -1e-9}, {"dyn": -1e-9}, "neither")
    found = convergence.flips([ahead, behind, both, neither], COARSE, FINE)
    assert [[r.cell for r in group] for group in found] == [["ahead"], ["behind"]]


def test_converged_takes_the_cheapest_within_tolerance():
    middle = convergence.Setting(10.0, convergence.BASE_RELTOL)
    tightest = convergence.Setting(0.1, 1e-5)
    settings = [COARSE, middle, FINE, tightest]
    sample = convergence.Row("X", "tt", None, {COARSE: {"dyn": 0.01, "float": 0.02},
                                               middle: {"dyn": 0.0, "float": 0.0001001},
                                               FINE: {"dyn": 0.0001, "float": 0.0},
                                               tightest: {"dyn": 0.0, "float": 0.0}})
    cpu = {COARSE: 1.0, middle: 2.0, FINE: 5.0, tightest: 50.0}
    choice, distance = convergence.converged([sample], cpu, settings, 1e-4)
    assert choice == FINE
    assert distance[middle]["float"] == pytest.approx(0.0001001)
    assert distance[FINE]["band"] is None
    choice, _ = convergence.converged([sample], {**cpu, FINE: 60.0}, settings, 1e-4)
    assert choice == tightest


def test_recheck_takes_the_largest_errors_and_the_margins_near_zero():
    def at(value, coarse, fine):
        point = convergence.Point("hold_falling", "A", 100, 100, value, 1.0, True)
        return convergence.Row("X", "tt", point, {COARSE: {"float": coarse}, FINE: {"float": fine}})

    largest = at(1.0, 0.03, 0.01)
    near = at(2.0, 0.01, -0.0002999)
    edge = at(3.0, 0.0013, 0.0003)
    far = at(4.0, 0.5, 0.5)
    for rows in ([largest, near, edge, far], [far, edge, near, largest]):
        picked = convergence.recheck_points(rows, FINE, 1, 0.0003)
        assert picked == {("X", "tt"): {largest.point, near.point}}
