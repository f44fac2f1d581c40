"""The sizing loop: stop rule, ranking, width proposals and the netlist it takes."""

from pathlib import Path

import pytest

from usher import size, sizing

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "seed"
CASES = ROOT / "tests" / "cases"


def record(working=True, spread=5.0, energy=10.0, area=16.0, margin=0.05):
    return size.Record(0, 0, {}, area_um2=area, working=working, margin=margin,
                       spread_pct=spread if working else None, energy_fj=energy)


@pytest.mark.parametrize("factor, stops", [(1.09, True), (1.11, False)])
def test_stop_factor(factor, stops):
    assert size.should_stop(factor, 10) is stops


def test_stop_count():
    assert not size.should_stop(2.0, 159)
    assert size.should_stop(2.0, 160)


def test_160th_evaluation_is_the_last():
    """A search that never stops on its factor runs exactly 160 candidates."""
    counter = iter(range(1000))

    def evaluate(job):
        name, widths, run, corners, n, step, cells = job
        # every candidate a little better than the last, so the factor never halves
        return size.Record(n, step, widths, area_um2=16.0, working=True, margin=0.05,
                           spread_pct=50.0 - next(counter) * 0.01, energy_fj=10.0)

    search = size.Search("ANT_OR2_X1", [], jobs=1, cells=str(CELLS), evaluate=evaluate)
    search.run()
    assert len(search.records) == 160
    assert search.reason == "limit"


RANKED = {
    "spreads under 8 % are equal, so energy decides": (dict(spread=7.5, energy=9.0), dict(spread=2.0, energy=11.0)),
    "a spread over 8 % decides": (dict(spread=8.5, energy=20.0), dict(spread=9.0, energy=5.0)),
    "area after energy": (dict(area=14.0), dict(area=16.0)),
}


@pytest.mark.parametrize("case", RANKED)
@pytest.mark.parametrize("order", [0, 1])
def test_rank(case, order):
    better, worse = (record(**values) for values in RANKED[case])
    pair = [better, worse] if order == 0 else [worse, better]
    assert min(pair, key=size.rank) is better


@pytest.mark.parametrize("order", [0, 1])
def test_working_before_margin(order):
    works = record(spread=60.0, margin=0.001)
    fails = record(working=False, margin=-0.01)
    pair = [works, fails] if order == 0 else [fails, works]
    assert min(pair, key=size.rank) is works
    nearer = record(working=False, margin=-0.02)
    further = record(working=False, margin=-0.2)
    assert min([nearer, further] if order else [further, nearer], key=size.rank) is nearer


def test_never_under_act_a():
    base = sizing.load_cell("ANT_OR2_X1", CELLS)
    widths = size.drawn(base, base.widths)
    smaller = size.propose(base, widths, "N3", 0.5)
    assert smaller["N3"] == 0.15
    assert size.propose(base, smaller, "N3", 0.5) is None


def test_clipped_at_bound():
    base = sizing.load_cell("ANT_OR2_X1", CELLS)
    widths = size.drawn(base, base.widths)
    widths["N2"] = 2.5
    wider = size.propose(base, widths, "N2", 2.0)
    assert wider["N2"] == 2.8


def test_chain_stays_drawable():
    """NA at four fingers takes NB to four fingers, so NB may not shrink under 4 x Act_a."""
    base = sizing.load_cell("ANT_AND2_X1", CELLS)
    widths = dict(size.drawn(base, base.widths), NA=2.96, NB=0.6)
    assert size.propose(base, widths, "NB", 0.5) is None
    assert size.drawn(base, dict(widths, NB=0.595)) is None


def test_missing_netlist_named(tmp_path):
    path = tmp_path / "ANT_BUF_X1.spice"
    with pytest.raises(size.EvaluationError, match=str(path)):
        size.check_netlist(path, "ANT_BUF_X1")


def test_garbled_netlist_named():
    path = CASES / "garbled" / "ANT_BUF_X1.spice"
    with pytest.raises(size.EvaluationError, match=str(path)):
        size.check_netlist(path, "ANT_BUF_X1")


def test_netlist_without_parasitics_refused():
    path = ROOT / "cdl" / "ANT_BUF_X1.cdl"
    with pytest.raises(size.EvaluationError, match="no parasitic capacitor"):
        size.check_netlist(path, "ANT_BUF_X1")


def test_garbled_netlist_fails_the_evaluation(tmp_path, monkeypatch):
    path = CASES / "garbled" / "ANT_BUF_X1.spice"
    monkeypatch.setattr(size, "netlist_for", lambda name, run: path)
    base = sizing.load_cell("ANT_BUF_X1", CELLS)
    job = ("ANT_BUF_X1", base.widths, str(tmp_path / "run"), size.corners(["tt"], ROOT / size.LIMITS),
           1, 0, str(CELLS))
    result = size.evaluate(job)
    assert not result.working
    assert str(path) in result.error


def test_feasibility_reaches_a_seed_two_steps_away():
    """The seed dips too deep until N2 is a quarter of its width; the search gets there and then
    works on the spread."""
    def evaluate(job):
        name, widths, run, corners, n, step, cells = job
        margin = 0.5 - widths["N2"] / 0.56 * 0.7    # works once N2 <= 0.4 um
        working = margin >= 0
        return size.Record(n, step, widths, area_um2=16.0, working=working, margin=margin,
                           spread_pct=20.0 + abs(widths["P2"] - 1.5) * 10 if working else None,
                           energy_fj=10.0)

    search = size.Search("ANT_OR2_X1", [], jobs=1, limit=60, cells=str(CELLS), evaluate=evaluate)
    chosen = search.run()
    assert not search.records[0].working
    assert chosen.working
    assert chosen.widths["P2"] != 1.12


def test_stalled_feasibility_is_a_miss():
    def evaluate(job):
        name, widths, run, corners, n, step, cells = job
        return size.Record(n, step, widths, working=False, margin=-0.3, weakest="dip 80.0 %")

    search = size.Search("ANT_BUF_X1", [], jobs=1, cells=str(CELLS), evaluate=evaluate)
    chosen = search.run()
    assert not chosen.working
    assert search.reason == "factor"
    assert search.report("test")["miss"]


def test_factor_starts_again_at_the_first_working_candidate():
    def evaluate(job):
        name, widths, run, corners, n, step, cells = job
        margin = 0.5 - widths["N2"] / 0.56 * 0.7
        return size.Record(n, step, widths, area_um2=16.0, working=margin >= 0, margin=margin,
                           spread_pct=30.0 if margin >= 0 else None, energy_fj=10.0)

    search = size.Search("ANT_OR2_X1", [], jobs=1, limit=160, cells=str(CELLS), evaluate=evaluate)
    search.run()
    factors = [step["factor"] for step in search.steps]
    first = next(n for n, step in enumerate(search.steps) if step["moved"]
                 and search.records[step["best"] - 1].working)
    assert factors[first + 1] == size.START_FACTOR
