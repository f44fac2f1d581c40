"""The edge bench's clock, states and input waves."""

import pytest

from usher import edges, nblock


def test_precharge_target_at_1_ns():
    """CLK stays low for the loop's 400 ps target wherever the period is 1 ns."""
    lows = {s.name: (s.period_ps, s.low_ps) for s in edges.sections()}
    assert lows["e10"] == lows["e30"] == lows["e100"] == (1000, 400)
    assert lows["e300"] == (3000, 1500)
    assert lows["slow"] == (100_000, 50_000)


def level(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


@pytest.mark.parametrize("function", ["A", "A // B", "A - B"])
def test_inputs_never_fall_while_clk_is_high(function):
    tree = nblock.parse(function)
    timings = edges.plan(edges.ant_cycles(tree))
    clock = edges.clock_points(timings, 1.2)
    for pin in nblock.leaves(tree):
        points = edges.input_points(timings, pin, 1.2)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v1 < v0:
                assert level(clock, t0) == 0.0 and level(clock, t1) == 0.0, (pin, t0)


def test_every_arc_is_visited():
    tree = nblock.parse("A // B")
    cycles = edges.ant_cycles(tree)
    rises = {c.high for c in cycles if c.kind == "rise"}
    falls = {c.high for c in cycles if c.kind == "fall"}
    assert rises == {frozenset("A"), frozenset("B"), frozenset("AB")}
    assert falls == {frozenset()}
    assert [c.early_ps for c in cycles if c.kind == "early"] == [0, 100]


def test_chain_state_follows_a_discharge():
    tree = nblock.parse("A - B")
    cycles = edges.ant_cycles(tree)
    k = next(k for k, c in enumerate(cycles) if c.kind == "chain")
    assert cycles[k - 1].high == frozenset("B")
    assert cycles[k].late == "A" and cycles[k].high == frozenset()
    timing = edges.plan(cycles)[2]
    points = edges.input_points([timing], "A", 1.2)
    up, down = timing.clk_rise(k), timing.clk_fall(k)
    assert level(points, up) == 0.0
    assert level(points, (up + down) / 2) == pytest.approx(0.6)
    assert not edges.conducts(tree, frozenset("A"))


def test_garbled_waveform_names_its_file(tmp_path):
    path = tmp_path / "edges_fast.wave"
    path.write_text("time v(clk) v(y5)\n0 0 0\n1e-12 0.1 0.0O\n")
    with pytest.raises(edges.BenchError, match=str(path)):
        edges.read_wave(path)


def test_missing_waveform_names_its_file(tmp_path):
    with pytest.raises(edges.BenchError, match=str(tmp_path / "none.wave")):
        edges.read_wave(tmp_path / "none.wave")


def test_bench_without_signoff_environment_fails(usher, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    result = usher("bench", "edges", "ANT_BUF_X1")
    assert result.returncode == 1
    assert "no netlist" in result.stderr


def test_clock_ramps_are_cut_into_pieces():
    timings = edges.plan(edges.ant_cycles(nblock.parse("A")))
    whole = edges.clock_points(timings, 1.2, piece_ps=1e9)
    cut = edges.clock_points(timings, 1.2)
    # the same wave, each ramp in pieces no longer than EDGE_PIECE_PS, flat stretches whole
    for (t0, v0), (t1, v1) in zip(cut, cut[1:]):
        if v0 != v1:
            assert t1 - t0 <= edges.EDGE_PIECE_PS + 1e-9
    for t in [t for t, _ in cut] + [t + 0.3 for t, _ in whole]:
        assert level(cut, t) == pytest.approx(level(whole, t), abs=1e-9)
    longest = max(t1 - t0 for (t0, v0), (t1, v1) in zip(whole, whole[1:]) if v0 != v1)
    assert longest == pytest.approx(1000 / 0.6)
    assert len(cut) > len(whole)


@pytest.mark.parametrize("ramp, pieces", [(20, 1), (20.01, 2), (40, 2), (40.01, 3)])
def test_pieces_at_and_just_past_a_multiple(ramp, pieces):
    points = edges.pieces([(0, 0.0), (10, 0.0), (10 + ramp, 1.2), (100, 1.2)], 20)
    assert len(points) == 4 + pieces - 1
    assert points[-2] == (10 + ramp, 1.2)


def test_slow_wave_dips_in_every_passing_state():
    tree = nblock.parse("A // B")
    dips = [c.high for c in edges.slow_cycles(tree) if c.kind == "dip"]
    assert dips == [c.high for c in edges.ant_cycles(tree) if c.kind == "dip"]
    assert set(dips) == {frozenset("A"), frozenset("B"), frozenset("AB")}
    # each dip follows a rise in the same state, which follows a stop
    cycles = edges.slow_cycles(tree)
    for k, c in enumerate(cycles):
        if c.kind == "dip":
            assert cycles[k - 1].kind == "rise" and cycles[k - 1].high == c.high
            assert cycles[k - 2].kind == "stop" and cycles[k - 2].high == frozenset()
