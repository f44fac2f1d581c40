import json
import math
import re
import shutil
from pathlib import Path

import pytest

from usher import edges, size, sizing
from usher.char import check, runs, search, stimuli
from usher.char.search import BAND, GUARD, NO_EDGE, PUSH_OUT

ROOT = Path(__file__).resolve().parents[1]
NAME = "ANT_AND2_X1"
CELL = edges.cell_of(sizing.load_cell(NAME, ROOT / "cells"))
SIDE = stimuli.side_states(CELL, "A")[0]
# the ss corner's supply, at which the limits 0.1 and 0.9 of VDD are exact quotients of some volts
VDD = 1.08
LOADS = (1.0, 9.0)
DATA_SLEW, CLOCK_SLEW = 100, 10
# CLK to Y, unequal at the two loads so that a swapped load shows
REFERENCE_PS = {(CLOCK_SLEW, 1.0, False): 50.0, (CLOCK_SLEW, 9.0, False): 64.0,
                (CLOCK_SLEW, 1.0, True): 45.0, (CLOCK_SLEW, 9.0, True): 58.0}
X_PS = {"setup_rising": -50.0, "hold_rising": 30.0, "setup_falling": -50.0, "hold_falling": 30.0,
        "min_pulse_width_low": 400.0}
KINDS = (*search.CONSTRAINT_KINDS, "min_pulse_width_low")
STEP = 0.001

# a cell that works with room on every limit
CLEAN = {"setup_rising": {"delay": 40.0, "end": 0.02, "floating": 0.03, "dyn": 0.97},
         "hold_rising": {"delay": 40.0, "end": 0.98},
         "setup_falling": {"held": 0.97, "next_pass": 0.98},
         "hold_falling": {"held": 0.03, "next_pass": 0.98},
         "min_pulse_width_low": {"end": 0.02, "floating": 0.03, "dyn": 0.97}}


class Owner:
    """A characteriser's cell and its CLK-to-Y tables."""
    cell = CELL

    def __init__(self):
        self.asked = []

    def reference(self, slew, load, rising):
        self.asked.append((slew, load, rising))
        return REFERENCE_PS[(slew, load, rising)]


def search_of(kind, load=LOADS[0], guard=0.0):
    if kind == "min_pulse_width_low":
        found = search.LowSearch(Owner(), CLOCK_SLEW, LOADS, load=load)
    else:
        found = search.Search(Owner(), kind, "A", SIDE, DATA_SLEW, CLOCK_SLEW, LOADS, 0.0, load=load)
    found.guard = guard
    return found


# --- synthetic waves --------------------------------------------------------------------------

def volts(share, vdd=VDD):
    """Volts near SHARE x VDD whose quotient by VDD is SHARE, where there are any."""
    below = above = share * vdd
    for _ in range(64):
        for candidate in (below, above):
            if candidate / vdd == share:
                return candidate
        below, above = math.nextafter(below, -math.inf), math.nextafter(above, math.inf)
    return share * vdd


def worse(share, up):
    """The nearest share past SHARE (up or down) that some volts give exactly."""
    while True:
        share = math.nextafter(share, math.inf if up else -math.inf)
        if volts(share) / VDD == share:
            return share


def level_at(corners, t):
    """Straight between (time, share) corners, flat outside them."""
    if t <= corners[0][0]:
        return corners[0][1]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t == t1:
            return v1
        if t < t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return corners[-1][1]


def layout_of(found):
    if isinstance(found, search.LowSearch):
        return [stimuli.every(CELL), stimuli.every(CELL), frozenset()], 2
    levels, k, _, _ = found.layout()
    return levels, k


def history(clock, levels, k):
    """Y and dyn over the cycles before the one under test: Y follows each evaluation, and dyn
    discharges in a pass and precharges in the low phase after it."""
    y, dyn, level = [(0.0, 0.0)], [(0.0, 1.0)], 0.0
    for j in range(k):
        passes = edges.conducts(CELL.tree, levels[j])
        target = 1.0 if passes else 0.0
        if target != level:
            y += [(clock.rise(j) + 20, level), (clock.rise(j) + 80, target)]
            level = target
        if passes:
            precharge = clock.fall(j) + clock.half()
            dyn += [(clock.rise(j) + 20, 1.0), (clock.rise(j) + 80, 0.0), (precharge, 0.0),
                    (precharge + 100, 1.0)]
    return y, dyn


def shapes(found, probe, delay=None, end=None, floating=None, dyn=None, held=None, next_pass=None,
           dip="middle"):
    """Corners of Y and dyn (shares of VDD) in the cycle under test and after it."""
    clock = probe.meta["clock"]
    half = clock.half()
    levels, k = layout_of(found)
    up, down, stop = clock.rise(k), clock.fall(k), clock.end
    y, inner = history(clock, levels, k)
    # dyn dips as CLK rises (50 %), halfway through evaluation, or a picosecond before it ends
    dipped = {"rise": up, "middle": (up + down) / 2, "end": down - half - 1}[dip]
    kind = found.kind
    if kind in ("setup_rising", "min_pulse_width_low"):
        # Y falls through 50 % DELAY after CLK rises, ends evaluation at END, and floats up to
        # FLOATING; dyn dips to DYN
        ramp = 80.0 if delay is None else delay * (1 - end) / 0.5
        afloat = (down + half + stop) / 2
        y += [(up, 1.0), (up + ramp, end), (down - half, end), (down + half, 0.0), (afloat, floating),
              (stop, 0.0)]
        inner += [(dipped - 20, 1.0), (dipped, dyn), (dipped + 20, 1.0), (stop, 1.0)]
        return y, inner
    afloat = (down + half + clock.rise(k + 1) - half) / 2
    if kind == "hold_rising":
        y += [(up, 0.0), (up + delay * end / 0.5, end), (down - half, end), (stop, end)]
    elif kind == "setup_falling":
        # Y rises as late as it can, to VDD at the end of CLK's fall
        y += [(down - half - 40, 0.0), (down + half, 1.0), (afloat, held), (clock.rise(k + 1) - half, 1.0),
              (clock.fall(k + 1) - half, next_pass), (stop, next_pass)]
    else:
        y += [(up, 1.0), (up + 80, 0.0), (afloat, held), (clock.rise(k + 1) + 20, 0.0),
              (clock.fall(k + 1) - half, next_pass), (stop, next_pass)]
    return y, inner + [(stop, 1.0)]


def wave(found, probe, key, vdd=VDD, y=None, **values):
    """Y and dyn of FOUND's probe as ngspice would write them; Y's corners may be given whole."""
    shaped, dyn = shapes(found, probe, **{**CLEAN[found.kind], **values})
    y = y or shaped
    times = sorted({t for t, _ in y + dyn} | {0.0, probe.meta["clock"].end})
    return edges.Wave({"time": times, f"v(y_{key})": [volts(level_at(y, t), vdd) for t in times],
                       f"v(xd_{key}.dyn)": [volts(level_at(dyn, t), vdd) for t in times]})


def probed(found):
    return found.probe(X_PS[found.kind], "m")


def viewed(found, probe, **values):
    return runs.View({"m": wave(found, probe, "m", **values)}, VDD)


def judged(found, probe=None, **values):
    """(margin, works, probe) of a wave with VALUES in place of the clean ones."""
    probe = probe or probed(found)
    view = viewed(found, probe, **values)
    margin = found.margin_at(view, probe, "m", found.load)
    return margin, found.works(view, probe), probe


# --- each limit -------------------------------------------------------------------------------

def reference_of(kind, load):
    return REFERENCE_PS.get((CLOCK_SLEW, load, kind == "hold_rising"))


# (kind, what is moved, its value at margin m, whether the search's guard applies to it)
LIMITS = [
    ("setup_rising", "delay", lambda m, ref: (1 + PUSH_OUT - m) * ref, True),
    ("setup_rising", "end", lambda m, ref: BAND - m, True),
    ("setup_rising", "floating", lambda m, ref: BAND - m, True),
    ("setup_rising", "dyn", lambda m, ref: 1 - BAND + m, False),
    ("hold_rising", "delay", lambda m, ref: (1 + PUSH_OUT - m) * ref, True),
    ("hold_rising", "end", lambda m, ref: 1 - BAND + m, True),
    ("setup_falling", "held", lambda m, ref: 1 - BAND + m, True),
    ("setup_falling", "next_pass", lambda m, ref: 1 - BAND + m, True),
    ("hold_falling", "held", lambda m, ref: BAND - m, True),
    ("hold_falling", "next_pass", lambda m, ref: 1 - BAND + m, True),
    ("min_pulse_width_low", "end", lambda m, ref: BAND - m, True),
    ("min_pulse_width_low", "floating", lambda m, ref: BAND - m, True),
    ("min_pulse_width_low", "dyn", lambda m, ref: 1 - BAND + m, False),
]
LIMIT_IDS = [f"{kind}-{name}" for kind, name, _, _ in LIMITS]
# the levels of Y and dyn, which can sit exactly on their limit (the push-out is a ratio of times)
LEVELS = [case for case in LIMITS if case[1] != "delay"]
LEVEL_IDS = [f"{kind}-{name}" for kind, name, _, _ in LEVELS]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("load", LOADS)
def test_a_clean_wave_works_with_and_without_the_guard(kind, load):
    # the nearest limit: hold_rising's end at 0.98, else a float or dyn 0.07 inside
    nearest = 0.08 if kind == "hold_rising" else 0.07
    for guard in (0.0, GUARD):
        margin, works, _ = judged(search_of(kind, load, guard))
        assert works and margin == pytest.approx(nearest - guard, abs=1e-9)


@pytest.mark.parametrize("kind, name, value, guarded", LIMITS, ids=LIMIT_IDS)
@pytest.mark.parametrize("load", LOADS)
def test_just_inside_and_just_past_each_limit(kind, name, value, guarded, load):
    ref = reference_of(kind, load)
    for m in (STEP, -STEP):
        margin, works, _ = judged(search_of(kind, load), **{name: value(m, ref)})
        assert margin == pytest.approx(m, abs=1e-9)
        assert works == (m > 0)


@pytest.mark.parametrize("kind", ["setup_rising", "min_pulse_width_low"])
@pytest.mark.parametrize("dip", ["rise", "end"])
def test_dyn_is_judged_through_evaluation(kind, dip):
    for m in (STEP, -STEP):
        margin, works, _ = judged(search_of(kind), dyn=1 - BAND + m, dip=dip)
        assert margin == pytest.approx(m, abs=1e-9)
        assert works == (m > 0)


@pytest.mark.parametrize("kind, name, value, guarded", LIMITS, ids=LIMIT_IDS)
def test_the_guard_on_y_and_the_push_out_but_not_on_dyn(kind, name, value, guarded):
    ref = reference_of(kind, LOADS[0])
    for m in (GUARD + STEP, GUARD - STEP, STEP):
        margin, works, _ = judged(search_of(kind, guard=GUARD), **{name: value(m, ref)})
        assert margin == pytest.approx(m - GUARD if guarded else m, abs=1e-9)
        assert works == (m > GUARD if guarded else True)


@pytest.mark.parametrize("kind, name, value, guarded", LEVELS, ids=LEVEL_IDS)
def test_a_margin_of_exactly_zero_works_and_the_next_share_fails(kind, name, value, guarded):
    limit = value(0.0, None)
    assert volts(limit) / VDD == limit
    margin, works, _ = judged(search_of(kind), **{name: limit})
    assert margin == 0.0 and works
    # one representable share towards the failing side
    past = worse(limit, up=value(-STEP, None) > limit)
    margin, works, _ = judged(search_of(kind), **{name: past})
    assert margin < 0 and not works
    # the search's guard moves Y's limits in by GUARD; dyn's stays
    margin, works, _ = judged(search_of(kind, guard=GUARD), **{name: limit})
    if guarded:
        assert margin == pytest.approx(-GUARD, abs=1e-12) and not works
    else:
        assert margin == 0.0 and works


def test_setup_rising_keeps_the_least_dyn_by_load():
    found = search_of("setup_rising", load=9.0, guard=GUARD)
    _, _, probe = judged(found, dyn=0.93)
    assert probe.meta["dyn"] == {9.0: pytest.approx(0.93, abs=1e-12)}


@pytest.mark.parametrize("kind, rising, rest", [("setup_rising", False, 0.07), ("hold_rising", True, 0.08)])
@pytest.mark.parametrize("load", LOADS)
def test_the_push_out_is_against_the_reference_of_its_own_load(kind, rising, rest, load):
    # 60 ps is inside the push-out at 9 fF and past it at 1 fF, rising or falling
    found = search_of(kind, load)
    margin, works, _ = judged(found, delay=60.0)
    ref = REFERENCE_PS[(CLOCK_SLEW, load, rising)]
    assert set(found.owner.asked) == {(CLOCK_SLEW, load, rising)}
    assert margin == pytest.approx(min(((1 + PUSH_OUT) * ref - 60.0) / ref, rest), abs=1e-9)
    assert works == (load == 9.0)


@pytest.mark.parametrize("kind", ["setup_falling", "hold_falling", "min_pulse_width_low"])
def test_no_reference_delay_where_no_push_out(kind):
    found = search_of(kind)
    judged(found)
    assert found.owner.asked == []


# --- edges that never come, and waves that cannot be judged --------------------------------------

def cycle(found, probe):
    """Y's corners up to the cycle under test, its CLK edges and CLK's half ramp."""
    clock = probe.meta["clock"]
    levels, k = layout_of(found)
    y, _ = history(clock, levels, k)
    return y, clock.rise(k), clock.fall(k), clock.half()


@pytest.mark.parametrize("kind, when", [("setup_rising", "never"), ("setup_rising", "before CLK rises"),
                                        ("setup_rising", "after CLK falls"), ("hold_rising", "never")])
@pytest.mark.parametrize("guard", [0.0, GUARD])
def test_a_missing_edge_fails(kind, when, guard):
    found = search_of(kind, guard=guard)
    probe = probed(found)
    y, up, down, half = cycle(found, probe)
    stop = probe.meta["clock"].end
    if when == "never":
        y += [(stop, y[-1][1])]
    elif when == "before CLK rises":
        # Y is already low when evaluation starts, and stays in its band after it
        y += [(up - 200, 1.0), (up - 100, 0.0), (stop, 0.0)]
    else:
        y += [(down + half, 1.0), (down + half + 80, 0.0), (stop, 0.0)]
    margin, works, _ = judged(found, probe, y=y)
    assert margin == pytest.approx(NO_EDGE - guard, abs=1e-12)
    assert not works


@pytest.mark.parametrize("m", [STEP, -STEP])
def test_setup_falling_judges_y_from_the_end_of_clks_fall(m):
    # Y is still under the band as CLK starts to fall and enters it as CLK's fall ends
    found = search_of("setup_falling")
    probe = probed(found)
    y, up, down, half = cycle(found, probe)
    clock = probe.meta["clock"]
    y += [(down - half - 40, 0.0), (down + half, 1 - BAND + m), (down + half + 40, 1.0),
          (clock.fall(2) - half, 1.0), (clock.end, 1.0)]
    margin, works, _ = judged(found, probe, y=y)
    assert level_at(y, down - half) < 1 - BAND
    assert margin == pytest.approx(m, abs=1e-9)
    assert works == (m > 0)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("missing", ["v(y_m)", "v(xd_m.dyn)"])
def test_a_wave_without_its_y_or_dyn_column_fails(kind, missing):
    found = search_of(kind)
    probe = probed(found)
    view = viewed(found, probe)
    del view.waves["m"].columns[missing]
    if missing == "v(xd_m.dyn)" and kind not in ("setup_rising", "min_pulse_width_low"):
        # these kinds judge Y alone
        assert found.works(view, probe)
        return
    with pytest.raises(edges.BenchError, match=re.escape(f"no waveform {missing}")):
        found.works(view, probe)


@pytest.mark.parametrize("kind", KINDS)
def test_a_wave_that_stops_early_or_is_missing_fails(kind):
    found = search_of(kind)
    probe = probed(found)
    full = wave(found, probe, "m")
    # ngspice stopped halfway through the float
    kept = [i for i, t in enumerate(full.time) if t < probe.meta["clock"].end - 3000]
    cut = edges.Wave({name: [values[i] for i in kept] for name, values in full.columns.items()})
    with pytest.raises(edges.BenchError, match="outside the simulated time"):
        found.works(runs.View({"m": cut}, VDD), probe)
    with pytest.raises(KeyError):
        found.works(runs.View({}, VDD), probe)


def nan_time(found, probe, where):
    """The time of the sample that carries WHERE's figure in the clean wave."""
    clock = probe.meta["clock"]
    half = clock.half()
    _, k = layout_of(found)
    up, down = clock.rise(k), clock.fall(k)
    if where == "end":
        return down - half
    if where == "dyn":
        return (up + down) / 2
    if where == "next_pass":
        return clock.fall(k + 1) - half
    if found.kind in ("setup_rising", "min_pulse_width_low"):
        return (down + half + clock.end) / 2
    return (down + half + clock.rise(k + 1) - half) / 2


NANS = [("setup_rising", "end"), ("setup_rising", "float"), ("setup_rising", "dyn"),
        ("hold_rising", "end"), ("setup_falling", "float"), ("setup_falling", "next_pass"),
        ("hold_falling", "float"), ("hold_falling", "next_pass"), ("min_pulse_width_low", "end"),
        ("min_pulse_width_low", "float"), ("min_pulse_width_low", "dyn")]


@pytest.mark.parametrize("kind, where", NANS)
def test_a_wave_with_a_nan_where_it_is_judged_does_not_work(kind, where):
    found = search_of(kind)
    probe = probed(found)
    view = viewed(found, probe)
    times = view.waves["m"].time
    at = nan_time(found, probe, where)
    index = max(i for i, t in enumerate(times) if t <= at)
    column = "v(xd_m.dyn)" if where == "dyn" else "v(y_m)"
    view.waves["m"].columns[column][index] = math.nan
    try:
        margin = found.margin_at(view, probe, "m", found.load)
    except (edges.BenchError, ValueError):
        return
    assert not margin >= 0, margin


# --- the verdict of usher setups ----------------------------------------------------------------

SETUPS = ("setup_rising", "setup_falling")
OTHER = "ANT_BUF_X1"
# the model cell's margin, a share of VDD a picosecond of lead
MODEL_SLOPE = 0.001
ARC = {"slews_ps": [CLOCK_SLEW, 100], "loads_ff": list(LOADS),
       "cell_fall_ps": [[REFERENCE_PS[(CLOCK_SLEW, load, False)] for load in LOADS], [60.0, 80.0]],
       "cell_rise_ps": [[REFERENCE_PS[(CLOCK_SLEW, load, True)] for load in LOADS], [55.0, 70.0]]}


def record(kind, value, set_by, loads=LOADS):
    return {"cell": NAME, "kind": "ant", "arcs": [ARC], "constraints": [
        {"pin": "A", "type": kind, "data_slews_ps": [DATA_SLEW], "clock_slews_ps": [CLOCK_SLEW],
         "values_ps": [[value]], "loads_ff": list(loads), "set_by_ff": [[set_by]]}]}


class Setups:
    """usher setups at ss on records we write. A model cell stands in for ngspice: it works where
    the data leads CLK's edge by at least LEADS[load] ps, and Y's margin (at the end of evaluation
    for setup_rising, in the float for setup_falling) moves by MODEL_SLOPE a picosecond of lead,
    from 0.4 of VDD short up to the clean wave's."""

    def __init__(self, folder, monkeypatch):
        self.folder = folder
        self.leads = {}
        self.drop = None
        (folder / "net").mkdir()
        for name in (NAME, OTHER):
            shutil.copy(ROOT / "cdl" / f"{name}.cdl", folder / "net" / f"{name}.spice")
        (folder / "char" / "ss").mkdir(parents=True)
        self.corner = size.corners(["ss"])[0]
        assert self.corner.vdd == VDD
        monkeypatch.setattr(runs.Runner, "_deck",
                            lambda runner, kind, probes, tmax_ps: self.deck(runner, probes))
        # the cell's area plays no part in the verdict
        monkeypatch.setattr(check, "lef_area", lambda path, name: 0.0)

    def deck(self, runner, probes):
        out = []
        for probe in probes:
            found = search_of(probe.meta["count_as"])
            margin = min(max(MODEL_SLOPE * (-probe.meta["x"] - self.leads[probe.load_ff]), -0.4), 0.07)
            if found.kind == "setup_rising":
                made = wave(found, probe, "u", runner.netlist.vdd, end=BAND - margin)
            else:
                made = wave(found, probe, "u", runner.netlist.vdd, held=1 - BAND + margin)
            if self.drop:
                del made.columns[self.drop]
            out.append(made)
        return out, 0.0

    def write(self, data, name=NAME):
        """DATA as the record's file (a string as it stands); None leaves no file."""
        if data is not None:
            path = self.folder / "char" / "ss" / f"{name}.json"
            path.write_text(data if isinstance(data, str) else json.dumps(data))

    def rows(self, data, leads):
        self.write(data)
        self.leads = leads
        return check.check_cell(NAME, self.corner, self.folder / "char", self.folder / "net",
                                self.folder / "work")

    def main(self, data, leads, pending="", other=None):
        """usher setups' exit code, on OTHER's record too where it is given."""
        self.write(data)
        if other is not None:
            self.write({**other, "cell": OTHER}, OTHER)
        self.leads = leads
        (self.folder / "pending").write_text(pending)
        cells = NAME if other is None else f"{NAME},{OTHER}"
        try:
            return check.main(["--corner", "ss", "--cells", cells, "--char", str(self.folder / "char"),
                               "--netlists", str(self.folder / "net"), "--work", str(self.folder / "work"),
                               "--report", str(self.folder / "setups.txt"),
                               "--pending", str(self.folder / "pending")])
        except Exception as err:
            # a record that check.main does not catch still stops it
            return type(err).__name__


@pytest.fixture
def setups(tmp_path, monkeypatch):
    return Setups(tmp_path, monkeypatch)


# (value, set by, leads by load, verdict): 30 % short of 60 ps is 42 ps
VERDICTS = {
    "met": (60.0, 9.0, {1.0: 50.0, 9.0: 50.0}, "met"),
    "works short": (60.0, 9.0, {1.0: 30.0, 9.0: 30.0}, "works short"),
    "fails at value": (60.0, 9.0, {1.0: 70.0, 9.0: 70.0}, "fails at value"),
    # works at the value by less than the search's guard, which the check does not take
    "inside the guard": (60.0, 9.0, {1.0: 58.0, 9.0: 58.0}, "met"),
    # the short trial runs at the load that set the value only
    "short fails at its load": (60.0, 9.0, {1.0: 30.0, 9.0: 50.0}, "met"),
    "short fails at the other load": (60.0, 9.0, {1.0: 50.0, 9.0: 30.0}, "works short"),
    # data after CLK's edge, and a value inside the two-step least
    "negative": (-10.0, 1.0, {1.0: -12.0, 9.0: -20.0}, "met"),
    "least step": (1.0, 1.0, {1.0: 0.0, 9.0: -5.0}, "met"),
}


@pytest.mark.parametrize("kind", SETUPS)
@pytest.mark.parametrize("case", VERDICTS)
def test_the_verdict_of_a_setup_point(setups, kind, case):
    value, set_by, leads, verdict = VERDICTS[case]
    rows = setups.rows(record(kind, value, set_by), leads)
    assert len(rows) == 1
    name, corner, pin, found, data, clock, at, short, load, margins, margin, said = rows[0]
    assert (name, corner, pin, found, data, clock) == (NAME, "ss", "A", kind, DATA_SLEW, CLOCK_SLEW)
    assert (at, short, load) == (value, check.short_of(value), set_by)
    assert {each: m >= 0 for each, m in margins.items()} == {each: value >= leads[each] for each in LOADS}
    assert (margin >= 0) == (check.short_of(value) >= leads[set_by])
    assert said == verdict


@pytest.mark.parametrize("kind", SETUPS)
@pytest.mark.parametrize("loads", [LOADS, LOADS[::-1]])
@pytest.mark.parametrize("failing", [0, 1])
def test_one_load_failing_at_the_value_in_either_order(setups, kind, loads, failing):
    # the load that set the value works there and fails short; the other fails at the value
    bad, good = loads[failing], loads[1 - failing]
    rows = setups.rows(record(kind, 60.0, good, loads), {bad: 70.0, good: 50.0})
    margins = rows[0][9]
    assert list(margins) == list(loads)
    assert margins[bad] < 0 <= margins[good]
    assert rows[0][10] < 0
    assert rows[0][-1] == "fails at value"


KEY = f"plan:setup:{NAME}/ss/A/setup_falling/{DATA_SLEW}/{CLOCK_SLEW}"
OPEN_LIST = (f"# open items\nplan:cell:ANT_OR4_X1   not built\n\n  {KEY}   works 30 % short\n"
             f"plan:setup:{NAME}/tt/A/setup_falling/{DATA_SLEW}/{CLOCK_SLEW}  not run here\n")
# the key, but not as a row's first word
MENTIONED = f"# {KEY} was closed\nplan:cell:ANT_OR4_X1   see {KEY}\n"


@pytest.mark.parametrize("case, pending, code, says", [
    ("met", "", 0, None),
    ("met", OPEN_LIST, 1, f"nothing misses under {KEY} on "),
    ("works short", OPEN_LIST, 0, None),
    ("works short", "", 1, f"{KEY} missed and not on "),
    ("works short", MENTIONED, 1, f"{KEY} missed and not on "),
    ("inside the guard", "", 0, None),
    ("fails at value", OPEN_LIST, 1, f"{KEY} missed and not on "),
    ("fails at value", "", 1, f"{KEY} missed and not on "),
])
def test_the_open_list_against_the_verdict(setups, capsys, case, pending, code, says):
    value, set_by, leads, verdict = VERDICTS[case]
    assert setups.main(record("setup_falling", value, set_by), leads, pending) == code
    out, err = capsys.readouterr()
    assert f" {verdict}\n" in out
    assert (setups.folder / "setups.txt").read_text() == out
    assert out.endswith(f"# 1 setup points, {int(verdict != 'met')} missed\n")
    if says is None:
        assert err == ""
    else:
        assert says in err
        # the row of a point that was not run is left alone
        assert err.count("usher setups:") == 1


CUT = record("setup_falling", 60.0, 9.0)
CUT["constraints"][0]["values_ps"] = [[]]
EMPTY = record("setup_falling", 60.0, 9.0)
EMPTY["constraints"][0].update(data_slews_ps=[], values_ps=[], set_by_ff=[])
NO_ARCS = {key: value for key, value in record("setup_falling", 60.0, 9.0).items() if key != "arcs"}
NO_SETUP = record("setup_falling", 60.0, 9.0)
NO_SETUP["constraints"][0]["type"] = "hold_falling"
NO_VALUE = record("setup_falling", None, 9.0)


@pytest.mark.parametrize("data", [None, "{\"cell\": \"ANT_AND2_X1\", \"constraints\": [", "", NO_ARCS,
                                  NO_SETUP, CUT, EMPTY, NO_VALUE],
                         ids=["missing", "cut file", "empty file", "no arcs", "no setup", "cut table",
                              "empty table", "no value"])
def test_a_garbled_or_missing_record_fails(setups, data):
    code = setups.main(data, {1.0: 50.0, 9.0: 50.0})
    assert code not in (0, None)


@pytest.mark.parametrize("column", ["v(y_u)", "v(xd_u.dyn)"])
@pytest.mark.parametrize("kind", SETUPS)
def test_a_check_whose_wave_lacks_a_column_fails(setups, capsys, kind, column):
    setups.drop = column
    code = setups.main(record(kind, 60.0, 9.0), {1.0: 50.0, 9.0: 50.0})
    if kind == "setup_falling" and column == "v(xd_u.dyn)":
        # setup_falling judges Y alone
        assert code == 0
        return
    assert code == 1
    assert "no waveform" in capsys.readouterr().err


def test_an_empty_setup_table_fails_beside_another_cell(setups):
    assert setups.main(EMPTY, {1.0: 50.0, 9.0: 50.0}, other=record("setup_falling", 60.0, 9.0)) == 1


def test_a_listed_row_of_a_checked_cell_with_no_such_point_fails(setups, capsys):
    stray = f"plan:setup:{NAME}/ss/A/setup_falling/{DATA_SLEW}/300"
    value, set_by, leads, _ = VERDICTS["met"]
    assert setups.main(record("setup_falling", value, set_by), leads, f"{stray}  works 30 % short\n") == 1
    assert f"nothing misses under {stray}" in capsys.readouterr().err
