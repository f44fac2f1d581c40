"""The Nelder-Mead search on fake landscapes: bounds, feasibility, the count limit, the cache and ranks."""

import functools
import json
import math
from pathlib import Path

import pytest

from usher import cli, size, sizing

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "seed"


def landscape(margin, spread=lambda w: 20.0, energy=lambda w: 10.0, calls=None):
    """A fake evaluator from functions of the widths; CALLS collects every evaluated candidate."""
    def evaluate(job):
        name, widths, run, corners, n, step, cells = job
        if calls is not None:
            calls.append(dict(widths))
        value = margin(widths)
        working = value > 0
        return size.Record(n, step, widths, area_um2=16.0, working=working, margin=value,
                           spread_pct=spread(widths) if working else None, energy_fj=energy(widths))
    return evaluate


def works(widths):
    return 0.1


def dip_margin(widths):
    # works once N2 is under 0.4 um
    return 0.5 - widths["N2"] / 0.56 * 0.7


def start(evaluate, cell="ANT_OR2_X1", limit=40, widths=None, k=1):
    search = size.SimplexSearch(cell, [], limit=limit, starts=1, cells=str(CELLS), evaluate=evaluate)
    base = sizing.load_cell(cell, CELLS)
    return size.SimplexStart(search, k, widths or size.drawn(base, base.widths))


def test_start_at_a_width_bound():
    base = sizing.load_cell("ANT_OR2_X1", CELLS)
    least, most = size.bounds(base, "N2")
    widths = size.drawn(base, dict(base.widths, N2=most))
    assert widths["N2"] == most
    calls = []
    # the narrower N2, the smaller the spread
    run = start(landscape(works, spread=lambda w: 10.0 + 10 * math.log(w["N2"] / least), calls=calls),
                widths=widths, limit=30).run()
    for candidate in calls:
        for device, width in candidate.items():
            assert size.bounds(base, device)[0] <= width <= size.bounds(base, device)[1], (device, width)
    assert calls[1 + list(base.widths).index("N2")]["N2"] < most
    best = min(run["records"], key=size.rank)
    assert best.widths["N2"] < most / 2


def test_failing_start_reaches_a_working_candidate():
    run = start(landscape(dip_margin), limit=40).run()
    assert not run["records"][0].working
    assert any(record.working for record in run["records"])


@pytest.mark.parametrize("limit", [12, 25])
def test_limit_counts_evaluations(limit):
    """Every candidate is better than the last, so nothing but the count ends the start."""
    calls = []
    ticks = iter(range(1000))
    evaluate = landscape(works, spread=lambda w: 50.0 - next(ticks) * 0.1, calls=calls)
    run = start(evaluate, limit=limit).run()
    assert run["stopped_by"] == "limit"
    assert len(calls) == len(run["records"]) == limit
    assert [record.n for record in run["records"]] == list(range(1, limit + 1))


def test_limit_is_for_each_start():
    ticks = iter(range(1000))
    evaluate = landscape(works, spread=lambda w: 50.0 - next(ticks) * 0.01)
    search = size.SimplexSearch("ANT_OR2_X1", [], limit=15, starts=3, cells=str(CELLS), evaluate=evaluate)
    search.run()
    assert [len(run["records"]) for run in search.runs] == [15, 15, 15]
    assert [record.start for record in search.records] == [1] * 15 + [2] * 15 + [3] * 15


def test_cached_repeat_is_not_counted():
    calls = []
    one = start(landscape(works, calls=calls))
    point = tuple(math.log(one.widths[device]) for device in one.devices)
    first = one.vertex(point, "start")
    # a hair off the same point draws the same widths
    again = one.vertex(tuple(x + 1e-6 for x in point), "reflect")
    assert again is first
    assert len(calls) == len(one.records) == 1
    assert one.cached == 1


def test_repeats_near_the_lower_bound_come_from_the_cache():
    """Near Act_a a 5 nm snap is a few per cent, so late contractions land on candidates already
    run; those come from the cache and are not counted."""
    base = sizing.load_cell("ANT_OR2_X1", CELLS)
    narrow = size.drawn(base, {device: 0.16 for device in base.widths})
    calls = []
    spread = landscape(works, spread=lambda w: 30.0 + 50 * sum(math.log(v / 0.17) ** 2 for v in w.values()),
                       calls=calls)
    run = start(spread, widths=narrow, limit=200).run()
    assert run["cached"] > 0
    keys = [tuple(sorted(candidate.items())) for candidate in calls]
    assert len(keys) == len(set(keys)) == len(run["records"]) <= 200


def test_expands_along_a_slope():
    """An expansion follows only a reflection that beat every vertex before it."""
    run = start(landscape(works, spread=lambda w: 30.0 - 5 * math.log(w["P2"])), limit=30).run()
    records = run["records"]
    expansions = [k for k, record in enumerate(records) if record.move == "expand"]
    assert expansions
    for k in expansions:
        reflected = records[k - 1]
        assert reflected.move == "reflect"
        assert size.rank(reflected) < min(size.rank(record) for record in records[:k - 1])
    best = min(records, key=size.rank)
    assert best.widths["P2"] > 1.7 * records[0].widths["P2"]


RANKED = {
    "spreads under 8 % are equal, so energy decides": (dict(spread=7.5, energy=9.0), dict(spread=2.0, energy=11.0)),
    "a spread over 8 % decides": (dict(spread=8.5, energy=20.0), dict(spread=9.0, energy=5.0)),
    "a working candidate before a failing one": (dict(spread=60.0), dict(margin=-0.01)),
    "the nearer failure before the further": (dict(margin=-0.02), dict(margin=-0.2)),
}


@pytest.mark.parametrize("case", RANKED)
@pytest.mark.parametrize("order", [0, 1])
def test_best_start_by_rank(case, order):
    """Each start sees one fixed candidate; the start holding the better one is chosen."""
    better, worse = RANKED[case]
    by_start = {1: better, 2: worse} if order == 0 else {1: worse, 2: better}

    def evaluate(job):
        name, widths, run, corners, n, step, cells = job
        values = by_start[int(Path(run).parent.name[1:])]
        margin = values.get("margin", 0.1)
        return size.Record(n, step, widths, area_um2=16.0, working=margin > 0, margin=margin,
                           spread_pct=values.get("spread") if margin > 0 else None,
                           energy_fj=values.get("energy", 10.0))

    search = size.SimplexSearch("ANT_BUF_X1", [], limit=4, starts=2, cells=str(CELLS), evaluate=evaluate)
    chosen = search.run()
    assert chosen.start == (1 if order == 0 else 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_simplex_follows_energy_under_equal_spreads(sign):
    """Spreads all under 8 % rise where energy falls, so energy alone must steer the simplex."""
    def energy(widths):
        return 10.0 + sign * math.log(widths["P1"])

    def spread(widths):
        return 4.0 - sign * math.log(widths["P1"])

    run = start(landscape(works, spread=spread, energy=energy), limit=40).run()
    best = min(run["records"], key=size.rank)
    first = run["records"][0]
    assert best.energy_fj < first.energy_fj - 0.3
    assert sign * (best.widths["P1"] - first.widths["P1"]) < 0


def test_starts_are_reproducible():
    base = sizing.load_cell("ANT_OR2_X1", CELLS)
    assert size.start_widths(base, 1, 1) == size.drawn(base, base.widths)
    second = size.start_widths(base, 1, 2)
    assert second == size.start_widths(base, 1, 2)
    assert second != size.start_widths(base, 2, 2) != size.start_widths(base, 1, 3)
    for device, width in second.items():
        least, most = size.bounds(base, device)
        low = max(least, base.widths[device] / size.START_RANGE) - 0.005 * 4
        high = min(most, base.widths[device] * size.START_RANGE) + 0.005
        assert low <= width <= high, device


def parallel_fake(job):
    name, widths, run, corners, n, step, cells = job
    return size.Record(n, step, widths, area_um2=16.0, working=True, margin=0.1,
                       spread_pct=10.0 + abs(math.log(widths["P2"] / 2.0)) * 20, energy_fj=10.0)


def test_workers_give_the_same_search():
    def search(jobs):
        out = size.SimplexSearch("ANT_BUF_X1", [], jobs=jobs, limit=12, starts=2, cells=str(CELLS),
                                 evaluate=parallel_fake)
        out.run()
        return [(r.start, r.n, r.widths) for r in out.records]

    assert search(2) == search(1)


def test_miss_exits_2_with_a_record(tmp_path, monkeypatch):
    failing = landscape(lambda w: -0.3)
    monkeypatch.setattr(size, "SimplexSearch", functools.partial(size.SimplexSearch, evaluate=failing))
    monkeypatch.chdir(ROOT)
    record = tmp_path / "ANT_BUF_X1.json"
    code = cli.main(["size", "ANT_BUF_X1", "--cells", str(CELLS), "--work", str(tmp_path), "--record",
                     str(record), "--starts", "2", "--limit", "6", "--corners", "tt"])
    assert code == 2
    report = json.loads(record.read_text())
    assert report["miss"] and report["method"] == "nelder-mead"
    assert report["generator"].startswith("usher size ANT_BUF_X1 --method nelder-mead --corners tt")
    assert "--starts 2 --limit 6 --seed 1" in report["generator"]
    assert [run["stopped_by"] for run in report["start_runs"]] == ["limit", "limit"]
    assert report["coefficients"] == {"reflect": 1.0, "expand": 2.0, "contract": 0.5, "shrink": 0.5}
    assert {candidate["start"] for candidate in report["candidates"]} == {1, 2}


def test_pattern_search_still_selectable(tmp_path, monkeypatch):
    failing = landscape(lambda w: -0.3)
    monkeypatch.setattr(size, "Search", functools.partial(size.Search, evaluate=failing))
    monkeypatch.chdir(ROOT)
    record = tmp_path / "ANT_BUF_X1.json"
    code = cli.main(["size", "ANT_BUF_X1", "--method", "pattern", "--cells", str(CELLS), "--work", str(tmp_path),
                     "--record", str(record), "--limit", "20", "--corners", "tt"])
    assert code == 2
    report = json.loads(record.read_text())
    assert report["method"] == "pattern" and report["evaluations"] == 20
    assert report["generator"].startswith("usher size ANT_BUF_X1 --method pattern --corners tt")


def test_a_start_at_a_bound_finds_an_optimum_inside_it():
    """Points past a bound are ranked without being drawn, so the simplex is not flattened onto
    the bound: from P at its upper bound, the search ends near the optimum 30 % inside it."""
    base = sizing.load_cell("INV_X1", CELLS)
    most = size.bounds(base, "P")[1]
    best_p, best_n = 0.7 * most, 0.74
    widths = size.drawn(base, dict(base.widths, P=most))

    def spread(w):
        return 10.0 + 40 * (math.log(w["P"] / best_p) ** 2 + math.log(w["N"] / best_n) ** 2)

    run = start(landscape(works, spread=spread), cell="INV_X1", widths=widths, limit=60).run()
    best = min(run["records"], key=size.rank)
    assert best.widths["P"] == pytest.approx(best_p, rel=0.05)
    assert all(record.widths["P"] <= most for record in run["records"])


def test_a_shrunk_simplex_starts_again_from_the_best():
    """On a sharp bowl the first simplex shrinks well before the limit; the start goes on from its
    best candidate with a fresh simplex, and ends only when a restart runs nothing new."""
    base = sizing.load_cell("INV_X1", CELLS)
    bowl = landscape(works, spread=lambda w: 10.0 + 400 * (math.log(w["P"] / 1.3) ** 2
                                                           + math.log(w["N"] / 0.6) ** 2))
    run = start(bowl, cell="INV_X1", widths=size.drawn(base, base.widths), limit=200).run()
    assert run["restarts"] >= 1
    assert run["stopped_by"] in ("shrunk", "stalled")
    assert len(run["records"]) < 200
