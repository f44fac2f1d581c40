"""The loop's function judge on drawn waveforms of ANT_BUF_X1."""

import pytest

from usher import edges, nblock, size

VDD = 1.2
DELAY = 40.0


def waves(dip=0.3, dyn_peak=1.0, dyn_low=1.0, y_end=1.0):
    """Y and dyn through the 100 ps section: Y moves DELAY after CLK, a pass after a pass dips
    Y by DIP, a stop lifts dyn to DYN_PEAK and then sags it to DYN_LOW (shares of VDD)."""
    cell = edges.Cell("ANT_BUF_X1", ["CLK", "A"], nblock.parse("A"))
    section = next(s for s in edges.sections() if s.name == "e100")
    timing = edges.plan(edges.ant_cycles(cell.tree), [section])[0]
    passes = [edges.conducts(cell.tree, c.high) for c in timing.cycles]
    time, y, dyn = [], [], []
    for k, cycle in enumerate(timing.cycles):
        up, down = timing.clk_rise(k), timing.clk_fall(k)
        before = passes[k - 1] if k else False
        for t in range(int(timing.begin(k)), int(down)):
            time.append(float(t))
            high = (y_end if passes[k] else 0.0) * VDD
            if t < up + DELAY - 20:
                level = VDD if before else 0.0
            elif t < up + DELAY + 20:
                start = VDD if before else 0.0
                level = start + (high - start) * (t - (up + DELAY - 20)) / 40
            else:
                level = high
            if passes[k] and before and up <= t < up + 100:
                level = VDD * (1 - dip)
            y.append(level)
            if passes[k]:
                dyn.append(VDD if t < up + 20 else 0.0)
            elif up <= t < up + 50:
                dyn.append(dyn_peak * VDD)
            elif up + 200 <= t < up + 300:
                dyn.append(dyn_low * VDD)
            else:
                dyn.append(VDD)
    time.append(timing.end)
    y.append(y[-1])
    dyn.append(VDD)
    wave = edges.Wave({"time": time, "v(y5)": y, "v(xdut5.dyn)": dyn})
    figures = edges.measure(cell, wave, timing, 5, VDD)
    return size.judge({"tt": edges.EdgeResult(cell.name, VDD, [figures])}), figures


def test_dip_of_34_pct_accepted():
    (working, margin, _), figures = waves(dip=0.34)
    assert figures.dip == pytest.approx(0.34)
    assert working and margin > 0


def test_dip_of_55_pct_refused():
    (working, margin, weakest), _ = waves(dip=0.55)
    assert not working
    assert weakest.startswith("dip 55.0 %")


def test_dyn_overshoot_accepted():
    (working, _, _), figures = waves(dyn_peak=1.15)
    assert working
    assert figures.dyn_sag == pytest.approx(0.0)


def test_dyn_under_90_pct_refused():
    (working, _, weakest), figures = waves(dyn_low=0.89)
    assert figures.dyn_sag == pytest.approx(0.11)
    assert not working
    assert weakest.startswith("dyn 11.0 %")


GUARD = edges.GUARD["e100"]


@pytest.mark.parametrize("past, works", [(-0.002, True), (0.002, False)])
def test_end_of_evaluation_band(past, works):
    (working, _, _), _ = waves(y_end=1 - (edges.RAIL_BAND - GUARD + past))
    assert working is works


def test_delays_read_from_the_waves():
    _, figures = waves()
    assert edges.worst(figures.rise) == pytest.approx(DELAY, abs=0.5)
    assert edges.worst(figures.fall) == pytest.approx(DELAY, abs=0.5)


@pytest.mark.parametrize("past, works", [(-0.002, True), (0.002, False)])
def test_dip_limit(past, works):
    (working, margin, _), _ = waves(dip=edges.DIP_LIMIT - GUARD + past)
    assert working is works
    assert margin == pytest.approx(-past)


@pytest.mark.parametrize("past, works", [(-0.002, True), (0.002, False)])
def test_dyn_limit(past, works):
    (working, _, _), _ = waves(dyn_low=1 - (edges.RAIL_BAND - GUARD + past))
    assert working is works


def test_dip_inside_the_bare_limit_refused():
    """The dip of 49.8 % against 50 % that passed before the guard is refused."""
    (working, _, weakest), _ = waves(dip=0.498)
    assert not working
    assert weakest.startswith(f"dip 49.8 % of vdd (limit 50, guard {GUARD * 100:g})")


def section_figures(section, **figures):
    return edges.Figures(section, edges.BENCH_LOAD_FF, rise={frozenset("A"): 40.0}, fall={frozenset(): 40.0},
                         **figures)


@pytest.mark.parametrize("section", edges.GUARD)
@pytest.mark.parametrize("check", ["dip", "float_sag"])
@pytest.mark.parametrize("past, works", [(-0.001, True), (0.001, False)])
def test_guard_of_each_section(section, check, past, works):
    limit = edges.DIP_LIMIT if check == "dip" else edges.RAIL_BAND
    value = limit - edges.GUARD[section] + past
    results = {"tt": edges.EdgeResult("ANT_BUF_X1", VDD, [section_figures(section, **{check: value})])}
    working, margin, weakest = size.judge(results)
    assert working is works
    assert margin == pytest.approx(-past)
    assert f", {section}, " in weakest


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_past_its_own_guard_decides(order):
    """The slow wave's dip is the further from 50 %, but the nearer once each section's guard is
    taken off."""
    fast = section_figures("e10", dip=0.5 - edges.GUARD["e10"] - 0.015)
    slow = section_figures("slow", dip=0.5 - edges.GUARD["slow"] - 0.01)
    pair = [fast, slow] if order == 0 else [slow, fast]
    working, margin, weakest = size.judge({"tt": edges.EdgeResult("ANT_BUF_X1", VDD, pair)})
    assert working and margin == pytest.approx(0.01)
    assert ", slow, " in weakest


def test_guards_differ_where_measured():
    """The fast and slow edges were measured apart, so a judge that took one section's guard for
    another would show in the test above."""
    assert edges.GUARD["e10"] != edges.GUARD["e1000"]


@pytest.mark.parametrize("order", [0, 1])
def test_worse_corner_decides(order):
    _, deep = waves(dip=0.45)
    _, shallow = waves(dip=0.2)
    pair = [("tt", deep), ("ss", shallow)] if order == 0 else [("ss", shallow), ("tt", deep)]
    results = {corner: edges.EdgeResult("ANT_BUF_X1", VDD, [f]) for corner, f in pair}
    working, margin, weakest = size.judge(results)
    assert working and margin == pytest.approx(0.05 - GUARD)
    assert weakest.startswith("dip 45.0 %") and "at tt" in weakest
