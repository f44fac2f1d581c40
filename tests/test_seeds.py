from pathlib import Path

import pytest

from usher import edges
from usher.char import reference, runs, search, stimuli
from usher.char.cell import MAX_CAP_STEP_FF, Characteriser

CASES = Path(__file__).parent / "cases" / "reference"


# --- the reference library --------------------------------------------------------------------

def test_a_library_read_in_ps_and_ff():
    cells = reference.read(CASES / "usher_tt.lib", "tt")
    buf = cells["ANT_BUF_X1"]
    assert buf.max_capacitance_ff == 9.14
    assert buf.min_pulse_width_low_ps == 386.64
    assert buf.constraint("A", "setup_rising", 1000, 100) == 171.4
    assert buf.constraint("A", "hold_falling", 10, 300) == -77.48
    assert buf.constraint("A", "hold_rising", 100, 100) is None
    assert buf.constraint("A", "setup_rising", 200, 100) is None


def test_no_library_is_no_reference(tmp_path):
    assert reference.read(tmp_path / "usher_tt.lib", "tt") is None


def test_another_corners_library_fails():
    with pytest.raises(runs.CharError, match="not the usher_ss library"):
        reference.read(CASES / "usher_tt.lib", "ss")


@pytest.mark.parametrize("cut, by, says", [
    ("min_pulse_width_low : 0.38664;", "min_pulse_width_low : 0.38664", r":19: ';' expected"),
    ('"0.10937, 0.1714, 0.13467");', '"0.10937, 0.1714, 0.13467", "0.1, 0.1, 0.1");', "is not 3 by 3"),
    ("-0.01606, 0.00252", "-0.01606, 0.0025x2", "unparsed values"),
    ("max_capacitance : 0.00914;", "max_capacitance : small;", "unparsed max_capacitance"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time in ns"),
    ("  }\n}\n", "  }\n", "ends inside a group"),
])
def test_a_garbled_library_fails_naming_its_file(tmp_path, cut, by, says):
    text = (CASES / "usher_tt.lib").read_text()
    assert cut in text
    path = tmp_path / "usher_tt.lib"
    path.write_text(text.replace(cut, by, 1))
    with pytest.raises(runs.CharError, match=says) as caught:
        reference.read(path, "tt")
    assert str(path) in str(caught.value)


# --- searches from a seed ---------------------------------------------------------------------

class Counter:
    def __init__(self):
        self.transients = 0
        self.seeds = {"confirmed": 0, "searched": 0}

    def run(self, kind, probes, stop_ps=None, tmax_ps=None):
        self.transients += len(probes)
        return None


class Limited(search.Bracket):
    """A point whose limit depends on the load. ABOVE: it works at and above the limit (a hold),
    else at and below it (a setup); its figure is x itself. A limit may be a list of (from, to)
    spans where it works, for a margin that is not monotonic."""
    kind_name = "points"

    def __init__(self, limits, load, above=True, guess=None, slope=None):
        self.limits, self.load, self.all_loads = limits, load, tuple(limits)
        self.works_above, self.guess, self.slope = above, guess, slope

    def describe(self):
        return f"point at {self.load}"

    def window(self):
        return -300.0, 300.0

    def bounds(self):
        return (self.guess - 8, self.guess + 8) if self.guess is not None else (-20.0, 20.0)

    def probe(self, x, key):
        return stimuli.Probe(key, {}, self.load, meta={"x": x})

    def margin(self, view, probe):
        x, limit = probe.meta["x"], self.limits[self.load]
        if isinstance(limit, list):
            return max(min(x - a, b - x) for a, b in limit)
        return x - limit if self.works_above else limit - x

    def twin(self, load, guess=None, slope=None):
        return Limited(self.limits, load, self.works_above, guess, slope)


def seeded_at(limits, seed, first=1.0, above=True):
    point = Limited(limits, first, above)
    point.seed = seed
    runner = Counter()
    return search.seeded(runner, [point])[0], runner


@pytest.mark.parametrize("limits, worst", [({1.0: 10.0, 9.0: 30.6}, 9.0), ({1.0: 30.6, 9.0: 10.0}, 1.0)])
@pytest.mark.parametrize("above", [True, False])
def test_a_seed_at_the_boundary_is_confirmed_in_three_transients(limits, worst, above):
    if not above:
        limits = {load: -limit for load, limit in limits.items()}
    seed = 31.0 if above else -31.0
    found, runner = seeded_at(limits, seed, above=above)
    assert found.value == seed
    assert found.load == worst
    assert runner.transients == 3
    assert runner.seeds == {"confirmed": 1, "searched": 0}
    other = next(load for load in limits if load != worst)
    assert found.others[other][0] >= 0


@pytest.mark.parametrize("seed, value", [(30.7, 31.0), (31.0, 31.0), (-30.7, -31.0)])
def test_a_seed_off_the_grid_goes_to_its_working_side(seed, value):
    limits = {1.0: 10.0 if seed > 0 else -10.0, 9.0: 30.6 if seed > 0 else -30.6}
    found, runner = seeded_at(limits, seed, above=seed > 0)
    assert found.value == value
    assert runner.seeds["confirmed"] == 1


@pytest.mark.parametrize("seed", [25.0, 30.0, 32.0, 31.4, 48.0])
def test_a_seed_off_the_boundary_is_searched_again(seed):
    limits = {1.0: 10.0, 9.0: 30.6}
    found, runner = seeded_at(limits, seed)
    assert found.value == 31.0
    assert found.load == 9.0
    assert found.others[1.0][0] >= 0
    assert runner.seeds == {"confirmed": 0, "searched": 1}


def test_a_seed_that_holds_at_the_heavier_load_only_moves_to_the_lighter():
    limits = {1.0: 40.0, 9.0: 31.0}
    found, _ = seeded_at(limits, 31.0, first=9.0)
    assert found.value == 40.0
    assert found.load == 1.0


def test_the_last_value_is_tried_at_every_load():
    # the lighter load fails again between 31 and 33 ps, where the heavier one first works
    limits = {1.0: [(10.0, 31.0), (33.0, 300.0)], 9.0: 31.5}
    point = Limited(limits, 1.0)
    final = search.at_every_load(Counter(), [point])[0]
    assert final.value >= 33.0
    tried = {final.load, *final.others}
    assert tried == {1.0, 9.0}
    assert all(margin >= 0 for margin, _ in final.others.values())


class Chasing(Limited):
    """A point whose other load needs 15 ps more than the value it starts from each time a search
    starts again at one load."""

    def twin(self, load, guess=None, slope=None):
        if guess is not None:
            other = next(other for other in self.limits if other != load)
            self.limits[other] = guess + 15.0
        return Chasing(self.limits, load, self.works_above, guess, slope)


def test_a_point_that_never_holds_at_every_load_fails():
    with pytest.raises(runs.CharError, match="no value holds at every load after 4 rounds"):
        search.at_every_load(Counter(), [Chasing({1.0: 10.0, 9.0: 20.0}, 1.0)])


# --- max_capacitance from a seed ----------------------------------------------------------------

def characteriser_settling(monkeypatch, limit, seed):
    found = Characteriser.__new__(Characteriser)
    found.cell = edges.Cell("X", ["A"])
    found.runner = Counter()
    found.earlier = reference.Reference(max_capacitance_ff=seed)
    calls = []

    def settling(loads, states):
        calls.append(list(loads))
        return [400.0 if load <= limit else 600.0 for load in loads]

    monkeypatch.setattr(found, "settling", settling, raising=False)
    return found, calls


def test_max_capacitance_from_a_seed_at_its_bracket(monkeypatch):
    characteriser, calls = characteriser_settling(monkeypatch, 8.093, 8.09)
    assert characteriser.max_capacitance(None) == (8.09, 400.0)
    assert calls == [[8.09, 8.1]]
    assert characteriser.runner.seeds["confirmed"] == 1


@pytest.mark.parametrize("seed", [7.5, 8.2])
def test_max_capacitance_from_a_stale_seed_is_searched(monkeypatch, seed):
    characteriser, calls = characteriser_settling(monkeypatch, 8.093, seed)
    found, _ = characteriser.max_capacitance(None)
    assert found == 8.09
    assert characteriser.runner.seeds["searched"] == 1
    # the figure is rounded down, and its settling time is taken at it
    assert found in [load for call in calls for load in call]


# --- against the search from the bounds, on a real point --------------------------------------

def test_a_seeded_point_against_bisection(tmp_path):
    from test_char import schematic
    characteriser, _ = schematic("ANT_BUF_X1", tmp_path)
    loads = (1.0,)
    wide = search.Search(characteriser, "setup_falling", "A", frozenset(), 100, 10, loads, 100.0)
    search.bisect(characteriser.runner, [wide])
    for seed in (wide.value, wide.value + 10.0):
        point = search.Search(characteriser, "setup_falling", "A", frozenset(), 100, 10, loads, 100.0)
        point.seed = seed
        found = search.seeded(characteriser.runner, [point])[0]
        assert abs(found.value - wide.value) <= max(search.RESOLUTION_PS, 0.02 * abs(wide.value)), seed
