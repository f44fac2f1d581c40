"""Stimuli: pin waveforms, clocks and the input states of an N-block."""

from dataclasses import dataclass, field

from .. import edges, nblock
from ..edges import conducts

INPUT_SLEWS_PS = (10, 30, 100, 300, 1000)
CLOCK_SLEWS_PS = (10, 30, 100, 200, 300)
DATA_CONSTRAINT_SLEWS_PS = (10, 100, 1000)
CLOCK_CONSTRAINT_SLEWS_PS = (10, 100, 300)
SIDE_SLEW_PS = 100
ARC_CLOCK_SLEW_PS = 100
MIN_LOAD_FF = 1.0
LOAD_POINTS = 5
PERIOD_PS = 1000
SETTLE_PS = PERIOD_PS / 2
BAND = edges.RAIL_BAND
FLOAT_PS = 10_000
QUIET_PS = 10_000


def ramp_ps(slew_ps):
    """0-100 % time of a straight ramp with this 20-80 % slew."""
    return slew_ps / 0.6


@dataclass
class Signal:
    """A pin's level (0 or 1) over time: a start level and edges (50 % time, 20-80 % slew, level)."""
    start: int = 0
    edges: list = field(default_factory=list)

    def to(self, t50, slew_ps, level):
        if level != self.level:
            self.edges.append((t50, slew_ps, level))
        return self

    @property
    def level(self):
        return self.edges[-1][2] if self.edges else self.start

    def points(self, vdd):
        """PWL points; overlapping edges add, so a runt pulse flattens where they meet."""
        parts, previous = [], self.start
        for t50, slew, level in self.edges:
            width = ramp_ps(slew)
            parts.append((t50 - width / 2, width, level - previous))
            previous = level
        times = sorted({0.0} | {max(0.0, t) for t0, w, _ in parts for t in (t0, t0 + w)})

        def value(t):
            share = self.start + sum(step * min(1.0, max(0.0, (t - t0) / w)) for t0, w, step in parts)
            return min(1.0, max(0.0, share)) * vdd

        return [(t, value(t)) for t in times]


@dataclass
class Probe:
    """One transient of a batch: the inputs' waveforms, the load, and what its figures need."""
    key: str
    signals: dict
    load_ff: float
    meta: dict = field(default_factory=dict)


class Clock:
    """Cycle times of a clock that starts low: each cycle is a low phase, LOW_PS unless LOWS
    gives its own length, and a high phase, HIGH_PS unless HIGHS gives its own. One more low
    phase ends it."""

    def __init__(self, slew_ps, low_ps, high_ps, cycles, lows=None, highs=None):
        self.slew = slew_ps
        self.cycles = cycles
        self.lows = [low_ps] * (cycles + 1)
        for k, low in (lows or {}).items():
            self.lows[k] = low
        self.highs = [high_ps] * cycles
        for k, high in (highs or {}).items():
            self.highs[k] = high

    def begin(self, k):
        return sum(self.lows[:k]) + sum(self.highs[:k])

    def rise(self, k):
        return self.begin(k) + self.lows[k]

    def fall(self, k):
        return self.rise(k) + self.highs[k]

    def mid_low(self, k):
        return self.begin(k) + self.lows[k] / 2

    @property
    def end(self):
        return self.begin(self.cycles) + self.lows[self.cycles]

    def signal(self):
        signal = Signal(0)
        for k in range(self.cycles):
            signal.to(self.rise(k), self.slew, 1)
            signal.to(self.fall(k), self.slew, 0)
        return signal

    def half(self):
        return ramp_ps(self.slew) / 2


WARM_MARGIN_PS = 500


def phase_ps(slew_ps, margin_ps=1000):
    return max(PERIOD_PS / 2, ramp_ps(slew_ps) + margin_ps)


def warm_up(clock_slew, cycles):
    """Phases of warm-up cycles (the first CYCLES) as Clock's LOWS and HIGHS: long enough for
    the clock's edge and a settled Y, and no longer, since every step of them costs as much as
    a step of the cycles measured."""
    phase = phase_ps(clock_slew, WARM_MARGIN_PS)
    return {k: phase for k in range(cycles)}


def data_signal(clock, levels, pin, slew_ps=SIDE_SLEW_PS):
    """An input set in the middle of each low phase to LEVELS[k] (a set of high pins)."""
    signal = Signal(0)
    for k, high in enumerate(levels):
        signal.to(clock.mid_low(k), slew_ps, int(pin in high))
    return signal


# --- input states ---------------------------------------------------------------------------

def function(tree):
    """Liberty function of an N-block."""
    if isinstance(tree, nblock.Leaf):
        return tree.pin
    joined = [function(part) for part in tree.parts]
    joined = [f"({text})" if isinstance(part, (nblock.Series, nblock.Parallel)) else text
              for part, text in zip(tree.parts, joined)]
    return (" & " if isinstance(tree, nblock.Series) else " | ").join(joined)


def passing(cell):
    return [s for s in edges.states(cell.tree) if conducts(cell.tree, s)]


def stopping(cell):
    return [s for s in edges.states(cell.tree) if not conducts(cell.tree, s)]


def every(cell):
    return frozenset(cell.data)


def side_states(cell, pin):
    """States of the other inputs in which PIN alone decides the N-block."""
    others = [s for s in edges.states(cell.tree) if pin not in s]
    return [s for s in others if not conducts(cell.tree, s) and conducts(cell.tree, s | {pin})]


def name(state):
    return edges.state_name(state)
