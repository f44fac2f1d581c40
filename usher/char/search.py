"""Searches for the point where a cell starts to work: bisection and regula falsi, each with
every search of a step in one deck, and the constraint and low-time searches themselves."""

import math

from .runs import CharError
from .stimuli import (BAND, FLOAT_PS, SIDE_SLEW_PS, Clock, Probe, Signal, data_signal, every, phase_ps,
                      ramp_ps, warm_up)

# a searched point lies on a grid of this step, so that its figure is the working end of a
# pair of grid points a step apart, whichever way the search came
RESOLUTION_PS = 1.0
WIDEN_LIMIT = 6
JUMP_LIMIT = 9
PUSH_OUT = 0.10
NO_EDGE = -1.0


class Bracket:
    """A search for the point where a cell starts to work, to RESOLUTION_PS, from either side.
    margin() is positive or zero where the cell works and grows with the distance from the
    boundary; works() is its sign. works_above says on which side of the boundary the cell
    works, where that is known: True above, False below."""
    value = None
    works_above = None

    def bounds(self):
        raise NotImplementedError

    def window(self):
        raise NotImplementedError

    def probe(self, x, key):
        raise NotImplementedError

    def margin(self, view, probe):
        """margin_at() at the search's load, kept in the probe's meta by load."""
        margin = self.margin_at(view, probe, probe.key, self.load)
        probe.meta["margins"] = {self.load: margin}
        return margin

    def margin_at(self, view, probe, key, load):
        raise NotImplementedError

    def works(self, view, probe):
        return self.margin(view, probe) >= 0

    def report(self, x):
        return x

    def describe(self):
        return type(self).__name__


def on_grid(x, up=None):
    """X on the search grid: the nearest point, or the next one up or down where X is off it."""
    k = x / RESOLUTION_PS
    if up is None or abs(k - round(k)) < 1e-6:
        return float(round(k)) * RESOLUTION_PS
    return float(math.ceil(k) if up else math.floor(k)) * RESOLUTION_PS


def _stuck(s, st):
    return CharError(f"{s.describe()}: the cell {'works' if st[2] else 'fails'} "
                     f"from {st[0]:.0f} to {st[1]:.0f} ps")


def bisect(runner, searches):
    """Bisect every search in step: one deck a step holds each search's next point. Kept as the
    reference that regula falsi is tested against."""
    state = {}
    for s in searches:
        lo, hi = s.bounds()
        state[id(s)] = [lo, hi, None, None]
    # ends first, widened until they differ
    for widen in range(WIDEN_LIMIT + 1):
        pending = [s for s in searches if state[id(s)][2] is None or state[id(s)][3] is None
                   or state[id(s)][2] == state[id(s)][3]]
        if not pending:
            break
        if widen == WIDEN_LIMIT:
            raise _stuck(pending[0], state[id(pending[0])])
        probes, owners = [], []
        for s in pending:
            st = state[id(s)]
            if st[2] is not None and st[2] == st[3]:
                span = st[1] - st[0]
                low, high = s.window()
                wider = max(st[0] - span, low), min(st[1] + span, high)
                if wider == (st[0], st[1]):
                    raise _stuck(s, st)
                st[0], st[1] = wider
            for end, x in ((2, st[0]), (3, st[1])):
                probes.append(s.probe(x, f"b{len(probes)}"))
                owners.append((s, end))
        view = runner.run(searches[0].kind_name, probes)
        for probe, (s, end) in zip(probes, owners):
            state[id(s)][end] = s.works(view, probe)
    # then halve until the step is small enough
    while True:
        pending = [s for s in searches if state[id(s)][1] - state[id(s)][0] > RESOLUTION_PS]
        if not pending:
            break
        probes = [s.probe((state[id(s)][0] + state[id(s)][1]) / 2, f"b{i}")
                  for i, s in enumerate(pending)]
        view = runner.run(searches[0].kind_name, probes)
        for s, probe in zip(pending, probes):
            st = state[id(s)]
            middle = (st[0] + st[1]) / 2
            if s.works(view, probe) == st[2]:
                st[0] = middle
            else:
                st[1] = middle
    for s in searches:
        lo, hi, works_lo, _ = state[id(s)]
        s.value = s.report(lo if works_lo else hi)


WORKS_PLATEAU = 0.09
FAILS_PLATEAU = -0.85
# a point works in a search with Y's and the push-out's margins at least this: they jitter by up
# to 0.4 % from one data edge time to the next, 0.2 ps apart (ANT_OR2_X1, tt, setup_rising of B);
# dyn's moves smoothly and takes none
GUARD = 0.005
FIRST_STEP_PS = 16.0


def informative(m):
    """A margin off both plateaus, where Y's level still follows the data edge's time."""
    return FAILS_PLATEAU < m < WORKS_PLATEAU


class _Falsi:
    """One search's points (x, margin, probe meta), its bracket and its next point."""

    def __init__(self, search):
        self.search = search
        self.points = list(getattr(search, "seeds", ()))
        self.jumps = 0
        # Illinois: the end that stayed put twice counts half its margin
        self.weights = {}
        self.moved = None
        self.widths = []

    def take(self, x, m, meta):
        before = self.bracket()
        self.points.append((x, m, meta))
        after = self.bracket()
        if after is not None:
            self.widths.append(after[1][0] - after[0][0])
        if before is None or after is None:
            self.weights, self.moved = {}, None
            return
        side = "lo" if after[0][0] == x else "hi" if after[1][0] == x else None
        if side is not None and side == self.moved:
            kept = after[1] if side == "lo" else after[0]
            self.weights[kept[0]] = self.weights.get(kept[0], kept[1]) / 2
        self.moved = side

    def bracket(self):
        """The nearest working and failing points that lie side by side, or None."""
        ordered = sorted(self.points, key=lambda p: p[0])
        best = None
        for a, b in zip(ordered, ordered[1:]):
            if (a[1] >= 0) != (b[1] >= 0) and (best is None or b[0] - a[0] < best[1][0] - best[0][0]):
                best = (a, b)
        return best

    def done(self):
        found = self.bracket()
        return found is not None and found[1][0] - found[0][0] <= RESOLUTION_PS * 1.000001

    def slope(self):
        """The margin's slope through the two informative points nearest the boundary, else the
        search's own (from a neighbouring grid point), else None."""
        near = sorted((p for p in self.points if informative(p[1])), key=lambda p: abs(p[1]))[:2]
        if len(near) == 2 and near[0][0] != near[1][0] and near[0][1] != near[1][1]:
            return (near[0][1] - near[1][1]) / (near[0][0] - near[1][0])
        return getattr(self.search, "slope", None)

    def estimate(self, found):
        """The boundary inside a bracket: the secant's root where both ends are informative,
        else a Newton step from the informative end along the slope, else None."""
        (xa, ma, _), (xb, mb, _) = found
        if informative(ma) and informative(mb):
            wa, wb = self.weights.get(xa, ma), self.weights.get(xb, mb)
            return xa - wa * (xb - xa) / (wb - wa)
        slope = self.slope()
        ends = [(x, m) for x, m, _ in found if informative(m)]
        if not ends or not slope or (slope > 0) != (mb > ma):
            return None
        x, m = ends[0]
        return x - m / slope

    def inside(self, found):
        """The next point in a bracket. A bracket that has not halved in two steps is bisected,
        as is one with no estimate. An estimate within a step of an end goes a step inside from
        it, so that a good estimate closes the bracket instead of creeping up on the boundary."""
        r = RESOLUTION_PS
        (xa, _, _), (xb, _, _) = found
        x = self.estimate(found)
        stalled = len(self.widths) >= 3 and self.widths[-1] > self.widths[-3] / 2
        if x is None or not xa < x < xb or stalled:
            self.widths = self.widths[-1:]
            x = (xa + xb) / 2
        return min(max(on_grid(x), xa + r), xb - r)

    def next_points(self):
        s, r = self.search, RESOLUTION_PS
        low, high = s.window()
        low, high = on_grid(low, up=True), on_grid(high, up=False)
        if not self.points:
            lo, hi = s.bounds()
            lo, hi = max(on_grid(lo), low), min(on_grid(hi), high)
            if getattr(s, "guess", None) is not None and getattr(s, "slope", None):
                return [on_grid((lo + hi) / 2)]
            return [lo, hi]
        found = self.bracket()
        if found is not None:
            return [self.inside(found)]
        # every point on one side: towards the boundary
        works = self.points[0][1] >= 0
        if s.works_above is None:
            xs = [p[0] for p in self.points]
            span = 2 * (max(xs) - min(xs) or FIRST_STEP_PS)
            return [max(min(xs) - span, low), min(max(xs) + span, high)]
        down = works == s.works_above
        x_e, m_e, _ = min(self.points, key=lambda p: p[0]) if down else max(self.points, key=lambda p: p[0])
        slope = self.slope()
        self.jumps += 1
        jump = FIRST_STEP_PS * 3 ** (self.jumps - 1)
        if informative(m_e) and slope and (slope > 0) == bool(s.works_above):
            # along the slope, a fifth as far again past its root and a step more, three times
            # as far each time, and no further than three plain jumps: a flat margin has a
            # root far off
            step = min(max(abs(1.2 * m_e / slope) + r, 2 * r * 3 ** (self.jumps - 1)), 3 * jump)
        else:
            step = jump
        x = on_grid(x_e - step if down else x_e + step)
        x = min(max(x, low), high)
        if x == x_e or self.jumps > JUMP_LIMIT:
            raise _stuck(s, (min(p[0] for p in self.points), max(p[0] for p in self.points), works))
        return [x]


def falsi(runner, searches):
    """Regula falsi on each search's margin, every search's points of a step in one deck. With
    a guess and a slope (from a neighbouring grid point) a search starts from one point and
    goes along the slope to past its root; else from the ends of its bounds. Points that all
    lie on one side move towards the boundary, along the slope or three times further each time.
    A bracket takes the secant's root, Illinois-weighted, or its middle where the secant has no
    footing, until it is a pair of grid points a step apart.
    Each search gets `value`, `x_works` and `works_meta` (the point and probe meta of its
    working end) and `slope`, the margin's slope across its last bracket."""
    state = {id(s): _Falsi(s) for s in searches}
    kind = searches[0].kind_name if searches else ""
    while True:
        pending = [s for s in searches if not state[id(s)].done()]
        if not pending:
            break
        probes, owners = [], []
        for s in pending:
            for x in state[id(s)].next_points():
                probes.append(s.probe(x, f"f{len(probes)}"))
                owners.append(s)
        view = runner.run(kind, probes)
        for probe, s in zip(probes, owners):
            state[id(s)].take(probe.meta["x"], s.margin(view, probe), probe.meta)
    for s in searches:
        (xa, ma, meta_a), (xb, mb, meta_b) = state[id(s)].bracket()
        works_lo = ma >= 0
        s.x_works = xa if works_lo else xb
        s.value = s.report(s.x_works)
        s.works_meta = meta_a if works_lo else meta_b
        s.slope = (mb - ma) / (xb - xa)


LOAD_ROUNDS = 4


def at_every_load(runner, searches):
    """Each search runs at its own load, then its value is tried at every other load of the
    point, a transient each, and a search whose value fails there runs again at that load from
    its value, until a value holds at every load; a point still moving after LOAD_ROUNDS rounds
    fails. Each search in the list returned has `load`, the load that set its value, and
    `others`, the margins of the other loads at that value (and their probe meta)."""
    falsi(runner, searches)
    final = list(searches)
    tried = [{s.load} for s in searches]
    for _ in range(LOAD_ROUNDS):
        trials = []
        for i, s in enumerate(final):
            for load in s.all_loads:
                if load not in tried[i]:
                    twin = s.twin(load)
                    trials.append((i, load, twin, twin.probe(s.x_works, f"v{len(trials)}")))
        if not trials:
            return final
        view = runner.run(searches[0].kind_name, [t[3] for t in trials])
        again = {}
        for i, load, twin, probe in trials:
            margin = twin.margin(view, probe)
            final[i].others = {**getattr(final[i], "others", {}), load: (margin, probe.meta)}
            tried[i].add(load)
            if margin < 0 and i not in again:
                # the trial that failed is the new search's first point
                again[i] = final[i].twin(load, guess=final[i].value, slope=final[i].slope)
                again[i].seeds = [(probe.meta["x"], margin, probe.meta)]
        if again:
            falsi(runner, list(again.values()))
            for i, twin in again.items():
                final[i] = twin
                tried[i] = {twin.load}
    moving = [s for i, s in enumerate(final) if set(s.all_loads) - tried[i]]
    if moving:
        raise CharError(f"{moving[0].describe()}: no value holds at every load after {LOAD_ROUNDS} rounds")
    return final


def seeded(runner, searches):
    """Searches that start from a figure of the reference library (`seed`). The seed, taken to
    the grid on its working side, is run at every load, then a step past it on the failing side
    at the load where its margin is least, and at the other loads while it still works there. A
    seed that works at every load and fails a step past it is the point's value, the same pair
    of grid points that ends a search. Any other seed is searched again from a bracket around it,
    at the load where it failed or came nearest to failing, not from the points run here."""
    r = RESOLUTION_PS
    kind = searches[0].kind_name if searches else ""
    state = []
    probes = []
    for s in searches:
        # a setup's figure is -x: its working side is the lower x
        x0 = on_grid(s.report(s.seed), up=bool(s.works_above))
        twins = {load: s.twin(load) for load in s.all_loads}
        for load, twin in twins.items():
            probes.append((len(state), load, twin, twin.probe(x0, f"s{len(probes)}")))
        state.append({"search": s, "x0": x0, "twins": twins, "at": {}, "past": {}})
    view = runner.run(kind, [p[3] for p in probes])
    for i, load, twin, probe in probes:
        state[i]["at"][load] = (twin.margin(view, probe), probe.meta)
    # a step past the seed, at one load a round, least margin first
    for _ in range(max((len(s.all_loads) for s in searches), default=0)):
        probes = []
        for i, st in enumerate(state):
            at = st["at"]
            if min(m for m, _ in at.values()) < 0 or any(m < 0 for m, _ in st["past"].values()):
                continue
            left = sorted((load for load in at if load not in st["past"]), key=lambda load: at[load][0])
            if not left:
                continue
            s = st["search"]
            x1 = st["x0"] - r if s.works_above else st["x0"] + r
            twin = st["twins"][left[0]]
            probes.append((i, left[0], twin, twin.probe(x1, f"p{len(probes)}")))
        if not probes:
            break
        view = runner.run(kind, [p[3] for p in probes])
        for i, load, twin, probe in probes:
            state[i]["past"][load] = (twin.margin(view, probe), probe.meta)
    out, rest = [None] * len(state), {}
    for i, st in enumerate(state):
        s, at, past = st["search"], st["at"], st["past"]
        failed = [load for load, (m, _) in past.items() if m < 0]
        if failed and min(m for m, _ in at.values()) >= 0:
            load = failed[0]
            twin = st["twins"][load]
            twin.x_works, twin.value = st["x0"], s.report(st["x0"])
            twin.works_meta = at[load][1]
            twin.slope = (past[load][0] - at[load][0]) / (past[load][1]["x"] - st["x0"])
            twin.others = {other: at[other] for other in at if other != load}
            out[i] = twin
            continue
        load = min(at, key=lambda load: at[load][0]) if min(m for m, _ in at.values()) < 0 else \
            min(past, key=lambda load: past[load][0])
        rest[i] = s.twin(load, guess=s.seed)
    if rest:
        for i, twin in zip(rest, at_every_load(runner, list(rest.values()))):
            out[i] = twin
    runner.seeds["confirmed"] += len(state) - len(rest)
    runner.seeds["searched"] += len(rest)
    return out


# --- constraints ----------------------------------------------------------------------------

CONSTRAINT_KINDS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
GUESS_SPAN_PS = 8
GUESS_SHARE = 0.10


class Search(Bracket):
    """One setup or hold point at one of its loads (LOADS, the loads at which the point must
    work; LOAD, the one simulated). X is the data edge's 50 % time after the related CLK
    edge's. The history is a warm-up cycle from the DC start, then the cycle under test."""

    kind_name = "constraints"
    guard = GUARD

    def __init__(self, owner, kind, pin, side, data_slew, clock_slew, loads, delay_ps, guess=None,
                 slope=None, load=None):
        # a setup works with earlier data, a hold with later
        self.works_above = kind.startswith("hold")
        self.guess = guess
        self.slope = slope
        self.owner = owner
        self.kind = kind
        self.pin = pin
        self.side = side
        self.data_slew = data_slew
        self.clock_slew = clock_slew
        self.all_loads = tuple(loads)
        self.load = self.all_loads[0] if load is None else load
        self.delay = delay_ps

    def twin(self, load, guess=None, slope=None):
        """The same point at another load."""
        return Search(self.owner, self.kind, self.pin, self.side, self.data_slew, self.clock_slew,
                      self.all_loads, self.delay, guess=guess, slope=slope, load=load)

    def describe(self):
        return (f"{self.owner.cell.name} {self.kind} of {self.pin} at data {self.data_slew} ps, "
                f"CLK {self.clock_slew} ps")

    def half(self):
        return phase_ps(max(self.clock_slew, self.data_slew), 1000)

    def window(self):
        """Data edge times, relative to the related CLK edge, that stay inside their phase."""
        half = self.half()
        edge = ramp_ps(self.data_slew) / 2 + 1
        low = -half / 2 if self.kind == "hold_rising" else -half
        return low + edge, half - edge

    def bounds(self):
        low, high = self.window()
        if self.guess is not None:
            middle = -self.guess if self.kind.startswith("setup") else self.guess
            span = max(GUESS_SPAN_PS, GUESS_SHARE * abs(self.guess))
            return max(middle - span, low), min(middle + span, high)
        span = max(self.delay, ramp_ps(max(self.data_slew, self.clock_slew)))
        return max(-span, low), min(span, high)

    def report(self, x):
        """Liberty's figure: setup counts before the edge, hold after it."""
        return -x if self.kind.startswith("setup") else x

    def layout(self):
        """(levels of the cycles, cycle under test, level the pin goes to, its clock edge). The
        first cycle is a warm-up from the DC start, with short phases."""
        none, full = frozenset(), self.side | {self.pin}
        if self.kind == "setup_rising":
            # a pass after a pass, then a stop whose PIN falls X after CLK rises
            return [full, full, self.side], 2, 0, "rise"
        if self.kind == "hold_rising":
            # a stop after a pass, then a pass whose PIN falls X after CLK rises
            return [full, none, full], 2, 0, "rise"
        if self.kind == "setup_falling":
            # a stop after a stop whose PIN rises X after CLK falls, then a pass
            return [self.side, self.side, full], 1, 1, "fall"
        # a stop after a pass, the same rise, then a pass: Y's charge, let into fb by N4, opens
        # N3 and lowers dyn, which brings the capture earlier
        return [full, self.side, full], 1, 1, "fall"

    def clock(self):
        """A 10 ns float follows the cycle under test, but for hold_rising, whose Y is driven."""
        levels, k, _, _ = self.layout()
        lows = {} if self.kind == "hold_rising" else {k + 1: FLOAT_PS}
        warm = warm_up(self.clock_slew, 1)
        return Clock(self.clock_slew, self.half(), self.half(), len(levels), lows={**warm, **lows},
                     highs=warm)

    def probe(self, x, key):
        cell = self.owner.cell
        levels, k, level, edge = self.layout()
        clock = self.clock()
        if edge == "rise":
            opens = clock.mid_low(k) if self.kind == "hold_rising" else clock.fall(k - 1)
            at, window = clock.rise(k) + x, (opens, clock.fall(k))
        else:
            at, window = clock.fall(k) + x, (clock.rise(k), clock.rise(k + 1))
        half_edge = ramp_ps(self.data_slew) / 2
        if at - half_edge < window[0] or at + half_edge > window[1]:
            raise CharError(f"{self.describe()}: a data edge {x:.0f} ps from CLK leaves its phase")
        signals = {"CLK": clock.signal()}
        for other in cell.data:
            if other != self.pin:
                signals[other] = data_signal(clock, levels, other)
        signal = Signal(0)
        # a setup's pin keeps the level of the cycle before; a hold's takes the tested cycle's
        kept = k if self.kind.startswith("setup") else k + 1
        for j, high in enumerate(levels[:kept]):
            signal.to(clock.mid_low(j), SIDE_SLEW_PS, int(self.pin in high))
        signals[self.pin] = signal.to(at, self.data_slew, level)
        return Probe(key, signals, self.load,
                     meta={"clock": clock, "stop": clock.end, "x": x, "count_as": self.kind})

    def margin_at(self, view, probe, key, load):
        """Falling data: Y within the band of its rail at the end of evaluation, pushed out by at
        most PUSH_OUT, and for setup_rising through the float after it, with dyn within the band
        of VDD through evaluation. Rising data near CLK's fall: Y at one rail through the float,
        the new value for setup_falling and the old for hold_falling, and the next pass right."""
        clock = probe.meta["clock"]
        half = clock.half()
        _, k, _, _ = self.layout()
        up, down = clock.rise(k), clock.fall(k)
        g = self.guard
        if self.kind in ("setup_rising", "hold_rising"):
            rising = self.kind == "hold_rising"
            reference = self.owner.reference(self.clock_slew, load, rising)
            delay = view.delay(key, up, rising, down)
            push = NO_EDGE if delay is None else ((1 + PUSH_OUT) * reference - delay) / reference
            end = view.level(key, down - half)
            if rising:
                return min(push, end - (1 - BAND)) - g
            floating = BAND - view.most(key, "y", down + half, clock.end)
            # a stop keeps dyn up through evaluation (H4): without it Y floats out of its band
            # after a 50 ns evaluation (Changes to the plan, Characterisation); dyn moves
            # smoothly with the data edge, so it takes no guard
            dyn = view.least(key, "dyn", up - half, down - half)
            probe.meta.setdefault("dyn", {})[load] = dyn
            return min(min(push, BAND - end, floating) - g, dyn - (1 - BAND))
        floating = (down + half, clock.rise(k + 1) - half)
        if self.kind == "setup_falling":
            held = view.least(key, "y", *floating) - (1 - BAND)
        else:
            held = BAND - view.most(key, "y", *floating)
        # the next evaluation (a pass) is right
        return min(held, view.level(key, clock.fall(k + 1) - half) - (1 - BAND)) - g


class LowSearch(Bracket):
    """The shortest CLK low time, 50 % to 50 %, after which a stop that follows a pass is right
    at the end of evaluation, keeps dyn and then floats within the band, at every load."""

    kind_name = "pulse_low"
    kind = "min_pulse_width_low"
    works_above = True
    guard = GUARD

    def __init__(self, owner, clock_slew, loads, guess=None, slope=None, load=None):
        self.owner = owner
        self.clock_slew = clock_slew
        self.all_loads = tuple(loads)
        self.load = self.all_loads[0] if load is None else load
        self.guess = guess
        self.slope = slope

    def twin(self, load, guess=None, slope=None):
        return LowSearch(self.owner, self.clock_slew, self.all_loads, guess=guess, slope=slope, load=load)

    def describe(self):
        return f"{self.owner.cell.name} CLK low time at {self.clock_slew} ps"

    def window(self):
        return 0.0, phase_ps(self.clock_slew, 1000)

    def bounds(self):
        low, high = self.window()
        if self.guess is None:
            return low, high
        span = max(GUESS_SPAN_PS, GUESS_SHARE * abs(self.guess))
        return max(self.guess - span, low), min(self.guess + span, high)

    def probe(self, x, key):
        cell = self.owner.cell
        half = phase_ps(self.clock_slew, 1000)
        warm = warm_up(self.clock_slew, 1)
        clock = Clock(self.clock_slew, half, half, 3, lows={**warm, 2: x}, highs=warm)
        levels = [every(cell), every(cell), frozenset()]
        signals = {"CLK": clock.signal()}
        for pin in cell.data:
            signals[pin] = data_signal(clock, levels, pin)
        return Probe(key, signals, self.load,
                     meta={"clock": clock, "stop": clock.end, "x": x, "count_as": self.kind})

    def margin_at(self, view, probe, key, load):
        clock = probe.meta["clock"]
        half = clock.half()
        up, down = clock.rise(2), clock.fall(2)
        return min(min(BAND - view.level(key, down - half),
                       BAND - view.most(key, "y", down + half, clock.end)) - self.guard,
                   view.least(key, "dyn", up - half, down - half) - (1 - BAND))
