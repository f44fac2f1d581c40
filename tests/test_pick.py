"""The worst-arc pick of the edge bench and the sizing loop."""

import math

import pytest

from usher import edges

A, B = frozenset({"A"}), frozenset({"B"})


@pytest.mark.parametrize("first, second", [(40.0, 55.0), (55.0, 40.0)])
def test_rise_takes_largest(first, second):
    assert edges.worst({A: first, B: second}) == 55.0


@pytest.mark.parametrize("first, second", [(40.0, 55.0), (55.0, 40.0)])
def test_fall_takes_largest(first, second):
    stopping = {frozenset(): first, frozenset({"B"}): second}
    assert edges.worst(stopping) == 55.0


def test_spread_of_worst_arcs():
    rise = edges.worst({A: 40.0, B: 55.0})
    fall = edges.worst({frozenset(): 50.0})
    assert edges.spread(rise, fall) == pytest.approx(5 / 52.5 * 100)


@pytest.mark.parametrize("delay", [None, math.nan, "41.2ps"])
def test_missing_or_unparsed_arc_fails(delay):
    with pytest.raises(edges.BenchError, match="has no delay"):
        edges.worst({A: 40.0, B: delay})


def test_no_arc_fails():
    with pytest.raises(edges.BenchError):
        edges.worst({})

